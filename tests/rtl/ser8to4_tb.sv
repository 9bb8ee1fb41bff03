// Self-checking testbench for ser8to4.
`timescale 1ps/1ps

module ser8to4_tb;

  localparam int WordPeriod  = 1000;
  localparam int SerPeriod   = 500;
  localparam int Latency     = 500;     // launching clk_word edge to d[1:0] of the first nibble
  localparam int ValidFrom   = 400;     // word window after its clk_word edge
  localparam int ValidUntil  = 800;
  localparam int RandomWords = 200;
  localparam int PassWords   = RandomWords + 30;
  parameter  int ReleaseDelay = 50;     // rst_n rise after a clk_word edge
  parameter  bit DeemphFirst  = 1'b0;   // deemph in reset and in the first pass

  logic       clk_word = 1'b0;
  logic       clk_ser  = 1'b1;          // rises with clk_word
  logic       rst_n    = 1'b0;
  logic       deemph   = DeemphFirst;
  logic [7:0] word     = '0;
  logic [3:0] d, d_tap;

  int errors = 0;
  int checks = 0;
  int tap_checks = 0;
  int crossings = 0;
  int unknowns = 0;
  int seed = 20261219;

  ser8to4 dut (.clk_word, .clk_ser, .rst_n, .deemph, .word, .d, .d_tap);

  // CLOCKS
  always #(WordPeriod / 2) clk_word = ~clk_word;
  always #(SerPeriod / 2) clk_ser = ~clk_ser;

  // SCOREBOARD
  // Slot s of a word is d[1:0] for s = 0, 2 and d[3:2] for s = 1, 3, counted from the launch of
  // its first half-nibble. An X in the tap expectation marks a bit that is not checked.
  localparam int Slot = SerPeriod / 2;
  localparam int Slots = 4096;

  logic [1:0] expected [Slots];
  logic [1:0] expected_tap [Slots];
  logic       booked [Slots];
  logic       booked_tap [Slots];
  logic       crossing [Slots];         // slot 0 with the tap of the previous word's bit 7
  logic       last_bit = 1'bx;          // last pin bit of the previous word

  initial
    for (int n = 0; n < Slots; n++) begin
      booked[n] = 1'b0;
      booked_tap[n] = 1'b0;
    end

  task automatic book(input int edge_time, input logic [7:0] value);
    logic [8:0] stream;
    int slot;
    stream = {value, last_bit};
    for (int s = 0; s < 4; s++) begin
      slot = (edge_time + Latency) / Slot + s;
      expected[slot] = value[2 * s +: 2];
      expected_tap[slot] = deemph ? ~stream[2 * s +: 2] : value[2 * s +: 2];
      booked[slot] = 1'b1;
      booked_tap[slot] = 1'b1;
      crossing[slot] = s == 0 && deemph && last_bit !== 1'bx;
    end
    last_bit = value[7];
  endtask

  function automatic bit tap_matches(input logic [1:0] got, input logic [1:0] want);
    for (int k = 0; k < 2; k++)
      if (want[k] !== 1'bx && got[k] !== want[k])
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic report_unknown(input logic [1:0] got, input string name);
    if (^got === 1'bx) begin
      unknowns++;
      $display("ERROR unknown %s=%b at %0t ps", name, got, $time);
    end
  endtask

  // Each half-nibble is sampled 200 ps after its launch edge, inside its 500 ps of validity.
  task automatic check_slot(input int launch, input logic [1:0] got, input logic [1:0] got_tap,
                            input string name);
    int slot = launch / Slot;
    report_unknown(got, name);
    report_unknown(got_tap, {name, " tap"});
    if (booked[slot]) begin
      checks++;
      if (got !== expected[slot]) begin
        errors++;
        if (errors <= 10)
          $display("ERROR at %0t ps: %s = %b, expected %b", launch, name, got, expected[slot]);
      end
      booked[slot] = 1'b0;
    end
    if (booked_tap[slot]) begin
      if (expected_tap[slot] !== 2'bxx)
        tap_checks++;
      if (crossing[slot] && expected_tap[slot][0] !== 1'bx)
        crossings++;
      if (!tap_matches(got_tap, expected_tap[slot])) begin
        errors++;
        if (errors <= 10)
          $display("ERROR at %0t ps: tap of %s = %b, expected %b (deemph %b)", launch, name, got_tap,
                   expected_tap[slot], deemph);
      end
      booked_tap[slot] = 1'b0;
    end
  endtask

  always @(posedge clk_ser)
    if (rst_n) begin
      #200 check_slot($time - 200, d[1:0], d_tap[1:0], "d[1:0]");
    end

  always @(negedge clk_ser)
    if (rst_n) begin
      #200 check_slot($time - 200, d[3:2], d_tap[3:2], "d[3:2]");
    end

  // STIMULUS
  // A word is unknown outside its window, so a read at any other time shows on d as X.
  task automatic send(input logic [7:0] value);
    int edge_time;
    @(posedge clk_word);
    edge_time = $time;
    book(edge_time, value);
    #(ValidFrom) word = value;
    #(ValidUntil - ValidFrom) word = 'x;
  endtask

  // deemph is a static level, so the taps already booked for later edges are not checked.
  task automatic set_deemph(input logic value);
    for (int n = $time / Slot + 1; n < Slots; n++)
      expected_tap[n] = 'x;
    deemph = value;
  endtask

  task automatic run_pass;
    repeat (3) send(8'h00);
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      send(8'h01 << bit_index);
      repeat (2) send(8'h00);
    end
    send(8'hff);
    send(8'h00);
    for (int n = 0; n < RandomWords; n++)
      send($random(seed));
    repeat (3) send(8'h00);
  endtask

  initial begin
    repeat (4) @(posedge clk_word);
    #(ReleaseDelay);
    if (^{d, d_tap} === 1'bx) begin
      unknowns++;
      $display("ERROR unknown d=%b d_tap=%b at the end of reset", d, d_tap);
    end
    rst_n = 1'b1;

    run_pass();
    set_deemph(!DeemphFirst);
    run_pass();
    word = '0;
    repeat (3) @(posedge clk_word);

    for (int n = 0; n < Slots; n++)
      if (booked[n] || booked_tap[n]) begin
        errors++;
        $display("ERROR half-nibble due at %0t ps never checked", n * Slot);
      end
    $display("checks = %0d", checks);
    $display("tap_checks = %0d", tap_checks);
    $display("crossings = %0d", crossings);
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    if (errors == 0 && unknowns == 0 && checks >= 8 * PassWords && tap_checks >= 8 * PassWords
        && crossings >= PassWords - 1)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
