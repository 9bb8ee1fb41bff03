// Far end of a driver that announces every slot against one that announces only its level changes.
`timescale 1ps/1fs

module driver_hold_tb;
  logic       clk = 1'b0;
  logic       half = 1'b0;
  logic [7:0] word = '0;
  logic       en = 1'b0;
  logic       deemph = 1'b0;
  logic [8:0] legs = 9'b000011111;

  // EVERY SLOT
  int  slot_every;
  real edge_every, level_every, v_every;

  driver #(.EVERY_SLOT(1'b1)) u_every (
    .clk_i (clk), .rate_half_i (half), .word_i (word), .en_i (en), .deemph_i (deemph), .legs_pu_i (legs),
    .slot_o (slot_every), .edge_o (edge_every), .level_o (level_every)
  );
  channel #(.STEP_PS(0.0)) u_far_every (
    .update_i (1'b0), .slot_i (slot_every), .edge_i (edge_every), .level_i (level_every), .v_o (v_every)
  );

  // LEVEL CHANGES ONLY
  int  slot_changes;
  real edge_changes, level_changes, v_changes;

  driver #(.EVERY_SLOT(1'b0)) u_changes (
    .clk_i (clk), .rate_half_i (half), .word_i (word), .en_i (en), .deemph_i (deemph), .legs_pu_i (legs),
    .slot_o (slot_changes), .edge_o (edge_changes), .level_o (level_changes)
  );
  channel #(.STEP_PS(0.0), .HOLD(1'b1)) u_far_changes (
    .update_i (1'b0), .slot_i (slot_changes), .edge_i (edge_changes), .level_i (level_changes), .v_o (v_changes)
  );

  int announced_every = 0;
  int announced_changes = 0;
  always @(slot_every) announced_every++;
  always @(slot_changes) announced_changes++;

  // CLOCK
  always #(half ? 1000 : 500) clk = ~clk;

  // WORDS
  // Each stretch is given on the falling edge, so the drivers take it on the next rising edge.
  logic [7:0] lfsr = 8'h5a;

  task automatic words(input int count, input int kind, input logic enable);
    repeat (count) begin
      @(negedge clk);
      lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
      word = kind == 0 ? 8'h00 : kind == 1 ? 8'hff : lfsr;
      en = enable;
    end
  endtask

  initial begin
    words(10, 2, 1'b0);
    words(5, 0, 1'b1);
    words(5, 1, 1'b1);
    words(5, 2, 1'b1);
    words(5, 0, 1'b1);
    deemph = 1'b1;
    words(5, 0, 1'b1);
    words(5, 1, 1'b1);
    words(5, 2, 1'b1);
    words(5, 1, 1'b1);
    legs = 9'b100011111;
    words(5, 2, 1'b1);
    legs = 9'b000001111;
    words(5, 1, 1'b1);
    legs = 9'b000011111;
    for (int n = 0; n < 6; n++) words(3, n % 3, n % 2 == 0);
    half = 1'b1;
    words(4, 2, 1'b1);
    words(4, 1, 1'b1);
    words(4, 0, 1'b1);
    deemph = 1'b0;
    words(4, 2, 1'b1);
    words(4, 0, 1'b0);
    half = 1'b0;
    words(5, 1, 1'b1);
    words(10, 2, 1'b0);
  end

  // FAR END
  real worst = 0.0;
  real far_every, far_changes;
  int  samples = 0;

  initial begin
    #1000;
    repeat (9000) begin
      #(23.0);
      if (u_far_every.running) begin
        far_every = u_far_every.voltage($realtime);
        far_changes = u_far_changes.voltage($realtime);
        if ((far_every - far_changes) ** 2 > worst ** 2) worst = far_every - far_changes;
        samples++;
      end
    end
    $display("samples = %0d", samples);
    $display("worst_difference_v = %g", worst);
    $display("announced_every = %0d", announced_every);
    $display("announced_changes = %0d", announced_changes);
    $finish;
  end
endmodule
