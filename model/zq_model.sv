// ZQ replica, bridge taps and comparator of the slice.
//
//   G_pu(c, v), G_pd(c, v)  unit-leg conductance at trim code c and supply v, S (leg table)
//   R_ref                   reference resistor on zq, ohm (rref_ohm)
//   v_zq  = v * G_pu(c_pu) * R_ref / (1 + G_pu(c_pu) * R_ref), V     leg A against R_ref
//   v_zqd = v * G_pu(c_pu) / (G_pu(c_pu) + G_pd(c_pd)), V             leg B against leg C
//   v_mid = v * m, V                                                   m = bridge_vmid_ratio
//   v_ref = v * r(min(k, 32)), V                                       r(k) = bridge_tap<k>_ratio
//   V_os  = V_r + s * (V_os0 - V_r), mV, s = +1 at chop 0 and -1 at chop 1
//   q     = ((v_in - v_ref) * 1e3 > V_os) xor chop, latched at each rising clk_i
//   dec   = q xor chop, with chop as it is now
//
// V_os0 (offset_mv_i) is the flip point at chop 0, the input less vref at which dec turns to 1, as
// scripts/comparator.py measures it; a positive offset needs the input higher to read above. V_r
// (comparator_residual_mv) is the part that chop does not reverse, the flip point of a comparator
// with no mismatch. The latch holds the decision of the last rising edge, and the output gates
// pass q or its inverse by the present chop level, as in circuits/comparator.sp, so dec means
// "input above vref" only while chop keeps the level it had at the deciding edge. The tap ratios
// are the bridge's own, measured on transistors (benches/bridge_taps.sp), so a ladder that strays
// from VDDQ*(1/2 + (k-16)/175) moves the codes here as on the replica.
`timescale 1ps/1fs

module zq_model (
  input  logic       clk_i,
  input  real        vdd_i,
  input  real        offset_mv_i,
  input  int         zq_fault_i,      // 0 none, 1 zq open, 2 zq shorted to vss
  input  logic       rep_en_i,
  input  logic [3:0] rep_pu_code_i,
  input  logic [3:0] rep_pd_code_i,
  input  logic [5:0] tap_i,
  input  logic [1:0] sel_i,
  input  logic       chop_i,
  input  real        avg_i,
  input  logic       check_i,         // level timing checked while high (the logic out of reset)
  output logic       dec_o
);
  import parameters_pkg::*;

  localparam int FaultOpen    = 1;
  localparam int FaultShorted = 2;

  // LEG TABLE
  // Read on the first replica comparison, so that a run which only uses the comparator on avg
  // needs no leg table in its parameter file.
  real pu_siemens_q[3][16];
  real pd_siemens_q[3][16];
  real rref_ohm_q;
  real residual_mv_q;
  real tap_ratio_q[33];
  real vmid_ratio_q;
  bit  legs_read_q = 1'b0;

  function automatic void read_legs();
    for (int supply = 0; supply < 3; supply++)
      for (int code = 0; code < 16; code++) begin
        pu_siemens_q[supply][code] = leg_at_supply("pu", supply, code);
        pd_siemens_q[supply][code] = leg_at_supply("pd", supply, code);
      end
    rref_ohm_q = get("rref_ohm");
    legs_read_q = 1'b1;
  endfunction

  function automatic real g_pu(int code, real vdd);
    return interpolate_supply(pu_siemens_q[0][code], pu_siemens_q[1][code], pu_siemens_q[2][code], vdd);
  endfunction

  function automatic real g_pd(int code, real vdd);
    return interpolate_supply(pd_siemens_q[0][code], pd_siemens_q[1][code], pd_siemens_q[2][code], vdd);
  endfunction

  // REPLICA NODES
  function automatic real v_zq(real vdd);
    real g;
    if (!rep_en_i || zq_fault_i == FaultShorted) return 0.0;
    if (zq_fault_i == FaultOpen) return vdd;
    g = g_pu(rep_pu_code_i, vdd);
    return vdd * g * rref_ohm_q / (1.0 + g * rref_ohm_q);
  endfunction

  function automatic real v_zqd(real vdd);
    real g_up, g_down;
    if (!rep_en_i) return 0.0;
    g_up = g_pu(rep_pu_code_i, vdd);
    g_down = g_pd(rep_pd_code_i, vdd);
    return vdd * g_up / (g_up + g_down);
  endfunction

  // BRIDGE
  function automatic real v_tap(int tap, real vdd);
    return vdd * tap_ratio_q[(tap > 32) ? 32 : tap];
  endfunction

  function automatic real v_mid(real vdd);
    return vdd * vmid_ratio_q;
  endfunction

  // COMPARATOR
  function automatic real flip_mv(bit chop);
    real sign;
    sign = chop ? -1.0 : 1.0;
    return residual_mv_q + sign * (offset_mv_i - residual_mv_q);
  endfunction

  // LEVEL TIMING
  // Every level must hold still from SettlePs before a rising edge until HoldPs after it, or the
  // run fails. The logic's port moves the levels on the falling edge, about 450 ps before the
  // deciding edge at full rate. At ss the bridge is within 0.9 mV of a 32-tap fall 400 ps after it
  // and the StrongARM resolves an input a few nV from its threshold in about 250 ps (the notes
  // "ZQ fast update and the comparator port", Level settling at ss, and "ZQ search on the
  // replica", Bench timing). Changes while check_i is low are not timed.
  localparam realtime SettlePs = 400.0;
  localparam realtime HoldPs   = 300.0;

  realtime last_change_ps = -1.0e9;
  realtime last_rise_ps   = -1.0e9;
  int      timing_errors  = 0;

  function automatic void timing_error(string what);
    timing_errors++;
    if (timing_errors <= 5)
      $display("ERROR: zq_model: %s at %0t ps (tap %0d, sel %0d, chop %b)", what, $realtime, tap_i, sel_i, chop_i);
  endfunction

  always @(tap_i or sel_i or chop_i or rep_en_i or rep_pu_code_i or rep_pd_code_i)
    if (check_i === 1'b1) begin
      last_change_ps = $realtime;
      if ($realtime - last_rise_ps < HoldPs)
        timing_error($sformatf("a level changed %0.0f ps after the deciding edge", $realtime - last_rise_ps));
    end

  // DECISION
  // Controls that are not yet known (before the logic's reset) give a low decision. Icarus 13
  // gets $isunknown of a concatenation wrong (1 for known bits), so the XOR reduction is tested.
  logic latch_q = 1'b0;

  initial begin
    residual_mv_q = get("comparator_residual_mv");
    for (int k = 0; k < 33; k++) tap_ratio_q[k] = get($sformatf("bridge_tap%0d_ratio", k));
    vmid_ratio_q = get("bridge_vmid_ratio");
  end

  always @(posedge clk_i) begin
    real v_in;
    last_rise_ps = $realtime;
    if (check_i === 1'b1 && $realtime - last_change_ps < SettlePs)
      timing_error($sformatf("a level changed %0.0f ps before the deciding edge", $realtime - last_change_ps));
    if ((^{rep_en_i, rep_pu_code_i, rep_pd_code_i, tap_i, sel_i, chop_i}) === 1'bx) begin
      latch_q <= 1'b0;
    end else begin
      if ((sel_i == 2'd1 || sel_i == 2'd2) && !legs_read_q) read_legs();
      case (sel_i)
        2'd0: v_in = v_mid(vdd_i);
        2'd1: v_in = v_zq(vdd_i);
        2'd2: v_in = v_zqd(vdd_i);
        default: v_in = avg_i;
      endcase
      latch_q <= ((v_in - v_tap(tap_i, vdd_i)) * 1e3 > flip_mv(chop_i)) ^ chop_i;
    end
  end

  always_comb dec_o = (chop_i === 1'b1) ? !latch_q : latch_q;

endmodule
