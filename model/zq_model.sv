// ZQ replica, bridge taps and comparator of the slice.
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
  real series_ohm_q;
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
    series_ohm_q = get("replica_series_ohm");
    legs_read_q = 1'b1;
  endfunction

  function automatic real g_pu(int code, real vdd);
    return interpolate_supply(pu_siemens_q[0][code], pu_siemens_q[1][code], pu_siemens_q[2][code], vdd);
  endfunction

  function automatic real g_pd(int code, real vdd);
    return interpolate_supply(pd_siemens_q[0][code], pd_siemens_q[1][code], pd_siemens_q[2][code], vdd);
  endfunction

  // REPLICA NODES
  // Leg A reaches the pin through the replica's series resistor, so the node is read across R_ref
  // alone: v * R_ref / (R_ref + R_s + 1 / G_pu).
  function automatic real v_zq(real vdd);
    if (!rep_en_i || zq_fault_i == FaultShorted) return 0.0;
    if (zq_fault_i == FaultOpen) return vdd;
    return vdd * rref_ohm_q / (rref_ohm_q + series_ohm_q + 1.0 / g_pu(rep_pu_code_i, vdd));
  endfunction

  function automatic real v_zqd(real vdd);
    real g_up, g_down;
    if (!rep_en_i) return 0.0;
    g_up = g_pu(rep_pu_code_i, vdd);
    g_down = g_pd(rep_pd_code_i, vdd);
    return vdd * g_up / (g_up + g_down);
  endfunction

  // BRIDGE
  // At a deciding edge vref still holds bridge_settle_share of the step from its level at the edge
  // before, vref = new + share * (old - new), as benches/bridge_settle.sp measures it at the
  // logic's timing. The share is a ratio of the change, so the state is kept as a ratio to VDDQ.
  real settle_share_q;
  real vref_ratio_q;
  bit  vref_known_q = 1'b0;

  function automatic real tap_ratio(int tap);
    return tap_ratio_q[(tap > 32) ? 32 : tap];
  endfunction

  function automatic real v_tap(int tap, real vdd);
    return vdd * tap_ratio(tap);
  endfunction

  function automatic real v_mid(real vdd);
    return vdd * vmid_ratio_q;
  endfunction

  function automatic real settle_ratio(int tap);
    real ratio;
    ratio = tap_ratio(tap);
    if (vref_known_q) ratio = ratio + settle_share_q * (vref_ratio_q - ratio);
    vref_ratio_q = ratio;
    vref_known_q = 1'b1;
    return ratio;
  endfunction

  // COMPARATOR
  // The flip moves with the tap and the input path, and chop turns the mismatch with slightly more
  // gain than a mirror about the residual. Each sign's measured zq flips are lines in the tap whose
  // departure from the mirror scales with the offset, and vmid adds its measured difference from
  // zq, linear in the offset from its value with no mismatch. A run at 0 mV reads only the figures
  // with no mismatch, and any run stops on a figure that its file lacks.
  real pair_offset_mv_q[2];   // 0 for a positive offset, 1 for a negative one
  real pair_chop1_mv_q[2];
  real pair_slope_mv_q[2][2]; // mV a tap, by side and chop
  real pair_vmid_mv_q[2][2];  // vmid less zq at the flip tap, by side and chop
  real zero_vmid_mv_q[2];     // vmid less zq with no mismatch, by chop
  bit  pair_read_q[2] = '{1'b0, 1'b0};
  bit  zero_read_q = 1'b0;

  function automatic void read_pair(int side);
    string name;
    real tap, at_tap, at_middle;
    name = (side == 0) ? "pos" : "neg";
    pair_offset_mv_q[side] = get({"comparator_flip_chop0_", name, "_mv"});
    pair_chop1_mv_q[side] = get({"comparator_flip_chop1_", name, "_mv"});
    if ((side == 0) != (pair_offset_mv_q[side] > 0.0) || pair_offset_mv_q[side] == 0.0)
      $fatal(1, "comparator_flip_chop0_%s_mv = %f has the wrong sign", name, pair_offset_mv_q[side]);
    for (int chop = 0; chop < 2; chop++) begin
      tap = get($sformatf("comparator_flip_tap_chop%0d_%s_code", chop, name));
      at_tap = get($sformatf("comparator_flip_at_tap_chop%0d_%s_mv", chop, name));
      at_middle = chop ? pair_chop1_mv_q[side] : pair_offset_mv_q[side];
      if (tap == 16.0 || tap < 0.0 || tap > 32.0)
        $fatal(1, "comparator_flip_tap_chop%0d_%s_code = %f is no second tap", chop, name, tap);
      pair_slope_mv_q[side][chop] = (at_tap - at_middle) / (tap - 16.0);
      pair_vmid_mv_q[side][chop] = get($sformatf("comparator_vmid_flip_chop%0d_%s_mv", chop, name)) - at_tap;
    end
    pair_read_q[side] = 1'b1;
  endfunction

  function automatic void read_zero();
    for (int chop = 0; chop < 2; chop++)
      zero_vmid_mv_q[chop] = get($sformatf("comparator_vmid_flip_chop%0d_zero_mv", chop))
                             - get($sformatf("comparator_flip_chop%0d_zero_mv", chop));
    zero_read_q = 1'b1;
  endfunction

  function automatic real flip_mv(bit chop, int tap, bit on_vmid);
    int side;
    real mirror, scale, excess, path;
    mirror = 2.0 * residual_mv_q - offset_mv_i;
    path = 0.0;
    if (on_vmid) begin
      if (!zero_read_q) read_zero();
      path = zero_vmid_mv_q[chop];
    end
    if (offset_mv_i == 0.0) return (chop ? mirror : 0.0) + path;
    side = (offset_mv_i > 0.0) ? 0 : 1;
    if (!pair_read_q[side]) read_pair(side);
    scale = offset_mv_i / pair_offset_mv_q[side];
    if (on_vmid) path += scale * (pair_vmid_mv_q[side][chop] - zero_vmid_mv_q[chop]);
    excess = pair_slope_mv_q[side][chop] * (((tap > 32) ? 32 : tap) - 16);
    if (!chop) return offset_mv_i + scale * excess + path;
    excess += pair_chop1_mv_q[side] - (2.0 * residual_mv_q - pair_offset_mv_q[side]);
    return mirror + scale * excess + path;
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
  real  margin_mv_q = 0.0;  // input less flip at the last decision, in the input's sense

  initial begin
    residual_mv_q = get("comparator_residual_mv");
    for (int k = 0; k < 33; k++) tap_ratio_q[k] = get($sformatf("bridge_tap%0d_ratio", k));
    vmid_ratio_q = get("bridge_vmid_ratio");
    settle_share_q = get("bridge_settle_share");
  end

  always @(posedge clk_i) begin
    real v_in, v_ref;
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
      v_ref = vdd_i * settle_ratio(tap_i);
      margin_mv_q = (v_in - v_ref) * 1e3 - flip_mv(chop_i, tap_i, sel_i == 2'd0);
      latch_q <= (margin_mv_q > 0.0) ^ chop_i;
    end
  end

  always_comb dec_o = (chop_i === 1'b1) ? !latch_q : latch_q;

endmodule
