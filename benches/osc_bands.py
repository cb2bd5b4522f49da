#!/usr/bin/env python3
"""Band table, range, reach and dead bands of the osc bench, from the records its deck writes."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_wrdata  # noqa: E402

BANDS = 64
JOBS = 2 * BANDS + 10
# The deck's wrdata columns after its scale, which is the job number again
COLUMNS = ["jobs", "bands", "sels", "fall", "tall", "good", "vall", "wall", "first_pp", "last_pp",
           "peak_under", "steal_v", "set_size", "int_move", "gall", "gate_full"]
# A run is dead when its swing falls by more than FALL between the first and the last
# nanosecond of its last 5 ns while the detected peak sits UNDER or more below the replica,
# where the integrator is near its floor and the tails take full current. At ss_hot the low
# end's bands fall 2.2, 2.6, 3.1, 3.7 and 4.2 % (53 to 57) in the bench, and 100 ns runs at
# full current hold 53 and 54, leave 55 still settling and decay from 56 on. Running bands
# settling from the kick fall up to 10 % at ss, -40 C, but with the peak at most 38 mV under.
FALL = 0.033
UNDER = -0.08
# Settled amplitude
# The integrating amplitude loop takes 50 to 100 ns to settle after a kick, and a run that ends
# before then reads the start-up swing. Each run is judged over its last WINDOW: the swing and
# the integrator over its first and last nanosecond, and the peak detector, the replica and the
# set point's size (vtap - vbase) over the last JUDGED, where the frequency is read.
WINDOW = 5e-9
JUDGED = 2.5e-9
# The set point a run is held to is where the loop comes to rest, which lies a few mV of peak
# under the replica (the integrator's finite gain: -4 mV at tt, -9 mV at ss_hot). The integrator
# is 1 pF behind a pair of about 60 uS, so its rate is proportional to the distance from that
# rest point, and 2 % of the swing (7 mV of detected peak) ramps it about 0.4 mV/ns. A run whose
# integrator moves less than INT_STILL over the 4 ns between its two windows lies within 2 % of
# its set point. A still integrator with the peak more than REGULATION from the replica sits at
# a rail instead, as the loop bench's settled runs define it.
INT_STILL = 1.5e-3
REGULATION = 0.02
# Below the set point the loop can only add tail current. Once the tail gate is within
# FULL_GATE (about 5 % of the tail current) of its level at the operating point, where nothing
# oscillates and the integrator rests at its floor, the run is at full current, however far
# the integrator still has to fall through the range where it steals nothing.
FULL_GATE = 5e-3
REGULATED, FULL_CURRENT, UNSETTLED = "regulated", "at full current", "unsettled"
# A band that div2 does not follow covers nothing: each of its pairs takes the divider's
# error plus this much as a negative overlap, so a band with no oscillation fails too.
MISS_EXTRA = 1e6
# The lock band's runs: two at mid-supply, two 0.1 V either side, then three at -40 C and
# three at 125 C at the window's low end, mid-supply and high end.
LOCK_BASE = 2 * BANDS + 2


def read_runs(path):
    """The deck's records as dicts, one a job in job order, checked for shape and values."""
    columns = read_wrdata(path, COLUMNS, header=COLUMNS[:1] + COLUMNS)
    runs = []
    for job, values in enumerate(zip(*(columns[name] for name in COLUMNS))):
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} run {job}: a value is not finite")
        run = dict(zip(COLUMNS, values))
        for name in ("jobs", "bands", "good"):
            if run[name] != int(run[name]) or (name == "good" and run[name] not in (0, 1)):
                raise MeasureError(f"{path} run {job}: {name} is {run[name]}")
        runs.append({
            "job": int(run["jobs"]), "band": int(run["bands"]), "sel": run["sels"],
            "fdiv_hz": run["fall"], "ftank_hz": run["tall"], "follows": int(run["good"]),
            "vctrl_v": run["vall"], "swing_v": run["wall"], "first_pp_v": run["first_pp"],
            "last_pp_v": run["last_pp"], "peak_under_v": run["peak_under"], "steal_v": run["steal_v"],
            "set_size_v": run["set_size"], "int_move_v": run["int_move"],
            "gate_v": run["gall"], "gate_full_v": run["gate_full"],
        })
    if len(runs) != JOBS:
        raise MeasureError(f"{path}: {len(runs)} runs, {JOBS} expected")
    for job, run in enumerate(runs):
        if run["job"] != job:
            raise MeasureError(f"{path}: run {run['job']} where run {job} was expected")
        if job < 2 * BANDS and (run["band"] != job % BANDS or run["sel"] != job // BANDS):
            raise MeasureError(f"{path}: run {job} holds band {run['band']} at sel {run['sel']}")
    return runs


def falling(run):
    """Share by which the swing fell over the run's last 4 ns."""
    first, last = run["first_pp_v"], run["last_pp_v"]
    if first <= 0 or last < 0:
        raise MeasureError(f"run {run['job']}: no swing read ({first} and {last} V pp)")
    return 1 - last / first


def is_dead(run):
    """True when the swing falls with the tails at full current."""
    fall = falling(run)
    return run["peak_under_v"] <= UNDER and fall > FALL


def amplitude_state(run):
    """The run's state, and its detected peak against the replica as a share of the set point's size."""
    size = run["set_size_v"]
    if not size > 0:
        raise MeasureError(f"run {run['job']}: the set point vtap - vbase is {size} V")
    error = run["peak_under_v"] / size
    if run["gate_full_v"] - run["gate_v"] <= FULL_GATE:
        return FULL_CURRENT, error
    if abs(run["int_move_v"]) <= INT_STILL and abs(run["peak_under_v"]) <= REGULATION:
        return REGULATED, error
    return UNSETTLED, error


def where(run):
    if run["job"] < 2 * BANDS:
        end = "high" if run["sel"] else "low"
        return f"band {run['band']} at the window's {end} end"
    return f"lock-band run {run['job'] - 2 * BANDS} (band {run['band']}, sel {run['sel']:.3g})"


def amplitude_figures(run):
    state, error = amplitude_state(run)
    return (f"swing {error * 100:+.2f} % from its set point ({run['peak_under_v'] * 1e3:+.1f} mV of peak over "
            f"replica on {run['set_size_v'] * 1e3:.1f} mV), integrator moved {run['int_move_v'] * 1e3:+.2f} mV "
            f"in 4 ns, tail gate {(run['gate_full_v'] - run['gate_v']) * 1e3:.1f} mV under full current, "
            f"swing {run['first_pp_v']:.4g} then {run['last_pp_v']:.4g} V pp")


def settling(runs):
    """Every run's amplitude state, dead runs apart: the count of runs checked, the worst swing
    error of the regulated ones, the runs at full current and the runs that have not settled."""
    checked, worst, full, unsettled = 0, None, [], []
    for run in runs:
        if is_dead(run):
            continue
        state, error = amplitude_state(run)
        checked += 1
        if state == REGULATED:
            if worst is None or abs(error) > abs(worst):
                worst = error
        elif state == FULL_CURRENT:
            full.append(run)
        else:
            unsettled.append(run)
    return checked, worst, full, unsettled


def describe(run):
    return (f"{where(run)} does not sustain oscillation: its swing fell {falling(run) * 100:.2f} % in 4 ns "
            f"to {run['last_pp_v']:.4g} V pp with the peak {-run['peak_under_v'] * 1e3:.0f} mV under the replica")


def band_figures(runs):
    """The bench's judged figures as (name, value) pairs, and the dead runs."""
    dead = [is_dead(run) for run in runs]
    freq = [run["fdiv_hz"] for run in runs]
    low, high = freq[:BANDS], freq[BANDS:2 * BANDS]
    low_ran, high_ran = [not flag for flag in dead[:BANDS]], [not flag for flag in dead[BANDS:2 * BANDS]]
    lines = []

    # range, from the ends that ran
    lowest = [band for band in range(BANDS) if low_ran[band]]
    highest = [band for band in range(BANDS) if high_ran[band]]
    if lowest:
        lines.append(("fmin_ghz", low[lowest[-1]] / 1e9))
    if highest:
        lines.append(("fmax_ghz", high[highest[0]] / 1e9))

    # overlap of adjacent bands, each pair judged on the two ends it uses
    miss = [0.0] * BANDS
    for job in range(2 * BANDS):
        if not runs[job]["follows"]:
            band = job % BANDS
            miss[band] = max(miss[band], abs(runs[job]["fdiv_hz"] - runs[job]["ftank_hz"]) + MISS_EXTRA)
    pairs = []
    for band in range(BANDS - 1):
        if not (low_ran[band] and high_ran[band + 1]):
            continue
        pair = high[band + 1] - low[band]
        for side in (band, band + 1):
            if miss[side] > 0:
                pair = min(pair, -miss[side])
        pairs.append(pair)
    if pairs:
        lines.append(("overlap_min_mhz", min(pairs) / 1e6))

    # span in steps of its own band, taking the larger step on either side
    ran = [low_ran[band] and high_ran[band] for band in range(BANDS)]
    step = [None] * BANDS
    for band in range(BANDS - 1):
        if ran[band] and ran[band + 1]:
            step[band] = (low[band] - low[band + 1] + high[band] - high[band + 1]) / 2
    step[BANDS - 1] = step[BANDS - 2]
    spans = []
    for band in range(BANDS):
        sides = [step[band]] + ([step[band - 1]] if band > 0 else [])
        if not ran[band] or None in sides:
            continue
        local = max(sides)
        spans.append((high[band] - low[band]) / local if local > 0 else 0.0)
    if spans:
        lines.append(("span_min_steps", min(spans)))

    # lock band, gain, drift and reach
    base = LOCK_BASE
    lock = runs[base]["band"]
    vctrl = [run["vctrl_v"] for run in runs]
    if not (dead[base] or dead[base + 1]):
        gain = 0.0
        if abs(vctrl[base + 1] - vctrl[base]) > 1e-3:
            gain = (freq[base + 1] - freq[base]) / (vctrl[base + 1] - vctrl[base]) / 1e6
        lines.append(("kvco_lock_mhz_v", gain))
    if step[lock] is not None:
        lines.append(("step_lock_mhz", step[lock] / 1e6))
    if step[lock] is not None and not any(dead[base:]):
        drift = freq[base + 6] - freq[base + 3]
        if drift < 0:
            reach_hot = freq[base + 7] - freq[base + 6]
            reach_cold = freq[base + 3] - freq[base + 2]
        else:
            reach_hot = freq[base + 6] - freq[base + 5]
            reach_cold = freq[base + 4] - freq[base + 3]
        margin = min(reach_hot, reach_cold) - abs(drift) - step[lock]
        for run in runs[2 * BANDS:]:
            if not run["follows"]:
                margin = min(margin, -(abs(run["fdiv_hz"] - run["ftank_hz"]) + MISS_EXTRA))
        lines += [("drift_mhz", drift / 1e6), ("reach_hot_mhz", reach_hot / 1e6),
                  ("reach_cold_mhz", reach_cold / 1e6), ("reach_margin_mhz", margin / 1e6)]

    # swing of the runs that ran, as a single-ended amplitude
    swings = [run["swing_v"] / 2 for run, flag in zip(runs, dead) if not flag]
    if swings:
        lines += [("swing_min_v", min(swings)), ("swing_max_v", max(swings))]
    lines.append(("dead_bands", sum(dead)))
    return lines, [run for run, flag in zip(runs, dead) if flag]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) == 2:
        path = Path(sys.argv[1])
    elif folder:
        path = Path(folder) / "osc_runs.txt"
    else:
        sys.exit("osc_bands: SIGNOFF_DIR must be set, or a record file given")
    try:
        runs = read_runs(path)
        checked, worst, full, unsettled = settling(runs)
        lines, dead = band_figures(runs)
    except MeasureError as error:
        sys.exit(f"osc_bands: {error}")
    for run in dead:
        print(f"osc: {describe(run)}")
    for run in full:
        print(f"osc: {where(run)} holds at full current: {amplitude_figures(run)}")
    for run in unsettled:
        print(f"osc: {where(run)} has not settled: {amplitude_figures(run)}")
    print(f"settle_runs_checked = {checked}")
    print(f"full_current_runs = {len(full)}")
    print(f"unsettled_runs = {len(unsettled)}")
    if worst is not None:
        print(f"swing_error_worst_pct = {worst * 100:.6g}")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
