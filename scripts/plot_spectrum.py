#!/usr/bin/env python3
# Model output spectrum plot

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

from spectrum import BAND, SAMPLE_RATE, SpectrumError, power_spectrum, read_codes  # noqa: E402

TRACES = (("tree encoder", "tab:blue", 3), ("thermometer encoder", "tab:red", 2))


def progress(message):
    print(f"plot_spectrum: {message}", file=sys.stderr, flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the spectra of two code files")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("tree_codes")
    parser.add_argument("thermometer_codes")
    parser.add_argument("--title", default="Output spectrum")
    parser.add_argument("--sample-rate", type=float, default=SAMPLE_RATE)
    options = parser.parse_args(arguments)

    # Read both records
    try:
        records = [read_codes(path) for path in (options.tree_codes, options.thermometer_codes)]
        if len(records[0]) != len(records[1]):
            raise SpectrumError(f"the records hold {len(records[0])} and {len(records[1])} codes")
        spectra = [power_spectrum(codes)[1:] for codes in records]
    except SpectrumError as error:
        print(f"plot_spectrum: FAILED: {error}", file=sys.stderr)
        return 1
    count = len(records[0])
    progress(f"read {count} codes from each file")

    # Plot power per bin against frequency
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    step = options.sample_rate / count
    for power, (label, colour, layer) in zip(spectra, TRACES):
        frequency = step * np.arange(1, len(power) + 1)
        axes.semilogx(frequency, 10 * np.log10(np.maximum(power, 1e-30)), color=colour,
                      linewidth=0.6, label=label, zorder=layer)
    axes.axvline(BAND, color="black", linestyle="--", linewidth=0.8)
    axes.text(BAND * 1.1, 0.95, "8 kHz", transform=axes.get_xaxis_transform(), va="top",
              fontsize=8)

    # Label and save
    axes.set_xlim(step, options.sample_rate / 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"{options.title}, {count} samples, Hann", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(options.output)
    plt.close(figure)
    progress(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
