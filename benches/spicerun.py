"""One ngspice run of a bench deck, with the retries that the kit's varactor model needs."""

import ctypes
import re
import signal
import subprocess

# The kit's cap_var charge holds log(cosh(v / 0.125)), which overflows, in the cosh or in the
# product after it, when a Newton iterate puts some 90 V across a varactor. The iterate is no
# solution, so we take the same deck again with every step limit finer. A finer step only adds
# accuracy, and the count is printed with the figures.
OVERFLOW = "out of range for "
STOPS = ("simulation(s) aborted", "Timestep too small")
RETRIES = 3
SHARE = 0.8

FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "singular matrix", "No such file",
            "non-existent")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TRAN = re.compile(r"^(\s*\.?tran\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


def seconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", word.lower())
    if not match:
        raise SpiceError(f"can't read the time {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def finer_steps(text, share):
    """The deck with every transient's step and step limit scaled by share."""
    found = []

    def scale(match):
        found.append(match)
        step = seconds(match[2]) * share
        limit = seconds(match[8]) * share
        return (f"{match[1]}{step * 1e12:.6g}p{match[3]}{match[4]}{match[5]}{match[6]}{match[7]}"
                f"{limit * 1e12:.6g}p{match[9]}")

    scaled = TRAN.sub(scale, text)
    if not found:
        raise SpiceError("the deck has no transient with a step limit to refine")
    return scaled


def failures(text, words=FAILURES):
    return [line.strip() for line in text.split("\n") if any(word in line for word in words)]


def die_with_parent():
    # PR_SET_PDEATHSIG: ngspice gets SIGKILL when the bench is stopped at its time limit
    ctypes.CDLL(None, use_errno=True).prctl(1, signal.SIGKILL)


def run(deck, folder, log, words=FAILURES, most=RETRIES, finer=0, recovered=False, stops=False):
    """Run deck (a Path) in folder, write each attempt's output to log, and return (output, level).

    level is how many times the step and step limit were scaled by SHARE in the run that
    succeeded, starting at finer. A line holding any of words fails the run, and an overflow is
    retried at one level finer until level reaches `most`. With recovered, an overflow line
    passes in a run that exits 0 with no transient stopped, because ngspice then cut its step
    and went on. With stops, a transient stopped on too small a time step is retried the same
    way, overflow line or not.
    A run has no time limit of its own, because the bench's limit in the sign-off configuration
    bounds the whole bench and a wall-clock limit here trips on a loaded machine."""
    original = deck.read_text()
    level = finer
    if level:
        deck.write_text(finer_steps(original, SHARE ** level))
    while True:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              preexec_fn=die_with_parent)
        text = done.stdout + done.stderr
        log.write_text(text)
        bad = failures(text, words)
        if recovered and done.returncode == 0 and not failures(text, STOPS):
            bad = [line for line in bad if OVERFLOW not in line]
        if done.returncode == 0 and not bad:
            return text, level
        retried = any(OVERFLOW in line for line in bad) or (stops and failures(text, STOPS))
        if level >= most or not retried:
            raise SpiceError(f"ngspice failed in {deck.stem}: {(bad or ['exit code %d' % done.returncode])[0]}")
        level += 1
        deck.write_text(finer_steps(original, SHARE ** level))
