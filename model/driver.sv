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
// queued; the channel takes the slot's edge time from edge_o and the slot's number (k + 1) from
// slot_o.
//
// With EVERY_SLOT = 0 only the slots whose level differs from the one before are announced, and
// slot_o steps over the others. The driver then decides no slot at all while it is disabled, or
// while it sends a word of its present bit with the tap at rest, and wakes on the next word or
// leg change that can move the level. It reads pulse_write_ui_ps on its first decided slot.
`timescale 1ps/1fs

module driver #(
  parameter real LAUNCH_PS  = 0.0,        // clk_word edge to the first slot edge, ps
  parameter bit  EVERY_SLOT = 1'b1        // 0: announce only the slots whose level changes
) (
  input  logic       clk_i,
  input  logic       rate_half_i,
  input  logic [7:0] word_i,
  input  logic       en_i,
  input  logic       deemph_i,
  input  logic [8:0] legs_pu_i,
  output int         slot_o,               // number of the slot announced, k + 1
  output real        edge_o,               // t_k of that slot, ps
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

  real  ui_ps = 0.0;
  real  first_ps = 0.0;                    // t_0
  logic started = 1'b0;
  event pushed;

  always @(posedge clk_i) begin
    if (!started) first_ps = $realtime + LAUNCH_PS;
    words_q.push_back(word_i);
    starts_q.push_back($realtime + LAUNCH_PS);
    halves_q.push_back(rate_half_i);
    enables_q.push_back(en_i);
    deemphs_q.push_back(deemph_i);
    started = 1'b1;
    -> pushed;
  end

  // LEG COUNTS
  function automatic real bit_legs(logic [8:0] legs);
    real count = 0.0;
    for (int leg = 0; leg < 8; leg++) if (leg != 4 && legs[leg]) count += 1.0;
    if (legs[8]) count += 0.5;
    return count;
  endfunction

  // SLOT STATE
  logic [7:0] word_q = '0;
  logic       half_q = 1'b0, enable_q = 1'b0, deemph_q = 1'b0, bit_q = 1'b0, previous_q = 1'b0;
  real        start_q = 0.0;

  function automatic void pop_word();
    word_q = words_q.pop_front();
    start_q = starts_q.pop_front();
    half_q = halves_q.pop_front();
    enable_q = enables_q.pop_front();
    deemph_q = deemphs_q.pop_front();
  endfunction

  function automatic real decision_ps(int k);
    return first_ps + k * ui_ps + DecidePs;
  endfunction

  // First slot not yet decided at the present time, never before slot k
  function automatic int next_slot(int k);
    int next;
    next = $rtoi(($realtime - first_ps - DecidePs) / ui_ps);
    if (next < k) next = k;
    while (next > k && decision_ps(next - 1) > $realtime) next--;
    while (decision_ps(next) <= $realtime) next++;
    return next;
  endfunction

  // SLOT DECISION
  function automatic void decide(int k);
    real edge_ps, middle, bit_ps, n_bit, n_tap, level;
    int  index;
    edge_ps = first_ps + k * ui_ps;
    // A word counts from its start; the slot is judged at its middle so that clock phase noise
    // of a fraction of a slot does not pick the neighbouring bit.
    middle = edge_ps + ui_ps / 2.0;
    while (starts_q.size() > 0 && starts_q[0] <= middle) pop_word();
    bit_ps = half_q ? 2.0 * ui_ps : ui_ps;
    index = $rtoi((middle - start_q) / bit_ps);
    if (index > 7) index = 7;

    level = level_o;
    if (enable_q) begin
      // The tap follows the previous bit, which is the previous slot's at half rate only on a bit edge
      if ($rtoi((middle - start_q) / ui_ps) % (half_q ? 2 : 1) == 0) previous_q = bit_q;
      bit_q = word_q[index];
      n_bit = bit_legs(legs_pu_i);
      n_tap = legs_pu_i[4] ? 1.0 : 0.0;
      if (n_bit + n_tap > 0.0)
        level = (n_bit * bit_q + n_tap * (deemph_q ? !previous_q : bit_q)) / (n_bit + n_tap);
    end
    if (EVERY_SLOT || level != level_o) begin
      edge_o = edge_ps;
      level_o = level;
      slot_o = k + 1;
    end
  endfunction

  // QUIET SOURCE
  // An enabled word leaves the level as it is when all of its bits equal the present bit, the tap
  // already rests on that bit, and the level of that pair at the present legs is the level held.
  function automatic bit holds(logic [7:0] word, logic deemph);
    real n_bit, n_tap;
    if (word !== {8{bit_q}} || previous_q !== bit_q) return 1'b0;
    n_bit = bit_legs(legs_pu_i);
    n_tap = legs_pu_i[4] ? 1.0 : 0.0;
    if (!(n_bit + n_tap > 0.0)) return 1'b1;
    return (n_bit * bit_q + n_tap * (deemph ? !previous_q : bit_q)) / (n_bit + n_tap) == level_o;
  endfunction

  // Words that have started are taken at once; a slot decided later would take the same ones.
  function automatic bit quiet();
    while (starts_q.size() > 0 && starts_q[0] <= $realtime) pop_word();
    if (enable_q === 1'b1 && !holds(word_q, deemph_q)) return 1'b0;
    foreach (words_q[i]) if (enables_q[i] === 1'b1 && !holds(words_q[i], deemphs_q[i])) return 1'b0;
    return 1'b1;
  endfunction

  // SLOTS
  int k;

  initial begin
    slot_o = 0;
    edge_o = 0.0;
    level_o = 0.0;
    wait (started);
    k = 0;
    forever begin
      if (!EVERY_SLOT && quiet()) begin
        @(pushed or legs_pu_i);
        if (ui_ps > 0.0) k = next_slot(k);
      end else begin
        if (!(ui_ps > 0.0)) begin
          ui_ps = get("pulse_write_ui_ps");
          if (!(ui_ps > 0.0)) $fatal(1, "driver: pulse_write_ui_ps is %g ps", ui_ps);
          k = next_slot(k);
        end
        #(decision_ps(k) - $realtime);
        decide(k);
        k++;
      end
    end
  end

endmodule
