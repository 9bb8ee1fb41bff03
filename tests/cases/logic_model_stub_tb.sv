// Stand-in testbench for the runner's tests; +scenario picks how the run ends.
`timescale 1ps/1fs

module tolzq_tb;

  string scenario;
  int    max_clocks;
  int    clocks = 0;
  logic  clk = 1'b0;
  logic [3:0] code = 4'bx;

  always #500 clk = ~clk;

  always @(posedge clk) begin
    clocks++;
    if (clocks > max_clocks) $fatal(1, "%s did not finish within %0d word clocks", scenario, max_clocks);
  end

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if (!$value$plusargs("max_clocks=%d", max_clocks)) max_clocks = 1000;
    repeat (10) @(posedge clk);
    // Icarus 13 compares strings wrongly in a case statement
    if (scenario == "good") begin
      $display("wake_clocks_full = 14");
      $display("code_changes = 0");
    end else if (scenario == "failed_check") begin
      $display("FAIL: stub: codes moved after the wake (clock 10)");
      $display("wake_clocks_full = 14");
    end else if (scenario == "fatal") begin
      $fatal(1, "parameter rref_ohm is missing");
    end else if (scenario == "missing") begin
      $display("code_changes = 0");
    end else if (scenario == "unknown") begin
      $display("wake_clocks_full = %0d", code);
      $display("code_changes = 0");
    end else if (scenario == "garbled") begin
      $display("wake_clocks_full = fourteen");
      $display("code_changes = 0");
    end else if (scenario == "twice") begin
      $display("wake_clocks_full = 14");
      $display("wake_clocks_full = 15");
      $display("code_changes = 0");
    end else if (scenario == "endless") begin
      forever @(posedge clk);
    end else if (scenario == "unfinished") begin
      $finish;
    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end
    $display("scenario_done = 1");
    $finish;
  end

endmodule
