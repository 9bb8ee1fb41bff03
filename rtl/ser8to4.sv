// Splits each word into two nibbles on clk_ser, sampling the word in the middle of its period.
module ser8to4 (
  input  logic       clk_word,
  input  logic       clk_ser,
  input  logic       rst_n,                // not used, the nibble phase needs no reset
  input  logic       deemph,               // static, from the register
  input  logic [7:0] word,
  output logic [3:0] d,
  output logic [3:0] d_tap
);

  logic       first_nibble;                // next clk_ser edge launches word[3:0]
  logic [1:0] held_rise;                   // word[5:4]
  logic [1:0] held_fall;                   // word[7:6]
  logic [1:0] next_rise, next_fall;
  logic [1:0] d_rise, d_fall;
  logic [1:0] tap_rise, tap_fall;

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

  assign next_rise = first_nibble ? word[1:0] : held_rise;
  assign next_fall = first_nibble ? word[3:2] : held_fall;

  // RISING HALF, BITS 0 AND 1
  // held_rise also samples on the rise at the word edge, but that sample is never read.
  always_ff @(posedge clk_ser) begin
    held_rise <= word[5:4];
    d_rise    <= next_rise;
  end

  // FALLING HALF, BITS 2 AND 3
  always_ff @(negedge clk_ser) begin
    held_fall <= word[7:6];
    d_fall    <= next_fall;
  end

  assign d = {d_fall, d_rise};

  // TAP NIBBLE
  // The tap nibble has its own flops on the same edges as d, because a tap mux fed from d would hold
  // each bit one window longer and race its latches. With deemph each tap bit is the inverse of the
  // bit ahead of it on the pin. For bit 0 that is the previous nibble's d[3], which is unknown after
  // a clock start.
  always_ff @(posedge clk_ser)
    tap_rise <= deemph ? ~{next_rise[0], d_fall[1]} : next_rise;

  always_ff @(negedge clk_ser)
    tap_fall <= deemph ? ~{next_fall[0], d_rise[1]} : next_fall;

  assign d_tap = {tap_fall, tap_rise};

endmodule
