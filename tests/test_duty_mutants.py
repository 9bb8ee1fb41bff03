import shutil
import subprocess
from pathlib import Path

import pytest

import bench_logic
import duty_conditions
import logic_model

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "mutants"
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
WAKE_FIGURES = ("code_changes", "residual_limit_ps", "residual_phase1_ps", "residual_phase2_ps",
                "residual_phase3_ps", "pu_code", "pd_code")


def tree(folder, patch=None):
    for part in ("rtl", "model"):
        shutil.copytree(ROOT / part, folder / part)
    if patch is not None:
        assert patch.read_text().startswith("Deliberate test bug:"), f"{patch.name} does not say what it is first"
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(folder), "-i", str(patch)],
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name} no longer applies: {done.stdout}{done.stderr}"
    return logic_model.compile_model(folder / "build", logic_model.sources(folder))


def wake(binary):
    return logic_model.run(binary, "wake", PARAMETERS, binary.parent / "wake.log", WAKE_FIGURES,
                           duty_conditions.wake_plusargs())


def skew_case(binary, phase, skew):
    arguments = {"case": "skew", **duty_conditions.skew_case_plusargs(phase, skew)}
    return logic_model.run(binary, "case", PARAMETERS, binary.parent / "skew.log", ("checks",), arguments,
                           bench_logic.CASE_CLOCKS)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return tree(tmp_path_factory.mktemp("clean"))


# UNPATCHED
def test_wake_keeps_every_code_away_from_reset(clean):
    figures, failures = wake(clean)
    assert failures == []
    assert figures["code_changes"] == 0
    assert (figures["pu_code"], figures["pd_code"]) != (6, 6)
    limit = figures["residual_limit_ps"]
    # 2.5 steps of about 0.49 ps at tt
    assert 1.0 < limit < 1.5
    for phase in (1, 2, 3):
        assert abs(figures[f"residual_phase{phase}_ps"]) <= limit


def test_skew_case_passes(clean):
    figures, failures = skew_case(clean, 2, 15)
    assert failures == []
    assert figures["code_changes"] == 0


# MUTANTS
def test_reset_in_idle_loses_the_codes(tmp_path):
    binary = tree(tmp_path, MUTANTS / "duty_reset_in_idle.patch")
    figures, failures = wake(binary)
    assert figures["code_changes"] > 0
    figures, failures = skew_case(binary, 2, 15)
    assert any("changed across idle" in failure for failure in failures)


def test_early_phase2_search_leaves_phi2_off(tmp_path):
    binary = tree(tmp_path, MUTANTS / "duty_phase2_early.patch")
    figures, failures = wake(binary)
    assert abs(figures["residual_phase2_ps"]) > 3 * figures["residual_limit_ps"]
    assert any("phi2 is left" in failure for failure in failures)
    figures, failures = skew_case(binary, 2, -15)
    assert any("phi2 is left" in failure for failure in failures)
    # the duty band alone would pass this loop
    assert 47 < figures["dqs_duty_pct"] < 53


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text((MUTANTS / "duty_reset_in_idle.patch").read_text().replace("-    .rst_ni        (rst_sync_n),", "-    .rst_ni        (rst_sync_gone),"))
    with pytest.raises(AssertionError, match="no longer applies"):
        tree(tmp_path / "copy", stale)


def test_a_patch_without_its_statement_fails(tmp_path):
    bare = tmp_path / "bare.patch"
    text = (MUTANTS / "duty_phase2_early.patch").read_text()
    bare.write_text(text[text.index("--- a/"):])
    with pytest.raises(AssertionError, match="does not say"):
        tree(tmp_path / "copy", bare)
