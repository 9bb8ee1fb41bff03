// Self-checking testbench for prbs7.
`timescale 1ps/1ps

module prbs7_tb;

  localparam int Period = 1000;
  localparam logic [6:0] ReadSeed = 7'h05;   // the DRAM's read seed
  localparam logic [15:0] FirstBits = 16'h3040;   // from 1111111, bit 0 first in bit 0

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        gen_en = 1'b0;
  logic [7:0]  gen_word;
  logic        check_en = 1'b0;
  logic [7:0]  chk_word = '0;
  logic        check_clear = 1'b0;
  logic        locked;
  logic [15:0] count;

  int errors = 0;
  int unknowns = 0;

  prbs7 dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .gen_en_i      (gen_en),
    .gen_word_o    (gen_word),
    .check_en_i    (check_en),
    .chk_word_i    (chk_word),
    .check_clear_i (check_clear),
    .locked_o      (locked),
    .errors_o      (count)
  );

  always #(Period / 2) clk = ~clk;

  always @(posedge clk)
    if (^{gen_word, locked, count} === 1'bx) begin
      unknowns++;
      $display("ERROR unknown output at %0t ps", $time);
    end

  // REFERENCE
  // Written from the polynomial bit by bit, in the same order as scripts/prbs.py.
  logic [6:0] reference = ReadSeed;

  function automatic logic [7:0] reference_word();
    logic [7:0] word;
    for (int i = 0; i < 8; i++) begin
      word[i] = reference[6] ^ reference[5];
      reference = {reference[5:0], word[i]};
    end
    return word;
  endfunction

  task automatic expect_value(input string name, input int got, input int want);
    $display("%s = %0d", name, got);
    if (got != want) begin
      errors++;
      $display("ERROR %s is %0d, expected %0d", name, got, want);
    end
  endtask

  task automatic check_word(input logic [7:0] word);
    @(negedge clk);
    chk_word = word;
    check_en = 1'b1;
    @(negedge clk);
    check_en = 1'b0;
  endtask

  task automatic clear;
    @(negedge clk);
    check_clear = 1'b1;
    @(negedge clk);
    check_clear = 1'b0;
  endtask

  logic [7:0] first_words [127];

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // GENERATOR
    expect_value("gen_bits_0_to_7", gen_word, FirstBits[7:0]);
    @(negedge clk) gen_en = 1'b1;
    @(negedge clk) gen_en = 1'b0;
    expect_value("gen_bits_8_to_15", gen_word, FirstBits[15:8]);
    repeat (3) @(negedge clk);
    expect_value("gen_held", gen_word, FirstBits[15:8]);

    // 8 and 127 are coprime, so the word sequence repeats after 127 words.
    gen_en = 1'b1;
    for (int n = 0; n < 127; n++) begin
      first_words[n] = gen_word;
      @(negedge clk);
    end
    for (int n = 0; n < 127; n++) begin
      if (gen_word !== first_words[n]) begin
        errors++;
        $display("ERROR generator word %0d of the second period is %h, expected %h", n, gen_word,
                 first_words[n]);
      end
      @(negedge clk);
    end
    gen_en = 1'b0;

    // CHECKER
    expect_value("locked_after_reset", locked, 0);
    for (int n = 0; n < 40; n++)
      check_word(reference_word());
    expect_value("locked_clean", locked, 1);
    expect_value("errors_clean", count, 0);

    for (int n = 0; n < 40; n++)
      check_word(n == 10 ? reference_word() ^ 8'h10 : reference_word());
    expect_value("errors_one_flip", count, 1);

    check_en = 1'b0;
    repeat (5) @(negedge clk);
    expect_value("errors_idle", count, 1);

    clear();
    expect_value("errors_cleared", count, 0);
    expect_value("locked_cleared", locked, 0);
    check_word(reference_word() ^ 8'h80);
    expect_value("locked_first_word", locked, 1);
    expect_value("errors_seed_word_bit7", count, 1);
    for (int n = 0; n < 20; n++)
      check_word(reference_word());
    expect_value("errors_after_seed_word", count, 1);

    // A bit flipped inside the seed loses the sequence, so it must show as many errors.
    clear();
    check_word(reference_word() ^ 8'h08);
    for (int n = 0; n < 10; n++)
      check_word(reference_word());
    $display("errors_bad_seed = %0d", count);
    if (count < 10) begin
      errors++;
      $display("ERROR a wrong seed gave only %0d errors", count);
    end

    clear();
    for (int n = 0; n < 10; n++)
      check_word(8'h00);
    expect_value("locked_zero_stream", locked, 0);
    expect_value("errors_zero_stream", count, 0);
    for (int n = 0; n < 10; n++)
      check_word(reference_word());
    expect_value("locked_after_zeros", locked, 1);
    expect_value("errors_after_zeros", count, 0);

    // SATURATION
    // Each inverted word is 8 errors, so 8192 words reach the top and 9 more stay there. The count
    // is also read after 600 words, once the upper twelve bits have taken 300 carries.
    check_en = 1'b1;
    for (int n = 0; n < 8201; n++) begin
      if (n == 600)
        expect_value("errors_counting", count, 4800);
      chk_word = ~reference_word();
      @(negedge clk);
    end
    check_en = 1'b0;
    expect_value("errors_saturated", count, 65535);

    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    if (errors == 0 && unknowns == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
