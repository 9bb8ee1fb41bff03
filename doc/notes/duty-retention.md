# Retention checks that can fail, and the duty loop's residual

## Failure

The wake scenario and the logic bench's skew cases could not catch a loop that loses its codes in
idle. The wake scenario ran with no skew, so the phase codes ended at 0/0/0, their reset value, and
at tt the ZQ search ends on 6/6, the reset code. A duty_loop held in reset during IDLE passed the
wake scenario at tt. The skew cases judged only the worst DQS cycle against 50 +-3%, which a loop
that leaves about 10 ps of phi2 skew still meets.

## Fix

Both runs now end with every code away from its reset value before they go idle:

- The phases are skewed. The wake scenario skews all three at once (phi1 +10 ps, phi2 -15 ps,
  phi3 +5 ps against phi0), and each skew case skews one phase by +15 or -15 ps.
- The comparator has +45 mV of offset and VDDQ sits at 0.665 V, the bottom of its range. At tt
  and 0.70 V the ZQ search returns the reset code 6/6 at every offset within +-45 mV, so no
  condition inside the specification moves it at that supply. At 0.665 V the offset, fixed in mV,
  is a larger share of the shrunken taps and tt settles on 7/7. Both conditions lie inside the
  specification, and the low supply is where the write and read eyes are smallest, so the wake
  figures are taken at their harder end.

A check fails if a ZQ code or a skewed phase's code sits at its reset value, since its retention
would then go untested. The skew cases now also go idle and wake at full rate, change to half
rate, go idle and wake again, and change back, with all eight code registers compared after each
step. The wake scenario's failed checks are counted in blocks.wake_check_failures (project row
wake_checks, at most 0).

## Residual of each phase

After the loop each phase's timing error against phi0 is checked on the model. It is the mean of
the phase's rising and falling edge times, because the training patterns read each phase's centre.
Each stage places its code in the middle of the band of codes that reads zero, within one code of
the null, so:

- phi2 ends within one tx_dcc step s,
- phi1 + phi3 - phi2 within 2s and phi3 - phi1 within 2s (those stages move two codes a step),
- phi1 and phi3 within (s + 2s + 2s) / 2 = 2.5 s.

The bound is 2.5 times the largest step of the corner's dcc table, 1.22 ps at tt (0.489 ps a code).
The pattern and its mirror are read in one chop phase, so the detector's and comparator's offsets
add nothing on the model. The check prints residual_phase1_ps to residual_phase3_ps in the wake
scenario and fails a skew case or the wake scenario beyond the bound.

## Mutants

Two patches in tests/mutants/, each applied by tests/test_duty_mutants.py to a copy of rtl/ and
model/:

| Patch | Does | Caught by | On the model at tt |
|---|---|---|---|
| duty_reset_in_idle.patch | holds duty_loop in reset while idle | code_changes in the wake scenario, the skew cases' retention check | 30 code register changes in the wake scenario, 4 in skew2_plus15 |
| duty_phase2_early.patch | ends phi2's search once its interval is 32 codes wide | the residual check | phi2 left -7.2 to -7.7 ps, phi1 and phi3 -3.5 to -4.2 ps, worst DQS cycle 49.9 to 50.1% |

The unit test also runs the unpatched tree and needs it to pass the same checks.

## Results

Model runs on the block figures of the same bench's corner.

| Run | Codes before idle (pu/pd, phase 1/2/3) | Wake full / half rate | Code changes | Residual phi1 / phi2 / phi3 | Bound | Failed checks |
|---|---|---|---|---|---|---|
| blocks at tt, wake scenario | 7/7, -21/33/-11 | 23 / 23 word clocks | 0 | +0.33 / +0.04 / -0.08 ps | 1.22 ps | 0 |

The logic bench (tests/cases/model_parameters_tt.txt, 19 cases) made 161 checks with no failure.
Its six skew cases ended with a worst DQS cycle of 49.80 to 50.18% and every phase inside the
bound. The wake scenario was not run at ss and ff in this work, because the blocks bench costs
about 1200 CPU-s a corner.
