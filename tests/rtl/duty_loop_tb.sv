// Self-checking testbench for duty_loop through ser8to4 on a behavioural DQS writer, detector and comparator.
`timescale 1ps/1ps

module duty_loop_tb;

  parameter  int  SettleClocks     = 192;
  localparam int  Period           = 1000;
  localparam int  DecDelay         = 50;    // dec changes this long after the deciding edge
  localparam int  RunLimit         = 40000; // clocks a duty run may take
  localparam real UnitPs           = 125.0;
  localparam real CodePs           = 0.47;  // tx_dcc delay per code, so no skew case nulls on a code
  localparam real PadGain          = 1.2;   // pad edge move per ps of the phase edge that times it
  localparam real GainMvPerPct     = 7.0;
  localparam real DetectorOffsetMv = 1.4;
  localparam real TauNs            = 30.0;
  localparam real ResidualMv       = 1.0;   // offset part that chop does not reverse
  localparam real VddMv            = 700.0;
  localparam int  Tolerance        = 2;     // codes

  logic       clk = 1'b0;
  logic       clk_ser = 1'b1;               // rises with clk
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ovr_we = 1'b0;
  logic [6:0] ovr_code1 = '0, ovr_code2 = '0, ovr_code3 = '0;
  logic       busy, done, error, det_en, chop;
  logic [6:0] code1, code2, code3;
  logic [7:0] word;
  logic [5:0] tap;
  logic [1:0] sel;
  logic       dec = 1'b0;
  logic [5:0] flip_tap0 = 6'd5, flip_tap1 = 6'd27;

  duty_loop #(.SettleClocks(SettleClocks)) dut (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .ovr_we_i(ovr_we),
    .ovr_code1_i(ovr_code1), .ovr_code2_i(ovr_code2), .ovr_code3_i(ovr_code3),
    .busy_o(busy), .done_o(done), .error_o(error),
    .phase_code1_o(code1), .phase_code2_o(code2), .phase_code3_o(code3),
    .dqs_word_o(word), .det_en_o(det_en), .tap_o(tap), .sel_o(sel), .chop_o(chop), .dec_i(dec),
    .flip_tap0_i(flip_tap0), .flip_tap1_i(flip_tap1)
  );

  always #(Period / 2) clk = ~clk;
  always #(Period / 4) clk_ser = ~clk_ser;

  // SERIALISER AND PIN WINDOWS
  // tx_mux4 sends nibble bit k in window k + 2. d[1:0] leave in windows 2 and 3 of the phase
  // period that starts at a clk_ser rise and d[3:2] in windows 0 and 1 of the next one. pins holds
  // two phase periods, window 0 of the even one in bit 0.
  logic [3:0] d, d_tap;
  logic [7:0] pins = '0;
  bit         odd_period = 1'b0;

  ser8to4 u_ser (.clk_word(clk), .clk_ser, .rst_n, .deemph(1'b0), .word, .d, .d_tap);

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

  // A pattern two phase periods on is the same pattern on the pins
  function automatic bit on_pins(input logic [7:0] pattern);
    return pins === pattern || pins === {pattern[3:0], pattern[7:4]};
  endfunction

  int errors = 0;
  int cases = 0;
  int unknowns = 0;
  int comparisons = 0;

  // A run stops at the twentieth error, so that a broken design fails in seconds.
  task automatic fail(input string what);
    errors++;
    $display("ERROR at %0t ps: %s", $time, what);
    if (errors >= 20) begin
      $display("errors = %0d", errors);
      $display("FAIL");
      $finish;
    end
  endtask

  // DQS WRITER
  // The window rule of tx_mux4: a falling pad edge at the start of UI i is timed by the rise of
  // phi(i mod 4), a rising one by the fall of phi((i + 2) mod 4). A code moves its phase by
  // CodePs a code, and the pad edge moves PadGain times as far.
  real skew_ps [4] = '{0.0, 0.0, 0.0, 0.0};
  real offset_mv = 45.0;
  bit  stuck = 1'b0;
  real avg_mv = 0.0;

  function automatic real phase_ps(input int phase);
    case (phase)
      1: return skew_ps[1] + CodePs * $signed(code1);
      2: return skew_ps[2] + CodePs * $signed(code2);
      3: return skew_ps[3] + CodePs * $signed(code3);
      default: return skew_ps[0];
    endcase
  endfunction

  function automatic real edge_ps(input int ui, input bit rising);
    return ui * UnitPs + PadGain * phase_ps(rising ? (ui + 2) % 4 : ui % 4);
  endfunction

  function automatic real duty_pct(input logic [7:0] pattern);
    real high_ps;
    int fall;
    high_ps = 0.0;
    for (int rise = 0; rise < 8; rise++)
      if (pattern[rise] && !pattern[(rise + 7) % 8]) begin
        fall = rise;
        while (pattern[fall % 8]) fall++;
        high_ps += edge_ps(fall, 1'b0) - edge_ps(rise, 1'b1);
      end
    return 100.0 * high_ps / (8.0 * UnitPs);
  endfunction

  // worst single cycle of 10101010, % from 50
  function automatic real worst_cycle_error_pct();
    real worst, duty;
    worst = 0.0;
    for (int rise = 0; rise < 8; rise += 2) begin
      duty = 100.0 * (edge_ps(rise + 1, 1'b0) - edge_ps(rise, 1'b1))
             / (edge_ps(rise + 2, 1'b1) - edge_ps(rise, 1'b1));
      if ((duty - 50.0) ** 2 > worst ** 2) worst = duty - 50.0;
    end
    return worst;
  endfunction

  // DETECTOR
  // First-order average of the pad while det_en is high; it starts discharged. A stuck detector
  // holds its level.
  always @(posedge clk)
    if (det_en === 1'b1 && !stuck)
      avg_mv = avg_mv + (VddMv / 2.0 + DetectorOffsetMv + GainMvPerPct * (duty_pct(pins) - 50.0) - avg_mv)
                        * (1.0 - $exp(-Period / (TauNs * 1000.0)));

  // COMPARATOR
  function automatic real vref_mv(input int tap_index);
    return VddMv * (0.5 + (tap_index - 16) / 175.0);
  endfunction

  // PATTERNS ON THE PINS
  // By window, window 0 in bit 0. The pins are checked once the word has been out for two clocks.
  logic [7:0] word_before = '0;
  int         word_clocks = 0;
  int         pin_checks = 0;

  always @(posedge clk) begin
    word_clocks = (word === word_before) ? word_clocks + 1 : 0;
    word_before = word;
    if (rst_n && word_clocks >= 2) begin
      pin_checks++;
      if (busy && !(on_pins(8'b0011_1100) || on_pins(8'b0000_1111) || on_pins(8'b0101_0101)
                    || on_pins(8'b1010_1010) || on_pins(8'b0111_1000) || on_pins(8'b0001_1110)))
        fail($sformatf("word %b puts %b on the pins, no training pattern", word, pins));
      if (!busy && !on_pins(8'b0101_0101))
        fail($sformatf("idle word %b puts %b on the pins, not 1010 from window 0", word, pins));
    end
  end

  always @(posedge clk) begin
    real flip;
    if (rst_n && busy) begin
      if (^{tap, sel, chop, word, det_en} === 1'bx) begin
        unknowns++;
        fail("unknown levels while busy");
      end
      if (sel != 2'd3)
        fail($sformatf("duty_loop selected input %0d", sel));
      if (tap > 6'd32)
        fail($sformatf("tap %0d beyond the bridge", tap));
      if (!det_en)
        fail("detector off while busy");
      comparisons++;
    end
    if (rst_n && !busy && (word !== 8'b0101_0101 || det_en !== 1'b0))
      fail($sformatf("idle word %b det_en %b", word, det_en));
    flip = ResidualMv + (chop ? -1.0 : 1.0) * (offset_mv - ResidualMv);
    dec <= #(DecDelay) (avg_mv - vref_mv(tap)) > flip;
  end

  always @(posedge clk)
    if (rst_n && ^{busy, done, error, code1, code2, code3, word, det_en} === 1'bx) begin
      unknowns++;
      fail("unknown output");
    end

  // STIMULUS
  task automatic reset();
    @(negedge clk);
    rst_n = 1'b0;
    #(3 * Period);
    if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || code1 !== '0 || code2 !== '0 || code3 !== '0
        || word !== 8'b0101_0101 || det_en !== 1'b0)
      fail("reset state");
    rst_n = 1'b1;
  endtask

  task automatic load(input int first, input int second, input int third);
    @(negedge clk);
    ovr_code1 = 7'(first);
    ovr_code2 = 7'(second);
    ovr_code3 = 7'(third);
    ovr_we = 1'b1;
    @(negedge clk);
    ovr_we = 1'b0;
  endtask

  task automatic run(input string what, output int clocks);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks = 1;
    while (done !== 1'b1 && clocks < RunLimit) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    if (done !== 1'b1)
      fail($sformatf("%s: no done within %0d clocks", what, RunLimit));
    @(posedge clk);
    #1;
    if (done !== 1'b0 || busy !== 1'b0)
      fail($sformatf("%s: done %b busy %b a clock after done", what, done, busy));
  endtask

  function automatic int code_error(input logic [6:0] code, input int expected);
    int difference;
    difference = $signed(code) - expected;
    return difference < 0 ? -difference : difference;
  endfunction

  function automatic int nearest(input real value);
    return (value < 0.0) ? -$rtoi(-value + 0.5) : $rtoi(value + 0.5);
  endfunction

  int worst_code_error = 0;
  real worst_duty_error = 0.0;
  int run_clocks_max = 0;

  // One phase skewed alone: the codes must cancel the skew.
  task automatic skew_case(input int phase, input real skew, input real offset);
    int clocks;
    int expected [4];
    string what;
    cases++;
    what = $sformatf("phi%0d %0.0f ps, offset %0.0f mV", phase, skew, offset);
    load(0, 0, 0);
    foreach (skew_ps[index]) skew_ps[index] = 0.0;
    skew_ps[phase] = skew;
    offset_mv = offset;
    stuck = 1'b0;
    for (int index = 1; index < 4; index++)
      expected[index] = (phase == 0) ? nearest(skew / CodePs) : (index == phase) ? -nearest(skew / CodePs) : 0;
    run(what, clocks);
    if (clocks > run_clocks_max) run_clocks_max = clocks;
    if (error)
      fail({what, ": duty_error"});
    if (code_error(code1, expected[1]) > Tolerance || code_error(code2, expected[2]) > Tolerance
        || code_error(code3, expected[3]) > Tolerance)
      fail($sformatf("%s: codes %0d %0d %0d, expected %0d %0d %0d", what, $signed(code1), $signed(code2),
                     $signed(code3), expected[1], expected[2], expected[3]));
    foreach (expected[index])
      if (index > 0) begin
        logic [6:0] code;
        code = (index == 1) ? code1 : (index == 2) ? code2 : code3;
        if (code_error(code, expected[index]) > worst_code_error)
          worst_code_error = code_error(code, expected[index]);
      end
    if (worst_cycle_error_pct() ** 2 > worst_duty_error ** 2)
      worst_duty_error = worst_cycle_error_pct();
    $display("case phi%0d %0.0f ps offset %0.0f mV: codes %0d %0d %0d, worst cycle %0.2f%% from 50, %0d clocks",
             phase, skew, offset, $signed(code1), $signed(code2), $signed(code3), worst_cycle_error_pct(), clocks);
  endtask

  // No flip in the code range: duty_error with the starting codes back.
  task automatic error_case(input string what, input bit stuck_detector, input real phi2_skew);
    int clocks;
    cases++;
    load(5, -7, 12);
    foreach (skew_ps[index]) skew_ps[index] = 0.0;
    skew_ps[2] = phi2_skew;
    offset_mv = -45.0;
    stuck = stuck_detector;
    if (stuck)
      avg_mv = VddMv / 2.0 + 3.0;
    run(what, clocks);
    if (!error)
      fail({what, ": no duty_error"});
    if ($signed(code1) != 5 || $signed(code2) != -7 || $signed(code3) != 12)
      fail($sformatf("%s: codes %0d %0d %0d, expected the starting 5 -7 12", what, $signed(code1),
                     $signed(code2), $signed(code3)));
    $display("%s: error after %0d clocks", what, clocks);
    stuck = 1'b0;
  endtask

  // MAIN
  int clocks;

  initial begin
    reset();

    // known answer: phi2 15 ps late, phase_code2 near -30 and the others near 0
    skew_case(2, 15.0, 45.0);
    $display("known_code1 = %0d", $signed(code1));
    $display("known_code2 = %0d", $signed(code2));
    $display("known_code3 = %0d", $signed(code3));

    for (int sign = 0; sign < 2; sign++) begin
      flip_tap0 = sign ? 6'd27 : 6'd5;
      flip_tap1 = sign ? 6'd5 : 6'd27;
      for (int phase = 0; phase < 4; phase++) begin
        skew_case(phase, 15.0, sign ? -45.0 : 45.0);
        skew_case(phase, -15.0, sign ? -45.0 : 45.0);
      end
      skew_case(1, 0.0, sign ? -45.0 : 45.0);
    end

    error_case("stuck detector", 1'b1, 0.0);
    error_case("phi2 beyond the code range", 1'b0, 40.0);

    // a good run clears duty_error
    skew_case(3, 15.0, 45.0);

    // reset while busy
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (500) @(posedge clk);
    reset();

    $display("cases = %0d", cases);
    $display("worst_code_error = %0d", worst_code_error);
    $display("worst_cycle_error_pct = %0.3f", worst_duty_error);
    $display("run_clocks_max = %0d", run_clocks_max);
    $display("comparisons = %0d", comparisons);
    $display("pin_checks = %0d", pin_checks);
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    if (errors == 0 && unknowns == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
