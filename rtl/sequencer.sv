// Mode sequencer: power-up calibration and training, then active, idle and wake.
module sequencer #(
  parameter int unsigned ResetTimeout = 4096,     // word clocks, each power-up state
  parameter int unsigned ZqTimeout    = 4096,
  parameter int unsigned DutyTimeout  = 65536,
  parameter int unsigned TrainTimeout = 65536,
  parameter int unsigned RateTimeout  = 4096,
  parameter int unsigned WakeTimeout  = 24
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       start_i,                     // control.start, one clock
  input  logic       hold_i,                      // control.override: no fast update or round
  input  logic       rate_half_i,
  input  logic       idle_i,

  input  logic       zq_busy_i,
  input  logic       zq_done_i,
  input  logic       duty_busy_i,
  input  logic       duty_done_i,
  input  logic       train_busy_i,
  input  logic       train_done_i,

  output logic       zq_full_o,                   // one clock at entry to ZQ_FULL
  output logic       zq_update_o,
  output logic       zq_round_o,
  output logic       duty_start_o,
  output logic       train_start_o,

  output logic [3:0] state_o,
  output logic       timeout_o,
  output logic       train_done_o,
  output logic       rate_request_o
);

  // STATES
  localparam logic [3:0] StateReset     = 4'd0;
  localparam logic [3:0] StateZqFull    = 4'd1;
  localparam logic [3:0] StateDuty      = 4'd2;
  localparam logic [3:0] StateTrainFull = 4'd3;
  localparam logic [3:0] StateRateHalf  = 4'd4;
  localparam logic [3:0] StateTrainHalf = 4'd5;
  localparam logic [3:0] StateRateFull  = 4'd6;
  localparam logic [3:0] StateActive    = 4'd7;
  localparam logic [3:0] StateIdle      = 4'd8;
  localparam logic [3:0] StateWake      = 4'd9;

  localparam int TimerWidth = 18;                 // time-outs up to 262143 clocks

  logic [3:0]            state_q, state_d;
  logic [TimerWidth-1:0] timer_q;
  logic [TimerWidth-1:0] limit;
  logic                  expired;
  logic                  timeout_q, timeout_d;
  logic                  train_done_q, train_done_d;
  logic                  rate_q;                  // rate_half_i one clock ago
  logic                  round_pending_q, round_pending_d;
  logic                  round_q, round_d;
  logic                  loops_idle;
  logic                  entering;

  // TIME-OUT PER STATE
  // ACTIVE and IDLE have no time-out.
  always_comb begin
    case (state_q)
      StateReset:                     limit = TimerWidth'(ResetTimeout);
      StateZqFull:                    limit = TimerWidth'(ZqTimeout);
      StateDuty:                      limit = TimerWidth'(DutyTimeout);
      StateTrainFull, StateTrainHalf: limit = TimerWidth'(TrainTimeout);
      StateRateHalf, StateRateFull:   limit = TimerWidth'(RateTimeout);
      StateWake:                      limit = TimerWidth'(WakeTimeout);
      default:                        limit = '1;
    endcase
  end

  assign expired = timer_q >= limit && state_q != StateActive && state_q != StateIdle;

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni)
      timer_q <= '0;
    else if (state_d != state_q)
      timer_q <= '0;
    else if (timer_q != '1)
      timer_q <= timer_q + 1'b1;

  // NEXT STATE
  assign loops_idle = !zq_busy_i && !duty_busy_i && !train_busy_i;

  always_comb begin
    state_d         = state_q;
    timeout_d       = timeout_q;
    train_done_d    = train_done_q;
    round_pending_d = round_pending_q;
    round_d         = 1'b0;

    case (state_q)
      StateReset:
        if ((!rate_half_i && loops_idle) || expired)
          state_d = StateZqFull;

      StateZqFull:
        if (zq_done_i || expired)
          state_d = StateDuty;

      StateDuty:
        if (duty_done_i || expired)
          state_d = StateTrainFull;

      StateTrainFull:
        if (train_done_i || expired)
          state_d = StateRateHalf;

      // A controller that never reaches half rate leaves that rate's values untrained.
      StateRateHalf:
        if (rate_half_i)
          state_d = StateTrainHalf;
        else if (expired)
          state_d = StateRateFull;

      StateTrainHalf:
        if (train_done_i || expired)
          state_d = StateRateFull;

      StateRateFull:
        if (!rate_half_i || expired)
          state_d = StateActive;

      StateActive:
        if (idle_i)
          state_d = StateIdle;
        else if (rate_half_i != rate_q)
          state_d = StateWake;

      StateIdle:
        if (!idle_i)
          state_d = StateWake;

      // The round is held back until the fast update has finished its last check. Under override
      // the written codes stand, so no round is run.
      StateWake:
        if (expired) begin
          state_d         = StateActive;
          round_pending_d = 1'b0;
        end else if (hold_i) begin
          state_d         = StateActive;
          round_pending_d = 1'b0;
        end else if (round_pending_q) begin
          if (!zq_busy_i) begin
            round_d         = 1'b1;
            round_pending_d = 1'b0;
          end
        end else if (zq_done_i && !round_q) begin
          state_d = StateActive;
        end

      default:
        state_d = StateReset;
    endcase

    if (expired && state_d != state_q)
      timeout_d = 1'b1;

    if (state_q == StateRateFull && state_d == StateActive)
      train_done_d = 1'b1;

    if (state_d == StateWake && state_q != StateWake)
      round_pending_d = 1'b1;

    // RERUN
    if (start_i) begin
      state_d         = StateReset;
      timeout_d       = 1'b0;
      train_done_d    = 1'b0;
      round_pending_d = 1'b0;
      round_d         = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      state_q         <= StateReset;
      timeout_q       <= 1'b0;
      train_done_q    <= 1'b0;
      rate_q          <= 1'b0;
      round_pending_q <= 1'b0;
      round_q         <= 1'b0;
    end else begin
      state_q         <= state_d;
      timeout_q       <= timeout_d;
      train_done_q    <= train_done_d;
      rate_q          <= rate_half_i;
      round_pending_q <= round_pending_d;
      round_q         <= round_d;
    end

  // LOOP CONTROLS
  assign entering = state_d != state_q;

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      zq_full_o     <= 1'b0;
      duty_start_o  <= 1'b0;
      train_start_o <= 1'b0;
      zq_update_o   <= 1'b0;
    end else begin
      zq_full_o     <= entering && state_d == StateZqFull;
      duty_start_o  <= entering && state_d == StateDuty;
      train_start_o <= entering && (state_d == StateTrainFull || state_d == StateTrainHalf);
      zq_update_o   <= state_d == StateActive && !start_i && !hold_i;
    end

  assign zq_round_o = round_q;

  // STATUS
  assign state_o        = state_q;
  assign timeout_o      = timeout_q;
  assign train_done_o   = train_done_q;
  assign rate_request_o = state_q == StateRateHalf || state_q == StateTrainHalf;

endmodule
