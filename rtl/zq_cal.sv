// ZQ calibration of the driver's pull-up and pull-down trim codes against the reference resistor.
module zq_cal (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       full_i,               // pulse
  input  logic       update_i,             // level
  input  logic       round_i,              // pulse
  input  logic       ovr_we_i,
  input  logic [3:0] ovr_pu_i,
  input  logic [3:0] ovr_pd_i,
  output logic       busy_o,
  output logic       done_o,
  output logic       error_o,
  output logic [3:0] pu_code_o,
  output logic [3:0] pd_code_o,
  output logic       rep_en_o,
  output logic [3:0] rep_pu_code_o,
  output logic [3:0] rep_pd_code_o,
  output logic [5:0] tap_o,
  output logic [1:0] sel_o,
  output logic       chop_o,
  input  logic       dec_i,
  output logic [5:0] flip_tap0_o,
  output logic [5:0] flip_tap1_o
);

  localparam logic [3:0] ResetCode = 4'd6;
  localparam logic [3:0] TopCode   = 4'd15;
  localparam logic [5:0] TopTap    = 6'd32;
  localparam logic [5:0] NoFlip    = 6'd33;   // no tap reads vmid below
  localparam logic [1:0] SelVmid   = 2'd0;
  localparam logic [1:0] SelZq     = 2'd1;
  localparam logic [1:0] SelZqd    = 2'd2;
  localparam int         PullUp    = 0;
  localparam int         PullDown  = 1;

  typedef enum logic [2:0] {
    Idle,
    Offset,
    SearchUp,
    SearchDown,
    Fast
  } mode_e;

  // reading of a direction's last two fast checks
  localparam logic [1:0] None  = 2'd0;
  localparam logic [1:0] Hold  = 2'd1;
  localparam logic [1:0] Raise = 2'd2;
  localparam logic [1:0] Lower = 2'd3;

  typedef struct packed {
    logic [5:0] tap;
    logic [1:0] sel;
    logic       chop;
    logic       rep_en;
    logic [3:0] rep_pu;
    logic [3:0] rep_pd;
  } levels_t;

  // STATE
  mode_e           mode_q, mode_d;
  logic [1:0]      beat_q, beat_d;         // slot X issues on beats 0 and 1, slot Y on 2 and 3
  logic            x_live_q, x_live_d;     // a pair in slot X awaits its results
  logic            y_live_q, y_live_d;
  logic            x_stale_q, x_stale_d;   // its results no longer match the codes
  logic            y_stale_q, y_stale_d;
  logic            x_dir_q, x_dir_d;       // direction checked in slot X
  logic            x_chop_q, x_chop_d;     // chop phase of the check in each slot
  logic            y_chop_q, y_chop_d;
  logic [1:0]      down_first_q, down_first_d;  // slots given to the pull-down after a pull-up step
  logic            after_up_q, after_up_d;      // the pull-up stepped since the pull-down last read
  logic [1:0]      down_pending_q, down_pending_d;  // pull-down step waiting for a pull-up check
  logic            x_first_q, x_first_d;   // first result of the pair, 1 = above
  logic            y_first_q, y_first_d;
  levels_t         levels_q, levels_d;

  logic [1:0][5:0] low_q, low_d;           // flip tap search, per chop phase
  logic [1:0][5:0] high_q, high_d;
  logic [1:0][5:0] flip_q, flip_d;

  logic [2:0]      step_q, step_d;         // 0 to 3 code bits, 4 next code, 5 end code
  logic [3:0]      trial_q, trial_d;
  logic [3:0]      found_pu_q, found_pu_d;

  logic [1:0][3:0] code_q, code_d;         // driver codes, by direction
  logic [1:0][3:0] good_q, good_d;
  logic            error_q, error_d;
  logic            done_q, done_d;

  logic [1:0]      check_chop_q, check_chop_d;
  logic [1:0][1:0] trend_q, trend_d;
  logic [1:0]      last_valid_q, last_valid_d;    // last fast check of each direction
  logic [1:0]      last_first_q, last_first_d;    // its results, 1 = above
  logic [1:0]      last_second_q, last_second_d;
  logic [1:0]      end_pending_q, end_pending_d;
  logic [1:0]      end_high_q, end_high_d;
  logic            round_q, round_d;
  logic [1:0][1:0] round_left_q, round_left_d;

  // SEARCH TRIAL
  // Code and reference shift of the full search's present check. The shift moves both flip taps
  // one tap towards the node of the next code up (up for the pull-up, whose node rises with the
  // code, down for the pull-down).
  logic             search_dir;
  logic [3:0]       search_code;
  logic signed [2:0] search_shift;
  logic signed [2:0] up_shift;

  assign search_dir = (mode_q == SearchDown);
  assign up_shift   = search_dir ? -3'sd1 : 3'sd1;

  always_comb begin
    search_code  = trial_q;
    search_shift = 3'sd0;
    case (step_q)
      3'd0, 3'd1, 3'd2, 3'd3: search_code = trial_q | (4'd8 >> step_q);
      3'd4: begin
        search_code  = trial_q + 4'd1;
        search_shift = up_shift;
      end
      default: search_shift = (trial_q == TopCode) ? -up_shift : up_shift;
    endcase
  end

  function automatic logic [5:0] shifted(logic [5:0] tap, logic signed [2:0] shift);
    return tap + 6'(shift);
  endfunction

  function automatic logic [5:0] middle(logic [5:0] low, logic [5:0] high);
    return 6'((7'(low) + 7'(high)) >> 1);
  endfunction

  // Constant selects are read through these, because Icarus makes a process that reads one
  // sensitive to the whole vector and warns each time.
  logic [3:0] pu_code, pd_code;
  logic [5:0] low0, low1, high0, high1;
  logic       down_chop, down_end_pending, up_hold;

  assign pu_code          = code_q[PullUp];
  assign pd_code          = code_q[PullDown];
  assign low0             = low_q[0];
  assign low1             = low_q[1];
  assign high0            = high_q[0];
  assign high1            = high_q[1];
  assign down_chop        = check_chop_q[PullDown];
  assign down_end_pending = end_pending_q[PullDown];
  assign up_hold          = (trend_q[PullUp] == Hold);

  // COMPARISONS
  // A search pair reads one node in both chop phases. A fast check reads the current code and
  // the next one up in one phase, and both against the moved reference, because the full search
  // keeps the highest code that reads on the near side of that reference. Against the unmoved
  // reference a code that the end check kept would step down and back up. At code 15 the second
  // comparison is the full search's end check, code 15 against the reference moved the other way.
  function automatic levels_t search_levels(logic second);
    levels_t    found;
    logic [5:0] tap;
    found.chop = second;
    if (mode_q == Offset) begin
      // a phase already found repeats its last tap, which for no flip is one beyond the bridge
      tap          = middle(low_q[second], high_q[second]);
      found.tap    = (tap > TopTap) ? TopTap : tap;
      found.sel    = SelVmid;
      found.rep_en = 1'b0;
      found.rep_pu = pu_code;
      found.rep_pd = pd_code;
    end else begin
      found.tap    = shifted(flip_q[second], search_shift);
      found.sel    = search_dir ? SelZqd : SelZq;
      found.rep_en = 1'b1;
      found.rep_pu = search_dir ? found_pu_q : search_code;
      found.rep_pd = search_dir ? search_code : pd_code;
    end
    return found;
  endfunction

  function automatic levels_t check_levels(logic dir, logic second, logic phase);
    levels_t    found;
    logic [3:0] code;
    logic signed [2:0] shift;
    shift = dir ? -3'sd1 : 3'sd1;
    code  = code_q[dir];
    if (end_pending_q[dir]) begin
      found.tap  = end_high_q[dir] ? TopTap : 6'd0;
      found.chop = second;
    end else begin
      found.chop = phase;
      if (second && code == TopCode)
        found.tap = shifted(flip_q[phase], -shift);
      else begin
        found.tap = shifted(flip_q[phase], shift);
        if (second)
          code = code + 4'd1;
      end
    end
    found.sel    = dir ? SelZqd : SelZq;
    found.rep_en = 1'b1;
    found.rep_pu = dir ? pu_code : code;
    found.rep_pd = dir ? code : pd_code;
    return found;
  endfunction

  // SLOT REQUESTS
  // Slot X checks the pull-up and slot Y the pull-down. After a pull-up step the next two slots go
  // to the pull-down, whose replica hangs from the pull-up code, so that it can follow at once.
  logic searching, want_x, want_y, start_x, start_y, x_dir;

  assign searching = (mode_q == Offset) || (mode_q == SearchUp) || (mode_q == SearchDown);
  assign want_x = !error_q && (update_i || (round_q && round_left_q[PullUp] != 2'd0) || end_pending_q[PullUp]);
  assign want_y = !error_q && (update_i || (round_q && round_left_q[PullDown] != 2'd0) || end_pending_q[PullDown]);
  assign x_dir   = (down_first_q != 2'd0) && want_y;
  assign start_x = (beat_q == 2'd0) && (searching || (mode_q == Fast && (x_dir ? want_y : want_x)));
  assign start_y = (beat_q == 2'd2) && mode_q == Fast && want_y;

  // NEXT STATE
  logic       result_above;
  logic       pair_first, pair_second;
  logic       above, higher, raise, lower, beyond, dir;
  logic       first_above, second_above;
  logic [3:0] code, found;
  logic [1:0] trend;
  logic [5:0] new_low0, new_high0, new_low1, new_high1;

  always_comb begin
    mode_d          = mode_q;
    beat_d          = beat_q;
    x_live_d        = x_live_q;
    y_live_d        = y_live_q;
    x_stale_d       = x_stale_q;
    y_stale_d       = y_stale_q;
    x_dir_d         = x_dir_q;
    x_chop_d        = x_chop_q;
    y_chop_d        = y_chop_q;
    down_first_d    = down_first_q;
    after_up_d      = after_up_q;
    down_pending_d  = down_pending_q;
    x_first_d       = x_first_q;
    y_first_d       = y_first_q;
    levels_d        = levels_q;
    low_d           = low_q;
    high_d          = high_q;
    flip_d          = flip_q;
    step_d          = step_q;
    trial_d         = trial_q;
    found_pu_d      = found_pu_q;
    code_d          = code_q;
    good_d          = good_q;
    error_d         = error_q;
    done_d          = 1'b0;
    check_chop_d    = check_chop_q;
    trend_d         = trend_q;
    last_valid_d    = last_valid_q;
    last_first_d    = last_first_q;
    last_second_d   = last_second_q;
    end_pending_d   = end_pending_q;
    end_high_d      = end_high_q;
    round_d         = round_q;
    round_left_d    = round_left_q;
    result_above    = dec_i;
    pair_first      = 1'b0;
    pair_second     = 1'b0;
    above           = 1'b0;
    higher          = 1'b0;
    raise           = 1'b0;
    first_above     = 1'b0;
    second_above    = 1'b0;
    lower           = 1'b0;
    beyond          = 1'b0;
    dir             = 1'b0;
    code            = '0;
    found           = '0;
    trend           = None;
    new_low0        = '0;
    new_high0       = '0;
    new_low1        = '0;
    new_high1       = '0;

    if (full_i) begin
      // FULL SEARCH START
      // Results still in flight arrive on beats 0 and 1 with no pair live, so they are dropped.
      mode_d        = Offset;
      beat_d        = 2'd0;
      x_live_d      = 1'b0;
      y_live_d      = 1'b0;
      down_first_d  = 2'd0;
      after_up_d    = 1'b0;
      down_pending_d = None;
      low_d         = '0;
      high_d        = {NoFlip, NoFlip};
      error_d       = 1'b0;
      round_d       = 1'b0;
      end_pending_d = '0;
      trend_d       = {None, None};
      last_valid_d  = '0;
    end else if (mode_q == Idle) begin
      // FAST START
      if (round_i && error_q)
        done_d = 1'b1;
      else if (round_i || (update_i && !error_q)) begin
        mode_d       = Fast;
        beat_d       = 2'd0;
        trend_d      = {None, None};
        last_valid_d = '0;
        down_first_d = 2'd0;
        after_up_d   = 1'b0;
        down_pending_d = None;
        round_d      = round_i;
        round_left_d = {2'd2, 2'd2};
      end
      levels_d = {6'd16, SelVmid, 1'b0, 1'b0, pu_code, pd_code};
    end else begin
      beat_d = beat_q + 2'd1;

      // ISSUE
      // The chop phase of a direction turns as each check is issued, so that two checks of one
      // direction in flight together still read in opposite phases.
      if (start_x) begin
        levels_d  = searching ? search_levels(1'b0) : check_levels(x_dir, 1'b0, check_chop_q[x_dir]);
        x_live_d  = 1'b1;
        x_stale_d = 1'b0;
        x_dir_d   = x_dir;
        x_chop_d  = check_chop_q[x_dir];
        if (!searching && !end_pending_q[x_dir])
          check_chop_d[x_dir] = !check_chop_q[x_dir];
        if (x_dir)
          down_first_d = down_first_q - 2'd1;
      end else if (beat_q == 2'd1 && x_live_q)
        levels_d = searching ? search_levels(1'b1) : check_levels(x_dir_q, 1'b1, x_chop_q);
      else if (start_y) begin
        levels_d  = check_levels(PullDown, 1'b0, down_chop);
        y_live_d  = 1'b1;
        y_stale_d = 1'b0;
        y_chop_d  = down_chop;
        if (!down_end_pending)
          check_chop_d[PullDown] = !down_chop;
        if (down_first_q != 2'd0)
          down_first_d = down_first_q - 2'd1;
      end else if (beat_q == 2'd3 && y_live_q)
        levels_d = check_levels(PullDown, 1'b1, y_chop_q);

      // RESULTS
      if (beat_q == 2'd2 && x_live_q)
        x_first_d = result_above;
      if (beat_q == 2'd0 && y_live_q)
        y_first_d = result_above;

      if (beat_q == 2'd3 && x_live_q) begin
        x_live_d    = 1'b0;
        pair_first  = x_first_q;
        pair_second = result_above;
        above       = pair_first || pair_second;
        higher      = search_dir ? above : !above;

        // flip taps of both phases
        if (mode_q == Offset) begin
          new_low0  = low0;
          new_high0 = high0;
          new_low1  = low1;
          new_high1 = high1;
          if (low0 != high0) begin
            if (pair_first)
              new_low0 = middle(low0, high0) + 6'd1;
            else
              new_high0 = middle(low0, high0);
          end
          if (low1 != high1) begin
            if (pair_second)
              new_low1 = middle(low1, high1) + 6'd1;
            else
              new_high1 = middle(low1, high1);
          end
          low_d  = {new_low1, new_low0};
          high_d = {new_high1, new_high0};
          if (new_low0 == new_high0 && new_low1 == new_high1) begin
            flip_d = low_d;
            // a flip tap must leave one tap on either side for the moved reference
            if (new_low0 == 6'd0 || new_low0 >= TopTap || new_low1 == 6'd0 || new_low1 >= TopTap) begin
              error_d = 1'b1;
              done_d  = 1'b1;
              mode_d  = Idle;
            end else begin
              mode_d  = SearchUp;
              step_d  = 3'd0;
              trial_d = 4'd0;
            end
          end
        // code search, step 6 marks a finished direction
        end else if (searching) begin
          if (step_q <= 3'd3) begin
            if (higher)
              trial_d = search_code;
            step_d = (step_q == 3'd3 && trial_d == TopCode) ? 3'd5 : step_q + 3'd1;
          end else if (step_q == 3'd4) begin
            if (higher)
              trial_d = search_code;
            if (trial_d == 4'd0 || trial_d == TopCode)
              step_d = 3'd5;
            else
              step_d = 3'd6;
          end else if ((trial_q == TopCode) ? higher : !higher) begin
            error_d = 1'b1;
            done_d  = 1'b1;
            mode_d  = Idle;
          end else
            step_d = 3'd6;

          if (step_d == 3'd6 && mode_d != Idle) begin
            found   = trial_d;
            step_d  = 3'd0;
            trial_d = 4'd0;
            if (mode_q == SearchUp) begin
              found_pu_d = found;
              mode_d     = SearchDown;
            end else begin
              code_d   = {found, found_pu_q};
              good_d   = {found, found_pu_q};
              done_d   = 1'b1;
              mode_d   = Idle;
              trend_d  = {None, None};
              last_valid_d = '0;
            end
          end
        end
      end

      // FAST CHECK RESULTS
      if (mode_q == Fast && ((beat_q == 2'd3 && x_live_q) || (beat_q == 2'd1 && y_live_q))) begin
        dir         = (beat_q == 2'd1) ? PullDown : x_dir_q;
        pair_first  = (beat_q == 2'd1) ? y_first_q : x_first_q;
        pair_second = result_above;
        code        = code_q[dir];
        if (beat_q == 2'd1)
          y_live_d = 1'b0;
        if (round_left_d[dir] != 2'd0 && !end_pending_q[dir])
          round_left_d[dir] = round_left_q[dir] - 2'd1;

        if ((beat_q == 2'd1) ? y_stale_q : x_stale_q) begin
          // a code changed under this pair, so it tells nothing about the present codes
        end else if (end_pending_q[dir]) begin
          // OPEN OR SHORTED REFERENCE
          beyond = end_high_q[dir] ? (pair_first && pair_second) : (!pair_first && !pair_second);
          end_pending_d[dir] = 1'b0;
          trend_d[dir]       = None;
          last_valid_d[dir]  = 1'b0;
          if (beyond) begin
            error_d = 1'b1;
            code_d  = good_q;
          end
        end else begin
          // FAST STEP
          // Each check is read together with the one before it, which was in the other chop
          // phase, and a comparison reads below only if both phases read below, as in the full
          // search. A step needs both comparisons of the pair to point the same way, so the code
          // settles exactly where the full search ends and never dithers.
          last_valid_d[dir]  = 1'b1;
          last_first_d[dir]  = pair_first;
          last_second_d[dir] = pair_second;
          if (last_valid_q[dir]) begin
            first_above  = pair_first || last_first_q[dir];
            second_above = pair_second || last_second_q[dir];
            raise = dir ? (first_above && second_above) : (!first_above && !second_above);
            lower = dir ? (!first_above && !second_above) : (first_above && second_above);
            trend = raise ? Raise : lower ? Lower : Hold;
            trend_d[dir] = trend;
            // The pull-down may follow a pull-up step at once until the pull-up has read a pair
            // at its new code or the pull-down has settled.
            if (dir == PullUp || trend == Hold)
              after_up_d = 1'b0;
            if (dir == PullDown && trend != down_pending_q)
              down_pending_d = None;

            if (trend == Hold) begin
              if (trend_q[!dir] == Hold)
                good_d = code_q;
            end else if ((raise && code == TopCode) || (lower && code == 4'd0)) begin
              end_pending_d[dir] = 1'b1;
              end_high_d[dir]    = first_above;
              trend_d[dir]       = None;
              last_valid_d[dir]  = 1'b0;
            end else if (dir == PullDown && !after_up_q && !(round_q && up_hold)) begin
              // PULL-DOWN STEP ON HOLD
              // The pull-down's replica hangs from the pull-up code, so its step waits for a
              // pull-up check that finds the pull-up settled. A pull-up step still to come
              // would otherwise move the pull-down twice. Right after a pull-up step, and at the
              // end of a round whose pull-up checks held, the pull-down follows at once.
              down_pending_d = trend;
            end else begin
              code_d[dir]       = raise ? code + 4'd1 : code - 4'd1;
              trend_d[dir]      = None;
              last_valid_d[dir] = 1'b0;
              after_up_d        = 1'b0;
              // the pull-down pair in flight used the old pull-up code on its replica
              if (dir == PullUp) begin
                trend_d[PullDown]      = None;
                last_valid_d[PullDown] = 1'b0;
                y_stale_d              = 1'b1;
                down_first_d           = 2'd2;
                after_up_d             = 1'b1;
                down_pending_d         = None;
              end
            end
          end

          // PULL-DOWN STEP RELEASE
          if (dir == PullUp && down_pending_q != None && trend == Hold && pair_first != pair_second) begin
            code_d[PullDown]       = (down_pending_q == Raise) ? pd_code + 4'd1 : pd_code - 4'd1;
            trend_d[PullDown]      = None;
            last_valid_d[PullDown] = 1'b0;
            y_stale_d              = 1'b1;
            down_pending_d         = None;
          end
        end
      end

      // ROUND END
      if (mode_q == Fast && round_q && round_left_d == '0 && end_pending_d == '0
          && ((beat_q == 2'd3 && x_live_q) || (beat_q == 2'd1 && y_live_q))) begin
        round_d = 1'b0;
        done_d  = 1'b1;
      end
      if (mode_q == Fast && error_d && !error_q) begin
        round_d = 1'b0;
        done_d  = round_q;
      end

      // NEW ROUND WHILE UPDATING
      if (mode_q == Fast && round_i && !error_q) begin
        round_d      = 1'b1;
        round_left_d = {2'd2, 2'd2};
        trend_d      = {None, None};
        last_valid_d = '0;
        down_pending_d = None;
        x_stale_d    = x_live_d;
        y_stale_d    = y_live_d;
      end else if (mode_q == Fast && round_i)
        done_d = 1'b1;

      // FAST STOP
      if (mode_q == Fast && !x_live_q && !y_live_q && !start_x && !start_y
          && !want_x && !want_y && !round_i)
        mode_d = Idle;
    end

    // OVERRIDE
    if (ovr_we_i) begin
      code_d    = {ovr_pd_i, ovr_pu_i};
      good_d    = {ovr_pd_i, ovr_pu_i};
      trend_d   = {None, None};
      last_valid_d = '0;
      down_pending_d = None;
      x_stale_d = x_live_d;
      y_stale_d = y_live_d;
    end
  end

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q        <= Idle;
      beat_q        <= 2'd0;
      x_live_q      <= 1'b0;
      y_live_q      <= 1'b0;
      x_stale_q     <= 1'b0;
      y_stale_q     <= 1'b0;
      x_dir_q       <= 1'b0;
      x_chop_q      <= 1'b0;
      y_chop_q      <= 1'b0;
      down_first_q  <= 2'd0;
      after_up_q    <= 1'b0;
      down_pending_q <= None;
      x_first_q     <= 1'b0;
      y_first_q     <= 1'b0;
      levels_q      <= {6'd16, SelVmid, 1'b0, 1'b0, ResetCode, ResetCode};
      low_q         <= '0;
      high_q        <= '0;
      flip_q        <= {6'd16, 6'd16};
      step_q        <= 3'd0;
      trial_q       <= 4'd0;
      found_pu_q    <= ResetCode;
      code_q        <= {ResetCode, ResetCode};
      good_q        <= {ResetCode, ResetCode};
      error_q       <= 1'b0;
      done_q        <= 1'b0;
      check_chop_q  <= '0;
      trend_q       <= {None, None};
      last_valid_q  <= '0;
      last_first_q  <= '0;
      last_second_q <= '0;
      end_pending_q <= '0;
      end_high_q    <= '0;
      round_q       <= 1'b0;
      round_left_q  <= '0;
    end else begin
      mode_q        <= mode_d;
      beat_q        <= beat_d;
      x_live_q      <= x_live_d;
      y_live_q      <= y_live_d;
      x_stale_q     <= x_stale_d;
      y_stale_q     <= y_stale_d;
      x_dir_q       <= x_dir_d;
      x_chop_q      <= x_chop_d;
      y_chop_q      <= y_chop_d;
      down_first_q  <= down_first_d;
      after_up_q    <= after_up_d;
      down_pending_q <= down_pending_d;
      x_first_q     <= x_first_d;
      y_first_q     <= y_first_d;
      levels_q      <= levels_d;
      low_q         <= low_d;
      high_q        <= high_d;
      flip_q        <= flip_d;
      step_q        <= step_d;
      trial_q       <= trial_d;
      found_pu_q    <= found_pu_d;
      code_q        <= code_d;
      good_q        <= good_d;
      error_q       <= error_d;
      done_q        <= done_d;
      check_chop_q  <= check_chop_d;
      trend_q       <= trend_d;
      last_valid_q  <= last_valid_d;
      last_first_q  <= last_first_d;
      last_second_q <= last_second_d;
      end_pending_q <= end_pending_d;
      end_high_q    <= end_high_d;
      round_q       <= round_d;
      round_left_q  <= round_left_d;
    end
  end

  // OUTPUTS
  assign busy_o        = (mode_q != Idle);
  assign done_o        = done_q;
  assign error_o       = error_q;
  assign pu_code_o     = code_q[PullUp];
  assign pd_code_o     = code_q[PullDown];
  assign rep_en_o      = levels_q.rep_en;
  assign rep_pu_code_o = levels_q.rep_pu;
  assign rep_pd_code_o = levels_q.rep_pd;
  assign tap_o         = levels_q.tap;
  assign sel_o         = levels_q.sel;
  assign chop_o        = levels_q.chop;
  assign flip_tap0_o   = flip_q[0];
  assign flip_tap1_o   = flip_q[1];

endmodule
