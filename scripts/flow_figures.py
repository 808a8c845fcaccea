#!/usr/bin/env python3
# Logic flow figures

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# Buses whose worst delay at the fast corner each design's flow reports, as
# FAST_ARRIVAL_PORTS in flow/DESIGN.mk
FAST_ARRIVALS = {"encoder": ("sel",), "decimator": ()}

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.M)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
CORNER = re.compile(r"^Corner: (\S+)", re.M)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", re.M)


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a number")
    return value


def check_corner(report, corner, what):
    corners = CORNER.findall(report)
    if not corners or set(corners) != {corner}:
        raise ReportError(f"{what}: paths at {sorted(set(corners))}, not at {corner}")


def slacks(report, corner, what):
    """Every path slack in an OpenSTA path report of one corner."""
    found = []
    for value, state in SLACK.findall(report):
        slack = number(value, what)
        if (slack < 0) != (state == "VIOLATED"):
            raise ReportError(f"{what}: slack {value} marked {state}")
        found.append(slack)
    if not found:
        raise ReportError(f"{what}: no slack")
    check_corner(report, corner, what)
    return found


def arrival(report, port, corner, what):
    """Data arrival time of a path report that ends on the port."""
    check_corner(report, corner, what)
    endpoints = ENDPOINT.findall(report)
    if len(endpoints) != 1 or not endpoints[0].startswith(port + "["):
        raise ReportError(f"{what}: expected one path to {port}, found {endpoints}")
    times = [number(value, what) for value in ARRIVAL.findall(report)]
    if not times or times[0] < 0:
        raise ReportError(f"{what}: no arrival time")
    return times[0]


def total_power_uw(report, what):
    """Total power of an OpenSTA power report, in microwatts."""
    if "Power (Watts)" not in report:
        raise ReportError(f"{what}: no power table in watts")
    rows = POWER_TOTAL.findall(report)
    if len(rows) != 1:
        raise ReportError(f"{what}: no single total row")
    internal, switching, leakage, total = (number(value, what) for value in rows[0].split())
    if abs(internal + switching + leakage - total) > 0.01 * abs(total):
        raise ReportError(f"{what}: the total is not the sum of its parts")
    return total * 1e6


def route_violations(drc_report, metrics, what):
    """Violations in the router's last report, checked against its metric."""
    count = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"{what}: no {key} in the metrics")
    if metrics[key] != count:
        raise ReportError(f"{what}: {count} in the report, {metrics[key]} in the metrics")
    return count


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def progress(message):
    print(f"flow_figures: {message}", file=sys.stderr, flush=True)


def figures(design, work):
    if design not in FAST_ARRIVALS:
        raise ReportError(f"no design {design}")
    results = Path("sky130hd") / design / "base"
    sta = work / "final_sta"
    progress(f"reading the reports of {design} in {work}")
    result = {}

    # Worst slack of each check over the corners
    for check in ("setup", "hold"):
        worst = {corner: min(slacks(read(sta / f"{check}_{corner}.rpt"), corner,
                                    f"{check} {corner}"))
                 for corner in CORNERS}
        result[f"{check}_slack_ns"] = min(worst.values())
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = worst[corner]

    # Constraints as read
    unchecked = read(sta / "check_setup.rpt").strip()
    if unchecked:
        raise ReportError(f"check_setup: {unchecked.splitlines()[0]}")

    # Buses at the fast corner
    for port in FAST_ARRIVALS[design]:
        result[f"{port}_fast_delay_ns"] = arrival(read(sta / f"{port}_fast.rpt"), port, "fast",
                                                  f"{port}_fast")

    # Router
    drc = read(work / "reports" / results / "5_route_drc.rpt")
    route = read_metrics(work / "logs" / results / "5_2_route.json")
    result["route_violations"] = route_violations(drc, route, "route")

    # Cells, area and power
    finish = read_metrics(work / "logs" / results / "6_report.json")
    try:
        taps = finish["finish__design__instance__count__class:tap_cell"]
        result["cell_count"] = finish["finish__design__instance__count__stdcell"] - taps
        result["cell_area_um2"] = (finish["finish__design__instance__area__stdcell"]
                                   - finish["finish__design__instance__area__class:tap_cell"])
        result["die_area_um2"] = finish["finish__design__die__area"]
    except KeyError as key:
        raise ReportError(f"finish metrics: no {key}") from None
    for corner in CORNERS:
        result[f"power_{corner}_uw"] = total_power_uw(read(sta / f"power_{corner}.rpt"),
                                                      f"power {corner}")
    return result


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flow_figures.py DESIGN WORK_HOME")
    try:
        result = figures(sys.argv[1], Path(sys.argv[2]))
    except ReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
