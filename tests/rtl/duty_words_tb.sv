// Prints duty_loop's word for each training pattern and the windows that ser8to4 puts it on.
`timescale 1ps/1ps

module duty_words_tb;

  localparam int Period = 1000;

  logic       clk = 1'b0;
  logic       clk_ser = 1'b1;               // rises with clk
  logic       rst_n = 1'b0;
  logic [7:0] word = '0;
  logic [3:0] d, d_tap;
  logic [7:0] pins = '0;
  bit         odd_period = 1'b0;

  logic       busy, done, error, det_en, chop;
  logic [6:0] code1, code2, code3;
  logic [7:0] loop_word;
  logic [5:0] tap;
  logic [1:0] sel;

  duty_loop dut (
    .clk_i(clk), .rst_ni(rst_n), .start_i(1'b0), .ovr_we_i(1'b0),
    .ovr_code1_i('0), .ovr_code2_i('0), .ovr_code3_i('0),
    .busy_o(busy), .done_o(done), .error_o(error),
    .phase_code1_o(code1), .phase_code2_o(code2), .phase_code3_o(code3),
    .dqs_word_o(loop_word), .det_en_o(det_en), .tap_o(tap), .sel_o(sel), .chop_o(chop), .dec_i(1'b0),
    .flip_tap0_i(6'd5), .flip_tap1_i(6'd27)
  );

  ser8to4 u_ser (.clk_word(clk), .clk_ser, .rst_n, .deemph(1'b0), .word, .d, .d_tap);

  always #(Period / 2) clk = ~clk;
  always #(Period / 4) clk_ser = ~clk_ser;

  // PIN WINDOWS
  // As in duty_loop_tb: tx_mux4 sends nibble bit k in window k + 2, window 0 of the even phase
  // period in bit 0.
  always @(posedge clk_ser) begin
    odd_period = !odd_period;
    #(Period / 8);
    pins[{odd_period, 2'd2}] = d[0];
    pins[{odd_period, 2'd3}] = d[1];
  end

  always @(negedge clk_ser) begin
    #(Period / 8);
    pins[{!odd_period, 2'd0}] = d[2];
    pins[{!odd_period, 2'd1}] = d[3];
  end

  task automatic send(input string name, input logic [7:0] value);
    @(negedge clk);
    word = value;
    repeat (4) @(posedge clk);
    #(Period / 4);
    $display("%s_word = %0d", name, value);
    $display("%s_pins = %0d", name, pins);
  endtask

  initial begin
    static string kind [2] = '{"pattern", "mirror"};
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    for (int stage = 0; stage < 3; stage++)
      for (int mirror = 0; mirror < 2; mirror++)
        send($sformatf("stage%0d_%s", stage, kind[mirror]), dut.word_of(dut.pattern(2'(stage), mirror[0])));
    send("idle", loop_word);
    $display("PASS");
    $finish;
  end

endmodule
