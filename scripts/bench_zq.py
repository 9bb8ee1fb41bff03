import os
import resource
from concurrent.futures import ThreadPoolExecutor

import bench_blocks
import liberty
import logic_model
import model_parameters
import zq
from netlist_check import check_transistors
from run_folder import BenchError

CELLS = ["tx_leg", "pad_esd", "comparator", "zq_bridge"]
DECKS = ["benches/leg_dc.sp", "benches/replica_dc.sp", "benches/bridge_taps.sp", "benches/bridge_settle.sp",
         "benches/comparator_offset.sp", "benches/comparator_flip.sp", "benches/driver_dc.sp", "benches/zq_check.sp"]
UPDATE_SUPPLIES = (0.70, 0.665)  # the fast update's supply step
# Which flip tap the supply step moves, and whether a code moves with it, depends on the offset, so
# the update also runs at every odd millivolt of a 3-sigma offset of either sign.
UPDATE_GRID_MV = tuple(float(mv) for mv in range(-45, 46, 2))
WORKERS = 4
OFFSET_TOLERANCE_MV = 1.0  # a measured offset this far from its target is a failed line fit

# Flop timing is looked up at the word clock's 15 ps edge (12 ps from 10% to 90%), at 2.88 fF on a
# level (a table point, the comparator's and bridge's control gates with their wire) and at a
# 20 ps edge on dec.
CLOCK_SLEW_PS = 12.0
LEVEL_LOAD_FF = 2.88
DEC_SLEW_PS = 20.0


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# CHARACTERISATION

def characterise(folder, vdd, flop):
    parameters = model_parameters.Parameters()
    taps = []

    def legs_and_bridge():
        model_parameters.leg_conductance(folder, parameters)
        series, spread = model_parameters.replica_series(folder, parameters)
        print(f"replica_series_ohm = {series:.3f}")
        print(f"replica_series_spread_ohm = {spread:.3f}")
        model_parameters.reference(folder, parameters)
        taps.extend(bench_blocks.bridge_taps(folder, vdd, parameters))
        model_parameters.bridge_settling(folder, vdd, flop, parameters)

    # The comparator's figures are kept apart until the legs are in, so the file keeps its order
    comparison = model_parameters.Parameters()
    with ThreadPoolExecutor(1) as pool:
        first = pool.submit(legs_and_bridge)
        dvts, probes = bench_blocks.comparator_offsets(folder)
        model_parameters.comparator_residual(probes, comparison)
        found = bench_blocks.comparator_pairs(folder, dvts, vdd, comparison)
        bench_blocks.comparator_zero(folder, comparison)
        first.result()
    for name, value in comparison.values.items():
        parameters.add(name, value)
    path = folder / "model_parameters.txt"
    parameters.write(path, os.environ.get("SIGNOFF_CORNER", "unknown"), "the zq bench")
    return path, dvts, taps, model_offsets({sign: pair["chop0_mv"] for sign, pair in found.items()})


# The model runs of each sign take the chop-0 flip measured at that sign's delvtrand and tap 16,
# the one the replay drives, so that they give the measured flips exactly.
def model_offsets(measured):
    offsets = {}
    for sign, target in zq.OFFSETS_MV.items():
        if sign not in measured:
            offsets[sign] = target
            continue
        if not abs(measured[sign] - target) < OFFSET_TOLERANCE_MV:
            raise BenchError(f"the chop-0 flip at the delvtrand for {target:+g} mV is {measured[sign]:.3f} mV")
        offsets[sign] = measured[sign]
    return offsets


def flop_timing():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    text = liberty.library_path(process).read_text()
    timing = liberty.flop_timing(text, CLOCK_SLEW_PS, LEVEL_LOAD_FF, DEC_SLEW_PS)
    print(f"flop_clock_to_q_ps = {timing['clock_to_q_ps']:.2f}")
    print(f"flop_level_edge_ps = {timing['level_edge_ps']:.2f}")
    print(f"flop_setup_ps = {timing['setup_ps']:.2f}")
    return timing


# SEARCH ON THE MODEL

def searches(binary, path, folder, vdd, offsets):
    signs = {}
    for sign, offset_mv in offsets.items():
        found = zq.sequence(binary, path, folder, vdd, offset_mv, f"zq_sequence_{sign}", traced=sign in zq.ROW_SIGNS)
        signs[sign] = found | {"offset_mv": offset_mv}
        print(f"zq_offset_mv_{sign} = {offset_mv:.3f}")
        print(f"zq_error_{sign} = {found['zq_error']}")
        print(f"zq_pu_code_{sign} = {found['pu_code']}")
        print(f"zq_pd_code_{sign} = {found['pd_code']}")
        for phase in (0, 1):
            print(f"zq_flip_tap_chop{phase}_{sign} = {found[f'flip_tap_chop{phase}']}")
        print(f"zq_sequence_clocks_{sign} = {found['sequence_clocks']}")
    return signs


def impedance(signs):
    for name, value in zq.rows(signs).items():
        print(f"{name} = {value:.3f}")
    for sign, figures in signs.items():
        for side, row in (("pu", "pullup"), ("pd", "pulldown")):
            print(f"{row}_ohm_{sign} = {figures[f'{side}_ohm']:.3f}")
            print(f"{row}_linearity_pct_{sign} = {figures[f'{side}_lin_pct']:.3f}")
            print(f"{row}_ohm_tap_on_{sign} = {figures[f'{side}_ohm_tap_on']:.3f}")


# REPLAY ON TRANSISTORS

def replays(folder, vdd, signs, dvts, flop, pool):
    return {sign: pool.submit(zq.replay, folder, f"zq_replay_{sign}", signs[sign]["trace"], dvts[sign], vdd, flop)
            for sign in zq.ROW_SIGNS}


def report_replays(signs, dvts, jobs, taps, vdd):
    total = 0
    for sign, job in jobs.items():
        decisions, nodes, retries = job.result()
        trace = signs[sign]["trace"]
        count, first = zq.compare(trace, decisions)
        total += count
        for line in zq.mismatches(trace, decisions, nodes, taps, vdd):
            print(f"zq replay {sign}, {line}")
        print(f"zq_replay_vref_settle_mv_{sign} = {max(map(abs, zq.settling(trace, nodes, taps, vdd))):.3f}")
        print(f"zq_replay_dvt_{sign} = {dvts[sign]:.6g}")
        print(f"zq_replay_clocks_{sign} = {len(trace)}")
        print(f"zq_replay_undecided_{sign} = {sum(decision is None for decision in decisions)}")
        print(f"zq_replay_retries_{sign} = {retries}")
        print(f"zq_sequence_mismatches_{sign} = {count}")
        print(f"zq_sequence_first_mismatch_{sign} = {first}")
    print(f"zq_sequence_mismatches = {total}")


# FAST UPDATE ON THE MODEL

def grid_name(offset_mv):
    return f"{'m' if offset_mv < 0 else 'p'}{abs(offset_mv):g}".replace(".", "_")


def update_at(binary, path, folder, offset_mv, name):
    failed = []
    settled = zq.sequence(binary, path, folder, UPDATE_SUPPLIES[1], offset_mv, f"zq_settled_{name}")
    if settled["zq_error"]:
        failed.append(f"{name}: the search at {UPDATE_SUPPLIES[1]} V ended with zq_error")
    figures, failures = zq.update(binary, path, folder, offset_mv, settled, f"zq_update_{name}", UPDATE_SUPPLIES)
    return settled, figures, failed + [f"{name}: {text}" for text in failures]


def updates(binary, path, folder, offsets, pool):
    jobs = {sign: pool.submit(update_at, binary, path, folder, offset_mv, sign) for sign, offset_mv in offsets.items()}
    grid = {offset_mv: pool.submit(update_at, binary, path, folder, offset_mv, f"grid_{grid_name(offset_mv)}")
            for offset_mv in UPDATE_GRID_MV}
    worst, worst_offset, one_step, failed = 0.0, None, 0.0, []
    for sign, job in jobs.items():
        settled, figures, failures = job.result()
        failed += failures
        print(f"zq_update_settled_pu_code_{sign} = {settled['pu_code']}")
        print(f"zq_update_settled_pd_code_{sign} = {settled['pd_code']}")
        for phase, clocks in enumerate(figures["phases"]):
            print(f"zq_update_clocks_phase{phase}_{sign} = {clocks:.0f}")
        print(f"zq_update_clocks_{sign} = {figures['worst']:.0f}")
        print(f"zq_one_step_clocks_{sign} = {figures['one_step']:.0f}")
        one_step = max(one_step, figures["one_step"])
        if worst_offset is None or figures["worst"] > worst:
            worst, worst_offset = figures["worst"], offsets[sign]
    for offset_mv, job in grid.items():
        settled, figures, failures = job.result()
        failed += failures
        name = grid_name(offset_mv)
        print(f"zq_update_settled_pu_code_{name} = {settled['pu_code']}")
        print(f"zq_update_settled_pd_code_{name} = {settled['pd_code']}")
        print(f"zq_update_clocks_{name} = {figures['worst']:.0f}")
        if figures["worst"] > worst:
            worst, worst_offset = figures["worst"], offset_mv
    for text in failed:
        print(f"model check failed: {text}")
    print(f"zq_update_worst_offset_mv = {worst_offset:.3f}")
    print(f"zq_update_clocks = {worst:.0f}")
    print(f"zq_one_step_clocks = {one_step:.0f}")
    print(f"zq_update_failures = {len(failed)}")


def run(folder, vdd):
    check_transistors(folder, CELLS, DECKS)
    flop = flop_timing()
    path, dvts, taps, offsets = characterise(folder, vdd, flop)
    print(f"zq_characterisation_cpu_s = {cpu_seconds():.1f}")
    binary = logic_model.compile_model(folder / "model")
    signs = searches(binary, path, folder, vdd, offsets)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = replays(folder, vdd, signs, dvts, flop, pool)
        driven = pool.submit(zq.drivers, folder, {sign: signs[sign] for sign in zq.ROW_SIGNS}, 1)
        impedance(driven.result())
        updates(binary, path, folder, offsets, pool)
        report_replays(signs, dvts, jobs, taps, vdd)
