#!/usr/bin/env python3
# Words' noise against word rate plot

import argparse
import math
import os
import re
import sys

os.environ.setdefault("TMPDIR", "/tmp")
os.environ.setdefault("MPLCONFIGDIR", "/tmp/matplotlib")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

SAMPLE_RATE = 2.048e6
RATIOS = [2 ** (7 + ratio) for ratio in range(6)]
MODES = ("normal", "chopped")
FULL_SCALE_V = 2.0


class PlotError(Exception):
    pass


def progress(message):
    print(f"plot_words_noise: {message}", file=sys.stderr, flush=True)


def read_noise(path):
    """The words' rms noise in uV at each ratio and mode, from a model bench log."""
    if not os.path.isfile(path):
        raise PlotError(f"no model bench log {path}")
    noise = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^words_noise_(normal|chopped)_r(\d+)_uv = (\S+)\s*$", line)
            if not match:
                continue
            try:
                value = float(match[3])
            except ValueError:
                raise PlotError(f"{path}: cannot parse '{line.strip()}'") from None
            if not math.isfinite(value) or value <= 0:
                raise PlotError(f"{path}: '{line.strip()}' is not a positive noise")
            noise[match[1], int(match[2])] = value
    missing = [f"{mode} at R = {ratio}" for mode in MODES for ratio in RATIOS if (mode, ratio) not in noise]
    if missing:
        raise PlotError(f"{path} lacks the noise {', '.join(missing)}")
    return noise


def noise_free_bits(rms_uv):
    # Peak-to-peak noise taken as 6.6 rms, against the 2 V differential span
    return math.log2(FULL_SCALE_V / (6.6 * rms_uv * 1e-6))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the words' noise against word rate")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("log", help="the model bench's log at one corner")
    parser.add_argument("--title", default="Noise of the words")
    options = parser.parse_args(arguments)

    try:
        noise = read_noise(options.log)
    except PlotError as error:
        print(f"plot_words_noise: FAILED: {error}", file=sys.stderr)
        return 1
    rates = [SAMPLE_RATE / ratio for ratio in RATIOS]
    for mode in MODES:
        progress(f"{mode}: " + ", ".join(f"{noise[mode, ratio]:.2f} uV ({noise_free_bits(noise[mode, ratio]):.1f} bits)"
                                         for ratio in RATIOS))

    # Draw both modes; a chopped word comes every 8 words, so its rate is an eighth
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for mode, marker in zip(MODES, ("o", "s")):
        axis.loglog(rates, [noise[mode, ratio] for ratio in RATIOS], marker=marker, label=mode)
    for rate, ratio in zip(rates, RATIOS):
        axis.annotate(f"R = {ratio}", (rate, noise["normal", ratio]), textcoords="offset points",
                      xytext=(4, -12), fontsize=7)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.tick_params(axis="y", which="minor", labelsize=7)
    axis.margins(x=0.08, y=0.12)
    axis.set_xlabel("word rate before chopping (S/s)")
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_title(options.title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    progress(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
