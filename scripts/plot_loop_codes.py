#!/usr/bin/env python3
# Transistor loop output codes plot

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
os.environ.setdefault("TMPDIR", "/tmp")
os.environ.setdefault("MPLCONFIGDIR", "/tmp/matplotlib")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from loop_post import (CYCLES, LSB_MV, SETTLE_CYCLES, STARTUP_CYCLES, STEP_CYCLES,  # noqa: E402
                       STEPS, T_NAMES, WINDOW, PostError, counts_at, cycle_sample_times,
                       read_samples, weighted_mean_mv)


def progress(message):
    print(f"plot_loop_codes: {message}", file=sys.stderr, flush=True)


def loop_codes(path, vdd):
    samples = read_samples(path)
    progress(f"read {len(samples['time'])} rows from {path}")

    # Sample T after each rising edge of P1
    threshold = vdd / 2
    sample_times = cycle_sample_times(samples, threshold)
    return counts_at(samples, T_NAMES, sample_times, threshold) - 4


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the loop bench's output codes")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("samples", help="loop_samples.txt of the loop bench")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run (V)")
    parser.add_argument("--title", default="Loop output codes")
    options = parser.parse_args(arguments)

    try:
        codes = loop_codes(options.samples, options.vdd)
    except (PostError, ValueError) as error:
        print(f"plot_loop_codes: FAILED: {error}", file=sys.stderr)
        return 1
    progress(f"read {len(codes)} codes")

    # Draw codes and the expected level of each step
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    cycles = np.arange(CYCLES)
    axes.step(cycles, codes, where="mid", color="tab:blue", linewidth=0.7, label="output code")
    for step, (_, volts) in enumerate(STEPS):
        start = STARTUP_CYCLES + STEP_CYCLES * step
        first = start + SETTLE_CYCLES
        level = volts * 1000 / LSB_MV
        mean = weighted_mean_mv(codes[first:first + WINDOW])
        progress(f"step {volts:+.1f} V: sinc2 mean {mean:.2f} mV over cycles {first} to "
                 f"{first + WINDOW - 1}")
        axes.hlines(level, start, start + STEP_CYCLES, colors="black", linestyles="--",
                    linewidth=1.0, label="expected" if step == 0 else None)
        axes.axvspan(first, first + WINDOW, color="tab:gray", alpha=0.15, linewidth=0,
                     label="averaged codes" if step == 0 else None)

    # Label and save
    axes.set_xlim(0, CYCLES)
    axes.set_ylim(-4.5, 4.5)
    axes.set_yticks(range(-4, 5))
    axes.set_xlabel("cycle")
    axes.set_ylabel("code")
    axes.set_title(f"{options.title}, steps of -0.5, 0 and +0.5 V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(options.output)
    plt.close(figure)
    progress(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
