// Splits each word into two nibbles on clk_ser, sampling the word in the middle of its period.
module ser8to4 (
  input  logic       clk_word,
  input  logic       clk_ser,
  input  logic       rst_n,                // not used, the nibble phase needs no reset
  input  logic [7:0] word,
  output logic [3:0] d
);

  logic       first_nibble;                // next clk_ser edge launches word[3:0]
  logic [1:0] held_rise;                   // word[5:4]
  logic [1:0] held_fall;                   // word[7:6]
  logic [1:0] d_rise, d_fall;

  // WORD TIMING
  // word is read on the clk_ser rise 500 ps after the clk_word edge that launched it and on the
  // fall 250 ps later, so it must be valid from 400 ps to 800 ps after that edge (twice these
  // times at half rate). The window opens 100 ps before the rise because word[1:0] passes a
  // multiplexer on its way to the d flops. d[1:0] of word[1:0] leaves on that rise, 500 ps after
  // the word edge.

  // NIBBLE PHASE
  // clk_word is sampled as data on the clk_ser fall, 250 ps from either of its edges. The phase
  // then follows the clocks alone, so rst_n may be released at any time, and after a clock stop
  // or rate change the phase is right again from the first clk_ser fall.
  always_ff @(negedge clk_ser)
    first_nibble <= clk_word;

  // RISING HALF, BITS 0 AND 1
  // held_rise also samples on the rise at the word edge, but that sample is never read.
  always_ff @(posedge clk_ser) begin
    held_rise <= word[5:4];
    d_rise    <= first_nibble ? word[1:0] : held_rise;
  end

  // FALLING HALF, BITS 2 AND 3
  always_ff @(negedge clk_ser) begin
    held_fall <= word[7:6];
    d_fall    <= first_nibble ? word[3:2] : held_fall;
  end

  assign d = {d_fall, d_rise};

endmodule
