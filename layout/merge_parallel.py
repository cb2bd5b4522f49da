#!/usr/bin/env python3
"""Merge identical parallel devices of an extracted netlist into one instance with m=N."""

import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")

# Kit models whose subcircuit takes mult, which scales only the mismatch. A merged group
# gets mult=N beside m=N so its mismatch spread is that of N devices, not of one.
TAKES_MULT = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_", "sky130_fd_pr__cap_mim_", "sky130_fd_pr__res_")

# Terminals that can be exchanged, with the parameters that go with them
MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
SOURCE_DRAIN_PAIRS = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))


class MergeError(Exception):
    pass


def parse_device(line, number):
    tokens = line.split()
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise MergeError(f"line {number}: no model in '{line}'")
    name, nodes, model = tokens[0], tokens[1:split - 1], tokens[split - 1]
    parameters = {}
    for token in tokens[split:]:
        match = PARAMETER.match(token)
        if not match:
            raise MergeError(f"line {number}: unreadable parameter '{token}'")
        key = match[1].lower()
        if key in parameters:
            raise MergeError(f"line {number}: {key} given twice")
        if key in ("m", "mult", "vm"):
            raise MergeError(f"line {number}: {name} already carries {key}")
        parameters[key] = match[2]
    if not model.startswith("sky130_fd_pr__"):
        raise MergeError(f"line {number}: {name} has no kit model ({model})")
    return name, nodes, model, parameters


def canonical(nodes, model, parameters):
    """The device as a key, with exchangeable terminals in one order.

    Every parameter is part of the key, junction areas too, so that no merge changes the
    circuit. Magic gives a shared diffusion's whole area to one finger, and BSIM4 clips a
    finger's sidewall perimeter at zero, so averaging areas over unequal fingers would not be exact."""
    nodes, parameters = list(nodes), dict(parameters)
    if model.startswith(MOS):
        if len(nodes) != 4:
            raise MergeError(f"{model} with {len(nodes)} nodes, 4 expected")
        if nodes[2] < nodes[0]:
            nodes[0], nodes[2] = nodes[2], nodes[0]
            for drain, source in SOURCE_DRAIN_PAIRS:
                drain_value, source_value = parameters.pop(drain, None), parameters.pop(source, None)
                if drain_value is not None:
                    parameters[source] = drain_value
                if source_value is not None:
                    parameters[drain] = source_value
    elif model.startswith("sky130_fd_pr__res_"):
        if len(nodes) != 3:
            raise MergeError(f"{model} with {len(nodes)} nodes, 3 expected")
        nodes[:2] = sorted(nodes[:2])
    return (model, tuple(nodes), tuple(sorted(parameters.items())))


def merge(text):
    """Return the merged netlist and the device counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in an extracted netlist")
    starts = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("one flat .subckt expected")

    groups, order, kept = {}, [], []
    for number, line in enumerate(lines[starts[0] + 1:ends[0]], start=starts[0] + 2):
        if not line.strip() or line.startswith("*"):
            kept.append(line)
        elif line[0] in "Xx":
            name, nodes, model, parameters = parse_device(line, number)
            key = canonical(nodes, model, parameters)
            if key not in groups:
                groups[key] = [line, 0]
                order.append(key)
                kept.append(key)
            groups[key][1] += 1
        elif line[0] in "Cc":
            if len(line.split()) != 4:
                raise MergeError(f"line {number}: capacitor '{line}' is not 'name node node value'")
            kept.append(line)
        else:
            raise MergeError(f"line {number}: unexpected element '{line}'")
    if not order:
        raise MergeError("no devices")

    body = []
    for item in kept:
        if isinstance(item, str):
            body.append(item)
            continue
        line, count = groups[item]
        if count > 1:
            line += f" m={count}"
            if item[0].startswith(TAKES_MULT):
                line += f" mult={count}"
        body.append(line)
    devices = sum(count for _, count in groups.values())
    merged = lines[:starts[0] + 1] + body + lines[ends[0]:]
    return "\n".join(merged) + "\n", devices, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, MergeError) as error:
        sys.exit(f"merge_parallel: {source}: {error}")
    header = f"* generated by layout/merge_parallel.py from {source}: identical parallel devices merged\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"merge_parallel: {before} devices in {source}, {after} in {target}")


if __name__ == "__main__":
    main(sys.argv)
