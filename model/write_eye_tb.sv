// Far-end write waveform of the model for a given word sequence, with both aggressors.
//
//   clk_word           T_word = 8 * T, first rising edge at 1000 ps, one word a clock at full rate
//   victim             u_k from the driver, v_victim(t) through pulse_write
//   aggressor x        a_k = bit k of its stream (0 or 1, 48 ohm source), slot edges delayed by
//                      pulse_write_pad_delay_ps so that they meet the victim's edges at the pad, as
//                      the lane's aggressor sources do
//   DRAM input         v(t) = v_victim(t) + v_a(t) + v_b(t),  V
//
// Plusargs: +parameters=<file>, +stimulus=<file> with one line per clock "word bits_a bits_b" in
// hex (aggressor bits of the word's eight slots, slot 0 in bit 0), +deemph=<0|1>, +out=<file>,
// which receives "time v(dram_dq)" in s and V every OutStepPs from the first slot on, and
// optionally +aggressor_offset_ps=<ps>, a further delay of the aggressors' slots.
`timescale 1ps/1fs

module write_eye_tb;
  import parameters_pkg::*;

  localparam real FirstEdgePs = 1000.0;
  localparam real OutStepPs = 2.0;

  real ui_ps, pad_delay_ps;
  logic clk = 1'b0;
  logic [7:0] word = '0;
  logic deemph = 1'b0;
  logic done = 1'b0;
  int stimulus_fd, out_fd;
  string stimulus_path, out_path;
  logic [7:0] words_q[$], bits_a_q[$], bits_b_q[$];

  // DRIVER AND CHANNELS
  int slot, slot_a = 0;
  real slot_edge, slot_edge_a = 0.0, level, level_a = 0.0, level_b = 0.0, v_victim, v_a, v_b;  // channel outputs, V

  driver u_driver (
    .clk_i       (clk),
    .rate_half_i (1'b0),
    .word_i      (word),
    .en_i        (1'b1),
    .deemph_i    (deemph),
    .legs_pu_i   (9'b000011111),
    .slot_o      (slot),
    .edge_o      (slot_edge),
    .level_o     (level)
  );

  channel #(.GRID("pulse_write"), .PULSE("pulse_write"), .STEP_PS(OutStepPs)) u_victim (
    .update_i (1'b0), .slot_i (slot), .edge_i (slot_edge), .level_i (level), .v_o (v_victim)
  );
  channel #(.GRID("pulse_write"), .PULSE("pulse_write_aggressor_a"), .STEP_PS(OutStepPs)) u_aggressor_a (
    .update_i (1'b0), .slot_i (slot_a), .edge_i (slot_edge_a), .level_i (level_a), .v_o (v_a)
  );
  channel #(.GRID("pulse_write"), .PULSE("pulse_write_aggressor_b"), .STEP_PS(OutStepPs)) u_aggressor_b (
    .update_i (1'b0), .slot_i (slot_a), .edge_i (slot_edge_a), .level_i (level_b), .v_o (v_b)
  );

  // STIMULUS
  initial begin
    int deemph_arg, word_in, a_in, b_in;
    real offset_ps;
    string line;
    ui_ps = get("pulse_write_ui_ps");
    pad_delay_ps = get("pulse_write_pad_delay_ps");
    if ($value$plusargs("aggressor_offset_ps=%f", offset_ps)) pad_delay_ps += offset_ps;
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=<file>");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=<file>");
    if (!$value$plusargs("deemph=%d", deemph_arg) || deemph_arg < 0 || deemph_arg > 1)
      $fatal(1, "no +deemph=<0|1>");
    deemph = deemph_arg[0];

    stimulus_fd = $fopen(stimulus_path, "r");
    if (stimulus_fd == 0) $fatal(1, "stimulus file %s cannot be read", stimulus_path);
    while ($fgets(line, stimulus_fd)) begin
      if ($sscanf(line, "%h %h %h", word_in, a_in, b_in) != 3)
        $fatal(1, "%s: line %0d is not 'word bits_a bits_b' in hex", stimulus_path, words_q.size() + 1);
      words_q.push_back(word_in[7:0]);
      bits_a_q.push_back(a_in[7:0]);
      bits_b_q.push_back(b_in[7:0]);
      line = "";
    end
    $fclose(stimulus_fd);
    if (words_q.size() == 0) $fatal(1, "%s holds no word", stimulus_path);
  end

  // CLOCK AND WORDS
  // Words change on the falling edge, so the driver takes each one cleanly on the next rising edge.
  initial begin
    real half_ps;
    half_ps = 4.0 * get("pulse_write_ui_ps");
    #(FirstEdgePs - half_ps);
    forever begin
      #(half_ps) clk = 1'b1;
      #(half_ps) clk = 1'b0;
    end
  end

  initial begin
    #1;
    for (int n = 0; n < words_q.size(); n++) begin
      word = words_q[n];
      @(posedge clk);
      fork
        aggressor_word(bits_a_q[n], bits_b_q[n]);
      join_none
      @(negedge clk);
    end
    // The last word's response has to die out before the record ends
    #((get("pulse_write_points_count") - 1) * get("pulse_write_step_ps"));
    done = 1'b1;
  end

  task automatic aggressor_word(logic [7:0] bits_a, logic [7:0] bits_b);
    #(pad_delay_ps);
    for (int k = 0; k < 8; k++) begin
      slot_edge_a = $realtime;
      level_a = bits_a[k];
      level_b = bits_b[k];
      slot_a++;
      #(ui_ps);
    end
  endtask

  // RECORD
  // The record calls the channels' sums itself, so a sample never lags their update step.
  function automatic real far_end(real t_ps);
    real v = 0.0;
    if (u_victim.running) v += u_victim.voltage(t_ps);
    if (u_aggressor_a.running) v += u_aggressor_a.voltage(t_ps);
    if (u_aggressor_b.running) v += u_aggressor_b.voltage(t_ps);
    return v;
  endfunction

  initial begin
    #(FirstEdgePs);
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "cannot write %s", out_path);
    $fdisplay(out_fd, "time v(dram_dq)");
    while (!done) begin
      #(OutStepPs);
      $fdisplay(out_fd, "%.6e %.9e", $realtime * 1e-12, far_end($realtime));
    end
    $fclose(out_fd);
    $finish;
  end

endmodule
