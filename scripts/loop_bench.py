#!/usr/bin/env python3
# Loop bench as three parallel transistor runs

import argparse
import concurrent.futures
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_deck  # noqa: E402
import loop_post  # noqa: E402
import spice_deck  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "loop.sp")

# Each run holds the previous input for LEAD_CYCLES, then steps
# The first run has no previous input and holds its own level throughout.
LEAD_CYCLES = 4
SETTLE_CYCLES = 4
FIRST = LEAD_CYCLES + SETTLE_CYCLES
CYCLES = FIRST + loop_post.WINDOW

# Compare SEL with T from cycle 4, because cycle 2 still shows the encoder's reset selects
SEL_FROM = 4
NICENESS = 10
WINDOW_FIGURES = ("window_power_uw", "vrefp_window_ua", "vrefn_window_ua")
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
ANALYSIS_LINE = re.compile(r"Total analysis time \(seconds\) = (\S+)")


class BenchError(Exception):
    pass


def progress(message):
    print(f"loop_bench: {message}", file=sys.stderr, flush=True)


def run_levels(levels):
    # Input of each run as (cycle, volts) pairs
    runs = [[(0, levels[0])]]
    for previous, volts in zip(levels, levels[1:]):
        runs.append([(0, previous), (LEAD_CYCLES, volts)])
    return runs


def compose(text, levels, header, netlist, root):
    # One run's deck with the signoff models and cells in place of the deck's own
    deck = loop_deck.derive(text, CYCLES, levels=levels, initial=True, window=(FIRST, loop_post.WINDOW))
    try:
        return spice_deck.compose(deck, header, netlist, sparse=False, root=root)
    except spice_deck.ComposeError as error:
        raise BenchError(f"the loop deck {error}") from None


def run_deck(folder):
    # Run one deck in its folder and return its log
    # The runs yield to the other benches' single runs, which signoff counts as
    # one core each, so that those drain at full speed and the loop takes the
    # cores they leave.
    try:
        return spice_deck.run("run.sp", folder, os.path.join(folder, "run.log"), NICENESS)
    except spice_deck.RunError as error:
        raise BenchError(f"{os.path.basename(folder)}: {error}") from None


def log_figures(text, where):
    # The window figures and the analysis time that one run printed
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1].lower() in WINDOW_FIGURES:
            name = match[1].lower()
            if name in found:
                raise BenchError(f"{where} prints {name} twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise BenchError(f"{where}: cannot parse '{line.strip()}'") from None
            if not math.isfinite(found[name]):
                raise BenchError(f"{where}: {name} is not finite")
    missing = [name for name in WINDOW_FIGURES if name not in found]
    if missing:
        raise BenchError(f"{where} lacks {' '.join(missing)}")
    seconds = ANALYSIS_LINE.findall(text)
    if len(seconds) != 1:
        raise BenchError(f"{where} gives {len(seconds)} analysis times, expected one")
    found["analysis_s"] = float(seconds[0])
    return found


def analyse(folder, vdd):
    # Codes, the window's mean and the SEL check of one run
    samples = loop_post.read_samples(os.path.join(folder, "loop_samples.txt"))
    threshold = vdd / 2
    sample_times = loop_post.cycle_sample_times(samples, threshold, CYCLES)
    t_count = loop_post.counts_at(samples, loop_post.T_NAMES, sample_times, threshold)
    sel_count = loop_post.counts_at(samples, loop_post.SEL_NAMES, sample_times, threshold)
    codes = t_count - 4
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
    mean = loop_post.weighted_mean_mv(codes[FIRST:FIRST + loop_post.WINDOW])
    difference = sel_count[SEL_FROM:] - t_count[SEL_FROM - 1:-1]
    return mean, difference


def main(arguments=None):
    parser = argparse.ArgumentParser(description="loop bench, one transistor run a step")
    parser.add_argument("--levels", help="input of each step in volts, as -0.5,0,0.31")
    options = parser.parse_args(arguments)
    try:
        steps = loop_post.step_table(options.levels)
        folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or "")
        vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not os.environ.get("SIGNOFF_DIR") or not header or not netlist:
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        if not math.isfinite(vdd) or vdd <= 0:
            raise BenchError("SIGNOFF_VDD is not set to a supply voltage")

        # Write one deck a step
        with open(DECK) as handle:
            text = handle.read()
        runs = run_levels([volts for _, volts in steps])
        folders = []
        for index, ((name, _), levels) in enumerate(zip(steps, runs), start=1):
            run_folder = os.path.join(folder, f"step{index}")
            os.makedirs(run_folder, exist_ok=True)
            with open(os.path.join(run_folder, "run.sp"), "w") as handle:
                handle.write(compose(text, levels, header, netlist, ROOT))
            folders.append(run_folder)
            progress(f"step {index} ({name}): input {' then '.join(f'{v:+.3g} V from cycle {c}' for c, v in levels)}, "
                     f"{CYCLES} cycles, codes {FIRST} to {CYCLES - 1} averaged")

        # Run the steps together
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(folders)) as pool:
            logs = list(pool.map(run_deck, folders))

        # Read each run
        figures, means, windows = [], [], []
        worst = 0
        for index, (run_folder, log, (name, _)) in enumerate(zip(folders, logs, steps), start=1):
            window = log_figures(log, f"step {index}")
            mean, difference = analyse(run_folder, vdd)
            bad = np.nonzero(difference)[0]
            if len(bad):
                raise BenchError(f"step {index}: count(sel) differs from count(t) one cycle earlier "
                                 f"in {len(bad)} cycles, first at cycle {int(bad[0]) + SEL_FROM}")
            worst = max(worst, int(np.max(np.abs(difference))))
            progress(f"step {index}: mean {mean:.3f} mV, window power {window['window_power_uw']:.2f} uW, "
                     f"Total analysis time (seconds) = {window['analysis_s']:.2f}")
            means.append((name, mean))
            windows.append(window)
        figures += means
        figures.append(("sel_count_max_diff", worst))

        # Compare the windows' power and reference currents
        figures.append(("supply_power_uw", sum(w["window_power_uw"] for w in windows) / len(windows)))
        for reference in loop_post.REFERENCES:
            values = [w[f"{reference}_window_ua"] for w in windows]
            figures += [(f"{reference}_step{k}_ua", value) for k, value in enumerate(values, start=1)]
            figures.append((f"{reference}_current_spread_pct", loop_post.spread_pct(values)))
    except (BenchError, loop_post.PostError, loop_deck.DeckError, OSError, ValueError) as error:
        print(f"loop_bench: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    progress("count(sel) follows count(t) in every cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
