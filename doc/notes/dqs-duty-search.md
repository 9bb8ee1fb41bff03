# DQS duty search and the dqs bench

## The bench

benches/dqs.sp is the DQS writer: four phase sources behind 100 ohm with 15 ps edges, tx_dcc,
tx_phase_buffer, the DQS tx_mux4 with its nibble as static levels through 1 kohm, the DQ and DQ tap
muxes on the same phase lines as load, one tx_predriver into all legs of tx_driver (legs 0 to 4
on, the tap leg on the bit gates), pad_esd and duty_detector on the pad, channel1 and the 0.5 pF
DRAM input. The phase codes of each case now come from duty_loop on the real-number model (the
`duty` scenario of model/tolzq_tb.sv at that case's skew), which reads the dcc table, the detector
figures and the ZQ figures that the dqs bench measures at its corner; the pull-up and pull-down
codes come from the logic's ZQ search on the same figures. The search described below is still
run and printed beside them (search_phase_code*). At tt the logic's codes gave a worst cycle of
51.333% (dqs bench, schematic, one run at tt before CI). scripts/bench_dqs.py runs the deck twice:

| Run | Segments | Used for |
|---|---|---|
| dqs_search | 0101, 1010, then 1010 with each phase 15 ps late and early alone, all at code 0 | pad edges for the search, duty_uncorrected_pct (only with TOLZQ_DUTY_PATTERNS set, see below) |
| dqs_final | 1010 for every case at the codes found | duty_pct and the per-case rows |

Segments run back to back. A case lasts 1.25 ns and is measured over its last phase period, two
DQS cycles closed by the next rise, which comes from a phase edge before the next segment starts.
The pad has then had more than a round trip after the first edge that the change moves, and the
bench stops if a rise moves by more than 1 ps over the measured period (about 0.4% of duty).
The drift seen was at most 0.22 ps in the search run and 0.72 ps in the final run (ss).

## What the search reads

The search in scripts/duty_search.py stands in for duty_loop. The detector is not simulated
during the search, because it takes 80 to 150 ns to settle and the writer costs 11 to 12 CPU-s per
ns. Instead:

- The pad edges at VDDQ/2 come from dqs_search. 1010 and 0101 between them hold a rising and a
  falling edge at every window boundary.
- A pattern's average is its high time over its period, built from those edges, and a reading
  is the difference between two patterns in mV through the detector gain.
- A code moves its phase by tx_dcc's delay change, from one run of benches/dcc.sp at code 39 on
  phi2, drawn straight through code 0 and mirrored for negative codes. phi2 stands for phi1 and
  phi3.
- The pad edges follow a phase's timing as the skewed runs show, drawn straight between -15 ps,
  0 and +15 ps and beyond. A pad edge moves 1.1 to 1.3 times as far as the phase edge that times
  it, because its complementary phase no longer switches with it.
- 0101 is run with no skew. In a skewed case its edge from the skewed phase takes the shift of
  that phase's 1010 edge.
- The comparator decides each reading to within half a 4 mV tap either way, and of the codes the
  search can end on over that band the one farthest from the null is kept.

Not simulated: the detector's settling, the comparator and its decisions, and any pattern other
than 1010 and 0101 or at a code other than 0.

## tx_mux4 and the plan's training patterns

In tx_mux4 the pull-down branch of window w opens on the rise of phi_w and the pull-up branch on
the fall of phi_w+2. A falling pad edge at boundary w is therefore timed by phi_w, and a rising
one by phi_w+2. The plan assumes one phase for both. Two consequences follow:

- A two-window pulse rises and falls on the same phase, so 1100 and 0110 (and their inverses)
  read only that phase's own duty, not one phase against another. With phi2 15 ps late, 1100's
  high time changed by 1.3 ps (no-dcc bring-up deck at tt).
- Any pattern against its inverse reads only (phi1 + phi3) - (phi0 + phi2), the 1010 reading.

The search keeps the plan's order and replaces the two blind readings by four-window pulses, each
read against the same pulse two windows on. Both have one edge of each kind and the same duty, so
the level and edge-shape terms cancel as they do against the inverse.

| Step | Codes moved | Reading | Reads |
|---|---|---|---|
| 1 | phase_code2 | 00111100 against 11110000 | centre of phi2 less centre of phi0 |
| 2 | phase_code1 and phase_code3 together | 1010 against 0101 | (phi1 + phi3) - (phi0 + phi2) |
| 3 | phase_code1 and phase_code3 apart | 00011110 against 01111000 | centre of phi3 less centre of phi1 |

duty_loop's training patterns are then eight windows long, one word each.

## Attempts

1. The plan's patterns (TOLZQ_DUTY_PATTERNS=plan), on the dqs_search runs of each corner. The
   first step, phase_code2 on 1100 against 0011, reached an end code with no flip in 8 of 8 cases
   at tt, ss and ff: at tt the reading moved 4.4 mV over the whole code range, against a
   resolution of 2 mV. The codes are restored, so the duty is the uncorrected one (59.0% at tt).
2. The readings above (default), with the results below.

## Results (schematic, bench dqs, signoff sim)

| Corner | duty_pct | Worst case | duty_uncorrected_pct | Code 0, no skew | CPU |
|---|---|---|---|---|---|
| tt | 51.98 | phi0 +15 ps | 59.03 | 51.3, 51.1 | 289 s |
| ss | 48.39 | phi3 -15 ps | 41.20 | 49.9, 49.6 | 302 s |
| ff | 52.07 | phi0 -15 ps | 59.21 | 51.6, 51.5 | 278 s |

Codes found (phase_code1, phase_code2, phase_code3):

| Case | tt | ss | ff |
|---|---|---|---|
| phi0 +15 | 30, 30, 34 | 30, 28, 30 | 34, 37, 36 |
| phi0 -15 | -34, -30, -30 | -30, -32, -30 | -28, -29, -32 |
| phi1 +15 | -35, 3, 1 | -34, -2, 0 | -32, 4, 4 |
| phi1 -15 | 32, 1, 2 | 24, -4, -2 | 34, -3, -2 |
| phi2 +15 | 0, -31, 2 | -1, -33, -3 | 0, -30, 2 |
| phi2 -15 | 0, 35, 2 | -3, 27, -5 | 0, 36, 2 |
| phi3 +15 | -5, -4, -35 | -2, 2, -28 | 2, 3, -34 |
| phi3 -15 | -3, -2, 33 | -5, -2, 29 | -3, -1, 33 |

The pad is off 50% before any skew: its rising and falling crossings of VDDQ/2 differ in shape
on the unterminated line. The loop aligns the phases and cannot see this, because the detector
reads the average. Most of the remaining error is that offset, and the rest is the comparator band
taken at its worst.

## Detector (schematic, benches/duty_detector.sp through bench dqs)

| Corner | Gain (mV per %) | Offset at 50% (mV) | Ripple 1010, 4 GHz (mV) | Ripple 1100, 2 GHz (mV) | Settling to 0.5 mV (ns) |
|---|---|---|---|---|---|
| tt | 7.01 | +1.4 | 0.07 | 0.31 | 113 |
| ss | 6.67 | +0.1 | 0.04 | 0.16 | 152 |
| ff | 7.36 | +2.2 | 0.16 | 0.64 | 81 |

The gain comes from the switch currents with the pad at either rail against the average, so it
holds the transmission gate's nonlinearity. The ripple is a bound for a rail-to-rail square pad;
the real pad swings less.

## Cost

The writer costs 11.1 to 12.2 CPU-s per ns simulated (tt 11.4). Without tx_dcc it cost 6.7 at tt
(bring-up deck, 3.5 ns of 1010), so tx_dcc's 270 FinFETs take about half of it. A bench needs about
24 ns: 16 cases of 1.25 ns and 4 ns of start-up and patterns. With 8 to 13 s for dcc.sp at code 39, the bench takes
278 to 302 CPU-s a corner, over the 3 minutes planned.

The case with pull-up and pull-down one code apart (DR11, DR29) was not run, as the bench is
already over its budget.

## Both comparator offsets

The bench now runs the logic's ZQ search and duty loop on the model with the comparator at +45 mV
and at -45 mV of offset, each sign at its own driver codes, and runs every case's phase codes of
both signs on the writer. duty_pct is the worst cycle of either sign. A set of phase codes that
both signs share is run once. The plain 1010 segment of the search run is two phase periods longer,
so that the writer's pulse offset can be taken from it once the line has settled.

| Corner | pu/pd at +45 mV | pu/pd at -45 mV | duty_pct at +45 mV | duty_pct at -45 mV | Worst case |
|---|---|---|---|---|---|
| tt | 6/6 | 6/6 | 51.333 | 51.333 | phi0 +15 ps, both signs |
| ss | 12/11 | 11/10 | 49.031 | 49.116 | phi0 -15 ps, +45 mV |
| ff | 2/2 | 2/2 | 51.639 | 51.639 | phi0 +15 ps, both signs |

At tt and ff both signs found the same driver codes, and at tt the same phase codes in every case, so one writer run served both. At ss
the phase codes differ by at most one code between the signs (bench dqs, schematic writer at the
model's codes, `signoff sim signoff/tolzq.toml dqs --corner <corner>`).

## Comparator pairs and the shorter code-0 run

The model's comparator now reads, at any offset other than 0, the flips measured at a mismatch of
that sign on zq and vmid at two taps and both chop phases. The bench's ZQ figures therefore take
those pairs as the zq bench does (two probe runs and twelve flips), besides the bridge's settling
and the four flips with no mismatch. A search at +45 mV on a file without them stops on the first
missing figure.

To make up part of that cost, the code-0 run takes only 0101, plain 1010 and 1010 with phi0 late,
which fix the phase-to-pad delay and the writer's pulse offset. The skewed cases at code 0 fed only
duty_uncorrected_pct and the printed search codes, and TOLZQ_DUTY_PATTERNS (mux or plan) brings
them back for a design run.

| Corner | Commit | pu/pd at +45 / -45 mV | duty_pct | Writer CPU | Bench CPU | Wall |
|---|---|---|---|---|---|---|
| tt | ea87c4a | 7/7, 7/7 | 51.326 | 213.4 s | 523.6 s | 7 min |
| ss | ae829c3 | 12/11, 13/12 | 49.057 | 421.3 s | 827.8 s | 11 min |
| ff | ae829c3 | 3/3, 3/3 | 51.660 | 198.6 s | 555.0 s | 7 min |

At tt the same bench with every skewed case at code 0 took 802.5 CPU-s (writer 354.7 s, at
7210833). At ss the two signs find different driver codes, so two final runs are made, and the
bench stays over the 600 CPU-s aimed at (bench dqs, schematic writer at the logic's codes on the model,
`signoff sim signoff/tolzq.toml dqs --corner <corner>`, on a machine shared with other work).
