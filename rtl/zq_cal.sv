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
  input  logic       dec_i,                // from cmp_port's falling-edge flop
  output logic [5:0] flip_tap0_o,
  output logic [5:0] flip_tap1_o
);

  localparam logic [3:0] ResetCode = 4'd6;
  localparam logic [3:0] TopCode   = 4'd15;
  localparam logic [5:0] TopTap    = 6'd32;
  localparam logic [5:0] NoFlip    = 6'd33;   // no tap reads vmid below
  localparam logic [5:0] MidTap    = 6'd16;
  localparam logic [1:0] SelVmid   = 2'd0;
  localparam logic [1:0] SelZq     = 2'd1;
  localparam logic [1:0] SelZqd    = 2'd2;
  localparam logic [3:0] PassSlots = 4'd9;

  // MODES
  localparam logic [2:0] Idle       = 3'd0;
  localparam logic [2:0] Offset     = 3'd1;
  localparam logic [2:0] SearchUp   = 3'd2;
  localparam logic [2:0] SearchDown = 3'd3;
  localparam logic [2:0] Fast       = 3'd4;

  // COMPARISON KINDS
  localparam logic [2:0] KindNone   = 3'd0;
  localparam logic [2:0] KindSearch = 3'd1;
  localparam logic [2:0] KindVmid   = 3'd2;
  localparam logic [2:0] KindNode   = 3'd3;
  localparam logic [2:0] KindEnd    = 3'd4;

  // READING MASKS
  // A reading is indexed {direction, next code, chop phase}: bits 0 to 3 are the pull-up's
  // current and next code, bits 4 to 7 the pull-down's.
  localparam logic [7:0] UpCur    = 8'h03;
  localparam logic [7:0] UpNext   = 8'h0C;
  localparam logic [7:0] DownCur  = 8'h30;
  localparam logic [7:0] DownNext = 8'hC0;
  localparam logic [7:0] Phase1   = 8'hAA;

  // STATE
  logic [2:0] mode_q, mode_d;

  // comparison pipeline: issued, decided and on its way back, and read with dec_q
  logic [5:0] tap_q, tap_d, tap1_q, tap2_q;
  logic [1:0] sel_q, sel_d, sel1_q, sel2_q;
  logic       chop_q, chop_d, chop1_q, chop2_q;
  logic       en_q, en_d;
  logic [3:0] rpu_q, rpu_d, rpu1_q, rpu2_q;
  logic [3:0] rpd_q, rpd_d, rpd1_q, rpd2_q;
  logic [2:0] kind_q, kind_d, kind1_q, kind2_q;
  logic       dec_q;

  // full search
  logic [1:0] beat_q, beat_d;              // pair issue: first, second, waiting
  logic       first_q, first_d;            // result of the pair's first comparison, 1 = above
  logic [5:0] low0_q, low0_d, low1_q, low1_d;    // flip tap search, per chop phase
  logic [5:0] high0_q, high0_d, high1_q, high1_d;
  logic [2:0] step_q, step_d;              // 0 to 3 code bits, 4 next code, 5 end code
  logic [3:0] trial_q, trial_d;
  logic [3:0] found_pu_q, found_pu_d;

  logic [5:0] flip0_q, flip0_d, flip1_q, flip1_d;
  logic [3:0] pu_q, pu_d, pd_q, pd_d;      // driver codes
  logic [3:0] good_pu_q, good_pu_d, good_pd_q, good_pd_d;   // the last codes that read settled
  logic       error_q, error_d;
  logic       done_q, done_d;

  // fast update
  logic [7:0] seen_q, seen_d;              // readings at the present codes and flip taps
  logic [7:0] above_q, above_d;            // their results
  logic [3:0] inside_q, inside_d;          // {direction, top end}: end tap reads inside, a step may go
  logic [3:0] beyond_q, beyond_d;          // {direction, phase}: latest end reading outside
  logic [3:0] ask_q, ask_d;                // {phase, lower}: flip-tap checks asked for
  logic [3:0] spec_q, spec_d;              // {wanted, direction, next code, phase}: a reading one tap up
  logic [1:0] end_chop_q, end_chop_d;
  logic [3:0] slot_q, slot_d;
  logic [1:0] lap_q, lap_d;                // pass count: the pass's flip-tap check, phase and tap
  logic       round_q, round_d;

  // HELPERS
  function automatic logic [5:0] shifted(logic [5:0] tap, logic down);
    return down ? tap - 6'd1 : tap + 6'd1;
  endfunction

  function automatic logic [5:0] middle(logic [5:0] low, logic [5:0] high);
    return 6'((7'(low) + 7'(high)) >> 1);
  endfunction

  // The moved reference lies one tap towards the node of the next code up: up for the pull-up,
  // whose node rises with the code, down for the pull-down.
  function automatic logic [5:0] moved(logic dir, logic phase, logic [5:0] flip0, logic [5:0] flip1);
    return shifted(phase ? flip1 : flip0, dir);
  endfunction

  function automatic logic [7:0] bit_at(logic [2:0] at);
    return 8'd1 << at;
  endfunction

  // STEP RULES
  // A comparison reads below only if both phases read below, as in the full search. With nodes
  // monotonic in the code, the pull-up rises when its next code reads below in both phases and
  // falls when its current code reads above in either, and the pull-down, whose node falls as its
  // code rises, rises when its next code reads above in either phase and falls when its current
  // code reads below in both. Each rule takes the latest valid reading of each code and phase, so
  // a settled code is held by both rules and never dithers.
  function automatic logic [1:0] wants(logic dir, logic [7:0] seen, logic [7:0] above, logic [3:0] code);
    logic raise, lower;
    if (!dir) begin
      raise = (seen & UpNext) == UpNext && (above & UpNext) == '0;
      lower = (seen & above & UpCur) != '0;
    end else begin
      raise = (seen & above & DownNext) != '0;
      lower = (seen & DownCur) == DownCur && (above & DownCur) == '0;
    end
    return {raise && !lower && code != TopCode, lower && !raise && code != 4'd0};
  endfunction

  function automatic logic complete(logic dir, logic [7:0] seen, logic [3:0] code);
    logic [7:0] cur, next;
    cur  = dir ? DownCur : UpCur;
    next = dir ? DownNext : UpNext;
    return (seen & cur) == cur && (code == TopCode || (seen & next) == next);
  endfunction

  // A step called for beyond an end code: the node may have left the bridge's range.
  function automatic logic wants_out(logic dir, logic [7:0] seen, logic [7:0] above, logic [3:0] code);
    logic [7:0] cur;
    logic       any_above, both_below;
    cur        = dir ? DownCur : UpCur;
    any_above  = (seen & above & cur) != '0;
    both_below = (seen & cur) == cur && (above & cur) == '0;
    if (!dir)
      return (code == 4'd0 && any_above) || (code == TopCode && both_below);
    return (code == 4'd0 && both_below) || (code == TopCode && any_above);
  endfunction

  localparam logic [1:0] Raise = 2'b10;
  localparam logic [1:0] Lower = 2'b01;

  // The node sits above its target when the pull-up wants to fall or the pull-down to rise, and
  // such a step needs the top end tap read inside.
  function automatic logic top_end(logic dir, logic [1:0] want);
    return dir ? want == Raise : want == Lower;
  endfunction

  // A step needs the end tap on its side read inside since the last step of its direction, or the
  // codes read settled since; a step back towards the last settled code needs neither.
  function automatic logic may_step(logic dir, logic [1:0] want, logic [3:0] code, logic [3:0] good,
                                    logic [3:0] ends);
    logic homeward;
    homeward = (want == Raise && code < good) || (want == Lower && code > good);
    return want != '0 && (homeward || (ends & (4'd1 << {dir, top_end(dir, want)})) != '0);
  endfunction

  // READINGS IN FLIGHT
  // What a comparison in flight reads against given codes and flip taps. One whose code or tap
  // no longer matches is stale: its decision is dropped and it holds nothing back.
  function automatic logic [2:0] node_index(logic [1:0] sel, logic chop, logic [3:0] rpu, logic [3:0] rpd,
                                            logic [3:0] pu, logic [3:0] pd);
    logic dir;
    dir = (sel == SelZqd);
    return {dir, dir ? rpd != pd : rpu != pu, chop};
  endfunction

  function automatic logic node_live(logic [2:0] kind, logic [5:0] tap, logic [1:0] sel, logic chop,
                                     logic [3:0] rpu, logic [3:0] rpd, logic [3:0] pu, logic [3:0] pd,
                                     logic [5:0] flip0, logic [5:0] flip1);
    logic       dir;
    logic [3:0] code, now;
    dir  = (sel == SelZqd);
    code = dir ? rpd : rpu;
    now  = dir ? pd : pu;
    return kind == KindNode && (code == now || (now != TopCode && code == now + 4'd1))
           && tap == moved(dir, chop, flip0, flip1) && (!dir || rpu == pu);
  endfunction

  function automatic logic vmid_live(logic [2:0] kind, logic [5:0] tap, logic chop, logic [5:0] flip0,
                                     logic [5:0] flip1);
    logic [5:0] flip;
    flip = chop ? flip1 : flip0;
    return kind == KindVmid && (tap == flip || tap == flip - 6'd1);
  endfunction

  function automatic logic [1:0] vmid_index(logic [5:0] tap, logic chop, logic [5:0] flip0, logic [5:0] flip1);
    return {chop, tap != (chop ? flip1 : flip0)};
  endfunction

  function automatic logic end_live(logic [2:0] kind, logic [1:0] sel, logic [3:0] rpu, logic [3:0] rpd,
                                    logic [3:0] pu, logic [3:0] pd);
    logic dir;
    dir = (sel == SelZqd);
    return kind == KindEnd && (dir ? rpd == pd && rpu == pu : rpu == pu);
  endfunction

  // the decision that dec_q holds, against the registered codes and taps
  logic       got_node, got_vmid, got_end, got_search;
  logic [2:0] got_index;
  logic [1:0] got_vmid_index;
  logic       got_dir, got_top, got_phase;
  logic       got_vmid_phase, got_vmid_lower, got_pair_rule;

  assign got_node       = node_live(kind2_q, tap2_q, sel2_q, chop2_q, rpu2_q, rpd2_q, pu_q, pd_q, flip0_q, flip1_q);
  assign got_index      = node_index(sel2_q, chop2_q, rpu2_q, rpd2_q, pu_q, pd_q);
  assign got_vmid       = vmid_live(kind2_q, tap2_q, chop2_q, flip0_q, flip1_q);
  assign got_vmid_index = vmid_index(tap2_q, chop2_q, flip0_q, flip1_q);
  assign got_end        = end_live(kind2_q, sel2_q, rpu2_q, rpd2_q, pu_q, pd_q);
  assign got_search     = kind2_q == KindSearch;
  assign got_dir        = (sel2_q == SelZqd);
  assign got_top        = (tap2_q == TopTap);
  assign got_phase      = chop2_q;
  assign got_vmid_phase = got_vmid_index[1];
  assign got_vmid_lower = got_vmid_index[0];
  assign got_pair_rule  = got_index[2] ^ got_index[1];   // a both-phase rule: pull-up next, pull-down current

  logic in_flight;
  assign in_flight = kind_q != KindNone || kind1_q != KindNone || kind2_q != KindNone;

  // SEARCH TRIAL
  logic       search_dir;
  logic [3:0] search_code;
  logic       search_moved, search_down;   // reference moved one tap, and which way

  assign search_dir = (mode_q == SearchDown);

  always_comb begin
    search_code  = trial_q;
    search_moved = 1'b0;
    search_down  = search_dir;
    case (step_q)
      3'd0, 3'd1, 3'd2, 3'd3: search_code = trial_q | (4'd8 >> step_q);
      3'd4: begin
        search_code  = trial_q + 4'd1;
        search_moved = 1'b1;
      end
      default: begin
        search_moved = 1'b1;
        search_down  = search_dir ^ (trial_q == TopCode);
      end
    endcase
  end

  // NEXT STATE
  logic [5:0] tap_m;
  logic [1:0] sel_m;
  logic       chop_m, en_m;
  logic [3:0] rpu_m, rpd_m;
  logic [2:0] kind_m;

  logic       result_above;
  logic       pair_first, pair_second, above, higher;
  logic [3:0] found;
  logic [5:0] new_low0, new_high0, new_low1, new_high1;
  logic [5:0] tap;
  logic       second;
  logic [1:0] want_pu, want_pd;
  logic       moved_flip, moved_phase, moved_up;
  logic       stepped_pu;
  logic       fast_issue;                  // Fast mode may issue this clock
  logic       split;

  always_comb begin
    mode_d       = mode_q;
    tap_m        = tap_q;
    sel_m        = sel_q;
    chop_m       = chop_q;
    en_m         = en_q;
    rpu_m        = rpu_q;
    rpd_m        = rpd_q;
    kind_m       = KindNone;
    beat_d       = beat_q;
    first_d      = first_q;
    low0_d       = low0_q;
    low1_d       = low1_q;
    high0_d      = high0_q;
    high1_d      = high1_q;
    step_d       = step_q;
    trial_d      = trial_q;
    found_pu_d   = found_pu_q;
    flip0_d      = flip0_q;
    flip1_d      = flip1_q;
    pu_d         = pu_q;
    pd_d         = pd_q;
    good_pu_d    = good_pu_q;
    good_pd_d    = good_pd_q;
    error_d      = error_q;
    done_d       = 1'b0;
    seen_d       = seen_q;
    above_d      = above_q;
    inside_d     = inside_q;
    beyond_d     = beyond_q;
    ask_d        = ask_q;
    spec_d       = spec_q;
    round_d      = round_q;
    result_above = dec_q;
    pair_first   = 1'b0;
    pair_second  = 1'b0;
    above        = 1'b0;
    higher       = 1'b0;
    found        = '0;
    new_low0     = '0;
    new_high0    = '0;
    new_low1     = '0;
    new_high1    = '0;
    tap          = '0;
    second       = 1'b0;
    want_pu      = '0;
    want_pd      = '0;
    moved_flip   = 1'b0;
    moved_phase  = 1'b0;
    moved_up     = 1'b0;
    stepped_pu   = 1'b0;
    fast_issue   = 1'b0;
    split        = 1'b0;

    if (full_i) begin
      // FULL SEARCH START
      // Decisions still in flight come back with no search pair waiting for them.
      mode_d   = Offset;
      beat_d   = 2'd0;
      low0_d   = '0;
      low1_d   = '0;
      high0_d  = NoFlip;
      high1_d  = NoFlip;
      error_d  = 1'b0;
      round_d  = 1'b0;
      seen_d   = '0;
      ask_d    = '0;
      spec_d   = '0;
      beyond_d = '0;
    end else if (mode_q == Offset || mode_q == SearchUp || mode_q == SearchDown) begin
      // SEARCH ISSUE
      // A search pair reads one node in both chop phases. A phase whose flip tap is already found
      // repeats its last tap, which for no flip is one beyond the bridge.
      if (beat_q != 2'd2) begin
        second = (beat_q == 2'd1);
        chop_m = second;
        kind_m = KindSearch;
        beat_d = beat_q + 2'd1;
        if (mode_q == Offset) begin
          tap    = second ? middle(low1_q, high1_q) : middle(low0_q, high0_q);
          tap_m  = (tap > TopTap) ? TopTap : tap;
          sel_m  = SelVmid;
          en_m   = 1'b0;
          rpu_m  = pu_q;
          rpd_m  = pd_q;
        end else begin
          tap    = second ? flip1_q : flip0_q;
          tap_m  = search_moved ? shifted(tap, search_down) : tap;
          sel_m  = search_dir ? SelZqd : SelZq;
          en_m   = 1'b1;
          rpu_m  = search_dir ? found_pu_q : search_code;
          rpd_m  = search_dir ? search_code : pd_q;
        end
      end

      // SEARCH RESULTS
      if (got_search && !chop2_q)
        first_d = result_above;
      if (got_search && chop2_q) begin
        pair_first  = first_q;
        pair_second = result_above;
        above       = pair_first || pair_second;
        higher      = search_dir ? above : !above;
        beat_d      = 2'd0;

        if (mode_q == Offset) begin
          new_low0  = low0_q;
          new_high0 = high0_q;
          new_low1  = low1_q;
          new_high1 = high1_q;
          if (low0_q != high0_q) begin
            if (pair_first)
              new_low0 = middle(low0_q, high0_q) + 6'd1;
            else
              new_high0 = middle(low0_q, high0_q);
          end
          if (low1_q != high1_q) begin
            if (pair_second)
              new_low1 = middle(low1_q, high1_q) + 6'd1;
            else
              new_high1 = middle(low1_q, high1_q);
          end
          low0_d  = new_low0;
          low1_d  = new_low1;
          high0_d = new_high0;
          high1_d = new_high1;
          if (new_low0 == new_high0 && new_low1 == new_high1) begin
            flip0_d = new_low0;
            flip1_d = new_low1;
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
        end else begin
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
              // The search's last comparisons put both nodes within a tap of VDDQ/2, well inside
              // the end taps, so the first fast step of each direction needs no end check.
              pu_d      = found_pu_q;
              pd_d      = found;
              good_pu_d = found_pu_q;
              good_pd_d = found;
              done_d    = 1'b1;
              mode_d    = Idle;
              seen_d    = '0;
              inside_d  = '1;
            end
          end
        end
      end
    end else if (mode_q == Idle) begin
      // FAST START
      tap_m  = MidTap;
      sel_m  = SelVmid;
      chop_m = 1'b0;
      en_m   = 1'b0;
      rpu_m  = pu_q;
      rpd_m  = pd_q;
      if ((round_i || update_i) && !error_q)
        mode_d = Fast;
    end else begin
      // FLIP-TAP TRACKING
      // A flip tap moves one tap when vmid reads above it, or below the tap under it.
      if (got_vmid) begin
        moved_phase = got_vmid_phase;
        moved_up    = !got_vmid_lower;
        moved_flip  = got_vmid_lower ? !result_above : result_above;
        if (!moved_flip)
          ask_d = ask_q & ~(4'd1 << got_vmid_index);
        else begin
          ask_d  = ask_q & (moved_phase ? 4'b0011 : 4'b1100);
          seen_d = seen_q & (moved_phase ? ~Phase1 : Phase1);
          if (moved_phase)
            flip1_d = moved_up ? flip1_q + 6'd1 : flip1_q - 6'd1;
          else
            flip0_d = moved_up ? flip0_q + 6'd1 : flip0_q - 6'd1;
        end
      end

      // READINGS
      // A reading that changes the outcome of a both-phase rule to one phase above and one below
      // may come from a flip tap that the supply has moved under the phase above, so that flip
      // tap is checked at once.
      if (got_node) begin
        seen_d  = seen_q | bit_at(got_index);
        above_d = result_above ? above_q | bit_at(got_index) : above_q & ~bit_at(got_index);
        split   = got_pair_rule && (seen_q & bit_at(got_index)) != '0
                  && ((above_q & bit_at(got_index)) != '0) != result_above
                  && (seen_q & bit_at(got_index ^ 3'd1)) != '0
                  && ((above_q & bit_at(got_index ^ 3'd1)) != '0) != result_above;
        if (split) begin
          ask_d  = ask_d | (result_above ? 4'd1 << {got_phase, 1'b0} : 4'd1 << {!got_phase, 1'b0});
          spec_d = {1'b1, 2'(got_index >> 1), result_above ? got_phase : !got_phase};
        end
      end

      // OPEN OR SHORTED REFERENCE
      // An end tap read outside in both phases means that the node has left the bridge's range:
      // the codes return to the last settled pair and freeze.
      if (got_end) begin
        if (got_top ? result_above : !result_above) begin
          beyond_d = beyond_q | (4'd1 << {got_dir, got_phase});
          if ((beyond_d & (got_dir ? 4'b1100 : 4'b0011)) == (got_dir ? 4'b1100 : 4'b0011)) begin
            error_d = 1'b1;
            pu_d    = good_pu_q;
            pd_d    = good_pd_q;
            seen_d  = '0;
          end
        end else begin
          beyond_d = beyond_q & ~(4'd1 << {got_dir, got_phase});
          inside_d = inside_q | (4'd1 << {got_dir, got_top});
        end
      end

      // FLIP TAP MOVED
      // Steps since the codes last read settled may rest on readings against the old tap, so the
      // codes return to the last settled pair and every reading is taken again. A flip tap at an
      // end of the bridge leaves no room for the moved reference and stops the update.
      if (moved_flip && !error_d) begin
        if ((moved_phase ? flip1_d : flip0_d) == 6'd0 || (moved_phase ? flip1_d : flip0_d) >= TopTap) begin
          error_d = 1'b1;
          pu_d    = good_pu_q;
          pd_d    = good_pd_q;
          seen_d  = '0;
        end else if (pu_q != good_pu_q || pd_q != good_pd_q) begin
          pu_d     = good_pu_q;
          pd_d     = good_pd_q;
          seen_d   = '0;
          inside_d = '0;
        end
      end

      // FAST STEP
      want_pu = wants(1'b0, seen_d, above_d, pu_q);
      want_pd = wants(1'b1, seen_d, above_d, pd_q);
      if (!error_d && pu_d == pu_q && pd_d == pd_q) begin
        if (may_step(1'b0, want_pu, pu_q, good_pu_q, inside_d)) begin
          // PULL-UP STEP
          // The pull-down's replica hangs from the pull-up code, and a pull-up step moves the
          // pull-down's node about as far as a pull-down step does, so the pull-down takes the
          // same step when its end tap allows, and its readings then check the result.
          stepped_pu = 1'b1;
          pu_d = (want_pu == Raise) ? pu_q + 4'd1 : pu_q - 4'd1;
          seen_d   = (want_pu == Raise) ? (seen_d & ~(UpCur | UpNext)) | ((seen_d & UpNext) >> 2)
                                : (seen_d & ~(UpCur | UpNext)) | ((seen_d & UpCur) << 2);
          above_d  = (want_pu == Raise) ? (above_d & ~UpCur) | ((above_d & UpNext) >> 2)
                                : (above_d & ~UpNext) | ((above_d & UpCur) << 2);
          inside_d = inside_d & 4'b1100;
          if (((want_pu == Raise) ? pd_q != TopCode : pd_q != 4'd0)
              && may_step(1'b1, want_pu, pd_q, good_pd_q, inside_d)) begin
            pd_d     = (want_pu == Raise) ? pd_q + 4'd1 : pd_q - 4'd1;
            inside_d = inside_d & 4'b0011;
          end
          // a step that rests on a reading against a moved flip tap is undone when the tap is
          // checked: a rise checks both phases one tap below, a fall the phases that read above
          ask_d = ask_d | ((want_pu == Raise) ? 4'b1010
                                      : {1'b0, (above_d & 8'h08) != '0, 1'b0, (above_d & 8'h04) != '0});
        end else if (may_step(1'b1, want_pd, pd_q, good_pd_q, inside_d)) begin
          // PULL-DOWN STEP
          pd_d = (want_pd == Raise) ? pd_q + 4'd1 : pd_q - 4'd1;
          seen_d   = (want_pd == Raise) ? (seen_d & ~(DownCur | DownNext)) | ((seen_d & DownNext) >> 2)
                                : (seen_d & ~(DownCur | DownNext)) | ((seen_d & DownCur) << 2);
          above_d  = (want_pd == Raise) ? (above_d & ~DownCur) | ((above_d & DownNext) >> 2)
                                : (above_d & ~DownNext) | ((above_d & DownCur) << 2);
          inside_d = inside_d & 4'b0011;
          ask_d = ask_d | ((want_pd == Lower) ? 4'b1010
                                      : {1'b0, (above_d & 8'h20) != '0, 1'b0, (above_d & 8'h10) != '0});
        end
      end
      if (stepped_pu)
        seen_d = seen_d & (UpCur | UpNext);

      // SETTLED CODES
      // Settled readings put both nodes within a tap of VDDQ/2, well inside the end taps, so the
      // next step of either direction needs no end check. A step after that one does.
      if (!error_d && pu_d == pu_q && pd_d == pd_q && !moved_flip
          && complete(1'b0, seen_d, pu_q) && complete(1'b1, seen_d, pd_q)
          && wants(1'b0, seen_d, above_d, pu_q) == '0 && wants(1'b1, seen_d, above_d, pd_q) == '0) begin
        good_pu_d = pu_q;
        good_pd_d = pd_q;
        inside_d  = '1;
      end

      // A step called for beyond an end code has its end taps read again each pass.
      if (slot_q == 4'd0 && wants_out(1'b0, seen_q, above_q, pu_q)) inside_d = inside_d & 4'b1100;
      if (slot_q == 4'd0 && wants_out(1'b1, seen_q, above_q, pd_q)) inside_d = inside_d & 4'b0011;

      fast_issue = !error_d;

      // ROUND END
      if (error_d && !error_q && round_q) begin
        round_d = 1'b0;
        done_d  = 1'b1;
      end

      // FAST STOP
      if (!update_i && !in_flight && !round_d && !round_i)
        mode_d = Idle;
    end

    // ROUND START
    // A round takes every reading and one check of each flip tap afresh, with the steps they call
    // for. A round under zq_error only reports done.
    if (round_i && !full_i && (mode_q == Idle || mode_q == Fast)) begin
      if (error_q)
        done_d = 1'b1;
      else begin
        round_d = 1'b1;
        seen_d  = '0;
        spec_d  = '0;
        ask_d   = (lap_q & 2'b10) != '0 ? 4'b1010 : 4'b0101;
      end
    end

    // OVERRIDE
    if (ovr_we_i) begin
      pu_d      = ovr_pu_i;
      pd_d      = ovr_pd_i;
      good_pu_d = ovr_pu_i;
      good_pd_d = ovr_pd_i;
      seen_d    = '0;
      spec_d    = '0;
      inside_d  = '0;
    end
  end

  // FAST SCHEDULE
  // A pass reads every code and phase once and makes one flip-tap check, which turns through both
  // phases at the flip tap and one tap below over four passes. Flip-tap checks that a reading or a
  // step asked for, the reading one tap up after a split, end taps that a step waits for, and
  // readings that a step or a moved flip tap took away go first, and the pass resumes after them.
  // The choice follows the state as this clock leaves it, so that an ask or a step is served by
  // the next comparison.
  logic [7:0] pend_node;
  logic [3:0] pend_vmid;
  logic [1:0] pend_end;
  logic [1:0] next_want_pu, next_want_pd;
  logic [7:0] missing;
  logic       urgent;
  logic [2:0] pick_kind;
  logic       pick_dir, pick_next, pick_phase, pick_lower, pick_top, pick_spec;
  logic       end_up, end_down;
  logic [3:0] asked;

  always_comb begin
    pend_node = '0;
    pend_vmid = '0;
    pend_end  = '0;
    if (node_live(kind_q, tap_q, sel_q, chop_q, rpu_q, rpd_q, pu_d, pd_d, flip0_d, flip1_d))
      pend_node = pend_node | bit_at(node_index(sel_q, chop_q, rpu_q, rpd_q, pu_d, pd_d));
    if (node_live(kind1_q, tap1_q, sel1_q, chop1_q, rpu1_q, rpd1_q, pu_d, pd_d, flip0_d, flip1_d))
      pend_node = pend_node | bit_at(node_index(sel1_q, chop1_q, rpu1_q, rpd1_q, pu_d, pd_d));
    if (vmid_live(kind_q, tap_q, chop_q, flip0_d, flip1_d))
      pend_vmid = pend_vmid | 4'd1 << vmid_index(tap_q, chop_q, flip0_d, flip1_d);
    if (vmid_live(kind1_q, tap1_q, chop1_q, flip0_d, flip1_d))
      pend_vmid = pend_vmid | 4'd1 << vmid_index(tap1_q, chop1_q, flip0_d, flip1_d);
    if (kind_q == KindEnd)
      pend_end = pend_end | 2'd1 << (sel_q == SelZqd);
    if (kind1_q == KindEnd)
      pend_end = pend_end | 2'd1 << (sel1_q == SelZqd);

    next_want_pu = wants(1'b0, seen_d, above_d, pu_d);
    next_want_pd = wants(1'b1, seen_d, above_d, pd_d);
    missing = ~seen_d & ~pend_node;
    if (pu_d == TopCode) missing = missing & ~UpNext;
    if (pd_d == TopCode) missing = missing & ~DownNext;
    // A round leaves end taps, and with them a second step of a direction, to the update.
    end_up   = update_i && (pend_end & 2'b01) == '0 && ((next_want_pu != '0 && !may_step(1'b0, next_want_pu, pu_d, good_pu_d, inside_d))
               || (wants_out(1'b0, seen_d, above_d, pu_d) && (inside_d & 4'b0011) == '0));
    end_down = update_i && (pend_end & 2'b10) == '0 && ((next_want_pd != '0 && !may_step(1'b1, next_want_pd, pd_d, good_pd_d, inside_d))
               || (wants_out(1'b1, seen_d, above_d, pd_d) && (inside_d & 4'b1100) == '0));

    urgent     = 1'b1;
    pick_kind  = KindNode;
    pick_dir   = 1'b0;
    pick_next  = 1'b0;
    pick_phase = 1'b0;
    pick_lower = 1'b0;
    pick_top   = 1'b0;
    pick_spec  = 1'b0;
    asked = ask_d & ~pend_vmid;
    if (asked != '0) begin
      // flip-tap checks asked for
      pick_kind = KindVmid;
      casez (asked)
        4'b???1: pick_phase = 1'b0;
        4'b??10: begin pick_phase = 1'b0; pick_lower = 1'b1; end
        4'b?100: pick_phase = 1'b1;
        default: begin pick_phase = 1'b1; pick_lower = 1'b1; end
      endcase
    end else if (spec_d >= 4'b1000) begin
      // After a flip-tap check asked for by a split pair, the phase above is read again one tap
      // up, where it will read if the check moves the flip tap; if the tap holds, the reading is
      // stale and is dropped.
      pick_spec  = 1'b1;
      pick_dir   = (spec_d & 4'b0100) != '0;
      pick_next  = (spec_d & 4'b0010) != '0;
      pick_phase = (spec_d & 4'b0001) != '0;
    end else if (end_up || end_down) begin
      // end taps that a wanted step waits for
      pick_kind  = KindEnd;
      pick_dir   = !end_up;
      pick_phase = (end_chop_q & (end_up ? 2'b01 : 2'b10)) != '0;
      if (end_up)
        pick_top = next_want_pu != '0 ? top_end(1'b0, next_want_pu) : pu_d == 4'd0;
      else
        pick_top = next_want_pd != '0 ? top_end(1'b1, next_want_pd) : pd_d == TopCode;
    end else if (missing != '0) begin
      // readings that a step or a moved flip tap took away, next codes first
      casez (missing)
        8'b????_?1??: pick_next = 1'b1;
        8'b????_10??: begin pick_next = 1'b1; pick_phase = 1'b1; end
        8'b????_00?1: ;
        8'b????_0010: pick_phase = 1'b1;
        8'b?1??_0000: begin pick_dir = 1'b1; pick_next = 1'b1; end
        8'b10??_0000: begin pick_dir = 1'b1; pick_next = 1'b1; pick_phase = 1'b1; end
        8'b00?1_0000: pick_dir = 1'b1;
        default:      begin pick_dir = 1'b1; pick_phase = 1'b1; end
      endcase
    end else begin
      // the pass
      urgent = 1'b0;
      case (slot_q)
        4'd0: pick_phase = 1'b0;
        4'd1: pick_phase = 1'b1;
        4'd2: begin pick_next = 1'b1; end
        4'd3: begin pick_next = 1'b1; pick_phase = 1'b1; end
        4'd4: begin pick_kind = KindVmid; pick_phase = (lap_q & 2'b01) != '0; pick_lower = (lap_q & 2'b10) != '0; end
        4'd5: pick_dir = 1'b1;
        4'd6: begin pick_dir = 1'b1; pick_phase = 1'b1; end
        4'd7: begin pick_dir = 1'b1; pick_next = 1'b1; end
        default: begin pick_dir = 1'b1; pick_next = 1'b1; pick_phase = 1'b1; end
      endcase
      // at the end code there is no next code to read, and the slot checks a flip tap instead
      if (pick_next && (pick_dir ? pd_d : pu_d) == TopCode) begin
        pick_kind  = KindVmid;
        pick_lower = (lap_q & 2'b10) != '0;
      end
    end
  end

  // ISSUE
  logic       issuing;
  logic [5:0] pick_flip;

  assign issuing   = mode_q == Fast && fast_issue && (update_i || (round_d && urgent));

  // A round is done once its last reading and flip-tap check are out: the steps that its last
  // decisions call for, and a second step of a direction, which waits for an end tap, are left to
  // the update that runs on in ACTIVE.
  logic round_out;
  assign round_out = mode_q == Fast && round_d && !round_i && asked == '0 && spec_d < 4'b1000 && missing == '0;
  assign pick_flip = pick_phase ? flip1_d : flip0_d;

  always_comb begin
    tap_d      = tap_m;
    sel_d      = sel_m;
    chop_d     = chop_m;
    en_d       = en_m;
    rpu_d      = rpu_m;
    rpd_d      = rpd_m;
    kind_d     = kind_m;
    slot_d     = slot_q;
    lap_d      = lap_q;
    end_chop_d = end_chop_q;
    if (mode_q == Fast) begin
      tap_d  = MidTap;
      sel_d  = SelVmid;
      chop_d = 1'b0;
      en_d   = 1'b0;
      rpu_d  = pu_d;
      rpd_d  = pd_d;
      kind_d = KindNone;
      if (issuing) begin
        kind_d = pick_kind;
        chop_d = pick_phase;
        if (pick_kind == KindVmid)
          tap_d = pick_lower ? pick_flip - 6'd1 : pick_flip;
        else if (pick_kind == KindEnd) begin
          tap_d      = pick_top ? TopTap : 6'd0;
          sel_d      = pick_dir ? SelZqd : SelZq;
          en_d       = 1'b1;
          end_chop_d = end_chop_q ^ (2'd1 << pick_dir);
        end else begin
          tap_d = moved(pick_dir, pick_phase, flip0_d + 6'(pick_spec && !pick_phase), flip1_d + 6'(pick_spec && pick_phase));
          sel_d = pick_dir ? SelZqd : SelZq;
          en_d  = 1'b1;
          rpu_d = pick_dir ? pu_d : pu_d + 4'(pick_next);
          rpd_d = pick_dir ? pd_d + 4'(pick_next) : pd_d;
        end
        if (!urgent) begin
          slot_d = (slot_q == PassSlots - 4'd1) ? 4'd0 : slot_q + 4'd1;
          if (slot_q == PassSlots - 4'd1)
            lap_d = lap_q + 2'd1;
        end
      end
    end
  end

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q     <= Idle;
      tap_q      <= MidTap;
      sel_q      <= SelVmid;
      chop_q     <= 1'b0;
      en_q       <= 1'b0;
      rpu_q      <= ResetCode;
      rpd_q      <= ResetCode;
      kind_q     <= KindNone;
      tap1_q     <= '0;
      sel1_q     <= '0;
      chop1_q    <= 1'b0;
      rpu1_q     <= '0;
      rpd1_q     <= '0;
      kind1_q    <= KindNone;
      tap2_q     <= '0;
      sel2_q     <= '0;
      chop2_q    <= 1'b0;
      rpu2_q     <= '0;
      rpd2_q     <= '0;
      kind2_q    <= KindNone;
      dec_q      <= 1'b0;
      beat_q     <= 2'd0;
      first_q    <= 1'b0;
      low0_q     <= '0;
      low1_q     <= '0;
      high0_q    <= '0;
      high1_q    <= '0;
      step_q     <= 3'd0;
      trial_q    <= 4'd0;
      found_pu_q <= ResetCode;
      flip0_q    <= MidTap;
      flip1_q    <= MidTap;
      pu_q       <= ResetCode;
      pd_q       <= ResetCode;
      good_pu_q  <= ResetCode;
      good_pd_q  <= ResetCode;
      error_q    <= 1'b0;
      done_q     <= 1'b0;
      seen_q     <= '0;
      above_q    <= '0;
      inside_q   <= '0;
      beyond_q   <= '0;
      ask_q      <= '0;
      spec_q     <= '0;
      end_chop_q <= '0;
      slot_q     <= 4'd0;
      lap_q      <= 2'd0;
      round_q    <= 1'b0;
    end else begin
      mode_q     <= mode_d;
      tap_q      <= tap_d;
      sel_q      <= sel_d;
      chop_q     <= chop_d;
      en_q       <= en_d;
      rpu_q      <= rpu_d;
      rpd_q      <= rpd_d;
      kind_q     <= full_i ? KindNone : kind_d;
      tap1_q     <= tap_q;
      sel1_q     <= sel_q;
      chop1_q    <= chop_q;
      rpu1_q     <= rpu_q;
      rpd1_q     <= rpd_q;
      kind1_q    <= full_i ? KindNone : kind_q;
      tap2_q     <= tap1_q;
      sel2_q     <= sel1_q;
      chop2_q    <= chop1_q;
      rpu2_q     <= rpu1_q;
      rpd2_q     <= rpd1_q;
      kind2_q    <= full_i ? KindNone : kind1_q;
      dec_q      <= dec_i;
      beat_q     <= beat_d;
      first_q    <= first_d;
      low0_q     <= low0_d;
      low1_q     <= low1_d;
      high0_q    <= high0_d;
      high1_q    <= high1_d;
      step_q     <= step_d;
      trial_q    <= trial_d;
      found_pu_q <= found_pu_d;
      flip0_q    <= flip0_d;
      flip1_q    <= flip1_d;
      pu_q       <= pu_d;
      pd_q       <= pd_d;
      good_pu_q  <= good_pu_d;
      good_pd_q  <= good_pd_d;
      error_q    <= error_d;
      done_q     <= done_d || round_out;
      seen_q     <= seen_d;
      above_q    <= above_d;
      inside_q   <= inside_d;
      beyond_q   <= beyond_d;
      ask_q      <= ask_d;
      spec_q     <= (issuing && pick_spec) ? '0 : spec_d;
      end_chop_q <= end_chop_d;
      slot_q     <= slot_d;
      lap_q      <= lap_d;
      round_q    <= round_d && !round_out;
    end
  end

  // OUTPUTS
  assign busy_o        = (mode_q != Idle);
  assign done_o        = done_q;
  assign error_o       = error_q;
  assign pu_code_o     = pu_q;
  assign pd_code_o     = pd_q;
  assign rep_en_o      = en_q;
  assign rep_pu_code_o = rpu_q;
  assign rep_pd_code_o = rpd_q;
  assign tap_o         = tap_q;
  assign sel_o         = sel_q;
  assign chop_o        = chop_q;
  assign flip_tap0_o   = flip0_q;
  assign flip_tap1_o   = flip1_q;

endmodule
