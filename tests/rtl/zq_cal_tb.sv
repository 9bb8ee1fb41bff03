// Self-checking testbench for zq_cal on a behavioural port, replica, bridge and comparator.
`timescale 1ps/1ps

module zq_cal_tb;

  localparam int  Period      = 1000;
  localparam int  SearchLimit = 400;    // clocks a full search may take
  localparam int  RoundLimit  = 40;
  localparam int  HoldClocks  = 200;    // fast update with no code change
  localparam int  StepLimit   = 100;    // clocks watched after a step
  localparam int  Phases      = 18;     // start delays of the step cases, two passes of the schedule
  localparam real StepMv      = 8.0;    // node change for one code
  localparam real CouplingMv  = 8.0;    // zqd change for one pull-up code, as much as for one pull-down code
  localparam int  FaultNone   = 0;
  localparam int  FaultOpen   = 1;
  localparam int  FaultShort  = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       full = 1'b0, update = 1'b0, round = 1'b0;
  logic       ovr_we = 1'b0;
  logic [3:0] ovr_pu = '0, ovr_pd = '0;
  logic       busy, done, error;
  logic [3:0] pu_code, pd_code, rep_pu, rep_pd;
  logic       rep_en;
  logic [5:0] tap, flip_tap0, flip_tap1;
  logic [1:0] sel;
  logic       chop;
  logic       dec;

  zq_cal dut (
    .clk_i(clk), .rst_ni(rst_n), .full_i(full), .update_i(update), .round_i(round),
    .ovr_we_i(ovr_we), .ovr_pu_i(ovr_pu), .ovr_pd_i(ovr_pd),
    .busy_o(busy), .done_o(done), .error_o(error), .pu_code_o(pu_code), .pd_code_o(pd_code),
    .rep_en_o(rep_en), .rep_pu_code_o(rep_pu), .rep_pd_code_o(rep_pd),
    .tap_o(tap), .sel_o(sel), .chop_o(chop), .dec_i(dec),
    .flip_tap0_o(flip_tap0), .flip_tap1_o(flip_tap1)
  );

  always #(Period / 2) clk = ~clk;

  int errors = 0;
  int cases = 0;
  int band_cases = 0;
  int comparisons = 0;
  int fast_comparisons = 0;
  int unknowns = 0;

  int error_limit = 20;   // +error_limit=1 stops a mutant run at its first error

  initial void'($value$plusargs("error_limit=%d", error_limit));

  // A run stops at the twentieth error, so that a broken design fails in seconds.
  task automatic fail(input string what);
    errors++;
    $display("ERROR at %0t ps: %s", $time, what);
    if (errors >= error_limit) begin
      $display("errors = %0d", errors);
      $display("FAIL");
      $finish;
    end
  endtask

  // NODE MODEL
  // Each node crosses VDDQ/2 at a code set by the case (pu_cross, pd_cross, in codes), and zqd also
  // follows the replica pull-up code, as it does on the transistors. The taps scale with vdd_mv
  // and the offset does not, as on the bridge and the comparator.
  real vdd_mv    = 700.0;
  real offset_mv = 45.0;
  real residual_mv = 1.0;                // offset part that chop does not reverse
  real pu_cross  = 6.0;
  real pd_cross  = 6.0;
  int  fault     = FaultNone;

  function automatic real vref_mv(input int tap_index);
    return vdd_mv * (0.5 + (tap_index - 16) / 175.0);
  endfunction

  function automatic real node_mv(input logic [1:0] select, input logic enable,
                                  input logic [3:0] up_code, input logic [3:0] down_code);
    case (select)
      2'd0: return vdd_mv / 2.0;
      2'd1: begin
        if (!enable || fault == FaultShort) return 0.0;
        if (fault == FaultOpen) return vdd_mv;
        return vdd_mv / 2.0 + StepMv * (up_code - pu_cross);
      end
      2'd2: begin
        if (!enable) return 0.0;
        return vdd_mv / 2.0 - StepMv * (down_code - pd_cross) + CouplingMv * (up_code - pu_cross);
      end
      default: return vdd_mv / 2.0;
    endcase
  endfunction

  // 1 = input above vref; a positive offset needs the input higher to read above
  function automatic bit decide(input logic [1:0] select, input int tap_index, input logic phase,
                                input logic enable, input logic [3:0] up_code,
                                input logic [3:0] down_code);
    real flip;
    flip = residual_mv + (phase ? -1.0 : 1.0) * (offset_mv - residual_mv);
    return node_mv(select, enable, up_code, down_code) - vref_mv(tap_index) > flip;
  endfunction

  // PORT AND COMPARATOR
  // As cmp_port and the comparator: the levels reach the pins at the falling edge, the comparator
  // latches its decision at the rising edge, its output passes the latch through the present chop,
  // and the port's flop takes it at the next falling edge.
  logic [5:0] pin_tap = 6'd16;
  logic [1:0] pin_sel = 2'd0;
  logic       pin_chop = 1'b0, pin_en = 1'b0;
  logic [3:0] pin_pu = 4'd6, pin_pd = 4'd6;
  logic       latch = 1'b0;

  always @(negedge clk) begin
    dec      <= latch ^ pin_chop;
    pin_tap  <= tap;
    pin_sel  <= sel;
    pin_chop <= chop;
    pin_en   <= rep_en;
    pin_pu   <= rep_pu;
    pin_pd   <= rep_pd;
  end

  always @(posedge clk) begin
    if (rst_n && busy) begin
      if (^{pin_tap, pin_sel, pin_chop, pin_en, pin_pu, pin_pd} === 1'bx) begin
        unknowns++;
        fail("unknown comparator levels while busy");
      end
      if (pin_tap > 6'd32)
        fail($sformatf("tap %0d beyond the bridge", pin_tap));
      if (pin_sel == 2'd3)
        fail("zq_cal selected the duty average");
      if (pin_sel == 2'd0 && pin_en)
        fail("replica on while vmid is read");
      if (pin_sel != 2'd0 && !pin_en)
        fail("replica off while its node is read");
      comparisons++;
    end
    latch <= decide(pin_sel, pin_tap, pin_chop, pin_en, pin_pu, pin_pd) ^ pin_chop;
  end

  initial dec = 1'b0;

  always @(posedge clk)
    if (rst_n && ^{busy, done, error, pu_code, pd_code, flip_tap0, flip_tap1} === 1'bx) begin
      unknowns++;
      fail("unknown output");
    end

  // FAST COMPARISONS
  // Every comparison of the fast update is a flip-tap check at the flip tap or one below, a node
  // reading of the current or next code against the moved reference (or one tap further, where
  // it waits for a flip-tap check), or an end tap.
  bit watching = 1'b0;

  always @(posedge clk)
    if (watching && rst_n && busy && (pin_sel != 2'd0 || pin_tap != 6'd16 || pin_chop)) begin
      int flip, code, up, down;
      bit legal;
      up   = pu_code;
      down = pd_code;
      flip = pin_chop ? flip_tap1 : flip_tap0;
      fast_comparisons++;
      case (pin_sel)
        2'd0: legal = pin_tap == flip || pin_tap == flip - 1 || pin_tap == flip + 1 || pin_tap == flip - 2;
        2'd1: begin
          code = pin_pu;
          legal = (code >= up - 1 && code <= up + 2)
                  && (pin_tap == 0 || pin_tap == 32 || (pin_tap >= flip && pin_tap <= flip + 3));
        end
        default: begin
          code = pin_pd;
          legal = (code >= down - 1 && code <= down + 2)
                  && (pin_tap == 0 || pin_tap == 32 || (pin_tap <= flip && pin_tap >= flip - 3));
        end
      endcase
      if (!legal)
        fail($sformatf("fast comparison sel %0d tap %0d chop %0d codes %0d/%0d with flip taps %0d/%0d, codes %0d/%0d",
                       pin_sel, pin_tap, pin_chop, pin_pu, pin_pd, flip_tap0, flip_tap1, pu_code, pd_code));
    end

  // REFERENCE SEARCH
  // The bench-script search run on the same node model: flip taps, pull-up, pull-down, with the
  // end checks and their errors.
  int  ref_flip [2];
  int  ref_pu, ref_pd;
  bit  ref_error;

  function automatic bit reads_above(input logic [1:0] select, input int shift,
                                     input logic [3:0] up_code, input logic [3:0] down_code);
    return decide(select, ref_flip[0] + shift, 1'b0, 1'b1, up_code, down_code)
        || decide(select, ref_flip[1] + shift, 1'b1, 1'b1, up_code, down_code);
  endfunction

  task automatic reference_code(input bit pull_down, input int up_code, output int code, output bit failed);
    int  shift;
    bit  higher;
    logic [1:0] select;
    select = pull_down ? 2'd2 : 2'd1;
    shift = pull_down ? -1 : 1;
    code = 0;
    for (int bit_value = 8; bit_value >= 1; bit_value /= 2) begin
      higher = pull_down ? reads_above(select, 0, up_code, code | bit_value)
                         : !reads_above(select, 0, code | bit_value, 0);
      if (higher) code |= bit_value;
    end
    if (code < 15) begin
      higher = pull_down ? reads_above(select, shift, up_code, code + 1)
                         : !reads_above(select, shift, code + 1, 0);
      if (higher) code++;
    end
    failed = 1'b0;
    if (code == 15 || code == 0) begin
      int end_shift;
      end_shift = (code == 15) ? -shift : shift;
      higher = pull_down ? reads_above(select, end_shift, up_code, code)
                         : !reads_above(select, end_shift, code, 0);
      failed = (code == 15) ? higher : !higher;
    end
  endtask

  task automatic reference_search();
    bit failed;
    for (int phase = 0; phase < 2; phase++) begin
      int low, high, middle;
      low = 0;
      high = 33;
      while (low < high) begin
        middle = (low + high) / 2;
        if (decide(2'd0, middle, phase[0], 1'b0, 0, 0)) low = middle + 1;
        else high = middle;
      end
      ref_flip[phase] = low;
    end
    ref_error = ref_flip[0] < 1 || ref_flip[0] > 31 || ref_flip[1] < 1 || ref_flip[1] > 31;
    ref_pu = -1;
    ref_pd = -1;
    if (ref_error) return;
    reference_code(1'b0, 0, ref_pu, failed);
    ref_error = failed;
    if (ref_error) return;
    reference_code(1'b1, ref_pu, ref_pd, failed);
    ref_error = failed;
  endtask

  // STIMULUS
  task automatic pulse_full();
    @(negedge clk);
    full = 1'b1;
    @(negedge clk);
    full = 1'b0;
  endtask

  task automatic pulse_round();
    @(negedge clk);
    round = 1'b1;
    @(negedge clk);
    round = 1'b0;
  endtask

  task automatic reset();
    @(negedge clk);
    rst_n = 1'b0;
    update = 1'b0;
    vdd_mv = 700.0;
    #(3 * Period);
    if (pu_code !== 4'd6 || pd_code !== 4'd6 || busy !== 1'b0 || error !== 1'b0 || done !== 1'b0)
      fail($sformatf("reset state pu %0d pd %0d busy %b error %b done %b", pu_code, pd_code, busy,
                     error, done));
    rst_n = 1'b1;
  endtask

  task automatic wait_done(input int limit, input string what, output int clocks);
    clocks = 0;
    while (done !== 1'b1 && clocks < limit) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    if (done !== 1'b1)
      fail($sformatf("%s: no done within %0d clocks", what, limit));
  endtask

  task automatic full_search(input string what, output int clocks);
    pulse_full();
    wait_done(SearchLimit, what, clocks);
    @(posedge clk);
    #1;
    if (done !== 1'b0)
      fail($sformatf("%s: done longer than one clock", what));
  endtask

  task automatic update_for(input int count);
    @(negedge clk);
    update = 1'b1;
    repeat (count) @(posedge clk);
    @(negedge clk);
    update = 1'b0;
    repeat (8) @(posedge clk);
  endtask

  // Full search, compared with the reference; a good search then holds its codes over
  // HoldClocks of fast update.
  task automatic search_case(input real up_cross, input real down_cross, input real offset);
    int clocks;
    logic [3:0] before_pu, before_pd;
    cases++;
    pu_cross = up_cross;
    pd_cross = down_cross;
    offset_mv = offset;
    fault = FaultNone;
    before_pu = pu_code;
    before_pd = pd_code;
    reference_search();
    full_search($sformatf("search %0.2f %0.2f %0.0f mV", up_cross, down_cross, offset), clocks);
    if (flip_tap0 != ref_flip[0] || flip_tap1 != ref_flip[1])
      fail($sformatf("flip taps %0d %0d, expected %0d %0d", flip_tap0, flip_tap1, ref_flip[0], ref_flip[1]));
    if (error !== ref_error)
      fail($sformatf("pu cross %0.2f pd cross %0.2f offset %0.0f: error %b, expected %b",
                     up_cross, down_cross, offset, error, ref_error));
    if (ref_error) begin
      if (pu_code !== before_pu || pd_code !== before_pd)
        fail("codes changed by a failed search");
      return;
    end
    if (pu_code != ref_pu || pd_code != ref_pd)
      fail($sformatf("pu cross %0.2f pd cross %0.2f offset %0.0f: codes %0d %0d, expected %0d %0d",
                     up_cross, down_cross, offset, pu_code, pd_code, ref_pu, ref_pd));
    if (phases_disagree(ref_pu, ref_pd))
      band_cases++;
    hold_codes($sformatf("pu cross %0.2f pd cross %0.2f offset %0.1f", up_cross, down_cross, offset));
  endtask

  // The chop phases read a node at the found codes or the next ones up differently, so the fast
  // update holds only because a step needs the phases that the full search needs.
  function automatic bit phases_disagree(input int up_code, input int down_code);
    for (int next = 0; next < 2; next++) begin
      if (up_code + next <= 15
          && decide(2'd1, ref_flip[0] + 1, 1'b0, 1'b1, up_code + next, 0)
             != decide(2'd1, ref_flip[1] + 1, 1'b1, 1'b1, up_code + next, 0))
        return 1'b1;
      if (down_code + next <= 15
          && decide(2'd2, ref_flip[0] - 1, 1'b0, 1'b1, up_code, down_code + next)
             != decide(2'd2, ref_flip[1] - 1, 1'b1, 1'b1, up_code, down_code + next))
        return 1'b1;
    end
    return 1'b0;
  endfunction

  task automatic hold_codes(input string what);
    logic [3:0] kept_pu, kept_pd;
    kept_pu = pu_code;
    kept_pd = pd_code;
    @(negedge clk);
    update = 1'b1;
    watching = 1'b1;
    repeat (HoldClocks) begin
      @(posedge clk);
      #1;
      if (pu_code !== kept_pu || pd_code !== kept_pd) begin
        fail($sformatf("%s: fast update moved %0d %0d to %0d %0d", what, kept_pu, kept_pd, pu_code, pd_code));
        break;
      end
      if (error)
        fail($sformatf("%s: error during the fast update", what));
    end
    @(negedge clk);
    update = 1'b0;
    watching = 1'b0;
    repeat (8) @(posedge clk);
    #1;
    if (busy)
      fail($sformatf("%s: still busy after the update stopped", what));
  endtask

  // A node step or a supply step while the fast update runs, started delay clocks into a settled
  // update: the clocks until both codes equal the reference search on the moved nodes and stay
  // there. A step that a flip-tap check then shows to rest on a moved flip tap is undone, so each
  // code may leave its path once and come back. The pull-down follows each pull-up step and may
  // have to step back when the pull-up moved alone, so it may change twice more for each
  // pull-up change.
  int step_clocks_min = 1000000;
  int detours = 0;

  task automatic step_case(input real up_move, input real down_move, input real vdd_to, input int delay,
                           input string what, inout int worst);
    int clocks, pu_changes, pd_changes, pu_needed, pd_needed;
    logic [3:0] start_pu, start_pd, last_pu, last_pd;
    real vdd_from;
    cases++;
    start_pu = pu_code;
    start_pd = pd_code;
    vdd_from = vdd_mv;
    @(negedge clk);
    update = 1'b1;
    watching = 1'b1;
    repeat (60 + delay) @(posedge clk);
    #1;
    pu_cross += up_move;
    pd_cross += down_move;
    vdd_mv = vdd_to;
    reference_search();
    clocks = (pu_code != ref_pu || pd_code != ref_pd) ? 1 : 0;
    pu_changes = 0;
    pd_changes = 0;
    last_pu = pu_code;
    last_pd = pd_code;
    for (int n = 1; n <= StepLimit; n++) begin
      @(posedge clk);
      #1;
      pu_changes += (pu_code != last_pu);
      pd_changes += (pd_code != last_pd);
      last_pu = pu_code;
      last_pd = pd_code;
      if (pu_code != ref_pu || pd_code != ref_pd) clocks = n + 1;
    end
    pu_needed = ref_pu > start_pu ? ref_pu - start_pu : start_pu - ref_pu;
    pd_needed = ref_pd > start_pd ? ref_pd - start_pd : start_pd - ref_pd;
    detours += (pu_changes - pu_needed) / 2;
    if (pu_code != ref_pu || pd_code != ref_pd || flip_tap0 != ref_flip[0] || flip_tap1 != ref_flip[1]
        || clocks > StepLimit / 2 || pu_changes > pu_needed + 2 || pd_changes > pd_needed + 2 * pu_changes + 2)
      fail($sformatf("%s delay %0d: codes %0d %0d flip taps %0d %0d, settled after %0d clocks with %0d and %0d changes, expected %0d %0d and %0d %0d",
                     what, delay, pu_code, pd_code, flip_tap0, flip_tap1, clocks, pu_changes, pd_changes,
                     ref_pu, ref_pd, ref_flip[0], ref_flip[1]));
    if (clocks > worst) worst = clocks;
    if (clocks < step_clocks_min) step_clocks_min = clocks;
    // back to the start for the next delay
    pu_cross -= up_move;
    pd_cross -= down_move;
    vdd_mv = vdd_from;
    reference_search();
    repeat (100) @(posedge clk);
    #1;
    @(negedge clk);
    update = 1'b0;
    watching = 1'b0;
    repeat (8) @(posedge clk);
    #1;
    if (pu_code != start_pu || pd_code != start_pd)
      fail($sformatf("%s delay %0d: codes %0d %0d did not come back to %0d %0d", what, delay,
                     pu_code, pd_code, start_pu, start_pd));
  endtask

  // A fault of the reference: at power-up the search fails with the codes kept; after a good
  // search the fast update finds it, having moved each code at most one step, and restores the
  // good codes.
  task automatic fault_case(input int kind, input bit after_good);
    int clocks, distance;
    logic [3:0] good_pu, good_pd;
    string what;
    cases++;
    what = $sformatf("%s %s", kind == FaultOpen ? "zq open" : "zq shorted",
                     after_good ? "after a good search" : "at power-up");
    reset();
    offset_mv = 45.0;
    pu_cross = 7.3;
    pd_cross = 8.6;
    fault = FaultNone;
    if (after_good) begin
      full_search({what, ": good search"}, clocks);
      if (error)
        fail({what, ": the good search failed"});
      update_for(100);
    end
    good_pu = pu_code;
    good_pd = pd_code;
    if (after_good) begin
      @(negedge clk);
      update = 1'b1;
      repeat (30) @(posedge clk);
      #1;
      fault = kind;
      clocks = 0;
      distance = 0;
      while (!error && clocks < 1000) begin
        @(posedge clk);
        #1;
        clocks++;
        if (!error && (pu_code > good_pu ? pu_code - good_pu : good_pu - pu_code) > distance)
          distance = pu_code > good_pu ? pu_code - good_pu : good_pu - pu_code;
        if (!error && (pd_code > good_pd ? pd_code - good_pd : good_pd - pd_code) > distance)
          distance = pd_code > good_pd ? pd_code - good_pd : good_pd - pd_code;
      end
      @(negedge clk);
      update = 1'b0;
      if (!error)
        fail({what, ": no error from the fast update"});
      if (distance > 1)
        fail($sformatf("%s: a code went %0d steps from the good one before the error", what, distance));
      if (kind == FaultOpen) begin
        $display("fault_open_clocks = %0d", clocks);
        $display("fault_open_distance = %0d", distance);
      end else begin
        $display("fault_short_clocks = %0d", clocks);
        $display("fault_short_distance = %0d", distance);
      end
    end else begin
      fault = kind;
      full_search(what, clocks);
      if (!error)
        fail({what, ": no error from the search"});
    end
    if (pu_code !== good_pu || pd_code !== good_pd)
      fail($sformatf("%s: codes %0d %0d, expected the good %0d %0d", what, pu_code, pd_code, good_pu, good_pd));

    // frozen until a full search
    fault = FaultNone;
    repeat (2) begin
      pulse_round();
      wait_done(RoundLimit, {what, ": round while frozen"}, clocks);
    end
    @(negedge clk);
    update = 1'b1;
    repeat (200) begin
      @(posedge clk);
      #1;
      if (busy || pu_code !== good_pu || pd_code !== good_pd || !error) begin
        fail({what, ": a frozen zq_cal moved"});
        break;
      end
    end
    @(negedge clk);
    update = 1'b0;
    reference_search();
    full_search({what, ": search after the fault"}, clocks);
    if (error || pu_code != ref_pu || pd_code != ref_pd)
      fail($sformatf("%s: search after the fault gave error %b codes %0d %0d", what, error, pu_code, pd_code));
  endtask

  // ROUNDS
  // A round after a node moved by one code takes the step and ends with done; a round makes one
  // step of a direction at most, since a second needs an end-tap check that the round leaves to
  // the update.
  task automatic round_case();
    int clocks;
    cases++;
    reset();
    offset_mv = -45.0;
    pu_cross = 5.4;
    pd_cross = 9.2;
    fault = FaultNone;
    full_search("round: search", clocks);
    pu_cross -= 1.0;
    reference_search();
    pulse_round();
    wait_done(RoundLimit, "round", clocks);
    $display("round_clocks = %0d", clocks);
    repeat (4) @(posedge clk);
    #1;
    if (pu_code != ref_pu || pd_code != ref_pd)
      fail($sformatf("round: codes %0d %0d, expected %0d %0d", pu_code, pd_code, ref_pu, ref_pd));
    if (busy)
      fail("round: busy after done");
    pu_cross -= 2.0;
    pulse_round();
    wait_done(RoundLimit, "round", clocks);
    repeat (4) @(posedge clk);
    #1;
    if (pu_code != ref_pu - 1)
      fail($sformatf("round: a round stepped the pull-up from %0d to %0d", ref_pu, pu_code));

    // the pull-down alone
    pu_cross += 3.0;
    full_search("round: search", clocks);
    pd_cross += 1.0;
    reference_search();
    pulse_round();
    wait_done(RoundLimit, "round", clocks);
    $display("round_down_clocks = %0d", clocks);
    repeat (4) @(posedge clk);
    #1;
    if (pu_code != ref_pu || pd_code != ref_pd)
      fail($sformatf("round: codes %0d %0d, expected %0d %0d", pu_code, pd_code, ref_pu, ref_pd));
    pd_cross -= 2.0;
    reference_search();
    pulse_round();
    wait_done(RoundLimit, "round", clocks);
    repeat (4) @(posedge clk);
    #1;
    if (pd_code != ref_pd + 1)
      fail($sformatf("round: a round stepped the pull-down to %0d, %0d is next to %0d", pd_code,
                     ref_pd + 1, ref_pd));
  endtask

  // MAIN
  int clocks;
  real crossings [$] = '{0.0, 0.3, 0.5, 0.8, 6.0, 6.25, 6.5, 6.75, 7.1, 14.2, 14.5, 14.9, 15.0, 15.4};

  initial begin
    reset();

    // known answers, worked by hand (doc in the pytest)
    offset_mv = 45.0;
    pu_cross = 6.5;
    pd_cross = 6.5;
    reference_search();
    full_search("known answer", clocks);
    $display("search_clocks = %0d", clocks);
    $display("known_flip_tap0 = %0d", flip_tap0);
    $display("known_flip_tap1 = %0d", flip_tap1);
    $display("known_pu_code = %0d", pu_code);
    $display("known_pd_code = %0d", pd_code);
    $display("known_error = %0d", error);

    // threshold at, near and between codes, both offset signs and none
    foreach (crossings[index])
      for (int sign = 0; sign < 3; sign++) begin
        real offset;
        offset = (sign == 0) ? 45.0 : (sign == 1) ? -45.0 : 0.0;
        search_case(crossings[index], 15.0 - crossings[index], offset);
        search_case(crossings[index], crossings[index], offset);
      end

    // offsets that leave the two chop phases' thresholds apart, with crossings in fine steps
    for (int sign = 0; sign < 4; sign++)
      for (int step = 0; step <= 20; step++) begin
        real offset;
        offset = (sign == 0) ? 44.0 : (sign == 1) ? -44.0 : (sign == 2) ? 42.5 : -42.5;
        search_case(6.0 + 0.05 * step, 9.0 - 0.05 * step, offset);
      end

    // out of the trim range: the end check fails the search
    search_case(-1.5, 6.0, 45.0);
    search_case(17.0, 6.0, -45.0);
    search_case(6.0, -1.5, -45.0);
    search_case(6.0, 17.0, 45.0);
    $display("range_errors_checked = 4");

    // an offset beyond the bridge: flip tap 0 or 33
    search_case(6.0, 6.0, 75.0);
    search_case(6.0, 6.0, -75.0);
    // flip taps 4 and 32: no tap above the second phase's for the moved reference
    residual_mv = -6.0;
    search_case(6.0, 6.0, 50.0);
    if (!error || flip_tap1 != 6'd32)
      fail($sformatf("flip tap %0d at chop 1 gave error %b", flip_tap1, error));
    residual_mv = 1.0;

    round_case();

    // override
    reset();
    @(negedge clk);
    ovr_pu = 4'd11;
    ovr_pd = 4'd3;
    ovr_we = 1'b1;
    @(negedge clk);
    ovr_we = 1'b0;
    if (pu_code !== 4'd11 || pd_code !== 4'd3)
      fail($sformatf("override gave %0d %0d", pu_code, pd_code));

    fault_case(FaultOpen, 1'b0);
    fault_case(FaultShort, 1'b0);
    fault_case(FaultOpen, 1'b1);
    fault_case(FaultShort, 1'b1);

    // fast update after one code step of a node, at every phase of the update's schedule
    reset();
    begin
      int worst_pu, worst_pd, worst_both, worst_band, worst_supply;
      worst_pu = 0;
      worst_pd = 0;
      worst_both = 0;
      worst_band = 0;
      worst_supply = 0;
      // a 5% supply step moves the flip taps of a large offset, and the codes with them
      for (int sign = 0; sign < 6; sign++)
        for (int position = 0; position < 5; position++) begin
          offset_mv = (sign == 0) ? 45.0 : (sign == 1) ? -45.0 : (sign == 2) ? 41.0 : (sign == 3) ? -41.0
                      : (sign == 4) ? 37.0 : -37.0;
          pu_cross = 6.05 + 0.22 * position;
          pd_cross = 7.95 - 0.22 * position;
          full_search("supply step: search", clocks);
          for (int delay = 0; delay < 9; delay += 4) begin
            step_case(0.0, 0.0, 665.0, delay, "supply down", worst_supply);
            step_case(0.4, 0.4, 665.0, delay, "supply down, nodes low", worst_supply);
            step_case(-0.4, -0.4, 665.0, delay, "supply down, nodes high", worst_supply);
          end
        end
      for (int sign = 0; sign < 2; sign++) begin
        offset_mv = sign ? -45.0 : 45.0;
        pu_cross = 6.4;
        pd_cross = 7.6;
        full_search("step: search", clocks);
        for (int delay = 0; delay < Phases; delay++) begin
          step_case(1.0, 0.0, 700.0, delay, "pull-up down", worst_pu);
          step_case(-1.0, 0.0, 700.0, delay, "pull-up up", worst_pu);
          step_case(0.0, 1.0, 700.0, delay, "pull-down up", worst_pd);
          step_case(0.0, -1.0, 700.0, delay, "pull-down down", worst_pd);
          step_case(1.0, 1.0, 700.0, delay, "both", worst_both);
          step_case(-1.0, -1.0, 700.0, delay, "both", worst_both);
        end
      end
      // offsets that leave the chop phases' thresholds apart, crossings in and near their band
      for (int sign = 0; sign < 4; sign++)
        for (int position = 0; position < 5; position++) begin
          offset_mv = (sign == 0) ? 44.0 : (sign == 1) ? -44.0 : (sign == 2) ? 42.5 : -42.5;
          pu_cross = 6.1 + 0.2 * position;
          pd_cross = 7.9 - 0.2 * position;
          full_search("band step: search", clocks);
          for (int delay = 0; delay < 9; delay += 5) begin
            step_case(1.0, 0.0, 700.0, delay, "band pull-up", worst_band);
            step_case(0.0, -1.0, 700.0, delay, "band pull-down", worst_band);
            step_case(1.0, 1.0, 700.0, delay, "band both", worst_band);
            step_case(-1.0, -1.0, 700.0, delay, "band both", worst_band);
          end
        end
      $display("update_band_clocks_max = %0d", worst_band);
      $display("update_pu_clocks_max = %0d", worst_pu);
      $display("update_pd_clocks_max = %0d", worst_pd);
      $display("update_both_clocks_max = %0d", worst_both);
      $display("update_supply_clocks_max = %0d", worst_supply);
      $display("update_clocks_min = %0d", step_clocks_min);
      $display("pull_up_detours = %0d", detours);
    end

    $display("cases = %0d", cases);
    $display("comparisons = %0d", comparisons);
    $display("fast_comparisons = %0d", fast_comparisons);
    $display("band_cases = %0d", band_cases);
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    if (errors == 0 && unknowns == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
