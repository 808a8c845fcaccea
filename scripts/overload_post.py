#!/usr/bin/env python3
# Overload recovery

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_post  # noqa: E402

START_CYCLES = 16
OVERLOAD_CYCLES = 64
RETURN_CYCLE = START_CYCLES + OVERLOAD_CYCLES
OVERLOAD_VOLTS = 1.2
RETURN_VOLTS = 0.5
TOLERANCE_MV = 10.0
SWING_FILE = "loop_swing.txt"
SWING_COLUMNS = ("time", "int1", "int2")


def progress(message):
    print(f"overload_post: {message}", file=sys.stderr, flush=True)


def overload_input(cycles):
    """Differential input of each cycle: 0 V, then +1.2 V for 64 cycles, then +0.5 V."""
    if cycles <= RETURN_CYCLE:
        raise loop_post.PostError(f"{cycles} cycles end before the input returns at cycle {RETURN_CYCLE}")
    signal = np.zeros(cycles)
    signal[START_CYCLES:RETURN_CYCLE] = OVERLOAD_VOLTS
    signal[RETURN_CYCLE:] = RETURN_VOLTS
    return signal


def check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.number):
        raise loop_post.PostError("the codes are not one row of numbers")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)) or np.any(np.abs(codes) > 4):
        raise loop_post.PostError("the codes are not whole numbers from -4 to +4")
    return codes.astype(int)


def window_means(codes, start=RETURN_CYCLE):
    """Weighted mean (mV) of the 128 codes from start + k, for every k whose window fits."""
    codes = check_codes(codes)
    count = len(codes) - start - loop_post.WINDOW + 1
    if start < 0 or count < 1:
        raise loop_post.PostError(f"{len(codes)} codes hold no window of {loop_post.WINDOW} "
                                  f"from cycle {start}")
    return np.array([loop_post.weighted_mean_mv(codes[start + k:start + k + loop_post.WINDOW])
                     for k in range(count)])


def recovery_cycles(codes, start=RETURN_CYCLE, level_mv=1e3 * RETURN_VOLTS,
                    tolerance_mv=TOLERANCE_MV):
    """Cycles that the loop takes to convert again after an overload.

    codes[start] is the code of the first cycle whose input is back at the
    level. Window k is the 128 codes from codes[start + k], weighted with
    w[n] = min(n + 1, 128 - n) as in loop_post.weighted_mean_mv. The count is
    the least k >= 0 such that window k and every later window that ends inside
    the record read within tolerance_mv of level_mv (a boundary value counts
    as within). A loop that converts from the first cycle gives 0. None means
    that the last window of the record still misses, so the loop has not
    recovered. A record that holds no whole window raises PostError.
    """
    means = window_means(codes, start)
    outside = np.nonzero(np.abs(means - level_mv) > tolerance_mv)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(means) - 1:
        return None
    return int(outside[-1]) + 1


def saturated_cycles(codes, start=RETURN_CYCLE):
    """Consecutive codes of +4 or -4 from codes[start], the first cycle back at the level.

    The window count above passes a window whose first dozen or so codes are
    still at full scale, so this count shows how long the loop stays saturated.
    """
    codes = check_codes(codes)
    if not 0 <= start < len(codes):
        raise loop_post.PostError(f"{len(codes)} codes end before cycle {start}")
    inside = np.nonzero(np.abs(codes[start:]) != 4)[0]
    return int(inside[0]) if len(inside) else len(codes) - start


def read_swing(path):
    # Differential outputs of both integrators on the sample grid
    if not os.path.isfile(path):
        raise loop_post.PostError(f"no swing file {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines or [loop_post.column_name(name) for name in lines[0].split()] != list(SWING_COLUMNS):
        raise loop_post.PostError(f"{path} does not have the columns {' '.join(SWING_COLUMNS)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise loop_post.PostError(f"{path} holds a line that does not parse") from None
    if data.ndim != 2 or data.shape[1] != len(SWING_COLUMNS) or len(data) < 2:
        raise loop_post.PostError(f"{path} is not a table of {len(SWING_COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise loop_post.PostError(f"{path} holds NaN or infinite values")
    return data


def swing_figures(data):
    figures = []
    for column, name in ((1, "int1"), (2, "int2")):
        figures += [(f"{name}_high_v", float(np.max(data[:, column]))),
                    (f"{name}_low_v", float(np.min(data[:, column])))]
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="overload recovery of a loop run")
    parser.add_argument("--cycles", type=int, required=True, help="cycles in the run")
    parser.add_argument("--swing", action="store_true",
                        help=f"also read the integrator outputs from {SWING_FILE}")
    options = parser.parse_args(arguments)
    try:
        overload_input(options.cycles)
        folder, codes = loop_post.run_codes(options.cycles)

        # Slide the window over the cycles after the return
        means = window_means(codes)
        np.savetxt(os.path.join(folder, "window_means.txt"), means, fmt="%.4f")
        recovery = recovery_cycles(codes)
        overload = codes[START_CYCLES:RETURN_CYCLE]
        figures = [("overload_full_codes", int(np.sum(overload == 4))),
                   ("overload_saturated_cycles", saturated_cycles(codes)),
                   ("first_window_mv", means[0]), ("last_window_mv", means[-1])]
        if options.swing:
            figures += swing_figures(read_swing(os.path.join(folder, SWING_FILE)))
    except (loop_post.PostError, ValueError, OSError) as error:
        print(f"overload_post: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if recovery is None:
        print(f"overload_post: FAILED: the loop has not recovered; the last of {len(means)} "
              f"windows reads {means[-1]:.2f} mV", file=sys.stderr)
        return 1
    print(f"overload_recovery_cycles = {recovery}")
    progress(f"windows from cycle {RETURN_CYCLE + recovery} on stay within {TOLERANCE_MV:g} mV "
             f"of {1e3 * RETURN_VOLTS:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
