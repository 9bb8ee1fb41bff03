// Self-checking testbench for ser8to4.
`timescale 1ps/1ps

module ser8to4_tb;

  localparam int WordPeriod  = 1000;
  localparam int SerPeriod   = 500;
  localparam int Latency     = 500;     // launching clk_word edge to d[1:0] of the first nibble
  localparam int ValidFrom   = 400;     // word window after its clk_word edge
  localparam int ValidUntil  = 800;
  localparam int RandomWords = 200;
  parameter  int ReleaseDelay = 50;     // rst_n rise after a clk_word edge

  logic       clk_word = 1'b0;
  logic       clk_ser  = 1'b1;          // rises with clk_word
  logic       rst_n    = 1'b0;
  logic [7:0] word     = '0;
  logic [3:0] d;

  int errors = 0;
  int checks = 0;
  int unknowns = 0;
  int seed = 20261219;

  ser8to4 dut (.clk_word, .clk_ser, .rst_n, .word, .d);

  // CLOCKS
  always #(WordPeriod / 2) clk_word = ~clk_word;
  always #(SerPeriod / 2) clk_ser = ~clk_ser;

  // SCOREBOARD
  // Slot s of a word is d[1:0] for s = 0, 2 and d[3:2] for s = 1, 3, counted from the launch of
  // its first half-nibble.
  localparam int Slot = SerPeriod / 2;
  localparam int Slots = 2048;

  logic [1:0] expected [Slots];
  logic       booked [Slots];

  initial
    for (int n = 0; n < Slots; n++)
      booked[n] = 1'b0;

  task automatic book(input int edge_time, input logic [7:0] value);
    for (int s = 0; s < 4; s++) begin
      expected[(edge_time + Latency) / Slot + s] = value[2 * s +: 2];
      booked[(edge_time + Latency) / Slot + s] = 1'b1;
    end
  endtask

  // Each half-nibble is sampled 200 ps after its launch edge, inside its 500 ps of validity.
  task automatic check_slot(input int launch, input logic [1:0] got, input string name);
    if (^got === 1'bx) begin
      unknowns++;
      $display("ERROR unknown %s=%b at %0t ps", name, got, $time);
    end
    if (booked[launch / Slot]) begin
      checks++;
      if (got !== expected[launch / Slot]) begin
        errors++;
        if (errors <= 10)
          $display("ERROR at %0t ps: %s = %b, expected %b", launch, name, got,
                   expected[launch / Slot]);
      end
      booked[launch / Slot] = 1'b0;
    end
  endtask

  always @(posedge clk_ser)
    if (rst_n) begin
      #200 check_slot($time - 200, d[1:0], "d[1:0]");
    end

  always @(negedge clk_ser)
    if (rst_n) begin
      #200 check_slot($time - 200, d[3:2], "d[3:2]");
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

  initial begin
    repeat (4) @(posedge clk_word);
    #(ReleaseDelay);
    if (^d === 1'bx) begin
      unknowns++;
      $display("ERROR unknown d=%b at the end of reset", d);
    end
    rst_n = 1'b1;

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
    word = '0;
    repeat (3) @(posedge clk_word);

    for (int n = 0; n < Slots; n++)
      if (booked[n]) begin
        errors++;
        $display("ERROR half-nibble due at %0t ps never checked", n * Slot);
      end
    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    if (errors == 0 && unknowns == 0 && checks >= 4 * (RandomWords + 30))
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
