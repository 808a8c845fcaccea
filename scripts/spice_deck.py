#!/usr/bin/env python3
# Decks with the sign-off models and cells

import os
import re


class ComposeError(Exception):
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
