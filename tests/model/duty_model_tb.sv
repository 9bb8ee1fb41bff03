// Testbench of the duty model: pattern duty against skews and codes, settling and the stuck fault.
`timescale 1ps/1fs

module duty_model_tb;

  localparam int Period = 1000;

  logic       clk = 1'b0;
  real        vdd = 0.70;
  logic       rate_half = 1'b0;
  logic [7:0] word = 8'b01010101;
  logic       det_en = 1'b0;
  logic [6:0] code1 = '0, code2 = '0, code3 = '0;
  real        skew1 = 0.0, skew2 = 0.0, skew3 = 0.0;
  logic       stuck = 1'b0;
  real        avg;

  duty_model dut (.clk_i(clk), .vdd_i(vdd), .rate_half_i(rate_half), .dqs_word_i(word),
                  .det_en_i(det_en), .phase_code1_i(code1), .phase_code2_i(code2),
                  .phase_code3_i(code3), .skew1_ps_i(skew1), .skew2_ps_i(skew2),
                  .skew3_ps_i(skew3), .stuck_i(stuck), .avg_o(avg));

  always #(Period / 2) clk = ~clk;

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Patterns are written window 0 first, so the string 00011110 is 8'b01111000. The detector takes
  // the logic's word, which ser8to4 sends two windows late: 8'b00001111 leaves as 00111100.
  initial begin
    // PHI2 15 PS LATE
    skew2 = 15.0;
    #1;
    $display("duty_00111100_phi2_late_pct = %.4f", dut.duty_pct(8'b00111100));
    $display("duty_11110000_phi2_late_pct = %.4f", dut.duty_pct(8'b00001111));
    $display("dqs_duty_phi2_late_pct = %.4f", dut.dqs_duty_pct());
    rate_half = 1'b1;
    #1;
    $display("duty_00111100_phi2_late_half_pct = %.4f", dut.duty_pct(8'b00111100));
    rate_half = 1'b0;
    skew2 = -15.0;
    #1;
    $display("dqs_duty_phi2_early_pct = %.4f", dut.dqs_duty_pct());
    skew2 = 0.0;

    // CODES THROUGH THE DCC TABLE
    code2 = 7'sd20;
    #1;
    $display("duty_00111100_code2_20_pct = %.4f", dut.duty_pct(8'b00111100));
    code2 = '0;
    code1 = -7'sd32;
    #1;
    $display("duty_00011110_code1_m32_pct = %.4f", dut.duty_pct(8'b01111000));
    code1 = '0;

    // WORD TO WINDOWS
    $display("windows_of_word_0f = %0d", dut.pin_windows(8'b0000_1111));
    $display("windows_of_word_c3 = %0d", dut.pin_windows(8'b1100_0011));
    $display("windows_of_word_55 = %0d", dut.pin_windows(8'b0101_0101));

    // SETTLING
    word = 8'b00001111;
    skew2 = 15.0;
    @(posedge clk);
    det_en <= 1'b1;
    clocks(20);
    #1;
    $display("avg_after_20ns_mv = %.4f", 1e3 * avg);
    clocks(400);
    $display("avg_after_420ns_mv = %.4f", 1e3 * avg);

    // STUCK DETECTOR AND DISABLED DETECTOR HOLD
    stuck <= 1'b1;
    word <= 8'b11000011;
    clocks(200);
    $display("avg_stuck_mv = %.4f", 1e3 * avg);
    stuck <= 1'b0;
    det_en <= 1'b0;
    clocks(200);
    $display("avg_disabled_mv = %.4f", 1e3 * avg);
    det_en <= 1'b1;
    clocks(400);
    $display("avg_11110000_mv = %.4f", 1e3 * avg);

    $display("PASS");
    $finish;
  end
endmodule
