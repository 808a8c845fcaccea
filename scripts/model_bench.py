#!/usr/bin/env python3
# Model bench

import argparse
import collections
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_bench  # noqa: E402
import loop_post  # noqa: E402
import overload_post  # noqa: E402
import spectrum  # noqa: E402
import spice_deck  # noqa: E402

MODEL = "build/model/modulator"
SAMPLE_RATE = spectrum.SAMPLE_RATE
BAND = spectrum.BAND
COUNT = 65536
WARMUP = 1024
AMPLITUDE = 10 ** (-2 / 20)
BOLTZMANN = 1.380649e-23
KTC_TOLERANCE = 0.05

# Named seeds
NOISE_SEED = 2612
STEP_NOISE_SEED = 2613
MISMATCH_SEEDS = {f"mismatch{k:02d}": 7000 + k for k in range(1, 21)}
MISMATCH_SIGMA = 0.01 / 3
FLASH_OFFSET_SEED = 3501
STABLE_NOISE_SEED = 2614
OVERLOAD_NOISE_SEED = 2615

# Gain against output swing
# Each integrator's pole error is tabled at POINTS outputs between its OTA's
# clip levels, as the model's integrator module expects. An integrator stays
# inside its OTA's range while the gain there is within RANGE_DB of mid-range.
POINTS = 257
RANGE_DB = 20.0
SATURATED_DB = 40.0
GAIN_AT_V = 0.9
SWING_TABLES = {ota: (f"{ota}_swing_low.txt", f"{ota}_swing_high.txt") for ota in ("ota1", "ota2")}
SWING_COLUMNS = ("vod", "vid", "gain_db")
SWING_START_V = 0.02

# Largest stable sine, raised from -2 dBFS in 0.1 dB steps
STABLE_START_DBFS = -2.0
STABLE_STEP_DB = 0.1
STABLE_STEPS = 40

# Overload record after the input returns
OVERLOAD_TAIL = 1024

# Decimator settings of a record: R = 2^(7 + ratio), and the cycle at which
# a calibration is requested, or -1
Decimator = collections.namedtuple("Decimator", "ratio chop calibrate")
NORMAL = Decimator(0, False, -1)
WORD_FULL_SCALE = 2 ** 23
WORD_UV = 1e6 / WORD_FULL_SCALE
WORD_RATIOS = range(6)

# Words at DC, noise off, at R = 1024
# A record holds DC_WORDS chopped words, the first at word 9 after the
# restart at the first edge, and two words of margin. The calibration is
# requested at CALIBRATE_CYCLE and takes 22 words before the first word.
DC_RATIO = 3
DC_LEVEL = 0.5
DC_WORDS = 4
MODEL_OFFSET = 5e-3
CALIBRATE_CYCLE = 16
CALIBRATION_WORDS = 22

# Noise of the words, input at zero
NOISE_WORDS = 64
NOISE_CHOPPED_WORDS = 24
WORDS_NOISE_SEED = 2616

# Ideal integrators: no clip, and the architecture's OTA range of +-0.9 V
IDEAL_CLIP = 100.0
IDEAL_RANGE = (-0.9, 0.9)

# Summing-node capacitance besides the switched capacitors, a side
# It only scales the tiny pole error, so estimates serve: OTA1's input pair
# is about 2 pF of gate, OTA2's about a quarter of that.
INPUT_CAP = {"stab1": 2e-12, "stab2": 0.5e-12}

# Decks run at the corner, each through the kit header and the cells
# The stability and settling decks keep the configuration's solver, KLU, as on
# their own rows. The others take the sparse solver, because KLU breaks .noise
# and slows the flash and the capacitor decks.
DECKS = {
    "stab1": "bench/stab1.sp",
    "stab2": "bench/stab2.sp",
    "settle": "bench/settle.sp",
    "flash": "bench/flash_thresholds.sp",
    "caps": "bench/dac_caps.sp",
    "noise": "bench/ota_noise.sp",
    "ktc": "bench/ktc_noise.sp",
    "swing": "bench/ota_swing.sp",
}
KLU_DECKS = ("stab1", "stab2", "settle")

# Parameters that the model's copies set apart from their benches
# The model reads only the settling error and the P2 width from settle, which
# 8 warm periods give within 1 ppm and 0.01 ns of the bench's 20 at tt and
# ss_cold, in half the time. The kick depth, which needs 20, is the bench's.
DECK_PARAMS = {"settle": {"warm": "8"}}

# Decks run longest first, three at a time on an idle machine
# The fault reruns this bench alone after every row, when the cores are idle.
# Among the rows the cores are busy, and parallel decks would only crowd them.
DECK_WORKERS = 3
DECK_ORDER = ("settle", "flash", "stab2", "stab1", "noise", "caps", "swing", "ktc")
PARENTS = ("spice/integrator1.sp", "spice/integrator2.sp")
MIM = "sky130_fd_pr__cap_mim_m3_1"
NOMINAL_THRESHOLDS = [(2 * k - 7) * 0.0625 for k in range(8)]


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def progress(message):
    print(f"model_bench: [cpu {cpu_seconds():6.1f} s] {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def set_params(text, params):
    # Give each named .param of the deck a new value, once
    for name, value in params.items():
        pattern = rf"^(\.param\b.*\s{name}=)(\S+)"
        text, count = re.subn(pattern, lambda match: match[1] + value, text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"the deck sets {name} {count} times, not once")
    return text


def compose(deck, header, netlist, target, sparse=True, params=None):
    with open(deck) as handle:
        text = handle.read()
    text = set_params(text, params or {})
    try:
        text = spice_deck.compose(text, header, netlist, sparse)
    except spice_deck.ComposeError as error:
        raise BenchError(f"{deck} {error}") from None
    with open(target, "w") as handle:
        handle.write(text)


def parent_caps_deck(target):
    # Measure every MIM capacitor of the integrators as it is written there
    lines = ["integrator capacitors"]
    names = []
    for path in PARENTS:
        block = os.path.splitext(os.path.basename(path))[0]
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) > 3 and fields[3] == MIM and fields[0].upper().startswith("X"):
                    name = f"{block}_{fields[0].lower()}"
                    lines.append(f"V{name} d_{name} 0 dc 0 ac 1")
                    lines.append(f"X{name} d_{name} 0 {MIM} {' '.join(fields[4:])}")
                    names.append(name)
    if not names:
        raise BenchError("no MIM capacitors found in the integrators")
    lines += [".control", "ac lin 1 100k 100k"]
    for name in names:
        lines.append(f"let c = 1e15*mag(i(V{name}))/(2*pi*100k)")
        lines.append(f'echo "{name}_ff = $&c"')
    lines += [".endc", ".end"]
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(name, deck, folder, header, netlist):
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    compose(deck, header, netlist, path, sparse=name not in KLU_DECKS, params=DECK_PARAMS.get(name))
    progress(f"running {name}")
    try:
        text = spice_deck.run(path, folder, log)
    except spice_deck.RunError as error:
        raise BenchError(f"{name}: {error}") from None

    # Collect every printed figure, in order
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line.strip(), re.I)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1).lower(), []).append(value)
    return figures


def first(figures, deck, name):
    values = figures[deck].get(name)
    if not values or not math.isfinite(values[0]):
        raise BenchError(f"{deck} printed no {name}")
    return values[0]


def integrator(loop_gain_db, sampling, dac, feedback, input_cap):
    # Finite gain: p = 1 - (Cs + Cd)/((T0 + 1) Ctot), c = (Cs/Cf) T0/(T0 + 1)
    loop_gain = 10 ** (loop_gain_db / 20)
    total = feedback + sampling + dac + input_cap
    pole = 1 - (sampling + dac) / ((loop_gain + 1) * total)
    coefficient = sampling / feedback * loop_gain / (loop_gain + 1)
    return pole, coefficient


def check_thresholds(thresholds):
    # Refuse a flash that is out of order or a step off, which a misread ramp gives
    errors = [abs(t - n) for t, n in zip(thresholds, NOMINAL_THRESHOLDS)]
    if len(thresholds) != 8 or max(errors) > 0.125 or np.any(np.diff(thresholds) <= 0):
        raise BenchError(f"the flash thresholds are not a quantizer: {thresholds}")


def read_swing_half(path):
    # Differential output, input and small-signal gain along one sweep from zero
    if not os.path.isfile(path):
        raise BenchError(f"no swing table {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    names = [loop_post.column_name(name) for name in lines[0]]
    missing = [name for name in SWING_COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path} lacks columns {' '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot parse '{' '.join(fields)}'") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if len(data) < 20 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds {len(data)} rows or values that are not finite")
    return {name: data[:, names.index(name)] for name in SWING_COLUMNS}


def read_swing_table(low_path, high_path):
    # Join the ramps to each end at their common start, in rising output
    # Rows within SWING_START_V of zero are dropped, because the slope there
    # still holds the ramp's start.
    low, high = read_swing_half(low_path), read_swing_half(high_path)
    if abs(low["vod"][0] - high["vod"][0]) > 1e-6:
        raise BenchError(f"{low_path} and {high_path} do not start at the same point")
    table = {name: np.concatenate([low[name][::-1], high[name][1:]]) for name in SWING_COLUMNS}
    keep = np.abs(table["vod"]) >= SWING_START_V
    table = {name: values[keep] for name, values in table.items()}
    if np.any(np.diff(table["vod"]) <= 0):
        raise BenchError(f"{low_path} and {high_path}: the output does not rise along the sweep")
    return table


def swing_terms(table, loop_gain_db, points=POINTS, drop_db=RANGE_DB):
    # Clip levels, the range within drop_db of mid-range gain, and the pole error growth
    output, gain_db = table["vod"], table["gain_db"]
    clip_low, clip_high = float(output[0]), float(output[-1])
    if not clip_low < 0 < clip_high:
        raise BenchError(f"the sweep from {clip_low:.3f} to {clip_high:.3f} V does not cross zero")
    mid_db = float(np.interp(0.0, output, gain_db))
    if max(gain_db[0], gain_db[-1]) > mid_db - SATURATED_DB:
        raise BenchError(f"the sweep ends {mid_db - max(gain_db[0], gain_db[-1]):.1f} dB below "
                         f"mid-range gain, so the OTA is not saturated there")

    # Walk out from mid-range to the first point below the range
    threshold = mid_db - drop_db
    middle = int(np.searchsorted(output, 0.0))
    edges = []
    for indices in (range(middle, -1, -1), range(middle - 1, len(output))):
        inside = None
        for index in indices:
            if gain_db[index] < threshold:
                if inside is None:
                    raise BenchError("the gain next to mid-range is already outside the range")
                fraction = (gain_db[inside] - threshold) / (gain_db[inside] - gain_db[index])
                edges.append(float(output[inside] + fraction * (output[index] - output[inside])))
                break
            inside = index
        else:
            raise BenchError("the gain never falls by the range limit")

    # Pole error against mid-range: (T0 + 1)/(T0 g + 1) with g the relative gain
    loop_gain = 10 ** (loop_gain_db / 20)
    grid = np.linspace(clip_low, clip_high, points)
    relative = 10 ** ((np.interp(grid, output, gain_db) - mid_db) / 20)
    growth = (loop_gain + 1) / (loop_gain * relative + 1)
    return {
        "clip_low": clip_low, "clip_high": clip_high,
        "range_low": edges[0], "range_high": edges[1],
        "gain_mid_db": mid_db,
        "gain_low_db": float(np.interp(-GAIN_AT_V, output, gain_db)),
        "gain_high_db": float(np.interp(GAIN_AT_V, output, gain_db)),
        "growth": [float(value) for value in growth],
    }


def deck_workers(load=None, cores=None):
    load = os.getloadavg()[0] if load is None else load
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    return DECK_WORKERS if load + DECK_WORKERS <= cores else 1


def run_decks(decks, folder, header, netlist):
    workers = deck_workers()
    progress(f"running the decks {workers} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(run_deck, name, decks[name], folder, header, netlist)
                for name in sorted(decks, key=lambda name: (DECK_ORDER + (name,)).index(name))}
        return {name: run.result() for name, run in runs.items()}


def characterise(folder, header, netlist):
    parents = os.path.join(folder, "parents_source.sp")
    parent_caps_deck(parents)
    figures = run_decks(dict(DECKS, parents=parents), folder, header, netlist)
    femto = 1e-15

    # Capacitors
    cs1 = 8 * femto * (first(figures, "caps", "csp_ff") + first(figures, "caps", "csn_ff")) / 2
    units1 = [femto * (first(figures, "caps", f"cp{k}_ff") + first(figures, "caps", f"cn{k}_ff"))
              for k in range(1, 9)]
    cf1 = femto * (first(figures, "parents", "integrator1_xcfp_ff")
                   + first(figures, "parents", "integrator1_xcfn_ff")) / 2
    cs2 = femto * (first(figures, "parents", "integrator2_xcsp_ff")
                   + first(figures, "parents", "integrator2_xcsn_ff")) / 2
    cf2 = femto * (first(figures, "parents", "integrator2_xcfp_ff")
                   + first(figures, "parents", "integrator2_xcfn_ff")) / 2
    units2 = [femto * (first(figures, "parents", f"integrator2_xdp{k}_ff")
                       + first(figures, "parents", f"integrator2_xdn{k}_ff")) for k in range(1, 9)]

    # Integrators
    pole1, coefficient1 = integrator(first(figures, "stab1", "t0_dm_db"), cs1, sum(units1) / 2,
                                     cf1, INPUT_CAP["stab1"])
    pole2, coefficient2 = integrator(first(figures, "stab2", "t0_dm_db"), cs2, sum(units2) / 2,
                                     cf2, INPUT_CAP["stab2"])
    settling1 = 1e-6 * first(figures, "settle", "settle_error_ppm")
    phase = 1e-9 * first(figures, "settle", "p2_width_ns")
    crossover2 = 1e6 * first(figures, "stab2", "ugf_dm_mhz")
    settling2 = math.exp(-2 * math.pi * crossover2 * phase)

    # Gain against output swing, checked against the deck's own reading
    swings = {}
    for name, stab in (("ota1", "stab1"), ("ota2", "stab2")):
        table = read_swing_table(*[os.path.join(folder, path) for path in SWING_TABLES[name]])
        swings[name] = swing_terms(table, first(figures, stab, "t0_dm_db"))
        printed = first(figures, "swing", f"{name}_gain_mid_db")
        if abs(printed - swings[name]["gain_mid_db"]) > 0.1:
            raise BenchError(f"the {name} table gives {swings[name]['gain_mid_db']:.2f} dB at "
                             f"mid-range, the deck printed {printed:.2f} dB")

    # Thresholds
    thresholds = [1e-3 * first(figures, "flash", f"th{k}_mv") for k in range(1, 9)]
    if first(figures, "flash", "missing_samples") != 0:
        raise BenchError("the flash ramp missed a decision")
    check_thresholds(thresholds)

    # Known answer of the noise analysis
    kelvin = first(figures, "ktc", "kelvin")
    ktc = first(figures, "ktc", "ktc_v2")
    expected = 2 * BOLTZMANN * kelvin / cs1
    ktc_error = ktc / expected - 1
    progress(f"kT/C check: {ktc:.4g} V^2 against 2kT/Cs1 = {expected:.4g} V^2 ({100 * ktc_error:+.2f}%)")
    if abs(ktc_error) > KTC_TOLERANCE:
        raise BenchError(f"the noise analysis misses 2kT/Cs1 by {100 * ktc_error:+.1f}%")

    # OTA1 density, with the sampled wideband part folded flat below fs/2
    table = np.loadtxt(os.path.join(folder, "ota1_density.txt"), ndmin=2)
    if table.shape[1] < 2 or len(table) < 10:
        raise BenchError("ota1_density.txt is not a density table")
    frequency, density = table[:, 0], table[:, 1] ** 2
    inside = frequency <= SAMPLE_RATE / 2
    baseband = np.trapezoid(density[inside], frequency[inside])
    folded = max(0.0, first(figures, "noise", "sampled_in_v2") - baseband)
    ota1_psd = 4 * (density + folded / (SAMPLE_RATE / 2))

    parameters = {
        "pole1": pole1, "coefficient1": coefficient1, "settling1": settling1,
        "pole2": pole2, "coefficient2": coefficient2, "settling2": settling2,
        "clip1": (swings["ota1"]["clip_low"], swings["ota1"]["clip_high"]),
        "clip2": (swings["ota2"]["clip_low"], swings["ota2"]["clip_high"]),
        "growth1": swings["ota1"]["growth"], "growth2": swings["ota2"]["growth"],
        "range1": (swings["ota1"]["range_low"], swings["ota1"]["range_high"]),
        "range2": (swings["ota2"]["range_low"], swings["ota2"]["range_high"]),
        "reference": float(environment("SIGNOFF_VREFP")) - float(environment("SIGNOFF_VREFN")),
        "weights1": [unit / cs1 for unit in units1],
        "weights2": [unit / cs2 for unit in units2],
        "thresholds": thresholds,
    }
    noise = {
        "ktc_variance": 4 * ktc,
        "second_variance": 8 * BOLTZMANN * kelvin / cs2,
        "frequency": frequency,
        "ota1_psd": ota1_psd,
    }
    report = {
        "ota1_loop_gain_db": first(figures, "stab1", "t0_dm_db"),
        "ota1_crossover_mhz": first(figures, "stab1", "ugf_dm_mhz"),
        "ota2_loop_gain_db": first(figures, "stab2", "t0_dm_db"),
        "ota2_crossover_mhz": crossover2 * 1e-6,
        "settle_error_ppm": settling1 * 1e6,
        "pole1_error_ppm": (1 - pole1) * 1e6,
        "pole2_error_ppm": (1 - pole2) * 1e6,
        "c1": coefficient1,
        "c2": coefficient2,
        "cs1_pf": cs1 * 1e12,
        "cf1_pf": cf1 * 1e12,
        "dac1_spread_pct": 100 * (max(units1) - min(units1)) / np.mean(units1),
        "threshold_error_max_mv": 1e3 * max(abs(t - n) for t, n in zip(thresholds, NOMINAL_THRESHOLDS)),
        "ktc_error_pct": 100 * ktc_error,
        "ktc_switch_ratio": first(figures, "ktc", "ktc_switches_v2") / ktc,
    }
    for name, terms in swings.items():
        report.update({
            f"{name}_gain_mid_db": terms["gain_mid_db"],
            f"{name}_gain_m900_db": terms["gain_low_db"],
            f"{name}_gain_p900_db": terms["gain_high_db"],
            f"{name}_range_low_v": terms["range_low"],
            f"{name}_range_high_v": terms["range_high"],
            f"{name}_clip_low_v": terms["clip_low"],
            f"{name}_clip_high_v": terms["clip_high"],
        })
    return parameters, noise, report


def ideal_parameters():
    return {
        "pole1": 1.0, "coefficient1": 0.25, "settling1": 0.0,
        "pole2": 1.0, "coefficient2": 2.0, "settling2": 0.0,
        "clip1": (-IDEAL_CLIP, IDEAL_CLIP), "clip2": (-IDEAL_CLIP, IDEAL_CLIP),
        "growth1": [1.0] * POINTS, "growth2": [1.0] * POINTS,
        "range1": IDEAL_RANGE, "range2": IDEAL_RANGE,
        "reference": 1.0,
        "weights1": [0.25] * 8,
        "weights2": [0.125] * 8,
        "thresholds": list(NOMINAL_THRESHOLDS),
    }


def noise_terms(noise, coefficient1):
    # In-band power of each source at the modulator input
    frequency = noise["frequency"]
    inside = (frequency >= SAMPLE_RATE / COUNT) & (frequency <= BAND)
    ktc = noise["ktc_variance"] * BAND / (SAMPLE_RATE / 2)
    ota1 = np.trapezoid(noise["ota1_psd"][inside], frequency[inside])
    grid = np.linspace(0, BAND, 2001)
    shaping = (2 * np.sin(np.pi * grid / SAMPLE_RATE)) ** 2
    rest = noise["second_variance"] / (SAMPLE_RATE / 2) * np.trapezoid(shaping, grid) / coefficient1 ** 2
    return ktc, ota1, rest


def noise_samples(noise, count, seed):
    if noise is None:
        return np.zeros(count), np.zeros(count)
    first_input = spectrum.white_noise(noise["ktc_variance"], count, seed)
    first_input += spectrum.shaped_noise(noise["frequency"], noise["ota1_psd"], count, SAMPLE_RATE, seed + 1)
    second_input = spectrum.white_noise(noise["second_variance"], count, seed + 2)
    return first_input, second_input


def run_model(folder, name, parameters, signal, noise_pair, thermometer, decimator=NORMAL,
              offset1=0.0):
    # The words go to NAME.words, for read_words
    input_path = os.path.join(folder, f"{name}.in")
    codes_path = os.path.join(folder, f"{name}.codes")
    words_path = os.path.join(folder, f"{name}.words")
    np.savetxt(input_path, np.column_stack([signal, noise_pair[0], noise_pair[1]]), fmt="%.9e")
    arguments = [os.path.abspath(MODEL)]
    for key in ("pole1", "coefficient1", "settling1", "pole2", "coefficient2", "settling2", "reference"):
        arguments.append(f"+{key}={parameters[key]:.12e}")
    arguments += [f"+offset1={offset1:.12e}", f"+ratio={decimator.ratio}",
                  f"+chop={int(decimator.chop)}", f"+calibrate={decimator.calibrate}",
                  f"+words={words_path}"]
    for stage in (1, 2):
        low, high = parameters[f"clip{stage}"]
        arguments += [f"+clip{stage}_low={low:.12e}", f"+clip{stage}_high={high:.12e}"]
        if len(parameters[f"growth{stage}"]) != POINTS:
            raise BenchError(f"growth{stage} holds {len(parameters[f'growth{stage}'])} points, not {POINTS}")
        arguments += [f"+growth{stage}_{k}={value:.12e}"
                      for k, value in enumerate(parameters[f"growth{stage}"])]
    for k in range(8):
        arguments.append(f"+weight1_{k}={parameters['weights1'][k]:.12e}")
        arguments.append(f"+weight2_{k}={parameters['weights2'][k]:.12e}")
        arguments.append(f"+threshold{k}={parameters['thresholds'][k]:.12e}")
    arguments += [f"+thermometer={int(thermometer)}", f"+samples={len(signal)}",
                  f"+input={input_path}", f"+codes={codes_path}"]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr)[-400:]}")
    os.remove(input_path)
    swings = {key: float(value) for key, value
              in re.findall(r"^((?:swing|low|high)\d_v) = (\S+)", result.stdout, re.M)}
    if len(swings) != 6:
        raise BenchError(f"model run {name} printed {len(swings)} of its 6 swing figures")
    return spectrum.read_codes(codes_path, expect=len(signal)), swings


def read_words(path, cycles):
    """Cycle, word and overrange flag of every new word, and the stored offset.

    Each line holds the cycle at which a word was new, the word and its
    overrange flag, and the last line holds the stored offset.
    """
    if not os.path.isfile(path):
        raise BenchError(f"no word file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    if not lines or len(lines[-1]) != 2 or lines[-1][0] != "offset":
        raise BenchError(f"{path} does not end with the stored offset")
    rows = []
    try:
        offset = int(lines[-1][1])
        for fields in lines[:-1]:
            if len(fields) != 3:
                raise ValueError
            rows.append([int(field) for field in fields])
    except ValueError:
        raise BenchError(f"{path}:{len(rows) + 1}: cannot parse the line") from None
    table = np.array(rows, dtype=np.int64).reshape(-1, 3)
    if (np.any(np.abs(table[:, 1]) >= WORD_FULL_SCALE) or np.any((table[:, 2] != 0) & (table[:, 2] != 1))
            or abs(offset) >= WORD_FULL_SCALE):
        raise BenchError(f"{path} holds a word, flag or offset out of range")
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 0] < 1) or np.any(table[:, 0] > cycles):
        raise BenchError(f"{path}: the word cycles do not rise within the {cycles} cycles of the record")
    return {"cycle": table[:, 0], "data": table[:, 1], "overrange": table[:, 2], "offset": offset}


def words_between(words, start, stop):
    # Words that were new after cycle start and up to cycle stop
    keep = (words["cycle"] > start) & (words["cycle"] <= stop)
    return words["data"][keep]


def word_record(parameters, folder, name, signal, noise_pair, decimator, offset1=0.0):
    # Run the model for its words alone
    run_model(folder, name, parameters, signal, noise_pair, False, decimator, offset1)
    words = read_words(os.path.join(folder, f"{name}.words"), len(signal))
    remove_record(folder, name)
    return words


def remove_record(folder, name):
    for suffix in ("codes", "words"):
        os.remove(os.path.join(folder, f"{name}.{suffix}"))


def record_cycles(ratio, words, chop):
    # Cycles for the wanted words, with the restart at the first edge and two words of margin
    length = 9 + 8 * (words - 1) if chop else 3 + words
    return (length + 2) * 2 ** (7 + ratio)


def mean_word(words, expect, name):
    if len(words) < expect:
        raise BenchError(f"{name}: {len(words)} words, expected at least {expect}")
    return float(np.mean(words))


def dc_words(parameters, folder):
    """Chopped gain against normal mode at +-DC_LEVEL, and the residual offsets.

    The model's noise is off, and the first integrator's offset is 0 for the
    gain and MODEL_OFFSET for the residuals. Returns figures in ppm and uV.
    """
    figures = []

    def record(name, volts, chop, calibrate=-1, offset1=0.0):
        cycles = record_cycles(DC_RATIO, DC_WORDS + (CALIBRATION_WORDS if calibrate >= 0 else 0), chop)
        pair = (np.zeros(cycles), np.zeros(cycles))
        words = word_record(parameters, folder, name, np.full(cycles, volts), pair,
                            Decimator(DC_RATIO, chop, calibrate), offset1)
        return words

    # Compare chopped and normal words at each polarity
    errors = {}
    for sign, label in ((1, "p"), (-1, "m")):
        volts = sign * DC_LEVEL
        normal = mean_word(record(f"gain_normal_{label}", volts, False)["data"], DC_WORDS, "normal")
        chopped = mean_word(record(f"gain_chopped_{label}", volts, True)["data"], DC_WORDS, "chopped")
        errors[label] = 1e6 * (chopped / normal - 1)
        figures.append((f"chop_gain_{label}{1000 * DC_LEVEL:.0f}_ppm", errors[label]))
        progress(f"{volts:+.1f} V at R = {2 ** (7 + DC_RATIO)}: normal {normal * WORD_UV:.3f} uV, "
                 f"chopped {chopped * WORD_UV:.3f} uV, {errors[label]:+.3f} ppm")
    figures.append(("chop_gain_error_ppm", worst_magnitude(errors)))

    # Read the offset after a calibration and with chopping
    calibrated = record("offset_calibrated", 0.0, False, CALIBRATE_CYCLE, MODEL_OFFSET)
    residual = mean_word(calibrated["data"], DC_WORDS, "calibrated") * WORD_UV
    chopped = mean_word(record("offset_chopped", 0.0, True, offset1=MODEL_OFFSET)["data"],
                        DC_WORDS, "chopped") * WORD_UV
    figures += [("offset_stored_uv", calibrated["offset"] * WORD_UV),
                ("offset_calibrated_uv", residual), ("offset_chopped_uv", chopped)]
    progress(f"offset of {1e3 * MODEL_OFFSET:.0f} mV: stored {calibrated['offset'] * WORD_UV:.2f} uV, "
             f"residual {residual:.3f} uV calibrated, {chopped:.3f} uV chopped")
    return figures


def worst_magnitude(figures):
    # The figure farthest from zero, with its sign
    if not figures:
        raise BenchError("no figures to compare")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return figures[max(figures, key=lambda name: abs(figures[name]))]


def words_noise(parameters, noise, folder):
    # Input-referred rms of the words at zero input, at every ratio and in both modes
    figures = []
    for ratio in WORD_RATIOS:
        for chop, count in ((False, NOISE_WORDS), (True, NOISE_CHOPPED_WORDS)):
            cycles = record_cycles(ratio, count, chop)
            words = word_record(parameters, folder, "noise", np.zeros(cycles),
                                noise_samples(noise, cycles, WORDS_NOISE_SEED),
                                Decimator(ratio, chop, -1))
            if len(words["data"]) < count:
                raise BenchError(f"noise at ratio {ratio}: {len(words['data'])} words, expected {count}")
            rms = float(np.std(words["data"][:count], ddof=1)) * WORD_UV
            mode = "chopped" if chop else "normal"
            figures.append((f"words_noise_{mode}_r{2 ** (7 + ratio)}_uv", rms))
            progress(f"noise at R = {2 ** (7 + ratio)}, {mode}: {rms:.3f} uV rms of {count} words")
    return figures


def sine_record(parameters, noise_pair, folder, name, weights1=None, thermometer=False,
                amplitude=AMPLITUDE):
    # Every record takes the same noise, drawn once by the caller
    signal_bin = spectrum.coherent_bin(spectrum.FREQUENCY, COUNT, SAMPLE_RATE)
    index = np.arange(COUNT + WARMUP)
    signal = amplitude * np.sin(2 * np.pi * signal_bin * index / COUNT)
    run = dict(parameters)
    if weights1 is not None:
        run["weights1"] = weights1
    codes, swings = run_model(folder, name, run, signal, noise_pair, thermometer)
    return codes[WARMUP:], signal_bin, swings


def inside_ranges(swings, parameters):
    # Both integrators' extremes strictly inside their OTA's range
    return all(parameters[f"range{stage}"][0] < swings[f"low{stage}_v"]
               and swings[f"high{stage}_v"] < parameters[f"range{stage}"][1] for stage in (1, 2))


def stable_amplitude(parameters, noise, folder):
    """Largest sine level (dBFS) on a 0.1 dB grid whose integrators stay inside their ranges.

    The sine is the nominal record's, with its own noise seed. Levels rise from
    -2 dBFS until the first that leaves a range, or fall from there until one
    stays inside. Returns the level and whether the grid ran out first.
    """
    noise_pair = noise_samples(noise, COUNT + WARMUP, STABLE_NOISE_SEED)

    def stays(level):
        _, _, swings = sine_record(parameters, noise_pair, folder, "stable",
                                   amplitude=10 ** (level / 20))
        inside = inside_ranges(swings, parameters)
        progress(f"sine at {level:+.1f} dBFS: first integrator {swings['low1_v']:+.3f} to "
                 f"{swings['high1_v']:+.3f} V, second {swings['low2_v']:+.3f} to "
                 f"{swings['high2_v']:+.3f} V, {'inside' if inside else 'outside'} the ranges")
        return inside

    levels = [round(STABLE_START_DBFS + STABLE_STEP_DB * k, 1) for k in range(STABLE_STEPS + 1)]
    if stays(levels[0]):
        for below, level in zip(levels, levels[1:]):
            if not stays(level):
                return below, False
        return levels[-1], True
    for level in [round(STABLE_START_DBFS - STABLE_STEP_DB * k, 1) for k in range(1, STABLE_STEPS + 1)]:
        if stays(level):
            return level, False
    raise BenchError(f"no sine from {levels[0]:+.1f} down to {level:+.1f} dBFS keeps the "
                     f"integrators inside their ranges")


def overload_recovery(parameters, noise, folder):
    # The transistor run's sequence with a longer tail
    signal = overload_post.overload_input(overload_post.RETURN_CYCLE + OVERLOAD_TAIL)
    codes, swings = run_model(folder, "overload", parameters, signal,
                              noise_samples(noise, len(signal), OVERLOAD_NOISE_SEED), False)
    means = overload_post.window_means(codes)
    progress(f"overload: first window {means[0]:.2f} mV, last {means[-1]:.2f} mV, second "
             f"integrator {swings['low2_v']:+.3f} to {swings['high2_v']:+.3f} V")
    return overload_post.recovery_cycles(codes), overload_post.saturated_cycles(codes)


def step_means(parameters, noise, folder, levels):
    # The transistor loop bench's runs, one a step, each from reset
    means = []
    for index, sequence in enumerate(loop_bench.run_levels(levels), start=1):
        signal = np.empty(loop_bench.CYCLES)
        for cycle, volts in sequence:
            signal[cycle:] = volts
        codes, _ = run_model(folder, f"step{index}", parameters, signal,
                             noise_samples(noise, loop_bench.CYCLES, STEP_NOISE_SEED), False)
        first = loop_bench.FIRST
        means.append(loop_post.weighted_mean_mv(codes[first:first + loop_post.WINDOW]))
    return means


def main():
    parser = argparse.ArgumentParser(description="characterise the corner and run the model")
    parser.add_argument("--ideal", action="store_true",
                        help="infinite gain, no mismatch, no noise; no decks are run")
    parser.add_argument("--levels", help="input of each step in volts, as -0.5,0,0.31")
    parser.add_argument("--flash-sigma-mv", type=float, default=0.0,
                        help="random comparator offsets added to the measured thresholds (mV)")
    options = parser.parse_args()
    try:
        folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or "build/model/run")
        os.makedirs(folder, exist_ok=True)
        if not os.access(MODEL, os.X_OK):
            raise BenchError(f"{MODEL} is not built (make model)")
        steps = loop_post.step_table(options.levels)

        # Characterise the blocks
        figures, failures = [], []
        if options.ideal:
            parameters, noise = ideal_parameters(), None
            progress("ideal parameters: infinite gain, no mismatch, no noise")
        else:
            header = environment("SIGNOFF_HEADER")
            netlist = environment("SIGNOFF_NETLIST")
            parameters, noise, report = characterise(folder, header, netlist)
            figures += list(report.items())
            ktc, ota1, rest = noise_terms(noise, parameters["coefficient1"])
            figures += [("noise_ktc_v2", ktc), ("noise_ota1_v2", ota1), ("noise_rest_v2", rest)]
            progress("noise terms are estimates from .noise runs, because ngspice has no "
                     "periodic noise analysis")

        # Add random comparator offsets when asked
        if options.flash_sigma_mv > 0:
            offsets = np.random.default_rng(FLASH_OFFSET_SEED).normal(0.0, 1e-3 * options.flash_sigma_mv, 8)
            parameters["thresholds"] = [t + o for t, o in zip(parameters["thresholds"], offsets)]
            figures += [(f"flash_offset{k + 1}_mv", 1e3 * o) for k, o in enumerate(offsets)]

        # Run the nominal record
        band = spectrum.band_bins(COUNT)
        sine_noise = noise_samples(noise, COUNT + WARMUP, NOISE_SEED)
        codes, signal_bin, swings = sine_record(parameters, sine_noise, folder, "nominal")
        sndr = spectrum.sndr_db(codes, signal_bin, band)
        figures += [("signal_dbfs", spectrum.signal_dbfs(codes, signal_bin)), ("sndr_db", sndr),
                    ("sfdr_db", spectrum.sfdr_db(codes, signal_bin, band))]
        figures += [(key, float(value)) for key, value in sorted(swings.items())]
        progress(f"nominal record: SNDR {sndr:.2f} dB")

        # Read the same record's words at R = 128 over their whole band
        words = words_between(read_words(os.path.join(folder, "nominal.words"), COUNT + WARMUP),
                              WARMUP, COUNT + WARMUP)
        if len(words) != COUNT // 128:
            raise BenchError(f"the nominal record holds {len(words)} words, expected {COUNT // 128}")
        words_sndr = spectrum.sndr_db(words, signal_bin, len(words) // 2)
        figures += [("words_sndr_db", words_sndr), ("words_sndr_gain_db", words_sndr - sndr)]
        progress(f"nominal record: words at R = 128, SNDR {words_sndr:.2f} dB")

        # Run the same record with the mid-range gain at every output
        constant = dict(parameters, growth1=[1.0] * POINTS, growth2=[1.0] * POINTS)
        codes, _, _ = sine_record(constant, sine_noise, folder, "constant_gain")
        sndr_constant = spectrum.sndr_db(codes, signal_bin, band)
        figures.append(("sndr_constant_gain_db", sndr_constant))
        progress(f"constant-gain record: SNDR {sndr_constant:.2f} dB")
        remove_record(folder, "constant_gain")

        # Find the largest stable sine and the overload recovery
        level, top = stable_amplitude(parameters, noise, folder)
        if top:
            progress(f"every sine up to {level:+.1f} dBFS, the top of the search, stays inside")
        figures.append(("max_stable_dbfs", level))
        recovery, saturated = overload_recovery(parameters, noise, folder)
        figures.append(("overload_saturated_cycles", saturated))
        if recovery is None:
            failures.append("the loop has not recovered from the overload by the end of its record")
        else:
            figures.append(("overload_recovery_cycles", recovery))

        # Run each mismatch seed with the tree and the thermometer encoder
        if not options.ideal:
            tree, thermometer, records = {}, {}, {}
            for name, seed in MISMATCH_SEEDS.items():
                errors = np.random.default_rng(seed).normal(0.0, MISMATCH_SIGMA, 8)
                weights = [w * (1 + e) for w, e in zip(parameters["weights1"], errors)]
                for encoder, sfdr in (("tree", tree), ("thermometer", thermometer)):
                    codes, _, _ = sine_record(parameters, sine_noise, folder, f"{name}_{encoder}",
                                              weights, thermometer=encoder == "thermometer")
                    sfdr[name] = spectrum.sfdr_db(codes, signal_bin, band)
                    records[name, encoder] = codes
                    remove_record(folder, f"{name}_{encoder}")
                progress(f"{name} (seed {seed}): SFDR {tree[name]:.1f} dB tree, "
                         f"{thermometer[name]:.1f} dB thermometer")
            worst_tree = spectrum.worst_of(tree)
            worst_thermometer = spectrum.worst_of(thermometer)
            figures += [("sfdr_mismatch_db", worst_tree[1]),
                        ("sfdr_mismatch_seed", MISMATCH_SEEDS[worst_tree[0]]),
                        ("sfdr_thermometer_db", worst_thermometer[1]),
                        ("sfdr_thermometer_seed", MISMATCH_SEEDS[worst_thermometer[0]])]

            # Keep the thermometer encoder's worst seed for the plots
            for encoder in ("tree", "thermometer"):
                np.savetxt(os.path.join(folder, f"worst_{encoder}.codes"),
                           records[worst_thermometer[0], encoder], fmt="%d")

        # Run the decimator's DC records and its noise at every ratio
        figures += dc_words(parameters, folder)
        if noise is not None:
            figures += words_noise(parameters, noise, folder)
            progress("the words' noise figures are estimates, as the model's noise is")

        # Run the transistor bench's step sequence
        means = step_means(parameters, noise, folder, [volts for _, volts in steps])
        figures += [(name, mean) for (name, _), mean in zip(steps, means)]
        progress(f"step means: {', '.join(f'{mean:.2f}' for mean in means)} mV")
    except (BenchError, loop_post.PostError, spectrum.SpectrumError, OSError, ValueError,
            KeyError) as error:
        print(f"model_bench: FAILED: {error}", file=sys.stderr)
        return 1

    # Print figures and the CPU time
    minutes = cpu_seconds() / 60
    figures.append(("model_cpu_min", minutes))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"model_bench: FAILED: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
