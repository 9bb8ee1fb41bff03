// Channel as a linear system: the far-end voltage is the sum of the slot levels' pulse responses.
//
//   pulse response     h(t), mV for a one-slot pulse of vdd: <PULSE>_t<n>ps_mv at t = n * dt,
//                      dt = <GRID>_step_ps, n = 0 .. <GRID>_points_count - 1, linear between
//                      grid points and 0 outside them
//   slot edges         t_j, one every T = <GRID>_ui_ps, given by the source with each slot number j
//   far-end voltage    v(t) = sum over j of u_j * h(t - t_j) / 1000,  V,  u_j the source level (fraction of vdd)
//   history            the last N = ceil(points * dt / T) + 1 slots; before slot 1 the source is
//                      taken to have held the level of slot 1, so the sum starts at its DC value
//
// With HOLD = 1 the source announces only the slots whose level changes: a slot it steps over
// holds the level of the slot before, up to the present time, and a source whose first
// announcement comes after slot 1 held level 0 before it. With HOLD = 0 every slot must be
// announced, and the sum stops with the last one.
//
// The pulse responses come from benches/channel_pulse_write.sp and channel_pulse_read.sp at the
// parameter file's corner; a Thevenin source with the response's own impedance is assumed. They
// are read on the first announced slot, so a run whose source never changes needs none of them.
`timescale 1ps/1fs

module channel #(
  parameter string GRID = "pulse_write",   // parameter names of the grid
  parameter string PULSE = "pulse_write",  // parameter names of the response
  parameter real   STEP_PS = 2.0,          // output update step, ps; 0 updates on update_i only
  parameter bit    HOLD = 1'b0             // 1: slots not announced hold the level before
) (
  input  logic update_i,                   // any change sets v_o at once (a sampler's announcement)
  input  int   slot_i,                     // number of the slot announced by the source, from 1
  input  real  edge_i,                     // edge time of that slot, ps
  input  real  level_i,                    // source level of that slot, fraction of vdd
  output real  v_o                         // V
);
  import parameters_pkg::*;

  real h_mv[];
  real levels_q[];
  real edges_q[];
  real dt_ps, ui_ps, record_ps;
  int  points, depth, newest;
  int  lit = 0;                            // slots of the history with a level other than 0
  bit  running = 1'b0;

  initial v_o = 0.0;

  // PULSE RESPONSE
  function automatic void read_response();
    dt_ps = get({GRID, "_step_ps"});
    ui_ps = get({GRID, "_ui_ps"});
    points = $rtoi(get({GRID, "_points_count"}));
    if (!(dt_ps > 0.0) || !(ui_ps > 0.0) || points < 2)
      $fatal(1, "%s: grid step %f ps, UI %f ps, %0d points", GRID, dt_ps, ui_ps, points);
    h_mv = new[points];
    for (int n = 0; n < points; n++)
      h_mv[n] = get($sformatf("%s_t%0dps_mv", PULSE, $rtoi(n * dt_ps + 0.5)));
    record_ps = (points - 1) * dt_ps;
    depth = $rtoi(record_ps / ui_ps) + 2;
    levels_q = new[depth];
    edges_q = new[depth];
  endfunction

  function automatic real response_mv(real t_ps);
    int n;
    real share;
    if (t_ps < 0.0 || t_ps >= record_ps) return 0.0;
    n = $rtoi(t_ps / dt_ps);
    share = t_ps / dt_ps - n;
    return h_mv[n] + share * (h_mv[n + 1] - h_mv[n]);
  endfunction

  // SLOT HISTORY
  // Slot j sits at place (j + N - 2) mod N of the ring, so that slot 1 takes the last place.
  function automatic int place(int slot);
    return (slot + depth - 2) % depth;
  endfunction

  function automatic void put(int slot, real level, real edge_ps);
    if (levels_q[place(slot)] != 0.0) lit--;
    if (level != 0.0) lit++;
    levels_q[place(slot)] = level;
    edges_q[place(slot)] = edge_ps;
  endfunction

  // Slots after the newest up to the given one hold the newest level
  function automatic void hold_to(int slot);
    int from;
    real level, edge_ps;
    level = levels_q[place(newest)];
    edge_ps = edges_q[place(newest)];
    from = (slot - newest > depth) ? slot - depth : newest;
    for (int j = from + 1; j <= slot; j++) put(j, level, edge_ps + (j - newest) * ui_ps);
    newest = slot;
  endfunction

  always @(slot_i) if (slot_i > 0) begin
    if (!running) begin
      read_response();
      for (int j = slot_i - depth + 1; j < slot_i; j++)
        put(j, (slot_i == 1 || !HOLD) ? level_i : 0.0, edge_i - (slot_i - j) * ui_ps);
      newest = slot_i;
      running = 1'b1;
    end else if (HOLD && slot_i > newest + 1) begin
      hold_to(slot_i - 1);
    end
    if (slot_i > newest - depth) put(slot_i, level_i, edge_i);
    if (slot_i > newest) newest = slot_i;
  end

  // SUPERPOSITION
  // A history of zero levels sums to 0 exactly, so the sum is skipped while the source rests low.
  function automatic real voltage(real t_ps);
    real sum_mv = 0.0;
    if (!running) return 0.0;
    if (HOLD && edges_q[place(newest)] + ui_ps <= t_ps)
      hold_to(newest + $rtoi((t_ps - edges_q[place(newest)]) / ui_ps));
    if (lit == 0) return 0.0;
    for (int j = 0; j < depth; j++) sum_mv += levels_q[j] * response_mv(t_ps - edges_q[j]);
    return sum_mv / 1000.0;
  endfunction

  always @(update_i) if (running) v_o = voltage($realtime);

  initial if (STEP_PS > 0.0)
    forever begin
      #(STEP_PS);
      if (running) v_o = voltage($realtime);
    end

endmodule
