// Logic of the slice: calibration loops, read path, sequencer and registers on clk_word.
module tolzq_logic #(
  parameter int          DutySettleClocks = 192,
  parameter int unsigned ResetTimeout     = 4096,   // word clocks, as sequencer
  parameter int unsigned ZqTimeout        = 4096,
  parameter int unsigned DutyTimeout      = 65536,
  parameter int unsigned TrainTimeout     = 65536,
  parameter int unsigned RateTimeout      = 4096,
  parameter int unsigned WakeTimeout      = 24
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic [7:0] wr_word_i,
  input  logic       wr_valid_i,
  input  logic       rd_en_i,
  output logic [7:0] rd_word_o,
  output logic       rd_valid_o,

  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  input  logic       reg_we_i,
  output logic [7:0] reg_rdata_o,

  input  logic       rate_half_i,
  input  logic       idle_i,
  output logic [7:0] status_o,

  output logic [7:0] tx_word_o,
  output logic [7:0] tx_dqs_word_o,
  output logic       tx_en_o,
  output logic       deemph_o,
  output logic [8:0] legs_pu_o,
  output logic [8:0] legs_pd_o,
  output logic [3:0] pu_code_o,
  output logic [3:0] pd_code_o,
  output logic [6:0] phase_code1_o,
  output logic [6:0] phase_code2_o,
  output logic [6:0] phase_code3_o,

  output logic       rep_en_o,
  output logic [3:0] rep_pu_code_o,
  output logic [3:0] rep_pd_code_o,
  output logic [5:0] bridge_tap_o,
  output logic [1:0] cmp_sel_o,
  output logic       cmp_chop_o,
  input  logic       cmp_dec_i,
  output logic       det_en_o,

  output logic [6:0] rd_delay_o,
  output logic       rd_gate_o,
  output logic [2:0] rd_gate_ui_o,
  input  logic       clk_rd_i,
  input  logic [3:0] rd_nibble_i,
  output logic       train_rd_o,
  output logic       train_fixed_o
);

  // STATES (as sequencer)
  localparam logic [3:0] StateDuty      = 4'd2;
  localparam logic [3:0] StateTrainFull = 4'd3;
  localparam logic [3:0] StateTrainHalf = 4'd5;
  localparam logic [3:0] StateActive    = 4'd7;
  localparam logic [3:0] StateIdle      = 4'd8;
  localparam logic [3:0] StateWake      = 4'd9;

  localparam logic [7:0] DqsToggle = 8'b0101_0101;   // 1010 by window, window 0 high

  // RESET
  // rst_ni is asserted asynchronously and released through two flops on clk_i, so every flop
  // leaves reset on the same clk_i edge whatever the controller's own timing. The read FIFO's
  // clk_rd side takes the same reset, and clk_rd is stopped around it.
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end

  // SEQUENCER
  logic [3:0] state;
  logic       timeout, train_done, rate_request;
  logic       start, override;
  logic       zq_full, zq_update, zq_round;
  logic       duty_start, train_start;
  logic       zq_busy, zq_done, zq_error;
  logic       duty_busy, duty_done, duty_error;
  logic       train_busy, train_done_pulse, read_error;

  sequencer #(
    .ResetTimeout (ResetTimeout),
    .ZqTimeout    (ZqTimeout),
    .DutyTimeout  (DutyTimeout),
    .TrainTimeout (TrainTimeout),
    .RateTimeout  (RateTimeout),
    .WakeTimeout  (WakeTimeout)
  ) u_sequencer (
    .clk_i,
    .rst_ni         (rst_sync_n),
    .start_i        (start),
    .hold_i         (override),
    .rate_half_i,
    .idle_i,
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

  logic training, active, duty, idle, wake;

  assign training = state == StateTrainFull || state == StateTrainHalf;
  assign active   = state == StateActive;
  assign duty     = state == StateDuty;
  assign idle     = state == StateIdle;
  assign wake     = state == StateWake;

  assign status_o = {state, timeout, train_done, zq_error || duty_error || read_error, rate_request};

  // REGISTERS
  logic       zq_ovr_we, duty_ovr_we, read_ovr_we, ovr_half;
  logic [3:0] ovr_pu, ovr_pd;
  logic [6:0] ovr_code1, ovr_code2, ovr_code3, ovr_delay;
  logic [4:0] ovr_gate;
  logic [2:0] ovr_align;
  logic [6:0] delay_full, delay_half;
  logic [4:0] gate_full, gate_half;
  logic [2:0] align_full, align_half;

  regs u_regs (
    .clk_i,
    .rst_ni        (rst_sync_n),
    .addr_i        (reg_addr_i),
    .wdata_i       (reg_wdata_i),
    .we_i          (reg_we_i),
    .rdata_o       (reg_rdata_o),
    .pu_code_i     (pu_code_o),
    .pd_code_i     (pd_code_o),
    .phase_code1_i (phase_code1_o),
    .phase_code2_i (phase_code2_o),
    .phase_code3_i (phase_code3_o),
    .delay_full_i  (delay_full),
    .delay_half_i  (delay_half),
    .gate_full_i   (gate_full),
    .gate_half_i   (gate_half),
    .align_full_i  (align_full),
    .align_half_i  (align_half),
    .zq_error_i    (zq_error),
    .duty_error_i  (duty_error),
    .read_error_i  (read_error),
    .status_i      (status_o),
    .zq_ovr_we_o   (zq_ovr_we),
    .ovr_pu_o      (ovr_pu),
    .ovr_pd_o      (ovr_pd),
    .duty_ovr_we_o (duty_ovr_we),
    .ovr_code1_o   (ovr_code1),
    .ovr_code2_o   (ovr_code2),
    .ovr_code3_o   (ovr_code3),
    .read_ovr_we_o (read_ovr_we),
    .ovr_half_o    (ovr_half),
    .ovr_delay_o   (ovr_delay),
    .ovr_gate_o    (ovr_gate),
    .ovr_align_o   (ovr_align),
    .legs_pu_o,
    .legs_pd_o,
    .deemph_o,
    .start_o       (start),
    .override_o    (override)
  );

  // ZQ CALIBRATION
  logic [5:0] zq_tap, flip_tap0, flip_tap1;
  logic [1:0] zq_sel;
  logic       zq_chop;
  logic       zq_rep_en;
  logic [3:0] zq_rep_pu, zq_rep_pd;
  logic       cmp_dec;

  zq_cal u_zq_cal (
    .clk_i,
    .rst_ni        (rst_sync_n),
    .full_i        (zq_full),
    .update_i      (zq_update && !duty_busy),
    .round_i       (zq_round),
    .ovr_we_i      (zq_ovr_we),
    .ovr_pu_i      (ovr_pu),
    .ovr_pd_i      (ovr_pd),
    .busy_o        (zq_busy),
    .done_o        (zq_done),
    .error_o       (zq_error),
    .pu_code_o,
    .pd_code_o,
    .rep_en_o      (zq_rep_en),
    .rep_pu_code_o (zq_rep_pu),
    .rep_pd_code_o (zq_rep_pd),
    .tap_o         (zq_tap),
    .sel_o         (zq_sel),
    .chop_o        (zq_chop),
    .dec_i         (cmp_dec),
    .flip_tap0_o   (flip_tap0),
    .flip_tap1_o   (flip_tap1)
  );

  // DUTY LOOP
  logic [7:0] duty_word;
  logic [5:0] duty_tap;
  logic [1:0] duty_sel;
  logic       duty_chop;

  duty_loop #(.SettleClocks(DutySettleClocks)) u_duty_loop (
    .clk_i,
    .rst_ni        (rst_sync_n),
    .start_i       (duty_start),
    .ovr_we_i      (duty_ovr_we),
    .ovr_code1_i   (ovr_code1),
    .ovr_code2_i   (ovr_code2),
    .ovr_code3_i   (ovr_code3),
    .busy_o        (duty_busy),
    .done_o        (duty_done),
    .error_o       (duty_error),
    .phase_code1_o,
    .phase_code2_o,
    .phase_code3_o,
    .dqs_word_o    (duty_word),
    .det_en_o,
    .tap_o         (duty_tap),
    .sel_o         (duty_sel),
    .chop_o        (duty_chop),
    .dec_i         (cmp_dec),
    .flip_tap0_i   (flip_tap0),
    .flip_tap1_i   (flip_tap1)
  );

  // COMPARATOR SHARING
  // The duty loop runs only while the fast update is held off, so its busy flag alone picks the
  // owner. Both loops see every decision and each reads only its own.
  logic [5:0] cmp_tap;
  logic [1:0] cmp_sel;
  logic       cmp_chop;

  assign cmp_tap  = duty_busy ? duty_tap : zq_tap;
  assign cmp_sel  = duty_busy ? duty_sel : zq_sel;
  assign cmp_chop = duty_busy ? duty_chop : zq_chop;

  // COMPARATOR PORT
  // Levels go out on the falling edge and the decision comes back on the next falling edge, so a
  // comparison issued on rising edge k is read by either loop on rising edge k+2.
  cmp_port u_cmp_port (
    .clk_i,
    .rst_ni,
    .tap_i         (cmp_tap),
    .sel_i         (cmp_sel),
    .chop_i        (cmp_chop),
    .rep_en_i      (zq_rep_en),
    .rep_pu_code_i (zq_rep_pu),
    .rep_pd_code_i (zq_rep_pd),
    .tap_o         (bridge_tap_o),
    .sel_o         (cmp_sel_o),
    .chop_o        (cmp_chop_o),
    .rep_en_o,
    .rep_pu_code_o,
    .rep_pd_code_o,
    .dec_i         (cmp_dec_i),
    .dec_o         (cmp_dec)
  );

  // READ TRAINING
  logic [7:0] word;
  logic       word_valid;
  logic [4:0] gate;
  logic [2:0] align;
  logic       train_burst_start;

  read_train u_read_train (
    .clk_i,
    .rst_ni        (rst_sync_n),
    .start_i       (train_start),
    .rate_half_i,
    .ovr_we_i      (read_ovr_we),
    .ovr_half_i    (ovr_half),
    .ovr_delay_i   (ovr_delay),
    .ovr_gate_i    (ovr_gate),
    .ovr_align_i   (ovr_align),
    .busy_o        (train_busy),
    .done_o        (train_done_pulse),
    .error_o       (read_error),
    .delay_o       (rd_delay_o),
    .gate_o        (gate),
    .align_o       (align),
    .delay_full_o  (delay_full),
    .delay_half_o  (delay_half),
    .gate_full_o   (gate_full),
    .gate_half_o   (gate_half),
    .align_full_o  (align_full),
    .align_half_o  (align_half),
    .train_rd_o,
    .train_fixed_o,
    .word_i        (word),
    .valid_i       (word_valid),
    .burst_start_o (train_burst_start)
  );

  // READ GATE
  // window_q[k] is the read window k+1 clocks late. The gate opens gate[4:3] words after
  // window_q[0] and stays open one word longer than the window, so the DQS edges of the last
  // word still pass when the gate has been placed early in the preamble. The driver stays off
  // from the first clock of the window until one clock after the gate shuts, because the slice
  // delays the gate by up to 7 UI more.
  logic       window;
  logic [4:0] window_q;
  logic [1:0] gate_words;
  logic [5:0] ahead;                        // window_q taps at or before the gate's
  logic       gate_d, gate_q;
  logic       reading;
  logic       burst_start_q;

  assign window     = training ? train_rd_o : (active || wake) && rd_en_i;
  assign gate_words = gate[4:3];
  assign gate_d     = !idle && (window_q[gate_words] || window_q[3'(gate_words) + 3'd1]);
  assign ahead      = (6'd4 << gate_words) - 6'd1;
  assign reading    = window || |(window_q & ahead[4:0]) || gate_d || gate_q;

  always_ff @(posedge clk_i or negedge rst_sync_n)
    if (!rst_sync_n) begin
      window_q      <= '0;
      gate_q        <= 1'b0;
      burst_start_q <= 1'b0;
    end else begin
      window_q      <= {window_q[3:0], window};
      gate_q        <= gate_d;
      burst_start_q <= gate_d && !gate_q;
    end

  assign rd_gate_o    = gate_q;
  assign rd_gate_ui_o = gate[2:0];

  // READ DATA
  logic [3:0] nibble, nibble_next;
  logic       fifo_empty, fifo_pop, fifo_pair, fifo_pop_two;

  read_fifo u_read_fifo (
    .clk_rd_i,
    .nibble_i (rd_nibble_i),
    .clk_i,
    .rst_ni        (rst_sync_n),
    .pop_i         (fifo_pop),
    .pop_two_i     (fifo_pop_two),
    .nibble_o      (nibble),
    .nibble_next_o (nibble_next),
    .empty_o       (fifo_empty),
    .pair_o        (fifo_pair)
  );

  deser4to8 u_deser4to8 (
    .clk_i,
    .rst_ni        (rst_sync_n),
    .nibble_i      (nibble),
    .nibble_next_i (nibble_next),
    .empty_i       (fifo_empty),
    .pair_i        (fifo_pair),
    .pop_o         (fifo_pop),
    .pop_two_o     (fifo_pop_two),
    .align_i       (align),
    .burst_start_i (training ? train_burst_start : burst_start_q),
    .word_o        (word),
    .valid_o       (word_valid)
  );

  assign rd_word_o  = word;
  assign rd_valid_o = word_valid && !training;

  // WRITE SIDE
  // The driver is released during the duty loop only, so that DQS reaches the detector, and in
  // ACTIVE outside the read window.
  logic [7:0] tx_word_q;
  logic       tx_en_q;

  always_ff @(posedge clk_i or negedge rst_sync_n)
    if (!rst_sync_n) begin
      tx_word_q <= '0;
      tx_en_q   <= 1'b0;
    end else begin
      tx_word_q <= active && wr_valid_i ? wr_word_i : '0;
      tx_en_q   <= duty || (active && !reading);
    end

  assign tx_word_o     = tx_word_q;
  assign tx_en_o       = tx_en_q;
  assign tx_dqs_word_o = duty_busy ? duty_word : DqsToggle;

endmodule
