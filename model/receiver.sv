// Read receiver of the slice: DQ and DQS pads, DQS gate, strobe delay line, slicers and rx_deser2.
//
//   p(t)      pad voltage for a one-UI source pulse of vdd, t after the middle of its rising
//             edge, mV (pulse_read_dq_t<t>ps_mv and pulse_read_dqs_t<t>ps_mv every
//             pulse_read_step_ps, pulse_read_points_count points, width pulse_read_ui_ps)
//   S(t)      = sum_k p(t - k * T_p), the step response, T_p = pulse_read_ui_ps
//   s(t)      = S(t) / S_inf, the step response normalised to its final value S_inf
//   v(t)      = vdd * sum_i d_i * s(t - t_i), V      pad voltage, d_i = +1 or -1 for a source
//                                                     rising or falling at t_i (DQ and DQS alike)
//   t_pad     first crossing of v = vdd / 2 after t_i + t_1, t_1 the first time s > 2 %
//   g(t)      gate: rd_gate_i's edge on clk_i, moved later by rd_gate_ui_i * T_ui
//   b(t)      = g(t) AND (pad above vdd / 2), a pad left undriven when the gate opens reads high
//   t_d       = t_b + D(code, rate, edge), ps        delayed strobe edge, D from
//                                                     strobe_<rate>_code<N>_rise_ps and _fall_ps,
//                                                     linear between the codes held
//   w         = A / 0.8, ps                           aperture box, A = slicer_aperture_ps (10-90 %)
//   v_s       = mean of v over [t_d + c - w/2, t_d + c + w/2], c = slicer_aperture_centre_ps
//   q         = v_s > vdd / 2 + V_os, V_os = +45 mV even (rising t_d), -45 mV odd (falling t_d)
//   divider   rising t_d: s <= m, falling t_d: m <= NOT s; reset holds m = 1, s = 0
//   nibble    r0 = q_even taken when m falls, r1 = q_odd taken when s falls, r2 = q_even,
//             r3 = q_odd, registered RegisterPs after m rises, r valid SetupPs before clk_rd,
//             clk_rd = m delayed by ClkRdPs
//   reset     rst = NOT g AND (t_d low for ResetPs)
//
// The gate acts on the pad's strobe before the delay line, as rx_dqs_buffer does, and the
// deserialiser's reset sees the same gate. No bench measures rx_deser2's timing for the model yet,
// so its four times are parameters set to the circuit's figures at tt (circuits/rx_deser2.sp,
// benches/deser_burst.sp, schematic).
`timescale 1ps/1fs

module receiver #(
  parameter real OffsetEvenMv = 45.0,          // input-referred slicer offsets, mV
  parameter real OffsetOddMv  = -45.0,
  parameter real ResetPs      = 481.0,         // rx_deser2: last falling strobe to the reset
  parameter real RegisterPs   = 78.0,          // m rising to the nibble register's clock
  parameter real ClkRdPs      = 169.0,         // m rising to clk_rd rising
  parameter real SetupPs      = 54.0           // r settled before clk_rd rises
) (
  input  logic       rate_half_i,
  input  real        vdd_i,                    // V
  input  logic       dram_dq_i,                // DRAM source levels (1 = vdd) and drive
  input  logic       dram_dqs_i,
  input  logic       dram_drive_i,
  input  logic [6:0] rd_delay_i,
  input  logic       rd_gate_i,
  input  logic [2:0] rd_gate_ui_i,
  output logic       clk_rd_o,
  output logic [3:0] rd_nibble_o
);
  import parameters_pkg::*;

  localparam int  Codes          = 128;
  localparam int  MaxPoints      = 4096;
  localparam int  AperturePoints = 5;
  localparam real SearchStepPs   = 2.0;

  function automatic real unit_ps();
    return rate_half_i ? 250.0 : 125.0;
  endfunction

  // PULSE RESPONSE
  // Line 0 is DQ, line 1 is DQS, each with its own pulse response
  localparam int Dq = 0, Dqs = 1;
  real step_q[2][MaxPoints];                   // s on the grid
  int  points_q = 0;
  real grid_ps_q, record_ps_q, first_ps_q, half_ps_q;

  // Icarus 13 passes no arrays to functions, so the line being read is kept here
  real pulse_q[MaxPoints];

  function automatic real pulse_at(int count, real t);
    real index;
    int  low;
    if (t < 0.0) return 0.0;
    index = t / grid_ps_q;
    low = $rtoi(index);
    if (low >= count - 1) return 0.0;
    return pulse_q[low] + (pulse_q[low + 1] - pulse_q[low]) * (index - low);
  endfunction

  function automatic void read_line(int line, int count, real width_ps);
    real   final_value, sum;
    int    tail;
    string name;
    name = "dqs";
    if (line == Dq) name = "dq";
    for (int n = 0; n < count; n++)
      pulse_q[n] = get($sformatf("pulse_read_%s_t%0dps_mv", name, $rtoi(n * grid_ps_q + 0.5))) / 1000.0;

    // The record is extended by one pulse width, over which the step settles to its final value
    tail = $rtoi(width_ps / grid_ps_q + 0.5);
    points_q = count + tail;
    for (int n = 0; n < points_q; n++) begin
      sum = 0.0;
      for (int k = 0; k * width_ps <= n * grid_ps_q; k++) sum += pulse_at(count, n * grid_ps_q - k * width_ps);
      step_q[line][n] = sum;
    end
    final_value = 0.0;
    for (int n = count; n < points_q; n++) final_value += step_q[line][n] / tail;
    if (!(final_value > 0.0))
      $fatal(1, "receiver: the read step response of line %0d settles at %g V", line, final_value);
    for (int n = 0; n < points_q; n++) step_q[line][n] = step_q[line][n] / final_value;
  endfunction

  function automatic void read_pulse();
    real width_ps;
    int  count;
    grid_ps_q = get("pulse_read_step_ps");
    width_ps = get("pulse_read_ui_ps");
    count = $rtoi(get("pulse_read_points_count") + 0.5);
    if (!(grid_ps_q > 0.0) || !(width_ps >= grid_ps_q))
      $fatal(1, "receiver: pulse grid %g ps and width %g ps do not fit", grid_ps_q, width_ps);
    if (count < 2 * width_ps / grid_ps_q || count + width_ps / grid_ps_q + 1 > MaxPoints)
      $fatal(1, "receiver: the read pulse response holds %0d points on %g ps, not two pulse widths to %0d points",
             count, grid_ps_q, MaxPoints);
    read_line(Dq, count, width_ps);
    read_line(Dqs, count, width_ps);
    record_ps_q = (points_q - 1) * grid_ps_q;

    first_ps_q = -1.0;
    half_ps_q = -1.0;
    for (int n = 1; n < points_q; n++) begin
      if (first_ps_q < 0.0 && (step_q[Dq][n] > 0.02 || step_q[Dqs][n] > 0.02)) first_ps_q = n * grid_ps_q;
      if (half_ps_q < 0.0 && step_q[Dqs][n] >= 0.5)
        half_ps_q = (n - 1 + (0.5 - step_q[Dqs][n - 1]) / (step_q[Dqs][n] - step_q[Dqs][n - 1])) * grid_ps_q;
    end
    if (first_ps_q <= 0.0 || half_ps_q < first_ps_q)
      $fatal(1, "receiver: the read step response starts at %g ps, reaches half at %g ps", first_ps_q, half_ps_q);
  endfunction

  function automatic real step_at(int line, real t);
    real index;
    int  low;
    if (t <= 0.0) return 0.0;
    if (t >= record_ps_q) return 1.0;
    index = t / grid_ps_q;
    low = $rtoi(index);
    return step_q[line][low] + (step_q[line][low + 1] - step_q[line][low]) * (index - low);
  endfunction

  // FIGURES
  // Read on the first transition of the DRAM's pins, so that a run with no read needs none of
  // the receiver's figures.
  real aperture_ps_q, aperture_centre_ps_q;
  bit  read_q = 1'b0;

  function automatic void read_figures();
    if (read_q) return;
    read_pulse();
    aperture_ps_q = get("slicer_aperture_ps");
    aperture_centre_ps_q = get("slicer_aperture_centre_ps");
    if (!(aperture_ps_q > 0.0) || aperture_ps_q / 1.6 + aperture_centre_ps_q >= first_ps_q)
      $fatal(1, "receiver: aperture %g ps about %g ps must be positive and end before the flight time %g ps",
             aperture_ps_q, aperture_centre_ps_q, first_ps_q);
    read_q = 1'b1;
  endfunction

  // PAD VOLTAGES
  // Transitions older than the record have settled and are folded into a base level.
  real dq_time_q[$];
  int  dq_delta_q[$];
  int  dq_base_q = 0;
  real dqs_time_q[$];
  int  dqs_delta_q[$];
  int  dqs_base_q = 0;

  function automatic real dq_v(real t);
    real sum = dq_base_q;
    foreach (dq_time_q[i]) sum += dq_delta_q[i] * step_at(Dq, t - dq_time_q[i]);
    return vdd_i * sum;
  endfunction

  function automatic real dqs_v(real t);
    real sum = dqs_base_q;
    foreach (dqs_time_q[i]) sum += dqs_delta_q[i] * step_at(Dqs, t - dqs_time_q[i]);
    return vdd_i * sum;
  endfunction

  logic dq_level_q = 1'b0;
  logic dqs_level_q = 1'b0;

  always @(dram_dq_i) begin
    if (dram_dq_i !== dq_level_q && !$isunknown(dram_dq_i)) begin
      read_figures();
      while (dq_time_q.size() != 0 && dq_time_q[0] < $realtime - 2.0 * record_ps_q) begin
        dq_base_q += dq_delta_q[0];
        void'(dq_time_q.pop_front());
        void'(dq_delta_q.pop_front());
      end
      dq_time_q.push_back($realtime);
      dq_delta_q.push_back(dram_dq_i ? 1 : -1);
      dq_level_q = dram_dq_i;
    end
  end

  // STROBE AT THE PAD
  // A DQS source edge at t_i crosses vdd/2 at the pad between t_i + t_1 and one UI later. The
  // next source edge comes a UI later still and reaches the pad only after that window, so the
  // crossing is known at t_i and is scheduled then.
  logic dqs_pad = 1'b0;
  logic pad_next_q = 1'b0;                     // level of the last crossing scheduled
  real  pad_last_ps_q = 0.0;
  int   lost_edges = 0;                        // source edges that never crossed vdd/2 at the pad

  // The search leaves the step it crossed on, from from_ps, and the share of the step beyond it
  real search_step_ps_q, search_share_ps_q;

  function automatic real search(real from_ps, real to_ps, bit rising);
    real t, previous_t, level, previous_level, half;
    half = vdd_i / 2.0;
    previous_t = from_ps;
    search_step_ps_q = -1.0;
    previous_level = dqs_v(from_ps) - half;
    if (rising ? previous_level >= 0.0 : previous_level <= 0.0) return -1.0;
    for (t = from_ps + SearchStepPs; t <= to_ps; t += SearchStepPs) begin
      level = dqs_v(t) - half;
      if (rising ? level >= 0.0 : level <= 0.0) begin
        search_step_ps_q = previous_t - from_ps;
        search_share_ps_q = (t - previous_t) * previous_level / (previous_level - level);
        return previous_t + search_share_ps_q;
      end
      previous_t = t;
      previous_level = level;
    end
    return -1.0;
  endfunction

  // CROSSING CACHE
  // A strobe edge often sees the same transitions behind it, at the same distances, as an
  // earlier edge did (every toggle of a long burst, every burst of a training step), so each
  // search is kept by the history it ran on. The DRAM's edges fall on whole picoseconds, so the
  // distances are exact and a kept crossing is the one the search would find again; a history
  // off whole picoseconds is searched every time.
  localparam int Kept = 512;
  string kept_key_q[Kept];
  real   kept_step_ps_q[Kept];
  real   kept_share_ps_q[Kept];
  bit    kept_used_q[Kept];
  int    kept_count_q = 0;

  function automatic real crossing(real from_ps, real to_ps, bit rising);
    string key;
    int    bucket, home, distance, settled;
    real   found;
    if (from_ps != $floor(from_ps) || to_ps != $floor(to_ps)) return search(from_ps, to_ps, rising);

    // Transitions a record or more before the search have settled to whole steps and enter the
    // key as their sum; the pad voltage is summed in queue order from the oldest, so its partial
    // sums over them are whole numbers, exact whatever their order
    settled = dqs_base_q;
    key = "";
    bucket = 0;
    foreach (dqs_time_q[i]) begin
      if (dqs_time_q[i] != $floor(dqs_time_q[i])) return search(from_ps, to_ps, rising);
      if (from_ps - dqs_time_q[i] >= record_ps_q) settled += dqs_delta_q[i];
      else begin
        distance = $rtoi(from_ps - dqs_time_q[i]);
        key = {key, $sformatf(" %0d%s", distance, dqs_delta_q[i] > 0 ? "+" : "-")};
        bucket = (bucket * 31 + distance * 2 + (dqs_delta_q[i] > 0)) & (Kept - 1);
      end
    end
    key = {$sformatf("%0d %0d %0d %0d", $rtoi(to_ps - from_ps), rising, settled, $realtobits(vdd_i)), key};
    bucket = (bucket + $rtoi(to_ps - from_ps) + rising + settled) & (Kept - 1);
    home = bucket;
    while (kept_used_q[bucket] && kept_key_q[bucket] != key) bucket = (bucket + 1) & (Kept - 1);
    if (kept_used_q[bucket])
      return kept_step_ps_q[bucket] < 0.0 ? -1.0 : (from_ps + kept_step_ps_q[bucket]) + kept_share_ps_q[bucket];

    found = search(from_ps, to_ps, rising);
    // A full table is cleared rather than probed ever longer
    if (kept_count_q == Kept / 2) begin
      foreach (kept_used_q[i]) kept_used_q[i] = 1'b0;
      kept_count_q = 0;
      bucket = home;
    end
    kept_used_q[bucket] = 1'b1;
    kept_key_q[bucket] = key;
    kept_step_ps_q[bucket] = search_step_ps_q;
    kept_share_ps_q[bucket] = search_share_ps_q;
    kept_count_q++;
    return found;
  endfunction

  always @(dram_dqs_i) begin : strobe_pad
    real start, found;
    if (dram_dqs_i !== dqs_level_q && !$isunknown(dram_dqs_i)) begin
      read_figures();
      while (dqs_time_q.size() != 0 && dqs_time_q[0] < $realtime - 2.0 * record_ps_q) begin
        dqs_base_q += dqs_delta_q[0];
        void'(dqs_time_q.pop_front());
        void'(dqs_delta_q.pop_front());
      end
      dqs_time_q.push_back($realtime);
      dqs_delta_q.push_back(dram_dqs_i ? 1 : -1);
      dqs_level_q = dram_dqs_i;

      start = $realtime + first_ps_q;
      if (start < pad_last_ps_q) start = pad_last_ps_q;
      found = (pad_next_q == dram_dqs_i) ? -1.0 : crossing(start, start + unit_ps(), dram_dqs_i);
      if (found < 0.0) begin
        lost_edges++;
      end else begin
        pad_next_q = dram_dqs_i;
        pad_last_ps_q = found;
        dqs_pad <= #(found - $realtime) dram_dqs_i;
      end
    end
  end

  // The pad is driven from the DRAM's drive edge plus the flight time to half swing
  logic drive_pad = 1'b0;
  // Before the first drive the pad rests undriven, and nothing is scheduled
  always @(dram_drive_i) begin
    if (dram_drive_i === 1'b1) read_figures();
    if (read_q) drive_pad <= #(half_ps_q) (dram_drive_i === 1'b1);
  end

  // GATE AND STROBE BUFFER
  // An undriven pad has no defined level. When the gate opens on it, it reads high, so a gate
  // opened before the preamble gains one strobe edge; after a postamble it rests low.
  logic gate_q = 1'b0;
  logic idle_high_q = 1'b0;
  logic strobe_q = 1'b0;
  logic dqs_d = 1'b0;

  always @(rd_gate_i) begin
    if (rd_gate_i === 1'b1 && $isunknown(rd_gate_ui_i))
      $fatal(1, "receiver: the gate opens with rd_gate_ui unknown");
    gate_q <= #(unit_ps() * ($isunknown(rd_gate_ui_i) ? 0 : rd_gate_ui_i)) (rd_gate_i === 1'b1);
  end

  always @(posedge gate_q) if (!drive_pad) idle_high_q = 1'b1;
  always @(drive_pad) idle_high_q = 1'b0;

  // STROBE DELAY LINE
  real delay_rise_q[2][Codes];
  real delay_fall_q[2][Codes];
  bit  delay_read_q[2] = '{1'b0, 1'b0};

  function automatic void read_delays(int half);
    string rate;
    bit    held [Codes];
    int    low, high;
    rate = half ? "half" : "full";
    for (int code = 0; code < Codes; code++) begin
      held[code] = has($sformatf("strobe_%s_code%0d_rise_ps", rate, code));
      if (held[code]) begin
        delay_rise_q[half][code] = get($sformatf("strobe_%s_code%0d_rise_ps", rate, code));
        delay_fall_q[half][code] = get($sformatf("strobe_%s_code%0d_fall_ps", rate, code));
      end
    end
    if (!held[0] || !held[Codes - 1])
      $fatal(1, "receiver: the strobe table needs codes 0 and %0d (strobe_%s_code0_rise_ps)", Codes - 1, rate);
    low = 0;
    for (int code = 1; code < Codes; code++)
      if (held[code]) begin
        for (int between = low + 1; between < code; between++) begin
          delay_rise_q[half][between] = delay_rise_q[half][low] + (delay_rise_q[half][code] - delay_rise_q[half][low])
                                        * (between - low) / real'(code - low);
          delay_fall_q[half][between] = delay_fall_q[half][low] + (delay_fall_q[half][code] - delay_fall_q[half][low])
                                        * (between - low) / real'(code - low);
        end
        low = code;
      end
    delay_read_q[half] = 1'b1;
  endfunction

  function automatic real strobe_delay_ps(bit rising);
    int half;
    half = rate_half_i ? 1 : 0;
    if ($isunknown(rd_delay_i)) $fatal(1, "receiver: a strobe edge passes the gate with rd_delay unknown");
    if (!delay_read_q[half]) read_delays(half);
    return rising ? delay_rise_q[half][rd_delay_i] : delay_fall_q[half][rd_delay_i];
  endfunction

  always @(gate_q or dqs_pad or drive_pad or idle_high_q) begin : strobe_buffer
    logic level;
    level = gate_q && (drive_pad ? dqs_pad : idle_high_q);
    if (level !== strobe_q) begin
      strobe_q = level;
      dqs_d <= #(strobe_delay_ps(level)) level;
    end
  end

  // SLICERS
  function automatic logic decide(real t, real offset_mv);
    real width, sum;
    read_figures();
    width = aperture_ps_q / 0.8;
    sum = 0.0;
    for (int k = 0; k < AperturePoints; k++)
      sum += dq_v(t + aperture_centre_ps_q + width * (real'(k) / (AperturePoints - 1) - 0.5));
    return sum / AperturePoints > vdd_i / 2.0 + offset_mv / 1000.0;
  endfunction

  // DESERIALISER
  logic q_even = 1'b0, q_odd = 1'b0;
  logic taken0 = 1'b0, taken1 = 1'b0;
  logic m_q = 1'b1, s_q = 1'b0;
  logic rst_q = 1'b1;
  logic timer_low_q = 1'b1;
  int   falls_q = 0;
  int   timer_fire = 0;
  logic register_clk = 1'b1;

  task automatic set_m(logic value);
    if (m_q && !value) taken0 = q_even;
    m_q = value;
  endtask

  task automatic set_s(logic value);
    if (s_q && !value) taken1 = q_odd;
    s_q = value;
  endtask

  always @(dqs_d) begin
    if (dqs_d) begin
      q_even = decide($realtime, OffsetEvenMv);
      timer_low_q = 1'b0;
      if (!rst_q) set_s(m_q);
    end else begin
      q_odd = decide($realtime, OffsetOddMv);
      falls_q++;
      timer_fire <= #(ResetPs) falls_q;
      if (!rst_q) set_m(!s_q);
    end
  end

  always @(timer_fire) if (timer_fire == falls_q && !dqs_d) timer_low_q = 1'b1;

  always @(gate_q or timer_low_q) begin
    if (!gate_q && timer_low_q && !rst_q) begin
      set_s(1'b0);
      set_m(1'b1);
    end
    rst_q = !gate_q && timer_low_q;
  end

  always @(m_q) begin
    clk_rd_o <= #(ClkRdPs) m_q;
    register_clk <= #(RegisterPs) m_q;
  end

  always @(posedge register_clk)
    rd_nibble_o <= #(ClkRdPs - SetupPs - RegisterPs) {q_odd, q_even, taken1, taken0};

  // PARAMETERS
  initial begin
    clk_rd_o = 1'b1;
    rd_nibble_o = '0;
    if (!(RegisterPs > 0.0) || !(ClkRdPs - SetupPs > RegisterPs) || !(ResetPs > 0.0))
      $fatal(1, "receiver: deserialiser timing (register %g, clk_rd %g, setup %g, reset %g ps) out of order",
             RegisterPs, ClkRdPs, SetupPs, ResetPs);
  end

endmodule
