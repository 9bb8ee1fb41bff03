// Settled detector average and comparator decisions of the model for listed patterns and codes.
`timescale 1ps/1fs

module duty_probe_tb;

  localparam int SettleClocks = 400;           // above 13 detector time constants at every corner
  localparam int Taps         = 33;

  // SETTINGS
  string path;
  real   vdd_v     = 0.70;
  real   offset_mv = 0.0;

  // MODEL INPUTS
  logic       clk = 1'b0;
  real        vdd;
  logic [7:0] word = 8'b0101_0101;
  logic [6:0] code1 = '0, code2 = '0, code3 = '0;
  real        skew1 = 0.0, skew2 = 0.0, skew3 = 0.0;
  logic [5:0] tap = 6'd16;
  logic       chop = 1'b0;
  real        avg;
  logic       dec;

  always #500 clk = ~clk;

  duty_model u_duty (
    .clk_i         (clk),
    .vdd_i         (vdd),
    .rate_half_i   (1'b0),
    .dqs_word_i    (word),
    .det_en_i      (1'b1),
    .phase_code1_i (code1),
    .phase_code2_i (code2),
    .phase_code3_i (code3),
    .skew1_ps_i    (skew1),
    .skew2_ps_i    (skew2),
    .skew3_ps_i    (skew3),
    .stuck_i       (1'b0),
    .avg_o         (avg)
  );

  zq_model u_zq (
    .clk_i         (clk),
    .vdd_i         (vdd),
    .offset_mv_i   (offset_mv),
    .zq_fault_i    (0),
    .rep_en_i      (1'b0),
    .rep_pu_code_i (4'd6),
    .rep_pd_code_i (4'd6),
    .tap_i         (tap),
    .sel_i         (2'd3),
    .chop_i        (chop),
    .avg_i         (avg),
    .dec_o         (dec)
  );

  // POINTS
  // One line a point: name, word, the three phase codes, the three skews in ps and the chop phase.
  // The average settles first, then every tap is decided once, one a clock, as the loop would.
  initial begin
    int fd, count, flip, changes;
    int word_value, first, second, third, chop_value;
    real skew_first, skew_second, skew_third;
    string name, line;
    bit last;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points");
    void'($value$plusargs("vdd=%f", vdd_v));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    vdd = vdd_v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read the points %s", path);
    count = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2) continue;
      if ($sscanf(line, "%s %d %d %d %d %f %f %f %d", name, word_value, first, second, third, skew_first,
                  skew_second, skew_third, chop_value) != 9)
        $fatal(1, "%s: not a point: %s", path, line);
      @(negedge clk);
      word  = 8'(word_value);
      code1 = 7'(first);
      code2 = 7'(second);
      code3 = 7'(third);
      skew1 = skew_first;
      skew2 = skew_second;
      skew3 = skew_third;
      chop  = chop_value[0];
      repeat (SettleClocks) @(posedge clk);
      $display("%s_avg_mv = %0.4f", name, avg * 1e3);
      $display("%s_duty_pct = %0.5f", name, u_duty.duty_pct(u_duty.pin_windows(word)));

      // FLIP TAP
      // The lowest tap that reads the average below vref, 33 for none, and the number of places
      // where the decisions along the taps change, which is one for a monotonic comparator.
      flip = Taps;
      changes = 0;
      last = 1'b1;
      for (int index = 0; index < Taps; index++) begin
        @(negedge clk);
        tap = 6'(index);
        @(posedge clk);
        #1;
        if (dec !== last) changes++;
        last = dec;
        if (!dec && flip == Taps) flip = index;
      end
      $display("%s_flip_tap = %0d", name, flip);
      $display("%s_decision_changes = %0d", name, changes);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "%s holds no point", path);
    $display("points = %0d", count);
    $display("scenario_done = 1");
    $finish;
  end

endmodule
