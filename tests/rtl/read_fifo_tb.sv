// Self-checking testbench for read_fifo and deser4to8 on read bursts.
`timescale 1ps/1ps

module read_fifo_tb;

  parameter int WordPeriod = 1000;      // clk_word, ps
  parameter int RdPeriod   = 500;       // clk_rd while a burst runs, ps
  parameter int Bursts     = 120;
  parameter int Seed       = 20261220;

  localparam int RdSetup = 60;          // r[3:0] valid before the clk_rd rise
  localparam int RdHold  = 60;          // and after it, unknown otherwise
  localparam int DrainClocks = 80;

  logic       clk_word = 1'b0;
  logic       clk_rd   = 1'b0;
  logic       rst_n    = 1'b1;          // falls at 1 ps, so the clk_rd side resets with no clock
  logic [3:0] r        = 'x;
  logic       burst_start = 1'b0;
  logic [2:0] align    = '0;
  logic [3:0] nibble;
  logic       empty, pop, pair, pop_two;
  logic [3:0] nibble_next;
  logic [7:0] word;
  logic       valid;

  int seed = Seed;
  int errors = 0;
  int unknowns = 0;
  int words_checked = 0;
  int single_word_bursts = 0;
  int aligned_bursts = 0;
  int nibbles_sent = 0;
  int drain_clocks_max = 0;             // last nibble of an 8-word burst to its last word

  read_fifo u_fifo (
    .clk_rd_i (clk_rd),
    .nibble_i (r),
    .clk_i    (clk_word),
    .rst_ni   (rst_n),
    .pop_i         (pop),
    .pop_two_i     (pop_two),
    .nibble_o      (nibble),
    .nibble_next_o (nibble_next),
    .empty_o       (empty),
    .pair_o        (pair)
  );

  deser4to8 u_deser (
    .clk_i         (clk_word),
    .rst_ni        (rst_n),
    .nibble_i      (nibble),
    .nibble_next_i (nibble_next),
    .empty_i       (empty),
    .pair_i        (pair),
    .pop_o         (pop),
    .pop_two_o     (pop_two),
    .align_i       (align),
    .burst_start_i (burst_start),
    .word_o        (word),
    .valid_o       (valid)
  );

  // CLOCKS
  always #(WordPeriod / 2) clk_word = ~clk_word;

  // SCOREBOARD
  logic [7:0] expected [$];

  always @(posedge clk_word)
    if (rst_n) begin
      if (^{valid, empty, pop} === 1'bx) begin
        unknowns++;
        $display("ERROR unknown valid=%b empty=%b pop=%b at %0t ps", valid, empty, pop, $time);
      end
      if (valid === 1'b1) begin
        if (^word === 1'bx) begin
          unknowns++;
          $display("ERROR unknown word %b at %0t ps", word, $time);
        end
        if (expected.size() == 0) begin
          errors++;
          $display("ERROR word %h at %0t ps with none expected", word, $time);
        end else begin
          if (word !== expected[0]) begin
            errors++;
            $display("ERROR word %h at %0t ps, expected %h", word, $time, expected[0]);
          end
          void'(expected.pop_front());
          words_checked++;
        end
      end
    end

  // RX_DESER2 STAND-IN
  // The stream of a burst is `prefix` unknown bits, the data bits, then unknown bits up to a whole
  // nibble. clk_rd runs only for its nibbles, from a phase unrelated to clk_word.
  localparam int MaxBits = 8 * 8 + 7 + 3;

  task automatic send_burst(input int words, input int prefix);
    logic [MaxBits-1:0] stream;
    int length;
    logic [3:0] value;
    logic [7:0] data;
    int start_offset;
    length = 0;
    for (int i = 0; i < prefix; i++) begin
      stream[length] = $urandom(seed) % 2;
      length++;
    end
    for (int w = 0; w < words; w++) begin
      data = $urandom(seed);
      expected.push_back(data);
      for (int i = 0; i < 8; i++) begin
        stream[length] = data[i];
        length++;
      end
    end
    while (length % 4 != 0) begin
      stream[length] = $urandom(seed) % 2;
      length++;
    end

    start_offset = $urandom(seed) % WordPeriod;
    #(start_offset);
    for (int first = 0; first < length; first += 4) begin
      value = stream[first +: 4];
      #(RdPeriod / 2 - RdSetup) r = value;
      #(RdSetup) clk_rd = 1'b1;
      nibbles_sent++;
      #(RdHold) r = 'x;
      #(RdPeriod / 2 - RdHold) clk_rd = 1'b0;
    end
  endtask

  task automatic run_burst(input int words, input int prefix);
    int waited = 0;
    @(posedge clk_word);
    #1 align = 3'(prefix);
    burst_start = 1'b1;
    @(posedge clk_word);
    #1 burst_start = 1'b0;
    repeat ($urandom(seed) % 4) @(posedge clk_word);
    send_burst(words, prefix);
    while ((expected.size() > 0 || !empty) && waited < DrainClocks) begin
      @(posedge clk_word);
      waited++;
    end
    if (words == 8 && waited > drain_clocks_max)
      drain_clocks_max = waited;
    repeat (3) @(posedge clk_word);
    if (expected.size() > 0) begin
      errors++;
      $display("ERROR %0d words of a %0d-word burst never came out", expected.size(), words);
      expected.delete();
    end
    if (words == 1)
      single_word_bursts++;
    if (prefix != 0)
      aligned_bursts++;
  endtask

  // SEQUENCE
  int sizes [3] = '{1, 2, 8};

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk_word);
    if (^{valid, empty, pop, word} === 1'bx) begin
      unknowns++;
      $display("ERROR unknown output in reset");
    end
    #(WordPeriod / 4) rst_n = 1'b1;

    for (int n = 0; n < Bursts; n++)
      run_burst(sizes[n % 3], n < Bursts / 2 ? 0 : $urandom(seed) % 8);
    for (int prefix = 0; prefix < 8; prefix++)
      run_burst(1, prefix);

    $display("words_checked = %0d", words_checked);
    $display("single_word_bursts = %0d", single_word_bursts);
    $display("aligned_bursts = %0d", aligned_bursts);
    $display("nibbles_sent = %0d", nibbles_sent);
    $display("drain_clocks_max = %0d", drain_clocks_max);
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    // At either rate clk_rd brings two nibbles a word clock, and they must leave as fast.
    if (WordPeriod == 2 * RdPeriod && drain_clocks_max > 5) begin
      errors++;
      $display("ERROR an 8-word burst took %0d clocks to drain after its last nibble", drain_clocks_max);
    end
    if (errors == 0 && unknowns == 0 && words_checked == (Bursts / 3) * 11 + 8)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
