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

  // WRITE SIDE
  // clk_rd stops after a burst's last nibble, so the pointer is written in Gray code on the same
  // edge as the data and nothing in this domain waits for a later edge. Entries are picked by a
  // one-hot register, so nibble_i passes a single enable mux to each D pin and never a decoder.
  logic [AddrBits:0] write_bin_q, write_gray_q;
  logic [AddrBits:0] write_next;
  logic [Depth-1:0]  write_select_q;
  logic [3:0]        memory_q [Depth];

  assign write_next = write_bin_q + 1'b1;

  always_ff @(posedge clk_rd_i or negedge rst_ni)
    if (!rst_ni) begin
      write_bin_q    <= '0;
      write_gray_q   <= '0;
      write_select_q <= Depth'(1);
    end else begin
      write_bin_q    <= write_next;
      write_gray_q   <= to_gray(write_next);
      write_select_q <= {write_select_q[Depth-2:0], write_select_q[Depth-1]};
    end

  // Entries have no reset, because the kit's flop without one sets up about 10 ps sooner at slow,
  // and an entry is read only after it has been written.
  for (genvar entry = 0; entry < Depth; entry++) begin : g_entry
    always_ff @(posedge clk_rd_i)
      if (write_select_q[entry])
        memory_q[entry] <= nibble_i;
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
  // The read pointer and the one after it are also kept in Gray code, so empty and pair are
  // equality tests on the synchronised write pointer, with no conversion or subtraction between
  // the synchroniser and deser4to8. The write pointer never falls behind the read pointer, so
  // fewer than two nibbles wait exactly when it equals one of the two.
  logic [AddrBits:0] read_bin_q, read_next_q, read_gray_q, read_next_gray_q;
  logic [AddrBits:0] read_plus_two, read_plus_three;
  logic              one_waiting, advance_one, advance_two;

  assign empty_o       = write_gray_sync_q == read_gray_q;
  assign one_waiting   = write_gray_sync_q == read_next_gray_q;
  assign pair_o        = !empty_o && !one_waiting;
  assign nibble_o      = memory_q[read_bin_q[AddrBits-1:0]];
  assign nibble_next_o = memory_q[read_next_q[AddrBits-1:0]];

  assign advance_two     = pop_i && pop_two_i && pair_o;
  assign advance_one     = pop_i && !empty_o && !advance_two;
  assign read_plus_two   = read_bin_q + (AddrBits + 1)'(2);
  assign read_plus_three = read_bin_q + (AddrBits + 1)'(3);

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      read_bin_q       <= '0;
      read_next_q      <= (AddrBits + 1)'(1);
      read_gray_q      <= '0;
      read_next_gray_q <= to_gray((AddrBits + 1)'(1));
    end else if (advance_two) begin
      read_bin_q       <= read_plus_two;
      read_next_q      <= read_plus_three;
      read_gray_q      <= to_gray(read_plus_two);
      read_next_gray_q <= to_gray(read_plus_three);
    end else if (advance_one) begin
      read_bin_q       <= read_next_q;
      read_next_q      <= read_plus_two;
      read_gray_q      <= read_next_gray_q;
      read_next_gray_q <= to_gray(read_plus_two);
    end

endmodule
