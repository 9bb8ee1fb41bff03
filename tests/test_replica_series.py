import pytest

import model_parameters
from model_parameters import Parameters
from run_folder import BenchError


def legs(ohm=lambda code: 300.0 - 5 * code, millivolts=700):
    parameters = Parameters()
    for code in range(16):
        parameters.add(f"leg_pu_{millivolts}mv_code{code}_siemens", 1 / ohm(code))
    return parameters


def log(extra=lambda code: 7.5, supply=0.7, leg=lambda code: 300.0 - 5 * code):
    lines = [f"supply_v = {supply}"]
    lines += [f"replica_pu_ohm_{code} = {leg(code) + extra(code):.6f}" for code in range(16)]
    return "\n".join(lines) + "\n"


def test_series_known_answer():
    parameters = legs()
    value, spread = model_parameters.replica_series_from(log(lambda code: 7.5 + 0.02 * code), parameters)
    assert value == pytest.approx(7.65, abs=1e-5)
    assert spread == pytest.approx(0.3, abs=1e-5)
    assert parameters.values["replica_series_ohm"] == pytest.approx(7.65, abs=1e-5)


def test_series_is_taken_at_the_run_supply():
    parameters = legs(millivolts=665)
    value, _ = model_parameters.replica_series_from(log(supply=0.665), parameters)
    assert value == pytest.approx(7.5, abs=1e-5)
    with pytest.raises(BenchError):
        model_parameters.replica_series_from(log(supply=0.7), legs(millivolts=665))


def test_series_that_moves_with_the_code_fails():
    with pytest.raises(BenchError):
        model_parameters.replica_series_from(log(lambda code: 7.5 + 0.1 * code), legs())


@pytest.mark.parametrize("text", [log().replace("replica_pu_ohm_9 ", "replica_pu_ohm_x "),
                                  log().replace("supply_v = 0.7\n", ""),
                                  log().replace("replica_pu_ohm_3 = 292.500000", "replica_pu_ohm_3 = -1"),
                                  log().replace("replica_pu_ohm_3 = 292.500000", "replica_pu_ohm_3 = nan_value")])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(BenchError):
        model_parameters.replica_series_from(text, legs())
