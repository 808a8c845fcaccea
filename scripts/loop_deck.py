#!/usr/bin/env python3
# Loop bench variants for runs outside CI

import argparse
import math
import re
import sys

PERIOD_NS = 488.28125
FIRST_EDGE_NS = 10.0
STOP_AFTER_LAST_NS = 300.0
VCM = 0.8


class DeckError(Exception):
    pass


def progress(message):
    print(f"loop_deck: {message}", file=sys.stderr, flush=True)


def stop_time_ns(cycles):
    # Past the sample point of the last cycle and before the next one starts
    return FIRST_EDGE_NS + (cycles - 1) * PERIOD_NS + STOP_AFTER_LAST_NS


def replace_line(lines, pattern, new_lines, what):
    # Replace one line, with its continuation lines, by new lines
    for index, line in enumerate(lines):
        if re.match(pattern, line, re.I):
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            return lines[:index] + new_lines + lines[end:]
    raise DeckError(f"the deck has no {what}")


def sine_sources(frequency, amplitude):
    half = amplitude / 2
    return [f"Vip vips 0 sin({VCM} {half:.9g} {frequency:.9g} 0 0 0)",
            f"Vin vins 0 sin({VCM} {half:.9g} {frequency:.9g} 0 0 180)"]


def pwl_sources(levels):
    # Differential levels, each taking effect a quarter period before its cycle
    points_p, points_n = ["0", f"{VCM + levels[0][1] / 2:.6g}"], ["0", f"{VCM - levels[0][1] / 2:.6g}"]
    previous = levels[0][1]
    for cycle, volts in levels[1:]:
        edge = FIRST_EDGE_NS + cycle * PERIOD_NS - PERIOD_NS / 4
        for points, sign in ((points_p, 1), (points_n, -1)):
            points += [f"{edge:.3f}n", f"{VCM + sign * previous / 2:.6g}",
                       f"{edge + 2:.3f}n", f"{VCM + sign * volts / 2:.6g}"]
        previous = volts
    return [f"Vip vips 0 pwl({' '.join(points_p)})", f"Vin vins 0 pwl({' '.join(points_n)})"]


def parse_levels(text):
    # CYCLE:VOLTS pairs, the first at cycle 0
    levels = []
    for item in text.split(","):
        cycle, _, volts = item.partition(":")
        levels.append((int(cycle), float(volts)))
    if not levels or levels[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(levels, levels[1:])):
        raise DeckError(f"--levels must start at cycle 0 and rise: '{text}'")
    return levels


def derive(text, cycles, sine=None, levels=None, fine=False):
    lines = text.splitlines()
    # Drop the Vin source, then put both new sources where Vip was
    if sine is not None or levels is not None:
        sources = sine_sources(*sine) if sine is not None else pwl_sources(levels)
        lines = replace_line(lines, r"Vin\s", [], "Vin source")
        lines = replace_line(lines, r"Vip\s", sources, "Vip source")

    # Stop after the last cycle
    stop = f"{stop_time_ns(cycles):.1f}n"
    found = 0
    for index, line in enumerate(lines):
        if re.match(r"\s*(tran|meas)\s", line, re.I):
            lines[index], count = re.subn(r"\b218571\.7n\b", stop, line)
            found += count
    if found != 3:
        raise DeckError(f"expected the stop time 218571.7n three times, found it {found} times")

    # Tighten the tolerances and drop bypass
    if fine:
        lines = replace_line(lines, r"\.option\s+bypass=1", [".option bypass=0 reltol=1e-5"],
                             ".option bypass=1 line")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write a variant of the loop bench")
    parser.add_argument("deck")
    parser.add_argument("output")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--sine", nargs=2, type=float, metavar=("HZ", "VOLTS"),
                        help="differential sine input of this frequency and amplitude")
    parser.add_argument("--levels", help="differential DC input by cycle, as 0:0,16:1.2,80:0.5")
    parser.add_argument("--fine", action="store_true", help="reltol = 1e-5 and bypass off")
    options = parser.parse_args(arguments)
    try:
        if (options.sine is None) == (options.levels is None):
            raise DeckError("give exactly one of --sine and --levels")
        if options.cycles < 20:
            raise DeckError("--cycles must be at least 20")
        levels = parse_levels(options.levels) if options.levels else None
        if options.sine and not (0 < options.sine[1] <= 2.4 and options.sine[0] > 0):
            raise DeckError(f"the sine {options.sine} is out of range")
        with open(options.deck) as handle:
            text = derive(handle.read(), options.cycles, options.sine, levels, options.fine)
        with open(options.output, "w") as handle:
            handle.write(text)
    except (DeckError, OSError, ValueError) as error:
        print(f"loop_deck: FAILED: {error}", file=sys.stderr)
        return 1
    progress(f"wrote {options.output}, {options.cycles} cycles, stop at "
             f"{stop_time_ns(options.cycles):.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
