// DQS duty loop: trims the tx_dcc phase codes from the duty detector's pattern averages.
module duty_loop #(
  parameter int SettleClocks = 192
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,                // pulse
  input  logic       ovr_we_i,
  input  logic [6:0] ovr_code1_i,
  input  logic [6:0] ovr_code2_i,
  input  logic [6:0] ovr_code3_i,
  output logic       busy_o,
  output logic       done_o,
  output logic       error_o,
  output logic [6:0] phase_code1_o,
  output logic [6:0] phase_code2_o,
  output logic [6:0] phase_code3_o,
  output logic [7:0] dqs_word_o,
  output logic       det_en_o,
  output logic [5:0] tap_o,
  output logic [1:0] sel_o,
  output logic       chop_o,
  input  logic       dec_i,
  input  logic [5:0] flip_tap0_i,
  input  logic [5:0] flip_tap1_i
);

  // PATTERNS
  // By pin window, window 0 in bit 0. Each pair is a four-window pulse (or 1010) and the same
  // pulse two windows on, and each reading rises with its step's code move.
  localparam logic [7:0] Clock      = 8'b0101_0101;   // 10101010
  localparam logic [7:0] Centre2    = 8'b0011_1100;   // 00111100, phi2 against phi0
  localparam logic [7:0] Centre2Mir = 8'b0000_1111;   // 11110000
  localparam logic [7:0] Sum13      = 8'b0101_0101;   // 10101010, phi1 and phi3 together
  localparam logic [7:0] Sum13Mir   = 8'b1010_1010;   // 01010101
  localparam logic [7:0] Diff31     = 8'b0111_1000;   // 00011110, phi3 against phi1
  localparam logic [7:0] Diff31Mir  = 8'b0001_1110;   // 01111000

  localparam int         SettleWidth = $clog2(2 * SettleClocks + 1);
  localparam logic [5:0] NoFlip      = 6'd33;
  localparam logic [1:0] SelAverage  = 2'd3;
  localparam logic signed [8:0] CodeLow  = -9'sd64;
  localparam logic signed [8:0] CodeHigh = 9'sd63;

  typedef enum logic [3:0] {
    Idle,
    Settle,
    Measure,
    Compare,
    Narrow,
    Edge,
    Close,
    StageEnd,
    Move
  } state_e;

  // STATE
  state_e                 state_q, state_d;
  logic [1:0]             stage_q, stage_d;        // 0 phase_code2, 1 codes 1 and 3 together, 2 apart
  logic                   upper_q, upper_d;        // searching the upper edge of the null band
  logic                   mirror_q, mirror_d;      // the mirror pattern is on the pad
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [1:0]             sample_q, sample_d;      // clocks since the tap went on vref
  logic                   dec_q;
  logic [5:0]             tap_low_q, tap_low_d;
  logic [5:0]             tap_high_q, tap_high_d;
  logic [5:0]             tap_q, tap_d;
  logic [5:0]             pattern_flip_q, pattern_flip_d;
  logic signed [8:0]      low_q, low_d;            // code search interval [low, high)
  logic signed [8:0]      high_q, high_d;
  logic signed [8:0]      bottom_q, bottom_d;      // code range of the stage
  logic signed [8:0]      top_q, top_d;
  logic signed [8:0]      lower_edge_q, lower_edge_d;   // lowest code reading zero or above
  logic signed [8:0]      upper_low_q, upper_low_d;     // bounds on the upper edge seen so far
  logic signed [8:0]      upper_high_q, upper_high_d;
  logic signed [8:0]      centre_q, centre_d;      // common code of phi1 and phi3 after stage 1
  logic [20:0]            code_q, code_d;          // phase codes {3, 2, 1}
  logic [20:0]            start_q, start_d;
  logic [20:0]            base_q, base_d;          // codes the stage's search is built on
  logic                   reads_up_q, reads_up_d;
  logic                   positive_q, positive_d;  // the pattern reads above its mirror
  logic signed [8:0]      value_q, value_d;        // code value of the reading
  logic signed [8:0]      result_q, result_d;      // code of the stage, the middle of its band
  logic                   no_flip_q, no_flip_d;
  logic                   chop_q, chop_d;
  logic                   error_q, error_d;
  logic                   done_q, done_d;
  logic [7:0]             word_q, word_d;

  // CHOP PHASE
  // Both patterns of a reading use one chop phase, so the offset cancels in their difference.
  // The phase whose flip tap on vmid lies nearer the middle of the bridge leaves the averages
  // the most taps on either side.
  logic [5:0] distance0, distance1;

  assign distance0 = (flip_tap0_i > 6'd16) ? flip_tap0_i - 6'd16 : 6'd16 - flip_tap0_i;
  assign distance1 = (flip_tap1_i > 6'd16) ? flip_tap1_i - 6'd16 : 6'd16 - flip_tap1_i;

  function automatic logic [5:0] middle(logic [5:0] low, logic [5:0] high);
    logic [5:0] found;
    found = 6'((7'(low) + 7'(high)) >> 1);
    return (found > 6'd32) ? 6'd32 : found;
  endfunction

  function automatic logic signed [8:0] halfway(logic signed [8:0] low, logic signed [8:0] high);
    return (low + high) >>> 1;
  endfunction

  function automatic logic [7:0] pattern(logic [1:0] stage, logic mirror);
    case (stage)
      2'd0:    return mirror ? Centre2Mir : Centre2;
      2'd1:    return mirror ? Sum13Mir : Sum13;
      default: return mirror ? Diff31Mir : Diff31;
    endcase
  endfunction

  // ser8to4 sends word bit i in window i + 2, so a pattern leaves as its word rotated two bits.
  // Sent unrotated, every four-window pulse would land on its mirror and its reading would change
  // sign. 1010 is the same either way.
  function automatic logic [7:0] word_of(logic [7:0] windows);
    return 8'(windows >> 2) | 8'(windows << 6);
  endfunction

  // Codes {3, 2, 1} at a value of the stage's search. Stage 1 puts codes 1 and 3 on one value,
  // and stage 2 moves them apart from it.
  function automatic logic [20:0] codes_at(logic [1:0] stage, logic signed [8:0] value,
                                           logic [20:0] codes, logic signed [8:0] centre);
    logic [20:0] found;
    found = codes;
    case (stage)
      2'd0:    found = {7'(codes >> 14), 7'(value), 7'(codes)};
      2'd1:    found = {7'(value), 7'(codes >> 7), 7'(value)};
      default: found = {7'(centre + value), 7'(codes >> 7), 7'(centre - value)};
    endcase
    return found;
  endfunction

  function automatic logic signed [8:0] larger(logic signed [8:0] first, logic signed [8:0] second);
    return (first > second) ? first : second;
  endfunction

  function automatic logic signed [8:0] smaller(logic signed [8:0] first, logic signed [8:0] second);
    return (first < second) ? first : second;
  endfunction

  // NEXT STATE
  logic [5:0]             new_tap_low, new_tap_high;
  logic signed [6:0]      difference;
  logic signed [8:0]      stage_bottom, stage_top;
  logic [20:0]            stage_codes;

  always_comb begin
    state_d        = state_q;
    stage_d        = stage_q;
    upper_d        = upper_q;
    mirror_d       = mirror_q;
    settle_d       = settle_q;
    sample_d       = sample_q;
    tap_low_d      = tap_low_q;
    tap_high_d     = tap_high_q;
    tap_d          = tap_q;
    pattern_flip_d = pattern_flip_q;
    low_d          = low_q;
    high_d         = high_q;
    bottom_d       = bottom_q;
    top_d          = top_q;
    lower_edge_d   = lower_edge_q;
    upper_low_d    = upper_low_q;
    upper_high_d   = upper_high_q;
    centre_d       = centre_q;
    code_d         = code_q;
    start_d        = start_q;
    base_d         = base_q;
    reads_up_d     = reads_up_q;
    positive_d     = positive_q;
    value_d        = value_q;
    result_d       = result_q;
    no_flip_d      = no_flip_q;
    chop_d         = chop_q;
    error_d        = error_q;
    done_d         = 1'b0;
    new_tap_low    = tap_low_q;
    new_tap_high   = tap_high_q;
    difference     = '0;
    stage_bottom   = CodeLow;
    stage_top      = CodeHigh;
    stage_codes    = base_q;

    case (state_q)
      Idle: begin
        if (start_i) begin
          // START
          // The detector starts discharged, so the first pattern settles twice as long.
          state_d      = Settle;
          stage_d      = 2'd0;
          upper_d      = 1'b0;
          mirror_d     = 1'b0;
          settle_d     = SettleWidth'(2 * SettleClocks - 1);
          start_d      = code_q;
          base_d       = code_q;
          error_d      = 1'b0;
          chop_d       = (distance1 < distance0);
          bottom_d     = CodeLow;
          top_d        = CodeHigh;
          low_d        = CodeLow;
          high_d       = CodeHigh + 9'sd1;
          upper_low_d  = CodeLow;
          upper_high_d = CodeHigh + 9'sd1;
          code_d       = codes_at(2'd0, halfway(CodeLow, CodeHigh + 9'sd1), code_q, centre_q);
        end
      end

      Settle: begin
        if (settle_q != '0)
          settle_d = settle_q - 1'b1;
        else begin
          // the first tap goes on vref as the search starts
          state_d    = Measure;
          sample_d   = 2'd0;
          tap_low_d  = 6'd0;
          tap_high_d = NoFlip;
          tap_d      = middle(6'd0, NoFlip);
        end
      end

      Measure: begin
        // FLIP TAP OF THE AVERAGE
        // The lowest tap at which the average reads below vref, 33 for none. A tap set on one
        // edge is decided on the next, stored in dec_q on the one after and used on the third.
        if (sample_q != 2'd2)
          sample_d = sample_q + 2'd1;
        else begin
          sample_d = 2'd0;
          if (dec_q)
            new_tap_low = tap_q + 6'd1;
          else
            new_tap_high = tap_q;
          tap_low_d  = new_tap_low;
          tap_high_d = new_tap_high;
          tap_d      = middle(new_tap_low, new_tap_high);

          if (new_tap_low == new_tap_high && !mirror_q) begin
            pattern_flip_d = new_tap_low;
            mirror_d       = 1'b1;
            state_d        = Settle;
            settle_d       = SettleWidth'(SettleClocks - 1);
          end else if (new_tap_low == new_tap_high)
            state_d = Compare;
        end
      end

      // READING
      // The pattern against its mirror in whole taps. The code search finds the lower and then
      // the upper edge of the band that reads zero, and the code is placed in its middle, the
      // nearer side of the flip to within the bridge's resolution. The reading takes one step a
      // clock, because the whole chain does not fit in a word clock at the slow corner and the
      // loop has time to spare.
      Compare: begin
        difference = 7'($signed({1'b0, pattern_flip_q}) - $signed({1'b0, tap_low_q}));
        positive_d = difference > 7'sd0;
        reads_up_d = upper_q ? (difference > 7'sd0) : (difference >= 7'sd0);
        value_d    = halfway(low_q, high_q);
        state_d    = Narrow;
      end

      Narrow: begin
        if (reads_up_q)
          high_d = value_q;
        else
          low_d = value_q + 9'sd1;
        if (!upper_q) begin
          if (positive_q)
            upper_high_d = smaller(upper_high_q, value_q);
          else
            upper_low_d = larger(upper_low_q, value_q + 9'sd1);
        end
        state_d = Edge;
      end

      // The lower edge's search has already bounded the upper edge. A reading that is not
      // monotonic in the code could cross the bounds, so the interval is clipped.
      Edge: begin
        no_flip_d = 1'b0;
        if (low_q == high_q && !upper_q) begin
          lower_edge_d = low_q;
          upper_d      = 1'b1;
          low_d        = smaller(larger(low_q, upper_low_q), upper_high_q);
          high_d       = upper_high_q;
          no_flip_d    = (low_q == top_q + 9'sd1);
        end
        state_d = Close;
      end

      Close: begin
        result_d = (lower_edge_q + low_q - 9'sd1) >>> 1;
        if (no_flip_q)
          state_d = StageEnd;
        else if (low_q == high_q) begin
          no_flip_d = (low_q == bottom_q) || (lower_edge_q == bottom_q && low_q == top_q + 9'sd1);
          state_d   = StageEnd;
        end else
          state_d = Move;
      end

      StageEnd: begin
        if (no_flip_q) begin
          // END CODE WITH NO FLIP
          code_d  = start_q;
          error_d = 1'b1;
          done_d  = 1'b1;
          state_d = Idle;
        end else begin
          // STAGE END
          stage_codes = codes_at(stage_q, result_q, base_q, centre_q);
          stage_d     = stage_q + 2'd1;
          upper_d     = 1'b0;
          // codes 1 and 3 must both stay in range as they move apart
          if (stage_q == 2'd1) begin
            centre_d     = result_q;
            stage_bottom = larger(result_q - 9'sd63, -9'sd64 - result_q);
            stage_top    = smaller(result_q + 9'sd64, 9'sd63 - result_q);
          end
          bottom_d     = stage_bottom;
          top_d        = stage_top;
          low_d        = stage_bottom;
          high_d       = stage_top + 9'sd1;
          upper_low_d  = stage_bottom;
          upper_high_d = stage_top + 9'sd1;
          base_d       = stage_codes;
          if (stage_q == 2'd2) begin
            code_d  = stage_codes;
            stage_d = 2'd0;
            state_d = Idle;
            done_d  = 1'b1;
          end else
            state_d = Move;
        end
      end

      // The next code and the pattern go out together, and the detector settles on both.
      Move: begin
        code_d   = codes_at(stage_q, halfway(low_q, high_q), base_q, centre_q);
        mirror_d = 1'b0;
        state_d  = Settle;
        settle_d = SettleWidth'(SettleClocks - 1);
      end

      default: state_d = Idle;
    endcase

    // The pad keeps its pattern while the reading is worked out.
    if (state_d == Idle)
      word_d = word_of(Clock);
    else if (state_d == Settle)
      word_d = word_of(pattern(stage_d, mirror_d));
    else
      word_d = word_q;

    // OVERRIDE
    if (ovr_we_i) begin
      code_d  = {ovr_code3_i, ovr_code2_i, ovr_code1_i};
      start_d = {ovr_code3_i, ovr_code2_i, ovr_code1_i};
      base_d  = {ovr_code3_i, ovr_code2_i, ovr_code1_i};
    end
  end

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= Idle;
      stage_q        <= 2'd0;
      upper_q        <= 1'b0;
      mirror_q       <= 1'b0;
      settle_q       <= '0;
      sample_q       <= 2'd0;
      dec_q          <= 1'b0;
      tap_low_q      <= 6'd0;
      tap_high_q     <= NoFlip;
      tap_q          <= 6'd16;
      pattern_flip_q <= 6'd0;
      low_q          <= CodeLow;
      high_q         <= CodeHigh;
      bottom_q       <= CodeLow;
      top_q          <= CodeHigh;
      lower_edge_q   <= CodeLow;
      upper_low_q    <= CodeLow;
      upper_high_q   <= CodeHigh;
      centre_q       <= '0;
      code_q         <= '0;
      start_q        <= '0;
      base_q         <= '0;
      reads_up_q     <= 1'b0;
      positive_q     <= 1'b0;
      value_q        <= '0;
      result_q       <= '0;
      no_flip_q      <= 1'b0;
      chop_q         <= 1'b0;
      error_q        <= 1'b0;
      done_q         <= 1'b0;
      word_q         <= word_of(Clock);
    end else begin
      state_q        <= state_d;
      stage_q        <= stage_d;
      upper_q        <= upper_d;
      mirror_q       <= mirror_d;
      settle_q       <= settle_d;
      sample_q       <= sample_d;
      dec_q          <= dec_i;
      tap_low_q      <= tap_low_d;
      tap_high_q     <= tap_high_d;
      tap_q          <= tap_d;
      pattern_flip_q <= pattern_flip_d;
      low_q          <= low_d;
      high_q         <= high_d;
      bottom_q       <= bottom_d;
      top_q          <= top_d;
      lower_edge_q   <= lower_edge_d;
      upper_low_q    <= upper_low_d;
      upper_high_q   <= upper_high_d;
      centre_q       <= centre_d;
      code_q         <= code_d;
      start_q        <= start_d;
      base_q         <= base_d;
      reads_up_q     <= reads_up_d;
      positive_q     <= positive_d;
      value_q        <= value_d;
      result_q       <= result_d;
      no_flip_q      <= no_flip_d;
      chop_q         <= chop_d;
      error_q        <= error_d;
      done_q         <= done_d;
      word_q         <= word_d;
    end
  end

  // OUTPUTS
  logic busy;

  assign busy          = (state_q != Idle);
  assign busy_o        = busy;
  assign done_o        = done_q;
  assign error_o       = error_q;
  assign phase_code1_o = code_q[6:0];
  assign phase_code2_o = code_q[13:7];
  assign phase_code3_o = code_q[20:14];
  assign dqs_word_o    = word_q;
  assign det_en_o      = busy;
  assign tap_o         = tap_q;
  assign sel_o         = SelAverage;
  assign chop_o        = chop_q;

endmodule
