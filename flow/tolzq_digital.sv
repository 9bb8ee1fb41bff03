// The slice's logic with the DQ and DQS serialisers, as the flow builds it.
module tolzq_digital (
  input  logic       clk_i,
  input  logic       clk_ser,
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

  output logic [3:0] dq_d_o,
  output logic [3:0] dq_d_tap_o,
  output logic [3:0] dqs_d_o,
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

  logic [7:0] tx_word, tx_dqs_word;

  tolzq_logic u_logic (
    .*,
    .tx_word_o     (tx_word),
    .tx_dqs_word_o (tx_dqs_word)
  );

  // SERIALISERS
  // DQS carries no tap, so its tap nibble is left open and synthesis removes those flops.
  ser8to4 u_ser_dq (
    .clk_word (clk_i),
    .clk_ser,
    .rst_n    (rst_ni),
    .deemph   (deemph_o),
    .word     (tx_word),
    .d        (dq_d_o),
    .d_tap    (dq_d_tap_o)
  );

  ser8to4 u_ser_dqs (
    .clk_word (clk_i),
    .clk_ser,
    .rst_n    (rst_ni),
    .deemph   (1'b0),
    .word     (tx_dqs_word),
    .d        (dqs_d_o),
    .d_tap    ()
  );

endmodule
