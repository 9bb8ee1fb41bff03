// Pairs read nibbles into words, dropping align_i bits at the start of each burst.
module deser4to8 (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [3:0] nibble_i,
  input  logic [3:0] nibble_next_i,
  input  logic       empty_i,
  input  logic       pair_i,
  output logic       pop_o,
  output logic       pop_two_o,
  input  logic [2:0] align_i,
  input  logic       burst_start_i,
  output logic [7:0] word_o,
  output logic       valid_o
);

  logic [2:0]  skip_q, skip_d;            // bits still to drop in this burst
  logic [3:0]  fill_q, fill_d;            // bits held, at most 15
  logic [14:0] held_q, held_d;            // oldest bit in bit 0
  logic [7:0]  word_q, word_d;
  logic        valid_q, valid_d;

  logic [2:0]  drop;
  logic [3:0]  kept;
  logic [14:0] joined;
  logic [3:0]  taken;

  // Two nibbles a clock keep up with clk_rd at either rate, so a burst's words leave at the
  // line rate and at most one word is ready a clock.
  assign pop_o = !empty_i;
  assign pop_two_o = pair_i;

  // BIT ACCUMULATOR
  // burst_start_i acts before a nibble taken in the same clock, so that nibble is the new burst's
  // first. It must come after the last nibble of the previous burst has been taken.
  always_comb begin
    skip_d  = burst_start_i ? align_i : skip_q;
    fill_d  = burst_start_i ? 4'd0 : fill_q;
    held_d  = burst_start_i ? '0 : held_q;
    word_d  = word_q;
    valid_d = 1'b0;
    drop    = '0;
    kept    = '0;
    joined  = held_d;
    taken   = '0;

    for (int n = 0; n < 2; n++) begin
      if (n == 0 ? pop_o : pop_two_o) begin
        taken  = n == 0 ? nibble_i : nibble_next_i;
        drop   = skip_d > 3'd4 ? 3'd4 : skip_d;
        kept   = 4'd4 - {1'b0, drop};
        joined = held_d | ({11'b0, taken >> drop} << fill_d);
        skip_d = skip_d - drop;
        fill_d = fill_d + kept;
        held_d = joined;
      end
    end

    if (fill_d >= 4'd8) begin
      word_d  = 8'(held_d);
      valid_d = 1'b1;
      held_d  = held_d >> 8;
      fill_d  = fill_d - 4'd8;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      skip_q  <= '0;
      fill_q  <= '0;
      held_q  <= '0;
      word_q  <= '0;
      valid_q <= 1'b0;
    end else begin
      skip_q  <= skip_d;
      fill_q  <= fill_d;
      held_q  <= held_d;
      word_q  <= word_d;
      valid_q <= valid_d;
    end

  assign word_o  = word_q;
  assign valid_o = valid_q;

endmodule
