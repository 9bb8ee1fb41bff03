"""Trim codes for the transistor benches, and the strobe delay by code through the channel that
the read model takes.

A bench's driver codes are those that tolzq_logic's full ZQ search finds on the real-number model
with the ZQ figures that the bench measures itself at its corner. Delays are in ps as the decks
print them, times in s, impedances in ohm, offsets in mV.
"""
import math
import os
import re

import bench_blocks
import bench_zq
import logic_model
import model_parameters
import zq
from ngspice_run import ngspice, printed
from run_folder import ROOT, BenchError, supply

UNIT_LEG_OHM = 240.0
CODES = 128
SPREAD_STEP = 8  # codes a coarse cell of rx_delay_line
DELAY_LINE_PINS = "Xdelay dqs_int c0 c1 c2 c3 c4 c5 c6 rate_half"
SWEEP_START = 0.5e-9  # benches/delay_sweep.sp: first slot, and the slot at full rate
SWEEP_SLOT = 1.2e-9
SWEEP_PARAMETERS = ".param sweep_start=0.5n\n.param ui={125p*(1+rate_half)}\n.param slot={1.2n*(1+rate_half)}"


def zq_characterisation(folder, parameters):
    """The figures that the logic's ZQ search reads from the model, measured at the corner: the unit
    leg at every code and the three supplies (benches/leg_dc.sp), the replica's series resistance
    (benches/replica_dc.sp), rref from the header, the bridge taps (benches/bridge_taps.sp) and their
    settling at the logic's timing (benches/bridge_settle.sp), the comparator's residual offset from
    a run at dvt = 0 and its flips on zq and vmid with no mismatch (benches/comparator_flip.sp)."""
    model_parameters.leg_conductance(folder, parameters)
    model_parameters.replica_series(folder, parameters)
    model_parameters.reference(folder, parameters)
    model_parameters.bridge(folder, parameters)
    model_parameters.bridge_settling(folder, supply(), bench_zq.flop_timing(), parameters)
    model_parameters.comparator_residual_at_zero(folder, parameters)
    bench_blocks.comparator_zero(folder, parameters)


def logic_trims(folder, vdd, offset_mv=0.0):
    """Pull-up and pull-down codes of the logic's full ZQ search on the model at the corner, with
    the comparator offset given; returns (pu, pd, parameters), the last the model's ZQ figures.
    A search that ends in zq_error fails, because the codes would be the reset ones."""
    parameters = model_parameters.Parameters()
    zq_characterisation(folder, parameters)
    path = folder / "zq_model_parameters.txt"
    parameters.write(path, os.environ.get("SIGNOFF_CORNER", "unknown"), "the ZQ figures of this bench")
    binary = logic_model.compile_model(folder / "logic")
    codes = zq.logic_search(binary, path, folder, vdd, offset_mv, "zq_logic")
    print(f"trim_offset_mv = {offset_mv:g}")
    print(f"trim_pu_code = {codes['pu_code']}")
    print(f"trim_pd_code = {codes['pd_code']}")
    if codes["zq_error"]:
        raise BenchError("the logic's ZQ search on the model ended with zq_error")
    return codes["pu_code"], codes["pd_code"], parameters


def pick_trims(folder):
    """Pull-up and pull-down codes whose unit leg is nearest 240 ohm at VDDQ/2 (benches/leg_dc.sp).
    The blocks bench's driver transition runs at these codes."""
    text = ngspice(folder, "root/benches/leg_dc.sp", "leg_dc.log")
    codes = {}
    for side in ("pu", "pd"):
        ohms = {code: printed(text, f"{side}_ohm_{code}") for code in range(16)}
        codes[side] = min(ohms, key=lambda code: abs(ohms[code] - UNIT_LEG_OHM))
        print(f"trim_{side}_code = {codes[side]}")
        print(f"{side}_unit_leg_ohm = {ohms[codes[side]]:.2f}")
    return codes["pu"], codes["pd"]


def slot_delays(text, first, last, rate_half=0):
    """{code: (rise, fall)} of the slots of a delay_sweep.sp log that ran to their end.

    A run that ngspice stopped with 'timestep too small' keeps printing the last good value for
    the slots after the stop, so only slots that end before the stop are taken.
    """
    stop = re.search(r"(?i)timestep too small; time = ([-+0-9.eE]+)", text)
    end = float(stop.group(1)) if stop else math.inf
    slot = SWEEP_SLOT * (1 + rate_half)
    found = {}
    for code in range(first, last + 1):
        if SWEEP_START + (code - first + 1) * slot > end:
            break
        found[code] = (printed(text, f"rise_delay_ps_{code}"), printed(text, f"fall_delay_ps_{code}"))
    return found


def sweep_resumed(folder, deck_text, name, first, last, rate_half=0, attempts=4):
    """{slot: (rise, fall)} of slots first to last of a strobe deck, run again from the first slot
    that a 'timestep too small' stop left without both delays."""
    if not deck_text.rstrip().endswith(".end"):
        raise BenchError(f"{name}: the deck does not end with .end")
    if SWEEP_PARAMETERS not in deck_text:
        raise BenchError(f"{name}: the deck's slot timing is not {SWEEP_PARAMETERS!r}")
    found = {}
    for attempt in range(attempts):
        start = first + len(found)
        deck = f"{name}_{attempt}.sp"
        values = f".param first_code={start} last_code={last} rate_half={rate_half}"
        (folder / deck).write_text(deck_text.rstrip()[:-len(".end")] + values + "\n.end\n")
        log = f"{name}_{attempt}.log"
        try:
            text = ngspice(folder, deck, log)
        except BenchError:
            text = (folder / log).read_text(errors="replace")
            if not re.search(r"(?i)timestep too small", text):
                raise
        done = slot_delays(text, start, last, rate_half)
        found.update(done)
        if len(found) == last - first + 1:
            return found
        if not done:
            raise BenchError(f"{name}: ngspice stopped in slot {start} before any slot ended; see {folder / log}")
        print(f"{name}: ngspice stopped in slot {first + len(found)}; resumed from it")
    raise BenchError(f"{name}: {attempts} runs left slots {first + len(found)} to {last} without delays")


def strobe_spread(folder, rate_half=0):
    """Rising and falling strobe delays (ps) through the channel at every SPREAD_STEP-th code and at
    code 127, {code: (rise, fall)}.

    One run of benches/delay_sweep.sp sweeps the taps: the slot count drives the delay line's tap
    bits c3 to c6, with the fine bits c2 to c0 held low, so slot n is code 8 n. Code 127 has a run
    of its own.
    """
    deck = (ROOT / "benches" / "delay_sweep.sp").read_text()
    if deck.count(DELAY_LINE_PINS) != 1:
        raise BenchError(f"benches/delay_sweep.sp no longer connects the delay line as {DELAY_LINE_PINS!r}")
    taps = deck.replace(DELAY_LINE_PINS, "Xdelay dqs_int off off off c0 c1 c2 c3 rate_half")
    rate = "half" if rate_half else "full"
    slots = sweep_resumed(folder, taps, f"delay_spread_{rate}", 0, CODES // SPREAD_STEP - 1, rate_half)
    delays = {SPREAD_STEP * slot: pair for slot, pair in slots.items()}
    delays.update(sweep_resumed(folder, deck, f"delay_last_{rate}", CODES - 1, CODES - 1, rate_half))
    print(f"read_strobe_delay_code0_ps = {delays[0][0]:.2f}")
    print(f"read_strobe_delay_code127_ps = {delays[CODES - 1][0]:.2f}")
    return delays
