#!/usr/bin/env python3
"""Tail bench: the regulated core's band and current, then the open cores stepped about that current."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import merge_tails  # noqa: E402
import spicerun  # noqa: E402
from bench import BenchError, Corner, body  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REGULATED = ROOT / "benches" / "tail_reg.sp"
OPEN = ROOT / "benches" / "tail_open.sp"
SPICEINIT = bench.SPICEINIT + "set norefvalue\nset numdgt=10\n"

REGULATED_FIGURES = ("band", "band_ghz", "tail_ma", "amp_v", "ibias_vco_ua")
OPEN_FIGURES = ("nominal_runs", "i_split_ma", "i_split_up_ma", "i_split_down_ma", "i_merged_ma", "i_merged_up_ma",
                "i_merged_down_ma", "step_split_up_pct", "step_split_down_pct", "step_merged_up_pct",
                "step_merged_down_pct", "split_ghz", "merged_ghz", "df_split_up_mhz", "df_split_down_mhz",
                "df_merged_up_mhz", "df_merged_down_mhz", "ratio_up", "ratio_down", "ratio")
FIGURES = REGULATED_FIGURES + OPEN_FIGURES + ("varactor_retries",)

# A singular matrix that ngspice recovers from at the operating point is only a warning, as
# at ff_cold; one that it does not recover from stops the run. One mismatch sample of the
# extracted core stopped every transient at its last time point on a varactor's inner node
# with no overflow line, so a stopped transient is run again finer as an overflow is.
WORDS = tuple(word for word in spicerun.FAILURES if word != "singular matrix") + ("unknown subckt", "Could not find")
PRESET = re.compile(r"^\.param b0=\S+ b1=\S+ b2=\S+ b3=\S+ b4=\S+ b5=\S+ itail=\S+$", re.MULTILINE)


def supplied(text, header, deck):
    """The deck's text with the header's supply set again after the deck's own .param vdd line,
    as signoff does for a deck bench, since the later line wins."""
    supply = [line for line in header.split("\n") if line.startswith(".param vdd=")]
    if len(supply) != 1:
        raise BenchError(f"the header holds {len(supply)} .param vdd lines, 1 expected")
    lines = text.split("\n")
    own = [number for number, line in enumerate(lines) if line.startswith(".param vdd=")]
    if len(own) != 1:
        raise BenchError(f"{deck} holds {len(own)} .param vdd lines, 1 expected")
    return "\n".join(lines[:own[0] + 1] + supply + lines[own[0] + 1:])


def preset(text, band, itail):
    """The open deck with the band's bits and the regulated core's tail current in amperes."""
    if band != int(band) or not 0 <= band <= 63:
        raise BenchError(f"band {band:g} is not a code from 0 to 63")
    if not itail > 0:
        raise BenchError(f"the regulated core's tail current reads {itail:g} A")
    bits = " ".join(f"b{bit}={(int(band) >> bit) & 1}" for bit in range(6))
    result, count = PRESET.subn(f".param {bits} itail={itail:.9g}", text)
    if count != 1:
        raise BenchError(f"{OPEN} holds {count} band and current lines, 1 expected")
    return result


def deck(corner, netlist, source, name, extra=""):
    """One deck written as signoff writes a deck bench's run.sp, header inline and the cells beside it."""
    header = corner.header.read_text().rstrip("\n")
    lines = [f"* tail {name} at {corner.name}", header, f".include {netlist}", extra,
             supplied(body(source, name), header, name), ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def simulate(corner, name, text):
    """The log of one deck's run and how many times its steps were made finer."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with bench.cpu_time(corner, name):
        try:
            output, level = spicerun.run(path, corner.folder, log, words=WORDS, recovered=True, stops=True)
        except spicerun.SpiceError as error:
            raise BenchError(f"{error}; see {log}") from None
    return output, level


def main():
    corner = Corner()
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    netlist = corner.netlist.name if corner.netlist.parent == corner.folder else str(corner.netlist)
    try:
        cores = merge_tails.cores(corner.netlist.read_text(), corner.netlist.name)
    except merge_tails.CoreError as error:
        raise BenchError(f"{corner.netlist}: {error}") from None

    text, regulated_level = simulate(corner, "reg", deck(corner, netlist, REGULATED.read_text(), "reg"))
    figures = bench.read_figures(text, REGULATED_FIGURES)
    opened = preset(OPEN.read_text(), figures["band"], figures["tail_ma"] * 1e-3)
    text, open_level = simulate(corner, "open", deck(corner, netlist, opened, "open", "".join(cores.values())))
    figures |= bench.read_figures(text, OPEN_FIGURES)
    figures["varactor_retries"] = regulated_level + open_level

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_minutes = {sum(corner.cpu_minutes.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tail: {error}", file=sys.stderr)
        sys.exit(1)
