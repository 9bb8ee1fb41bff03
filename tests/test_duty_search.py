import pytest

import duty_search
from duty_search import MUX, PLAN, SearchError
from measure import MeasureError

GAIN = 7.0  # mV per %
STEP = 0.5  # ps a code
SKEW = 15.0


def mux_edges(skews, duty_shift=(0.0, 0.0, 0.0, 0.0), pull=1.0):
    """Pad edges of a tx_mux4 whose phases are late by skews (ps), each phase's fall moved a
    further duty_shift; a pad edge moves pull times its phase edge."""
    rise = [pull * skew for skew in skews]
    fall = [pull * (skew + shift) for skew, shift in zip(skews, duty_shift)]
    edges = {}
    for boundary in range(4):
        edges[(boundary, "fall")] = rise[boundary]
        edges[(boundary, "rise")] = fall[(boundary + 2) % 4]
    return edges


def linear_delay(phase, code):
    return STEP * code, STEP * code


def response(pull=1.0):
    def only(keys, edges):
        return {key: edges[key] for key in keys}
    plain_keys = [(0, "rise"), (1, "fall"), (2, "rise"), (3, "fall")]
    inverse_keys = [(1, "rise"), (2, "fall"), (3, "rise"), (0, "fall")]
    cases = {}
    for phase in range(4):
        for sign in (1, -1):
            skews = [0.0] * 4
            skews[phase] = sign * SKEW
            cases[(phase, sign)] = only(plain_keys, mux_edges(skews, pull=pull))
    zero = mux_edges((0, 0, 0, 0))
    return duty_search.Response(only(plain_keys, zero), only(inverse_keys, zero), cases, SKEW)


def edges_at(case, pull=1.0):
    model = response(pull)
    return lambda codes: model.edges(duty_search.timing(case, codes, linear_delay, SKEW))


def dqs_duties(edges):
    """Duty (%) of the two DQS cycles of 1010: rise at boundary 0 to rise at boundary 2, and on."""
    first = (125 + edges[(1, "fall")] - edges[(0, "rise")]) / (250 + edges[(2, "rise")] - edges[(0, "rise")])
    second = (125 + edges[(3, "fall")] - edges[(2, "rise")]) / (250 + edges[(0, "rise")] - edges[(2, "rise")])
    return 100 * first, 100 * second


def test_one_late_phase_gives_a_long_and_a_short_cycle():
    assert dqs_duties(mux_edges((0, 15, 0, 0))) == pytest.approx((56.0, 50.0))
    assert dqs_duties(mux_edges((15, 0, 0, 0))) == pytest.approx((125 / 265 * 100, 110 / 235 * 100))


def test_high_time_of_known_patterns():
    edges = mux_edges((0, 0, 0, 0))
    assert duty_search.high_time("1010", edges) == pytest.approx(250)
    assert duty_search.high_time("1000", edges) == pytest.approx(125)
    assert duty_search.high_time("11110000", edges) == pytest.approx(500)
    late = mux_edges((0, 0, 4, 0))
    assert duty_search.high_time("1000", late) == pytest.approx(121)
    assert duty_search.high_time("0100", late) == pytest.approx(129)
    # two windows rise and fall on one phase, so phi2 alone leaves 1100 unchanged
    assert duty_search.high_time("1100", late) == pytest.approx(250)
    assert duty_search.high_time("00111100", late) - duty_search.high_time("11110000", late) == pytest.approx(8)


def test_reading_in_mv():
    edges = mux_edges((0, 2, 0, 0))
    # 1010 against 0101 moves by twice the skew over a 500 ps period
    assert duty_search.reading(("1010", "0101"), edges, GAIN) == pytest.approx(GAIN * 100 * 4 / 500)
    assert duty_search.reading(("0101", "1010"), edges, GAIN) == pytest.approx(-GAIN * 100 * 4 / 500)


def test_codes_move_the_edges_of_their_phase():
    assert duty_search.timing((2, -1), (2, 0, -4), linear_delay, SKEW) == [(0, 0), (1, 1), (-SKEW, -SKEW), (-2, -2)]
    edges = response(pull=1.2).edges(duty_search.timing((2, 1), (2, 0, -4), linear_delay, 0.0))
    assert edges[(1, "fall")] == pytest.approx(1.2)
    assert edges[(3, "rise")] == pytest.approx(1.2)
    assert edges[(3, "fall")] == pytest.approx(-2.4)
    assert edges[(1, "rise")] == pytest.approx(-2.4)
    assert edges[(0, "fall")] == 0 and edges[(2, "rise")] == 0


def test_response_holds_the_skewed_runs_and_draws_beyond_them():
    model = response(pull=1.2)
    late = model.edges([(0, 0), (0, 0), (SKEW, SKEW), (0, 0)])
    assert late[(0, "rise")] == pytest.approx(18.0)
    assert late[(2, "fall")] == pytest.approx(18.0)
    far = model.edges([(0, 0), (0, 0), (-2 * SKEW, -2 * SKEW), (0, 0)])
    assert far[(0, "rise")] == pytest.approx(-36.0)


@pytest.mark.parametrize("pull", (1.0, 1.25))
@pytest.mark.parametrize("phase", range(4))
@pytest.mark.parametrize("sign", (1, -1))
def test_search_corrects_one_skewed_phase(pull, phase, sign):
    edges = edges_at((phase, sign), pull)
    codes, trail = duty_search.search(edges, GAIN)
    skews = [0.0] * 4
    skews[phase] = sign * SKEW
    truth = [skew + (STEP * code if index else 0) for index, (skew, code) in enumerate(zip(skews, (0, *codes)))]
    before = max(abs(duty - 50) for duty in dqs_duties(mux_edges(skews, pull=pull)))
    first, second = dqs_duties(mux_edges(truth, pull=pull))
    assert before > 2.5
    assert abs(first - 50) < 0.6 and abs(second - 50) < 0.6
    assert [name for name, _, _ in trail] == [step.name for step in MUX]


def test_the_plans_1100_reading_is_blind_on_tx_mux4():
    with pytest.raises(SearchError):
        duty_search.search(edges_at((1, 1)), GAIN, PLAN)


def test_end_code_without_flip_fails():
    model = response()
    far = lambda codes: model.edges(duty_search.timing((2, 1), codes, lambda phase, code: (0.01 * code, 0.01 * code), SKEW))
    with pytest.raises(SearchError):
        duty_search.search(far, GAIN)


def test_worst_end_over_the_resolution_band():
    step = duty_search.Step("test", {1: 1}, ("1010", "0101"))
    value = lambda codes: 1.0 * codes[0] + 0.3   # mV, flip between -1 and 0
    assert duty_search.walk(step, (0, 0, 0), value, 0.0) == (0, 0, 0)
    assert duty_search.walk(step, (0, 0, 0), value, -2.0) == (2, 0, 0)
    assert duty_search.walk(step, (0, 0, 0), value, 2.0) == (-2, 0, 0)
    # above 50% the search walks down, below it walks up, and it stops at the nearer side
    assert duty_search.walk(step, (5, 0, 0), value, 0.0) == (0, 0, 0)
    assert duty_search.walk(step, (-5, 0, 0), value, 0.0) == (0, 0, 0)


def test_pad_edges_from_crossings():
    origin, delay = 500.0, 110.0
    rises = [origin + delay + 1.0, origin + delay + 250 - 2.0]
    falls = [origin + delay + 125 + 0.5, origin + delay + 375 + 3.0]
    edges = duty_search.pad_edges(rises, falls, "1010", origin, delay)
    assert edges == pytest.approx({(0, "rise"): 1.0, (2, "rise"): -2.0, (1, "fall"): 0.5, (3, "fall"): 3.0})
    edges = duty_search.pad_edges([moment + 125 for moment in rises], [moment + 125 for moment in falls],
                                  "0101", origin, delay)
    assert edges[(1, "rise")] == pytest.approx(1.0) and edges[(0, "fall")] == pytest.approx(3.0)


def test_pad_edges_fail_on_a_wrong_or_missing_edge():
    origin, delay = 500.0, 110.0
    rises = [origin + delay, origin + delay + 250]
    falls = [origin + delay + 125, origin + delay + 375]
    with pytest.raises(MeasureError):
        duty_search.pad_edges(falls, rises, "1010", origin, delay)
    with pytest.raises(MeasureError):
        duty_search.pad_edges(rises[:1], falls, "1010", origin, delay)
    with pytest.raises(MeasureError):
        duty_search.pad_edges(rises + [rises[0] + 500 + 3], falls, "1010", origin, delay)
    with pytest.raises(MeasureError):
        duty_search.high_time("1100", {(0, "rise"): 0.0})
    with pytest.raises(ValueError):
        duty_search.high_time("11x0", {})
