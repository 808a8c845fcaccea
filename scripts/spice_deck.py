#!/usr/bin/env python3
# Decks with the sign-off models and cells

import os
import re
import subprocess

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|no such command|undefined parameter", re.I)


class ComposeError(Exception):
    pass


class RunError(Exception):
    pass


def compose(text, header, netlist, sparse=True, root=None):
    # Drop the deck's own copies of the cells, and select the sparse solver when asked
    root = root or os.getcwd()
    with open(netlist) as handle:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            if os.path.splitext(os.path.basename(match[1]))[0] in cells:
                continue
            line = f".include {os.path.abspath(os.path.join(root, match[1]))}"
        body.append(line.replace("$ROOT", root))
        if line.strip().lower() == ".control":
            body += (["option sparse"] if sparse else []) + ["set num_threads=1"]
    if ".control" not in [line.strip().lower() for line in body]:
        raise ComposeError("has no .control section")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(deck, folder, log, niceness=None):
    # Run one deck in its folder, keep its log, and fail on a nonzero exit or an error line
    command = ["ngspice", "-b", deck]
    if niceness is not None:
        command = ["nice", "-n", str(niceness)] + command
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        raise RunError(f"ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")
    return text
