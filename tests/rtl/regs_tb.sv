// Self-checking testbench for the register block, with the loops' codes held in the testbench.
`timescale 1ps/1ps

module regs_tb;

  localparam int Period = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic [7:0] rdata;

  // LOOP CODES
  // Each loop's codes change only on its own override port, as in the loop modules.
  logic [3:0] pu_code = 4'd6, pd_code = 4'd6;
  logic [6:0] code1 = 7'd0, code2 = 7'd0, code3 = 7'd0;
  logic [6:0] delay_full = 7'd0, delay_half = 7'd0;
  logic [4:0] gate_full = 5'd0, gate_half = 5'd0;
  logic [2:0] align_full = 3'd0, align_half = 3'd0;
  logic       zq_error = 1'b0, duty_error = 1'b1, read_error = 1'b0;
  logic [7:0] status = 8'h9A;

  logic       zq_ovr_we, duty_ovr_we, read_ovr_we, ovr_half;
  logic [3:0] ovr_pu, ovr_pd;
  logic [6:0] ovr_code1, ovr_code2, ovr_code3, ovr_delay;
  logic [4:0] ovr_gate;
  logic [2:0] ovr_align;
  logic [8:0] legs_pu, legs_pd;
  logic       deemph, start, override;

  regs dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .addr_i        (addr),
    .wdata_i       (wdata),
    .we_i          (we),
    .rdata_o       (rdata),
    .pu_code_i     (pu_code),
    .pd_code_i     (pd_code),
    .phase_code1_i (code1),
    .phase_code2_i (code2),
    .phase_code3_i (code3),
    .delay_full_i  (delay_full),
    .delay_half_i  (delay_half),
    .gate_full_i   (gate_full),
    .gate_half_i   (gate_half),
    .align_full_i  (align_full),
    .align_half_i  (align_half),
    .zq_error_i    (zq_error),
    .duty_error_i  (duty_error),
    .read_error_i  (read_error),
    .status_i      (status),
    .zq_ovr_we_o   (zq_ovr_we),
    .ovr_pu_o      (ovr_pu),
    .ovr_pd_o      (ovr_pd),
    .duty_ovr_we_o (duty_ovr_we),
    .ovr_code1_o   (ovr_code1),
    .ovr_code2_o   (ovr_code2),
    .ovr_code3_o   (ovr_code3),
    .read_ovr_we_o (read_ovr_we),
    .ovr_half_o    (ovr_half),
    .ovr_delay_o   (ovr_delay),
    .ovr_gate_o    (ovr_gate),
    .ovr_align_o   (ovr_align),
    .legs_pu_o     (legs_pu),
    .legs_pd_o     (legs_pd),
    .deemph_o      (deemph),
    .start_o       (start),
    .override_o    (override)
  );

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) begin
    if (zq_ovr_we) begin
      pu_code <= ovr_pu;
      pd_code <= ovr_pd;
    end
    if (duty_ovr_we) begin
      code1 <= ovr_code1;
      code2 <= ovr_code2;
      code3 <= ovr_code3;
    end
    if (read_ovr_we && !ovr_half) begin
      delay_full <= ovr_delay;
      gate_full  <= ovr_gate;
      align_full <= ovr_align;
    end
    if (read_ovr_we && ovr_half) begin
      delay_half <= ovr_delay;
      gate_half  <= ovr_gate;
      align_half <= ovr_align;
    end
  end

  int errors = 0;
  int checks = 0;
  int starts = 0;

  always @(posedge clk)
    if (start)
      starts++;

  task automatic expect_equal(input logic [8:0] got, input logic [8:0] want, input string what);
    checks++;
    if (got !== want) begin
      errors++;
      $display("ERROR %s: %h, expected %h (%0t ps)", what, got, want, $time);
    end
  endtask

  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, input logic [7:0] want, input string what);
    @(negedge clk);
    addr = address;
    #1 expect_equal(rdata, want, what);
  endtask

  logic [7:0] reset_values [16] = '{8'h66, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00,
                                    8'h1F, 8'h1F, 8'h00, 8'h00, 8'h9A, 8'h02, 8'h00, 8'h00};

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // RESET VALUES
    for (int address = 0; address < 16; address++)
      read(4'(address), reset_values[address], $sformatf("reset value at %h", address));
    expect_equal(legs_pu, 9'h01F, "legs_pu_o after reset, five legs");
    expect_equal(legs_pd, 9'h01F, "legs_pd_o after reset, five legs");
    expect_equal(deemph, 1'b0, "deemph_o after reset");

    // DRIVER SETTINGS
    write(4'h8, 8'hF0);
    write(4'h9, 8'h0F);
    write(4'hA, 8'h03);
    write(4'hB, 8'h01);
    expect_equal(legs_pu, 9'h1F0, "legs_pu_o written");
    expect_equal(legs_pd, 9'h10F, "legs_pd_o written");
    expect_equal(deemph, 1'b1, "deemph_o written");
    read(4'hA, 8'h03, "legs high bits read back");

    // CODES WITHOUT OVERRIDE
    // A write to a code with control.override clear must leave every code alone.
    for (int address = 0; address < 8; address++)
      write(4'(address), 8'h5A);
    for (int address = 0; address < 8; address++)
      read(4'(address), reset_values[address], $sformatf("code at %h without override", address));

    // CODES WITH OVERRIDE
    write(4'hE, 8'h02);
    expect_equal(override, 1'b1, "control.override set");
    expect_equal(starts, 0, "no start from setting override");
    write(4'h0, 8'h3C);
    read(4'h0, 8'h3C, "pu and pd override");
    expect_equal({1'b0, pd_code, pu_code}, 9'h03C, "pu_code 12, pd_code 3");
    write(4'h2, 8'h7F);
    write(4'h1, 8'hC0);
    write(4'h3, 8'h15);
    read(4'h1, 8'hC0, "phase_code1 -64 read back sign-extended");
    read(4'h2, 8'hFF, "phase_code2 -1 read back sign-extended");
    read(4'h3, 8'h15, "phase_code3 21");
    write(4'h4, 8'h2B);
    write(4'h5, 8'hA9);
    write(4'h6, 8'h61);
    write(4'h7, 8'h47);
    read(4'h4, 8'h2B, "rd_delay_full");
    read(4'h5, 8'hA9, "gate and alignment at full rate");
    read(4'h6, 8'h61, "rd_delay_half");
    read(4'h7, 8'h47, "gate and alignment at half rate");
    expect_equal({align_full, gate_full}, 9'h0A9, "gate 9 alignment 5 at full rate");
    expect_equal(delay_full, 7'h2B, "full-rate delay kept by the gate write");
    expect_equal({align_half, gate_half}, 9'h047, "gate 7 alignment 2 at half rate");

    // READ-ONLY STATUS AND START
    write(4'hC, 8'h00);
    write(4'hD, 8'h00);
    read(4'hC, 8'h9A, "status is read-only");
    read(4'hD, 8'h02, "error flags are read-only");
    write(4'hE, 8'h01);
    @(negedge clk);
    expect_equal(starts, 1, "control.start gives one start pulse");
    expect_equal(override, 1'b0, "writing control without override clears it");
    read(4'hE, 8'h00, "start reads back as 0");

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $display("%s", errors == 0 && checks >= 40 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
