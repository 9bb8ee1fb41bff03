import pytest

import liberty
from run_folder import BenchError

TABLES = """
library (sample) {
  cell (DFFLQNx1_ASAP7_75t_L) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ( \\
            "40, 44, 52", \\
            "50, 54, 62" \\
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("16, 24, 40", "16, 24, 40");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("RISE_FALL_1", "RISE_FALL_2");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("TRANSITION_1", "TRANSITION_2");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("10, 20");
          index_2 ("10, 20");
          values ("90, 90", "90, 90");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("10, 20");
          index_2 ("10, 20");
          values ("90, 90", "90, 90");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("10, 20");
          index_2 ("10, 20");
          values ("4, 6", "8, 10");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("10, 20");
          index_2 ("10, 20");
          values ("SETUP_1", "SETUP_2");
        }
      }
    }
  }
}
"""


def sample(fall=("30, 34, 42", "40, 44, 52"), transition=("12, 20, 32", "12, 20, 32"), setup=("3, 5", "7, 9")):
    return (TABLES.replace("RISE_FALL_1", fall[0]).replace("RISE_FALL_2", fall[1])
            .replace("TRANSITION_1", transition[0]).replace("TRANSITION_2", transition[1])
            .replace("SETUP_1", setup[0]).replace("SETUP_2", setup[1]))


def test_lookup_known_answer():
    found = liberty.table(sample(), liberty.FLOP, "QN", "CLK", "falling_edge", "cell_rise")
    assert liberty.lookup(found, 15, 3) == pytest.approx(((48 + 58) / 2))
    assert liberty.lookup(found, 10, 1) == 40
    # the first index is the clock's transition, the second the load
    assert liberty.lookup(found, 20, 1) == 50


def test_flop_timing_takes_the_slower_edge_either_way():
    rise_slower = liberty.flop_timing(sample(), 10, 2, 10)
    fall_slower = liberty.flop_timing(sample(fall=("60, 64, 72", "70, 74, 82")), 10, 2, 10)
    assert rise_slower["clock_to_q_ps"] == 44
    assert fall_slower["clock_to_q_ps"] == 64
    # 10% to 90% over 0.8 of the full ramp
    assert rise_slower["level_edge_ps"] == pytest.approx(24 / 0.8)
    assert liberty.flop_timing(sample(transition=("30, 40, 50", "30, 40, 50")), 10, 2, 10)["level_edge_ps"] == \
        pytest.approx(40 / 0.8)


def test_setup_is_the_larger_constraint_and_not_the_hold():
    assert liberty.flop_timing(sample(), 10, 2, 20)["setup_ps"] == 8
    assert liberty.flop_timing(sample(setup=("3, 5", "12, 9")), 10, 2, 20)["setup_ps"] == 12


@pytest.mark.parametrize("text", [sample().replace("DFFLQNx1_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"),
                                  sample().replace("falling_edge", "rising_edge"),
                                  sample().replace('"50, 54, 62"', '"50, 54"'),
                                  sample().replace('"50, 54, 62"', '"50, 5x4, 62"'),
                                  sample().replace("setup_falling", "hold_falling"),
                                  sample()[:len(sample()) // 2]])
def test_missing_or_garbled_liberty_fails(text):
    with pytest.raises(BenchError):
        liberty.flop_timing(text, 10, 2, 10)


def test_lookup_outside_the_table_fails():
    found = liberty.table(sample(), liberty.FLOP, "QN", "CLK", "falling_edge", "cell_rise")
    with pytest.raises(BenchError):
        liberty.lookup(found, 5, 2)
    with pytest.raises(BenchError):
        liberty.lookup(found, 15, 8)


def test_library_needs_a_known_process(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(BenchError):
        liberty.library_path("nokit")
    with pytest.raises(BenchError):
        liberty.library_path("tt")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(BenchError):
        liberty.library_path("tt")
