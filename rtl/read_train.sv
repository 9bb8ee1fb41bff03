// Read training of one rate: gate and word alignment on fixed words, then the strobe delay on PRBS7.
module read_train #(
  parameter int PrbsWords     = 4,        // words a PRBS7 burst, the last one is not checked
  parameter int ReplyClocks   = 32,       // clocks from a request to its judgement
  parameter int GateLast      = 31,       // last gate position swept, in UI
  parameter int DelayStep     = 1,        // delay codes between PRBS7 bursts
  parameter int GateDelayStep = 16,       // delay step between gate sweeps that find nothing
  parameter int GateSweeps    = 8,        // gate sweeps before giving up
  parameter int GateRunMin    = 2         // shortest run of gate positions taken as the pass range
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       rate_half_i,
  input  logic       ovr_we_i,
  input  logic       ovr_half_i,
  input  logic [6:0] ovr_delay_i,
  input  logic [4:0] ovr_gate_i,
  input  logic [2:0] ovr_align_i,
  output logic       busy_o,
  output logic       done_o,
  output logic       error_o,
  output logic [6:0] delay_o,
  output logic [4:0] gate_o,
  output logic [2:0] align_o,
  output logic [6:0] delay_full_o,
  output logic [6:0] delay_half_o,
  output logic [4:0] gate_full_o,
  output logic [4:0] gate_half_o,
  output logic [2:0] align_full_o,
  output logic [2:0] align_half_o,
  output logic       train_rd_o,
  output logic       train_fixed_o,
  input  logic [7:0] word_i,
  input  logic       valid_i,
  output logic       burst_start_o
);

  localparam int FixedWords = 2;
  localparam logic [7:0] FirstWord  = 8'h2D;
  localparam logic [7:0] SecondWord = 8'hB1;
  localparam logic [6:0] LastCode   = 7'(127 - 127 % DelayStep);

  // BURST COUNT
  // The model runs this training at three corners, so bursts are kept few and short. A gate sweep
  // takes one fixed burst per position, one more for each alignment tried where two words came
  // back, and stops at the first position after the pass range that loses bits. The delay sweep
  // takes one PRBS7 burst per code and stops once the window that holds bit 0 is placed. Each
  // burst takes ReplyClocks + 4 clocks, so a training with a 38-code window clipped at code 0 and
  // the next window ending at code 99 takes about 30 gate and 100 delay bursts, 4600 clocks.
  // DelayStep 2 halves the delay bursts at one code of resolution. ReplyClocks must cover the read
  // latency, the latest gate and the FIFO, or a late word is counted in the next burst.

  // JUDGEMENT PIPELINE
  // From the checker's error count to a stored code the judgement takes about 1.5 word periods at
  // the slow corner, so it is spread over four clocks after the burst: Judge registers the burst's
  // result, Update the gate runs or the delay windows, Measure the window centres, and Decide acts
  // on them. Nothing reads the words in these clocks.
  typedef enum logic [2:0] {
    Idle,
    Request,
    Listen,
    Judge,
    Update,
    Measure,
    Decide
  } state_e;

  state_e      state_q, state_d;
  logic        gate_phase_q, gate_phase_d;   // sweeping the gate, else the delay
  logic        rate_q, rate_d;               // rate under training, 1 = half
  logic [7:0]  clock_q, clock_d;
  logic        busy_q, busy_d;
  logic        done_q, done_d;
  logic        error_q, error_d;

  // STORED VALUES
  logic [6:0] delay_full_q, delay_full_d, delay_half_q, delay_half_d;
  logic [4:0] gate_full_q, gate_full_d, gate_half_q, gate_half_d;
  logic [2:0] align_full_q, align_full_d, align_half_q, align_half_d;

  // VALUES UNDER TEST
  logic [6:0] test_delay_q, test_delay_d;
  logic [4:0] test_gate_q, test_gate_d;
  logic [2:0] test_align_q, test_align_d;

  // BURST RESULT
  logic [3:0] words_q, words_d;              // saturating
  logic [7:0] first_q, first_d;
  logic [7:0] second_q, second_d;
  logic       burst_pass_q, burst_pass_d;    // PRBS7 burst read whole
  logic       burst_match_q, burst_match_d;  // fixed words read whole
  logic       burst_enough_q, burst_enough_d;

  // GATE SWEEP
  logic [3:0] sweeps_q, sweeps_d;
  logic       seen_q, seen_d;                // some burst of this training gave a word
  logic [6:0] gate_code_q, gate_code_d;      // delay code of the sweep that found the gate
  logic       run_found_q, run_found_d;     // run that the last match belongs to
  logic [4:0] run_start_q, run_start_d;
  logic [4:0] run_end_q, run_end_d;
  logic [2:0] run_align_q, run_align_d;
  logic       kept_found_q, kept_found_d;   // last run of GateRunMin or more positions
  logic [4:0] kept_start_q, kept_start_d;
  logic [4:0] kept_end_q, kept_end_d;
  logic [2:0] kept_align_q, kept_align_d;

  // DELAY SWEEP
  // w0 is the window that holds the gate sweep's code, so it is the one where bit 0 is sampled,
  // and w1 is the next one up.
  logic       pass_prev_q, pass_prev_d;
  logic [6:0] open_start_q, open_start_d;
  logic       w0_found_q, w0_found_d, w0_top_q, w0_top_d;
  logic [6:0] w0_start_q, w0_start_d, w0_end_q, w0_end_d;
  logic       w1_found_q, w1_found_d, w1_top_q, w1_top_d;
  logic [6:0] w1_start_q, w1_start_d, w1_end_q, w1_end_d;
  logic [6:0] w0_centre_q, w0_centre_d;
  logic [7:0] w1_centre_q, w1_centre_d;
  logic [7:0] ui_codes_q, ui_codes_d;

  // CHECKER
  logic        listening;
  logic        check_en;
  logic        locked;
  logic [15:0] errors;

  assign listening = state_q == Request || state_q == Listen;
  assign check_en  = listening && valid_i && !gate_phase_q && words_q < 4'(PrbsWords - 1);

  prbs7 u_checker (
    .clk_i,
    .rst_ni,
    .gen_en_i      (1'b0),
    .gen_word_o    (),
    .check_en_i    (check_en),
    .chk_word_i    (word_i),
    .check_clear_i (burst_start_o),
    .locked_o      (locked),
    .errors_o      (errors)
  );

  // BURST JUDGEMENT
  logic       fixed_match, fixed_enough, prbs_pass;
  logic [3:0] request_words;

  assign request_words = gate_phase_q ? 4'(FixedWords) : 4'(PrbsWords);
  assign fixed_enough  = words_q >= 4'(FixedWords);
  assign fixed_match   = words_q == 4'(FixedWords) && first_q == FirstWord && second_q == SecondWord;
  assign prbs_pass     = words_q == 4'(PrbsWords) && locked && errors == '0;

  // GATE RUNS
  // A run is a stretch of gate positions that pass at one alignment. A gate opened on the undriven
  // line gains an edge and passes one alignment higher, so the pass range is the last run. Once an
  // edge is lost, a match needs unknown bits ahead of the burst to copy the lost ones, which can
  // happen by chance at one position for each alignment but not at two in a row, so a run must
  // hold GateRunMin positions.
  logic       try_next_align, lost, continues;
  logic       run_found_next;
  logic [4:0] run_start_next, run_end_next;
  logic [5:0] run_length;
  logic       kept_found_next;
  logic [4:0] kept_start_next, kept_end_next, kept_middle;
  logic [2:0] run_align_next, kept_align_next;
  logic       takes_run, sweep_done, kept_clipped;

  assign try_next_align  = !burst_match_q && burst_enough_q && test_align_q != 3'd7;
  assign lost            = !burst_match_q && !burst_enough_q && test_align_q == 3'd0;
  assign continues       = run_found_q && run_align_q == test_align_q
                           && {1'b0, run_end_q} + 6'd1 == {1'b0, test_gate_q};
  assign run_found_next  = run_found_q || burst_match_q;
  assign run_start_next  = burst_match_q && !continues ? test_gate_q : run_start_q;
  assign run_end_next    = burst_match_q ? test_gate_q : run_end_q;
  assign run_align_next  = burst_match_q ? test_align_q : run_align_q;
  assign run_length      = {1'b0, run_end_next} - {1'b0, run_start_next} + 6'd1;
  assign takes_run       = burst_match_q && run_length >= 6'(GateRunMin);
  assign kept_found_next = kept_found_q || takes_run;
  assign kept_start_next = takes_run ? run_start_next : kept_start_q;
  assign kept_end_next   = takes_run ? run_end_next : kept_end_q;
  assign kept_align_next = takes_run ? run_align_next : kept_align_q;

  // from Decide on, the kept run is in its registers
  assign kept_middle     = 5'(({1'b0, kept_start_q} + {1'b0, kept_end_q}) >> 1);
  assign sweep_done      = !try_next_align
                           && ((kept_found_q && lost) || test_gate_q == 5'(GateLast));
  assign kept_clipped    = kept_start_q == '0 || kept_end_q == 5'(GateLast);

  // DELAY WINDOWS
  logic       closing, close_top, holds_gate_code;
  logic [6:0] close_start, close_end;
  logic       last_code;

  assign last_code       = test_delay_q == LastCode;
  assign closing         = (pass_prev_q && !burst_pass_q) || (burst_pass_q && last_code);
  assign close_top       = burst_pass_q;
  assign close_start     = pass_prev_q ? open_start_q : test_delay_q;
  assign close_end       = burst_pass_q ? test_delay_q : test_delay_q - 7'(DelayStep);
  assign holds_gate_code = {1'b0, close_start} <= {1'b0, gate_code_q} + 8'(DelayStep - 1)
                           && {1'b0, gate_code_q} <= {1'b0, close_end} + 8'(DelayStep - 1);

  logic       w0_found_next, w0_top_next, w1_found_next, w1_top_next;
  logic [6:0] w0_start_next, w0_end_next, w1_start_next, w1_end_next;

  always_comb begin
    w0_found_next = w0_found_q;
    w0_top_next   = w0_top_q;
    w0_start_next = w0_start_q;
    w0_end_next   = w0_end_q;
    w1_found_next = w1_found_q;
    w1_top_next   = w1_top_q;
    w1_start_next = w1_start_q;
    w1_end_next   = w1_end_q;
    if (closing && !w0_found_q && holds_gate_code) begin
      w0_found_next = 1'b1;
      w0_top_next   = close_top;
      w0_start_next = close_start;
      w0_end_next   = close_end;
    end else if (closing && w0_found_q && !w1_found_q) begin
      w1_found_next = 1'b1;
      w1_top_next   = close_top;
      w1_start_next = close_start;
      w1_end_next   = close_end;
    end
  end

  // CODE PLACEMENT
  // Bit 0 follows a static preamble, so only w0 samples it. A whole w0 is used at its centre. When
  // w0 reaches code 0 its centre is found one UI below the centre of w1, with the UI in codes taken
  // between the upper edges of w0 and w1, which are both seen. The windows are in their registers
  // from Measure on, and the centres from Decide on.
  logic       w0_whole, w1_whole, delay_done, place_ok;
  logic [6:0] placed_code;

  assign w0_centre_d = 7'(({1'b0, w0_start_q} + {1'b0, w0_end_q}) >> 1);
  assign w1_centre_d = ({1'b0, w1_start_q} + {1'b0, w1_end_q}) >> 1;
  assign ui_codes_d  = {1'b0, w1_end_q} - {1'b0, w0_end_q};

  assign w0_whole    = w0_found_q && !w0_top_q && w0_start_q != '0;
  assign w1_whole    = w1_found_q && !w1_top_q;
  assign delay_done  = w0_whole || (w0_found_q && w0_top_q) || w1_found_q || last_code
                       || (!w0_found_q && !burst_pass_q && test_delay_q >= gate_code_q);
  assign place_ok    = w0_whole
                       || (w0_found_q && !w0_top_q && w1_whole && w1_centre_q >= ui_codes_q);
  assign placed_code = w0_whole ? w0_centre_q : 7'(w1_centre_q - ui_codes_q);

  // SEQUENCE
  always_comb begin
    state_d      = state_q;
    gate_phase_d = gate_phase_q;
    rate_d       = rate_q;
    clock_d      = clock_q + 8'd1;
    busy_d       = busy_q;
    done_d       = 1'b0;
    error_d      = error_q;

    delay_full_d = delay_full_q;
    delay_half_d = delay_half_q;
    gate_full_d  = gate_full_q;
    gate_half_d  = gate_half_q;
    align_full_d = align_full_q;
    align_half_d = align_half_q;

    test_delay_d = test_delay_q;
    test_gate_d  = test_gate_q;
    test_align_d = test_align_q;

    words_d  = words_q;
    first_d  = first_q;
    second_d = second_q;

    burst_pass_d   = burst_pass_q;
    burst_match_d  = burst_match_q;
    burst_enough_d = burst_enough_q;

    sweeps_d    = sweeps_q;
    seen_d      = seen_q;
    gate_code_d = gate_code_q;
    run_found_d = run_found_q;
    run_start_d = run_start_q;
    run_end_d   = run_end_q;
    run_align_d = run_align_q;
    kept_found_d = kept_found_q;
    kept_start_d = kept_start_q;
    kept_end_d   = kept_end_q;
    kept_align_d = kept_align_q;

    pass_prev_d  = pass_prev_q;
    open_start_d = open_start_q;
    w0_found_d   = w0_found_q;
    w0_top_d     = w0_top_q;
    w0_start_d   = w0_start_q;
    w0_end_d     = w0_end_q;
    w1_found_d   = w1_found_q;
    w1_top_d     = w1_top_q;
    w1_start_d   = w1_start_q;
    w1_end_d     = w1_end_q;

    // burst words
    if (listening && valid_i) begin
      if (words_q != 4'hF)
        words_d = words_q + 4'd1;
      if (words_q == 4'd0)
        first_d = word_i;
      if (words_q == 4'd1)
        second_d = word_i;
    end

    case (state_q)
      Idle: begin
        clock_d = '0;
        if (start_i) begin
          state_d      = Request;
          gate_phase_d = 1'b1;
          rate_d       = rate_half_i;
          busy_d       = 1'b1;
          error_d      = 1'b0;
          test_delay_d = rate_half_i ? delay_half_q : delay_full_q;
          test_gate_d  = '0;
          test_align_d = '0;
          words_d      = '0;
          sweeps_d     = '0;
          seen_d       = 1'b0;
          run_found_d  = 1'b0;
          kept_found_d = 1'b0;
        end
      end

      Request:
        if (clock_q == 8'(request_words - 4'd1))
          state_d = Listen;

      Listen:
        if (clock_q == 8'(ReplyClocks - 1))
          state_d = Judge;

      Judge: begin
        state_d        = Update;
        burst_pass_d   = prbs_pass;
        burst_match_d  = fixed_match;
        burst_enough_d = fixed_enough;
      end

      Update: begin
        state_d = Measure;
        if (gate_phase_q) begin
          seen_d       = seen_q || words_q != '0;
          run_found_d  = run_found_next;
          run_start_d  = run_start_next;
          run_end_d    = run_end_next;
          run_align_d  = run_align_next;
          kept_found_d = kept_found_next;
          kept_start_d = kept_start_next;
          kept_end_d   = kept_end_next;
          kept_align_d = kept_align_next;
        end else begin
          pass_prev_d  = burst_pass_q;
          open_start_d = burst_pass_q && !pass_prev_q ? test_delay_q : open_start_q;
          w0_found_d   = w0_found_next;
          w0_top_d     = w0_top_next;
          w0_start_d   = w0_start_next;
          w0_end_d     = w0_end_next;
          w1_found_d   = w1_found_next;
          w1_top_d     = w1_top_next;
          w1_start_d   = w1_start_next;
          w1_end_d     = w1_end_next;
        end
      end

      Measure:
        state_d = Decide;

      Decide: begin
        state_d = Request;
        clock_d = '0;
        words_d = '0;

        if (gate_phase_q) begin
          if (try_next_align)
            test_align_d = test_align_q + 3'd1;
          else if (!sweep_done) begin
            test_gate_d  = test_gate_q + 5'd1;
            test_align_d = '0;
          end else if (kept_found_q && !kept_clipped) begin
            // delay sweep
            gate_phase_d = 1'b0;
            gate_code_d  = test_delay_q;
            test_gate_d  = kept_middle;
            test_align_d = kept_align_q;
            test_delay_d = '0;
            pass_prev_d  = 1'b0;
            w0_found_d   = 1'b0;
            w1_found_d   = 1'b0;
          end else if (!kept_found_q && seen_q && sweeps_q != 4'(GateSweeps - 1)) begin
            // next gate sweep, another code
            sweeps_d     = sweeps_q + 4'd1;
            run_found_d  = 1'b0;
            test_delay_d = test_delay_q + 7'(GateDelayStep);
            test_gate_d  = '0;
            test_align_d = '0;
          end else begin
            state_d = Idle;
            busy_d  = 1'b0;
            done_d  = 1'b1;
            error_d = 1'b1;
          end
        end else if (!delay_done)
          test_delay_d = test_delay_q + 7'(DelayStep);
        else begin
          state_d = Idle;
          busy_d  = 1'b0;
          done_d  = 1'b1;
          error_d = !place_ok;
          if (place_ok && rate_q) begin
            delay_half_d = placed_code;
            gate_half_d  = test_gate_q;
            align_half_d = test_align_q;
          end else if (place_ok) begin
            delay_full_d = placed_code;
            gate_full_d  = test_gate_q;
            align_full_d = test_align_q;
          end
        end
      end

      default: state_d = Idle;
    endcase

    // override
    if (ovr_we_i && ovr_half_i) begin
      delay_half_d = ovr_delay_i;
      gate_half_d  = ovr_gate_i;
      align_half_d = ovr_align_i;
    end else if (ovr_we_i) begin
      delay_full_d = ovr_delay_i;
      gate_full_d  = ovr_gate_i;
      align_full_d = ovr_align_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      state_q      <= Idle;
      gate_phase_q <= 1'b1;
      rate_q       <= 1'b0;
      clock_q      <= '0;
      busy_q       <= 1'b0;
      done_q       <= 1'b0;
      error_q      <= 1'b0;
      delay_full_q <= '0;
      delay_half_q <= '0;
      gate_full_q  <= '0;
      gate_half_q  <= '0;
      align_full_q <= '0;
      align_half_q <= '0;
      test_delay_q <= '0;
      test_gate_q  <= '0;
      test_align_q <= '0;
      words_q      <= '0;
      first_q      <= '0;
      second_q     <= '0;
      burst_pass_q   <= 1'b0;
      burst_match_q  <= 1'b0;
      burst_enough_q <= 1'b0;
      sweeps_q     <= '0;
      seen_q       <= 1'b0;
      gate_code_q  <= '0;
      run_found_q  <= 1'b0;
      run_start_q  <= '0;
      run_end_q    <= '0;
      run_align_q  <= '0;
      kept_found_q <= 1'b0;
      kept_start_q <= '0;
      kept_end_q   <= '0;
      kept_align_q <= '0;
      pass_prev_q  <= 1'b0;
      open_start_q <= '0;
      w0_found_q   <= 1'b0;
      w0_top_q     <= 1'b0;
      w0_start_q   <= '0;
      w0_end_q     <= '0;
      w1_found_q   <= 1'b0;
      w1_top_q     <= 1'b0;
      w1_start_q   <= '0;
      w1_end_q     <= '0;
      w0_centre_q  <= '0;
      w1_centre_q  <= '0;
      ui_codes_q   <= '0;
    end else begin
      state_q      <= state_d;
      gate_phase_q <= gate_phase_d;
      rate_q       <= rate_d;
      clock_q      <= clock_d;
      busy_q       <= busy_d;
      done_q       <= done_d;
      error_q      <= error_d;
      delay_full_q <= delay_full_d;
      delay_half_q <= delay_half_d;
      gate_full_q  <= gate_full_d;
      gate_half_q  <= gate_half_d;
      align_full_q <= align_full_d;
      align_half_q <= align_half_d;
      test_delay_q <= test_delay_d;
      test_gate_q  <= test_gate_d;
      test_align_q <= test_align_d;
      words_q      <= words_d;
      first_q      <= first_d;
      second_q     <= second_d;
      burst_pass_q   <= burst_pass_d;
      burst_match_q  <= burst_match_d;
      burst_enough_q <= burst_enough_d;
      sweeps_q     <= sweeps_d;
      seen_q       <= seen_d;
      gate_code_q  <= gate_code_d;
      run_found_q  <= run_found_d;
      run_start_q  <= run_start_d;
      run_end_q    <= run_end_d;
      run_align_q  <= run_align_d;
      kept_found_q <= kept_found_d;
      kept_start_q <= kept_start_d;
      kept_end_q   <= kept_end_d;
      kept_align_q <= kept_align_d;
      pass_prev_q  <= pass_prev_d;
      open_start_q <= open_start_d;
      w0_found_q   <= w0_found_d;
      w0_top_q     <= w0_top_d;
      w0_start_q   <= w0_start_d;
      w0_end_q     <= w0_end_d;
      w1_found_q   <= w1_found_d;
      w1_top_q     <= w1_top_d;
      w1_start_q   <= w1_start_d;
      w1_end_q     <= w1_end_d;
      w0_centre_q  <= w0_centre_d;
      w1_centre_q  <= w1_centre_d;
      ui_codes_q   <= ui_codes_d;
    end

  // OUTPUTS
  // While training, the slice runs on the values under test of the rate being trained.
  assign busy_o        = busy_q;
  assign done_o        = done_q;
  assign error_o       = error_q;
  assign delay_o       = busy_q ? test_delay_q : rate_half_i ? delay_half_q : delay_full_q;
  assign gate_o        = busy_q ? test_gate_q : rate_half_i ? gate_half_q : gate_full_q;
  assign align_o       = busy_q ? test_align_q : rate_half_i ? align_half_q : align_full_q;
  assign delay_full_o  = delay_full_q;
  assign delay_half_o  = delay_half_q;
  assign gate_full_o   = gate_full_q;
  assign gate_half_o   = gate_half_q;
  assign align_full_o  = align_full_q;
  assign align_half_o  = align_half_q;
  assign train_rd_o    = state_q == Request;
  assign train_fixed_o = gate_phase_q;
  assign burst_start_o = state_q == Request && clock_q == '0;

endmodule
