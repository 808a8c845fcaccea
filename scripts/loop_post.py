#!/usr/bin/env python3
# Loop bench codes and means

import argparse
import math
import os
import re
import sys

import numpy as np

PERIOD = 488.28125e-9
SAMPLE_DELAY = 119e-9
CYCLES = 448
STARTUP_CYCLES = 16
STEP_CYCLES = 144
SETTLE_CYCLES = 16
WINDOW = 128
LSB_MV = 250.0
STEPS = (("mean_m500_mv", -0.5), ("mean_0_mv", 0.0), ("mean_p500_mv", 0.5))
T_NAMES = [f"t{k}" for k in range(1, 9)]
SEL_NAMES = [f"sel{k}" for k in range(1, 9)]
COLUMNS = ["time", "p1"] + T_NAMES + SEL_NAMES
REFERENCES = ("vrefp", "vrefn")
LOG_NAME = "run.log"
REFERENCE_LINE = re.compile(r"^\s*(vref[pn])_step(\d+)_ua\s*=(.*)$", re.I)


class PostError(Exception):
    pass


def progress(message):
    print(f"loop_post: {message}", file=sys.stderr, flush=True)


def column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_samples(path):
    if not os.path.isfile(path):
        raise PostError(f"no sample file {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path} is empty")

    # Map the header to columns
    names = [column_name(name) for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PostError(f"{path} lacks columns {' '.join(missing)}")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PostError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PostError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds NaN or infinite values")
    if len(data) < 2 or np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise PostError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def rising_edges(time, signal, threshold):
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def counts_at(samples, names, times, threshold):
    levels = [np.interp(times, samples["time"], samples[name]) > threshold for name in names]
    return np.sum(levels, axis=0).astype(int)


def weighted_mean_mv(codes):
    n = np.arange(WINDOW)
    weights = np.minimum(n + 1, WINDOW - n)
    return LSB_MV * float(np.sum(weights * codes)) / float(np.sum(weights))


def cycle_sample_times(samples, threshold, cycles=CYCLES):
    edges = rising_edges(samples["time"], samples["p1"], threshold)
    if len(edges) != cycles:
        raise PostError(f"found {len(edges)} rising edges of p1, expected {cycles}")
    sample_times = edges + SAMPLE_DELAY
    if sample_times[-1] > samples["time"][-1]:
        raise PostError("the file ends before the last sample point")
    return sample_times


def loop_codes(path, vdd, cycles):
    # Output code of every cycle, from the thermometer at each sample point
    samples = read_samples(path)
    progress(f"read {len(samples['time'])} rows from {path}")
    sample_times = cycle_sample_times(samples, vdd / 2, cycles)
    return counts_at(samples, T_NAMES, sample_times, vdd / 2) - 4


def run_codes(cycles):
    # Codes of a loop variant's run, from the folder and supply that signoff sets
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if not math.isfinite(vdd) or vdd <= 0:
        raise PostError("SIGNOFF_VDD is not set to a supply voltage")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    codes = loop_codes(os.path.join(folder, "loop_samples.txt"), vdd, cycles)
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
    return folder, codes


def analyse(path, vdd, steps=STEPS):
    threshold = vdd / 2
    samples = read_samples(path)
    progress(f"read {len(samples['time'])} rows from {path}")

    # Find cycle starts on P1
    sample_times = cycle_sample_times(samples, threshold)
    progress(f"found {CYCLES} cycles, sampling {SAMPLE_DELAY * 1e9:.0f} ns after P1 rises")

    # Count thermometer and selects
    t_count = counts_at(samples, T_NAMES, sample_times, threshold)
    sel_count = counts_at(samples, SEL_NAMES, sample_times, threshold)
    codes = t_count - 4

    # Average each input step
    figures = []
    for step, (name, volts) in enumerate(steps):
        first = STARTUP_CYCLES + STEP_CYCLES * step + SETTLE_CYCLES
        mean = weighted_mean_mv(codes[first:first + WINDOW])
        progress(f"step {volts:+.1f} V: cycles {first} to {first + WINDOW - 1}")
        figures.append((name, mean))

    # Compare SEL with the previous T
    difference = sel_count[STARTUP_CYCLES + 1:] - t_count[STARTUP_CYCLES:-1]
    worst = int(np.max(np.abs(difference)))
    figures.append(("sel_count_max_diff", worst))
    return figures, difference


def reference_currents(path, steps=len(STEPS)):
    # Average current of each reference in each step, as the deck printed it
    if not os.path.isfile(path):
        raise PostError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = REFERENCE_LINE.match(line)
            if not match:
                continue
            key = (match[1].lower(), int(match[2]))
            if key in found:
                raise PostError(f"{path}:{number}: {key[0]}_step{key[1]}_ua is printed twice")
            try:
                value = float(match[3])
            except ValueError:
                raise PostError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
            if not math.isfinite(value):
                raise PostError(f"{path}:{number}: {key[0]}_step{key[1]}_ua is not finite")
            found[key] = value

    # Every reference in every step, and nothing else
    expected = [(reference, step) for reference in REFERENCES for step in range(1, steps + 1)]
    missing = [f"{reference}_step{step}_ua" for reference, step in expected if (reference, step) not in found]
    if missing:
        raise PostError(f"{path} lacks {' '.join(missing)}")
    extra = sorted(set(found) - set(expected))
    if extra:
        raise PostError(f"{path} prints {extra[0][0]}_step{extra[0][1]}_ua, expected {steps} steps")
    return {reference: [found[(reference, step)] for step in range(1, steps + 1)]
            for reference in REFERENCES}


def spread_pct(values):
    # Largest deviation from the mean, in percent of the mean
    mean = sum(values) / len(values)
    if mean == 0:
        raise PostError("the mean current is zero")
    return 100.0 * max(abs(value - mean) for value in values) / abs(mean)


def step_table(text):
    # Name the means by step number when the levels are not the standard ones
    if text is None:
        return STEPS
    levels = [float(value) for value in text.split(",")]
    if len(levels) != len(STEPS):
        raise PostError(f"--levels needs {len(STEPS)} values, got '{text}'")
    return tuple((f"mean_step{k + 1}_mv", volts) for k, volts in enumerate(levels))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop bench means and SEL check")
    parser.add_argument("--levels", help="input of each step in volts, as -0.5,0,0.31")
    options = parser.parse_args(arguments)
    try:
        steps = step_table(options.levels)
        vdd_text = os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise PostError("SIGNOFF_VDD is not set")
        vdd = float(vdd_text)
        if not math.isfinite(vdd) or vdd <= 0:
            raise PostError(f"SIGNOFF_VDD = {vdd_text} is not a supply voltage")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        figures, difference = analyse(os.path.join(folder, "loop_samples.txt"), vdd, steps)

        # Compare the reference currents of the steps
        currents = reference_currents(os.path.join(folder, LOG_NAME), len(steps))
        for reference, values in currents.items():
            spread = spread_pct(values)
            progress(f"{reference} current by step: {' '.join(f'{value:.4f}' for value in values)} uA")
            figures.append((f"{reference}_current_spread_pct", spread))
    except (PostError, ValueError, OSError) as error:
        print(f"loop_post: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")

    # Fail on a wrong select count
    bad = np.nonzero(difference)[0]
    if len(bad):
        cycle = int(bad[0]) + STARTUP_CYCLES + 1
        print(f"loop_post: FAILED: count(sel) differs from count(t) one cycle earlier in "
              f"{len(bad)} cycles, first at cycle {cycle}", file=sys.stderr)
        return 1
    progress("count(sel) follows count(t) in every cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
