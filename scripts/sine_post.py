#!/usr/bin/env python3
# Harmonics of a transistor loop sine run

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_post  # noqa: E402

SAMPLE_RATE = 2.048e6
RATIO = 64
PERIOD_CYCLES = 1024
LSB = 0.25
FULL_SCALE = 1.0
HARMONICS = (2, 3)


def progress(message):
    print(f"sine_post: {message}", file=sys.stderr, flush=True)


def sinc3(codes, ratio=RATIO):
    # Order-3 moving average at the full rate, valid outputs only
    box = np.ones(ratio) / ratio
    taps = np.convolve(np.convolve(box, box), box)
    return np.convolve(codes, taps, mode="valid")


def sinc3_gain(frequency, ratio=RATIO):
    x = math.pi * frequency / SAMPLE_RATE
    return (math.sin(ratio * x) / (ratio * math.sin(x))) ** 3


def harmonics(codes, period=PERIOD_CYCLES, ratio=RATIO):
    """Fundamental (V), and each harmonic's level (dBc) and phase against the fundamental (deg)."""
    filtered = sinc3(np.asarray(codes, dtype=float) * LSB, ratio)
    if len(filtered) < period:
        raise loop_post.PostError(f"{len(codes)} codes leave {len(filtered)} filtered samples, "
                                  f"fewer than one period of {period}")

    # Take the last whole period and its DFT bins
    window = filtered[-period:]
    index = np.arange(period)
    fundamental = SAMPLE_RATE / period

    def phasor(k):
        value = 2 / period * np.sum(window * np.exp(-2j * np.pi * k * index / period))
        return value / sinc3_gain(k * fundamental, ratio)

    first = phasor(1)
    result = {"amplitude_v": abs(first), "dc_v": float(np.mean(window))}
    for k in HARMONICS:
        value = phasor(k)
        result[f"h{k}_dbc"] = 20 * math.log10(max(abs(value), 1e-15) / abs(first))
        relative = math.degrees(np.angle(value) - k * np.angle(first))
        result[f"h{k}_phase_deg"] = (relative + 180) % 360 - 180
    power = sum(10 ** (result[f"h{k}_dbc"] / 10) for k in HARMONICS)
    result["thd_db"] = 10 * math.log10(power)
    result["signal_dbfs"] = 20 * math.log10(abs(first) / FULL_SCALE)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="harmonics of a loop sine run")
    parser.add_argument("--cycles", type=int, required=True, help="cycles in the run")
    options = parser.parse_args(arguments)
    try:
        _, codes = loop_post.run_codes(options.cycles)
        progress(f"{len(codes)} codes, sinc3 of {RATIO}, last {PERIOD_CYCLES} filtered samples")
        result = harmonics(codes[loop_post.STARTUP_CYCLES:])
    except (loop_post.PostError, ValueError) as error:
        print(f"sine_post: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
