# Timing of the read path

## What failed

In `make sta` at commit bdbed2f (kit's stock synthesis of tolzq_digital, OpenSTA before placement,
ideal clocks, 5% derate) two groups of read-path endpoints failed setup:

- The FIFO entries, from rd_nibble_i: -97.59 ps at slow and -36.51 ps at fast. The FIFO wrote
  `memory_q[write_bin_q]`, so each entry's D input came through a port buffer, an inverter and a
  two-cell enable multiplexer whose enable was decoded from the binary write pointer, about 106 ps
  at slow behind a port that rx_deser2 sets up 32.7 ps before clk_rd.
- deser4to8's held bits, from the synchronised Gray write pointer: -90.61 ps at slow. The pointer
  went through the Gray to binary conversion, the subtraction for the fill count, the empty and
  pair flags, and then deser4to8's two nibble steps in turn, each with its own drop, shift and
  fill update, all in one word clock.

The PRBS7 checker's error count had +9.19 ps at slow.

## Fix

Write side:

- A one-hot select register (write_select_q) rotates with the write pointer, so each entry's D
  input is one enable multiplexer and no decoder lies between the port and the entry.
- The entries have no reset. The kit's flop without reset sets up in about 15 ps at slow against
  about 24 ps for the one with reset, and an entry is only read after it has been written. The
  Gray write pointer is still written on the same clk_rd edge as the data.

Read side:

- The read pointer and the one after it are also kept in Gray code, so empty and pair are
  equality tests of the synchronised write pointer against them. Fewer than two nibbles wait
  exactly when the write pointer equals one of the two, because it never falls behind the read
  pointer.
- deser4to8 joins the nibbles of a clock into one field of up to 8 bits, drops the leading bits
  with one shift and places the rest behind the held bits with another. This is the same result
  as the two nibble steps in turn. The pop decisions stay in if statements as before, because the
  RTL testbenches start rst_ni low at time 0 and so never reset the clk_rd side of the FIFO in
  simulation, and an unknown flag must not reach the word count.

prbs7:

- Only the carry out of the low four bits of the count reaches the upper twelve, whose increment
  and all-ones test come from the register beside the mismatch count. The increment is written
  bit by bit, because written as `base + 1` the same structure still failed setup at slow.
- prbs7_tb now also reads the count after 600 inverted words (4800), so a wrong increment of the
  upper bits fails before the count saturates.

The read latency is unchanged: the FIFO and deser4to8 give the same words on the same clocks.

## Attempts on the FIFO entries

| Attempt | Slow | Fast | Path behind the port at slow |
|---|---|---|---|
| Before, decoded enable | -97.59 ps | -36.51 ps | BUFx2, INVx1, NAND2x1, OA21x2, 24.0 ps setup |
| One-hot select, entries with reset | -63.29 ps | -21.00 ps | BUFx2, OA21x2, 24.1 ps setup |
| One-hot select, entries without reset | -37.40 ps | -4.04 ps | BUFx2, AO21x1, 14.8 ps setup |

The rows are `make sta` at commits bdbed2f, c3d3fcf and c710297. The last leaves a single
multiplexer behind the port buffer, which the flow's placement also inserts, so the FIFO needs
r[3:0] 70.1 ps before clk_rd at slow and 36.7 ps at fast. The remaining slack is rx_deser2's to
provide at the FIFO's load (DR36).

## Checks

At commit c710297 the RTL tests (tests/test_rtl_read.py, tests/test_rtl_top.py,
tests/test_rtl_cal.py), tests/test_model_read.py and tests/test_sta.py pass. The logic bench
(`signoff sim signoff/tolzq.toml logic`) passes with 19 cases, 119 checks and no failure.
Scenario wake of model/tolzq_tb.sv on tests/cases/model_parameters_tt.txt (Icarus, RTL with the
real-number model) prints the same figures as at commit bdbed2f: delay codes 13 and 13, gates 8
and 7, alignments 0 and 0, power-up in 23354 clocks, and a wake read in 23 clocks at either
rate.
