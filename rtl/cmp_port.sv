// Falling-edge interface between the calibration loops and the comparator's pins.
module cmp_port (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [5:0] tap_i,
  input  logic [1:0] sel_i,
  input  logic       chop_i,
  input  logic       rep_en_i,
  input  logic [3:0] rep_pu_code_i,
  input  logic [3:0] rep_pd_code_i,
  output logic [5:0] tap_o,
  output logic [1:0] sel_o,
  output logic       chop_o,
  output logic       rep_en_o,
  output logic [3:0] rep_pu_code_o,
  output logic [3:0] rep_pd_code_o,
  input  logic       dec_i,                // comparator output, decided at the rising edge
  output logic       dec_o
);

  localparam logic [3:0] ResetCode = 4'd6;

  // LEVELS AND DECISION
  // The levels settle for half a clock before the rising edge that decides on them, and the
  // decision is taken at the next falling edge, while chop still holds the level that the
  // comparator's output gates used. dec_o is read by the loops at the following rising edge, a
  // half-cycle path, so nothing but a flop may sit behind it.
  always_ff @(negedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      tap_o         <= 6'd16;
      sel_o         <= 2'd0;
      chop_o        <= 1'b0;
      rep_en_o      <= 1'b0;
      rep_pu_code_o <= ResetCode;
      rep_pd_code_o <= ResetCode;
      dec_o         <= 1'b0;
    end else begin
      tap_o         <= tap_i;
      sel_o         <= sel_i;
      chop_o        <= chop_i;
      rep_en_o      <= rep_en_i;
      rep_pu_code_o <= rep_pu_code_i;
      rep_pd_code_o <= rep_pd_code_i;
      dec_o         <= dec_i;
    end

endmodule
