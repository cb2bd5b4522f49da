#!/usr/bin/env python3
"""The tail bench's open-loop cores, cut by net names from a vco_core netlist (schematic or extraction)."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "spice" / "vco_core.sp"
TARGETS = {
    "vco_core_open": ROOT / "build" / "tail" / "vco_core_open.sp",
    "vco_core_merged": ROOT / "build" / "tail" / "vco_core_merged.sp",
}

CELL = "vco_core"
SOURCES = ("src_p", "src_n")
TAIL_GATE = "tail_gate"
GROUND = "vss"

# The amplitude control is every device reached from these nets without crossing the
# nets it shares with the rest of the core (the ports, pbias and ntail). Extracted
# resistors come in pieces with nets of their own, and the search takes those along.
AMPLITUDE_NETS = ("det_p", "det_n", "vpeak", "vrep", "vtap", "vset", "vbase", "cmp_s", "cmp_sa", "cmp_sb", "load",
                  "steal", "int")
SHARED_NETS = ("pbias", "ntail")

TWO_TERMINALS = "CRL"


class CoreError(Exception):
    pass


class Element:
    """One element line of the subcircuit, its nets apart from the rest of its words."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        kind = self.name[0].upper()
        if kind == "X":
            named = [index for index, word in enumerate(words) if "=" in word]
            end = named[0] if named else len(words)
            if end < 3:
                raise CoreError(f"can't read the instance {line!r}")
            self.model = words[end - 1]
            self.nets = words[1:end - 1]
            self.rest = words[end - 1:]
        elif kind in TWO_TERMINALS:
            if len(words) < 4:
                raise CoreError(f"can't read the element {line!r}")
            self.model = kind
            self.nets = words[1:3]
            self.rest = words[3:]
        elif kind == "M":
            if len(words) < 6:
                raise CoreError(f"can't read the transistor {line!r}")
            self.model = words[5]
            self.nets = words[1:5]
            self.rest = words[5:]
        else:
            raise CoreError(f"unexpected element {self.name} in {CELL}")

    def text(self, rename=None):
        rename = rename or {}
        return " ".join([self.name, *(rename.get(net, net) for net in self.nets), *self.rest])


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise CoreError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(text, name=CELL):
    """The ports and element lines of the one .subckt name in text."""
    lines = logical_lines(text)
    heads = [number for number, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}(\s|$)", line)]
    if len(heads) != 1:
        raise CoreError(f"found {len(heads)} .subckt {name}, 1 expected")
    ports = lines[heads[0]].split()[2:]
    body = []
    for line in lines[heads[0] + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            return ports, body
        if re.match(r"(?i)\.subckt\b", line):
            raise CoreError(f".subckt {name} holds another .subckt")
        body.append(line)
    raise CoreError(f".subckt {name} has no .ends")


def tails(elements):
    """Each source net's tail devices: nfets gated by the tail gate from that net to ground."""
    found = {source: [] for source in SOURCES}
    for element in elements:
        if element.name[0].upper() != "X" or "nfet" not in element.model or len(element.nets) != 4:
            continue
        drain, gate, source, _ = element.nets
        for net in SOURCES:
            if gate == TAIL_GATE and {drain, source} == {net, GROUND}:
                found[net].append(element)
    for net, devices in found.items():
        if not devices:
            raise CoreError(f"no tail device on {net}: an nfet from {net} to {GROUND} gated by {TAIL_GATE}")
    return found


def source_capacitors(elements):
    """C1: the MIM capacitors between the two source nets."""
    found = [element for element in elements
             if element.name[0].upper() == "X" and "cap_mim" in element.model and set(element.nets) == set(SOURCES)]
    if not found:
        raise CoreError(f"no MIM capacitor between {SOURCES[0]} and {SOURCES[1]} (C1)")
    return found


def amplitude_control(elements, ports):
    """The elements of the amplitude control, and its nets."""
    present = {net for element in elements for net in element.nets}
    missing = [net for net in AMPLITUDE_NETS if net not in present]
    if missing:
        raise CoreError(f"the amplitude control's nets {', '.join(missing)} are not in {CELL}")
    boundary = set(ports) | set(SHARED_NETS)
    nets = set(AMPLITUDE_NETS)
    grown = True
    while grown:
        grown = False
        for element in elements:
            if element.name[0].upper() in TWO_TERMINALS or not nets & set(element.nets):
                continue
            new = set(element.nets) - nets - boundary
            if new:
                nets |= new
                grown = True
    reached = nets & (set(SOURCES) | {TAIL_GATE})
    if reached:
        raise CoreError(f"the amplitude control reaches {', '.join(sorted(reached))}")
    return [element for element in elements if nets & set(element.nets)], nets


def cores(text, source="the netlist"):
    """{name: subcircuit text} of vco_core_open and vco_core_merged from the text holding .subckt vco_core.

    Both drop the amplitude control, so the bench sets the tails' current itself.
    vco_core_open keeps the split tails and C1. vco_core_merged drops C1 and joins the two
    source nets, so the pair shares one common-source node as in a plain cross-coupled core."""
    ports, lines = subcircuit(text)
    for net in (*SOURCES, TAIL_GATE):
        if net in ports:
            raise CoreError(f"{net} is a port of {CELL}")
    if GROUND not in ports:
        raise CoreError(f"{GROUND} is not a port of {CELL}")
    kept = []
    elements = []
    for line in lines:
        if line.startswith("."):
            kept.append(line)
        else:
            elements.append(Element(line))
    found = tails(elements)
    capacitors = source_capacitors(elements)
    control, _ = amplitude_control(elements, ports)
    dropped = {id(element) for element in control}
    if dropped & {id(element) for element in capacitors + found[SOURCES[0]] + found[SOURCES[1]]}:
        raise CoreError("the amplitude control takes in a tail device or C1")

    joined = {SOURCES[1]: SOURCES[0]}
    written = {}
    for name, merged in (("vco_core_open", False), ("vco_core_merged", True)):
        out = []
        removed = dropped | ({id(element) for element in capacitors} if merged else set())
        title = "the source nets joined, C1 and" if merged else "C1 kept,"
        out.append(f"* {name}: {CELL} from {source} with {title} the amplitude control removed"
                   f" ({len(control)} elements), written by benches/merge_tails.py")
        out.append(" ".join([".subckt", name, *ports]))
        out.extend(kept)
        for element in elements:
            if id(element) in removed:
                continue
            if merged:
                nets = {joined.get(net, net) for net in element.nets}
                # a parasitic capacitor between the two sources would be shorted
                if element.name[0].upper() in TWO_TERMINALS and len(nets) == 1:
                    continue
                out.append(element.text(joined))
            else:
                out.append(element.text())
        out.append(f".ends {name}")
        written[name] = "\n".join(out) + "\n"
    return written


def main():
    try:
        written = cores(SOURCE.read_text(), SOURCE.relative_to(ROOT))
    except (OSError, CoreError) as error:
        sys.exit(f"merge_tails: {SOURCE}: {error}")
    for name, target in TARGETS.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(written[name])
        print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
