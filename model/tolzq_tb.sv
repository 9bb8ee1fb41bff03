// Testbench of the logic closed around the slice model, with a controller; +scenario picks the run.
`timescale 1ps/1fs

module tolzq_tb;

  // SEQUENCER STATES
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

  // REGISTER MAP
  localparam logic [3:0] AddrZqCodes    = 4'h0;    // {pd_code, pu_code}
  localparam logic [3:0] AddrPhase1     = 4'h1;
  localparam logic [3:0] AddrPhase2     = 4'h2;
  localparam logic [3:0] AddrPhase3     = 4'h3;
  localparam logic [3:0] AddrDelayFull  = 4'h4;
  localparam logic [3:0] AddrGateFull   = 4'h5;    // {align, gate}
  localparam logic [3:0] AddrDelayHalf  = 4'h6;
  localparam logic [3:0] AddrGateHalf   = 4'h7;
  localparam logic [3:0] AddrErrors     = 4'hD;    // {read_error, duty_error, zq_error}
  localparam logic [3:0] AddrControl    = 4'hE;    // {override, start}
  localparam int         ZqErrorBit     = 0;
  localparam int         DutyErrorBit   = 1;
  localparam int         ReadErrorBit   = 2;

  // The trained codes sit at addresses 0 to 7
  localparam int Codes = 8;

  // SETTINGS
  string       scenario;
  string       case_name;
  int unsigned max_clocks;
  real         vdd_v        = 0.70;
  real         vdd_step_v   = 0.665;
  real         offset_mv    = 0.0;
  real         skew1_ps     = 0.0;            // phase skews against phi0
  real         skew2_ps     = 0.0;
  real         skew3_ps     = 0.0;
  int          settled_pu   = -1;
  int          settled_pd   = -1;
  int          trace_fd     = 0;
  string       trace_path;

  // SLICE CONTROLS
  logic        clk          = 1'b0;
  logic        rst_n        = 1'b0;
  logic [7:0]  wr_word      = '0;
  logic        wr_valid     = 1'b0;
  logic        rd_en        = 1'b0;
  logic [3:0]  reg_addr     = '0;
  logic [7:0]  reg_wdata    = '0;
  logic        reg_we       = 1'b0;
  logic        rate_half    = 1'b0;
  logic        idle         = 1'b0;
  real         vdd          = 0.70;
  int          zq_fault     = 0;
  logic        stuck        = 1'b0;
  logic        silent       = 1'b0;
  logic        listen       = 1'b0;            // DRAM samples the written words

  // LOGIC OUTPUTS
  logic [7:0]  rd_word, reg_rdata, status, tx_word, tx_dqs_word;
  logic        rd_valid, tx_en, deemph;
  logic [8:0]  legs_pu, legs_pd;
  logic [3:0]  pu_code, pd_code, rep_pu_code, rep_pd_code;
  logic [6:0]  phase_code1, phase_code2, phase_code3, rd_delay;
  logic        rep_en, cmp_chop, cmp_dec, det_en, rd_gate;
  logic [5:0]  bridge_tap;
  logic [1:0]  cmp_sel;
  logic [2:0]  rd_gate_ui;
  logic        clk_rd;
  logic [3:0]  rd_nibble;
  logic        train_rd, train_fixed;

  // DRAM SIDE OF THE MODEL
  logic        dram_rd, dram_fixed;
  logic [7:0]  dram_rx_word, dram_tx_word;
  logic        dram_rx_valid, dram_tx_valid;

  wire [3:0] state = status[7:4];

  // CLOCK
  // clk_word runs at 1 GHz, 500 MHz at half rate; the controller switches it with rate_half.
  always #(rate_half ? 1000 : 500) clk = ~clk;

  // DESIGN AND MODEL
  tolzq_logic u_logic (
    .clk_i           (clk),
    .rst_ni          (rst_n),
    .wr_word_i       (wr_word),
    .wr_valid_i      (wr_valid),
    .rd_en_i         (rd_en),
    .rd_word_o       (rd_word),
    .rd_valid_o      (rd_valid),
    .reg_addr_i      (reg_addr),
    .reg_wdata_i     (reg_wdata),
    .reg_we_i        (reg_we),
    .reg_rdata_o     (reg_rdata),
    .rate_half_i     (rate_half),
    .idle_i          (idle),
    .status_o        (status),
    .tx_word_o       (tx_word),
    .tx_dqs_word_o   (tx_dqs_word),
    .tx_en_o         (tx_en),
    .deemph_o        (deemph),
    .legs_pu_o       (legs_pu),
    .legs_pd_o       (legs_pd),
    .pu_code_o       (pu_code),
    .pd_code_o       (pd_code),
    .phase_code1_o   (phase_code1),
    .phase_code2_o   (phase_code2),
    .phase_code3_o   (phase_code3),
    .rep_en_o        (rep_en),
    .rep_pu_code_o   (rep_pu_code),
    .rep_pd_code_o   (rep_pd_code),
    .bridge_tap_o    (bridge_tap),
    .cmp_sel_o       (cmp_sel),
    .cmp_chop_o      (cmp_chop),
    .cmp_dec_i       (cmp_dec),
    .det_en_o        (det_en),
    .rd_delay_o      (rd_delay),
    .rd_gate_o       (rd_gate),
    .rd_gate_ui_o    (rd_gate_ui),
    .clk_rd_i        (clk_rd),
    .rd_nibble_i     (rd_nibble),
    .train_rd_o      (train_rd),
    .train_fixed_o   (train_fixed)
  );

  // A training read is a read of the DRAM's training pattern, requested on the same clock as
  // rd_en would be, so a gate trained on it serves the controller's reads too.
  assign dram_rd    = rd_en || train_rd;
  assign dram_fixed = train_rd && train_fixed;

  tolzq_model u_model (
    .clk_i           (clk),
    .rate_half_i     (rate_half),
    .vdd_i           (vdd),
    .offset_mv_i     (offset_mv),
    .zq_fault_i      (zq_fault),
    .skew1_ps_i      (skew1_ps),
    .skew2_ps_i      (skew2_ps),
    .skew3_ps_i      (skew3_ps),
    .stuck_i         (stuck),
    .silent_i        (silent),
    .listen_i        (listen),
    .tx_word_i       (tx_word),
    .tx_dqs_word_i   (tx_dqs_word),
    .tx_en_i         (tx_en),
    .deemph_i        (deemph),
    .legs_pu_i       (legs_pu),
    .legs_pd_i       (legs_pd),
    .pu_code_i       (pu_code),
    .pd_code_i       (pd_code),
    .phase_code1_i   (phase_code1),
    .phase_code2_i   (phase_code2),
    .phase_code3_i   (phase_code3),
    .rep_en_i        (rep_en),
    .rep_pu_code_i   (rep_pu_code),
    .rep_pd_code_i   (rep_pd_code),
    .bridge_tap_i    (bridge_tap),
    .cmp_sel_i       (cmp_sel),
    .cmp_chop_i      (cmp_chop),
    .cmp_dec_o       (cmp_dec),
    .cmp_check_i     (rst_n),
    .det_en_i        (det_en),
    .rd_delay_i      (rd_delay),
    .rd_gate_i       (rd_gate),
    .rd_gate_ui_i    (rd_gate_ui),
    .clk_rd_o        (clk_rd),
    .rd_nibble_o     (rd_nibble),
    .dram_rd_i       (dram_rd),
    .dram_fixed_i    (dram_fixed),
    .dram_rx_word_o  (dram_rx_word),
    .dram_rx_valid_o (dram_rx_valid),
    .dram_tx_word_o  (dram_tx_word),
    .dram_tx_valid_o (dram_tx_valid)
  );

  // CHECK BOOKKEEPING
  int unsigned clocks = 0;
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s: %s (clock %0d)", case_name, what, clocks);
    end
  endtask

  // CLOCK COUNT, STATE LOG AND UNKNOWN OUTPUTS
  int unsigned state_clocks [16];
  int          full_calibrations_after = 0;     // ZQ_FULL entered after the first ACTIVE
  int          read_trainings_after    = 0;
  int          unknown_clocks          = 0;
  bit          seen_active             = 1'b0;
  bit          powering_up             = 1'b0;
  bit          follow_rate             = 1'b1;
  logic [3:0]  last_state              = StateReset;

  wire [129:0] outputs = {rd_word, rd_valid, reg_rdata, status, tx_word, tx_dqs_word, tx_en, deemph,
                          legs_pu, legs_pd, pu_code, pd_code, phase_code1, phase_code2, phase_code3,
                          rep_en, rep_pu_code, rep_pd_code, bridge_tap, cmp_sel, cmp_chop, det_en,
                          rd_delay, rd_gate, rd_gate_ui, train_rd, train_fixed};

  always @(posedge clk) begin
    clocks++;
    if (clocks > max_clocks)
      $fatal(1, "%s did not finish within %0d word clocks", scenario, max_clocks);
    record_words();
    if (rst_n && $isunknown(outputs)) begin
      unknown_clocks++;
      if (unknown_clocks <= 3)
        $display("unknown logic output at clock %0d: %b", clocks, outputs);
    end
    if (powering_up && !$isunknown(state))
      state_clocks[state]++;
    if (seen_active && state != last_state && state == StateZqFull)
      full_calibrations_after++;
    if (seen_active && state != last_state && (state == StateTrainFull || state == StateTrainHalf))
      read_trainings_after++;
    if (state == StateActive)
      seen_active = 1'b1;
    last_state = state;
  end

  // The controller takes the rate that status asks for until power-up training ends
  always @(posedge clk)
    if (follow_rate && rst_n && !$isunknown(status[0]))
      rate_half <= status[0];

  // TRACE OF THE CODES
  always @(posedge clk)
    if (trace_fd != 0 && rst_n && scenario != "zq_sequence")
      $fdisplay(trace_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", clocks, state,
                rate_half, pu_code, pd_code, $signed(phase_code1), $signed(phase_code2), $signed(phase_code3),
                rd_delay, rep_pu_code, rep_pd_code, bridge_tap, idle);

  // COMPARATOR TRACE
  // The levels on the comparator's pins at each deciding edge, the decision as the logic takes it
  // at the next falling edge and the model's margin behind it in uV. The pins change only on
  // falling edges, so they are read at the rising edge before any of them moves.
  bit          comparator_tracing = 1'b0;
  int unsigned comparator_lines   = 0;

  always @(posedge clk)
    if (comparator_tracing) begin
      logic [5:0] tap;
      logic [1:0] sel;
      logic       chop, enable;
      logic [3:0] up, down;
      tap    = bridge_tap;
      sel    = cmp_sel;
      chop   = cmp_chop;
      enable = rep_en;
      up     = rep_pu_code;
      down   = rep_pd_code;
      @(negedge clk);
      #1 if (trace_fd != 0)
        $fdisplay(trace_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", comparator_lines, tap, sel, chop, enable, up, down,
                  u_logic.cmp_dec, $rtoi($floor(u_model.u_zq.margin_mv_q * 1e3 + 0.5)));
      comparator_lines++;
    end

  // REGISTER PORT
  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  logic [7:0] saved [Codes];

  // Icarus 13 writes a task's output to an array element with a loop index wrongly inside an
  // automatic task, so each value goes through a plain variable.
  task automatic save_codes;
    logic [7:0] value;
    for (int i = 0; i < Codes; i++) begin
      read_register(i[3:0], value);
      saved[i] = value;
    end
  endtask

  // Trained code registers found changed, over every comparison of a run
  int code_changes = 0;

  task automatic compare_codes(input string after);
    logic [7:0] now;
    for (int i = 0; i < Codes; i++) begin
      read_register(i[3:0], now);
      if (now !== saved[i]) begin
        code_changes++;
        $display("code register %0h changed from %h to %h after %s", i, saved[i], now, after);
      end
    end
  endtask

  logic [7:0] errors_register;

  task automatic read_errors;
    read_register(AddrErrors, errors_register);
  endtask

  // WAITING
  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_state(input logic [3:0] target);
    while (state !== target) @(posedge clk);
  endtask

  // POWER-UP
  int unsigned power_up_clocks;

  task automatic power_up;
    power_up_to(StateActive);
  endtask

  // The run stops at the first clock of the target state
  task automatic power_up_to(input logic [3:0] target);
    int unsigned start;
    rst_n       = 1'b0;
    follow_rate = 1'b1;
    idle        = 1'b0;
    rd_en       = 1'b0;
    wr_valid    = 1'b0;
    rate_half   = 1'b0;
    seen_active = 1'b0;
    foreach (state_clocks[i]) state_clocks[i] = 0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    powering_up = 1'b1;
    start = clocks;
    @(posedge clk);
    wait_state(target);
    powering_up     = 1'b0;
    follow_rate     = 1'b0;
    power_up_clocks = clocks - start;
  endtask

  // RATE CHANGE AND IDLE
  task automatic change_rate(input logic half);
    @(posedge clk);
    rate_half <= half;
    @(posedge clk);
    @(posedge clk);
    wait_state(StateActive);
  endtask

  task automatic go_idle(input int count);
    @(posedge clk);
    idle <= 1'b1;
    wait_state(StateIdle);
    wait_clocks(count);
  endtask

  // READ AND WRITE TRAFFIC
  // Each normal read word the DRAM sends is queued; rd_word is compared with the queue in order.
  logic [7:0] read_expected [$];
  bit         reads_open = 1'b0;
  int         read_words_good = 0;
  int         read_words_bad  = 0;
  int unsigned first_good_read_clock = 0;

  logic dram_fixed_q = 1'b0;
  always @(posedge clk) dram_fixed_q <= dram_fixed;

  always @(posedge clk)
    if (dram_tx_valid && reads_open && !dram_fixed_q)
      read_expected.push_back(dram_tx_word);

  always @(posedge clk)
    if (rd_valid && reads_open) begin
      if (read_expected.size() == 0 || rd_word !== read_expected[0]) begin
        read_words_bad++;
        if (read_expected.size() != 0) void'(read_expected.pop_front());
      end else begin
        read_words_good++;
        if (first_good_read_clock == 0) first_good_read_clock = clocks;
        void'(read_expected.pop_front());
      end
    end

  // Traffic starts on the clock edge at which it is called
  task automatic read_burst(input int words);
    reads_open = 1'b1;
    rd_en <= 1'b1;
    repeat (words) @(posedge clk);
    rd_en <= 1'b0;
  endtask

  // Words arrive at the DRAM write_latency clocks after they leave the logic's wr_word port.
  // Sent and received words are kept by clock in rings, since Icarus has no associative arrays.
  localparam int Ring = 1024;

  int          write_latency = -1;
  logic [7:0]  sent_ring [Ring];
  int unsigned sent_clock [Ring];
  logic [7:0]  dram_ring [Ring];
  int unsigned dram_clock [Ring];

  // Filled by the clock counter, so that a word and its clock number come from the same edge
  task automatic record_words;
    if (wr_valid) begin
      sent_ring[clocks % Ring]  = wr_word;
      sent_clock[clocks % Ring] = clocks;
    end
    if (dram_rx_valid) begin
      dram_ring[clocks % Ring]  = dram_rx_word;
      dram_clock[clocks % Ring] = clocks;
    end
  endtask

  // Whether the word sent at clock n was received at clock n + lag
  function automatic bit written(int unsigned n, int lag);
    int unsigned m;
    m = n + lag;
    return sent_clock[n % Ring] == n && dram_clock[m % Ring] == m && dram_ring[m % Ring] === sent_ring[n % Ring];
  endfunction

  task automatic write_burst(input logic [7:0] first, input int words);
    logic [7:0] value;
    value = first;
    for (int n = 0; n < words; n++) begin
      wr_word  <= value;
      wr_valid <= 1'b1;
      value = {value[6:0], value[7] ^ value[5] ^ value[4] ^ value[3]};
      @(posedge clk);
    end
    wr_valid <= 1'b0;
    wr_word  <= '0;
  endtask

  function automatic bit was_sent(int unsigned n);
    return sent_clock[n % Ring] == n;
  endfunction

  // The write latency is the lag at which every word of a burst sent in ACTIVE is received
  task automatic find_write_latency;
    int unsigned start;
    int sent;
    bit match;
    write_latency = -1;
    @(posedge clk);
    start = clocks;
    write_burst(8'h2d, 8);
    wait_clocks(40);
    sent = 0;
    for (int unsigned n = start; n < start + 20; n++) sent += was_sent(n);
    check(sent == 8, $sformatf("%0d words of an 8-word write burst were seen on wr_word", sent));
    for (int lag = 0; lag < 32 && write_latency < 0; lag++) begin
      match = 1'b1;
      for (int unsigned n = start; n < start + 20; n++)
        if (was_sent(n) && !written(n, lag)) match = 1'b0;
      if (match) write_latency = lag;
    end
    check(write_latency >= 0, "no write latency at which the DRAM receives a burst sent in ACTIVE");
  endtask

  // PRINTING
  task automatic print_codes(input string prefix);
    logic [7:0] value;
    $display("%spu_code = %0d", prefix, pu_code);
    $display("%spd_code = %0d", prefix, pd_code);
    $display("%sphase_code1 = %0d", prefix, $signed(phase_code1));
    $display("%sphase_code2 = %0d", prefix, $signed(phase_code2));
    $display("%sphase_code3 = %0d", prefix, $signed(phase_code3));
    read_register(AddrDelayFull, value);
    $display("%sdelay_code_full = %0d", prefix, value[6:0]);
    read_register(AddrGateFull, value);
    $display("%sgate_full = %0d", prefix, value[4:0]);
    $display("%salign_full = %0d", prefix, value[7:5]);
    read_register(AddrDelayHalf, value);
    $display("%sdelay_code_half = %0d", prefix, value[6:0]);
    read_register(AddrGateHalf, value);
    $display("%sgate_half = %0d", prefix, value[4:0]);
    $display("%salign_half = %0d", prefix, value[7:5]);
    read_errors();
    $display("%szq_error = %0d", prefix, errors_register[ZqErrorBit]);
    $display("%sduty_error = %0d", prefix, errors_register[DutyErrorBit]);
    $display("%sread_error = %0d", prefix, errors_register[ReadErrorBit]);
    $display("%stimeout = %0d", prefix, status[3]);
    $display("%strain_done = %0d", prefix, status[2]);
  endtask

  task automatic print_power_up;
    $display("power_up_clocks = %0d", power_up_clocks);
    $display("clocks_reset = %0d", state_clocks[StateReset]);
    $display("clocks_zq_full = %0d", state_clocks[StateZqFull]);
    $display("clocks_duty = %0d", state_clocks[StateDuty]);
    $display("clocks_train_full = %0d", state_clocks[StateTrainFull]);
    $display("clocks_rate_half = %0d", state_clocks[StateRateHalf]);
    $display("clocks_train_half = %0d", state_clocks[StateTrainHalf]);
    $display("clocks_rate_full = %0d", state_clocks[StateRateFull]);
    print_codes("");
  endtask

  // SCENARIO: POWER-UP
  task automatic run_power_up;
    power_up();
    print_power_up();
  endtask

  // SCENARIO: ZQ FULL SEARCH ALONE
  // The supply and the comparator offset come from +vdd and +offset_mv. The run ends on the first
  // clock of DUTY, before the detector starts, so the error flags are taken from the loops
  // themselves rather than through the register port.
  task automatic run_zq;
    power_up_to(StateDuty);
    $display("clocks_zq_full = %0d", state_clocks[StateZqFull]);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("flip_tap_chop0 = %0d", u_logic.flip_tap0);
    $display("flip_tap_chop1 = %0d", u_logic.flip_tap1);
    $display("zq_error = %0d", u_logic.zq_error);
  endtask

  // SCENARIO: ZQ FULL SEARCH AND DUTY LOOP
  // The phase skews come from +skew1_ps to +skew3_ps. The run ends on the first clock of the read
  // training, before its first read reaches the DRAM.
  task automatic run_duty;
    power_up_to(StateTrainFull);
    $display("clocks_zq_full = %0d", state_clocks[StateZqFull]);
    $display("clocks_duty = %0d", state_clocks[StateDuty]);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("phase_code1 = %0d", $signed(phase_code1));
    $display("phase_code2 = %0d", $signed(phase_code2));
    $display("phase_code3 = %0d", $signed(phase_code3));
    $display("zq_error = %0d", u_logic.zq_error);
    $display("duty_error = %0d", u_logic.duty_error);
    $display("dqs_duty_pct = %0.3f", u_model.u_duty.dqs_duty_pct());
    $display("duty_chop = %0d", u_logic.u_duty_loop.chop_q);
    check_phase_residuals(1'b1);
  endtask

  // ZQ ALONE
  // The ZQ scenarios hold the duty loop back on the first clock of DUTY and then run zq_cal as
  // ACTIVE or a wake would: the update through its update_i, a round through one zq_round pulse.
  // zq_cal sees the same inputs as there, and the duty loop and read training, which take most of
  // a power-up, are left out.
  task automatic zq_power_up;
    force u_logic.u_duty_loop.start_i = 1'b0;
    power_up_to(StateDuty);
  endtask

  // SCENARIO: ZQ SEARCH AND ONE ROUND
  // The comparator trace runs from the first comparison of the search to the end of the round.
  task automatic run_zq_sequence;
    int unsigned waited;
    fork
      begin
        wait (rst_n === 1'b1 && int'(u_logic.u_zq_cal.kind_q) != 0);
        comparator_tracing = 1'b1;
      end
    join_none
    zq_power_up();
    @(negedge clk);
    force u_logic.u_zq_cal.round_i = 1'b1;
    @(negedge clk);
    release u_logic.u_zq_cal.round_i;
    waited = 0;
    while (u_logic.zq_done !== 1'b1 && waited < 200) begin
      @(posedge clk);
      waited++;
    end
    check(u_logic.zq_done === 1'b1, "the round did not end within 200 word clocks");
    // the round is done once its last comparison is out; its decisions come back after that
    while (u_logic.zq_busy !== 1'b0 && waited < 200) begin
      @(posedge clk);
      waited++;
    end
    @(posedge clk);
    comparator_tracing = 1'b0;
    @(posedge clk);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("zq_error = %0d", u_logic.zq_error);
    $display("flip_tap_chop0 = %0d", u_logic.flip_tap0);
    $display("flip_tap_chop1 = %0d", u_logic.flip_tap1);
    $display("sequence_clocks = %0d", comparator_lines);
    $display("round_clocks = %0d", waited);
  endtask

  // SCENARIO: FAST ZQ UPDATE AFTER A SUPPLY STEP
  // The update's schedule repeats every UpdatePeriod word clocks in a steady state. For each
  // phase K the supply steps from vdd to vdd_step just after the rising edge K clocks after the
  // schedule's start, clock 0, and returns once the codes have settled. zq_update_clocks_phaseK
  // is the first clock from which both codes stay at the settled codes.
  localparam int UpdatePeriod = 42;
  localparam int UpdateWatch  = 120;            // word clocks watched after a step
  localparam int ReturnWatch  = 300;            // word clocks for the codes to come back

  task automatic sync_update;
    do @(posedge clk);
    while (!(u_logic.u_zq_cal.slot_q == 4'd0 && u_logic.u_zq_cal.lap_q == 2'd0));
  endtask

  task automatic run_zq_update;
    int unsigned last_off, worst;
    int steps, most_steps, back, returned, worst_return;
    logic [3:0] pu_before, pd_before, pu_last, pd_last;
    if (settled_pu < 0 || settled_pd < 0)
      $fatal(1, "zq_update needs +settled_pu and +settled_pd from a search at the stepped supply");
    zq_power_up();
    force u_logic.u_zq_cal.update_i = 1'b1;
    wait_clocks(200);
    pu_before = pu_code;
    pd_before = pd_code;
    worst = 0;
    most_steps = 0;
    worst_return = 0;
    for (int phase = 0; phase < UpdatePeriod; phase++) begin
      sync_update();
      wait_clocks(phase);
      #1 vdd = vdd_step_v;
      last_off = (pu_code != settled_pu || pd_code != settled_pd) ? 1 : 0;
      steps = 0;
      pu_last = pu_code;
      pd_last = pd_code;
      for (int n = 1; n <= UpdateWatch; n++) begin
        @(posedge clk);
        #1;
        if (pu_code != pu_last || pd_code != pd_last) steps++;
        pu_last = pu_code;
        pd_last = pd_code;
        if (pu_code != settled_pu || pd_code != settled_pd) last_off = n + 1;
      end
      check(pu_code == settled_pu && pd_code == settled_pd,
            $sformatf("phase %0d: codes %0d/%0d after the supply step, not %0d/%0d of a search there", phase,
                      pu_code, pd_code, settled_pu, settled_pd));
      check(last_off <= UpdateWatch, $sformatf("phase %0d: the codes were still moving at the end of the watch", phase));
      $display("zq_update_clocks_phase%0d = %0d", phase, last_off);
      if (last_off > worst) worst = last_off;
      if (steps > most_steps) most_steps = steps;

      // back to the first supply
      vdd = vdd_v;
      back = 0;
      returned = 0;
      for (int n = 0; n < ReturnWatch && back < 100; n++) begin
        @(posedge clk);
        #1;
        back = (pu_code == pu_before && pd_code == pd_before) ? back + 1 : 0;
        if (back == 1) returned = n + 1;
      end
      if (back >= 100 && returned > worst_return) worst_return = returned;
      check(back >= 100, $sformatf("phase %0d: the codes did not return to %0d/%0d", phase, pu_before, pd_before));
    end
    $display("zq_update_pu_before = %0d", pu_before);
    $display("zq_update_pd_before = %0d", pd_before);
    $display("zq_update_pu_after = %0d", pu_last);
    $display("zq_update_pd_after = %0d", pd_last);
    $display("zq_update_pu_settled = %0d", settled_pu);
    $display("zq_update_pd_settled = %0d", settled_pd);
    $display("zq_update_code_steps = %0d", most_steps);
    $display("zq_update_phases = %0d", UpdatePeriod);
    $display("zq_update_clocks = %0d", worst);
    $display("zq_update_return_clocks = %0d", worst_return);
    one_step_recovery();
  endtask

  // A step of this size may leave the codes where they were, so the update's own speed is also
  // shown: both codes are written one step off from the settled codes of the first supply, and
  // the clocks from the write until both are back are counted.
  task automatic one_step_recovery;
    logic [3:0] pu_home, pd_home, pu_off, pd_off;
    int unsigned last_off;
    vdd = vdd_v;
    wait_clocks(100);
    pu_home = pu_code;
    pd_home = pd_code;
    pu_off = pu_home < 15 ? pu_home + 1 : pu_home - 1;
    pd_off = pd_home < 15 ? pd_home + 1 : pd_home - 1;
    write_register(AddrControl, 8'h02);
    write_register(AddrZqCodes, {pd_off, pu_off});
    check(pu_code == pu_off && pd_code == pd_off, "the override did not load the codes");
    write_register(AddrControl, 8'h00);
    last_off = 0;
    for (int n = 1; n <= UpdateWatch; n++) begin
      @(posedge clk);
      #1;
      if (pu_code != pu_home || pd_code != pd_home) last_off = n;
    end
    check(pu_code == pu_home && pd_code == pd_home, "the codes did not return from one step off");
    $display("zq_one_step_clocks = %0d", last_off + 1);
  endtask

  // SCENARIO: WAKE AT BOTH RATES, CODES KEPT
  // A write and a read share the pin, so each wake measures one of them: the first wake after
  // idle at a rate issues a read burst as soon as status shows ACTIVE, the second a write.
  localparam int IdleClocks = 100;
  localparam int WakeWatch  = 120;
  localparam int NoWord     = 9999;             // clocks given when no good word arrived

  int unsigned wake_read_clocks;
  int unsigned wake_write_clocks;

  task automatic wake(input bit measure_read);
    int unsigned fall;
    int unsigned active_clock;
    int unsigned write_clock;
    go_idle(IdleClocks);
    compare_codes("idle");
    @(posedge clk);
    idle <= 1'b0;
    @(posedge clk);
    fall = clocks - 1;                           // idle seen low at this edge, clock 0
    first_good_read_clock = 0;
    read_expected.delete();
    while (state !== StateActive) @(posedge clk);
    active_clock = clocks;
    if (measure_read) begin
      read_burst(4);
      wait_clocks(WakeWatch);
      reads_open = 1'b0;
      wake_read_clocks = first_good_read_clock == 0 ? NoWord : first_good_read_clock - fall;
      check(first_good_read_clock != 0, "no error-free read word after the wake");
    end else begin
      write_clock = clocks;
      write_burst(8'h5a, 4);
      wait_clocks(WakeWatch);
      wake_write_clocks = NoWord;
      for (int unsigned n = write_clock; n < write_clock + 10 && wake_write_clocks == NoWord; n++)
        if (write_latency >= 0 && was_sent(n) && written(n, write_latency))
          wake_write_clocks = n + write_latency - fall;
      check(wake_write_clocks != NoWord, "no error-free written word at the DRAM after the wake");
    end
    compare_codes("wake");
  endtask

  task automatic run_wake;
    int unsigned read_full, write_full, read_half, write_half;
    power_up();
    print_power_up();
    check_phase_residuals(1'b1);
    check_codes_off_reset(1'b1);
    wait_clocks(20);
    find_write_latency();
    $display("write_latency_clocks = %0d", write_latency);
    save_codes();

    wake(1'b1);
    read_full = wake_read_clocks;
    wake(1'b0);
    write_full = wake_write_clocks;

    change_rate(1'b1);
    compare_codes("rate change to half");
    find_write_latency();
    wake(1'b1);
    read_half = wake_read_clocks;
    wake(1'b0);
    write_half = wake_write_clocks;
    change_rate(1'b0);
    compare_codes("rate change to full");

    $display("wake_read_clocks_full = %0d", read_full);
    $display("wake_write_clocks_full = %0d", write_full);
    $display("wake_read_clocks_half = %0d", read_half);
    $display("wake_write_clocks_half = %0d", write_half);
    $display("wake_clocks_full = %0d", read_full > write_full ? read_full : write_full);
    $display("wake_clocks_half = %0d", read_half > write_half ? read_half : write_half);
    $display("wake_read_words_good = %0d", read_words_good);
    $display("wake_read_words_bad = %0d", read_words_bad);
    $display("code_changes = %0d", code_changes);
    $display("wake_full_calibrations = %0d", full_calibrations_after);
    $display("wake_read_trainings = %0d", read_trainings_after);
  endtask

  // MAIN
  int listen_arg;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if (!$value$plusargs("max_clocks=%d", max_clocks)) max_clocks = 60000;
    if (!$value$plusargs("case=%s", case_name)) case_name = scenario;
    void'($value$plusargs("vdd=%f", vdd_v));
    void'($value$plusargs("vdd_step=%f", vdd_step_v));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("settled_pu=%d", settled_pu));
    void'($value$plusargs("settled_pd=%d", settled_pd));
    void'($value$plusargs("skew1_ps=%f", skew1_ps));
    void'($value$plusargs("skew2_ps=%f", skew2_ps));
    void'($value$plusargs("skew3_ps=%f", skew3_ps));
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "cannot write the trace %s", trace_path);
      if (scenario == "zq_sequence")
        $fdisplay(trace_fd, "clock tap sel chop rep_en rep_pu rep_pd dec margin_uv");
      else
        $fdisplay(trace_fd, "clock state rate_half pu_code pd_code phase_code1 phase_code2 phase_code3 rd_delay rep_pu_code rep_pd_code bridge_tap idle");
    end
    vdd = vdd_v;

    // Only the wake scenario checks written words, so the DRAM samples the write eye there alone
    listen = scenario == "wake";
    if ($value$plusargs("listen=%d", listen_arg)) listen = listen_arg != 0;

    // Icarus 13 compares strings wrongly in a case statement
    if (scenario == "power_up") run_power_up();
    else if (scenario == "zq") run_zq();
    else if (scenario == "duty") run_duty();
    else if (scenario == "zq_update") run_zq_update();
    else if (scenario == "zq_sequence") run_zq_sequence();
    else if (scenario == "wake") run_wake();
    else if (scenario == "case") run_case();
    else $fatal(1, "unknown scenario %s", scenario);

    if (trace_fd != 0) $fclose(trace_fd);
    check(unknown_clocks == 0, "a logic output was X or Z at a clock edge after reset");
    $display("unknown_output_clocks = %0d", unknown_clocks);
    $display("clocks = %0d", clocks);
    $display("checks = %0d", checks);
    $display("check_failures = %0d", failures);
    $display("scenario_done = 1");
    $finish;
  end

  // LOGIC CASES
  // Each case checks itself; a failed check prints a FAIL line and the bench counts them.
  localparam logic [3:0] ResetCode = 4'd6;
  localparam int         FaultWatch = 300;      // word clocks for the fast update to see a fault
  localparam int         CheckWatch = 400;      // word clocks of fast update, 200 checks

  int fault_after = 0;

  task automatic idle_and_wake;
    go_idle(IdleClocks);
    @(posedge clk);
    idle <= 1'b0;
    @(posedge clk);
    wait_state(StateActive);
    wait_clocks(20);
  endtask

  task automatic rerun_power_up;
    write_register(AddrControl, 8'h01);
    follow_rate = 1'b1;
    while (state === StateActive) @(posedge clk);
    wait_state(StateActive);
    follow_rate = 1'b0;
  endtask

  // Number of clocks, of count, at which pu_code or pd_code differs from the clock before
  task automatic watch_zq_codes(input int count, output int changes);
    logic [3:0] pu_last, pd_last;
    changes = 0;
    pu_last = pu_code;
    pd_last = pd_code;
    repeat (count) begin
      @(posedge clk);
      #1;
      if (pu_code !== pu_last || pd_code !== pd_last) changes++;
      pu_last = pu_code;
      pd_last = pd_code;
    end
  endtask

  function automatic bit error_bit(int index);
    return errors_register[index];
  endfunction

  // The read training's registers against wanted[4..7]
  logic [7:0] wanted [Codes];

  task automatic save_wanted;
    logic [7:0] value;
    for (int address = 0; address < Codes; address++) begin
      read_register(address[3:0], value);
      wanted[address] = value;
    end
  endtask

  task automatic expect_read_codes(input string what);
    logic [7:0] now;
    for (int address = 4; address < 8; address++) begin
      read_register(address[3:0], now);
      check(now === wanted[address], $sformatf("%s: read register %0d is %h, not %h", what, address, now,
                                                wanted[address]));
    end
  endtask

  // CASE: NO CODE REACHES THE TARGET
  task automatic case_no_converge;
    power_up();
    read_errors();
    check(error_bit(ZqErrorBit) == 1'b1, "zq_error is not set");
    check(pu_code == ResetCode && pd_code == ResetCode,
          $sformatf("codes %0d/%0d are not the last good ones (reset, 6/6)", pu_code, pd_code));
    idle_and_wake();
    check(pu_code == ResetCode && pd_code == ResetCode, "a wake moved the codes");
    check(full_calibrations_after == 0, "a wake started a full calibration");
  endtask

  // CASE: ZQ OPEN OR SHORTED, AT POWER-UP OR AFTER A GOOD CALIBRATION
  function automatic int code_distance(logic [3:0] code, logic [3:0] good);
    return code > good ? code - good : good - code;
  endfunction

  task automatic case_zq_fault(input int fault);
    logic [3:0] pu_good, pd_good;
    int changes, distance;
    if (!fault_after) begin
      zq_fault = fault;
      power_up();
      pu_good = ResetCode;
      pd_good = ResetCode;
    end else begin
      power_up();
      read_errors();
      check(error_bit(ZqErrorBit) == 1'b0, "zq_error after a good power-up");
      pu_good = pu_code;
      pd_good = pd_code;
      @(posedge clk);
      #1 zq_fault = fault;
      // the largest distance of either code from the last good one before zq_error freezes them
      distance = 0;
      for (int n = 0; n < FaultWatch; n++) begin
        @(posedge clk);
        #1;
        if (u_logic.zq_error !== 1'b1) begin
          if (code_distance(pu_code, pu_good) > distance) distance = code_distance(pu_code, pu_good);
          if (code_distance(pd_code, pd_good) > distance) distance = code_distance(pd_code, pd_good);
        end
      end
      $display("zq_fault_distance = %0d", distance);
      check(distance <= 1, $sformatf("the codes went %0d codes from the last good ones before zq_error", distance));
    end
    read_errors();
    check(error_bit(ZqErrorBit) == 1'b1, "zq_error is not set");
    check(pu_code == pu_good && pd_code == pd_good,
          $sformatf("codes %0d/%0d are not the last good ones %0d/%0d", pu_code, pd_code, pu_good, pd_good));
    for (int cycle = 0; cycle < 2; cycle++) begin
      idle_and_wake();
      watch_zq_codes(100, changes);
      read_errors();
      check(error_bit(ZqErrorBit) == 1'b1, $sformatf("zq_error cleared by wake %0d", cycle + 1));
      check(pu_code == pu_good && pd_code == pd_good && changes == 0,
            $sformatf("wake %0d moved the frozen codes to %0d/%0d", cycle + 1, pu_code, pd_code));
    end
    check(full_calibrations_after == 0, "a wake started a full calibration");
  endtask

  // CASE: SILENT DRAM, AT POWER-UP AND ON A RERUN AFTER A GOOD TRAINING
  task automatic case_silent_dram;
    foreach (wanted[i]) wanted[i] = '0;
    silent = 1'b1;
    power_up();
    read_errors();
    check(error_bit(ReadErrorBit) == 1'b1, "power-up: read_error is not set");
    expect_read_codes("power-up");

    silent = 1'b0;
    power_up();
    read_errors();
    check(error_bit(ReadErrorBit) == 1'b0, "read_error after a good training");
    save_wanted();
    silent = 1'b1;
    rerun_power_up();
    read_errors();
    check(error_bit(ReadErrorBit) == 1'b1, "rerun: read_error is not set");
    expect_read_codes("rerun");
  endtask

  // CASE: NO WHOLE WINDOW IN THE DELAY SWEEP
  task automatic case_clipped_window;
    foreach (wanted[i]) wanted[i] = '0;
    power_up();
    read_errors();
    check(error_bit(ReadErrorBit) == 1'b1, "read_error is not set");
    expect_read_codes("clipped");
  endtask

  // CASE: STUCK DETECTOR, AT POWER-UP AND ON A RERUN AFTER A GOOD DUTY LOOP
  task automatic case_stuck_detector;
    logic [6:0] start1, start2, start3;
    stuck = 1'b1;
    power_up();
    read_errors();
    check(error_bit(DutyErrorBit) == 1'b1, "power-up: duty_error is not set");
    check(phase_code1 == 0 && phase_code2 == 0 && phase_code3 == 0,
          $sformatf("power-up: phase codes %0d/%0d/%0d, not the starting 0/0/0", $signed(phase_code1),
                    $signed(phase_code2), $signed(phase_code3)));

    stuck = 1'b0;
    power_up();
    read_errors();
    check(error_bit(DutyErrorBit) == 1'b0, "duty_error after a good duty loop");
    start1 = phase_code1;
    start2 = phase_code2;
    start3 = phase_code3;
    stuck = 1'b1;
    rerun_power_up();
    read_errors();
    check(error_bit(DutyErrorBit) == 1'b1, "rerun: duty_error is not set");
    check(phase_code1 == start1 && phase_code2 == start2 && phase_code3 == start3,
          "rerun: the phase codes are not the starting ones");
  endtask

  // CASE: ONE PHASE SKEWED
  localparam real DutyLimitPct = 3.0;            // 50 +- 3 %

  task automatic case_skew;
    real duty;
    power_up();
    read_errors();
    check(error_bit(DutyErrorBit) == 1'b0, "duty_error is set");
    duty = u_model.u_duty.dqs_duty_pct();
    $display("dqs_duty_pct = %0.3f", duty);
    check(duty >= 50.0 - DutyLimitPct && duty <= 50.0 + DutyLimitPct,
          $sformatf("worst DQS cycle %0.2f%% outside 50 +- %0.0f%%", duty, DutyLimitPct));
    check_phase_residuals(1'b0);
    check_codes_off_reset(1'b0);

    // RETENTION
    save_codes();
    idle_and_wake();
    compare_codes("idle and wake");
    change_rate(1'b1);
    compare_codes("rate change to half");
    idle_and_wake();
    compare_codes("idle and wake at half rate");
    change_rate(1'b0);
    compare_codes("rate change to full");
    $display("code_changes = %0d", code_changes);
    check(code_changes == 0, $sformatf("%0d trained code registers changed across idle, wake and rate change",
                                       code_changes));
    check(full_calibrations_after == 0, "a wake or rate change started a full calibration");
  endtask

  // PHASE RESIDUALS
  // Each stage places its code in the middle of the band that reads zero, within one code of the
  // null, so phi2 ends within one tx_dcc step, phi1 + phi3 - phi2 and phi3 - phi1 within two, and
  // phi1 and phi3 within (1 + 2 + 2) / 2 steps. The pattern and its mirror are read in one chop
  // phase, so the detector's offset and the comparator's cancel.
  localparam real ResidualSteps = 2.5;

  task automatic check_phase_residuals(input bit print);
    real residual, limit;
    limit = ResidualSteps * u_model.u_duty.largest_step_ps();
    if (print) $display("residual_limit_ps = %0.3f", limit);
    for (int phase = 1; phase <= 3; phase++) begin
      residual = u_model.u_duty.residual_ps(phase);
      if (print)
        $display("residual_phase%0d_ps = %0.3f", phase, residual);
      check(residual <= limit && residual >= -limit,
            $sformatf("phi%0d is left %0.2f ps from phi0, beyond %0.2f ps", phase, residual, limit));
    end
  endtask

  // A code at its reset value would pass the retention checks even if idle cleared it. Every
  // skewed phase and both ZQ codes must have moved; the wake scenario skews all three phases.
  task automatic check_codes_off_reset(input bit every_phase);
    real skew;
    logic [6:0] code;
    check(pu_code != ResetCode && pd_code != ResetCode,
          $sformatf("ZQ codes %0d/%0d, a reset value, so their retention is not tested", pu_code, pd_code));
    for (int phase = 1; phase <= 3; phase++) begin
      skew = (phase == 1) ? skew1_ps : (phase == 2) ? skew2_ps : skew3_ps;
      code = (phase == 1) ? phase_code1 : (phase == 2) ? phase_code2 : phase_code3;
      if (every_phase || skew != 0.0)
        check(code != 7'd0, $sformatf("phase_code%0d is 0, its reset value, so its retention is not tested", phase));
    end
  endtask

  // CASE: RESET DURING TRAINING
  // rst_n falls between clock edges, asynchronously, in the duty loop and in half-rate training.
  task automatic reset_now(input string when);
    logic [7:0] value;
    @(negedge clk);
    #123 rst_n = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #1 check(!$isunknown(outputs), {"an output is unknown in reset during ", when});
    end
    check(pu_code == ResetCode && pd_code == ResetCode && phase_code1 == 0 && phase_code2 == 0
          && phase_code3 == 0 && state == StateReset, {"not at reset values after reset during ", when});
    for (int address = 4; address < 8; address++) begin
      read_register(address[3:0], value);
      check(value == 0, $sformatf("read register %0d is %h after reset during %s", address, value, when));
    end
    @(posedge clk);
    rst_n <= 1'b1;
  endtask

  task automatic case_reset_training;
    logic [7:0] now;
    power_up();
    save_wanted();

    rst_n = 1'b0;
    follow_rate = 1'b1;
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    wait_state(StateDuty);
    wait_clocks(300);
    reset_now("the duty loop");
    wait_state(StateTrainHalf);
    wait_clocks(100);
    reset_now("half-rate training");
    wait_state(StateActive);
    follow_rate = 1'b0;

    read_errors();
    check(errors_register[2:0] == 3'b000, $sformatf("errors %b after the restart", errors_register[2:0]));
    for (int address = 0; address < Codes; address++) begin
      read_register(address[3:0], now);
      check(now === wanted[address], $sformatf("register %0d is %h after the restart, %h after a clean power-up",
                                                address, now, wanted[address]));
    end
  endtask

  // CASE: COMPARATOR OFFSET WITH VDDQ/2 MIDWAY BETWEEN TWO CODES
  task automatic case_offset_midway;
    logic [3:0] pu_first, pd_first;
    int changes, more;
    power_up();
    read_errors();
    check(error_bit(ZqErrorBit) == 1'b0, "zq_error is set");
    pu_first = pu_code;
    pd_first = pd_code;
    watch_zq_codes(CheckWatch, changes);
    idle_and_wake();
    watch_zq_codes(100, more);
    changes += more;
    $display("zq_code_changes = %0d", changes);
    check(changes == 0 && pu_code == pu_first && pd_code == pd_first,
          $sformatf("codes moved %0d times, from %0d/%0d to %0d/%0d", changes, pu_first, pd_first, pu_code, pd_code));
  endtask

  // CASE: SUPPLY STEP, FLIP TAPS TRACKED
  // The supply steps from vdd to vdd_step in ACTIVE; the fast update must end on the codes and
  // flip taps that a full search then finds at the stepped supply, and hold them still.
  localparam int StepWatch = 300;

  task automatic case_supply_step;
    logic [3:0] pu_fast, pd_fast;
    logic [5:0] flip0_fast, flip1_fast;
    int changes;
    power_up();
    read_errors();
    check(error_bit(ZqErrorBit) == 1'b0, "zq_error after the power-up");
    $display("step_flip_tap_chop0_before = %0d", u_logic.flip_tap0);
    $display("step_flip_tap_chop1_before = %0d", u_logic.flip_tap1);
    @(posedge clk);
    #1 vdd = vdd_step_v;
    wait_clocks(StepWatch);
    watch_zq_codes(CheckWatch, changes);
    pu_fast    = pu_code;
    pd_fast    = pd_code;
    flip0_fast = u_logic.flip_tap0;
    flip1_fast = u_logic.flip_tap1;
    check(changes == 0, $sformatf("the codes moved %0d times after settling at the stepped supply", changes));
    rerun_power_up();
    read_errors();
    check(error_bit(ZqErrorBit) == 1'b0, "zq_error after the search at the stepped supply");
    $display("step_fast_pu_code = %0d", pu_fast);
    $display("step_fast_pd_code = %0d", pd_fast);
    $display("step_search_pu_code = %0d", pu_code);
    $display("step_search_pd_code = %0d", pd_code);
    $display("step_fast_flip_tap_chop0 = %0d", flip0_fast);
    $display("step_fast_flip_tap_chop1 = %0d", flip1_fast);
    $display("step_search_flip_tap_chop0 = %0d", u_logic.flip_tap0);
    $display("step_search_flip_tap_chop1 = %0d", u_logic.flip_tap1);
    check(pu_fast == pu_code && pd_fast == pd_code,
          $sformatf("fast update codes %0d/%0d, full search %0d/%0d", pu_fast, pd_fast, pu_code, pd_code));
    check(flip0_fast == u_logic.flip_tap0 && flip1_fast == u_logic.flip_tap1,
          $sformatf("tracked flip taps %0d/%0d, full search %0d/%0d", flip0_fast, flip1_fast,
                    u_logic.flip_tap0, u_logic.flip_tap1));
  endtask

  task automatic run_case;
    void'($value$plusargs("fault_after=%d", fault_after));
    if (case_name == "no_converge") case_no_converge();
    else if (case_name == "zq_open_power_up" || case_name == "zq_open_after") case_zq_fault(1);
    else if (case_name == "zq_short_power_up" || case_name == "zq_short_after") case_zq_fault(2);
    else if (case_name == "silent_dram") case_silent_dram();
    else if (case_name == "clipped_window") case_clipped_window();
    else if (case_name == "stuck_detector") case_stuck_detector();
    else if (case_name == "skew") case_skew();
    else if (case_name == "reset_training") case_reset_training();
    else if (case_name == "offset_midway") case_offset_midway();
    else if (case_name == "supply_step") case_supply_step();
    else $fatal(1, "unknown case %s", case_name);
    print_codes("final_");
  endtask

endmodule
