from dataclasses import dataclass

import numpy as np

from run_folder import BenchError


@dataclass(frozen=True)
class WorstEye:
    height_mv: float     # at the best instant
    width_ui: float      # open at vref, 0 when closed
    instant_ps: float    # best instant after the bit's pulse start
    main_mv: float       # c_0 of the bit's pulse at the best instant
    isi_mv: float        # sum of |c_m| over m != 0 there
    crosstalk_mv: float  # sum of |x_m| over both aggressors there
    level_mv: float      # the de-emphasis level there


def response(pulse_mv, step_ps):
    """h(t) in mV at times t (ps), linear between grid points and 0 outside the record."""
    pulse = np.asarray(pulse_mv, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise BenchError("a pulse response needs two finite values or more")
    if not step_ps > 0:
        raise BenchError(f"the pulse grid step is {step_ps} ps")
    grid = np.arange(pulse.size) * step_ps

    def at(time_ps):
        return np.interp(time_ps, grid, pulse, left=0.0, right=0.0)
    return at, float(grid[-1])


# For a sampling instant tau after a bit's own pulse start, the cursors are c_m = h(tau + m * UI).
# With de-emphasis share a the source level is u_k = a + (1 - a) * b_k - a * b_(k-1), so the bit's
# pulse is (1 - a) h(t) - a h(t - UI) on top of the level a * sum_m h(tau + m * UI). Every other
# bit and every aggressor bit takes its worst value:
#     worst one  = level + c_0 + sum_(m != 0) min(c_m, 0) + sum min(x_m, 0)
#     worst zero = level + sum_(m != 0) max(c_m, 0) + sum max(x_m, 0)
def worst_eye(pulse_mv, step_ps, ui_ps, vref_mv, tap_share=0.0, aggressors=(), aggressor_delay_ps=0.0,
              offset_mv=0.0, resolution_ps=0.5):
    """Worst-case eye of the victim's pulse with de-emphasis share tap_share and aggressor pulses
    (same grid) whose bits start aggressor_delay_ps after the victim's. The width counts the
    instants where the worst one clears vref + offset_mv and the worst zero vref - offset_mv."""
    if not 0 <= tap_share < 0.5:
        raise BenchError(f"a de-emphasis share of {tap_share} is outside 0 to 0.5")
    if not ui_ps > 0 or not resolution_ps > 0 or not offset_mv >= 0:
        raise BenchError(f"bad UI {ui_ps} ps, resolution {resolution_ps} ps or offset {offset_mv} mV")
    victim, window = response(pulse_mv, step_ps)
    others = [response(pulse, step_ps)[0] for pulse in aggressors]

    def bit_pulse(time_ps):
        return (1 - tap_share) * victim(time_ps) - tap_share * victim(time_ps - ui_ps)

    # Sampling instants over one UI either side of the victim's peak
    fine = np.arange(0.0, window, resolution_ps)
    peak = float(fine[np.argmax(bit_pulse(fine))])
    instants = np.arange(peak - ui_ps, peak + ui_ps, resolution_ps)
    shifts = np.arange(-int(window // ui_ps) - 2, int(window // ui_ps) + 3) * ui_ps
    times = instants[:, None] + shifts[None, :]
    main_column = int(np.flatnonzero(shifts == 0)[0])

    cursors = bit_pulse(times)
    main = cursors[:, main_column]
    rest = np.delete(cursors, main_column, axis=1)
    level = tap_share * victim(times).sum(axis=1)
    low = np.minimum(rest, 0).sum(axis=1)
    high = np.maximum(rest, 0).sum(axis=1)
    crosstalk = np.zeros_like(main)
    for other in others:
        cross = other(times - aggressor_delay_ps)
        low += np.minimum(cross, 0).sum(axis=1)
        high += np.maximum(cross, 0).sum(axis=1)
        crosstalk += np.abs(cross).sum(axis=1)

    worst_one = level + main + low
    worst_zero = level + high
    height = worst_one - worst_zero
    best = int(np.argmax(height))
    open_ = (worst_one > vref_mv + offset_mv) & (worst_zero < vref_mv - offset_mv)
    run = longest = 0
    for flag in open_:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return WorstEye(height_mv=float(height[best]), width_ui=float(longest * resolution_ps / ui_ps),
                    instant_ps=float(instants[best]), main_mv=float(main[best]),
                    isi_mv=float(np.abs(rest[best]).sum()), crosstalk_mv=float(crosstalk[best]),
                    level_mv=float(level[best]))
