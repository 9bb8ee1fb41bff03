// Testbench of the ZQ model: flip taps, replica nodes, faults and the decision timing.
`timescale 1ps/1fs

module zq_model_tb;

  localparam int Period = 1000;

  logic       clk = 1'b0;
  real        vdd = 0.70;
  real        offset_mv = 0.0;
  int         fault = 0;
  logic       rep_en = 1'b0;
  logic [3:0] rep_pu_code = 4'd6;
  logic [3:0] rep_pd_code = 4'd6;
  logic [5:0] tap = 6'd16;
  logic [1:0] sel = 2'd0;
  logic       chop = 1'b0;
  real        avg = 0.0;
  logic       dec;

  int errors = 0;
  int offset_arg;

  zq_model dut (.clk_i(clk), .vdd_i(vdd), .offset_mv_i(offset_mv), .zq_fault_i(fault),
                .rep_en_i(rep_en), .rep_pu_code_i(rep_pu_code), .rep_pd_code_i(rep_pd_code),
                .tap_i(tap), .sel_i(sel), .chop_i(chop), .avg_i(avg), .dec_o(dec));

  always #(Period / 2) clk = ~clk;

  // DECISION TIMING
  // Rising edges fall at Period / 2 + n * Period; dec may change only there.
  always @(dec)
    if ($time > 0 && $time % Period != Period / 2) begin
      $display("error: dec changed at %0t ps, not at a rising edge", $time);
      errors++;
    end

  // One comparison as the logic makes it: levels set on edge n, decision on edge n+1, read on n+2
  task automatic compare(input logic [1:0] input_sel, input int input_tap, input logic input_chop,
                         output logic above);
    @(posedge clk);
    sel <= input_sel;
    tap <= input_tap;
    chop <= input_chop;
    @(posedge clk);
    @(posedge clk);
    above = dec;
  endtask

  task automatic flip_tap(input logic phase, output int found);
    logic above;
    found = 33;
    for (int k = 32; k >= 0; k--) begin
      compare(2'd0, k, phase, above);
      if (!above) found = k;
    end
  endtask

  initial begin
    int found;
    logic above;
    if ($value$plusargs("offset_mv=%d", offset_arg)) offset_mv = offset_arg;
    if ($value$plusargs("fault=%d", fault)) ;

    // BEFORE THE FIRST EDGE
    #1;
    $display("dec_before_edge = %0d", dec);

    // PIPELINE
    // Levels set on edge n are decided on edge n+1, so the logic reads the old decision there
    compare(2'd0, 0, 1'b0, above);
    @(posedge clk);
    tap <= 6'd32;
    @(posedge clk);
    $display("dec_one_edge_after = %0d", dec);
    @(posedge clk);
    $display("dec_two_edges_after = %0d", dec);

    // FLIP TAPS
    for (int phase = 0; phase < 2; phase++) begin
      flip_tap(phase, found);
      $display("flip_tap_chop%0d = %0d", phase, found);
    end

    // REPLICA NODES
    rep_en <= 1'b1;
    for (int code = 0; code < 16; code++) begin
      rep_pu_code <= code;
      compare(2'd1, 16, 1'b0, above);
      $display("zq_code%0d_mv = %.4f", code, 1e3 * dut.v_zq(vdd));
      $display("zq_code%0d_above = %0d", code, above);
    end
    rep_pu_code <= 4'd6;
    rep_pd_code <= 4'd8;
    compare(2'd2, 16, 1'b0, above);
    $display("zqd_pu6_pd8_mv = %.4f", 1e3 * dut.v_zqd(vdd));
    rep_pd_code <= 4'd6;
    compare(2'd2, 16, 1'b0, above);
    $display("zqd_pu6_pd6_mv = %.4f", 1e3 * dut.v_zqd(vdd));

    // SUPPLY
    vdd = 0.665;
    compare(2'd1, 16, 1'b0, above);
    $display("zq_code6_665mv_mv = %.4f", 1e3 * dut.v_zq(vdd));
    vdd = 0.70;

    // TAPS AND THE AVERAGE INPUT
    $display("tap0_mv = %.4f", 1e3 * dut.v_tap(0, vdd));
    $display("tap32_mv = %.4f", 1e3 * dut.v_tap(32, vdd));
    $display("tap63_mv = %.4f", 1e3 * dut.v_tap(63, vdd));
    $display("tap17_mv = %.4f", 1e3 * dut.v_tap(17, vdd));
    $display("vmid_mv = %.4f", 1e3 * dut.v_mid(vdd));
    avg = 0.40;
    compare(2'd3, 28, 1'b0, above);
    $display("avg_400mv_tap28_above = %0d", above);
    compare(2'd3, 29, 1'b0, above);
    $display("avg_400mv_tap29_above = %0d", above);

    // ENDS OF THE BRIDGE WITH THE REPLICA AT CODE 6
    compare(2'd1, 32, 1'b0, above);
    $display("zq_above_tap32 = %0d", above);
    compare(2'd1, 0, 1'b0, above);
    $display("zq_above_tap0 = %0d", above);

    $display("errors = %0d", errors);
    if (errors == 0) $display("PASS");
    $finish;
  end
endmodule
