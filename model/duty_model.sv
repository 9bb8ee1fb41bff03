// DQS pad edges from the phase timing, and the duty detector's average of the pattern.
//
//   T       = 125 ps at full rate, 250 ps at half rate                 unit interval
//   W(j)    = word bit (j - 2) mod 8                 the pattern by window j, as ser8to4 sends it
//   d_r(c), d_f(c)   tx_dcc delay of a rising and a falling phase edge at code c, ps, linear
//                    between the codes of the dcc table (dcc_code<c>_rise_ps, dcc_code<c>_fall_ps)
//   x_k^r = s_k + d_r(c_k) - d_r(0),  x_k^f = s_k + d_f(c_k) - d_f(0), ps, k = 1..3; x_0 = 0
//                    s_k the source skew of phi_k against phi0
//   t_fall(i) = i * T + x_(i mod 4)^r, ps        pad fall at the start of UI i, from phi_i's rise
//                    (UI i is window i mod 4, and the sums below run over the pulses of W)
//   t_rise(i) = i * T + x_((i+2) mod 4)^f, ps    pad rise at the start of UI i, from phi_(i+2)'s fall
//   D     = 100 * sum(t_fall - t_rise over each high pulse) / (8 * T), %   word repeated
//   P     = 100 * n * p / (8 * T), %              n high pulses, p the writer's pulse offset, ps
//   A     = v / 2 + g * (D + P - 50) / 1000, V    g the detector gain, mV per %
//   dv/dt = (A - v_avg) / tau                     tau the detector time constant, ns
//
// The average moves only while det_en_i is high and stuck_i is low; otherwise the detector's
// capacitors hold it. It starts discharged, at 0 V. The dcc table and the detector figures are
// read the first time a duty or a detector step is needed.
`timescale 1ps/1fs

module duty_model (
  input  logic       clk_i,
  input  real        vdd_i,
  input  logic       rate_half_i,
  input  logic [7:0] dqs_word_i,
  input  logic       det_en_i,
  input  logic [6:0] phase_code1_i,
  input  logic [6:0] phase_code2_i,
  input  logic [6:0] phase_code3_i,
  input  real        skew1_ps_i,
  input  real        skew2_ps_i,
  input  real        skew3_ps_i,
  input  logic       stuck_i,
  output real        avg_o
);
  import parameters_pkg::*;

  localparam int CodeLow  = -64;
  localparam int CodeHigh = 63;

  // DCC TABLE
  // Codes missing from the table are marked, and a delay is drawn between the held codes on
  // either side. Code 0 and both end codes must be held.
  real dcc_rise_q[128];
  real dcc_fall_q[128];
  bit  dcc_held_q[128];
  real gain_mv_per_pct_q;
  real tau_ns_q;
  real pulse_offset_ps_q;
  bit  read_q = 1'b0;

  function automatic void read_tables();
    for (int code = CodeLow; code <= CodeHigh; code++) begin
      dcc_held_q[code - CodeLow] = has(code_name("dcc", code, "rise_ps"));
      if (dcc_held_q[code - CodeLow]) begin
        dcc_rise_q[code - CodeLow] = get_code("dcc", code, "rise_ps");
        dcc_fall_q[code - CodeLow] = get_code("dcc", code, "fall_ps");
      end
    end
    foreach (dcc_held_q[index])
      if (!dcc_held_q[index] && (index == 0 || index == -CodeLow || index == CodeHigh - CodeLow))
        $fatal(1, "the dcc table needs code %0d (%s)", index + CodeLow,
               code_name("dcc", index + CodeLow, "rise_ps"));
    gain_mv_per_pct_q = get("detector_gain_mv_per_pct");
    tau_ns_q = get("detector_time_constant_ns");
    pulse_offset_ps_q = get("dqs_pulse_offset_ps");
    if (!(gain_mv_per_pct_q > 0.0) || !(tau_ns_q > 0.0))
      $fatal(1, "detector gain %g mV per %% and time constant %g ns must be positive",
             gain_mv_per_pct_q, tau_ns_q);
    read_q = 1'b1;
  endfunction

  function automatic real dcc_ps(int code, bit rising);
    int low, high;
    real at_low, at_high;
    if (!read_q) read_tables();
    low = code;
    while (!dcc_held_q[low - CodeLow]) low--;
    high = code;
    while (!dcc_held_q[high - CodeLow]) high++;
    at_low = rising ? dcc_rise_q[low - CodeLow] : dcc_fall_q[low - CodeLow];
    at_high = rising ? dcc_rise_q[high - CodeLow] : dcc_fall_q[high - CodeLow];
    if (high == low) return at_low;
    return at_low + (at_high - at_low) * (code - low) / real'(high - low);
  endfunction

  // PHASE TIMING
  function automatic real phase_ps(int phase, bit rising);
    logic [6:0] code;
    real skew;
    case (phase)
      1: begin code = phase_code1_i; skew = skew1_ps_i; end
      2: begin code = phase_code2_i; skew = skew2_ps_i; end
      3: begin code = phase_code3_i; skew = skew3_ps_i; end
      default: return 0.0;
    endcase
    return skew + dcc_ps($signed(code), rising) - dcc_ps(0, rising);
  endfunction

  // PAD EDGES
  // ser8to4 sends word bit i in window i + 2, so the pattern by window is the word rotated two bits
  function automatic logic [7:0] pin_windows(logic [7:0] word);
    return {word[5:0], word[7:6]};
  endfunction

  function automatic real unit_ps();
    return rate_half_i ? 250.0 : 125.0;
  endfunction

  function automatic real edge_ps(int ui, bit rising);
    if (rising) return ui * unit_ps() + phase_ps((ui + 2) % 4, 1'b0);
    return ui * unit_ps() + phase_ps(ui % 4, 1'b1);
  endfunction

  function automatic real duty_pct(logic [7:0] word);
    real high_ps;
    int fall;
    high_ps = 0.0;
    if (word == 8'h00 || word == 8'hff) return word[0] ? 100.0 : 0.0;
    for (int rise = 0; rise < 8; rise++)
      if (word[rise] && !word[(rise + 7) % 8]) begin
        fall = rise;
        while (word[fall % 8]) fall++;
        high_ps += edge_ps(fall, 1'b0) - edge_ps(rise, 1'b1);
      end
    return 100.0 * high_ps / (8.0 * unit_ps());
  endfunction

  // The detector averages the pad's voltage, and a high pulse on the open line carries more than its
  // width between crossings, because the pad's rising and falling edges differ in shape. The writer's
  // pulse offset is that excess as a width, measured on 1010 at code 0.
  function automatic real pulse_pct(logic [7:0] word);
    int count;
    count = 0;
    for (int rise = 0; rise < 8; rise++)
      if (word[rise] && !word[(rise + 7) % 8]) count++;
    return 100.0 * count * pulse_offset_ps_q / (8.0 * unit_ps());
  endfunction

  // Every cycle of a word from one rise to the next; the duty farthest from 50% is returned.
  function automatic real worst_cycle_pct(logic [7:0] word);
    real worst, duty;
    int fall, next;
    worst = 50.0;
    for (int rise = 0; rise < 8; rise++)
      if (word[rise] && !word[(rise + 7) % 8]) begin
        fall = rise;
        while (word[fall % 8]) fall++;
        next = fall;
        while (!word[next % 8]) next++;
        duty = 100.0 * (edge_ps(fall, 1'b0) - edge_ps(rise, 1'b1))
               / (edge_ps(next, 1'b1) - edge_ps(rise, 1'b1));
        if ((duty - 50.0) ** 2 > (worst - 50.0) ** 2) worst = duty;
      end
    return worst;
  endfunction

  // DQS duty on the model: the worst single cycle of 10101010 at the present codes and skews
  function automatic real dqs_duty_pct();
    return worst_cycle_pct(8'b01010101);
  endfunction

  // Largest delay step of tx_dcc between neighbouring codes, either edge, on the dcc table's lines
  function automatic real largest_step_ps();
    real largest, step;
    int low;
    if (!read_q) read_tables();
    largest = 0.0;
    low = CodeLow;
    for (int code = CodeLow + 1; code <= CodeHigh; code++)
      if (dcc_held_q[code - CodeLow]) begin
        for (int rising = 0; rising < 2; rising++) begin
          step = (dcc_ps(code, rising[0]) - dcc_ps(low, rising[0])) / real'(code - low);
          if (step < 0.0) step = -step;
          if (step > largest) largest = step;
        end
        low = code;
      end
    return largest;
  endfunction

  // Timing error of a phase against phi0 that the loop leaves, the mean of its rising and falling
  // edges, because the training patterns read each phase's centre
  function automatic real residual_ps(int phase);
    return (phase_ps(phase, 1'b1) + phase_ps(phase, 1'b0)) / 2.0;
  endfunction

  // DETECTOR
  // The target is computed again only when the pattern, a code, a skew or the supply has changed,
  // because a duty per clock edge is slow in vvp. The inputs read at an edge are those of the
  // interval before it, as the logic's flops change after the edge.
  real        target_v = 0.0;
  realtime    last_ps = 0.0;
  logic [29:0] key_q = 'x;
  real        skew1_q, skew2_q, skew3_q, vdd_q;  // inputs of the present target

  initial avg_o = 0.0;

  // Icarus 13 gets $isunknown of a concatenation wrong, so the XOR reduction is tested.
  always @(clk_i) begin
    realtime step_ps;
    logic [29:0] key;
    step_ps = $realtime - last_ps;
    last_ps = $realtime;
    key = {dqs_word_i, rate_half_i, phase_code1_i, phase_code2_i, phase_code3_i};
    if (det_en_i === 1'b1 && stuck_i !== 1'b1 && (^key) !== 1'bx) begin
      if (!(vdd_i > 0.0)) $fatal(1, "duty_model: supply vdd_i is %g V", vdd_i);
      if (!read_q) read_tables();
      if (key !== key_q || skew1_ps_i != skew1_q || skew2_ps_i != skew2_q || skew3_ps_i != skew3_q
          || vdd_i != vdd_q) begin
        target_v = vdd_i / 2.0 + gain_mv_per_pct_q * (duty_pct(pin_windows(dqs_word_i))
                                                      + pulse_pct(pin_windows(dqs_word_i)) - 50.0) / 1000.0;
        key_q = key;
        skew1_q = skew1_ps_i;
        skew2_q = skew2_ps_i;
        skew3_q = skew3_ps_i;
        vdd_q = vdd_i;
      end
      avg_o <= avg_o + (target_v - avg_o) * (1.0 - $exp(-step_ps / (tau_ns_q * 1000.0)));
    end
  end

endmodule
