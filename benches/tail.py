#!/usr/bin/env python3
"""Tail bench: benches/tail.sp at signoff's corner and sample, judged on its own log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import spicerun  # noqa: E402
from bench import BenchError, Corner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tail.sp"
CORES = (ROOT / "build" / "tail" / "vco_core_open.sp", ROOT / "build" / "tail" / "vco_core_merged.sp")
SPICEINIT = bench.SPICEINIT + "set norefvalue\nset numdgt=10\n"

FIGURES = ("band", "band_ghz", "tail_ma", "amp_v", "ibias_vco_ua", "i_split_ma", "i_split_up_ma", "i_split_down_ma",
           "i_merged_ma", "i_merged_up_ma", "i_merged_down_ma", "step_split_up_pct", "step_split_down_pct",
           "step_merged_up_pct", "step_merged_down_pct", "split_ghz", "merged_ghz", "df_split_up_mhz",
           "df_split_down_mhz", "df_merged_up_mhz", "df_merged_down_mhz", "ratio_up", "ratio_down", "ratio",
           "varactor_retries")

# The varactor model's charge overflows now and then on a Newton trial, in its cosh or in the
# product after it, and stops the transient. The deck runs that transient again and says so.
# Those lines are allowed only when every stopped transient has its rerun line; a rejected
# trial that ngspice itself recovers from leaves an overflow line in a transient that runs to
# its end.
STOPPED = "simulation(s) aborted"
RERUN = "tail: rerun of "
ALLOWED = ("out of range for ", "Timestep too small", STOPPED)

# A singular matrix that ngspice recovers from at the operating point is only a warning, as
# at ff_cold; one that it does not recover from stops the run.
FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "No such file", "non-existent",
            "unknown subckt", "Could not find")


def body(text):
    """The deck without its title line and its .end, with the project's root spelt out."""
    lines = text.replace("$ROOT", str(ROOT)).split("\n")
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{DECK} does not start with a title line")
    kept = lines[1:]
    while kept and not kept[-1].strip():
        kept.pop()
    if not kept or kept[-1].strip().lower() != ".end":
        raise BenchError(f"{DECK} does not end with .end")
    return "\n".join(kept[:-1])


def supplied(text, header):
    """The deck's text with the header's supply set again after the deck's own .param vdd line,
    as signoff does for a deck bench, since the later line wins."""
    supply = [line for line in header.split("\n") if line.startswith(".param vdd=")]
    if len(supply) != 1:
        raise BenchError(f"the header holds {len(supply)} .param vdd lines, 1 expected")
    lines = text.split("\n")
    own = [number for number, line in enumerate(lines) if line.startswith(".param vdd=")]
    if len(own) != 1:
        raise BenchError(f"{DECK} holds {len(own)} .param vdd lines, 1 expected")
    return "\n".join(lines[:own[0] + 1] + supply + lines[own[0] + 1:])


def judge(text):
    """The figures of one tail run's log, and the number of transients the deck ran again."""
    lines = text.split("\n")
    bad = [line for line in spicerun.failures(text, FAILURES) if not any(word in line for word in ALLOWED)]
    if bad:
        raise BenchError(f"ngspice failed: {bad[0]}")
    stopped = sum(STOPPED in line for line in lines)
    reruns = sum(line.startswith(RERUN) for line in lines)
    if stopped != reruns:
        raise BenchError(f"{stopped} transients stopped and {reruns} were run again")
    figures = bench.read_figures(text, FIGURES)
    if figures["varactor_retries"] != reruns:
        raise BenchError(f"the deck counts {figures['varactor_retries']:g} reruns, its log shows {reruns}")
    return figures, reruns


def main():
    corner = Corner()
    for core in CORES:
        if not core.is_file():
            raise BenchError(f"{core} is missing: run make build")
    # The deck is written as signoff writes a deck bench's run.sp, header inline and the
    # cells beside it, so that benches/crossing_deck.py can move it to a crossing.
    deck = corner.folder / "run.sp"
    log = corner.folder / "run.log"
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    netlist = corner.netlist.name if corner.netlist.parent == corner.folder else str(corner.netlist)
    header = corner.header.read_text().rstrip("\n")
    lines = [f"* tail at {corner.name}", header, f".include {netlist}", supplied(body(DECK.read_text()), header), ".end"]
    deck.write_text("\n".join(lines) + "\n")
    with bench.cpu_time(corner, "tail"):
        try:
            text, _ = spicerun.run(deck, corner.folder, log, words=(), most=0)
        except spicerun.SpiceError as error:
            raise BenchError(f"{error}; see {log}") from None
    figures, _ = judge(text)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_minutes = {corner.cpu_minutes['tail']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tail: {error}", file=sys.stderr)
        sys.exit(1)
