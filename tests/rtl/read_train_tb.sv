// Self-checking testbench for read_train with read_fifo and deser4to8 on a behavioural receiver.
`timescale 1ps/1fs

module read_train_tb;

  parameter int ReplyClocks = 32;
  parameter int DelayStep   = 1;
  parameter int Seed        = 20261220;

  localparam int PrbsWords = 4;
  localparam int MaxClocks = 60000;         // one training, counted in word clocks
  localparam real GateOffsetUi = 0.3;       // gate opening after its UI step, slice delay
  localparam real ClkRdDelay   = 170.0;     // last strobe edge of a nibble to clk_rd, ps
  localparam real RdSetup      = 60.0;
  localparam logic [6:0] ReadSeed = 7'h05;

  // RECEIVER SETTINGS
  // The strobe delay of code c is StrobeZero + c * StrobeStep. A bit is read cleanly when the
  // delayed strobe lands more than Margin within_bit it, counted from DqLag after its strobe edge;
  // within_bit the margin it reads inverted. Outside the burst the line reads random bits.
  real ui          = 125.0;
  real strobe_zero = 30.0;
  real strobe_step = 2.0;
  real dq_lag      = 0.0;
  real margin      = 20.5;
  int  first_edge  = 20;                    // first strobe edge, UI after the request edge
  int  prefix_bits   = 0;                     // unknown bits ahead of a burst, and after it to a nibble
  bit  silent      = 1'b0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       rate_half = 1'b0;
  logic       ovr_we = 1'b0;
  logic       ovr_half = 1'b0;
  logic [6:0] ovr_delay = '0;
  logic [4:0] ovr_gate = '0;
  logic [2:0] ovr_align = '0;
  logic       busy, done, read_error;
  logic [6:0] delay, delay_full, delay_half;
  logic [4:0] gate, gate_full, gate_half;
  logic [2:0] align, align_full, align_half;
  logic       train_rd, train_fixed, burst_start;
  logic       clk_rd = 1'b0;
  logic [3:0] r = 'x;
  logic [3:0] nibble;
  logic       empty, pop, pair, pop_two;
  logic [3:0] nibble_next;
  logic [7:0] word;
  logic       valid;

  int seed = Seed;
  int errors = 0;
  int unknowns = 0;
  int trainings = 0;
  int bursts = 0;

  read_train #(
    .PrbsWords   (PrbsWords),
    .ReplyClocks (ReplyClocks),
    .DelayStep   (DelayStep)
  ) dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .start_i       (start),
    .rate_half_i   (rate_half),
    .ovr_we_i      (ovr_we),
    .ovr_half_i    (ovr_half),
    .ovr_delay_i   (ovr_delay),
    .ovr_gate_i    (ovr_gate),
    .ovr_align_i   (ovr_align),
    .busy_o        (busy),
    .done_o        (done),
    .error_o       (read_error),
    .delay_o       (delay),
    .gate_o        (gate),
    .align_o       (align),
    .delay_full_o  (delay_full),
    .delay_half_o  (delay_half),
    .gate_full_o   (gate_full),
    .gate_half_o   (gate_half),
    .align_full_o  (align_full),
    .align_half_o  (align_half),
    .train_rd_o    (train_rd),
    .train_fixed_o (train_fixed),
    .word_i        (word),
    .valid_i       (valid),
    .burst_start_o (burst_start)
  );

  read_fifo u_fifo (
    .clk_rd_i (clk_rd),
    .nibble_i (r),
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .pop_i         (pop),
    .pop_two_i     (pop_two),
    .nibble_o      (nibble),
    .nibble_next_o (nibble_next),
    .empty_o       (empty),
    .pair_o        (pair)
  );

  deser4to8 u_deser (
    .clk_i         (clk),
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

  // WORD CLOCK
  always begin
    #(4.0 * ui) clk = ~clk;
  end

  always @(posedge clk)
    if (rst_n && ^{busy, done, read_error, delay, gate, align, delay_full, delay_half, gate_full,
                   gate_half, align_full, align_half, train_rd, train_fixed, burst_start} === 1'bx)
    begin
      unknowns++;
      if (unknowns <= 5)
        $display("ERROR unknown read_train output at %0t ps", $time);
    end

  // REQUEST LENGTH
  int  request_clocks = 0;
  logic request_fixed;

  always @(posedge clk) begin
    if (train_rd === 1'b1) begin
      if (request_clocks == 0)
        request_fixed = train_fixed;
      request_clocks++;
    end else if (request_clocks != 0) begin
      if (request_clocks != (request_fixed ? 2 : PrbsWords)) begin
        errors++;
        $display("ERROR training request of %0d clocks (fixed %b)", request_clocks, request_fixed);
      end
      request_clocks = 0;
    end
  end

  // DRAM
  logic [6:0] dram_state = ReadSeed;

  function automatic logic dram_bit();
    logic value;
    value = dram_state[6] ^ dram_state[5];
    dram_state = {dram_state[5:0], value};
    return value;
  endfunction

  function automatic logic dq_at(input real when, input real burst_edge, input int count,
                                 input logic [31:0] data);
    real    position, within_bit;
    int     index;
    position = when - burst_edge - dq_lag;
    index = $rtoi(position / ui + 1000.0) - 1000;
    within_bit = position - index * ui;
    if (index < 0 || index >= count)
      return 1'($urandom(seed));
    if (within_bit <= margin || within_bit >= ui - margin)
      return !data[index];
    return data[index];
  endfunction

  // RECEIVER AND RX_DESER2
  // The gate opens GateOffsetUi after the gate position's UI and stays open one word past the
  // burst. A gate open before the preamble catches one extra edge from the undriven line.
  task automatic deliver(input real request_time, input int words, input bit fixed,
                         input int gate_ui, input int code);
    logic [31:0] data;
    real edge_time [40];
    logic stream [48];
    real stream_time [48];
    int edges, length;
    real burst_edge, preamble, gate_open, gate_close, strobe_delay;
    logic [3:0] value;
    real rise;

    for (int i = 0; i < 8 * words; i++)
      data[i] = fixed ? (i < 8 ? 8'h2D >> i : 8'hB1 >> (i - 8)) : dram_bit();

    burst_edge    = request_time + first_edge * ui;
    preamble = burst_edge - 4.0 * ui;
    gate_open     = request_time + (gate_ui + GateOffsetUi) * ui;
    gate_close    = gate_open + (8 * words + 8) * ui;
    strobe_delay   = strobe_zero + code * strobe_step;

    edges = 0;
    if (!silent) begin
      if (gate_open < preamble && preamble < gate_close) begin
        edge_time[edges] = preamble;
        edges++;
      end
      for (int j = 0; j < 8 * words; j++)
        if (gate_open < burst_edge + j * ui && burst_edge + j * ui < gate_close) begin
          edge_time[edges] = burst_edge + j * ui;
          edges++;
        end
    end

    length = 0;
    for (int i = 0; i < prefix_bits && edges > 0; i++) begin
      stream[length] = 1'($urandom(seed));
      stream_time[length] = edge_time[0] + strobe_delay;
      length++;
    end
    for (int k = 0; k < edges; k++) begin
      stream[length] = dq_at(edge_time[k] + strobe_delay, burst_edge, 8 * words, data);
      stream_time[length] = edge_time[k] + strobe_delay;
      length++;
    end

    while (prefix_bits > 0 && length % 4 != 0) begin
      stream[length] = 1'($urandom(seed));
      stream_time[length] = stream_time[length - 1] + ui;
      length++;
    end

    for (int n = 0; n + 4 <= length; n += 4) begin
      for (int i = 0; i < 4; i++)
        value[i] = stream[n + i];
      rise = stream_time[n + 3] + ClkRdDelay;
      if (rise - RdSetup < $realtime) begin
        errors++;
        $display("ERROR testbench nibble due %0.1f ps in the past", $realtime - rise + RdSetup);
        rise = $realtime + RdSetup;
      end
      #(rise - RdSetup - $realtime) r = value;
      #(RdSetup) clk_rd = 1'b1;
      #(RdSetup) r = 'x;
      #(ui - RdSetup) clk_rd = 1'b0;
    end
  endtask

  logic rd_before = 1'b0;

  always @(posedge clk)
    rd_before <= train_rd;

  initial
    forever begin
      @(posedge clk);
      if (train_rd === 1'b1 && rd_before === 1'b0) begin
        bursts++;
        deliver($realtime, train_fixed ? 2 : PrbsWords, train_fixed, gate, delay);
      end
    end

  // EXPECTED PLACEMENT
  // Window k holds the swept codes whose strobe lands cleanly in bit j + k for strobe edge j.
  function automatic int window_edge(input int k, input bit upper);
    real x;
    int found = -1;
    for (int c = 0; c < 128; c += DelayStep) begin
      x = strobe_zero + c * strobe_step - dq_lag - k * ui;
      if (x > margin && x < ui - margin) begin
        if (found < 0 || upper)
          found = c;
      end
    end
    return found;
  endfunction

  function automatic int expected_code();
    int low0, high0, low1, high1;
    low0  = window_edge(0, 0);
    high0 = window_edge(0, 1);
    low1  = window_edge(1, 0);
    high1 = window_edge(1, 1);
    if (low0 > 0)
      return (low0 + high0) / 2;
    return (low1 + high1) / 2 - (high1 - high0);
  endfunction

  // CHECKS
  task automatic expect_value(input string name, input int got, input int want);
    if (got != want) begin
      errors++;
      $display("ERROR %s is %0d, expected %0d", name, got, want);
    end
  endtask

  task automatic train(input string name, input bit half);
    int clocks = 0;
    int bursts_before = bursts;
    @(negedge clk);
    rate_half = half;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (done !== 1'b1 && clocks < MaxClocks) begin
      @(negedge clk);
      clocks++;
    end
    if (done !== 1'b1) begin
      errors++;
      $display("ERROR %s: no done within %0d clocks", name, MaxClocks);
    end
    if (busy !== 1'b0) begin
      errors++;
      $display("ERROR %s: still busy after done", name);
    end
    trainings++;
    $display("%s_bursts = %0d", name, bursts - bursts_before);
    $display("%s_clocks = %0d", name, clocks);
  endtask

  task automatic expect_trained(input string name, input bit half, input int code, input int gate_ui,
                                input int alignment);
    real landing;
    expect_value({name, " read_error"}, read_error, 0);
    expect_value({name, " delay"}, half ? delay_half : delay_full, code);
    expect_value({name, " gate"}, half ? gate_half : gate_full, gate_ui);
    expect_value({name, " align"}, half ? align_half : align_full, alignment);
    landing = strobe_zero + (half ? delay_half : delay_full) * strobe_step - dq_lag;
    $display("%s_delay_code = %0d", name, half ? delay_half : delay_full);
    $display("%s_gate_ui = %0d", name, half ? gate_half : gate_full);
    $display("%s_align = %0d", name, half ? align_half : align_full);
    $display("%s_strobe_from_bit_centre_ps = %0.1f", name, landing - ui / 2.0);
    if (landing - ui / 2.0 > 1.5 * strobe_step * DelayStep
        || ui / 2.0 - landing > 1.5 * strobe_step * DelayStep) begin
      errors++;
      $display("ERROR %s: the strobe lands %0.1f ps from the bit centre", name, landing - ui / 2.0);
    end
  endtask

  task automatic expect_kept(input string name, input int full_code, input int full_gate,
                             input int full_align, input int half_code, input int half_gate,
                             input int half_align);
    expect_value({name, " delay_full"}, delay_full, full_code);
    expect_value({name, " gate_full"}, gate_full, full_gate);
    expect_value({name, " align_full"}, align_full, full_align);
    expect_value({name, " delay_half"}, delay_half, half_code);
    expect_value({name, " gate_half"}, gate_half, half_gate);
    expect_value({name, " align_half"}, align_half, half_align);
  endtask

  task automatic expect_selected;
    for (int half = 0; half < 2; half++) begin
      @(negedge clk) rate_half = half;
      #1;
      expect_value("selected delay", delay, half ? delay_half : delay_full);
      expect_value("selected gate", gate, half ? gate_half : gate_full);
      expect_value("selected align", align, half ? align_half : align_full);
    end
  endtask

  task automatic full_rate(input real lag, input int first, input int prefix);
    ui = 125.0;
    strobe_zero = 30.0;
    strobe_step = 2.0;
    dq_lag = lag;
    margin = 20.5;
    first_edge = first;
    prefix_bits = prefix;
    silent = 1'b0;
  endtask

  task automatic half_rate(input real zero, input real step, input real lag, input int prefix);
    ui = 250.0;
    strobe_zero = zero;
    strobe_step = step;
    dq_lag = lag;
    margin = 30.5;
    first_edge = 20;
    prefix_bits = prefix;
    silent = 1'b0;
  endtask

  // SEQUENCE
  int full_code, half_code;

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (^{busy, done, read_error, delay, gate, align, train_rd, burst_start} === 1'bx) begin
      unknowns++;
      $display("ERROR unknown read_train output in reset");
    end
    expect_kept("reset", 0, 0, 0, 0, 0, 0);
    @(negedge clk) rst_n = 1'b1;

    // Full rate, w0 clipped at code 0: placed one UI below the centre of w1.
    full_rate(0.0, 20, 0);
    full_code = expected_code();
    if (DelayStep == 1)
      expect_value("full expected code", full_code, 16);
    train("full", 0);
    expect_trained("full", 0, full_code, 17, 0);
    expect_kept("full", full_code, 17, 0, 0, 0, 0);

    // Half rate, w0 whole and not at code 0, two unknown bits ahead of each burst. Code 0 misses
    // w0, so the first gate sweep finds nothing.
    rate_half = 1'b1;
    repeat (20) @(negedge clk);
    half_rate(60.0, 4.0, 70.0, 2);
    half_code = expected_code();
    if (DelayStep == 1)
      expect_value("half expected code", half_code, 34);
    train("half", 1);
    expect_trained("half", 1, half_code, 17, 2);
    expect_kept("half", full_code, 17, 0, half_code, 17, 2);
    expect_selected();

    // Silent DRAM at full rate.
    full_rate(0.0, 20, 0);
    silent = 1'b1;
    train("silent", 0);
    expect_value("silent read_error", read_error, 1);
    expect_kept("silent", full_code, 17, 0, half_code, 17, 2);

    // Full rate, w0 clipped at code 0 and w1 at code 127.
    full_rate(0.0, 20, 0);
    strobe_step = 1.0;
    train("clipped_both", 0);
    expect_value("clipped_both read_error", read_error, 1);
    expect_kept("clipped_both", full_code, 17, 0, half_code, 17, 2);

    // Gate pass range cut by the first and by the last gate position.
    full_rate(0.0, 3, 0);
    train("gate_early", 0);
    expect_value("gate_early read_error", read_error, 1);
    expect_kept("gate_early", full_code, 17, 0, half_code, 17, 2);
    full_rate(0.0, 34, 0);
    train("gate_late", 0);
    expect_value("gate_late read_error", read_error, 1);
    expect_kept("gate_late", full_code, 17, 0, half_code, 17, 2);

    // Half rate, w0 clipped at code 0 with no w1 in reach.
    half_rate(60.0, 1.5, 0.0, 2);
    train("clipped_low", 1);
    expect_value("clipped_low read_error", read_error, 1);
    expect_kept("clipped_low", full_code, 17, 0, half_code, 17, 2);

    // Half rate, w0 running into code 127.
    half_rate(60.0, 1.5, 100.0, 2);
    train("clipped_high", 1);
    expect_value("clipped_high read_error", read_error, 1);
    expect_kept("clipped_high", full_code, 17, 0, half_code, 17, 2);

    // Overrides, one rate at a time.
    @(negedge clk);
    ovr_we = 1'b1;
    ovr_half = 1'b0;
    ovr_delay = 7'd40;
    ovr_gate = 5'd9;
    ovr_align = 3'd5;
    @(negedge clk);
    ovr_we = 1'b0;
    expect_kept("override_full", 40, 9, 5, half_code, 17, 2);
    @(negedge clk);
    ovr_we = 1'b1;
    ovr_half = 1'b1;
    ovr_delay = 7'd100;
    ovr_gate = 5'd3;
    ovr_align = 3'd1;
    @(negedge clk);
    ovr_we = 1'b0;
    expect_kept("override_half", 40, 9, 5, 100, 3, 1);
    expect_selected();

    // Full rate again with a later burst, a whole w0 and three unknown bits. A gate open before the
    // preamble then passes at alignment 4, and the run at alignment 3 after it must win.
    full_rate(15.0, 22, 3);
    full_code = expected_code();
    if (DelayStep == 1)
      expect_value("retrain expected code", full_code, 23);
    train("retrain", 0);
    expect_trained("retrain", 0, full_code, 19, 3);
    expect_kept("retrain", full_code, 19, 3, 100, 3, 1);
    expect_selected();

    $display("trainings = %0d", trainings);
    $display("errors = %0d", errors);
    $display("unknowns = %0d", unknowns);
    if (errors == 0 && unknowns == 0 && trainings == 9)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
