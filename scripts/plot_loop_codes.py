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

from loop_bench import CYCLES, FIRST, LEAD_CYCLES, run_levels  # noqa: E402
from loop_post import LSB_MV, STEPS, WINDOW, PostError, weighted_mean_mv  # noqa: E402


def progress(message):
    print(f"plot_loop_codes: {message}", file=sys.stderr, flush=True)


def read_step_codes(folder):
    # Codes that the loop bench wrote for each step's run
    records = []
    for index in range(1, len(STEPS) + 1):
        path = os.path.join(folder, f"step{index}", "codes.txt")
        if not os.path.isfile(path):
            raise PostError(f"no codes file {path}")
        try:
            codes = np.loadtxt(path, dtype=int, ndmin=1)
        except ValueError:
            raise PostError(f"{path}: cannot parse the codes") from None
        if len(codes) != CYCLES:
            raise PostError(f"{path} holds {len(codes)} codes, expected {CYCLES}")
        if np.any(np.abs(codes) > 4):
            raise PostError(f"{path} holds codes outside -4 to +4")
        records.append(codes)
    return records


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the loop bench's output codes")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("folder", help="the loop bench's run folder, with step1 to step3")
    parser.add_argument("--title", default="Loop output codes")
    options = parser.parse_args(arguments)

    try:
        records = read_step_codes(options.folder)
    except PostError as error:
        print(f"plot_loop_codes: FAILED: {error}", file=sys.stderr)
        return 1
    progress(f"read {len(records)} runs of {CYCLES} codes")

    # Draw each run's codes and the expected levels
    figure, axes = plt.subplots(1, len(records), figsize=(6, 3.5), dpi=100, sharey=True)
    cycles = np.arange(CYCLES)
    sequences = run_levels([volts for _, volts in STEPS])
    for step, (axis, codes, sequence, (_, volts)) in enumerate(zip(axes, records, sequences, STEPS)):
        mean = weighted_mean_mv(codes[FIRST:FIRST + WINDOW])
        progress(f"step {volts:+.1f} V: sinc2 mean {mean:.2f} mV over cycles {FIRST} to "
                 f"{FIRST + WINDOW - 1}")
        axis.step(cycles, codes, where="mid", color="tab:blue", linewidth=0.7,
                  label="output code" if step == 0 else None)
        for (begin, level), (end, _) in zip(sequence, sequence[1:] + [(CYCLES, None)]):
            axis.hlines(level * 1000 / LSB_MV, begin, end, colors="black", linestyles="--",
                        linewidth=1.0, label="expected" if step == 0 and begin == 0 else None)
        axis.axvspan(FIRST, FIRST + WINDOW, color="tab:gray", alpha=0.15, linewidth=0,
                     label="averaged codes" if step == 0 else None)
        if len(sequence) > 1:
            axis.axvline(LEAD_CYCLES, color="tab:red", linewidth=0.6)
        axis.set_xlim(0, CYCLES)
        axis.set_title(f"{volts:+.1f} V", fontsize=9)
        axis.set_xlabel("cycle")
        axis.grid(True, linewidth=0.3)

    # Label and save
    axes[0].set_ylim(-4.5, 4.5)
    axes[0].set_yticks(range(-4, 5))
    axes[0].set_ylabel("code")
    figure.suptitle(f"{options.title}, one run a step", fontsize=10)
    figure.legend(fontsize=7, loc="lower center", ncol=3)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(options.output)
    plt.close(figure)
    progress(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
