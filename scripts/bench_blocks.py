"""Block characterisation at the corner: trim codes, the driver's output impedance against time,
the bridge taps, the comparator's offset against delvtrand, the read strobe delay by code at both
rates, the phase trim by code and the duty detector's gain. The figures that the model reads are
written to model_parameters.txt in the run folder, and the logic then runs on the model with them:
power-up and wake at both rates with the trained codes compared. The ZQ rows are the zq bench's.

Prints codes, bridge taps, ratios to the supply, ohm, %, ps, mV, mV per mV, delvtrand in volts,
word clocks and CPU seconds.
"""
import os

import bench_dqs
import bench_read
import bench_zq
import calibration
import channel_parameters
import comparator
import comparator_flip
import dcc
import delay_line
import driver_impedance
import duty_conditions
import logic_model
import model_parameters
import parameter_drift
from netlist_check import IP_BLOCKS, check_transistors
from ngspice_run import ngspice
from run_folder import ROOT, BenchError

WAKE_FIGURES = ("wake_clocks_full", "wake_clocks_half", "wake_read_clocks_full", "wake_write_clocks_full",
                "wake_read_clocks_half", "wake_write_clocks_half", "code_changes", "wake_full_calibrations",
                "wake_read_trainings")
RESIDUALS = ("residual_limit_ps", "residual_phase1_ps", "residual_phase2_ps", "residual_phase3_ps")
MODEL_CODES = ("pu_code", "pd_code", "phase_code1", "phase_code2", "phase_code3", "delay_code_full",
               "gate_full", "align_full", "delay_code_half", "gate_half", "align_half", "zq_error",
               "duty_error", "read_error", "timeout")
COMPARATOR_TARGETS_MV = {"pos": comparator.TARGET_MV, "neg": -comparator.TARGET_MV}
COMMITTED_PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"
DECKS = ["benches/leg_dc.sp", "benches/driver_impedance.sp", "benches/delay_line.sp",
         "benches/comparator_offset.sp", "benches/replica_dc.sp", "benches/dcc.sp",
         "benches/duty_detector.sp", "benches/channel_pulse_write.sp", "benches/channel_pulse_read.sp",
         "benches/slicer_timing.sp", "benches/bridge_taps.sp", "benches/bridge_settle.sp", "benches/dqs.sp",
         "benches/comparator_flip.sp"]


def driver_transition(folder, vdd, trim_pu, trim_pd):
    """Dead and settle time of both edges, with the pad forced at vdd/2 -10 mV and +10 mV."""
    ngspice(folder, "root/benches/driver_impedance.sp", "driver_impedance.log",
            [f"-Dtrim_pu={trim_pu}", f"-Dtrim_pd={trim_pd}"])
    runs, siemens, figures = driver_impedance.characterise(folder / "driver_impedance_low.txt",
                                                           folder / "driver_impedance_high.txt", vdd)
    for edge in ("rise", "fall"):
        print(f"zout_{edge}_dead_ps = {figures[f'{edge}_dead_ps']:.2f}")
        print(f"zout_{edge}_settle_ps = {figures[f'{edge}_settle_ps']:.2f}")
        print(f"zout_{edge}_outside_ps = {figures[f'{edge}_outside_ps']:.2f}")
        print(f"zout_{edge}_settled_ohm = {figures[f'{edge}_settled_ohm']:.2f}")
    return runs, siemens


def committed_drift(path):
    pct, name, missing, extra = parameter_drift.drift(model_parameters.read(path),
                                                      model_parameters.read(COMMITTED_PARAMETERS))
    print(f"largest change from {COMMITTED_PARAMETERS.name}: {name}")
    for what, names in (("missing", missing), ("new", extra)):
        if names:
            print(f"{what} in this run: {' '.join(names)}")
    print(f"model_parameters_drift_pct = {pct:.4f}")
    print(f"model_parameters_changed_names = {len(missing) + len(extra)}")


def bridge_taps(folder, vdd, parameters):
    """zq_bridge's taps and vmid into the comparator's inputs, as ratios to the supply; returns the
    taps."""
    taps, vmid = model_parameters.bridge(folder, parameters)
    steps = [(high - low) * vdd * 1e3 for low, high in zip(taps, taps[1:])]
    print(f"bridge_vmid_ratio = {vmid:.6f}")
    print(f"bridge_tap0_ratio = {taps[0]:.6f}")
    print(f"bridge_tap16_ratio = {taps[16]:.6f}")
    print(f"bridge_tap32_ratio = {taps[-1]:.6f}")
    print(f"bridge_step_min_mv = {min(steps):.3f}")
    print(f"bridge_step_max_mv = {max(steps):.3f}")
    return taps


def strobe_delay_line(folder):
    """Both rates over the codes of delay_line.code_ranges(); the table by code is left in the run
    folder as delay_line.csv."""
    ranges = delay_line.code_ranges()
    rows = ["rate_half,code,rise_ps,fall_ps"]
    by_rate = {}
    for rate_half, rate in ((0, "full"), (1, "half")):
        delays = delay_line.sweep(folder, rate_half, ranges)
        by_rate[rate] = delays
        rows += [f"{rate_half},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(delays.items())]
        figures = delay_line.figures(delays)
        for name in ("code0", "reach", "step", "back"):
            print(f"delay_{name}_{rate}_ps = {figures[name]:.2f}")
        print(f"delay_codes_{rate} = {figures['codes']}")
    (folder / "delay_line.csv").write_text("\n".join(rows) + "\n")
    return by_rate


def comparator_offsets(folder):
    """Ratio of offset to delvtrand at chop 0 and the delvtrand (V) for +45 mV and -45 mV of offset,
    from the line through two probe runs; returns {sign: dvt} and the probe runs. The flips at
    those two are measured by comparator_pairs."""
    step = comparator.PROBE_DVT
    probes = {dvt: comparator.flip(folder, dvt, 0) for dvt in (step, -step)}
    ratio, zero_mv = comparator.line((-step, probes[-step]), (step, probes[step]))
    dvts = {sign: comparator.dvt_for(target, ratio, zero_mv) for sign, target in COMPARATOR_TARGETS_MV.items()}
    print(f"comparator_offset_per_dvt = {ratio:.4f}")
    for sign, dvt in dvts.items():
        print(f"comparator_dvt_{sign} = {dvt:.6f}")
    return dvts, probes


def comparator_pairs(folder, dvts, vdd, parameters, workers=2):
    residual = residual_of(parameters)
    signs = {sign: (dvt, COMPARATOR_TARGETS_MV[sign]) for sign, dvt in dvts.items()}
    found = comparator_flip.pairs(folder, signs, residual, vdd, workers)
    beyond = model_parameters.comparator_chop1({sign: pair["chop1_mv"] for sign, pair in found.items()}, parameters)
    for sign, pair in found.items():
        parameters.add(f"comparator_flip_chop0_{sign}_mv", pair["chop0_mv"])
        for chop in (0, 1):
            parameters.add(f"comparator_flip_tap_chop{chop}_{sign}_code", pair[f"tap_chop{chop}"])
            parameters.add(f"comparator_flip_at_tap_chop{chop}_{sign}_mv", pair[f"at_tap_chop{chop}_mv"])
            parameters.add(f"comparator_vmid_flip_chop{chop}_{sign}_mv", pair[f"vmid_chop{chop}_mv"])
        print(f"comparator_offset_{sign}_mv = {pair['chop0_mv']:.3f}")
        print(f"comparator_flip_chop1_{sign}_mv = {pair['chop1_mv']:.3f}")
        print(f"comparator_chop1_beyond_mirror_{sign}_mv = {beyond[sign]:.3f}")
        for chop in (0, 1):
            print(f"comparator_flip_tap_chop{chop}_{sign} = {pair[f'tap_chop{chop}']}")
            print(f"comparator_flip_at_tap_chop{chop}_{sign}_mv = {pair[f'at_tap_chop{chop}_mv']:.3f}")
            print(f"comparator_vmid_flip_chop{chop}_{sign}_mv = {pair[f'vmid_chop{chop}_mv']:.3f}")
    return found


def comparator_zero(folder, parameters, workers=2):
    found = comparator_flip.zero(folder, residual_of(parameters), workers)
    for path in ("zq", "vmid"):
        for chop in (0, 1):
            name = f"comparator_{'vmid_' if path == 'vmid' else ''}flip_chop{chop}_zero_mv"
            parameters.add(name, found[f"{path}_chop{chop}_mv"])
            print(f"{name} = {found[f'{path}_chop{chop}_mv']:.3f}")
    return found


def residual_of(parameters):
    if "comparator_residual_mv" not in parameters.values:
        raise BenchError("the flips are guessed from comparator_residual_mv, which is not measured yet")
    return parameters.values["comparator_residual_mv"]


def dcc_sweep(folder):
    """Phase 2 over dcc.code_ranges() with phases 1 and 3 held at code 0 beside it; a whole sweep
    adds phases 1 and 3 at both end codes. The table by code is left in the run folder as dcc.csv."""
    delays, others, timing = dcc.sweep(folder, dcc.code_ranges())
    rows = ["phase,code,rise_ps,fall_ps"]
    rows += [f"{dcc.SWEPT},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(delays.items())]
    figures = dcc.figures(delays, others)
    for name in ("code0_skew", "range_early", "range_late", "step", "back", "duty_shift"):
        print(f"dcc_{name}_ps = {figures[name]:.3f}")
    print(f"dcc_codes = {figures['codes']}")
    print(f"dcc_edge_2080_ps = {max(timing['edge_2080']):.2f}")
    print(f"dcc_line_delay_ps = {max(timing['line']):.2f}")

    for phase in sorted(others):
        ends = {0: others[phase]}
        if dcc.code_ranges() != dcc.boundary_ranges():
            ends.update(dcc.sweep(folder, [(dcc.LOWEST, dcc.LOWEST), (dcc.HIGHEST, dcc.HIGHEST)], phase)[0])
            early, late = dcc.reach(ends)
            print(f"dcc_range_early_phase{phase}_ps = {early:.3f}")
            print(f"dcc_range_late_phase{phase}_ps = {late:.3f}")
        rows += [f"{phase},{code},{rise:.3f},{fall:.3f}" for code, (rise, fall) in sorted(ends.items())]
    (folder / "dcc.csv").write_text("\n".join(rows) + "\n")
    return delays


def logic_on_model(folder, binary, parameters):
    """The logic on the model with this corner's figures: wake at both rates with every trained code
    compared across idle, wake and rate change, under the retention conditions of
    scripts/duty_conditions.py."""
    wake, failed = logic_model.run(binary, "wake", parameters, folder / "model" / "wake.log",
                                   expected=WAKE_FIGURES + MODEL_CODES + ("power_up_clocks",) + RESIDUALS,
                                   plusargs=duty_conditions.wake_plusargs())
    print(f"wake_check_failures = {len(failed)}")
    for text in failed:
        print(f"model check failed: {text}")

    for name in WAKE_FIGURES:
        print(f"{name} = {wake[name]:.0f}")
    for name in RESIDUALS:
        print(f"wake_{name} = {wake[name]:.3f}")
    for name in MODEL_CODES:
        print(f"model_{name} = {wake[name]:.0f}")
    print(f"model_power_up_clocks = {wake['power_up_clocks']:.0f}")


def run(folder, vdd):
    check_transistors(folder, IP_BLOCKS, DECKS)
    parameters = model_parameters.Parameters()
    trim_pu, trim_pd = calibration.pick_trims(folder)
    model_parameters.leg_conductance(folder, parameters)
    model_parameters.replica_series(folder, parameters)
    runs, siemens = driver_transition(folder, vdd, trim_pu, trim_pd)
    model_parameters.output_conductance(runs, siemens, parameters)
    model_parameters.reference(folder, parameters)
    bridge_taps(folder, vdd, parameters)
    model_parameters.bridge_settling(folder, vdd, bench_zq.flop_timing(), parameters)
    dvts, probes = comparator_offsets(folder)
    model_parameters.comparator_residual(probes, parameters)
    comparator_pairs(folder, dvts, vdd, parameters)
    comparator_zero(folder, parameters)
    for rate, delays in strobe_delay_line(folder).items():
        model_parameters.strobe_delay(delays, rate, parameters)
    model_parameters.phase_trim(dcc_sweep(folder), parameters)
    gain = bench_dqs.detector(folder, vdd)
    model_parameters.detector(gain, parameters)
    parameters.add("dqs_pulse_offset_ps", bench_dqs.writer_pulse_offset(folder, vdd, gain, (trim_pu, trim_pd)))
    model_parameters.detector_time_constant(folder, parameters)
    channel_parameters.characterise(folder, runs, siemens, vdd, parameters)
    bench_read.slicer_aperture(folder, parameters)
    path = folder / "model_parameters.txt"
    parameters.write(path, os.environ.get("SIGNOFF_CORNER", "unknown"))
    # The logic bench and the read bench's power-up run on the committed tt file
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        committed_drift(path)
    binary = logic_model.compile_model(folder / "model")
    logic_on_model(folder, binary, path)
