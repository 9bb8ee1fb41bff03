// Channel as a linear system: the far-end voltage is the sum of the slot levels' pulse responses.
//
//   pulse response     h(t), mV for a one-slot pulse of vdd: <PULSE>_t<n>ps_mv at t = n * dt,
//                      dt = <GRID>_step_ps, n = 0 .. <GRID>_points_count - 1, linear between
//                      grid points and 0 outside them
//   slot edges         t_j, one every T = <GRID>_ui_ps, given by the source with each slot count
//   far-end voltage    v(t) = sum over j of u_j * h(t - t_j) / 1000,  V,  u_j the source level (fraction of vdd)
//   history            the last N = ceil(points * dt / T) + 1 slots; before the first slot the
//                      source is taken to have held its first level, so the sum starts at its DC value
//
// The pulse responses come from benches/channel_pulse_write.sp and channel_pulse_read.sp at the
// parameter file's corner; a Thevenin source with the response's own impedance is assumed.
`timescale 1ps/1fs

module channel #(
  parameter string GRID = "pulse_write",   // parameter names of the grid
  parameter string PULSE = "pulse_write",  // parameter names of the response
  parameter real   STEP_PS = 2.0           // output update step, ps; 0 updates on update_i only
) (
  input  logic update_i,                   // any change sets v_o at once (a sampler's announcement)
  input  int   slot_i,                     // slots started by the source, counted up once a slot
  input  real  edge_i,                     // edge time of that slot, ps
  input  real  level_i,                    // source level of that slot, fraction of vdd
  output real  v_o                         // V
);
  import parameters_pkg::*;

  real h_mv[];
  real levels_q[];
  real edges_q[];
  real dt_ps, ui_ps;
  int  points, depth, newest;
  bit  running = 1'b0;

  // PULSE RESPONSE
  initial begin
    dt_ps = get({GRID, "_step_ps"});
    ui_ps = get({GRID, "_ui_ps"});
    points = $rtoi(get({GRID, "_points_count"}));
    if (!(dt_ps > 0.0) || !(ui_ps > 0.0) || points < 2)
      $fatal(1, "%s: grid step %f ps, UI %f ps, %0d points", GRID, dt_ps, ui_ps, points);
    h_mv = new[points];
    for (int n = 0; n < points; n++)
      h_mv[n] = get($sformatf("%s_t%0dps_mv", PULSE, $rtoi(n * dt_ps + 0.5)));
    depth = $rtoi((points - 1) * dt_ps / ui_ps) + 2;
    levels_q = new[depth];
    edges_q = new[depth];
    v_o = 0.0;
  end

  function automatic real response_mv(real t_ps);
    int n;
    real share;
    if (t_ps < 0.0 || t_ps >= (points - 1) * dt_ps) return 0.0;
    n = $rtoi(t_ps / dt_ps);
    share = t_ps / dt_ps - n;
    return h_mv[n] + share * (h_mv[n + 1] - h_mv[n]);
  endfunction

  // SLOT HISTORY
  always @(slot_i) if (slot_i > 0) begin
    if (!running) begin
      for (int j = 0; j < depth; j++) begin
        levels_q[j] = level_i;
        edges_q[j] = edge_i - (depth - 1 - j) * ui_ps;
      end
      newest = depth - 1;
      running = 1'b1;
    end else begin
      newest = (newest + 1) % depth;
      levels_q[newest] = level_i;
      edges_q[newest] = edge_i;
    end
  end

  // SUPERPOSITION
  function automatic real voltage(real t_ps);
    real sum_mv = 0.0;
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
