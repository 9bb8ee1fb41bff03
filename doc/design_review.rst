Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported the faults
that they could show. A second reading of the plan added DR13 to DR17. The first transistor lanes
were then reviewed (DR18 to DR25), and the plan's changes that followed were read once more
(DR26 to DR30). DR31 and DR32 were found by the benches of the calibration blocks. DR33 to DR46
came from a review of the calibration loops against their circuits, with the logic's own timing,
and of the logic's timing before placement. DR47 came from the fast update run over the whole
offset range. The fixes of DR31 to DR47 have not been read by a reviewer yet. Each fix below is in
the design or, where the part is not built yet, in the part's description and on the pending list
(signoff/pending). "Planned" marks a test or run that does not
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The ZQ offset measurement stored the midpoint of the two chop phases' flip taps, which is
       VDDQ/2 whatever the offset. With +45 mV at tt the ZQ node can settle anywhere from 305 to
       395 mV (37 to 62 ohm), and duty is off by 6.4%.
     - high
     - Each chop phase compares against its own stored flip tap. The fast update checks the
       current and the next code and steps only when both agree, so it cannot dither.
     - Blocks bench at tt, ss and ff: the comparator's offset per unit of delvtrand is measured
       at the corner and the ZQ search runs with +45 mV and with -45 mV, each chop phase against
       its own flip tap. Both signs give 47.2 to 49.0 ohm (schematic). The logic bench runs zq_cal
       on the model at +45 and -45 mV with the threshold midway between two codes and with the
       next code between the two chop phases' thresholds (cases offset_*): no code change over
       100 checks and a wake. Not run: the 0 mV case on transistors.
   * - DR2
     - A FinFET-only trim of 0.6 to 1.7 misses at both ends: at ss the search ends at code 15
       with no flip, at ff it lands in code 0 with a false zq_error and 6% steps.
     - high
     - tx_leg has a base segment and four binary trim segments, each a FinFET with its own
       resistor, for 0.72 to 1.42 of nominal at tt in 4.6% steps. The search will end one tap
       off centre and check an end code once more before raising zq_error.
     - Blocks bench: the search with its one-tap-off ending finds pull-up and pull-down codes 6
       and 6 at tt, 12 and 11 at ss, 2 and 2 at ff, and rows pullup_impedance and
       pulldown_impedance hold at each corner (schematic). tests/rtl/zq_cal_tb.sv puts the
       threshold at codes 0, 6 and 15 and between codes; the logic bench's no_converge case
       raises zq_error and keeps the codes (model).
   * - DR3
     - With trim on the FinFET only, the resistor share falls to 47% at ff and pull-up
       linearity reaches about 25%.
     - medium
     - Resistor share at least 60% at tt in every segment, so the share holds at every code.
     - leg_dc prints share and linearity for every code. Rows pullup_linearity and
       pulldown_linearity (blocks bench, five legs at the found codes): at most 4.2% and 6.0%, at
       ss (schematic).
   * - DR4
     - ser8to4 launched all of d[3:0] on phi0, so one retime latch closed on its launch edge and
       the pin sent bits 1, 2, 3, 0.
     - high
     - d[1:0] leave on the rising and d[3:2] on the falling edge of clk_ser. The latch of window
       w is transparent on phi(w+2), and nibble bit k leaves in window k+2.
     - The lane opens with a single-one word and compares every bit after it with no search for
       alignment. The planted fault tests/faults/mux_window_swap.patch fails it.
   * - DR5
     - The last nibble of a burst needed a divided-strobe edge after the postamble, which the
       gate removes. An odd edge count flipped the divide-by-two, and rd_en could not place the
       gate inside a 500 ps preamble.
     - medium
     - rx_deser2 is held in reset while the gate is shut and registers each nibble from the
       burst's own edges. The gate position will be trained in quarter-rate phases.
     - The read bench sends a PRBS7 burst and a two-word burst with static preambles,
       postambles and the gate shut between them. read_train finds the gate position on bursts of
       the fixed words, and the read bench opens the gate where the logic placed it on the
       model.
   * - DR6
     - The read strobe relied on a DQ-path replica of the delay line that VDDQ/2 slicers cannot
       have. At half rate and ff the line reached 160 ps against about 190 ps needed.
     - medium
     - Replica dropped. rx_delay_line has a 7-bit code: eight taps of a loaded chain and four
       fine load bits. The half-rate load bank is not built.
     - The half-rate bank came with DR22. read_train trains the code of each rate on the model
       (blocks bench), and the read bench uses the code trained on the model from its own
       delay sweep through the channel.
   * - DR7
     - The fast ZQ update had no error path: with zq open it walked pu_code to 0 within 20 word
       clocks, and every wake moved it again.
     - high
     - A node beyond the end taps sets zq_error and freezes the codes at their last good values
       until rst_n or control.start.
     - Logic bench cases zq_open_power_up, zq_short_power_up, zq_open_after and zq_short_after
       (model): zq_error, codes frozen at their last good values over two idle and wake cycles.
   * - DR8
     - The half-rate read code and its word alignment were never trained, because READ_TRAIN was
       reachable only from reset.
     - medium
     - Power-up training runs at both rates, and later rate changes only select stored codes.
     - Blocks bench on the model at tt, ss and ff: power-up trains both rates, then idle, wakes
       and rate changes with no code changed and no full calibration started (rows codes_kept
       and no_full_calibration_on_wake). Not run: a 4 Gb/s read on transistors.
   * - DR9
     - Read training and the duty loop had no error rule: a silent DRAM gave an arbitrary
       centre, and a stuck detector ran to an end code.
     - medium
     - read_error keeps the previous code. duty_error restores the starting code.
     - Logic bench cases silent_dram, clipped_window and stuck_detector (model).
   * - DR10
     - Crosstalk was budgeted for one neighbour with no timing. Bit-aligned far-end crosstalk
       lands on the crossings, and the returning wave sees a pull-up 5 to 9% off its midpoint.
     - medium
     - Two PRBS7 aggressors, bit-aligned with the victim's driver edge rate, and runs at UI/4 and
       UI/2 offsets. Crosstalk 0.065 and 20 ps in the budget.
     - The lane bench carries both aggressors. ``make crosstalk`` runs the three offsets at ss
       (results in doc/lane.md).
   * - DR11
     - The DCC step shrinks about 2.5 times from ss to ff, so 15 codes reached only 14 to 17 ps
       at ff. The detector reads pull-up and pull-down mismatch as duty.
     - medium
     - 6-bit duty code, range set at ff and step at ss. Pull-up and pull-down matched within 2%.
       tx_dcc became 7-bit signed codes on the phase lines (DR26), with NMOS-gate loads whose
       step barely changes from ff to ss.
     - blocks bench (dcc_sweep): range 29.3 ps early and 28.4 ps late at ff, largest step 0.51 ps
       at ss. dqs bench at ff with each phase skewed by +15 and -15 ps: worst cycle 52.07%
       (schematic).
   * - DR12
     - The energy budget used CV^2 per rising edge. On a line longer than half a UI, random data
       costs V^2 UI/(8 Z0), about 0.15 pJ/bit.
     - low
     - Budget restated to about 0.45 pJ/bit.
     - Lane energy figure at tt.
   * - DR13
     - With phi1 alone 15 ps late and DQS sent as 1010, the pad's high and low times are 140,
       110, 125 and 125 ps. The RC average reads 53%, and a correction that moves every cycle
       alike leaves successive cycles at 53% and 47%, with no margin left for a code step.
     - high
     - The DQS phases are trimmed separately, with errors found from training patterns 1100,
       0110 and 1010. The dqs row reports the worst single-cycle duty with each phase skewed
       alone.
     - dqs bench at tt, ss and ff: each phase skewed alone by +15 and -15 ps, duty_pct is the
       worst single cycle over the eight cases (51.98%, 48.39% and 52.07%, schematic).
   * - DR14
     - A delay sweep that starts above 15 ps and reaches 150 ps (full rate) or 260 ps (half rate)
       at ff cannot see both edges of any data window, so training raises read_error on a
       healthy link.
     - medium
     - The ff reach at each rate is at least 2 UI minus the smallest code-0 path delay plus edge
       margin. Bit 0 after a static preamble can only be sampled in the first window, so
       training places the code one UI below the centre of the first whole window it sees.
     - blocks bench, rows strobe_reach_full_rate (at least 245 ps) and strobe_reach_half_rate
       (at least 495 ps): 255.2 ps and 509.9 ps at ff, with 30.7 ps at code 0 (schematic).
       read_train places the code on the model at both rates (blocks bench), and the read bench
       runs on the code trained from its own sweep through the channel.
   * - DR15
     - The read FIFO was written on the strobe edge that starts the last bit's decision, so the
       slicer and latch had not resolved and the word's last bit was stale at the end of a burst.
     - high
     - rx_deser2 registers r[3:0] from a self-timed copy of the last falling edge, delayed past
       the odd slicer's clock-to-q, and gives clk_rd after the register has settled.
     - The read bench samples r[3:0] at clk_rd, not the slicers, and prints the errors of each
       burst's last nibble (row read_last_nibble) at tt, ss and ff. tests/rtl/read_fifo_tb.sv
       takes 48 single-word bursts whole through the FIFO and deser4to8 at both rates.
   * - DR16
     - The gate acts before the delay line but reset the divider after it, so the divider was
       in reset before the last strobe edge left the line and the last nibble was lost.
     - medium
     - The divider reset waits for the delayed strobe itself: it asserts once dqs_d has stayed
       low for longer than a half-rate half period, which follows the code, the rate and the
       corner, and it releases at once when the gate opens.
     - The read bench's two bursts with the gate shut between them (row read_last_nibble);
       benches/deser_burst.sp at half rate with the gate shut 1.2 ns before the last delayed edge
       (doc/notes/rx_deser2-reset-timer.md).
   * - DR17
     - A PRBS stream shifted by any number of bits is still PRBS, so a self-synchronising checker
       passes a gate placed one strobe cycle late, and an 8-bit burst then loses bits 0 and 1.
     - medium
     - Alignment and gate position are trained on short bursts of a fixed, non-repeating word,
       compared bit for bit. PRBS stays for the delay window.
     - Both lane benches compare from bit 0 with no alignment search, and the read bench's
       second burst is two fixed words (row read_fixed_words). read_train trains gate and
       alignment on the fixed words and the window on PRBS7 (tests/rtl/read_train_tb.sv, the
       logic bench, and the read bench on the model).
   * - DR18
     - For about 0.6 UI of every transition the driver was far from 48 ohm: above 1 kohm for
       15 ps after a break-before-make dead time, above 100 ohm until 87 ps and 54 ohm at
       125 ps at tt, while the far end's reflection came back. The far-end eye was 180 mV and
       0.44 UI at tt, 159 mV and 0.41 UI at ss. A 20-80% edge time hid the fault.
     - high
     - The predriver's interlock, the legs' ramp resistors and the switched edge loads are gone.
       Both sides of a leg are driven rail to rail and overlap briefly, which the segment
       resistors bound to about 1.3 mA a leg.
     - blocks bench (forced pad, impedance against time) at tt, ss and ff: no time above 100 ohm
       on either edge, rows driver_dead_time_rise and driver_dead_time_fall. Eye rows at ss.
   * - DR19
     - An ideal 48 ohm source with 30 ps edges reaches only 270 mV and 0.77 UI at ss on this
       channel, so the plan's eye budget was the ideal case.
     - high
     - Source-series de-emphasis as a driver mode: one unit leg takes the inverted previous bit
       through its own mux and predriver, so the driver stays at 48 ohm with a 0.2 tap. The lane
       runs with it on.
     - lane at tt, ss and ff with the tap on; ``make deemphasis-off`` runs ss with it off.
   * - DR20
     - The pull-up's slower tail made ones 8 ps narrow at the DRAM input at tt.
     - medium
     - The pull-up and pull-down gate paths are matched at ss, with the pull-up gate a few ps
       ahead so that the rising edge never passes through a dead time.
     - lane prints rise_offset_ps and fall_offset_ps at the DRAM input (rows lane_rise_offset and
       lane_fall_offset).
   * - DR21
     - The phases reached the mux as near-ideal ramps, so its phase and duty budget was never
       exercised.
     - medium
     - tx_phase_buffer drives the four phase lines with kit buffers, loaded by the DQ, DQ tap and
       DQS muxes.
     - lane and blocks benches; the dqs bench skews each phase alone by +15 and -15 ps.
   * - DR22
     - rx_delay_line reached 221 ps at ff against about 245 ps needed, rate_half reached no
       device, and the divider's fixed RC reset delay ignored the rate.
     - high
     - rx_delay_line has sixteen taps on a one-hot two-level tree and a half-rate bank that
       rate_half switches: a capacitor on one node of every cell and a second set of fine loads,
       so the code keeps its meaning and every step doubles. rx_deser2 resets its divider from
       an activity timer on dqs_d, so the reset waits for the last delayed strobe edge at either
       rate and releases as soon as the gate opens.
     - blocks bench at tt, ss and ff: reach at ff 255.2 ps at full rate and 509.9 ps at half rate
       (rows strobe_reach_full_rate and strobe_reach_half_rate).
       benches/deser_burst.sp at both rates with the strobe path up to 1.2 ns, 32 of 32 bits in
       both bursts at every corner (doc/notes/rx_deser2-reset-timer.md). Planned: a half-rate
       read of PRBS.
   * - DR23
     - The read printed no margin, and its strobe code came from a sweep that drove the DQS pad
       from an ideal pulse with no channel, 3 to 6 ps off the lane.
     - medium
     - The read bench prints read_window_ui and read_margin_mv from its own waveforms, at the
       slicers' clock edges, for the worse of the two offset sign pairs. The delay sweep drives
       DQS through channel1 from the DRAM port.
     - read bench at tt, ss and ff; measurement tests in tests/test_measure.py.
   * - DR24
     - The DQS gate was a bench source placed to the picosecond from the known channel delay.
     - medium
     - The read bench places both gate edges on the quarter-rate phase grid.
     - read bench, with the gate position that read_train found on the model. Not built: a
       planted late gate.
   * - DR25
     - The energy budget counted the pad and DRAM capacitance twice.
     - low
     - Floor restated at about 0.17 pJ/bit before the core and the de-emphasis static current.
     - lane energy_pj_per_bit at every corner.
   * - DR26
     - A load on the predriver's gate nodes moves both rising or both falling DQS edges and
       cannot trim one late phase.
     - high
     - tx_dcc loads its own phase lines ahead of the kit clock buffers, one signed code each for
       phi1, phi2 and phi3 against phi0, shared by the DQ and DQS muxes.
     - dqs bench with each phase skewed alone by +15 and -15 ps at tt, ss and ff; the write lane
       runs through tx_dcc at code 0.
   * - DR27
     - Stepping one code per training pattern does not converge, because no pattern isolates
       phi1 or phi3.
     - high
     - duty_loop sets phase_code2 first, then phase_code1 and phase_code3 together on 1010 and
       apart. The readings of the first and last steps changed with DR31.
     - dqs bench at tt, ss and ff with the codes that duty_loop finds on the model for each
       skewed phase; logic bench cases skew1 to skew3 at +15 and -15 ps (model).
   * - DR28
     - A tap mux fed from the main nibble holds each bit one window longer, so two of its latches
       would race ser8to4's relaunch.
     - high
     - ser8to4 launches its own tap nibble {d2, d1, d0, previous d3}, inverted, on the same
       edges and through the same flop and inverter cells as d.
     - Icarus bench of ser8to4 in both modes; lane with the tap on (single-one word, 160 bits) at
       tt, ss and ff.
   * - DR29
     - The duty budget did not close once the pull-up and pull-down mismatch that ZQ allows and
       two code residuals a cycle were counted.
     - high
     - Each duty reading compares a pattern with its mirror (its inverse for 1010) and nulls the
       difference; range at least 25 ps at ff and residual at most 0.8 ps a phase at ss.
     - dqs bench at ff and ss (row dqs_duty); tx_dcc's step is 0.51 ps at ss (blocks). Not run
       yet: the detector with pull-up and pull-down one code apart (signoff/pending).
   * - DR30
     - Seven bits cannot give both the half-rate reach at ff and a 6 ps step at ss.
     - medium
     - Step at ss at most 6 ps at full rate and 12 ps at half rate, the same share of the UI.
       The full-rate step is met; the half-rate step is not, because the half-rate load on each
       odd cell's tap slows the edge into the tree, so every change of tap gives a short or
       backward step (three attempts in doc/notes/rx_delay_line-half-rate.md).
     - blocks bench (rows strobe_step_full_rate and strobe_step_half_rate): 5.12 ps and 14.48 ps
       at ss, the half-rate row open in signoff/pending; make delay-sweep for every code.
   * - DR31
     - The training patterns 1100 and 0110 are blind on tx_mux4. The pull-down branch of window w
       opens on the rise of phi(w) and the pull-up branch on the fall of phi(w+2), so a falling
       pad edge is timed by one phase and a rising edge by another. A two-window pulse rises and
       falls on the same phase, and any pattern against its inverse reads only the 1010 sum. With
       phi2 15 ps late, 1100 moved by 1.3 ps, and phase_code2 on 1100 ran to an end code with no
       flip in every case at every corner.
     - high
     - The first and last steps read four-window pulses against the same pulse two windows on:
       00111100 against 11110000 for phase_code2, 00011110 against 01111000 for phase_code1 and
       phase_code3 apart. Each pair has one edge of each kind and the same duty, so level and
       edge-shape terms still cancel. duty_loop's training patterns are eight windows long.
     - dqs bench at tt, ss and ff (TOLZQ_DUTY_PATTERNS=plan reruns the plan's patterns).
       doc/notes/dqs-duty-search.md.
   * - DR32
     - tx_dcc adds 145 ps (tt) to 185 ps (ss, code 0) and 216 ps (ss, code 63) to the phase
       lines, while ser8to4 takes clk_ser straight from the phi0 source. The same time comes off
       the hold of every retime latch in tx_mux4, which had a quarter period.
     - medium
     - ser8to4's clock (and the word clock that it is aligned to) must come from the trimmed phi0
       line, not from the source. Not made yet (signoff/pending).
     - lane at tt, ss and ff with tx_dcc at code 0 (0 errors); no run yet with a trimmed code
       at its end in the lane.
   * - DR33
     - zq_cal changed tap, sel and chop on the rising edge on which the comparator decides and read
       dec a clock later, after the next comparison's levels were out. Every read after a chop
       change came out inverted at tt, so a power-up would end in zq_error. The model hid it.
     - high
     - cmp_port moves the levels on the falling edge and captures dec on the falling edge before
       they move again. zq_model takes the levels and dec with the same timing and reports an error
       when a level moves less than 400 ps before or 300 ps after the deciding edge.
     - zq bench at tt, ss and ff: the logic's comparator trace from an Icarus run (flip taps, both
       searches, a fast-update round, 93 clocks a sign) replayed on the replica, bridge and
       comparator (row zq_sequence_mismatches): 0 differing clocks at tt, 1 at ss and 1 at ff,
       each within 0.03 mV of its threshold (schematic). The ss and ff rows stay in
       signoff/pending.
   * - DR34
     - ser8to4 is clocked from the phi0 source while the mux phases pass tx_dcc and the buffers, so
       the phi1 and phi3 retime latches close 10 to 85 ps after the edge that relaunches their
       input.
     - high
     - clk_ser and clk_word's sampling in ser8to4 from the trimmed, buffered phi0 line (DR32).
     - Planned: a lane figure for the smallest time from each retime latch closing to the next
       change of its input, at every corner and at both ends of the trained phase codes, with a
       project row of at least 60 ps. The part is not built (signoff/pending).
   * - DR35
     - duty_loop and read_train had single-cycle paths of 1.5 to 2.2 word periods after
       synthesis: -1234 ps at the slow corner on duty_loop, -510 ps on read_train's window centre.
     - high
     - duty_loop registers the decision and works each reading out over five clocks; read_train
       judges a window over four clocks; read_fifo writes through a one-hot select; zq_cal's
       fast-update pick is registered (doc/logic.md, Timing before placement).
     - make sta (the kit's synthesis and OpenSTA, 5% derate, ideal clocks) at ded530f: every path
       of the calibration loops and read_train meets at the slow and fast corners (zq_cal +262.12
       ps of setup at slow), hold is positive everywhere, and only read_fifo's rd_nibble input
       fails (-37.40 ps slow, -4.20 ps fast), which waits for DR36. The flow rows wait for the
       OpenROAD flow.
   * - DR36
     - rx_deser2's outputs drive only a wire in the benches, while read_fifo loads each bit with 32
       flop inputs; at ss with that load, 30 of 64 bits are wrong.
     - high
     - Buffer rx_deser2's outputs and load the benches with the FIFO's input.
     - Planned: deser_burst and the read bench at three corners with the FIFO load, setup and hold
       of r against clk_rd as project rows. make sta gives -37.40 ps (slow) and -4.04 ps (fast) on
       read_fifo's rd_nibble input with the input delay of the present rx_deser2.
   * - DR37
     - The DQS gate's position in UI has no circuit: the model and the read bench apply rd_gate_ui
       as an ideal delay.
     - high
     - A gate retimer on the quarter-rate phases between the logic and rx_dqs_buffer.
     - Planned: the read bench at three corners with the retimer and a planted gate one UI late.
   * - DR38
     - The fast ZQ update had no margin and ran at 0 mV only. With the flip taps measured once, at
       -45 mV on the ss figures the update never settled.
     - high
     - Every pass of the fast update rechecks both flip taps, and a step waits for both codes'
       readings to agree.
     - zq bench at tt, ss and ff: supply step from 0.70 to 0.665 V at all 36 phases and at +45, 0
       and -45 mV, the worst printed (row zq_fast_update): 0, 14 and 0 word clocks in the CI run
       of 7f10eb8 (model, from the bench's block figures). The 12 clocks aimed at are not reached
       at ss (doc/notes/zq-fast-update.md, attempts 5 to 7).
   * - DR39
     - An open or shorted reference after a good calibration walked the live codes to an end
       before zq_error froze them.
     - medium
     - The end tap on the side the node leans to is read before each step, so a step is taken only
       with the node inside the bridge's range.
     - Logic bench, cases zq_open_after and zq_short_after: the largest distance from the last good
       code during the watch is at most one code.
   * - DR40
     - The retention check could not fail for the phase codes, nor for the ZQ codes at tt, because
       they ended at their reset values.
     - medium
     - Wake and skew cases at 0.665 V and +45 mV with the phases skewed, every code checked away
       from reset before idle, and each phase's residual checked after the loop.
     - blocks bench (row wake_checks); tests/test_duty_mutants.py: duty_loop held in reset in IDLE
       and a loop that stops phi2 early both fail.
   * - DR41
     - The read window and margin are sampled at the clock crossings, not at the slicers' sampling
       instants, and with two of the four offset sign combinations.
     - medium
     - Sample at the crossing plus the slicer's aperture centre, all four combinations.
     - Planned: project rows on the read window and its smaller side at three corners.
   * - DR42
     - With the tap on, the driver's incremental impedance at ss was 52.05 and 52.92 ohm, and
       nothing judged it.
     - medium
     - The ZQ target is 3% strong (zq_replica), and the tap-on figures are judged.
     - zq bench, rows pullup_impedance_tap_on and pulldown_impedance_tap_on: 47.53 and 47.98 ohm
       at tt, 50.20 and 50.98 at ss, 46.90 and 47.70 at ff (schematic).
   * - DR43
     - No transistor run put the real duty detector into the real comparator, and the dqs bench
       used the ZQ codes of 0 mV.
     - medium
     - A decision deck with the DQS writer, duty_detector, bridge and comparator; the dqs bench at
       the ZQ codes found at +45 and -45 mV.
     - duty_decision bench at three corners against the model's decisions (row
       duty_decision_mismatches): 0 of 12 at tt, ss and ff in the CI run of 7f10eb8; in the
       bench's runs at ae829c3 the model's average lay 0.019 mV (tt) and 0.065 mV (ss) from its
       threshold at the closest point;
       dqs bench at both offsets, worst cycle 51.33%, 49.06% and 51.66% (schematic writer).
   * - DR44
     - The read slicer's aperture is 14.0 ps at ss against a 10 ps budget; only tt was quoted.
     - low
     - State the ss figure; resize or record why it holds.
     - Planned: slicer_timing at ss.
   * - DR45
     - The bridge fault reran the whole blocks bench at three corners for one impedance row.
     - medium
     - The zq bench carries the impedance, linearity and ZQ rows, and the fault is aimed at it.
     - The bridge fault on the zq bench at tt, ss and ff (CI log).
   * - DR46
     - The logic bench runs on a committed tt parameter file that nothing compared with what the
       blocks bench writes, and the budget's wake was a constant 12 clocks.
     - low
     - The blocks bench at tt prints its drift from the committed file; the budget's wake is built
       from the sequencer, zq_cal's round and the read pipeline.
     - Rows model_parameters_drift and model_parameters_names (blocks at tt);
       tests/test_budget.py runs the wake on the model at tt and compares it with the budget's
       24 clocks.
   * - DR47
     - At ss a supply step moving a flip tap with a code took 45 word clocks (+26 mV); at -41 mV
       the codes never settled.
     - high
     - Each pass checks both flip taps on the side a falling supply moves them.
     - zq bench at ss on 31e03d2, 49 offsets: 25 (was 38), unmet (signoff/pending).

The CPU budget (15 to 20 minutes of CI on 8 cores) and the write latency estimate (about 2.35 ns)
were recomputed by the reviewers and not taken as faults. The wake estimate of about 12 word
clocks was taken the same way at first and is wrong (DR46). The wire-load study costs about an hour of CPU, so it runs outside CI.
