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
  // current and next code, bits 4 to 7 the pull-down's. A flip-tap check is indexed {phase, one
  // tap below}.
  localparam logic [7:0] UpCur    = 8'h03;
  localparam logic [7:0] UpNext   = 8'h0C;
  localparam logic [7:0] DownCur  = 8'h30;
  localparam logic [7:0] DownNext = 8'hC0;
  localparam logic [7:0] Phase1   = 8'hAA;

  // STEP OUTCOMES
  localparam int         Outcomes        = 8;
  localparam int         Hold            = 0;
  localparam int         UpRaise         = 1;
  localparam int         UpRaiseFollowed = 2;
  localparam int         UpLower         = 3;
  localparam int         UpLowerFollowed = 4;
  localparam int         DownRaise       = 5;
  localparam int         DownLower       = 6;
  localparam int         Restore         = 7;

  localparam int         IssueBits       = 20;

  // STATE
  logic [2:0] mode_q, mode_d;

  // comparison pipeline: issued, decided and on its way back, and read with dec_q
  logic [5:0] tap_q, tap_d, tap1_q;
  logic [1:0] sel_q, sel_d, sel1_q;
  logic       chop_q, chop_d, chop1_q, chop2_q;
  logic       en_q, en_d;
  logic [3:0] rpu_q, rpu_d;
  logic [3:0] rpd_q, rpd_d;
  logic [2:0] kind_q, kind_d, kind1_q, kind2_q;
  logic       dec_q;

  // What each comparison in flight reads, if it is still valid: a one-hot reading, a flip-tap
  // check or an end reading at the present codes. Stage 0 was issued at the last edge and the got
  // stage is read with dec_q.
  logic [7:0] node0_q, node0_d, node1_q, node1_d, got_node_q, got_node_d;
  logic [3:0] vmid0_q, vmid0_d, vmid1_q, vmid1_d, got_vmid_q, got_vmid_d;
  logic       end0_q, end0_d, end1_q, end1_d, got_end_q, got_end_d;
  logic       got_dir_q, got_top_q;

  // full search
  logic [1:0] beat_q, beat_d;              // pair issue: first, second, waiting
  logic       first_q, first_d;            // result of the pair's first comparison, 1 = above
  logic [5:0] low0_q, low0_d, low1_q, low1_d;    // flip tap search, per chop phase
  logic [5:0] high0_q, high0_d, high1_q, high1_d;
  logic [5:0] mid0_q, mid1_q;                  // the middle of each, kept so that no adder precedes a compare
  logic [2:0] step_q, step_d;              // 0 to 3 code bits, 4 next code, 5 end code
  logic [3:0] trial_q, trial_d;
  logic [3:0] found_pu_q, found_pu_d;

  logic [5:0] flip0_q, flip0_d, flip1_q, flip1_d;
  // each flip tap from two below to two above, so that no adder follows a decision
  logic [5:0] flip0_less2_q, flip0_less_q, flip0_more_q, flip0_more2_q;
  logic [5:0] flip1_less2_q, flip1_less_q, flip1_more_q, flip1_more2_q;
  logic       flip0_top_q, flip0_bottom_q, flip1_top_q, flip1_bottom_q;   // one move from an end of the bridge
  logic [3:0] pu_q, pu_d, pd_q, pd_d;      // driver codes
  logic [3:0] good_pu_q, good_pu_d, good_pd_q, good_pd_d;   // the last codes that read settled
  // each code below, above or one step from its settled one
  logic       pu_under_q, pu_under_d, pu_over_q, pu_over_d, pu_near_q, pu_near_d;
  logic       pd_under_q, pd_under_d, pd_over_q, pd_over_d, pd_near_q, pd_near_d;
  logic [5:0] distance;
  logic       pu_top_q, pu_under_top_q, pu_over_zero_q, pu_zero_q;   // each code at 15, 14, 1 and 0
  logic       pd_top_q, pd_under_top_q, pd_over_zero_q, pd_zero_q;
  logic       error_q, error_d;
  logic       done_q, done_d;

  // fast update
  logic [7:0] seen_q, seen_d;              // readings at the present codes and flip taps
  logic [7:0] above_q, above_d;            // their results
  logic [3:0] inside_q, inside_d;          // {direction, top end}: end tap reads inside, a step may go
  logic [3:0] beyond_q, beyond_d;          // {direction, phase}: latest end reading outside
  logic [3:0] ask_q, ask_d;                // {phase, lower}: flip-tap checks asked for
  logic [1:0] end_chop_q, end_chop_d;
  logic [3:0] slot_q, slot_d;
  logic [1:0] lap_q, lap_d;                // pass count: the passes that check a flip tap's other side
  logic       round_q, round_d;
  logic       lean_q, lean_next;            // the last flip-tap move was down

  // HELPERS
  function automatic logic [5:0] shifted(logic [5:0] tap, logic down);
    return down ? tap - 6'd1 : tap + 6'd1;
  endfunction

  function automatic logic [5:0] middle(logic [5:0] low, logic [5:0] high);
    return 6'((7'(low) + 7'(high)) >> 1);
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
  function automatic logic [1:0] wants(logic dir, logic [7:0] seen, logic [7:0] above, logic top, logic bottom);
    logic raise, lower;
    if (!dir) begin
      raise = (seen & UpNext) == UpNext && (above & UpNext) == '0;
      lower = (seen & above & UpCur) != '0;
    end else begin
      raise = (seen & above & DownNext) != '0;
      lower = (seen & DownCur) == DownCur && (above & DownCur) == '0;
    end
    return {raise && !lower && !top, lower && !raise && !bottom};
  endfunction

  function automatic logic complete(logic dir, logic [7:0] seen, logic top);
    logic [7:0] cur, next;
    cur  = dir ? DownCur : UpCur;
    next = dir ? DownNext : UpNext;
    return (seen & cur) == cur && (top || (seen & next) == next);
  endfunction

  // A step called for beyond an end code: the node may have left the bridge's range.
  function automatic logic wants_out(logic dir, logic [7:0] seen, logic [7:0] above, logic top, logic bottom);
    logic [7:0] cur;
    logic       any_above, both_below;
    cur        = dir ? DownCur : UpCur;
    any_above  = (seen & above & cur) != '0;
    both_below = (seen & cur) == cur && (above & cur) == '0;
    if (!dir)
      return (bottom && any_above) || (top && both_below);
    return (bottom && both_below) || (top && any_above);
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
  function automatic logic may_step(logic dir, logic [1:0] want, logic under, logic over, logic [3:0] ends);
    logic homeward;
    homeward = (want == Raise && under) || (want == Lower && over);
    return want != '0 && (homeward || (ends & (4'd1 << {dir, top_end(dir, want)})) != '0);
  endfunction

  // READINGS IN FLIGHT
  // Each comparison in flight carries its reading as a one-hot mask, which every step, flip-tap
  // move and return to the settled codes remaps as they remap the readings taken. One whose code
  // or tap no longer matches is stale: its decision is dropped and it holds nothing back.
  // A return to the settled codes moves each code by its distance from them, given as under, over
  // and near (one code apart).
  function automatic logic [7:0] after_step(int outcome, logic [7:0] mask, logic [5:0] distance);
    logic       pu_under, pu_over, pu_near, pd_under, pd_over, pd_near;
    logic [7:0] up, down;
    {pu_under, pu_over, pu_near, pd_under, pd_over, pd_near} = distance;
    case (outcome)
      UpRaise, UpRaiseFollowed: return (mask & UpNext) >> 2;
      UpLower, UpLowerFollowed: return (mask & UpCur) << 2;
      DownRaise:                return (mask & ~(DownCur | DownNext)) | ((mask & DownNext) >> 2);
      DownLower:                return (mask & ~(DownCur | DownNext)) | ((mask & DownCur) << 2);
      Restore: begin
        up   = (!pu_under && !pu_over) ? mask & (UpCur | UpNext)
             : !pu_near ? '0 : pu_over ? (mask & UpCur) << 2 : (mask & UpNext) >> 2;
        down = (pu_under || pu_over) ? '0
             : (!pd_under && !pd_over) ? mask & (DownCur | DownNext)
             : !pd_near ? '0 : pd_over ? (mask & DownCur) << 2 : (mask & DownNext) >> 2;
        return up | down;
      end
      default:                  return mask;
    endcase
  endfunction

  // An end reading needs the codes it was taken at.
  function automatic logic end_kept(int outcome, logic dir, logic [5:0] distance);
    logic pu_under, pu_over, pu_near, pd_under, pd_over, pd_near, pu_away, pd_away;
    {pu_under, pu_over, pu_near, pd_under, pd_over, pd_near} = distance;
    pu_away = pu_under || pu_over;
    pd_away = pd_under || pd_over;
    case (outcome)
      Hold:                 return 1'b1;
      DownRaise, DownLower: return !dir;
      Restore:              return !pu_away && (!dir || !pd_away);
      default:              return 1'b0;
    endcase
  endfunction

  // PASS
  // A supply fall moves a flip tap at or below the middle tap down and one above it up, so each
  // pass checks that side of both flip taps, and one pass in two checks the other side of one of
  // them. Each node is read in chop 0 and then chop 1, as the full search reads it, so that the
  // bridge settles into a reading from the tap it settles from in the search.
  localparam logic [3:0] LastSlot = 4'd11;

  function automatic logic present(logic [3:0] slot, logic [1:0] lap);
    return !(slot == 4'd7 && lap != 2'd3) && !(slot == 4'd9 && lap != 2'd1);
  endfunction

  // {kind, direction, next code, phase, one tap below}
  function automatic logic [6:0] pass_entry(logic [3:0] slot, logic [1:0] falls_low);
    case (slot)
      4'd0:    return {KindNode, 1'b1, 1'b1, 1'b0, 1'b0};
      4'd1:    return {KindNode, 1'b1, 1'b1, 1'b1, 1'b0};
      4'd2:    return {KindNode, 1'b0, 1'b0, 1'b0, 1'b0};
      4'd3:    return {KindNode, 1'b0, 1'b0, 1'b1, 1'b0};
      4'd4:    return {KindNode, 1'b1, 1'b0, 1'b0, 1'b0};
      4'd5:    return {KindNode, 1'b1, 1'b0, 1'b1, 1'b0};
      4'd6:    return {KindVmid, 1'b0, 1'b0, 1'b0, falls_low[0]};
      4'd7:    return {KindVmid, 1'b0, 1'b0, 1'b0, !falls_low[0]};
      4'd8:    return {KindVmid, 1'b0, 1'b0, 1'b1, falls_low[1]};
      4'd9:    return {KindVmid, 1'b0, 1'b0, 1'b1, !falls_low[1]};
      4'd10:   return {KindNode, 1'b0, 1'b1, 1'b0, 1'b0};
      default: return {KindNode, 1'b0, 1'b1, 1'b1, 1'b0};
    endcase
  endfunction

  // FAST SCHEDULE
  // A pass reads every code and phase once and checks both flip taps. Flip-tap checks that a moved
  // flip tap asked for, end taps that a step waits for, and readings that a step or a moved flip
  // tap took away go first, and the pass resumes after them.
  // The choice follows the state as this clock leaves it, so that an ask or a step is served by
  // the next comparison.
  function automatic logic [IssueBits-1:0] pick(
      logic [3:0] code_ends, logic [7:0] seen, logic [7:0] above, logic [3:0] ask,
      logic [3:0] ends, logic [7:0] pend, logic [3:0] pend_vmid, logic [1:0] pend_end, logic pu_under,
      logic pu_over, logic pd_under, logic pd_over, logic update, logic [3:0] slot, logic [1:0] falls_low,
      logic [1:0] end_chop, logic lean_above);
    logic       urgent, waiting;
    logic [2:0] kind;
    logic [9:0] source;
    logic [1:0] want_pu, want_pd;
    logic [7:0] missing, below, completes, order;
    logic [3:0] asked;
    logic       end_up, end_down;
    logic       dir, next, phase, lower, top;
    logic       pu_top, pu_bottom, pd_top, pd_bottom;

    {pu_top, pu_bottom, pd_top, pd_bottom} = code_ends;
    want_pu = wants(1'b0, seen, above, pu_top, pu_bottom);
    want_pd = wants(1'b1, seen, above, pd_top, pd_bottom);
    missing = ~seen & ~pend;
    if (pu_top) missing = missing & ~UpNext;
    if (pd_top) missing = missing & ~DownNext;
    // A round leaves end taps, and with them a second step of a direction, to the update.
    end_up   = update && (pend_end & 2'b01) == '0
               && ((want_pu != '0 && !may_step(1'b0, want_pu, pu_under, pu_over, ends))
                   || (wants_out(1'b0, seen, above, pu_top, pu_bottom) && (ends & 4'b0011) == '0));
    end_down = update && (pend_end & 2'b10) == '0
               && ((want_pd != '0 && !may_step(1'b1, want_pd, pd_under, pd_over, ends))
                   || (wants_out(1'b1, seen, above, pd_top, pd_bottom) && (ends & 4'b1100) == '0));
    asked = ask & ~pend_vmid;
    below = seen & ~above & (UpNext | DownCur);
    completes = missing & (((below & 8'h55) << 1) | ((below & 8'hAA) >> 1));

    urgent    = 1'b1;
    kind      = KindNode;
    dir       = 1'b0;
    next      = 1'b0;
    phase     = 1'b0;
    lower     = 1'b0;
    top       = 1'b0;
    if (asked != '0) begin
      // flip-tap checks asked for
      kind = KindVmid;
      casez (asked)
        4'b???1: phase = 1'b0;
        4'b??10: begin phase = 1'b0; lower = 1'b1; end
        4'b?100: phase = 1'b1;
        default: begin phase = 1'b1; lower = 1'b1; end
      endcase
    end else if (end_up || end_down) begin
      // end taps that a wanted step waits for
      kind  = KindEnd;
      dir   = !end_up;
      phase = (end_chop & (end_up ? 2'b01 : 2'b10)) != '0;
      if (end_up)
        top = want_pu != '0 ? top_end(1'b0, want_pu) : pu_bottom;
      else
        top = want_pd != '0 ? top_end(1'b1, want_pd) : pd_top;
    end else if (missing != '0) begin
      // Readings that a step or a moved flip tap took away. A reading whose partner in the other
      // phase reads below goes ahead, since it may complete a rule that needs both phases. Then go
      // the readings that the last flip-tap move turns: above after a move down, below after one up.
      order = completes != '0 ? completes : missing;
      if (completes == '0)
        order = (order & (lean_above ? 8'hC3 : 8'h3C)) != '0 ? order & (lean_above ? 8'hC3 : 8'h3C) : order;
      casez (order)
        8'b????_?1??: next = 1'b1;
        8'b????_10??: begin next = 1'b1; phase = 1'b1; end
        8'b????_00?1: ;
        8'b????_0010: phase = 1'b1;
        8'b?1??_0000: begin dir = 1'b1; next = 1'b1; end
        8'b10??_0000: begin dir = 1'b1; next = 1'b1; phase = 1'b1; end
        8'b00?1_0000: dir = 1'b1;
        default:      begin dir = 1'b1; phase = 1'b1; end
      endcase
    end else begin
      // the pass
      urgent = 1'b0;
      {kind, dir, next, phase, lower} = pass_entry(slot, falls_low);
      // at the end code there is no next code to read, and the slot checks a flip tap instead
      if (kind == KindNode && next && (dir ? pd_top : pu_top)) begin
        kind  = KindVmid;
        lower = !falls_low[phase];
      end
    end
    waiting = asked != '0 || missing != '0;

    // The tap, one-hot: each phase's flip tap, one below and one above, then tap 32 and tap 0. A
    // node is read against the moved reference, one tap towards the node of the next code up:
    // above the flip tap for the pull-up, whose node rises with the code, below it for the
    // pull-down.
    source = '0;
    case (kind)
      KindVmid: source[{phase, 2'(lower ? 1 : 0)}] = 1'b1;
      KindEnd:  source[top ? 8 : 9] = 1'b1;
      default:  source[{phase, 2'(dir ? 1 : 2)}] = 1'b1;
    endcase
    return {urgent, waiting, dir, next, lower, top, kind, phase, source};
  endfunction

  // a supply fall moves a flip tap at or below the middle tap down, and one above it up
  logic [1:0] falls_low;
  assign falls_low = {flip1_q <= MidTap, flip0_q <= MidTap};

  logic in_flight;
  assign in_flight = kind_q != KindNone || kind1_q != KindNone || kind2_q != KindNone;

  logic got_search;
  assign got_search = kind2_q == KindSearch;

  assign distance = {pu_under_q, pu_over_q, pu_near_q, pd_under_q, pd_over_q, pd_near_q};

  logic fast;                              // the fast update and rounds own this clock
  assign fast = mode_q == Fast && !full_i;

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

  // CODES AFTER EACH OUTCOME
  logic [3:0] view_pu [Outcomes], view_pd [Outcomes];
  logic [3:0] view_pu_up [Outcomes], view_pd_up [Outcomes];   // each code plus one
  logic       view_pu_under [Outcomes], view_pu_over [Outcomes], view_pd_under [Outcomes], view_pd_over [Outcomes];
  logic       view_pu_near [Outcomes], view_pd_near [Outcomes];
  logic [3:0] view_code_ends [Outcomes];  // {pull-up at 15, at 0, pull-down at 15, at 0}

  always_comb
    for (int index = 0; index < Outcomes; index++) begin
      view_pu[index]       = pu_q;
      view_pd[index]       = pd_q;
      view_pu_up[index]    = pu_q + 4'd1;
      view_pd_up[index]    = pd_q + 4'd1;
      view_pu_under[index] = pu_under_q;
      view_pu_over[index]  = pu_over_q;
      view_pd_under[index] = pd_under_q;
      view_pd_over[index]  = pd_over_q;
      view_pu_near[index]  = pu_near_q;
      view_pd_near[index]  = pd_near_q;
      if (index == UpRaise || index == UpRaiseFollowed) begin
        view_pu[index]       = pu_q + 4'd1;
        view_pu_up[index]    = pu_q + 4'd2;
        view_pu_under[index] = pu_q + 4'd1 < good_pu_q;
        view_pu_over[index]  = pu_q + 4'd1 > good_pu_q;
        view_pu_near[index]  = pu_q + 4'd1 == good_pu_q + 4'd1 || pu_q + 4'd1 + 4'd1 == good_pu_q;
      end
      if (index == UpLower || index == UpLowerFollowed) begin
        view_pu[index]       = pu_q - 4'd1;
        view_pu_up[index]    = pu_q;
        view_pu_under[index] = pu_q - 4'd1 < good_pu_q;
        view_pu_over[index]  = pu_q - 4'd1 > good_pu_q;
        view_pu_near[index]  = pu_q - 4'd1 == good_pu_q + 4'd1 || pu_q - 4'd1 + 4'd1 == good_pu_q;
      end
      if (index == UpRaiseFollowed || index == DownRaise) begin
        view_pd[index]       = pd_q + 4'd1;
        view_pd_up[index]    = pd_q + 4'd2;
        view_pd_under[index] = pd_q + 4'd1 < good_pd_q;
        view_pd_over[index]  = pd_q + 4'd1 > good_pd_q;
        view_pd_near[index]  = pd_q + 4'd1 == good_pd_q + 4'd1 || pd_q + 4'd1 + 4'd1 == good_pd_q;
      end
      if (index == UpLowerFollowed || index == DownLower) begin
        view_pd[index]       = pd_q - 4'd1;
        view_pd_up[index]    = pd_q;
        view_pd_under[index] = pd_q - 4'd1 < good_pd_q;
        view_pd_over[index]  = pd_q - 4'd1 > good_pd_q;
        view_pd_near[index]  = pd_q - 4'd1 == good_pd_q + 4'd1 || pd_q - 4'd1 + 4'd1 == good_pd_q;
      end
      // a raise cannot start at 15 nor a fall at 0
      view_code_ends[index] = {pu_top_q, pu_zero_q, pd_top_q, pd_zero_q};
      if (index == UpRaise || index == UpRaiseFollowed)
        view_code_ends[index][3:2] = {pu_under_top_q, 1'b0};
      if (index == UpLower || index == UpLowerFollowed)
        view_code_ends[index][3:2] = {1'b0, pu_over_zero_q};
      if (index == UpRaiseFollowed || index == DownRaise)
        view_code_ends[index][1:0] = {pd_under_top_q, 1'b0};
      if (index == UpLowerFollowed || index == DownLower)
        view_code_ends[index][1:0] = {1'b0, pd_over_zero_q};
      if (index == Restore) begin
        view_code_ends[index] = {good_pu_q == TopCode, good_pu_q == 4'd0, good_pd_q == TopCode, good_pd_q == 4'd0};
        view_pu[index]       = good_pu_q;
        view_pd[index]       = good_pd_q;
        view_pu_up[index]    = good_pu_q + 4'd1;
        view_pd_up[index]    = good_pd_q + 4'd1;
        view_pu_under[index] = 1'b0;
        view_pu_over[index]  = 1'b0;
        view_pd_under[index] = 1'b0;
        view_pd_over[index]  = 1'b0;
        view_pu_near[index]  = 1'b0;
        view_pd_near[index]  = 1'b0;
      end
    end

  logic [1:0] pend_end;
  logic       round_start;
  logic [3:0] round_ask;
  logic [3:0] end_clear;
  logic       pu_out, pd_out;

  assign pend_end    = {kind_q == KindEnd && sel_q == SelZqd || kind1_q == KindEnd && sel1_q == SelZqd,
                        kind_q == KindEnd && sel_q != SelZqd || kind1_q == KindEnd && sel1_q != SelZqd};
  assign round_start = round_i && !full_i && (mode_q == Idle || mode_q == Fast) && !error_q;
  assign round_ask   = (lap_q & 2'b10) != '0 ? 4'b1010 : 4'b0101;

  // A step called for beyond an end code has its end taps read again each pass.
  assign pu_out    = slot_q == 4'd0 && wants_out(1'b0, seen_q, above_q, pu_top_q, pu_zero_q);
  assign pd_out    = slot_q == 4'd0 && wants_out(1'b1, seen_q, above_q, pd_top_q, pd_zero_q);
  assign end_clear = {!pd_out, !pd_out, !pu_out, !pu_out};

  // DECISION READ
  // The fast update's state once this clock's decision is read, ahead of any step. The decision
  // reaches a few gates only: which of them matter is known from registers a clock ahead.
  logic       result_above;
  logic [7:0] read_seen, read_above;
  logic [3:0] read_ask, read_inside, read_beyond;
  logic       read_error;
  logic       moved_flip, moved_phase, moved_up, move0, move1;
  logic [5:0] flip0_next, flip1_next, flip0_target, flip1_target;
  logic       got_seen, got_above, partner_seen, partner_above;
  logic [7:0] partner;

  assign result_above = dec_q;
  assign partner      = {got_node_q[6], got_node_q[7], got_node_q[4], got_node_q[5],
                         got_node_q[2], got_node_q[3], got_node_q[0], got_node_q[1]};

  // FLIP-TAP TRACKING
  // A flip tap moves one tap when vmid reads above it, or below the tap under it.
  assign move0        = (got_vmid_q[0] && result_above) || (got_vmid_q[1] && !result_above);
  assign move1        = (got_vmid_q[2] && result_above) || (got_vmid_q[3] && !result_above);
  assign moved_flip   = move0 || move1;
  assign moved_phase  = (got_vmid_q & 4'b1100) != '0;
  assign moved_up     = (got_vmid_q & 4'b0101) != '0;
  assign flip0_target = got_vmid_q[0] ? flip0_more_q : flip0_less_q;
  assign flip1_target = got_vmid_q[2] ? flip1_more_q : flip1_less_q;
  assign flip0_next   = move0 ? flip0_target : flip0_q;
  assign flip1_next   = move1 ? flip1_target : flip1_q;
  assign lean_next    = moved_flip ? !moved_up : lean_q;

  // what the reading read before, and its partner in the other phase
  assign got_seen      = (got_node_q & seen_q) != '0;
  assign got_above     = (got_node_q & above_q) != '0;
  assign partner_seen  = (partner & seen_q) != '0;
  assign partner_above = (partner & above_q) != '0;

  // DECISION GUESSES
  // The reading and the step decision are worked out from registers for either value of the
  // decision, and dec_q selects one, so that the step decision, which selects everything that
  // follows, waits for the decision through one multiplexer only.
  localparam int ReadBits = 38;
  logic [ReadBits-1:0] guessed_read [2];
  logic                settled;
  logic [Outcomes-1:0] taken;              // one-hot outcome

  for (genvar guess = 0; guess < 2; guess++) begin : guessed
    localparam logic reads_above = guess != 0;
    logic [7:0]          seen_after, above_after;
    logic [3:0]          ask_after, inside_after, beyond_after;
    logic                error_after, restores, moves, recheck, tap_end;
    logic [1:0]          want_up, want_down;
    logic                step_up, step_down, followed, holds;
    logic [Outcomes-1:0] outcome;

    always_comb begin
      seen_after   = seen_q;
      above_after  = above_q;
      ask_after    = ask_q;
      inside_after = inside_q;
      beyond_after = beyond_q;
      error_after  = error_q;
      restores     = 1'b0;
      moves        = (got_vmid_q & (reads_above ? 4'b0101 : 4'b1010)) != '0;
      tap_end      = (got_vmid_q & (reads_above ? {1'b0, flip1_top_q, 1'b0, flip0_top_q}
                                                : {flip1_bottom_q, 1'b0, flip0_bottom_q, 1'b0})) != '0;

      if (got_vmid_q != '0) begin
        if (!moves)
          ask_after = ask_q & ~got_vmid_q;
        else begin
          ask_after  = ask_q & (moved_phase ? 4'b0011 : 4'b1100);
          // A supply step moves the two phases' thresholds opposite ways, so a move asks for the
          // other phase's check of the other side, unless its own phase had a check asked.
          if ((ask_q & (moved_phase ? 4'b1100 : 4'b0011)) == '0)
            ask_after = ask_after | 4'd1 << {!moved_phase, reads_above};
          seen_after = seen_q & (moved_phase ? ~Phase1 : Phase1);
        end
      end

      // READINGS
      // A new or changed reading below whose partner in the other phase reads above drops the
      // partner, which may be a reading from before a supply step, so that it is read again at once.
      seen_after  = seen_after | got_node_q;
      above_after = reads_above ? above_q | got_node_q : above_q & ~got_node_q;
      recheck     = (got_node_q & 8'h3C) != '0 && (!got_seen || got_above != reads_above) && !reads_above
                    && partner_seen && partner_above;
      if (recheck)
        seen_after = seen_after & ~partner;

      // OPEN OR SHORTED REFERENCE
      // An end tap read outside in both phases means that the node has left the bridge's range:
      // the codes return to the last settled pair and freeze.
      if (got_end_q) begin
        if (got_top_q ? reads_above : !reads_above) begin
          beyond_after = beyond_q | (4'd1 << {got_dir_q, chop2_q});
          if ((beyond_after & (got_dir_q ? 4'b1100 : 4'b0011)) == (got_dir_q ? 4'b1100 : 4'b0011)) begin
            error_after = 1'b1;
            restores    = 1'b1;
          end
        end else begin
          beyond_after = beyond_q & ~(4'd1 << {got_dir_q, chop2_q});
          inside_after = inside_q | (4'd1 << {got_dir_q, got_top_q});
        end
      end

      // FLIP TAP MOVED
      // A flip tap at an end of the bridge leaves no room for the moved reference and stops the
      // update. Codes stepped on readings against the old tap are kept, and the readings of the
      // moved phase taken again undo a wrong step by the usual rules. Returning to the last
      // settled pair instead cost a whole pass of readings after every right step.
      if (moves && !error_after && tap_end) begin
        error_after = 1'b1;
        restores    = 1'b1;
      end

      // FAST STEP
      want_up   = wants(1'b0, seen_after, above_after, pu_top_q, pu_zero_q);
      want_down = wants(1'b1, seen_after, above_after, pd_top_q, pd_zero_q);
      step_up   = !error_after && !restores && may_step(1'b0, want_up, pu_under_q, pu_over_q, inside_after);
      step_down = !error_after && !restores && !step_up
                  && complete(1'b0, seen_after, pu_top_q)
                  && may_step(1'b1, want_down, pd_under_q, pd_over_q, inside_after);

      // The pull-down's replica hangs from the pull-up code, and a pull-up step moves the
      // pull-down's node about as far as a pull-down step does, so the pull-down takes the same
      // step when its end tap allows, and its readings then check the result.
      followed = ((want_up == Raise) ? !pd_top_q : !pd_zero_q)
                 && may_step(1'b1, want_up, pd_under_q, pd_over_q, inside_after & 4'b1100)
                 && ((seen_after & 8'h50) == 8'h50 || (seen_after & 8'hA0) == 8'hA0)
                 && want_down != {want_up[0], want_up[1]};

      // Settled readings put both nodes within a tap of VDDQ/2, well inside the end taps, so the
      // next step of either direction needs no end check. A step after that one does.
      holds = !error_after && !restores && !moves
              && complete(1'b0, seen_after, pu_top_q) && complete(1'b1, seen_after, pd_top_q)
              && want_up == '0 && want_down == '0;

      outcome                  = '0;
      outcome[Hold]            = !restores && !step_up && !step_down;
      outcome[UpRaise]         = step_up && want_up == Raise && !followed;
      outcome[UpRaiseFollowed] = step_up && want_up == Raise && followed;
      outcome[UpLower]         = step_up && want_up == Lower && !followed;
      outcome[UpLowerFollowed] = step_up && want_up == Lower && followed;
      outcome[DownRaise]       = step_down && want_down == Raise;
      outcome[DownLower]       = step_down && want_down == Lower;
      outcome[Restore]         = restores;
    end

    assign guessed_read[guess] = {seen_after, above_after, ask_after, inside_after, beyond_after,
                                  error_after, holds, outcome};
  end

  assign {read_seen, read_above, read_ask, read_inside, read_beyond, read_error, settled,
          taken} = dec_q ? guessed_read[1] : guessed_read[0];

  // READINGS AFTER EACH OUTCOME
  // A step keeps the readings of the code that becomes the current or next code and drops the
  // others; a pull-up step drops every pull-down reading.
  logic [7:0] view_seen [Outcomes], view_above [Outcomes];
  logic [3:0] view_ask [Outcomes], view_ends [Outcomes];

  always_comb
    for (int index = 0; index < Outcomes; index++) begin
      view_seen[index]  = index == Restore ? '0 : after_step(index, read_seen, distance);
      view_above[index] = read_above;
      view_ask[index]   = read_ask;
      view_ends[index]  = read_inside;
      case (index)
        Hold:
          view_ends[index] = settled ? 4'b1111 : read_inside;
        UpRaise, UpRaiseFollowed: begin
          view_above[index] = (read_above & ~UpCur) | ((read_above & UpNext) >> 2);
          view_ends[index]  = read_inside & (index == UpRaise ? 4'b1100 : 4'b0000);
        end
        UpLower, UpLowerFollowed: begin
          view_above[index] = (read_above & ~UpNext) | ((read_above & UpCur) << 2);
          view_ends[index]  = read_inside & (index == UpLower ? 4'b1100 : 4'b0000);
        end
        DownRaise: begin
          view_above[index] = (read_above & ~DownCur) | ((read_above & DownNext) >> 2);
          view_ends[index]  = read_inside & 4'b0011;
        end
        DownLower: begin
          view_above[index] = (read_above & ~DownNext) | ((read_above & DownCur) << 2);
          view_ends[index]  = read_inside & 4'b0011;
        end
        default: ;
      endcase
      view_ends[index] = view_ends[index] & end_clear;

      // ROUND START
      // A round takes every reading and one check of each flip tap afresh, with the steps they
      // call for.
      if (round_start) begin
        view_seen[index] = '0;
        view_ask[index]  = round_ask;
      end
    end

  // FLIP TAPS AFTER THIS CLOCK
  logic [5:0] flip_next [2], flip_below [2], flip_above [2];
  logic       flip_up [2], flip_down [2];

  assign flip_next[0] = flip0_next;
  assign flip_next[1] = flip1_next;
  assign flip_up[0]   = move0 && moved_up;
  assign flip_up[1]   = move1 && moved_up;
  assign flip_down[0] = move0 && !moved_up;
  assign flip_down[1] = move1 && !moved_up;

  assign flip_below[0]  = flip_up[0] ? flip0_q : flip_down[0] ? flip0_less2_q : flip0_less_q;
  assign flip_below[1]  = flip_up[1] ? flip1_q : flip_down[1] ? flip1_less2_q : flip1_less_q;
  assign flip_above[0]  = flip_up[0] ? flip0_more2_q : flip_down[0] ? flip0_q : flip0_more_q;
  assign flip_above[1]  = flip_up[1] ? flip1_more2_q : flip_down[1] ? flip1_q : flip1_more_q;

  // STILL IN FLIGHT
  // A moved flip tap drops the readings of its phase in flight. The flip-tap checks in flight move
  // with it.
  logic [7:0] phase_moved;
  logic [7:0] node0_kept, node1_kept;
  logic [3:0] vmid0_kept, vmid1_kept;
  logic [7:0] pend_node [Outcomes];

  function automatic logic [3:0] vmid_after(logic [3:0] mask, logic moved, logic phase, logic up);
    logic [3:0] own;
    own = phase ? 4'b1100 : 4'b0011;
    if (!moved)
      return mask;
    if (up)
      return (mask & ~own) | ((mask & own & 4'b0101) << 1);
    return (mask & ~own) | ((mask & own & 4'b1010) >> 1);
  endfunction

  always_comb begin
    phase_moved = moved_flip ? (moved_phase ? Phase1 : ~Phase1) : '0;
    node0_kept  = node0_q & ~phase_moved;
    node1_kept  = node1_q & ~phase_moved;
    vmid0_kept  = vmid_after(vmid0_q, moved_flip, moved_phase, moved_up);
    vmid1_kept  = vmid_after(vmid1_q, moved_flip, moved_phase, moved_up);
    for (int index = 0; index < Outcomes; index++)
      pend_node[index] = after_step(index, node0_kept | node1_kept, distance);
  end

  // NEXT COMPARISON
  logic [IssueBits-1:0] picks [Outcomes];
  logic [IssueBits-1:0] chosen;

  // Each pick is gated by its outcome after it is worked out, so synthesis still builds the eight
  // side by side, and Icarus, which skips the untaken side of the select, works out one.
  always_comb begin
    for (int index = 0; index < Outcomes; index++)
      picks[index] = !taken[index] ? '0
                   : pick(view_code_ends[index], view_seen[index], view_above[index], view_ask[index],
                          view_ends[index], pend_node[index], vmid0_kept | vmid1_kept, pend_end,
                          pu_under_q, pu_over_q, pd_under_q, pd_over_q, update_i, slot_q, falls_low, end_chop_q, lean_next);
    chosen = '0;
    for (int index = 0; index < Outcomes; index++)
      chosen = chosen | picks[index];
  end

  logic       chosen_urgent, chosen_waiting, chosen_dir, chosen_next, chosen_lower, chosen_top;
  logic       chosen_chop;
  logic [2:0] chosen_kind;
  logic [9:0] chosen_source;

  assign {chosen_urgent, chosen_waiting, chosen_dir, chosen_next, chosen_lower, chosen_top, chosen_kind,
          chosen_chop, chosen_source} = chosen;

  // LEVELS
  // The levels of the next comparison follow from its kind and the codes and flip taps after
  // this clock. An override written in the same clock moves the codes after the comparison is
  // chosen, and the comparison is then checked against the written codes as any in flight.
  logic [5:0] chosen_tap;
  logic [1:0] chosen_sel;
  logic       chosen_en;
  logic [3:0] chosen_rpu, chosen_rpd, next_pu, next_pd, next_pu_up, next_pd_up;

  always_comb begin
    next_pu    = '0;
    next_pd    = '0;
    next_pu_up = '0;
    next_pd_up = '0;
    for (int index = 0; index < Outcomes; index++)
      if (taken[index]) begin
        next_pu    = next_pu | view_pu[index];
        next_pd    = next_pd | view_pd[index];
        next_pu_up = next_pu_up | view_pu_up[index];
        next_pd_up = next_pd_up | view_pd_up[index];
      end
    chosen_tap = '0;
    for (int index = 0; index < 2; index++)
      chosen_tap = chosen_tap | (chosen_source[4 * index] ? flip_next[index] : '0)
                   | (chosen_source[4 * index + 1] ? flip_below[index] : '0)
                   | (chosen_source[4 * index + 2] ? flip_above[index] : '0);
    chosen_tap = chosen_tap | ((chosen_source & 10'h100) != '0 ? TopTap : '0);
    chosen_sel = chosen_kind == KindVmid ? SelVmid : chosen_dir ? SelZqd : SelZq;
    chosen_en  = chosen_kind != KindVmid;
    chosen_rpu = (chosen_kind == KindNode && !chosen_dir && chosen_next) ? next_pu_up : next_pu;
    chosen_rpd = (chosen_kind == KindNode && chosen_dir && chosen_next) ? next_pd_up : next_pd;
  end

  // NEXT STATE
  logic [5:0] tap_m;
  logic [1:0] sel_m;
  logic       chop_m, en_m;
  logic [3:0] rpu_m, rpd_m;
  logic [2:0] kind_m;

  logic       pair_first, pair_second, above, higher;
  logic [3:0] found;
  logic [5:0] new_low0, new_high0, new_low1, new_high1;
  logic [5:0] tap;
  logic       second;
  logic       issuing, round_out;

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
    pu_under_d   = pu_under_q;
    pu_over_d    = pu_over_q;
    pd_under_d   = pd_under_q;
    pd_over_d    = pd_over_q;
    pu_near_d    = pu_near_q;
    pd_near_d    = pd_near_q;
    error_d      = error_q;
    done_d       = 1'b0;
    seen_d       = seen_q;
    above_d      = above_q;
    inside_d     = inside_q;
    beyond_d     = beyond_q;
    ask_d        = ask_q;
    round_d      = round_q;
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
    issuing      = 1'b0;
    round_out    = 1'b0;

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
          tap    = second ? mid1_q : mid0_q;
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
              new_low0 = mid0_q + 6'd1;
            else
              new_high0 = mid0_q;
          end
          if (low1_q != high1_q) begin
            if (pair_second)
              new_low1 = mid1_q + 6'd1;
            else
              new_high1 = mid1_q;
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
              pu_d       = found_pu_q;
              pd_d       = found;
              good_pu_d  = found_pu_q;
              good_pd_d  = found;
              pu_under_d = 1'b0;
              pu_over_d  = 1'b0;
              pd_under_d = 1'b0;
              pd_over_d  = 1'b0;
              pu_near_d  = 1'b0;
              pd_near_d  = 1'b0;
              done_d     = 1'b1;
              mode_d     = Idle;
              seen_d     = '0;
              inside_d   = '1;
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
      // FAST UPDATE
      flip0_d    = flip0_next;
      flip1_d    = flip1_next;
      error_d    = read_error;
      beyond_d   = read_beyond;
      pu_d       = '0;
      pd_d       = '0;
      seen_d     = '0;
      above_d    = '0;
      ask_d      = '0;
      inside_d   = '0;
      pu_under_d = 1'b0;
      pu_over_d  = 1'b0;
      pd_under_d = 1'b0;
      pd_over_d  = 1'b0;
      pu_near_d  = 1'b0;
      pd_near_d  = 1'b0;
      for (int index = 0; index < Outcomes; index++)
        if (taken[index]) begin
          pu_d       = pu_d | view_pu[index];
          pd_d       = pd_d | view_pd[index];
          seen_d     = seen_d | view_seen[index];
          above_d    = above_d | view_above[index];
          ask_d      = ask_d | view_ask[index];
          inside_d   = inside_d | view_ends[index];
          pu_under_d = pu_under_d | view_pu_under[index];
          pu_over_d  = pu_over_d | view_pu_over[index];
          pd_under_d = pd_under_d | view_pd_under[index];
          pd_over_d  = pd_over_d | view_pd_over[index];
          pu_near_d  = pu_near_d | view_pu_near[index];
          pd_near_d  = pd_near_d | view_pd_near[index];
        end
      if (settled) begin
        good_pu_d  = pu_q;
        good_pd_d  = pd_q;
        pu_under_d = 1'b0;
        pu_over_d  = 1'b0;
        pd_under_d = 1'b0;
        pd_over_d  = 1'b0;
        pu_near_d  = 1'b0;
        pd_near_d  = 1'b0;
      end

      // ROUND END
      if (read_error && !error_q && round_q) begin
        round_d = 1'b0;
        done_d  = 1'b1;
      end

      // FAST STOP
      if (!update_i && !in_flight && !round_d && !round_i)
        mode_d = Idle;

      // A round is done once its last reading and flip-tap check are out: the steps that its last
      // decisions call for, and a second step of a direction, which waits for an end tap, are left
      // to the update that runs on in ACTIVE. An override write ends no round, since the update is
      // stopped while override is set.
      issuing   = !read_error && (update_i || ((round_d || round_start) && chosen_urgent));
      round_out = (round_d || round_start) && !round_i && !ovr_we_i && !chosen_waiting;
    end

    // ROUND START
    if (round_i && !full_i && (mode_q == Idle || mode_q == Fast)) begin
      if (error_q)
        done_d = 1'b1;
      else begin
        round_d = 1'b1;
        seen_d  = '0;
        ask_d   = round_ask;
      end
    end

    // OVERRIDE
    if (ovr_we_i) begin
      pu_d       = ovr_pu_i;
      pd_d       = ovr_pd_i;
      good_pu_d  = ovr_pu_i;
      good_pd_d  = ovr_pd_i;
      pu_under_d = 1'b0;
      pu_over_d  = 1'b0;
      pd_under_d = 1'b0;
      pd_over_d  = 1'b0;
      pu_near_d  = 1'b0;
      pd_near_d  = 1'b0;
      seen_d     = '0;
      inside_d   = '0;
    end
  end

  // ISSUE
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
        kind_d = chosen_kind;
        tap_d  = chosen_tap;
        sel_d  = chosen_sel;
        chop_d = chosen_chop;
        en_d   = chosen_en;
        rpu_d  = chosen_rpu;
        rpd_d  = chosen_rpd;
        if (chosen_kind == KindEnd)
          end_chop_d = end_chop_q ^ (2'd1 << chosen_dir);
        if (!chosen_urgent) begin
          slot_d = (slot_q == LastSlot) ? 4'd0 : slot_q + 4'd1;
          if (slot_q == LastSlot)
            lap_d = lap_q + 2'd1;
          if (!present(slot_d, lap_d))
            slot_d = slot_d + 4'd1;
        end
      end
    end
  end

  // READINGS IN FLIGHT NEXT CLOCK
  // Outside the fast update nothing but search pairs is in flight. An override write moves the
  // codes from the registered ones, and the comparisons in flight with them, by its distance.
  logic [5:0] override_distance;

  assign override_distance = {pu_q < ovr_pu_i, pu_q > ovr_pu_i, pu_q + 4'd1 == ovr_pu_i || pu_q == ovr_pu_i + 4'd1,
                              pd_q < ovr_pd_i, pd_q > ovr_pd_i, pd_q + 4'd1 == ovr_pd_i || pd_q == ovr_pd_i + 4'd1};

  always_comb begin
    node0_d    = '0;
    vmid0_d    = '0;
    end0_d     = 1'b0;
    node1_d    = '0;
    end1_d     = 1'b0;
    got_node_d = '0;
    got_end_d  = 1'b0;
    for (int index = 0; index < Outcomes; index++)
      if (taken[index]) begin
        node1_d    = node1_d | after_step(index, node0_kept, distance);
        got_node_d = got_node_d | after_step(index, node1_kept, distance);
        end1_d     = end1_d | (end0_q && end_kept(index, sel_q == SelZqd, distance));
        got_end_d  = got_end_d | (end1_q && end_kept(index, sel1_q == SelZqd, distance));
      end
    vmid1_d    = vmid0_kept;
    got_vmid_d = vmid1_kept;
    if (issuing) begin
      if (chosen_kind == KindVmid)
        vmid0_d = 4'd1 << {chosen_chop, chosen_lower};
      else if (chosen_kind == KindEnd)
        end0_d = 1'b1;
      else
        node0_d = bit_at({chosen_dir, chosen_next, chosen_chop});
    end
    if (ovr_we_i) begin
      node0_d    = after_step(Restore, node0_d, override_distance);
      node1_d    = after_step(Restore, node0_kept, override_distance);
      got_node_d = after_step(Restore, node1_kept, override_distance);
      end0_d     = end0_d && end_kept(Restore, sel_d == SelZqd, override_distance);
      end1_d     = end0_q && end_kept(Restore, sel_q == SelZqd, override_distance);
      got_end_d  = end1_q && end_kept(Restore, sel1_q == SelZqd, override_distance);
    end
    if (!fast) begin
      node0_d    = '0;
      vmid0_d    = '0;
      end0_d     = 1'b0;
      node1_d    = '0;
      vmid1_d    = '0;
      end1_d     = 1'b0;
      got_node_d = '0;
      got_vmid_d = '0;
      got_end_d  = 1'b0;
    end
  end

  // FLIP TAPS NEAR
  // Outside the fast update the taps around each flip tap follow it a clock late, which keeps the
  // search's own adders out of their path; the fast update starts many clocks after a search.
  logic [5:0] flip0_near, flip1_near;

  assign flip0_near = fast ? flip0_next : flip0_q;
  assign flip1_near = fast ? flip1_next : flip1_q;

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q        <= Idle;
      tap_q         <= MidTap;
      sel_q         <= SelVmid;
      chop_q        <= 1'b0;
      en_q          <= 1'b0;
      rpu_q         <= ResetCode;
      rpd_q         <= ResetCode;
      kind_q        <= KindNone;
      tap1_q        <= '0;
      sel1_q        <= '0;
      chop1_q       <= 1'b0;
      kind1_q       <= KindNone;
      chop2_q       <= 1'b0;
      kind2_q       <= KindNone;
      node0_q       <= '0;
      node1_q       <= '0;
      vmid0_q       <= '0;
      vmid1_q       <= '0;
      end0_q        <= 1'b0;
      end1_q        <= 1'b0;
      got_node_q    <= '0;
      got_vmid_q    <= '0;
      got_end_q     <= 1'b0;
      got_dir_q     <= 1'b0;
      got_top_q     <= 1'b0;
      dec_q         <= 1'b0;
      beat_q        <= 2'd0;
      first_q       <= 1'b0;
      low0_q        <= '0;
      low1_q        <= '0;
      high0_q       <= '0;
      high1_q       <= '0;
      mid0_q        <= '0;
      mid1_q        <= '0;
      step_q        <= 3'd0;
      trial_q       <= 4'd0;
      found_pu_q    <= ResetCode;
      flip0_q       <= MidTap;
      flip1_q       <= MidTap;
      flip0_less2_q <= MidTap - 6'd2;
      flip0_less_q  <= MidTap - 6'd1;
      flip0_more_q  <= MidTap + 6'd1;
      flip0_more2_q <= MidTap + 6'd2;
      flip1_less2_q <= MidTap - 6'd2;
      flip1_less_q  <= MidTap - 6'd1;
      flip1_more_q  <= MidTap + 6'd1;
      flip1_more2_q <= MidTap + 6'd2;
      flip0_top_q    <= 1'b0;
      flip0_bottom_q <= 1'b0;
      flip1_top_q    <= 1'b0;
      flip1_bottom_q <= 1'b0;
      pu_q          <= ResetCode;
      pd_q          <= ResetCode;
      good_pu_q     <= ResetCode;
      good_pd_q     <= ResetCode;
      pu_under_q    <= 1'b0;
      pu_over_q     <= 1'b0;
      pd_under_q    <= 1'b0;
      pd_over_q     <= 1'b0;
      pu_near_q     <= 1'b0;
      pd_near_q     <= 1'b0;
      pu_top_q       <= 1'b0;
      pu_under_top_q <= 1'b0;
      pu_over_zero_q <= 1'b0;
      pu_zero_q      <= 1'b0;
      pd_top_q       <= 1'b0;
      pd_under_top_q <= 1'b0;
      pd_over_zero_q <= 1'b0;
      pd_zero_q      <= 1'b0;
      error_q       <= 1'b0;
      done_q        <= 1'b0;
      seen_q        <= '0;
      above_q       <= '0;
      inside_q      <= '0;
      beyond_q      <= '0;
      ask_q         <= '0;
      end_chop_q    <= '0;
      slot_q        <= 4'd0;
      lap_q         <= 2'd0;
      round_q       <= 1'b0;
      lean_q        <= 1'b0;
    end else begin
      mode_q        <= mode_d;
      tap_q         <= tap_d;
      sel_q         <= sel_d;
      chop_q        <= chop_d;
      en_q          <= en_d;
      rpu_q         <= rpu_d;
      rpd_q         <= rpd_d;
      kind_q        <= full_i ? KindNone : kind_d;
      tap1_q        <= tap_q;
      sel1_q        <= sel_q;
      chop1_q       <= chop_q;
      kind1_q       <= full_i ? KindNone : kind_q;
      chop2_q       <= chop1_q;
      kind2_q       <= full_i ? KindNone : kind1_q;
      node0_q       <= node0_d;
      node1_q       <= node1_d;
      vmid0_q       <= vmid0_d;
      vmid1_q       <= vmid1_d;
      end0_q        <= end0_d;
      end1_q        <= end1_d;
      got_node_q    <= got_node_d;
      got_vmid_q    <= got_vmid_d;
      got_end_q     <= got_end_d;
      got_dir_q     <= sel1_q == SelZqd;
      got_top_q     <= tap1_q == TopTap;
      dec_q         <= dec_i;
      beat_q        <= beat_d;
      first_q       <= first_d;
      low0_q        <= low0_d;
      low1_q        <= low1_d;
      high0_q       <= high0_d;
      high1_q       <= high1_d;
      mid0_q        <= middle(low0_d, high0_d);
      mid1_q        <= middle(low1_d, high1_d);
      step_q        <= step_d;
      trial_q       <= trial_d;
      found_pu_q    <= found_pu_d;
      flip0_q       <= flip0_d;
      flip1_q       <= flip1_d;
      flip0_less2_q <= flip0_near - 6'd2;
      flip0_less_q  <= flip0_near - 6'd1;
      flip0_more_q  <= flip0_near + 6'd1;
      flip0_more2_q <= flip0_near + 6'd2;
      flip1_less2_q <= flip1_near - 6'd2;
      flip1_less_q  <= flip1_near - 6'd1;
      flip1_more_q  <= flip1_near + 6'd1;
      flip1_more2_q <= flip1_near + 6'd2;
      flip0_top_q    <= flip0_near >= TopTap - 6'd1;
      flip0_bottom_q <= flip0_near == 6'd1;
      flip1_top_q    <= flip1_near >= TopTap - 6'd1;
      flip1_bottom_q <= flip1_near == 6'd1;
      pu_q          <= pu_d;
      pd_q          <= pd_d;
      good_pu_q     <= good_pu_d;
      good_pd_q     <= good_pd_d;
      pu_under_q    <= pu_under_d;
      pu_over_q     <= pu_over_d;
      pd_under_q    <= pd_under_d;
      pd_over_q     <= pd_over_d;
      pu_near_q     <= pu_near_d;
      pd_near_q     <= pd_near_d;
      pu_top_q       <= pu_d == TopCode;
      pu_under_top_q <= pu_d == TopCode - 4'd1;
      pu_over_zero_q <= pu_d == 4'd1;
      pu_zero_q      <= pu_d == 4'd0;
      pd_top_q       <= pd_d == TopCode;
      pd_under_top_q <= pd_d == TopCode - 4'd1;
      pd_over_zero_q <= pd_d == 4'd1;
      pd_zero_q      <= pd_d == 4'd0;
      error_q       <= error_d;
      done_q        <= done_d || round_out;
      seen_q        <= seen_d;
      above_q       <= above_d;
      inside_q      <= inside_d;
      beyond_q      <= beyond_d;
      ask_q         <= ask_d;
      end_chop_q    <= end_chop_d;
      slot_q        <= slot_d;
      lap_q         <= lap_d;
      round_q       <= round_d && !round_out;
      lean_q        <= lean_next;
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
