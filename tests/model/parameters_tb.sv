// Testbench of the parameter reader: prints looked-up figures, or stops on a bad file or name.
`timescale 1ps/1fs

module parameters_tb;
  import parameters_pkg::*;

  string name;

  initial begin
    if ($value$plusargs("name=%s", name))
      $display("%s = %.9g", name, get(name));
    $display("rref_ohm = %.9g", get("rref_ohm"));
    $display("leg_pu_code6_700mv_siemens = %.9g", leg_siemens("pu", 6, 0.700));
    $display("leg_pu_code6_6825mv_siemens = %.9g", leg_siemens("pu", 6, 0.6825));
    $display("leg_pd_code10_735mv_siemens = %.9g", leg_siemens("pd", 10, 0.735));
    $display("leg_pd_code10_7175mv_siemens = %.9g", leg_siemens("pd", 10, 0.7175));
    $display("name_of_code_m64 = %s", code_name("dcc", -64, "rise_ps"));
    $display("has_residual = %0d", has("comparator_residual_mv"));
    $display("has_gain = %0d", has("detector_gain_mv_per_pct"));
    $display("PASS");
    $finish;
  end
endmodule
