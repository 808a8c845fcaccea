#!/usr/bin/env python3
# Integrator outputs of two loop runs compared

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_post  # noqa: E402

C1 = 0.25
C2 = 2.0
FIRST_EDGE = 10e-9


def progress(message):
    print(f"compare_runs: {message}", file=sys.stderr, flush=True)


def read_swing(path):
    # Time and the two integrators' differential outputs
    if not os.path.isfile(path):
        raise loop_post.PostError(f"no swing file {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise loop_post.PostError(f"{path}: {error}") from None
    if table.shape[1] != 3 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise loop_post.PostError(f"{path} is not a table of time, int1 and int2")
    return table


def compare(codes_a, codes_b, swing_a, swing_b, cycles, first_cycle=loop_post.STARTUP_CYCLES):
    """Largest input-referred difference of the integrators before the codes part."""
    if len(codes_a) != len(codes_b):
        raise loop_post.PostError("the runs hold different numbers of cycles")
    if swing_a.shape != swing_b.shape or not np.allclose(swing_a[:, 0], swing_b[:, 0]):
        raise loop_post.PostError("the swing files are not on one time grid")
    differing = np.nonzero(codes_a != codes_b)[0]
    same_until = int(differing[0]) if len(differing) else cycles

    # Compare on the grid up to the start of the first differing cycle
    start = FIRST_EDGE + loop_post.PERIOD * np.array([first_cycle, same_until])
    inside = (swing_a[:, 0] >= start[0]) & (swing_a[:, 0] < start[1])
    if not np.any(inside):
        raise loop_post.PostError(f"the codes part at cycle {same_until}, before cycle {first_cycle}")
    first = np.max(np.abs(swing_a[inside, 1] - swing_b[inside, 1]))
    second = np.max(np.abs(swing_a[inside, 2] - swing_b[inside, 2]))
    return {"same_codes_until": same_until,
            "int1_difference_uv": 1e6 * first,
            "int2_difference_uv": 1e6 * second,
            "input_referred_uv": 1e6 * max(first / C1, second / (C1 * C2))}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="compare the integrators of two loop runs")
    parser.add_argument("first", help="run folder at the bench's options")
    parser.add_argument("second", help="run folder at tighter options")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    options = parser.parse_args(arguments)
    try:
        runs = []
        for folder in (options.first, options.second):
            codes = loop_post.loop_codes(os.path.join(folder, "loop_samples.txt"), options.vdd,
                                         options.cycles)
            runs.append((codes, read_swing(os.path.join(folder, "loop_swing.txt"))))
        result = compare(runs[0][0], runs[1][0], runs[0][1], runs[1][1], options.cycles)
    except (loop_post.PostError, ValueError) as error:
        print(f"compare_runs: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if not math.isfinite(result["input_referred_uv"]):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
