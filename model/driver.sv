// Write driver as a Thevenin source: the level of each bit slot, handed to the channel model.
//
//   slot               t_k = t_0 + k * T,  T = pulse_write_ui_ps (125 ps), t_0 the first clk_word edge plus LAUNCH_PS
//   bit of slot k      b_k = word[(k mod 8R) / R] of the word captured on its clk_word edge, R = 1 full rate, 2 half rate
//   tap of slot k      p_k = not b_(k-R) with de-emphasis, b_k without
//   source level       u_k = (n_bit * b_k + n_tap * p_k) / (n_bit + n_tap),  fraction of vdd
//   leg counts         n_bit = legs 0-3 and 5-7 enabled + 0.5 * leg 8,  n_tap = leg 4
//   impedance          R_s = driver_source_ohm (five legs at the calibrated codes, settled 100 ps after an edge)
//
// The channel's pulse responses were taken with this R_s and the source ramp driver_edge_ps, so
// the driver hands on levels only. A disabled driver holds its last level. Each slot is decided
// DecidePs after its edge, so that a word taken on a clk_word edge at the slot edge is already
// queued; the channel takes the slot's edge time from edge_o.
`timescale 1ps/1fs

module driver #(
  parameter real LAUNCH_PS = 0.0          // clk_word edge to the first slot edge, ps
) (
  input  logic       clk_i,
  input  logic       rate_half_i,
  input  logic [7:0] word_i,
  input  logic       en_i,
  input  logic       deemph_i,
  input  logic [8:0] legs_pu_i,
  output int         slot_o,               // slots started, counted just after each slot edge
  output real        edge_o,               // t_k of the slot that starts, ps
  output real        level_o               // u_k, fraction of vdd
);
  import parameters_pkg::*;

  localparam real DecidePs = 0.5;

  // WORDS BY START TIME
  logic [7:0] words_q[$];
  real        starts_q[$];
  logic       halves_q[$];
  logic       enables_q[$];
  logic       deemphs_q[$];

  real ui_ps;
  logic started = 1'b0;

  always @(posedge clk_i) begin
    words_q.push_back(word_i);
    starts_q.push_back($realtime + LAUNCH_PS);
    halves_q.push_back(rate_half_i);
    enables_q.push_back(en_i);
    deemphs_q.push_back(deemph_i);
    started = 1'b1;
  end

  // LEG COUNTS
  function automatic real bit_legs(logic [8:0] legs);
    real count = 0.0;
    for (int leg = 0; leg < 8; leg++) if (leg != 4 && legs[leg]) count += 1.0;
    if (legs[8]) count += 0.5;
    return count;
  endfunction

  // SLOTS
  logic [7:0] word_q = '0;
  logic       half_q = 1'b0, enable_q = 1'b0, deemph_q = 1'b0, bit_q = 1'b0, previous_q = 1'b0;
  real        start_q = 0.0, bit_ps, n_bit, n_tap, middle;
  int         index;

  initial begin
    slot_o = 0;
    edge_o = 0.0;
    level_o = 0.0;
    ui_ps = get("pulse_write_ui_ps");
    wait (started);
    #(LAUNCH_PS + DecidePs);
    forever begin
      edge_o = $realtime - DecidePs;
      // A word counts from its start; the slot is judged at its middle so that clock phase noise
      // of a fraction of a slot does not pick the neighbouring bit.
      middle = edge_o + ui_ps / 2.0;
      while (starts_q.size() > 0 && starts_q[0] <= middle) begin
        word_q = words_q.pop_front();
        start_q = starts_q.pop_front();
        half_q = halves_q.pop_front();
        enable_q = enables_q.pop_front();
        deemph_q = deemphs_q.pop_front();
      end
      bit_ps = half_q ? 2.0 * ui_ps : ui_ps;
      index = $rtoi((middle - start_q) / bit_ps);
      if (index > 7) index = 7;

      if (enable_q) begin
        // The tap follows the previous bit, which is the previous slot's at half rate only on a bit edge
        if ($rtoi((middle - start_q) / ui_ps) % (half_q ? 2 : 1) == 0) previous_q = bit_q;
        bit_q = word_q[index];
        n_bit = bit_legs(legs_pu_i);
        n_tap = legs_pu_i[4] ? 1.0 : 0.0;
        if (n_bit + n_tap > 0.0)
          level_o = (n_bit * bit_q + n_tap * (deemph_q ? !previous_q : bit_q)) / (n_bit + n_tap);
      end
      slot_o++;
      #(ui_ps);
    end
  end

endmodule
