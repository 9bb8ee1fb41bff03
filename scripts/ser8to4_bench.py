import argparse
import json
import os
import sys

import numpy as np

import prbs

WORD_PERIOD = 1000.0       # ps
SER_PERIOD = 500.0
CLOCK_START = 200.0        # first rising edge of both clock sources
EDGE = 15.0                # source edge time
RESET_WORDS = 3            # clk_word cycles with rst_n low
RELEASE_DELAY = 50.0       # rst_n rise after its clk_word edge
TAIL_WORDS = 2
STEP_CAP = 3.0             # ps, the largest step ngspice takes

# Each bit changes at the edge of the word window that its own clk_ser edge tests. The bits read
# on the mid-word rise arrive at the window start, and those read on the following fall leave at
# its end.
RISE_BITS = (0, 1, 4, 5)
VALID_FROM = 400.0         # after the clk_word edge that launches the word
VALID_UNTIL = 800.0
PRBS_WORDS = 12
LEAD_WORDS = [0x00, 0x01, 0x00]
TRAIL_WORDS = [0x00]

STIMULUS_FILE = "ser8to4_stimulus.spice"
WORDS_FILE = "ser8to4_words.json"
WAVE_FILE = "ser8to4_wave.txt"
OUTPUTS = ["d", "d_tap"]
WAVE_COLUMNS = (["v(clk_word)", "v(clk_ser)", "v(word0)", "v(word2)"]
                + [f"v({name}{bit})" for name in OUTPUTS for bit in range(4)] + ["v(vdd)"])

# Mux latch closing times after the clk_ser edge that launches the bit: bit k leaves in
# window k+2, whose latch is transparent on phi_k and closes at phi_k's fall.
CLOSE_AFTER_LAUNCH = {0: 250.0, 1: 375.0, 2: 250.0, 3: 375.0}


class BenchError(Exception):
    pass


# STIMULUS
def bench_words():
    bits = prbs.prbs7(8 * PRBS_WORDS, prbs.VICTIM_SEED)
    return LEAD_WORDS + prbs.words(bits) + TRAIL_WORDS


def pwl_points(levels, times):
    """Inverted PWL for a kit-inverter input: level 1 on the pin is 0 at the source."""
    points = [(0.0, 1 - levels[0])]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points.append((time, 1 - before))
            points.append((time + EDGE, 1 - after))
    return " ".join(f"{t:.1f}p {{vdd*{v}}}" for t, v in points)


def write_stimulus(folder, words=None, step_cap=STEP_CAP, deemph=1):
    words = bench_words() if words is None else words
    first_launch = RESET_WORDS
    stop = CLOCK_START + (first_launch + len(words) + TAIL_WORDS) * WORD_PERIOD
    release = CLOCK_START + RESET_WORDS * WORD_PERIOD + RELEASE_DELAY
    launches = [CLOCK_START + (first_launch + n) * WORD_PERIOD for n in range(len(words))]

    lines = [
        f".param word_period={WORD_PERIOD:.0f}p ser_period={SER_PERIOD:.0f}p",
        f".param clock_start={CLOCK_START:.0f}p source_edge={EDGE:.0f}p stop_time={stop:.0f}p",
        f".param step_cap={step_cap:g}p",
        f"vreset reset_source 0 pwl(0 {{vdd}} {release:.1f}p {{vdd}} {release + EDGE:.1f}p 0)",
        f"vdeemph deemph_source 0 {{vdd*{1 - deemph}}}",
    ]
    for bit in range(8):
        levels = [0] + [(word >> bit) & 1 for word in words]
        if bit in RISE_BITS:
            changes = [launch + VALID_FROM for launch in launches]
        else:
            changes = [launch - WORD_PERIOD + VALID_UNTIL for launch in launches]
        lines.append(f"vword{bit} word{bit}_source 0 pwl({pwl_points(levels, changes)})")
    with open(os.path.join(folder, STIMULUS_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    record = {"words": words, "first_launch": first_launch, "stop_ps": stop, "deemph": deemph}
    with open(os.path.join(folder, WORDS_FILE), "w") as handle:
        json.dump(record, handle)
    return record


# WAVEFORM
def read_wave(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} not found")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path} is garbled: {error}")
    missing = [name for name in WAVE_COLUMNS if name not in header]
    if header[:1] != ["time"] or missing:
        raise BenchError(f"{path} lacks columns {missing or ['time']}")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise BenchError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns")
    wave = {name: data[:, header.index(name)] for name in header}
    wave["time"] = wave["time"] * 1e12
    return wave


def crossings(time, value, threshold, direction):
    """Times at which value crosses threshold, rising (+1), falling (-1) or both (0)."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold[index] - v0) * (t1 - t0) / (v1 - v0)


# CHECK
def expected_bits(record):
    """Expected d and d_tap bits in pin order; None marks the tap bit ahead of the first word."""
    bits = [(word >> bit) & 1 for word in record["words"] for bit in range(8)]
    if not record.get("deemph", 0):
        return {"d": bits, "d_tap": list(bits)}
    return {"d": bits, "d_tap": [None] + [1 - bit for bit in bits[:-1]]}


def check(wave, record):
    time = wave["time"]
    if time[-1] < record["stop_ps"] - 1.0:
        raise BenchError(f"waveform ends at {time[-1]:.0f} ps, before {record['stop_ps']:.0f} ps")
    half = 0.5 * wave["v(vdd)"]

    # Clock crossings are counted only once the supply is up, because a clock that rises with the
    # ramping supply crosses its half.
    supply_up = time[np.argmax(wave["v(vdd)"] > 0.9 * wave["v(vdd)"][-1])]
    word_edges = crossings(time, wave["v(clk_word)"], half, +1)
    word_edges = word_edges[word_edges > supply_up]
    ser_rise = crossings(time, wave["v(clk_ser)"], half, +1)
    ser_rise = ser_rise[ser_rise > supply_up]
    ser_fall = crossings(time, wave["v(clk_ser)"], half, -1)
    ser_fall = ser_fall[ser_fall > supply_up]
    words = record["words"]
    first = record["first_launch"]
    if len(word_edges) < first + len(words) + 1:
        raise BenchError(f"only {len(word_edges)} clk_word edges in the waveform")

    expected = expected_bits(record)
    toggles = {(name, bit): crossings(time, wave[f"v({name}{bit})"], half, 0)
               for name in OUTPUTS for bit in range(4)}
    arrivals = crossings(time, wave["v(word0)"], half, 0)
    departures = crossings(time, wave["v(word2)"], half, 0)
    results = {name: {"errors": 0, "checked": 0, "setup": [], "hold": [], "clk_to_d": []} for name in OUTPUTS}
    results.update({"latency": [], "word_setup": [], "word_hold": [], "skew": []})
    for number, word in enumerate(words):
        launch_edge = word_edges[first + number]
        rises = ser_rise[ser_rise > launch_edge + 0.25 * SER_PERIOD]
        if len(rises) < 2:
            raise BenchError(f"no clk_ser edges after word {number}")

        # WORD WINDOW AT THE PINS
        read_fall = ser_fall[ser_fall > rises[0]][0]
        arrived = arrivals[(arrivals > launch_edge) & (arrivals <= rises[0])]
        if len(arrived):
            results["word_setup"].append(rises[0] - arrived[-1])
        left = departures[(departures > read_fall) & (departures < read_fall + 0.5 * SER_PERIOD)]
        if len(left):
            results["word_hold"].append(left[0] - read_fall)

        # NIBBLES INTO THE MUX LATCHES
        for nibble in range(2):
            rise = rises[nibble]
            fall = ser_fall[ser_fall > rise][0]
            for bit in range(4):
                launch = rise if bit < 2 else fall
                close = launch + CLOSE_AFTER_LAUNCH[bit]
                launched = {}
                for name in OUTPUTS:
                    want = expected[name][8 * number + 4 * nibble + bit]
                    if want is None:
                        continue
                    result = results[name]
                    got = int(np.interp(close, time, wave[f"v({name}{bit})"]) > np.interp(close, time, half))
                    result["checked"] += 1
                    if got != want:
                        result["errors"] += 1
                    edges = toggles[name, bit]
                    before = edges[(edges > launch - 0.25 * SER_PERIOD) & (edges <= close)]
                    after = edges[(edges > close) & (edges < launch + SER_PERIOD + 0.25 * SER_PERIOD)]
                    if len(before):
                        result["setup"].append(close - before[-1])
                        result["clk_to_d"].append(before[-1] - launch)
                        launched[name] = (before[-1], got)
                        if name == "d" and nibble == 0 and bit < 2:
                            results["latency"].append(before[-1] - launch_edge)
                    if len(after):
                        result["hold"].append(after[0] - close)

                # d and d_tap are compared only where both switch the same way on the same edge.
                if len(launched) == 2 and launched["d"][1] == launched["d_tap"][1]:
                    results["skew"].append(abs(launched["d_tap"][0] - launched["d"][0]))
    return results


def figures(results):
    out = {}
    for name, prefix, delay in (("d", "", "clk_to_d"), ("d_tap", "tap_", "clk_to_tap")):
        result = results[name]
        if result["checked"] == 0 or not result["setup"] or not result["hold"]:
            raise BenchError(f"no bit or no transition of {name} was checked")
        out.update({
            f"{prefix}bits_checked": result["checked"],
            f"{prefix}bit_errors": result["errors"],
            f"{prefix}setup_min_ps": min(result["setup"]),
            f"{prefix}hold_min_ps": min(result["hold"]),
            f"{delay}_max_ps": max(result["clk_to_d"]),
            f"{delay}_min_ps": min(result["clk_to_d"]),
        })
    if results["skew"]:
        out["tap_skew_max_ps"] = max(results["skew"])
    if results["latency"]:
        out["latency_max_ps"] = max(results["latency"])
    if results["word_setup"]:
        out["word_setup_min_ps"] = min(results["word_setup"])
    if results["word_hold"]:
        out["word_hold_min_ps"] = min(results["word_hold"])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stimulus and check of the ser8to4 transistor bench.")
    parser.add_argument("action", choices=["stimulus", "check"])
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--step-cap", type=float, default=STEP_CAP, help="largest time step in ps")
    parser.add_argument("--deemph", type=int, choices=[0, 1], default=1, help="level of deemph")
    args = parser.parse_args(argv)
    try:
        if args.action == "stimulus":
            if not 0 < args.step_cap <= 10:
                raise BenchError(f"step cap {args.step_cap} ps is outside 0 to 10 ps")
            write_stimulus(args.folder, step_cap=args.step_cap, deemph=args.deemph)
            return 0
        words_path = os.path.join(args.folder, WORDS_FILE)
        if not os.path.isfile(words_path):
            raise BenchError(f"{words_path} not found")
        with open(words_path) as handle:
            record = json.load(handle)
        result = figures(check(read_wave(os.path.join(args.folder, WAVE_FILE)), record))
    except (BenchError, json.JSONDecodeError, KeyError) as error:
        print(f"ser8to4_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if result["bit_errors"] or result["tap_bit_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
