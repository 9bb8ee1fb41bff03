// Self-checking testbench for the glue of tolzq_logic around its real loops.
`timescale 1ps/1ps

module tolzq_logic_tb;

  localparam int Period      = 1000;
  localparam int PowerUpMax  = 40000;    // clocks, power-up with no read data
  localparam int RateDelay   = 10;       // controller's clocks to follow rate_request
  localparam int WakeMax     = 24;

  localparam logic [3:0] StateZqFull    = 4'd1;
  localparam logic [3:0] StateDuty      = 4'd2;
  localparam logic [3:0] StateTrainFull = 4'd3;
  localparam logic [3:0] StateTrainHalf = 4'd5;
  localparam logic [3:0] StateActive    = 4'd7;
  localparam logic [3:0] StateIdle      = 4'd8;
  localparam logic [3:0] StateWake      = 4'd9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] wr_word = 8'hA5;           // offered before ACTIVE too, and must not be sent
  logic       wr_valid = 1'b1;
  logic       rd_en = 1'b0;
  logic [3:0] reg_addr = 4'hC;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic       rate_half = 1'b0;
  logic       idle = 1'b0;
  logic       cmp_dec = 1'b0;
  logic       clk_rd = 1'b0;
  logic [3:0] rd_nibble = 4'h0;

  logic [7:0] rd_word, reg_rdata, status, tx_word, tx_dqs_word;
  logic       rd_valid, tx_en, deemph, rep_en, cmp_chop, det_en, rd_gate, train_rd, train_fixed;
  logic [8:0] legs_pu, legs_pd;
  logic [3:0] pu_code, pd_code, rep_pu_code, rep_pd_code;
  logic [6:0] phase_code1, phase_code2, phase_code3, rd_delay;
  logic [5:0] bridge_tap;
  logic [1:0] cmp_sel;
  logic [2:0] rd_gate_ui;

  tolzq_logic #(.DutySettleClocks(8)) dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .wr_word_i     (wr_word),
    .wr_valid_i    (wr_valid),
    .rd_en_i       (rd_en),
    .rd_word_o     (rd_word),
    .rd_valid_o    (rd_valid),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_we_i      (reg_we),
    .reg_rdata_o   (reg_rdata),
    .rate_half_i   (rate_half),
    .idle_i        (idle),
    .status_o      (status),
    .tx_word_o     (tx_word),
    .tx_dqs_word_o (tx_dqs_word),
    .tx_en_o       (tx_en),
    .deemph_o      (deemph),
    .legs_pu_o     (legs_pu),
    .legs_pd_o     (legs_pd),
    .pu_code_o     (pu_code),
    .pd_code_o     (pd_code),
    .phase_code1_o (phase_code1),
    .phase_code2_o (phase_code2),
    .phase_code3_o (phase_code3),
    .rep_en_o      (rep_en),
    .rep_pu_code_o (rep_pu_code),
    .rep_pd_code_o (rep_pd_code),
    .bridge_tap_o  (bridge_tap),
    .cmp_sel_o     (cmp_sel),
    .cmp_chop_o    (cmp_chop),
    .cmp_dec_i     (cmp_dec),
    .det_en_o      (det_en),
    .rd_delay_o    (rd_delay),
    .rd_gate_o     (rd_gate),
    .rd_gate_ui_o  (rd_gate_ui),
    .clk_rd_i      (clk_rd),
    .rd_nibble_i   (rd_nibble),
    .train_rd_o    (train_rd),
    .train_fixed_o (train_fixed)
  );

  always #(Period / 2) clk = ~clk;

  int errors = 0;
  int checks = 0;

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      if (errors <= 20)
        $display("ERROR %s (state %0d, %0t ps)", what, status[7:4], $time);
    end
  endtask

  // COMPARATOR
  // Node levels in half taps, each an odd number so that no comparison ties: vmid at tap 16.5, the
  // pull-up node two taps a code up from tap 4.5, the pull-down node two taps a code down from
  // tap 28.5, so both cross vmid at code 6, and the duty average at tap 16.5. Levels set at edge n
  // are decided at edge n+1.
  function automatic int node_half_taps();
    case (cmp_sel)
      2'd1:    return 9 + 4 * rep_pu_code;
      2'd2:    return 57 - 4 * rep_pd_code;
      default: return 33;
    endcase
  endfunction

  always @(posedge clk)
    cmp_dec <= node_half_taps() > 2 * bridge_tap;

  // CONTROLLER
  bit follow_rate = 1'b1;
  int rate_timer = 0;

  always @(posedge clk)
    if (follow_rate && status[0] != rate_half) begin
      if (rate_timer == RateDelay) begin
        rate_half <= status[0];
        rate_timer <= 0;
      end else
        rate_timer <= rate_timer + 1;
    end else
      rate_timer <= 0;

  // CONTINUOUS CHECKS
  // tx_en_o and tx_word_o are registered, so they follow the state and inputs of the clock before.
  logic [3:0] state_before = 4'd0;
  logic       reading_before = 1'b0;
  logic [7:0] word_before = 8'h00;
  logic       valid_before = 1'b0;
  bit         running = 1'b0;
  bit         seen_duty_sel = 1'b0;
  bit         seen_zq_sel = 1'b0;
  int         full_searches = 0;
  int         trainings = 0;
  logic [3:0] last_state = 4'd0;

  always @(negedge clk)
    if (running) begin
      if (state_before != StateActive && state_before != StateDuty)
        expect_true(!tx_en, "driver released outside ACTIVE and DUTY");
      if (state_before == StateDuty)
        expect_true(tx_en, "driver on in DUTY");
      if (state_before != StateDuty)
        expect_true(tx_dqs_word == 8'h55, "DQS sends 1010 by window outside DUTY");
      expect_true(tx_word == (state_before == StateActive && valid_before ? word_before : 8'h00),
                  "tx_word_o is the registered write word in ACTIVE, else 0");
      if (status[7:4] == StateDuty && det_en)
        seen_duty_sel |= cmp_sel == 2'd3;
      if (status[7:4] == StateZqFull)
        seen_zq_sel |= cmp_sel == 2'd1 || cmp_sel == 2'd2;
      if (status[7:4] != StateTrainFull && status[7:4] != StateTrainHalf)
        expect_true(!rd_valid || status[7:4] == StateActive || status[7:4] == StateWake,
                    "no read data outside reads");
      if (status[7:4] == StateIdle)
        expect_true(!rd_gate, "gate shut in IDLE");
      if (status[7:4] != last_state) begin
        if (status[7:4] == StateZqFull)
          full_searches++;
        if (status[7:4] == StateTrainFull || status[7:4] == StateTrainHalf)
          trainings++;
      end
      last_state = status[7:4];
      state_before = status[7:4];
      word_before = wr_word;
      valid_before = wr_valid;
    end

  always @(posedge clk)
    if (running && reg_addr == 4'hC)
      expect_true(reg_rdata == status, "status register equals status_o");

  // REGISTER ACCESS
  task automatic write(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 4'hC;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    #1 value = reg_rdata;
    reg_addr = 4'hC;
  endtask

  // READ GATE
  // rd_en is set at a falling edge and sampled at the next rising edge n. Counting falling edges
  // from that one, the gate must be seen open from gate[4:3] + 2 for words + 1 clocks, and the
  // driver off from 1 until the falling edge after the one that sees the gate shut.
  task automatic check_gate(input int words, input int gate_words);
    int opened = -1, closed = -1, released = -1;
    @(negedge clk) rd_en = 1'b1;
    for (int clock = 1; clock < words + gate_words + 10; clock++) begin
      @(negedge clk);
      if (clock == words)
        rd_en = 1'b0;
      if (rd_gate && opened < 0)
        opened = clock;
      if (!rd_gate && opened >= 0 && closed < 0)
        closed = clock;
      if (tx_en && released < 0)
        released = clock;
    end
    expect_true(opened == gate_words + 2 && closed == gate_words + words + 3
                && released == gate_words + words + 4,
                $sformatf("%0d-word read, gate words %0d: gate %0d to %0d, driver back at %0d",
                          words, gate_words, opened, closed, released));
  endtask

  // SEQUENCE
  int         clocks;
  logic [7:0] value;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    running = 1'b1;

    // POWER-UP
    clocks = 0;
    while (status[7:4] != StateActive && clocks < PowerUpMax) begin
      @(posedge clk);
      clocks++;
    end
    expect_true(status[7:4] == StateActive, "power-up reaches ACTIVE");
    expect_true(status[2] && !status[3], "train_done set and no time-out");
    expect_true(status[1], "no read data gives an error");
    read(4'hD, value);
    expect_true(value[2], "read_error with no read data");
    expect_true(full_searches == 1 && trainings == 2, "one full search and two trainings");
    expect_true(seen_zq_sel && seen_duty_sel, "comparator taken by zq_cal, then by duty_loop");
    read(4'h0, value);
    expect_true(value == 8'h66, $sformatf("ZQ codes %h, the node model's are 6 and 6", value));
    $display("power_up_clocks = %0d", clocks);

    // WRITES IN ACTIVE
    repeat (5) @(posedge clk);
    expect_true(tx_en, "driver on in ACTIVE");
    for (int n = 0; n < 20; n++) begin
      @(negedge clk);
      wr_word = 8'(n * 37 + 5);
      wr_valid = n % 5 != 4;
    end
    @(negedge clk) wr_valid = 1'b0;

    // OVERRIDES AND RATE SELECTION
    write(4'hE, 8'h02);
    write(4'h4, 8'h15);
    write(4'h5, 8'b000_01_010);
    write(4'h6, 8'h33);
    write(4'h7, 8'b011_10_001);
    write(4'h0, 8'h4A);
    repeat (20) @(posedge clk);
    #1 expect_true(pu_code == 4'hA && pd_code == 4'h4, "override codes held while override is set");
    expect_true(rd_delay == 7'h15 && rd_gate_ui == 3'd2, "full-rate delay and gate selected");

    check_gate(2, 1);
    check_gate(1, 1);

    // RATE CHANGE
    follow_rate = 1'b0;
    @(negedge clk) rate_half = 1'b1;
    clocks = 0;
    do begin
      @(posedge clk);
      #1 clocks++;
    end while (status[7:4] != StateActive && clocks < 100);
    expect_true(status[7:4] == StateActive, "a rate change returns to ACTIVE");
    expect_true(rd_delay == 7'h33 && rd_gate_ui == 3'd1, "half-rate delay and gate selected");
    check_gate(3, 2);
    expect_true(pu_code == 4'hA && pd_code == 4'h4, "override codes kept over a rate change");

    // IDLE AND WAKE
    write(4'hE, 8'h00);
    @(negedge clk) idle = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) rd_en = 1'b1;
    @(negedge clk) rd_en = 1'b0;
    repeat (6) @(posedge clk);
    #1 expect_true(status[7:4] == StateIdle && !tx_en && !rd_gate, "idle: driver off, gate shut");
    @(negedge clk) idle = 1'b0;
    clocks = 0;
    do begin
      @(posedge clk);
      #1 clocks++;
    end while (status[7:4] != StateActive && clocks < 100);
    expect_true(status[7:4] == StateActive && clocks <= WakeMax,
                $sformatf("wake with one fast round in %0d clocks", clocks));
    expect_true(!status[3], "wake without a time-out");
    $display("wake_clocks = %0d", clocks);
    expect_true(full_searches == 1 && trainings == 2, "wake and rate change start no search or training");

    running = 1'b0;
    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $display("%s", errors == 0 && checks >= 1000 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
