import pytest

import bench_lane
import prbs
from run_folder import BenchError


def test_stimulus_pairs_each_word_with_the_shifted_aggressor_bits():
    lines = bench_lane.model_stimulus([0x01, 0x80], 3).splitlines()
    a = prbs.prbs7(19, prbs.AGGRESSOR_A_SEED)
    b = prbs.prbs7(19, prbs.AGGRESSOR_B_SEED)
    assert lines == [f"01 {prbs.words(a[3:11])[0]:02x} {prbs.words(b[3:11])[0]:02x}",
                     f"80 {prbs.words(a[11:19])[0]:02x} {prbs.words(b[11:19])[0]:02x}"]


def test_stimulus_refuses_aggressors_that_start_late():
    with pytest.raises(BenchError):
        bench_lane.model_stimulus([0x01], -1)


def test_worst_case_uses_the_tap_only_when_on():
    # 600 mV over 100 ps on the pulse grid, with nothing a UI before it
    victim = [0.0] * 25 + [600.0] * 25 + [0.0] * 100
    pulses = {"victim": victim, "aggressor_a": [0.0] * 150, "aggressor_b": [0.0] * 150}
    on = bench_lane.worst_case(pulses, 5e-12, 1, 0.0, 0.7)
    off = bench_lane.worst_case(pulses, 5e-12, 0, 0.0, 0.7)
    assert off.main_mv == pytest.approx(600)
    assert on.main_mv == pytest.approx(480)
