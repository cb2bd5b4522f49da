#!/usr/bin/env python3
"""Write the open-loop cores for the tail bench from spice/vco_core.sp.

The devices tagged "$ tag:tail" (two tail sources), "$ tag:c1" (the source capacitor)
and "$ tag:aac" (the amplitude control) are found by their tags. Both cores drop the
amplitude control, so the bench sets the tails' current itself. vco_core_open keeps the
split tails and C1. vco_core_merged also drops the capacitor and joins the two tail
nodes, so the pair shares a single common-source node as in a plain cross-coupled core.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "vco_core.sp"
TARGETS = {
    "open": ROOT / "build" / "tail" / "vco_core_open.sp",
    "merged": ROOT / "build" / "tail" / "vco_core_merged.sp",
}
TAG = re.compile(r"\$\s*tag:(\w+)\s*$")


def fail(message):
    sys.exit(f"merge_tails: {message}")


def tagged(lines, name):
    return [number for number, line in enumerate(lines) if (match := TAG.search(line)) and match[1] == name]


def build(text, merged):
    lines = text.split("\n")
    tails = tagged(lines, "tail")
    capacitors = tagged(lines, "c1")
    control = tagged(lines, "aac")
    if len(tails) != 2:
        fail(f"{SOURCE} has {len(tails)} lines tagged tag:tail, 2 expected")
    if len(capacitors) != 1:
        fail(f"{SOURCE} has {len(capacitors)} lines tagged tag:c1, 1 expected")
    drains = [lines[number].split()[1] for number in tails]
    if drains[0] == drains[1]:
        fail(f"the tagged tails already share the node {drains[0]}")
    capacitor_nodes = set(lines[capacitors[0]].split()[1:3])
    if capacitor_nodes != set(drains):
        fail(f"the tagged capacitor sits on {sorted(capacitor_nodes)}, not between the tail nodes {drains}")
    headers = [number for number, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+vco_core\s", line)]
    ends = [number for number, line in enumerate(lines) if re.match(r"(?i)\.ends\b", line)]
    if len(headers) != 1 or len(ends) != 1:
        fail(f"{SOURCE} must hold exactly one .subckt vco_core and one .ends")
    if not control:
        fail(f"{SOURCE} has no lines tagged tag:aac")

    name = "vco_core_merged" if merged else "vco_core_open"
    title = "with the tails joined, the source capacitor and" if merged else "with"
    dropped = set(control) | ({capacitors[0]} if merged else set())
    out = []
    for number, line in enumerate(lines):
        if number in dropped:
            continue
        if number == 0:
            out.append(f"* {name}: vco_core {title} the amplitude control removed, generated")
            continue
        if number == headers[0]:
            line = re.sub(r"(?i)^\.subckt\s+vco_core\b", f".subckt {name}", line)
        elif number == ends[0]:
            line = f".ends {name}"
        elif merged and line and line[0] not in "*+.":
            words = line.split()
            line = " ".join(drains[0] if word == drains[1] else word for word in words)
        out.append(line)
    return "\n".join(out)


def main():
    if not SOURCE.exists():
        fail(f"{SOURCE} is missing")
    text = SOURCE.read_text()
    for kind, target in TARGETS.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(build(text, kind == "merged"))
        print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
