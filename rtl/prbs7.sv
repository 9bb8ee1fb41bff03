// PRBS7 (x^7 + x^6 + 1) word generator and self-seeding checker, bit 0 of a word first.
module prbs7 #(
  parameter logic [6:0] Seed = 7'h7F      // generator state after reset, never zero
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        gen_en_i,
  output logic [7:0]  gen_word_o,
  input  logic        check_en_i,
  input  logic [7:0]  chk_word_i,
  input  logic        check_clear_i,
  output logic        locked_o,
  output logic [15:0] errors_o
);

  // STATE ORDER
  // Bit 6 of a state is the oldest of the last seven bits, so the next bit is state[6] ^ state[5]
  // and the state shifts left.
  function automatic logic [14:0] step_word(input logic [6:0] state);   // {next state, word}
    logic [6:0] next;
    logic [7:0] word;
    next = state;
    for (int i = 0; i < 8; i++) begin
      word[i] = next[6] ^ next[5];
      next = {next[5:0], word[i]};
    end
    return {next, word};
  endfunction

  // GENERATOR
  logic [6:0] gen_state_q, gen_state_d;

  assign {gen_state_d, gen_word_o} = step_word(gen_state_q);

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni)
      gen_state_q <= Seed;
    else if (gen_en_i)
      gen_state_q <= gen_state_d;

  // CHECKER
  // Once seeded, the checker runs on its own prediction, so a flipped bit is counted once and not
  // again when it leaves the state. A seed of seven zeros would predict zeros for ever and pass a
  // stuck-low line, so it is refused and the next word is tried.
  logic [6:0]  chk_state_q, chk_state_d;
  logic        locked_q, locked_d;
  logic [15:0] errors_q, errors_d;
  logic [6:0]  seed;
  logic [7:0]  expected;
  logic [6:0]  predicted_state;
  logic [3:0]  mismatches;
  logic [15:0] base;
  logic [4:0]  low_sum;
  logic        upper_full;
  logic [11:0] upper_next;
  logic [6:0]  seeded_state;
  logic        seed_mismatch;

  assign seed = {chk_word_i[0], chk_word_i[1], chk_word_i[2], chk_word_i[3], chk_word_i[4],
                 chk_word_i[5], chk_word_i[6]};
  assign {predicted_state, expected} = step_word(chk_state_q);
  assign seeded_state  = {seed[5:0], seed[6] ^ seed[5]};
  assign seed_mismatch = chk_word_i[7] ^ seed[6] ^ seed[5];

  always_comb begin
    chk_state_d = chk_state_q;
    locked_d    = check_clear_i ? 1'b0 : locked_q;
    mismatches  = '0;

    if (check_en_i) begin
      if (!locked_d) begin
        if (seed != '0) begin
          locked_d    = 1'b1;
          chk_state_d = seeded_state;
          mismatches  = {3'b000, seed_mismatch};
        end
      end else begin
        chk_state_d = predicted_state;
        for (int i = 0; i < 8; i++)
          mismatches = mismatches + {3'b000, chk_word_i[i] ^ expected[i]};
      end
    end
  end

  // SATURATING COUNT
  // A word adds at most 8, so only the carry out of the low four bits reaches the upper twelve.
  // Their increment and all-ones test are formed from the register alongside the mismatch count.
  // The increment is written out bit by bit, because base + 1 here gave a slower netlist in the
  // kit's stock synthesis.
  function automatic logic [11:0] increment(input logic [11:0] value);
    logic carry;
    carry = 1'b1;
    for (int i = 0; i < 12; i++) begin
      increment[i] = value[i] ^ carry;
      carry = carry & value[i];
    end
  endfunction

  assign base       = check_clear_i ? '0 : errors_q;
  assign low_sum    = {1'b0, base[3:0]} + {1'b0, mismatches};
  assign upper_full = &base[15:4];
  assign upper_next = increment(base[15:4]);
  assign errors_d   = !low_sum[4] ? {base[15:4], low_sum[3:0]}
                    : upper_full  ? 16'hFFFF
                    :               {upper_next, low_sum[3:0]};

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      chk_state_q <= '0;
      locked_q    <= 1'b0;
      errors_q    <= '0;
    end else begin
      chk_state_q <= chk_state_d;
      locked_q    <= locked_d;
      errors_q    <= errors_d;
    end

  assign locked_o = locked_q;
  assign errors_o = errors_q;

endmodule
