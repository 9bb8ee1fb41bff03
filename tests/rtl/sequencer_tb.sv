// Self-checking testbench for the sequencer with behavioural loops and controller.
`timescale 1ps/1ps

module sequencer_tb;

  localparam int Period       = 1000;
  localparam int ZqFullClocks = 40;
  localparam int RoundClocks  = 6;
  localparam int CheckTail    = 3;       // clocks a fast check runs on after update_i falls
  localparam int DutyClocks   = 90;
  localparam int TrainClocks  = 70;
  localparam int RateDelay    = 12;      // controller's clocks to follow rate_request
  localparam int RateTimeout  = 200;
  localparam int DutyTimeout  = 300;
  localparam int WakeTimeout  = 24;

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

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       hold = 1'b0;
  logic       rate_half = 1'b0;
  logic       idle = 1'b0;
  logic       zq_busy = 1'b0, zq_done = 1'b0;
  logic       duty_busy = 1'b0, duty_done = 1'b0;
  logic       train_busy = 1'b0, train_done_pulse = 1'b0;
  logic       zq_full, zq_update, zq_round, duty_start, train_start;
  logic [3:0] state;
  logic       timeout, train_done, rate_request;

  sequencer #(
    .ResetTimeout (500),
    .ZqTimeout    (500),
    .DutyTimeout  (DutyTimeout),
    .TrainTimeout (500),
    .RateTimeout  (RateTimeout),
    .WakeTimeout  (WakeTimeout)
  ) dut (
    .clk_i          (clk),
    .rst_ni         (rst_n),
    .start_i        (start),
    .hold_i         (hold),
    .rate_half_i    (rate_half),
    .idle_i         (idle),
    .zq_busy_i      (zq_busy),
    .zq_done_i      (zq_done),
    .duty_busy_i    (duty_busy),
    .duty_done_i    (duty_done),
    .train_busy_i   (train_busy),
    .train_done_i   (train_done_pulse),
    .zq_full_o      (zq_full),
    .zq_update_o    (zq_update),
    .zq_round_o     (zq_round),
    .duty_start_o   (duty_start),
    .train_start_o  (train_start),
    .state_o        (state),
    .timeout_o      (timeout),
    .train_done_o   (train_done),
    .rate_request_o (rate_request)
  );

  always #(Period / 2) clk = ~clk;

  int errors = 0;
  int checks = 0;

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      $display("ERROR %s (state %0d, %0t ps)", what, state, $time);
    end
  endtask

  // BEHAVIOURAL LOOPS
  // Each loop answers a start pulse with busy for a fixed count and a done pulse. A stuck loop
  // stays busy and never answers.
  bit zq_stuck = 1'b0, duty_stuck = 1'b0, controller_deaf = 1'b0;
  int zq_count = 0, duty_count = 0, train_count = 0, tail = 0;
  int full_runs = 0, rounds = 0, duty_runs = 0;
  int train_runs_full = 0, train_runs_half = 0;

  always @(posedge clk) begin
    zq_done <= 1'b0;
    if (zq_full || zq_round) begin
      if (zq_full)
        full_runs++;
      else
        rounds++;
      if (zq_busy && zq_count != 0)
        expect_true(1'b0, "zq_cal started while a search or round runs");
      zq_count <= zq_full ? ZqFullClocks : RoundClocks;
      zq_busy <= 1'b1;
    end else if (zq_count > 1) begin
      zq_count <= zq_count - 1;
    end else if (zq_count == 1) begin
      if (!zq_stuck) begin
        zq_count <= 0;
        zq_done <= 1'b1;
        zq_busy <= 1'b0;
      end
    end else if (zq_update) begin
      zq_busy <= 1'b1;
      tail <= CheckTail;
    end else if (tail > 1) begin
      tail <= tail - 1;
    end else begin
      tail <= 0;
      zq_busy <= 1'b0;
    end
  end

  always @(posedge clk) begin
    duty_done <= 1'b0;
    if (duty_start) begin
      duty_runs++;
      duty_count <= DutyClocks;
      duty_busy <= 1'b1;
    end else if (duty_count > 1) begin
      duty_count <= duty_count - 1;
    end else if (duty_count == 1 && !duty_stuck) begin
      duty_count <= 0;
      duty_done <= 1'b1;
      duty_busy <= 1'b0;
    end
  end

  logic train_rate = 1'b0;

  always @(posedge clk) begin
    train_done_pulse <= 1'b0;
    if (train_busy && rate_half != train_rate)
      expect_true(1'b0, "rate changed under read training");
    if (train_start) begin
      train_rate <= rate_half;
      if (rate_half)
        train_runs_half++;
      else
        train_runs_full++;
      train_count <= TrainClocks;
      train_busy <= 1'b1;
    end else if (train_count > 1) begin
      train_count <= train_count - 1;
    end else if (train_count == 1) begin
      train_count <= 0;
      train_done_pulse <= 1'b1;
      train_busy <= 1'b0;
    end
  end

  // CONTROLLER
  // During power-up it follows rate_request after RateDelay clocks, unless it is deaf.
  bit powering_up = 1'b1;
  int rate_timer = 0;

  always @(posedge clk)
    if (powering_up && !controller_deaf && rate_request != rate_half) begin
      if (rate_timer == RateDelay) begin
        rate_half <= rate_request;
        rate_timer <= 0;
      end else begin
        rate_timer <= rate_timer + 1;
      end
    end else begin
      rate_timer <= 0;
    end

  // STATE LOG
  // visited holds one hex digit per state entered, so a path reads as a string.
  string      visited = "";
  logic [3:0] last_state = 4'hF;

  always @(posedge clk)
    if (rst_n && state != last_state) begin
      visited = {visited, $sformatf("%h", state)};
      last_state = state;
    end

  task automatic expect_path(input string path, input string what);
    expect_true(visited == path, $sformatf("%s (visited %s)", what, visited));
  endtask

  task automatic wait_state(input logic [3:0] target, input int limit, input string what);
    int clocks = 0;
    while (state != target && clocks < limit) begin
      @(posedge clk);
      clocks++;
    end
    expect_true(state == target, what);
  endtask

  // Clocks from the edge that sees idle low (or the new rate) to the state ACTIVE.
  task automatic wake_and_count(output int clocks);
    clocks = 0;
    do begin
      @(posedge clk);
      #1 clocks++;
    end while (state != StateActive && clocks < 200);
  endtask

  // SCENARIOS
  int full_before, rounds_before, trains_before, clocks;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // POWER-UP
    wait_state(StateActive, 2000, "power-up reaches ACTIVE");
    expect_path("01234567", "power-up visits every training state in order");
    expect_true(full_runs == 1 && duty_runs == 1, "one full ZQ search and one duty run");
    expect_true(train_runs_full == 1 && train_runs_half == 1, "read training once at each rate");
    expect_true(train_done && !timeout, "train_done set, no time-out");
    expect_true(rate_half == 1'b0, "power-up ends at full rate");
    repeat (3) @(posedge clk);
    expect_true(zq_update, "fast update runs in ACTIVE");
    powering_up = 1'b0;

    // IDLE AND WAKE
    full_before = full_runs;
    trains_before = train_runs_full + train_runs_half;
    rounds_before = rounds;
    @(negedge clk) idle = 1'b1;
    wait_state(StateIdle, 4, "idle_i reaches IDLE");
    repeat (2) @(posedge clk);
    expect_true(!zq_update, "no fast update in IDLE");
    repeat (50) @(posedge clk);
    expect_true(rounds == rounds_before, "no ZQ round while idle");
    @(negedge clk) idle = 1'b0;
    wake_and_count(clocks);
    expect_true(state == StateActive, "wake returns to ACTIVE");
    expect_true(rounds == rounds_before + 1, "a wake runs exactly one fast round");
    expect_true(clocks <= CheckTail + RoundClocks + 6, $sformatf("wake takes %0d clocks", clocks));
    $display("wake_clocks = %0d", clocks);

    // RATE CHANGE IN ACTIVE
    for (int rate = 1; rate >= 0; rate--) begin
      rounds_before = rounds;
      repeat (20) @(posedge clk);
      @(negedge clk) rate_half = rate[0];
      wake_and_count(clocks);
      expect_true(rounds == rounds_before + 1, "a rate change runs exactly one fast round");
      expect_true(state == StateActive && !rate_request, "a rate change returns to ACTIVE");
    end

    // RATE CHANGE WHILE IDLE
    rounds_before = rounds;
    @(negedge clk) idle = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) rate_half = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) idle = 1'b0;
    wake_and_count(clocks);
    expect_true(rounds == rounds_before + 1, "a wake at a new rate runs one fast round");
    expect_true(full_runs == full_before, "wake and rate change start no full ZQ search");
    expect_true(train_runs_full + train_runs_half == trains_before, "wake and rate change start no training");
    expect_true(!timeout, "no time-out in normal operation");

    // OVERRIDE HOLDS THE ZQ CODES
    rounds_before = rounds;
    @(negedge clk) hold = 1'b1;
    repeat (2) @(posedge clk);
    #1 expect_true(!zq_update, "no fast update under override");
    @(negedge clk) idle = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) idle = 1'b0;
    wake_and_count(clocks);
    expect_true(state == StateActive && rounds == rounds_before, "a wake under override runs no round");
    @(negedge clk) hold = 1'b0;
    repeat (2) @(posedge clk);
    #1 expect_true(zq_update, "fast update again after override");

    // WAKE WITH A ZQ ROUND THAT NEVER ENDS
    @(negedge clk) idle = 1'b1;
    repeat (10) @(posedge clk);
    zq_stuck = 1'b1;
    @(negedge clk) idle = 1'b0;
    wake_and_count(clocks);
    expect_true(state == StateActive && timeout, "a stuck round times out into ACTIVE");
    expect_true(clocks <= WakeTimeout + 3, $sformatf("stuck wake takes %0d clocks", clocks));
    zq_stuck = 1'b0;

    // RERUN, STUCK DUTY LOOP, DEAF CONTROLLER
    @(negedge clk) rate_half = 1'b0;
    repeat (10) @(posedge clk);
    powering_up = 1'b1;
    controller_deaf = 1'b1;
    duty_stuck = 1'b1;
    full_before = full_runs;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    visited = "0";
    last_state = StateReset;
    expect_true(state == StateReset && !timeout && !train_done, "control.start clears the flags");
    wait_state(StateDuty, 1000, "rerun reaches DUTY");
    expect_true(full_runs == full_before + 1, "control.start reruns the full ZQ search");
    wait_state(StateTrainFull, DutyTimeout + 4, "a stuck duty loop times out into READ_TRAIN");
    expect_true(timeout, "duty time-out sets status.timeout");
    wait_state(StateRateHalf, 500, "training at full rate ends");
    wait_state(StateRateFull, RateTimeout + 4, "a deaf controller times out into the second RATE_CHANGE");
    wait_state(StateActive, 10, "rate already full, so ACTIVE follows");
    expect_path("0123467", "the half-rate training is skipped after the rate time-out");
    expect_true(train_runs_half == 1, "no half-rate training without half rate");
    duty_stuck = 1'b0;

    // RERUN FROM HALF RATE
    // RESET asks for full rate and waits for it before the full search.
    powering_up = 1'b0;
    @(negedge clk) rate_half = 1'b1;
    wake_and_count(clocks);
    powering_up = 1'b1;
    controller_deaf = 1'b0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    visited = "0";
    last_state = StateReset;
    expect_true(!rate_request && rate_half, "RESET asks for full rate");
    wait_state(StateActive, 2000, "rerun from half rate reaches ACTIVE");
    expect_path("01234567", "rerun from half rate visits every training state");
    expect_true(!timeout && train_done, "rerun from half rate needs no time-out");
    expect_true(train_runs_full == 3 && train_runs_half == 2, "each rate trained at its own rate");

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $display("%s", errors == 0 && checks >= 30 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
