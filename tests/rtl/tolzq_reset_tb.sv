// Reset test of tolzq_logic: every output bit must be known from the end of reset on.
`timescale 1ps/1ps

module tolzq_reset_tb;

  localparam int Period       = 1000;
  localparam int ResetClocks  = 4;
  localparam int RunClocks    = 400;
  localparam int EqualTap     = 16;      // comparator input at VDDQ/2

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;

  // INPUTS, ALL KNOWN
  logic [7:0] wr_word = 8'hA5;
  logic       wr_valid = 1'b1;
  logic       rd_en = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic       rate_half = 1'b0;
  logic       idle = 1'b0;
  logic       cmp_dec = 1'b0;
  logic       clk_rd = 1'b0;
  logic [3:0] rd_nibble = 4'h0;

  // OUTPUTS
  logic [7:0] rd_word, reg_rdata, status, tx_word, tx_dqs_word;
  logic       rd_valid, tx_en, deemph, rep_en, cmp_chop, det_en, rd_gate, train_rd, train_fixed;
  logic [8:0] legs_pu, legs_pd;
  logic [3:0] pu_code, pd_code, rep_pu_code, rep_pd_code;
  logic [6:0] phase_code1, phase_code2, phase_code3, rd_delay;
  logic [5:0] bridge_tap;
  logic [1:0] cmp_sel;
  logic [2:0] rd_gate_ui;

  tolzq_logic dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .wr_word_i     (wr_word),
    .wr_valid_i    (wr_valid),
    .rd_en_i       (rd_en),
    .rd_word_o     (rd_word),
    .rd_valid_o    (rd_valid),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_we_i      (reg_we),
    .reg_rdata_o   (reg_rdata),
    .rate_half_i   (rate_half),
    .idle_i        (idle),
    .status_o      (status),
    .tx_word_o     (tx_word),
    .tx_dqs_word_o (tx_dqs_word),
    .tx_en_o       (tx_en),
    .deemph_o      (deemph),
    .legs_pu_o     (legs_pu),
    .legs_pd_o     (legs_pd),
    .pu_code_o     (pu_code),
    .pd_code_o     (pd_code),
    .phase_code1_o (phase_code1),
    .phase_code2_o (phase_code2),
    .phase_code3_o (phase_code3),
    .rep_en_o      (rep_en),
    .rep_pu_code_o (rep_pu_code),
    .rep_pd_code_o (rep_pd_code),
    .bridge_tap_o  (bridge_tap),
    .cmp_sel_o     (cmp_sel),
    .cmp_chop_o    (cmp_chop),
    .cmp_dec_i     (cmp_dec),
    .det_en_o      (det_en),
    .rd_delay_o    (rd_delay),
    .rd_gate_o     (rd_gate),
    .rd_gate_ui_o  (rd_gate_ui),
    .clk_rd_i      (clk_rd),
    .rd_nibble_i   (rd_nibble),
    .train_rd_o    (train_rd),
    .train_fixed_o (train_fixed)
  );

  always #(Period / 2) clk = ~clk;

  // TRIVIAL COMPARATOR
  // The input sits at VDDQ/2, so every tap below 16 reads it above. The decision follows the
  // handshake: levels set at edge n, decided at edge n+1. An unknown tap gives an unknown decision.
  always @(posedge clk)
    cmp_dec <= bridge_tap < EqualTap;

  // UNKNOWN BITS
  // Output bits are numbered port after port in the order of check_outputs, and seen marks those
  // that were ever X or Z, so each bit counts once.
  localparam int OutputBits = 122;

  int   reset_checks = 0;
  int   unknown_bits = 0;
  int   next_bit;
  logic seen [OutputBits];

  initial
    for (int k = 0; k < OutputBits; k++)
      seen[k] = 1'b0;

  task automatic check_port(input string name, input int width, input logic [8:0] value,
                            input string when);
    for (int k = 0; k < width; k++) begin
      if (value[k] !== 1'b0 && value[k] !== 1'b1 && !seen[next_bit]) begin
        seen[next_bit] = 1'b1;
        unknown_bits++;
        $display("ERROR unknown %s[%0d] = %b %s, %0t ps", name, k, value[k], when, $time);
      end
      next_bit++;
    end
  endtask

  task automatic check_outputs(input string when);
    reset_checks++;
    next_bit = 0;
    check_port("rd_word_o", 8, rd_word, when);
    check_port("rd_valid_o", 1, rd_valid, when);
    check_port("reg_rdata_o", 8, reg_rdata, $sformatf("%s at address %0d", when, reg_addr));
    check_port("status_o", 8, status, when);
    check_port("tx_word_o", 8, tx_word, when);
    check_port("tx_dqs_word_o", 8, tx_dqs_word, when);
    check_port("tx_en_o", 1, tx_en, when);
    check_port("deemph_o", 1, deemph, when);
    check_port("legs_pu_o", 9, legs_pu, when);
    check_port("legs_pd_o", 9, legs_pd, when);
    check_port("pu_code_o", 4, pu_code, when);
    check_port("pd_code_o", 4, pd_code, when);
    check_port("phase_code1_o", 7, phase_code1, when);
    check_port("phase_code2_o", 7, phase_code2, when);
    check_port("phase_code3_o", 7, phase_code3, when);
    check_port("rep_en_o", 1, rep_en, when);
    check_port("rep_pu_code_o", 4, rep_pu_code, when);
    check_port("rep_pd_code_o", 4, rep_pd_code, when);
    check_port("bridge_tap_o", 6, bridge_tap, when);
    check_port("cmp_sel_o", 2, cmp_sel, when);
    check_port("cmp_chop_o", 1, cmp_chop, when);
    check_port("det_en_o", 1, det_en, when);
    check_port("rd_delay_o", 7, rd_delay, when);
    check_port("rd_gate_o", 1, rd_gate, when);
    check_port("rd_gate_ui_o", 3, rd_gate_ui, when);
    check_port("train_rd_o", 1, train_rd, when);
    check_port("train_fixed_o", 1, train_fixed, when);
    if (next_bit != OutputBits)
      $fatal(1, "checked %0d output bits, expected %0d", next_bit, OutputBits);
  endtask

  // SAMPLING
  // A check at the rising edge sees the values that the edge samples, one at the falling edge
  // those that it launched. reg_addr steps through every register, so each read-back is checked.
  bit running = 1'b0;

  always @(posedge clk)
    if (running)
      check_outputs("at a rising edge");

  always @(negedge clk)
    if (running) begin
      check_outputs("at a falling edge");
      reg_addr <= reg_addr + 4'd1;
    end

  // SEQUENCE
  initial begin
    repeat (ResetClocks) @(negedge clk);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1 check_outputs("at the end of reset");
    end
    reg_addr = 4'h0;

    rst_n = 1'b1;
    running = 1'b1;
    repeat (RunClocks) @(posedge clk);
    running = 1'b0;

    $display("unknown_outputs = %0d", unknown_bits);
    $display("reset_checks = %0d", reset_checks);
    $finish;
  end

endmodule
