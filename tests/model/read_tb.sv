// Testbench of the read models: the DRAM answers bursts, the receiver turns them into nibbles.
`timescale 1ps/1fs

module read_tb;

  // CONDITIONS
  logic       clk = 1'b0;
  logic       rate_half = 1'b0;
  real        vdd = 0.7;
  logic       silent = 1'b0;
  logic       rd = 1'b0, fixed = 1'b0;
  logic [6:0] code = 7'd22;
  logic [4:0] gate_position = 5'd7;
  string      test_case;

  // DUT
  logic       dq, dqs, drive, clk_rd, dram_tx_valid, dram_rx_valid, wr = 1'b0, wr_sample;
  logic [3:0] nibble;
  logic [7:0] dram_tx_word, dram_rx_word;
  real        v_far = 0.0;
  real        wr_centre = 700.0;

  dram u_dram (
    .clk_i (clk), .rate_half_i (rate_half), .vdd_i (vdd), .silent_i (silent),
    .rd_i (rd), .fixed_i (fixed), .dq_o (dq), .dqs_o (dqs), .drive_o (drive),
    .tx_word_o (dram_tx_word), .tx_valid_o (dram_tx_valid),
    .v_far_i (v_far), .wr_i (wr), .wr_centre_ps_i (wr_centre), .wr_sample_o (wr_sample),
    .rx_word_o (dram_rx_word), .rx_valid_o (dram_rx_valid)
  );

  // The gate as the logic makes it: gate[4:3] words after the request, one word longer than it,
  // moved later by gate[2:0] UI in the slice
  logic [4:0] window_q = '0;
  logic       gate = 1'b0;
  always @(posedge clk) begin
    window_q <= {window_q[3:0], rd};
    gate     <= window_q[gate_position[4:3]] || window_q[gate_position[4:3] + 1];
  end

  receiver u_receiver (
    .rate_half_i (rate_half), .vdd_i (vdd), .dram_dq_i (dq), .dram_dqs_i (dqs), .dram_drive_i (drive),
    .rd_delay_i (code), .rd_gate_i (gate), .rd_gate_ui_i (gate_position[2:0]),
    .clk_rd_o (clk_rd), .rd_nibble_o (nibble)
  );

  // CLOCK
  always #(rate_half ? 1000 : 500) clk = ~clk;

  function automatic real unit_ps();
    return rate_half ? 250.0 : 125.0;
  endfunction

  // RECORDS
  logic [7:0] sent_q[$];
  logic [3:0] nibbles_q[$];
  real        clk_rd_times_q[$];
  real        strobe_fall_times_q[$];
  real        nibble_change_q[$];
  real        first_dqs_rise = -1.0, first_drive = -1.0, request_time = -1.0;

  always @(posedge clk) if (dram_tx_valid) sent_q.push_back(dram_tx_word);
  always @(posedge clk_rd) if ($realtime > 0) begin
    nibbles_q.push_back(nibble);
    clk_rd_times_q.push_back($realtime);
  end
  always @(negedge u_receiver.dqs_d) if ($realtime > 0) strobe_fall_times_q.push_back($realtime);
  always @(nibble) if ($realtime > 0) nibble_change_q.push_back($realtime);
  always @(posedge dqs) if (first_dqs_rise < 0.0) first_dqs_rise = $realtime;
  always @(posedge drive) if (first_drive < 0.0) first_drive = $realtime;

  task automatic clear();
    sent_q.delete();
    nibbles_q.delete();
    clk_rd_times_q.delete();
    strobe_fall_times_q.delete();
    nibble_change_q.delete();
    first_dqs_rise = -1.0;
    first_drive = -1.0;
  endtask

  // One burst of words, then enough clocks for the gate, the postamble and the reset timer
  task automatic burst(int words, bit fixed_words);
    @(posedge clk);
    rd    <= 1'b1;
    fixed <= fixed_words;
    @(posedge clk);
    request_time = $realtime;
    repeat (words - 1) @(posedge clk);
    rd    <= 1'b0;
    fixed <= 1'b0;
    repeat (10) @(posedge clk);
  endtask

  // Bit errors of the nibbles against the words sent, four for every nibble missing or extra
  function automatic int bit_errors();
    int errors, bits_sent, index;
    logic [3:0] got;
    logic [7:0] word;
    bits_sent = 8 * sent_q.size();
    errors = 0;
    for (int n = 0; n < nibbles_q.size() && 4 * n < bits_sent; n++) begin
      got = nibbles_q[n];
      for (int k = 0; k < 4; k++) begin
        index = 4 * n + k;
        word = sent_q[index / 8];
        if (got[k] !== word[index % 8]) errors++;
      end
    end
    if (4 * nibbles_q.size() > bits_sent) errors += 4 * nibbles_q.size() - bits_sent;
    else errors += bits_sent - 4 * nibbles_q.size();
    return errors;
  endfunction

  // CASES
  task automatic run_window();
    int first, last, passing, errors;
    first = -1;
    last = -1;
    passing = 0;
    for (int c = 0; c < 128; c++) begin
      code = c;
      clear();
      burst(4, 1'b0);
      errors = bit_errors();
      if (errors == 0) begin
        passing++;
        if (first < 0) first = c;
        last = c;
      end
    end
    $display("window_first_code = %0d", first);
    $display("window_last_code = %0d", last);
    $display("window_codes = %0d", passing);
  endtask

  task automatic run_gate();
    int first, last, passing, errors;
    first = -1;
    last = -1;
    passing = 0;
    for (int g = 0; g < 32; g++) begin
      gate_position = g;
      clear();
      burst(2, 1'b1);
      errors = bit_errors();
      $display("gate%0d_errors = %0d", g, errors);
      $display("gate%0d_nibbles = %0d", g, nibbles_q.size());
      if (errors == 0) begin
        passing++;
        if (first < 0) first = g;
        last = g;
      end
    end
    $display("gate_first = %0d", first);
    $display("gate_last = %0d", last);
    $display("gate_positions = %0d", passing);
  endtask

  task automatic run_data();
    clear();
    burst(19, 1'b0);
    $display("data_words = %0d", sent_q.size());
    $display("data_nibbles = %0d", nibbles_q.size());
    $display("data_errors = %0d", bit_errors());
    for (int n = 0; n < 4; n++) $display("data_word%0d = %0d", n, sent_q[n]);
    $display("first_dqs_ui = %0.3f", (first_dqs_rise - request_time) / unit_ps());
    $display("first_drive_ui = %0.3f", (first_drive - request_time) / unit_ps());
    // clk_rd after the second falling strobe edge of each nibble, r settled before it
    $display("clk_rd_after_strobe_ps = %0.3f", clk_rd_times_q[0] - strobe_fall_times_q[1]);
    $display("nibble_before_clk_rd_ps = %0.3f", clk_rd_times_q[1] - nibble_change_q[1]);
    $display("lost_edges = %0d", u_receiver.lost_edges);
    clear();
    burst(2, 1'b1);
    $display("fixed_word0 = %0d", sent_q[0]);
    $display("fixed_word1 = %0d", sent_q[1]);
    $display("fixed_errors = %0d", bit_errors());
  endtask

  task automatic run_silent();
    silent = 1'b1;
    clear();
    burst(2, 1'b1);
    $display("silent_words = %0d", sent_q.size());
    $display("silent_nibbles = %0d", nibbles_q.size());
    $display("silent_drive = %0d", first_drive >= 0.0);
  endtask

  // Slicer offsets: at the instant DQ rises through vdd/2 + 20 mV the even slicer (+45 mV) reads
  // 0 and the odd one (-45 mV) reads 1; 20 mV below vdd/2, the odd one still reads 1 and at
  // vdd/2 - 70 mV it reads 0.
  task automatic run_offset();
    real t;
    clear();
    burst(1, 1'b1);                            // 0x2d: bit 0 is 1 after a low preamble
    t = first_drive;
    while (u_receiver.dq_v(t) < vdd / 2.0 + 0.020) t += 0.05;
    $display("even_at_plus20 = %0d", u_receiver.decide(t - u_receiver.aperture_centre_ps_q, 45.0));
    $display("odd_at_plus20 = %0d", u_receiver.decide(t - u_receiver.aperture_centre_ps_q, -45.0));
    t = first_drive;
    while (u_receiver.dq_v(t) < vdd / 2.0 - 0.020) t += 0.05;
    $display("odd_at_minus20 = %0d", u_receiver.decide(t - u_receiver.aperture_centre_ps_q, -45.0));
    t = first_drive;
    while (u_receiver.dq_v(t) < vdd / 2.0 - 0.070) t += 0.05;
    $display("odd_at_minus70 = %0d", u_receiver.decide(t - u_receiver.aperture_centre_ps_q, -45.0));
  endtask

  // Write: the far end follows the words sent, one level per bit, centred on the DRAM's samples
  logic [7:0] written_q[$];
  logic [7:0] write_words [3] = '{8'h2d, 8'hb1, 8'h0f};
  real        launch;

  always @(posedge clk) if (dram_rx_valid) written_q.push_back(dram_rx_word);

  task automatic run_write();
    for (int n = 0; n < 3; n++) begin
      @(posedge clk);
      wr <= 1'b1;
      launch = $realtime + 2.0 * unit_ps() * 4.0;
      for (int k = 0; k < 8; k++)
        v_far <= #(launch - $realtime + wr_centre + (k - 0.5) * unit_ps()) (write_words[n][k] ? vdd : 0.0);
    end
    @(posedge clk);
    wr <= 1'b0;
    repeat (8) @(posedge clk);
    $display("write_words = %0d", written_q.size());
    foreach (written_q[n]) $display("write_word%0d = %0d", n, written_q[n]);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", test_case)) $fatal(1, "no +case");
    if ($test$plusargs("half")) rate_half = 1'b1;
    void'($value$plusargs("gate=%d", gate_position));
    void'($value$plusargs("code=%d", code));
    repeat (4) @(posedge clk);
    if (test_case == "window") run_window();
    else if (test_case == "gate") run_gate();
    else if (test_case == "data") run_data();
    else if (test_case == "silent") run_silent();
    else if (test_case == "offset") run_offset();
    else if (test_case == "write") run_write();
    else $fatal(1, "unknown case %s", test_case);
    $display("done = 1");
    $finish;
  end

endmodule
