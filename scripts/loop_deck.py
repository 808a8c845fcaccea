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
MODES = ("normal", "swap", "zero")
WINDOW_LEAD_NS = PERIOD_NS / 2

# Start near the steady common modes, as the short decks do
INITIAL_CONDITIONS = [
    "* start near the steady common modes",
    ".ic v(xm.int1p)={vcm} v(xm.int1n)={vcm} v(xm.int2p)={vcm} v(xm.int2n)={vcm}",
    ".ic v(xm.xi1.cmfb)=0.7 v(xm.xi2.cmfb)=0.7",
    ".ic v(xm.xi1.sump)=0.2 v(xm.xi1.sumn)=0.2 v(xm.xi2.sump)=0.2 v(xm.xi2.sumn)=0.2",
]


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


def parse_modes(text):
    # CYCLE:MODE pairs, the first at cycle 0
    modes = []
    for item in text.split(","):
        cycle, _, mode = item.partition(":")
        mode = mode.strip().lower()
        if mode not in MODES:
            raise DeckError(f"--mux mode '{mode}' is not one of {', '.join(MODES)}")
        modes.append((int(cycle), mode))
    if modes[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(modes, modes[1:])):
        raise DeckError(f"--mux must start at cycle 0 and rise: '{text}'")
    return modes


def mux_sources(modes):
    # ZERO and SWAP levels, each change taking effect a quarter period before its cycle
    lines = []
    for name, node, mode in (("Vzr", "zrs", "zero"), ("Vsw", "sws", "swap")):
        level = ["0", "{vdd}"]
        points = ["0", level[modes[0][1] == mode]]
        for (_, before), (cycle, after) in zip(modes, modes[1:]):
            edge = FIRST_EDGE_NS + cycle * PERIOD_NS - PERIOD_NS / 4
            points += [f"{edge:.3f}n", level[before == mode], f"{edge + 2:.3f}n", level[after == mode]]
        lines.append(f"{name} {node} 0 pwl({' '.join(points)})")
    return lines + ["Rzr zrs zero 1k", "Rsw sws swap 1k"]


def window_measures(first, count):
    # Supply power and reference currents over the codes of one window
    start = FIRST_EDGE_NS + first * PERIOD_NS - WINDOW_LEAD_NS
    end = start + count * PERIOD_NS
    span = f"from={start:.2f}n to={end:.2f}n"
    return ["* supply power and reference currents over the averaged codes",
            f"meas tran vsup_window avg v(vdd) {span}",
            f"meas tran isup_window avg i(Vdd) {span}",
            f"meas tran irp_window avg i(Vrp) {span}",
            f"meas tran irn_window avg i(Vrn) {span}",
            "let window_power = -1e6*isup_window*vsup_window",
            "let vrefp_window = -1e6*irp_window",
            "let vrefn_window = -1e6*irn_window",
            'echo "window_power_uw = $&window_power"',
            'echo "vrefp_window_ua = $&vrefp_window"',
            'echo "vrefn_window_ua = $&vrefn_window"']


def insert_before(lines, pattern, new_lines, what):
    for index, line in enumerate(lines):
        if re.match(pattern, line, re.I):
            return lines[:index] + new_lines + lines[index:]
    raise DeckError(f"the deck has no {what}")


def drop_late_windows(lines, stop_ns):
    # Drop the averages whose window passes the stop, and every line that uses them
    dropped, kept = set(), []
    for line in lines:
        window = re.match(r"\s*meas\s+tran\s+(\w+)\s+avg\s.*\bto=([\d.]+)n\s*$", line, re.I)
        if window and float(window[2]) > stop_ns:
            dropped.add(window[1].lower())
            continue
        words = {word.lower() for word in re.findall(r"\w+", line)}
        if dropped & words:
            defined = re.match(r"\s*let\s+(\w+)\s*=", line, re.I)
            if defined:
                dropped.add(defined[1].lower())
            continue
        kept.append(line)
    return kept, sorted(dropped)


def derive(text, cycles, sine=None, levels=None, fine=False, modes=None, initial=False,
           window=None):
    lines = text.splitlines()
    # Drop the Vin source, then put both new sources where Vip was
    if sine is not None or levels is not None:
        sources = sine_sources(*sine) if sine is not None else pwl_sources(levels)
        lines = replace_line(lines, r"Vin\s", [], "Vin source")
        lines = replace_line(lines, r"Vip\s", sources, "Vip source")

    # Drive the input multiplexer by cycle
    if modes is not None:
        lines = replace_line(lines, r"\*\s*input multiplexer", ["* input multiplexer by cycle"],
                             "input multiplexer comment")
        lines = replace_line(lines, r"Rzr\s", [], "Rzr resistor")
        lines = replace_line(lines, r"Rsw\s", [], "Rsw resistor")
        lines = replace_line(lines, r"Vmx\s", mux_sources(modes), "Vmx source")

    # Stop after the last cycle
    stop = f"{stop_time_ns(cycles):.1f}n"
    found = 0
    for index, line in enumerate(lines):
        if re.match(r"\s*(tran|meas)\s", line, re.I):
            lines[index], count = re.subn(r"\b218571\.7n\b", stop, line)
            found += count
    if found != 3:
        raise DeckError(f"expected the stop time 218571.7n three times, found it {found} times")
    lines, dropped = drop_late_windows(lines, stop_time_ns(cycles))
    if dropped:
        progress(f"dropped {' '.join(dropped)}, whose windows end after the run")

    # Measure one window of codes
    if window is not None:
        first, count = window
        if first < 1 or first + count > cycles:
            raise DeckError(f"the window of {count} cycles from cycle {first} is not inside "
                            f"{cycles} cycles")
        for index, line in enumerate(lines):
            if re.match(r"\s*tran\s", line, re.I):
                lines = lines[:index + 1] + [""] + window_measures(first, count) + lines[index + 1:]
                break

    # Start from the steady common modes
    if initial:
        lines = insert_before(lines, r"\s*\.control\s*$", INITIAL_CONDITIONS + [""],
                              ".control line")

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
    parser.add_argument("--mux", help="input multiplexer mode by cycle, as 0:normal,160:swap,304:zero")
    parser.add_argument("--initial", action="store_true",
                        help="start near the steady common modes")
    parser.add_argument("--window", nargs=2, type=int, metavar=("FIRST", "COUNT"),
                        help="also measure power and reference currents over these cycles")
    options = parser.parse_args(arguments)
    try:
        if (options.sine is None) == (options.levels is None):
            raise DeckError("give exactly one of --sine and --levels")
        if options.cycles < 20:
            raise DeckError("--cycles must be at least 20")
        levels = parse_levels(options.levels) if options.levels else None
        modes = parse_modes(options.mux) if options.mux else None
        if modes and modes[-1][0] >= options.cycles:
            raise DeckError(f"the last --mux change at cycle {modes[-1][0]} is past the run")
        if options.sine and not (0 < options.sine[1] <= 2.4 and options.sine[0] > 0):
            raise DeckError(f"the sine {options.sine} is out of range")
        with open(options.deck) as handle:
            text = derive(handle.read(), options.cycles, options.sine, levels, options.fine, modes,
                          options.initial, options.window)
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
