// Asynchronous nibble FIFO from rx_deser2's clk_rd into the word clock.
module read_fifo #(
  parameter int AddrBits = 5               // 32 nibbles, see the depth note below
) (
  input  logic       clk_rd_i,
  input  logic [3:0] nibble_i,
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       pop_i,
  input  logic       pop_two_i,            // with pop_i, takes the head and the nibble behind it
  output logic [3:0] nibble_o,
  output logic [3:0] nibble_next_o,
  output logic       empty_o,
  output logic       pair_o                // at least two nibbles waiting
);

  localparam int Depth = 1 << AddrBits;

  // DEPTH
  // clk_rd brings two nibbles a word clock and two are taken, so only the synchroniser's few
  // clocks of nibbles wait. Writes cannot be held off, because clk_rd runs only while the strobe
  // does, so the depth also covers a word clock that stops for a rate change mid-burst.

  function automatic logic [AddrBits:0] to_gray(input logic [AddrBits:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [AddrBits:0] from_gray(input logic [AddrBits:0] gray);
    logic [AddrBits:0] binary;
    binary[AddrBits] = gray[AddrBits];
    for (int i = AddrBits - 1; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // WRITE SIDE
  // clk_rd stops after a burst's last nibble, so the pointer is written in Gray code on the same
  // edge as the data and nothing in this domain waits for a later edge.
  logic [AddrBits:0] write_bin_q, write_gray_q;
  logic [AddrBits:0] write_next;
  logic [3:0]        memory_q [Depth];

  assign write_next = write_bin_q + 1'b1;

  always_ff @(posedge clk_rd_i or negedge rst_ni)
    if (!rst_ni) begin
      write_bin_q  <= '0;
      write_gray_q <= '0;
      for (int i = 0; i < Depth; i++)
        memory_q[i] <= '0;
    end else begin
      memory_q[write_bin_q[AddrBits-1:0]] <= nibble_i;
      write_bin_q  <= write_next;
      write_gray_q <= to_gray(write_next);
    end

  // POINTER SYNCHRONISER
  logic [AddrBits:0] write_gray_meta_q, write_gray_sync_q;

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      write_gray_meta_q <= '0;
      write_gray_sync_q <= '0;
    end else begin
      write_gray_meta_q <= write_gray_q;
      write_gray_sync_q <= write_gray_meta_q;
    end

  // READ SIDE
  logic [AddrBits:0] read_bin_q, read_next, waiting;

  assign read_next     = read_bin_q + 1'b1;
  assign waiting       = from_gray(write_gray_sync_q) - read_bin_q;
  assign empty_o       = waiting == '0;
  assign pair_o        = waiting > (AddrBits + 1)'(1);
  assign nibble_o      = memory_q[read_bin_q[AddrBits-1:0]];
  assign nibble_next_o = memory_q[read_next[AddrBits-1:0]];

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni)
      read_bin_q <= '0;
    else if (pop_i && pop_two_i && pair_o)
      read_bin_q <= read_bin_q + (AddrBits + 1)'(2);
    else if (pop_i && !empty_o)
      read_bin_q <= read_next;

endmodule
