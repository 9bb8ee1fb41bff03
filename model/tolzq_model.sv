// Slice model around the logic: driver, channel and DRAM, receiver, ZQ replica and comparator, DQS duty.
`timescale 1ps/1fs

module tolzq_model (
  input  logic       clk_i,
  input  logic       rate_half_i,

  // BENCH CONDITIONS
  input  real        vdd_i,                 // V
  input  real        offset_mv_i,           // comparator offset at chop 0, mV
  input  int         zq_fault_i,            // 0 none, 1 zq open, 2 zq shorted
  input  real        skew1_ps_i,            // phase skew of phi1..phi3 against phi0, ps
  input  real        skew2_ps_i,
  input  real        skew3_ps_i,
  input  logic       stuck_i,               // duty detector output stuck
  input  logic       silent_i,              // DRAM sends nothing
  input  logic       listen_i,              // DRAM samples the written words

  // WRITE SIDE
  input  logic [7:0] tx_word_i,
  input  logic [7:0] tx_dqs_word_i,
  input  logic       tx_en_i,
  input  logic       deemph_i,
  input  logic [8:0] legs_pu_i,
  input  logic [8:0] legs_pd_i,
  input  logic [3:0] pu_code_i,
  input  logic [3:0] pd_code_i,
  input  logic [6:0] phase_code1_i,
  input  logic [6:0] phase_code2_i,
  input  logic [6:0] phase_code3_i,

  // CALIBRATION
  input  logic       rep_en_i,
  input  logic [3:0] rep_pu_code_i,
  input  logic [3:0] rep_pd_code_i,
  input  logic [5:0] bridge_tap_i,
  input  logic [1:0] cmp_sel_i,
  input  logic       cmp_chop_i,
  output logic       cmp_dec_o,
  input  logic       cmp_check_i,           // comparator level timing checked while high
  input  logic       det_en_i,

  // READ SIDE
  input  logic [6:0] rd_delay_i,
  input  logic       rd_gate_i,
  input  logic [2:0] rd_gate_ui_i,
  output logic       clk_rd_o,
  output logic [3:0] rd_nibble_o,

  // DRAM
  input  logic       dram_rd_i,             // read burst request, one clock a word
  input  logic       dram_fixed_i,          // the request is for the fixed training words
  output logic [7:0] dram_rx_word_o,        // word sampled from the write eye
  output logic       dram_rx_valid_o,
  output logic [7:0] dram_tx_word_o,        // word the DRAM sends on a read
  output logic       dram_tx_valid_o
);

  // ZQ REPLICA, BRIDGE AND COMPARATOR
  real avg_v;

  zq_model u_zq (
    .clk_i         (clk_i),
    .vdd_i         (vdd_i),
    .offset_mv_i   (offset_mv_i),
    .zq_fault_i    (zq_fault_i),
    .rep_en_i      (rep_en_i),
    .rep_pu_code_i (rep_pu_code_i),
    .rep_pd_code_i (rep_pd_code_i),
    .tap_i         (bridge_tap_i),
    .sel_i         (cmp_sel_i),
    .chop_i        (cmp_chop_i),
    .avg_i         (avg_v),
    .check_i       (cmp_check_i),
    .dec_o         (cmp_dec_o)
  );

  // DQS DUTY AND DETECTOR
  duty_model u_duty (
    .clk_i         (clk_i),
    .vdd_i         (vdd_i),
    .rate_half_i   (rate_half_i),
    .dqs_word_i    (tx_dqs_word_i),
    .det_en_i      (det_en_i),
    .phase_code1_i (phase_code1_i),
    .phase_code2_i (phase_code2_i),
    .phase_code3_i (phase_code3_i),
    .skew1_ps_i    (skew1_ps_i),
    .skew2_ps_i    (skew2_ps_i),
    .skew3_ps_i    (skew3_ps_i),
    .stuck_i       (stuck_i),
    .avg_o         (avg_v)
  );

  // WRITE PATH
  // The driver takes tx_word_i on the clk_word edge after the logic launched it, so a word
  // reaches the pad one word clock after tx_word_i changes. The lane bench puts the word edge to
  // pad delay at 1.004 ns at tt (schematic), within a few ps of that clock at full rate.
  // The driver announces only the slots whose level changes, and the channel holds the level
  // between them, so a clock of constant words costs nothing on the write path.
  int   slot;
  real  slot_edge_ps;
  real  level;
  real  v_far;
  logic write_sample;

  driver #(.EVERY_SLOT(1'b0)) u_driver (
    .clk_i       (clk_i),
    .rate_half_i (rate_half_i),
    .word_i      (tx_word_i),
    .en_i        (tx_en_i),
    .deemph_i    (deemph_i),
    .legs_pu_i   (legs_pu_i),
    .slot_o      (slot),
    .edge_o      (slot_edge_ps),
    .level_o     (level)
  );

  // The DRAM reads v_far only at its bit centres, which it announces 1 fs ahead, so the channel
  // sums its responses there alone instead of on a time step.
  channel #(.STEP_PS(0.0), .HOLD(1'b1)) u_channel (
    .update_i (write_sample),
    .slot_i   (slot),
    .edge_i   (slot_edge_ps),
    .level_i  (level),
    .v_o      (v_far)
  );

  // The DRAM samples each bit at the peak of the write pulse response
  //   t_c = t_peak + (R - 1) * T / 2, ps, R = 2 at half rate, T = pulse_write_ui_ps
  // The DRAM samples only while the bench listens, and the peak is found when it starts to, so
  // a run that checks no written word needs no write channel figures.
  real  peak_ps = 0.0;
  real  write_ui_ps = 0.0;
  real  write_centre_ps;
  logic dram_write;

  initial begin
    real best, value, grid_ps;
    int  points;
    wait (listen_i === 1'b1);
    grid_ps = parameters_pkg::get("pulse_write_step_ps");
    points = $rtoi(parameters_pkg::get("pulse_write_points_count") + 0.5);
    write_ui_ps = parameters_pkg::get("pulse_write_ui_ps");
    best = -1.0e9;
    for (int n = 0; n < points; n++) begin
      value = parameters_pkg::get($sformatf("pulse_write_t%0dps_mv", $rtoi(n * grid_ps + 0.5)));
      if (value > best) begin
        best = value;
        peak_ps = n * grid_ps;
      end
    end
  end

  assign write_centre_ps = rate_half_i ? peak_ps + write_ui_ps / 2.0 : peak_ps;
  assign dram_write = tx_en_i && listen_i;

  // DRAM
  logic dram_dq, dram_dqs, dram_drive;

  dram u_dram (
    .clk_i          (clk_i),
    .rate_half_i    (rate_half_i),
    .vdd_i          (vdd_i),
    .silent_i       (silent_i),
    .rd_i           (dram_rd_i),
    .fixed_i        (dram_fixed_i),
    .dq_o           (dram_dq),
    .dqs_o          (dram_dqs),
    .drive_o        (dram_drive),
    .tx_word_o      (dram_tx_word_o),
    .tx_valid_o     (dram_tx_valid_o),
    .v_far_i        (v_far),
    .wr_i           (dram_write),
    .wr_centre_ps_i (write_centre_ps),
    .wr_sample_o    (write_sample),
    .rx_word_o      (dram_rx_word_o),
    .rx_valid_o     (dram_rx_valid_o)
  );

  // READ PATH
  receiver u_receiver (
    .rate_half_i  (rate_half_i),
    .vdd_i        (vdd_i),
    .dram_dq_i    (dram_dq),
    .dram_dqs_i   (dram_dqs),
    .dram_drive_i (dram_drive),
    .rd_delay_i   (rd_delay_i),
    .rd_gate_i    (rd_gate_i),
    .rd_gate_ui_i (rd_gate_ui_i),
    .clk_rd_o     (clk_rd_o),
    .rd_nibble_o  (rd_nibble_o)
  );

endmodule
