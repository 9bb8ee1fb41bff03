// Driver levels at half rate: every bit holds two slots and the tap follows the previous bit.
`timescale 1ps/1fs

module driver_tb;
  logic clk = 1'b0;
  logic [7:0] word = 8'h00;
  int slot;
  real slot_edge, level;
  int slots = 0;

  driver u_driver (
    .clk_i       (clk),
    .rate_half_i (1'b1),
    .word_i      (word),
    .en_i        (1'b1),
    .deemph_i    (1'b1),
    .legs_pu_i   (9'b000011111),
    .slot_o      (slot),
    .edge_o      (slot_edge),
    .level_o     (level)
  );

  // CLOCK AND WORDS
  // A driver that stops announcing slots ends the run here, short of 40 slots.
  initial begin
    #1000;
    repeat (200) begin
      clk = 1'b1;
      #1000 clk = 1'b0;
      #1000;
    end
    $display("FAIL: %0d slots in 200 clocks", slots);
    $finish;
  end

  initial begin
    @(negedge clk) word = 8'h06;
    @(negedge clk) word = 8'h00;
  end

  // SLOTS
  always @(slot) if (slot > 0) begin
    $display("slot %0d %.1f %.3f", slots, slot_edge, level);
    slots++;
    if (slots == 40) $finish;
  end
endmodule
