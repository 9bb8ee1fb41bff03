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
  logic       check = 1'b1;
  logic       dec;

  int errors = 0;
  string probe;

  zq_model dut (.clk_i(clk), .vdd_i(vdd), .offset_mv_i(offset_mv), .zq_fault_i(fault),
                .rep_en_i(rep_en), .rep_pu_code_i(rep_pu_code), .rep_pd_code_i(rep_pd_code),
                .tap_i(tap), .sel_i(sel), .chop_i(chop), .avg_i(avg), .check_i(check), .dec_o(dec));

  always #(Period / 2) clk = ~clk;

  // DECISION TIMING
  // Rising edges fall at Period / 2 + n * Period. dec may change there, and where chop changes.
  logic chop_seen = 1'b0;
  always @(chop) chop_seen = 1'b1;
  always @(dec)
    if ($time > 0 && $time % Period != Period / 2 && !chop_seen) begin
      $display("error: dec changed at %0t ps, neither at a rising edge nor with chop", $time);
      errors++;
    end
  always @(posedge clk) chop_seen = 1'b0;
  always @(negedge clk) chop_seen = 1'b0;

  // One comparison as the logic's port makes it: levels out at a falling edge, decided at the
  // next rising edge, read at the falling edge after it before the next levels go out
  task automatic compare(input logic [1:0] input_sel, input int input_tap, input logic input_chop,
                         output logic above);
    @(negedge clk);
    sel  = input_sel;
    tap  = input_tap;
    chop = input_chop;
    @(posedge clk);
    @(negedge clk);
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

  // PROBES
  // Each probe breaks the level timing on purpose and reports what the model made of it.
  task automatic probe_old_timing;
    // Levels go out 40 ps after a rising edge, are decided at the next one and read at the one
    // after, when the next comparison's chop is already out, as the logic did before the port:
    // vmid above tap 0 at chop 0 comes back as below.
    @(posedge clk);
    #40 sel = 2'd0;
    tap  = 6'd0;
    chop = 1'b0;
    @(posedge clk);
    #40 tap = 6'd32;
    chop = 1'b1;
    @(posedge clk);
    $display("old_timing_above = %0d", dec);
    $display("old_timing_errors = %0d", dut.timing_errors);
  endtask

  task automatic probe_late_level;
    // A level that moves 300 ps before the deciding edge
    logic above;
    compare(2'd0, 16, 1'b0, above);
    @(posedge clk);
    #700 tap = 6'd20;
    @(posedge clk);
    #1 $display("late_level_errors = %0d", dut.timing_errors);
  endtask

  task automatic probe_unchecked;
    // The same late level while check_i is low, as in the logic's reset
    logic above;
    check = 1'b0;
    compare(2'd0, 16, 1'b0, above);
    @(posedge clk);
    #700 tap = 6'd20;
    @(posedge clk);
    check = 1'b1;
    @(posedge clk);
    #1 $display("unchecked_errors = %0d", dut.timing_errors);
  endtask

  task automatic probe_settle;
    // Tap 0 held for twelve edges, then tap 32 for two, with avg 20 mV below tap 32 at chop 0
    logic above;
    avg = dut.v_tap(32, vdd) - 0.020;
    for (int k = 0; k < 6; k++) compare(2'd3, 0, 1'b0, above);
    $display("settle_held_vref_mv = %.6f", 1e3 * vdd * dut.vref_ratio_q);
    compare(2'd3, 32, 1'b0, above);
    $display("settle_first_vref_mv = %.6f", 1e3 * vdd * dut.vref_ratio_q);
    $display("settle_first_above = %0d", above);
    @(posedge clk);
    @(negedge clk);
    $display("settle_second_vref_mv = %.6f", 1e3 * vdd * dut.vref_ratio_q);
    $display("settle_second_above = %0d", dec);
    $display("settle_tap32_mv = %.6f", 1e3 * dut.v_tap(32, vdd));
    $display("settle_tap0_mv = %.6f", 1e3 * dut.v_tap(0, vdd));
  endtask

  // The avg input below which a phase reads below a tap, found by halving to a microvolt
  task automatic flip_point(input logic phase, input int at_tap, output real found_mv);
    real low, high, middle;
    logic above;
    low = -80.0;
    high = 80.0;
    while (high - low > 1e-3) begin
      middle = (low + high) / 2.0;
      avg = dut.v_tap(at_tap, vdd) + middle * 1e-3;
      compare(2'd3, at_tap, phase, above);
      if (above) high = middle;
      else low = middle;
    end
    found_mv = (low + high) / 2.0;
  endtask

  task automatic probe_flips;
    real found;
    int taps[3] = '{16, 5, 27};
    foreach (taps[k])
      for (int phase = 0; phase < 2; phase++) begin
        flip_point(phase, taps[k], found);
        $display("flip_point_chop%0d_tap%0d_mv = %.6f", phase, taps[k], found);
        $display("flip_mv_chop%0d_tap%0d = %.6f", phase, taps[k], dut.flip_mv(phase, taps[k], 1'b0));
        $display("vmid_flip_mv_chop%0d_tap%0d = %.6f", phase, taps[k], dut.flip_mv(phase, taps[k], 1'b1));
      end
  endtask

  initial begin
    int found;
    logic above;
    if ($value$plusargs("offset_mv=%f", offset_mv)) ;
    if ($value$plusargs("fault=%d", fault)) ;
    if ($value$plusargs("probe=%s", probe)) begin
      if (probe == "old_timing") probe_old_timing();
      else if (probe == "late_level") probe_late_level();
      else if (probe == "unchecked") probe_unchecked();
      else if (probe == "settle") probe_settle();
      else if (probe == "flips") probe_flips();
      else $fatal(1, "unknown probe %s", probe);
      $display("errors = %0d", errors);
      $finish;
    end

    // BEFORE THE FIRST EDGE
    #1;
    $display("dec_before_edge = %0d", dec);

    // DECISION AND LATCH
    // vmid reads above tap 0 and below tap 32 in either phase
    compare(2'd0, 0, 1'b0, above);
    $display("dec_at_read = %0d", above);
    tap = 6'd32;
    #100 $display("dec_held = %0d", dec);
    @(posedge clk);
    #1 $display("dec_next_edge = %0d", dec);
    compare(2'd0, 0, 1'b1, above);
    $display("dec_at_read_chop1 = %0d", above);
    @(negedge clk);
    chop = 1'b0;
    #1 $display("dec_chop_turned = %0d", dec);
    chop = 1'b1;

    // FLIP TAPS
    for (int phase = 0; phase < 2; phase++) begin
      flip_tap(phase, found);
      $display("flip_tap_chop%0d = %0d", phase, found);
    end

    // REPLICA NODES
    @(negedge clk);
    rep_en = 1'b1;
    for (int code = 0; code < 16; code++) begin
      @(negedge clk);
      rep_pu_code = code;
      compare(2'd1, 16, 1'b0, above);
      $display("zq_code%0d_mv = %.4f", code, 1e3 * dut.v_zq(vdd));
      $display("zq_code%0d_above = %0d", code, above);
    end
    @(negedge clk);
    rep_pu_code = 4'd6;
    rep_pd_code = 4'd8;
    compare(2'd2, 16, 1'b0, above);
    $display("zqd_pu6_pd8_mv = %.4f", 1e3 * dut.v_zqd(vdd));
    @(negedge clk);
    rep_pd_code = 4'd6;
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

    $display("timing_errors = %0d", dut.timing_errors);
    $display("errors = %0d", errors);
    if (errors == 0 && dut.timing_errors == 0) $display("PASS");
    $finish;
  end
endmodule
