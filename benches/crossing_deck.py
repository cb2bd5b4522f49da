#!/usr/bin/env python3
"""Move a deck written by signoff sim to another process, res and cap corner, supply and temperature."""

import argparse
import re
import shutil
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nom", "high")

# signoff's ngspice runs in the kit's hsa mode, without which the ff models fail their
# parameter check at -40 C; hand runs take one thread as every bench does
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


class DeckError(Exception):
    pass


def rescap_name(level):
    return "typical" if level == "nom" else level


def substitute(text, pattern, replacement, expected, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != expected:
        raise DeckError(f"found {count} {what} lines, {expected} expected")
    return result


def rewrite(text, process, res, cap, temp, vdd):
    if process not in PROCESSES:
        raise DeckError(f"unknown process {process!r}")
    for name, level in (("res", res), ("cap", cap)):
        if level not in PASSIVES:
            raise DeckError(f"unknown {name} corner {level!r}")
    kit = r"(\.include \S*/libs\.tech/combined/"
    text = substitute(text, kit + r"continuous/parameters_fet_)\w+(\.spice)$", rf"\g<1>{process}\g<2>", 1,
                      "process parameter")
    text = substitute(text, kit + r"continuous/parameters_res_)\w+(\.spice)$", rf"\g<1>{res}\g<2>", 1,
                      "res parameter")
    text = substitute(text, kit + r"continuous/parameters_cap_)\w+(\.spice)$", rf"\g<1>{cap}\g<2>", 1,
                      "cap parameter")
    text = substitute(text, kit + r"corners/)\w+(\.spice)$", rf"\g<1>{process}\g<2>", 1, "process corner")
    text = substitute(text, kit + r"corners/)\w+(/specialized_cells\.spice)$", rf"\g<1>{process}\g<2>", 1,
                      "specialized cells")
    pair = f"res_{rescap_name(res)}__cap_{rescap_name(cap)}"
    text = substitute(text, kit + r"rescap/)res_[a-z]+__cap_[a-z]+(\.spice)$", rf"\g<1>{pair}\g<2>", 1, "res and cap")
    text = substitute(text, kit + r"rescap/)res_[a-z]+__cap_[a-z]+(__lin\.spice)$", rf"\g<1>{pair}\g<2>", 1,
                      "res and cap linear")
    text = substitute(text, r"^\.temp\s+\S+\s*$", f".temp {temp:g}", 1, ".temp")

    # signoff sets vdd before the cells and again after the deck's own .param line
    result, count = re.subn(r"^\.param vdd=\S+\s*$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if count < 1:
        raise DeckError("found no .param vdd line")
    lines = result.split("\n")
    if not lines[0].startswith("*"):
        raise DeckError("the deck has no title line")
    lines[0] = f"* run at {process}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}, by hand"
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="run.sp from a folder under build/signoff/")
    parser.add_argument("folder", type=Path, help="new run folder")
    parser.add_argument("--process", required=True)
    parser.add_argument("--res", required=True)
    parser.add_argument("--cap", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    cells = args.deck.parent / "cells.spice"
    if not args.deck.is_file() or not cells.is_file():
        sys.exit(f"crossing_deck: {args.deck} and its cells.spice must both exist")
    try:
        text = rewrite(args.deck.read_text(), args.process, args.res, args.cap, args.temp, args.vdd)
    except DeckError as error:
        sys.exit(f"crossing_deck: {args.deck}: {error}")
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "run.sp").write_text(text)
    shutil.copyfile(cells, args.folder / "cells.spice")
    (args.folder / ".spiceinit").write_text(SPICEINIT)
    print(f"wrote {args.folder / 'run.sp'}; run: cd {args.folder} && ngspice -b run.sp > run.log")


if __name__ == "__main__":
    main()
