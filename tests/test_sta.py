import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import sta  # noqa: E402

CLOCKS = """Clock                   Period          Waveform
----------------------------------------------------
clk_word               1000.00        0.00    500.00
clk_ser                 500.00        0.00    250.00
clk_rd                  500.00        0.00    250.00
"""
HEADER = """Startpoint                           Endpoint                               Slack
--------------------------------------------------------------------------------
"""
DUTY = ("u_logic.u_duty_loop.low_q[1]$_DFFE_PN0P_/QN (DFFASRHQNx1_ASAP7_75t_L) "
        "u_logic.u_duty_loop.high_q[3]$_DFFE_PN1P_/D (DFFASRHQNx1_ASAP7_75t_L) {slack}")
FIFO = ("rd_nibble_i[0] (input)               "
        "u_logic.u_read_fifo.memory_q[116]$_DFFE_PN0P_/D (DFFASRHQNx1_ASAP7_75t_L)  {slack}")
SERIAL = ("u_ser_dq.d_fall[1]$_DFF_N_/Q (DFFLQx4_ASAP7_75t_L) dq_d_o[3] (output)   {slack}")
RESET = ("rst_ni (input)                       "
         "u_logic.u_zq_cal.tap_o[4]$_DFFE_PN1P_/SETN (DFFASRHQNx1_ASAP7_75t_L)   {slack}")


def report(setup_worst="-1092.61", hold_worst="8.63", setup_paths=None, hold_paths=None, before="", after=""):
    setup_paths = setup_paths if setup_paths is not None else [DUTY.format(slack="-1092.61"),
                                                               FIFO.format(slack="-97.59")]
    hold_paths = hold_paths if hold_paths is not None else []
    setup_groups = [DUTY.format(slack="-1092.61"), SERIAL.format(slack="37.30")]
    hold_groups = [RESET.format(slack="8.63"), SERIAL.format(slack="20.00")]

    def paths(lines):
        return HEADER + ("\n".join(lines) if lines else "No paths found.") + "\n\n"

    return (before + "SECTION checks\nSECTION clocks\n" + CLOCKS
            + f"SECTION setup_worst\nworst slack max {setup_worst}\n"
            + f"SECTION hold_worst\nworst slack min {hold_worst}\n"
            + "SECTION setup_groups\n" + paths(setup_groups)
            + "SECTION hold_groups\n" + paths(hold_groups)
            + "SECTION setup_paths\n" + paths(setup_paths)
            + "SECTION hold_paths\n" + paths(hold_paths)
            + "SECTION end\n" + after)


# KNOWN ANSWERS
def test_report_known_answer():
    found = sta.parse_report(report())
    assert found["clocks"] == {"clk_word": 1000.0, "clk_ser": 500.0, "clk_rd": 500.0}
    assert found["setup"]["worst"] == -1092.61
    assert found["hold"]["worst"] == 8.63
    assert len(found["setup"]["failing"]) == 2
    assert found["hold"]["failing"] == []
    start, end, slack = found["setup"]["failing"][1]
    assert (start, slack) == ("rd_nibble_i[0]", -97.59)
    assert end == "u_logic.u_read_fifo.memory_q[116]$_DFFE_PN0P_/D"


def test_owners():
    assert sta.owner("u_logic.u_duty_loop.high_q[3]$_DFFE_PN1P_/D") == "duty_loop"
    assert sta.owner("u_logic.u_read_train.u_checker.errors_o[13]$_DFF_PN0_/D") == "prbs7"
    assert sta.owner("u_logic.tx_en_o$_DFF_PN0_/RESETN") == "tolzq_logic"
    assert sta.owner("dq_d_o[3]") == "port"
    assert sta.path_owner("u_ser_dq.d_fall[1]$_DFF_N_/Q", "dq_d_o[3]") == "ser8to4"
    assert sta.path_owner("rd_nibble_i[0]", "u_logic.u_read_fifo.memory_q[7]$_DFFE_PN0P_/D") == "read_fifo"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_of_a_block_in_either_order(order):
    paths = [("a", "u_logic.u_zq_cal.x/D", -3.0), ("b", "u_logic.u_zq_cal.y/D", -30.0),
             ("c", "u_logic.u_regs.z/D", -1.0), ("d", "u_logic.u_regs.w/D", 2.0)][::order]
    blocks = sta.by_owner(paths)
    assert list(blocks) == ["zq_cal", "regs"]
    assert blocks["zq_cal"] == (2, ("b", "u_logic.u_zq_cal.y/D", -30.0))
    assert blocks["regs"] == (1, ("c", "u_logic.u_regs.z/D", -1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_must_be_the_worst_failing_path(order):
    paths = [DUTY.format(slack="-1092.61"), FIFO.format(slack="-97.59")][::order]
    assert sta.parse_report(report(setup_paths=paths))["setup"]["worst"] == -1092.61
    with pytest.raises(sta.StaError):
        sta.parse_report(report(setup_worst="-97.59", setup_paths=paths))


# BROKEN REPORTS
@pytest.mark.parametrize("section", sta.SECTIONS + ("end",))
def test_missing_section_fails(section):
    text = report().replace(f"SECTION {section}\n", "")
    with pytest.raises(sta.StaError):
        sta.parse_report(text)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -1092.61", "worst slack max -1O92.61"),
    ("worst slack min 8.63", "worst slack max 8.63"),
    ("worst slack min 8.63", "worst slack min 8.63\nworst slack min 9.00"),
    ("clk_ser                 500.00", "clk_ser                 fast"),
    ("clk_rd                  500.00        0.00    250.00\n", ""),
    ("-97.59", "-97.59 (VIOLATED)"),
    ("No paths found.", "No path found."),
    ("SECTION checks\n", "SECTION checks\nWarning: There are 3 unconstrained endpoints.\n"),
    ("SECTION hold_paths\n", "SECTION hold_paths\nError: report_checks failed\n"),
])
def test_unparsed_line_fails(old, new):
    text = report()
    assert old in text
    with pytest.raises(sta.StaError):
        sta.parse_report(text.replace(old, new, 1))


def test_output_around_the_sections_fails():
    with pytest.raises(sta.StaError):
        sta.parse_report(report(before="Warning: tolzq.sdc line 60, object '*write_gray_q*' not found.\n"))
    with pytest.raises(sta.StaError):
        sta.parse_report(report(after="Error: sta.tcl, 30 invalid command name\n"))


def test_positive_path_listed_as_failing_fails():
    with pytest.raises(sta.StaError):
        sta.parse_report(report(setup_paths=[DUTY.format(slack="-1092.61"), FIFO.format(slack="12.00")]))


def test_empty_report_fails():
    with pytest.raises(sta.StaError):
        sta.parse_report("")


def test_synthesis_logs(tmp_path):
    with pytest.raises(sta.StaError):
        sta.check_logs(tmp_path)
    (tmp_path / "1_2_yosys.log").write_text("Executing ABC pass.\nread_error_q kept\n")
    sta.check_logs(tmp_path)
    (tmp_path / "1_synth.log").write_text("[WARNING STA-0366] port 'clk' not found.\n")
    with pytest.raises(sta.StaError):
        sta.check_logs(tmp_path)


# OPENSTA ON A KNOWN DESIGN
# Ports joined by wires, so every slack follows from the constraints alone: setup 1000 - 450 - 300
# on y, 1000 - 1200 - 300 on late, 500 - 250 - 300 on half (captured on the falling edge), and hold
# 20 - 5 on y, where the output must hold 5 ps past the edge.
NETLIST = """module feed (input clk, input a, output y, output late, output half);
  assign y = a;
  assign late = a;
  assign half = a;
endmodule
"""
CONSTRAINTS = """create_clock -name clk_word -period 1000 [get_ports clk]
create_clock -name clk_ser -period 500
create_clock -name clk_rd -period 500
set_input_delay -max 300 -clock clk_word [get_ports a]
set_input_delay -min 20 -clock clk_word [get_ports a]
set_output_delay -max 450 -clock clk_word [get_ports y]
set_output_delay -min -5 -clock clk_word [get_ports y]
set_output_delay -max 1200 -clock clk_word [get_ports late]
set_output_delay -min 0 -clock clk_word [get_ports late]
set_output_delay -max 250 -clock clk_word -clock_fall [get_ports half]
set_output_delay -min 0 -clock clk_word -clock_fall [get_ports half]
"""


def library():
    path = Path(os.environ.get("FLOW_HOME", "/absent")) / "platforms" / "asap7" / "lib" / "NLDM"
    found = path / "asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz"
    assert found.is_file(), f"no kit Liberty at {found}"
    return found


def run_feed(folder, constraints=CONSTRAINTS, netlist=NETLIST):
    (folder / "feed.v").write_text(netlist)
    (folder / "feed.sdc").write_text(constraints)
    return sta.finish_sta(*sta.start_sta(folder / "run", [library()], folder / "feed.v", "feed", folder / "feed.sdc"))


def test_opensta_known_answer(tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    found = run_feed(tmp_path)
    assert found["setup"]["worst"] == -500.0
    assert sorted(found["setup"]["failing"]) == [("a", "half", -50.0), ("a", "late", -500.0)]
    assert found["hold"]["worst"] == 15.0
    assert found["hold"]["failing"] == []


# An inverter drives 40 fF on y and has 1000 - 300 - 600 ps for it: loaded it takes tens of ps at
# slow, as an ideal net a few.
INVERTER = """module drive (input clk, input a, output y);
  INVx1_ASAP7_75t_L inverter (.A(a), .Y(y));
endmodule
"""
INVERTER_CONSTRAINTS = """create_clock -name clk_word -period 1000 [get_ports clk]
create_clock -name clk_ser -period 500
create_clock -name clk_rd -period 500
set_input_delay -max 300 -clock clk_word [get_ports a]
set_input_delay -min 20 -clock clk_word [get_ports a]
set_output_delay -max 600 -clock clk_word [get_ports y]
set_output_delay -min 0 -clock clk_word [get_ports y]
set_load 40 [get_ports y]
"""


def test_opensta_ideal_net(tmp_path):
    (tmp_path / "drive.v").write_text(INVERTER)
    (tmp_path / "drive.sdc").write_text(INVERTER_CONSTRAINTS)
    slack = {}
    for name, nets in (("loaded", ()), ("ideal", ("y",))):
        found = sta.finish_sta(*sta.start_sta(tmp_path / name, [library()], tmp_path / "drive.v", "drive",
                                              tmp_path / "drive.sdc", ideal_nets=nets))
        slack[name] = found["setup"]["worst"]
    assert 85 < slack["ideal"] < 100, slack
    assert slack["loaded"] < slack["ideal"] - 30, slack


def test_opensta_missing_ideal_net_fails(tmp_path):
    (tmp_path / "feed.v").write_text(NETLIST)
    (tmp_path / "feed.sdc").write_text(CONSTRAINTS)
    with pytest.raises(sta.StaError):
        sta.finish_sta(*sta.start_sta(tmp_path / "run", [library()], tmp_path / "feed.v", "feed",
                                      tmp_path / "feed.sdc", ideal_nets=("absent",)))


def test_opensta_sdc_warning_fails(tmp_path):
    with pytest.raises(sta.StaError):
        run_feed(tmp_path, CONSTRAINTS + "set_false_path -to [get_ports absent]\n")


def test_opensta_missing_clock_fails(tmp_path):
    with pytest.raises(sta.StaError):
        run_feed(tmp_path, CONSTRAINTS.replace("create_clock -name clk_rd -period 500\n", ""))


def test_opensta_garbled_netlist_fails(tmp_path):
    with pytest.raises(sta.StaError):
        run_feed(tmp_path, netlist=NETLIST.replace("endmodule", ""))
