#!/usr/bin/env python3
"""Writes the osc bench's record files that tests/test_osc_bands.py judges for a settled amplitude."""

from pathlib import Path

BANDS = 64
COLUMNS = ["jobs", "bands", "sels", "fall", "tall", "good", "vall", "wall", "first_pp", "last_pp",
           "peak_under", "steal_v", "set_size", "int_move", "gall", "gate_full"]
LOCK = 20
LOCK_RUNS = [(3.195e9, 0.9), (3.205e9, 0.9), (3.190e9, 0.8), (3.200e9, 1.0),
             (3.230e9, 0.4), (3.255e9, 0.9), (3.280e9, 1.4),
             (3.180e9, 0.4), (3.205e9, 0.9), (3.230e9, 1.4)]
# set point 360 mV, the peak 3.6 mV under the replica (-1 %), the integrator still, the tail gate
# 40 mV under its full-current level
SET_POINT = 0.36
UNDER = -0.0036
GATE, FULL = 0.81, 0.85
# the run changed in each case, and its peak against the replica, integrator move and tail gate;
# the swing cases have the integrator still at a rail, 25 mV of peak from the replica
CASES = {
    "osc_settled.txt": None,
    "osc_swing_high.txt": (70, 0.025, 0.0, GATE),
    "osc_swing_low.txt": (70, -0.025, 0.0, GATE),
    "osc_int_rising.txt": (70, UNDER, 2e-3, GATE),
    "osc_int_falling.txt": (70, UNDER, -2e-3, GATE),
    "osc_full_current.txt": (63, -0.04, -6e-3, FULL - 0.002),
}


def row(job, band, sel, freq, vctrl):
    return [job, band, sel, freq, freq, 1, vctrl, 1.2, 2.4, 2.4, UNDER, 0.7, SET_POINT, 0.0, GATE, FULL]


def runs():
    rows = [row(job, job % BANDS, job // BANDS, 3.40e9 - (job % BANDS) * 10e6 + (job // BANDS) * 60e6,
                0.4 + job // BANDS) for job in range(2 * BANDS)]
    rows += [row(2 * BANDS + number, LOCK, 0.5, freq, vctrl) for number, (freq, vctrl) in enumerate(LOCK_RUNS)]
    return rows


def write(path, rows, names=COLUMNS):
    lines = [" ".join(["jobs"] + names)] + [" ".join(f"{value:.8e}" for value in [values[0]] + values) for values in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    here = Path(__file__).resolve().parent
    for name, change in CASES.items():
        rows = runs()
        if change:
            job, under, move, gate = change
            rows[job][10], rows[job][13], rows[job][14] = under, move, gate
        write(here / name, rows)
    # the set point's column left out, and a word in the integrator's
    rows = runs()
    write(here / "osc_no_set_point.txt", [values[:12] + values[13:] for values in rows],
          COLUMNS[:12] + COLUMNS[13:])
    write(here / "osc_garbled_move.txt", rows)
    lines = (here / "osc_garbled_move.txt").read_text().split("\n")
    words = lines[9].split()
    words[1 + COLUMNS.index("int_move")] = "0.0x3"
    lines[9] = " ".join(words)
    (here / "osc_garbled_move.txt").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
