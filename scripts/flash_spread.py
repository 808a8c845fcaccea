#!/usr/bin/env python3
# Flash threshold spread over mismatch samples

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

COMPARATORS = 8
FIGURE = re.compile(r"^\s*(th[1-8]_mv|missing_samples)\s*=\s*(\S+)\s*$")


class SpreadError(Exception):
    pass


def progress(message):
    print(f"flash_spread: {message}", file=sys.stderr, flush=True)


def read_log(path):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpreadError(f"{path}: {name} reads {text!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{path}: {name} is {text}")
        figures[name] = value

    # Every threshold found, and every decision read
    absent = [f"th{k}_mv" for k in range(1, COMPARATORS + 1) if f"th{k}_mv" not in figures]
    if absent:
        raise SpreadError(f"{path} lacks {' '.join(absent)}")
    if figures.get("missing_samples", 1) != 0:
        raise SpreadError(f"{path}: missing_samples is not 0")
    return [figures[f"th{k}_mv"] for k in range(1, COMPARATORS + 1)]


def find_logs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"no folder {folder}")
    logs = sorted(folder.glob("*/run.log"))
    if not logs:
        raise SpreadError(f"no run.log under {folder}")
    return logs


def spread(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.ndim != 2 or thresholds.shape[1] != COMPARATORS:
        raise SpreadError(f"expected {COMPARATORS} thresholds a sample")
    if thresholds.shape[0] < 2:
        raise SpreadError("a spread needs two samples or more")
    return thresholds.mean(axis=0), thresholds.std(axis=0, ddof=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean and sigma of each flash threshold")
    parser.add_argument("folder", help="folder holding one sample folder with a run.log each")
    parser.add_argument("--expect", type=int, help="number of samples that must be there")
    args = parser.parse_args(argv)

    try:
        # Read every sample
        logs = find_logs(args.folder)
        progress(f"reading {len(logs)} samples under {args.folder}")
        if args.expect is not None and len(logs) != args.expect:
            raise SpreadError(f"{len(logs)} samples, expected {args.expect}")
        thresholds = [read_log(log) for log in logs]

        # Mean and sigma of each comparator
        mean, sigma = spread(thresholds)
    except SpreadError as error:
        progress(f"error: {error}")
        return 1

    for k in range(COMPARATORS):
        print(f"th{k + 1}_mean_mv = {mean[k]:.3f}")
        print(f"th{k + 1}_sigma_mv = {sigma[k]:.3f}")
    print(f"th_sigma_max_mv = {sigma.max():.3f}")
    print(f"samples = {len(thresholds)}")
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
