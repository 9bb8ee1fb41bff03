// DRAM of the bench: answers read bursts on DQ and DQS and receives the written words.
//
//   T_ui   = 125 ps at full rate, 250 ps at half rate                 unit interval
//   T_w    = 8 * T_ui, ps                                             word, one clk_i period
//   t_0    = t_n + ReadLatency * T_w, ps                              bit 0 of the word asked for on
//                                                                     the clk_i edge t_n leaves the DRAM
//   dq(t_0 + k * T_ui)  = bit k of the word, k = 0..7, bit 0 first
//   dqs(t_0 + k * T_ui) = 1 for even k, 0 for odd k                   edge-aligned, one toggle a bit
//   drive from t_0 - 4 * T_ui (preamble, dqs = dq = 0) of a burst's first word
//         to t_e + T_ui (postamble, dqs = dq = 0), t_e = end of the burst's last bit
//   x(n+1) = {x[5:0], x[6] ^ x[5]}, bit sent = x[6] ^ x[5]             PRBS7, x^7 + x^6 + 1, seed 0x05
//                                                                     (DRAM_READ_SEED of scripts/prbs.py)
//   fixed burst: word j = 0x2D for even j, 0xB1 for odd j
//   write: bit k of the word presented on t_n is v_far(t_n + t_c + k * T_ui) > vdd / 2, t_c in ps
//
// dq_o and dqs_o are the levels of the 40 ohm source (1 = vdd) and drive_o says that it drives;
// the receiver model turns them into the pad voltages. A parked source is low and undriven. Each
// burst starts the PRBS7 afresh from the seed, as the transistor read bench does.
`timescale 1ps/1fs

module dram #(
  parameter int ReadLatency = 2                // word clocks from the request to bit 0 at the DRAM
) (
  input  logic       clk_i,                    // clk_word
  input  logic       rate_half_i,
  input  real        vdd_i,                    // V
  input  logic       silent_i,                 // fault: no read is answered

  // READ
  input  logic       rd_i,                     // one word of a read burst is asked for this clock
  input  logic       fixed_i,                  // the burst is the fixed training words
  output logic       dq_o,
  output logic       dqs_o,
  output logic       drive_o,
  output logic [7:0] tx_word_o,                // word that answers this clock's request
  output logic       tx_valid_o,

  // WRITE
  input  real        v_far_i,                  // DQ at the DRAM input, V
  input  logic       wr_i,                     // a written word was launched on this clock
  input  real        wr_centre_ps_i,           // launching clk_i edge to bit 0's centre at the DRAM, ps
  output logic       wr_sample_o,              // toggles 1 fs before each write sample
  output logic [7:0] rx_word_o,
  output logic       rx_valid_o
);

  localparam logic [6:0] ReadSeed  = 7'h05;
  localparam logic [7:0] FixedEven = 8'h2d;
  localparam logic [7:0] FixedOdd  = 8'hb1;
  localparam int         PreambleUi  = 4;
  localparam int         PostambleUi = 1;

  initial begin
    dq_o        = 1'b0;
    dqs_o       = 1'b0;
    drive_o     = 1'b0;
    tx_word_o   = '0;
    tx_valid_o  = 1'b0;
    wr_sample_o = 1'b0;
    rx_word_o   = '0;
    rx_valid_o  = 1'b0;
  end

  function automatic real unit_ps();
    return rate_half_i ? 250.0 : 125.0;
  endfunction

  // READ PATTERN
  logic [6:0] prbs_q = ReadSeed;
  int         fixed_index_q = 0;
  bit         asked_q = 1'b0;                  // the previous clock asked for a word
  real        last_start_ps = 0.0;             // bit 0 of the last word sent, at the DRAM

  function automatic logic [7:0] prbs_word();
    logic [7:0] word;
    logic       bit_value;
    for (int k = 0; k < 8; k++) begin
      bit_value = prbs_q[6] ^ prbs_q[5];
      prbs_q = {prbs_q[5:0], bit_value};
      word[k] = bit_value;
    end
    return word;
  endfunction

  // READ BURSTS
  // Every level is scheduled as a transport delay from the clock edge, so the pins carry the
  // exact edge times of the burst.
  always @(posedge clk_i) begin : read_burst
    bit         asked;
    real        now, ui, start;
    logic [7:0] word;
    asked = (rd_i === 1'b1) && (silent_i !== 1'b1);
    now = $realtime;
    ui = unit_ps();
    start = now + ReadLatency * 8 * ui;

    tx_valid_o <= 1'b0;
    if (asked) begin
      if (!asked_q) begin
        prbs_q = ReadSeed;
        fixed_index_q = 0;
        drive_o <= #(start - PreambleUi * ui - now) 1'b1;
      end
      if (fixed_i === 1'b1) begin
        word = (fixed_index_q % 2 == 0) ? FixedEven : FixedOdd;
        fixed_index_q++;
      end else begin
        word = prbs_word();
      end
      for (int k = 0; k < 8; k++) begin
        dq_o  <= #(start + k * ui - now) word[k];
        dqs_o <= #(start + k * ui - now) (k % 2 == 0);
      end
      tx_word_o  <= word;
      tx_valid_o <= 1'b1;
      last_start_ps = start;
    end else if (asked_q) begin
      dq_o    <= #(last_start_ps + 8 * ui - now) 1'b0;
      drive_o <= #(last_start_ps + (8 + PostambleUi) * ui - now) 1'b0;
    end
    asked_q = asked;
  end

  // WRITE SAMPLES
  // The far-end voltage is read at each bit centre. wr_sample_o announces each reading 1 fs
  // ahead, so that a channel model which evaluates v_far_i on demand can update it in time.
  real        sample_time_q[$];
  logic       sample_level_q = 1'b0;
  logic [7:0] received_q = '0;
  int         received_bits_q = 0;
  int         sample_tag_q = 0;
  int         sample_fire = 0;

  always @(posedge clk_i) begin : write_samples
    real now, ui, at;
    now = $realtime;
    ui = unit_ps();
    if (wr_i === 1'b1)
      for (int k = 0; k < 8; k++) begin
        at = now + wr_centre_ps_i + k * ui;
        if (!(wr_centre_ps_i > 0.0))
          $fatal(1, "dram: write centre %g ps must be after the launching edge", wr_centre_ps_i);
        sample_time_q.push_back(at);
        sample_tag_q++;
        sample_level_q = ~sample_level_q;
        wr_sample_o <= #(at - now - 0.001) sample_level_q;
        sample_fire <= #(at - now) sample_tag_q;
      end
  end

  logic [7:0] word_done_q;
  bit         word_pending_q = 1'b0;

  always @(sample_fire)
    while (sample_time_q.size() != 0 && sample_time_q[0] <= $realtime + 1e-6) begin
      void'(sample_time_q.pop_front());
      received_q[received_bits_q] = (v_far_i > vdd_i / 2.0);
      received_bits_q++;
      if (received_bits_q == 8) begin
        word_done_q = received_q;
        word_pending_q = 1'b1;
        received_bits_q = 0;
      end
    end

  // A received word is given on the first clk_i edge after its last bit
  always @(posedge clk_i) begin
    rx_valid_o <= word_pending_q;
    if (word_pending_q) rx_word_o <= word_done_q;
    word_pending_q = 1'b0;
  end

endmodule
