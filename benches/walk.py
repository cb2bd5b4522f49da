#!/usr/bin/env python3
"""Period and skew figures of the walk bench, from the walk.dat that its deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BITS = 6
SETTLED = 8
ALLOWANCE_PCT = 0.05
# Port edges closer than this belong to one walk.
GROUPING = 1e-9


def columns_of(path):
    names = ["time", "v(clk1g6)"] + [f"v(band{bit})" for bit in range(BITS)] + \
            [f"v(xdut.gate{bit})" for bit in range(BITS)]
    data = measure.read_wrdata(path, names)
    return (data["time"], data["v(clk1g6)"], [data[f"v(band{bit})"] for bit in range(BITS)],
            [data[f"v(xdut.gate{bit})"] for bit in range(BITS)])


def code_at(times, ports, time, half):
    return sum((measure.value_at(times, ports[bit], time) > half) << bit for bit in range(BITS))


def port_events(times, ports, half):
    """Every port crossing as (time, bit, rising), in time order."""
    events = []
    for bit in range(BITS):
        for rising in (True, False):
            events += [(edge, bit, rising) for edge in measure.crossings(times, ports[bit], half, rising)]
    return sorted(events)


def group_walks(events):
    walks = []
    for event in events:
        if walks and event[0] - walks[-1][-1][0] < GROUPING:
            walks[-1].append(event)
        else:
            walks.append([event])
    return walks


def gate_delays(times, gates, walk, half):
    """Port-to-gate delay and gate crossing time of every bit that moves in the walk."""
    delays, arrivals = [], []
    for start, bit, rising in walk:
        later = [edge for edge in measure.crossings(times, gates[bit], half, rising) if edge > start]
        if not later or later[0] - start > GROUPING:
            raise MeasureError(f"switch gate of bit {bit} does not follow its port edge at {start * 1e9:.3f} ns")
        delays.append(later[0] - start)
        arrivals.append(later[0])
    return delays, arrivals


def walk_figures(times, clock, ports, gates, vdd):
    """Figures of every walk, in time order, as dicts."""
    half = vdd / 2
    edges = measure.crossings(times, clock, half)
    periods = [(later, later - earlier) for earlier, later in zip(edges, edges[1:])]
    walks = group_walks(port_events(times, ports, half))
    if not walks:
        raise MeasureError("the band code never moves")
    results = []
    for number, walk in enumerate(walks):
        start, last = walk[0][0], walk[-1][0]
        stop = walks[number + 1][0][0] if number + 1 < len(walks) else times[-1]
        before_code = code_at(times, ports, max(times[0], start - GROUPING), half)
        after_code = code_at(times, ports, min(times[-1], last + GROUPING), half)
        if abs(after_code - before_code) != 1:
            raise MeasureError(f"the code moves from {before_code} to {after_code} at {start * 1e9:.3f} ns, "
                               "which is not a walk of one band")
        before = [period for end, period in periods if end <= start][-SETTLED:]
        window = [period for end, period in periods if start < end <= stop]
        if len(before) < SETTLED or len(window) < 2 * SETTLED:
            raise MeasureError(f"too few clk1g6 periods around the walk from {before_code} to {after_code}")
        reference = sum(before) / len(before)
        settled = sum(window[-SETTLED:]) / SETTLED
        change = max(abs(period - reference) for period in window) / reference * 100
        share = abs(reference / settled - 1) * 100
        delays, arrivals = gate_delays(times, gates, walk, half)
        results.append({
            "from": before_code, "to": after_code,
            "change_pct": change, "share_pct": share, "margin_pct": share + ALLOWANCE_PCT - change,
            "skew_ps": (max(delays) - min(delays)) * 1e12,
            "spread_ps": (max(arrivals) - min(arrivals)) * 1e12,
            "before_spread_pct": (max(before) - min(before)) / reference * 100,
            "period_ps": reference * 1e12,
        })
    return results


def summary(results):
    """The walk with the least margin decides the period figures; skew and spread take the worst walk."""
    worst = min(results, key=lambda result: result["margin_pct"])
    lines = []
    for result in results:
        name = f"{result['from']}_to_{result['to']}"
        for figure, unit in (("change", "pct"), ("share", "pct"), ("margin", "pct"), ("skew", "ps"), ("spread", "ps")):
            lines.append((f"{figure}_{name}_{unit}", result[f"{figure}_{unit}"]))
    lines += [
        ("period_change_pct", worst["change_pct"]),
        ("step_share_pct", worst["share_pct"]),
        ("period_margin_pct", worst["margin_pct"]),
        ("gate_skew_ps", max(result["skew_ps"] for result in results)),
        ("gate_spread_ps", max(result["spread_ps"] for result in results)),
        ("before_spread_pct", max(result["before_spread_pct"] for result in results)),
    ]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("walk: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        results = walk_figures(*columns_of(Path(folder) / "walk.dat"), float(vdd))
    except (MeasureError, ValueError) as error:
        sys.exit(f"walk: {error}")
    for name, value in summary(results):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
