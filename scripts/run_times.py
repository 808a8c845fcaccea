#!/usr/bin/env python3
# Wall and analysis time of each sign-off run

import argparse
import os
import re
import subprocess
import sys
import tomllib

DEFAULT_MINUTES = 30
LOGS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def bench_minutes(config):
    # Each bench's time limit, following includes
    minutes = {}
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include")
    for path in [included] if isinstance(included, str) else included or []:
        minutes.update(bench_minutes(path))
    for bench in data.get("bench", []):
        minutes[bench["name"]] = bench.get("minutes", DEFAULT_MINUTES)
    return minutes


def analysis_seconds(text):
    values = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    return sum(float(value) for value in values) if values else None


def wall_seconds(path):
    # From the log's creation, when the run starts writing, to its last write
    result = subprocess.run(["stat", "-c", "%W %Y", path], capture_output=True, text=True)
    fields = result.stdout.split()
    if result.returncode != 0 or len(fields) != 2 or int(fields[0]) <= 0:
        raise TimesError(f"{path}: the file system gives no creation time")
    return int(fields[1]) - int(fields[0])


def runs(folder):
    # Every BENCH/CORNER folder with a log below the spec folder
    found = []
    for bench in sorted(os.listdir(folder)):
        bench_path = os.path.join(folder, bench)
        if not os.path.isdir(bench_path):
            continue
        for corner in sorted(os.listdir(bench_path)):
            for log in LOGS:
                path = os.path.join(bench_path, corner, log)
                if os.path.isfile(path):
                    found.append((bench, corner, path))
                    break
    return found


def table(folder, minutes, wall=wall_seconds):
    rows = []
    for bench, corner, path in runs(folder):
        with open(path, errors="replace") as handle:
            analysis = analysis_seconds(handle.read())
        limit = minutes.get(bench)
        if limit is None:
            raise TimesError(f"bench {bench} is not in the configuration")
        seconds = wall(path)
        rows.append((bench, corner, seconds / 60, None if analysis is None else analysis / 60,
                     limit, seconds / 60 > limit / 2))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="wall and analysis time of each sign-off run")
    parser.add_argument("config")
    parser.add_argument("folder", help="the spec folder of a sign-off run")
    options = parser.parse_args(arguments)
    try:
        if not os.path.isdir(options.folder):
            raise TimesError(f"no folder {options.folder}")
        rows = table(options.folder, bench_minutes(options.config))
        if not rows:
            raise TimesError(f"no run logs below {options.folder}")
    except (TimesError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"run_times: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<16} {'corner':<16} {'wall min':>9} {'analysis min':>13} {'limit':>6}")
    for bench, corner, wall, analysis, limit, over in rows:
        analysis_text = "-" if analysis is None else f"{analysis:.1f}"
        mark = "  over half the limit" if over else ""
        print(f"{bench:<16} {corner:<16} {wall:9.1f} {analysis_text:>13} {limit:6d}{mark}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
