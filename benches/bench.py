"""Corner, ngspice runs and echoed figures shared by the command benches."""

import os
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


class Corner:
    """The corner that signoff runs the bench at, from its environment."""

    def __init__(self):
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.name = environment("SIGNOFF_CORNER")
        self.vdd = float(environment("SIGNOFF_VDD"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.cpu_minutes = {}
        self.varactor_retries = 0
        self.step_levels = {}


def body(text, deck):
    """The deck without its title line and its .end."""
    lines = text.split("\n")
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck} does not start with a title line")
    kept = lines[1:]
    while kept and not kept[-1].strip():
        kept.pop()
    if not kept or kept[-1].strip().lower() != ".end":
        raise BenchError(f"{deck} does not end with .end")
    return "\n".join(kept[:-1])


def rc_copy(net, ground="0"):
    """vco_core's RC from vctrl to the varactor wells (its lines tagged vctrl_rc) with vctrl on
    net, for an AC run of the RC alone. The wells' own net is renamed apart."""
    lines = [line.split("$")[0].split() for line in (ROOT / "spice" / "vco_core.sp").read_text().split("\n")
             if line.rstrip().endswith("$ tag:vctrl_rc")]
    if not lines or not any("vctrl" in words for words in lines):
        raise BenchError("spice/vco_core.sp: no lines tagged $ tag:vctrl_rc on vctrl")
    names = {"vctrl": net, "vss": ground}
    return "\n".join(" ".join([f"{words[0]}_copy", *(names.get(word, word if word.startswith("sky130_") or "=" in word
                                                                  else f"{word}_copy") for word in words[1:])])
                     for words in lines)


def spice_time(seconds):
    return f"{seconds * 1e9:.6g}n"


@contextmanager
def cpu_time(corner, name):
    """CPU minutes of the child processes that finish inside, kept as corner.cpu_minutes[name]."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        yield
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        corner.cpu_minutes[name] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60


def ngspice(corner, name, body, includes=(), spiceinit=None, failures=spicerun.FAILURES,
            retries=spicerun.RETRIES, finer=0):
    """Run one deck in the corner's folder and return its log. Any error fails the bench.

    The deck includes the corner's header and netlist, then includes. spiceinit, where given,
    is written to the folder's .spiceinit. A log line holding any of failures fails the run, and
    a varactor overflow is retried one level finer at a time, up to level retries.
    finer starts the run that many levels finer, and the level of the run that succeeded is kept
    as corner.step_levels[name]."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    if spiceinit is not None:
        (corner.folder / ".spiceinit").write_text(spiceinit)
    lines = [f"* {name} at {corner.name}", *(f".include {path}" for path in (corner.header, corner.netlist, *includes)),
             ".options klu", body, ".end"]
    deck.write_text("\n".join(lines) + "\n")
    with cpu_time(corner, name):
        try:
            text, level = spicerun.run(deck, corner.folder, log, failures, retries, finer)
        except spicerun.SpiceError as error:
            raise BenchError(f"{error}; see {log}") from None
    corner.varactor_retries += level - finer
    corner.step_levels[name] = level
    return text


def read_figures(text, names):
    """The "name = number" lines of a log for every one of names, as {name: value}."""
    found = {}
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"not a number: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found
