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

  logic [2:0]  skip_q;                     // bits still to drop in this burst
  logic [3:0]  fill_q;                     // bits held, at most 7 between clocks
  logic [14:0] held_q;                     // oldest bit in bit 0
  logic [7:0]  word_q;
  logic        valid_q;

  logic [2:0]  skip;
  logic [3:0]  fill;
  logic [14:0] held;
  logic [3:0]  count;                      // bits taken this clock, 0, 4 or 8
  logic [7:0]  taken;                      // oldest bit in bit 0
  logic [3:0]  drop;
  logic [14:0] joined;
  logic [3:0]  fill_next;
  logic        word_ready;
  logic [14:0] held_next;

  // Two nibbles a clock keep up with clk_rd at either rate, so a burst's words leave at the
  // line rate and at most one word is ready a clock.
  assign pop_o = !empty_i;
  assign pop_two_o = pair_i;

  // BIT ACCUMULATOR
  // burst_start_i acts before a nibble taken in the same clock, so that nibble is the new burst's
  // first. It must come after the last nibble of the previous burst has been taken. The nibbles
  // of a clock are joined first, so that one shift drops the leading bits and one shift places
  // the rest behind the held bits.
  assign skip = burst_start_i ? align_i : skip_q;
  assign fill = burst_start_i ? 4'd0 : fill_q;
  assign held = burst_start_i ? '0 : held_q;

  always_comb begin
    count = 4'd0;
    taken = '0;
    if (pop_two_o) begin
      count = 4'd8;
      taken = {nibble_next_i, nibble_i};
    end else if (pop_o) begin
      count = 4'd4;
      taken = {4'b0, nibble_i};
    end
  end

  assign drop       = {1'b0, skip} < count ? {1'b0, skip} : count;
  assign joined     = held | ({7'b0, taken >> drop} << fill);
  assign fill_next  = fill + count - drop;
  assign word_ready = fill_next >= 4'd8;
  assign held_next  = word_ready ? joined >> 8 : joined;

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      skip_q  <= '0;
      fill_q  <= '0;
      held_q  <= '0;
      word_q  <= '0;
      valid_q <= 1'b0;
    end else begin
      skip_q  <= skip - drop[2:0];
      fill_q  <= word_ready ? fill_next - 4'd8 : fill_next;
      held_q  <= held_next;
      valid_q <= word_ready;
      if (word_ready)
        word_q <= joined[7:0];
    end

  assign word_o  = word_q;
  assign valid_o = valid_q;

endmodule
