#!/usr/bin/env python3
"""Walk bench: the core walked across the major carry and an ordinary code, against settled runs."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import measure  # noqa: E402
import osc_bands  # noqa: E402
import spicerun  # noqa: E402
from bench import BenchError, Corner  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = Path(__file__).resolve().parent / "walk.sp"
SPICEINIT = bench.SPICEINIT + "set norefvalue\nset numdgt=10\n"
# band c0, then c1, c2 and c3 at the deck's t1, t2 and t3
WALK = (31, 32, 31, 30)
# The walk's own start, which holds band c0 until t1 at 30 ns, stands for the settled run of c0.
SETTLED_STOP = 28e-9
WALK_STOP = 195e-9
STEP = "5p"
WORDS = spicerun.FAILURES + ("unknown subckt", "Could not find")
BANDS = re.compile(r"^\.param c0=\S+ c1=\S+ c2=\S+ c3=\S+$", re.MULTILINE)
KICK_LINE = re.compile(r"^\.param ik=\S+$", re.MULTILINE)

# settled start
# Every run starts from the end of a settling run of band c0 at the walk's vctrl, because the
# amplitude loop takes 50 to 100 ns to settle after a kick. The settling run is made again from
# the state it reached until the oscillator bench's rules call it settled, at most SETTLE_RUNS
# times in all. The kick is scaled from the swing just after the first kick to the settled one.
# The sources and the varactor gates start at their level in oscillation too, because from the
# operating point they shift the tail gate and the tank as they settle, and a walk run started
# with the amplitude loop alone preset came back to the first walk 2.3 % under its set point.
SETTLE_STOP = 100e-9
SETTLE_RUNS = 3
KICK = 20e-3
KICK_WINDOW = (0.15e-9, 0.45e-9)
PRESETS = ("int", "steal", "tail_gate", "vpeak", "vrep", "vwell", "src_p", "src_n", "var_p", "var_n")

BITS = 6
SETTLED = 8
ALLOWANCE_PCT = 0.05
# Port edges closer than this belong to one walk.
GROUPING = 1e-9
# The references' level before a walk is their average over this time.
REFERENCE_WINDOW = 5e-9
# A walk that loses or gains an output pulse has lost a whole period. A pulse counts as lost
# or gained when a gap between clk1g6 edges (or from the walk or to its end) passes 1.5
# periods or falls under half of one, or when the count misses the expected by 1.5.
LOST_PULSE_MARGIN_PCT = -100.0
RAILS = ("von", "voff")
# A switch counts as off once its gate is below this share of vdd, and as on once it is
# within this share of vdd, so that its own edges are not read as conduction or stress.
OFF_GATE = 0.05


def walk_names():
    return (["time", "v(clk1g6)"] + [f"v(band{bit})" for bit in range(BITS)]
            + [f"v(xdut.gate{bit})" for bit in range(BITS)] + [f"v(xdut.{rail})" for rail in RAILS]
            + [f"v(xdut.bank{bit}_{side})" for side in "pn" for bit in range(BITS)])


def amplitude_names():
    return ["time", "v(tank_p)", "v(tank_n)"] + [f"v(xdut.{node})" for node in PRESETS + ("vtap", "vbase")]


def swing_pp(times, diff, start, stop):
    inside = [value for time, value in zip(times, diff) if start <= time <= stop]
    if len(inside) < 2:
        raise MeasureError(f"no swing between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return max(inside) - min(inside)


def amplitude_columns(path):
    data = measure.read_wrdata(path, amplitude_names())
    columns = {name: data[f"v(xdut.{name})"] for name in PRESETS + ("vtap", "vbase")}
    columns["time"] = data["time"]
    columns["diff"] = [p - n for p, n in zip(data["v(tank_p)"], data["v(tank_n)"])]
    columns["under"] = [peak - replica for peak, replica in zip(columns["vpeak"], columns["vrep"])]
    columns["size"] = [tap - base for tap, base in zip(columns["vtap"], columns["vbase"])]
    return columns


def peak_over_replica(columns, stop):
    """The detected peak against the replica over the oscillator bench's judged window ending at stop."""
    return measure.average(columns["time"], columns["under"], stop - osc_bands.JUDGED, stop)


def amplitude_run(columns, stop, full_gate):
    """The amplitude loop's figures over the oscillator bench's window ending at stop, as one of
    its records, and the state the loop reached (each preset node over the last nanosecond).
    full_gate is the tail gate's level at full current."""
    times = columns["time"]
    first, last = stop - osc_bands.WINDOW, stop - 1e-9
    run = {
        "gate_v": measure.average(times, columns["tail_gate"], stop - osc_bands.JUDGED, stop),
        "gate_full_v": full_gate,
        "job": 0, "first_pp_v": swing_pp(times, columns["diff"], first, first + 1e-9),
        "last_pp_v": swing_pp(times, columns["diff"], last, stop),
        "peak_under_v": peak_over_replica(columns, stop),
        "set_size_v": measure.average(times, columns["size"], stop - osc_bands.JUDGED, stop),
        "int_move_v": (measure.average(times, columns["int"], last, stop)
                       - measure.average(times, columns["int"], first, first + 1e-9)),
    }
    state = {name: measure.average(times, columns[name], last, stop) for name in PRESETS}
    return run, state


def amplitude_text(run):
    state, error = osc_bands.amplitude_state(run)
    return f"{state}, {osc_bands.amplitude_figures(run)}"


def columns_of(path):
    data = measure.read_wrdata(path, walk_names())
    return {
        "times": data["time"],
        "clock": data["v(clk1g6)"],
        "ports": [data[f"v(band{bit})"] for bit in range(BITS)],
        "gates": [data[f"v(xdut.gate{bit})"] for bit in range(BITS)],
        "rails": {rail: data[f"v(xdut.{rail})"] for rail in RAILS},
        "drains": [(data[f"v(xdut.bank{bit}_p)"], data[f"v(xdut.bank{bit}_n)"]) for bit in range(BITS)],
    }


def settled_period(path, vdd, stop=None):
    """Mean of the last periods of a single-band run, and their drift against the periods before
    them. With stop, only the edges up to stop count."""
    data = measure.read_wrdata(path, ["time", "v(clk1g6)"])
    edges = measure.crossings(data["time"], data["v(clk1g6)"], vdd / 2)
    if stop is not None:
        if data["time"][-1] < stop:
            raise MeasureError(f"{path} ends at {data['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        edges = [edge for edge in edges if edge <= stop]
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < 2 * SETTLED:
        raise MeasureError(f"{path}: {len(periods)} clk1g6 periods, {2 * SETTLED} needed")
    last = sum(periods[-SETTLED:]) / SETTLED
    earlier = sum(periods[-2 * SETTLED:-SETTLED]) / SETTLED
    return last, abs(last / earlier - 1) * 100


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


def rail_excursion(times, values, start, stop):
    """Largest departure of a reference from its average just before the walk, either way."""
    level = measure.average(times, values, max(times[0], start - REFERENCE_WINDOW), start)
    inside = [value for time, value in zip(times, values) if start < time <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return max(abs(value - level) for value in inside)


def switch_gate_source(times, gates, drains, start, stop, chosen):
    """Worst gate-source voltage of the switches whose gate level passes chosen, the lower
    drain being the source. None when no sample qualifies."""
    worst = None
    for bit in range(BITS):
        side_p, side_n = drains[bit]
        for index, time in enumerate(times):
            if start < time <= stop and chosen(gates[bit][index]):
                vgs = gates[bit][index] - min(side_p[index], side_n[index])
                worst = vgs if worst is None else max(worst, vgs)
    return worst


def pulses_lost(inside, start, stop, period, expected):
    if abs(len(inside) - expected) >= 1.5:
        return True
    if not inside:
        return True
    gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
    if any(gap < 0.5 * period for gap in gaps):
        return True
    return any(gap > 1.5 * period for gap in gaps + [inside[0] - start, stop - inside[-1]])


def walk_figures(columns, settled, vdd):
    """Figures of every walk, in time order, as dicts. settled maps a band to its settled period."""
    times, clock, ports, gates = columns["times"], columns["clock"], columns["ports"], columns["gates"]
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
        for code in (before_code, after_code):
            if code not in settled:
                raise MeasureError(f"no settled run of band {code}")
        before = [period for end, period in periods if end <= start][-SETTLED:]
        window = [period for end, period in periods if start < end <= stop]
        if len(before) < SETTLED or len(window) < 2 * SETTLED:
            raise MeasureError(f"too few clk1g6 periods around the walk from {before_code} to {after_code}")
        reference = sum(before) / len(before)
        change = max(abs(period - reference) for period in window) / reference * 100
        share = abs(settled[after_code] / settled[before_code] - 1) * 100
        margin = share + ALLOWANCE_PCT - change
        inside = [edge for edge in edges if start < edge <= stop]
        expected = (stop - start) / settled[after_code]
        if pulses_lost(inside, start, stop, settled[after_code], expected):
            margin = min(margin, LOST_PULSE_MARGIN_PCT)
        delays, arrivals = gate_delays(times, gates, walk, half)
        excursions = {rail: rail_excursion(times, columns["rails"][rail], start, stop) for rail in RAILS}
        off_vgs = switch_gate_source(times, gates, columns["drains"], start, stop,
                                     lambda gate: gate < OFF_GATE * vdd)
        on_vgs = switch_gate_source(times, gates, columns["drains"], start, stop,
                                    lambda gate: gate > (1 - OFF_GATE) * vdd)
        results.append({
            "from": before_code, "to": after_code,
            "change_pct": change, "share_pct": share, "margin_pct": margin,
            "pulses": len(inside), "pulses_expected": expected,
            "skew_ps": (max(delays) - min(delays)) * 1e12,
            "spread_ps": (max(arrivals) - min(arrivals)) * 1e12,
            "before_spread_pct": (max(before) - min(before)) / reference * 100,
            "period_ps": reference * 1e12,
            "von_mv": excursions["von"] * 1e3, "voff_mv": excursions["voff"] * 1e3,
            "off_vgs_v": off_vgs, "on_vgs_v": on_vgs,
        })
    return results


def summary(results):
    """The walk with the least margin decides the period figures; the others take the worst walk."""
    worst = min(results, key=lambda result: result["margin_pct"])
    lines = []
    for result in results:
        name = f"{result['from']}_to_{result['to']}"
        for figure, unit in (("change", "pct"), ("share", "pct"), ("margin", "pct"), ("skew", "ps"), ("spread", "ps")):
            lines.append((f"{figure}_{name}_{unit}", result[f"{figure}_{unit}"]))
        lines += [(f"pulses_{name}", result["pulses"]), (f"pulses_expected_{name}", result["pulses_expected"])]
    off = [result["off_vgs_v"] for result in results if result["off_vgs_v"] is not None]
    on = [result["on_vgs_v"] for result in results if result["on_vgs_v"] is not None]
    lines += [
        ("period_change_pct", worst["change_pct"]),
        ("step_share_pct", worst["share_pct"]),
        ("period_margin_pct", worst["margin_pct"]),
        ("gate_skew_ps", max(result["skew_ps"] for result in results)),
        ("gate_spread_ps", max(result["spread_ps"] for result in results)),
        ("before_spread_pct", max(result["before_spread_pct"] for result in results)),
        ("pulse_error", max(abs(result["pulses"] - result["pulses_expected"]) for result in results)),
        ("von_excursion_mv", max(result["von_mv"] for result in results)),
        ("voff_excursion_mv", max(result["voff_mv"] for result in results)),
        ("reference_excursion_mv", max(max(result["von_mv"], result["voff_mv"]) for result in results)),
    ]
    if off:
        lines.append(("off_switch_vgs_v", max(off)))
    if on:
        lines.append(("on_switch_vgs_v", max(on)))
    return lines


def control(stop, vectors, data, amplitude=None, full=False):
    """A control block that runs one transient to stop and writes vectors to data, with amplitude
    the amplitude loop's nodes to that file, and with full the tail gate at the operating point,
    where nothing oscillates and the integrator rests at its floor (.ic holds only the transient)."""
    loop = amplitude_names()[1:] if amplitude else []
    lines = [".control"]
    if full:
        lines += ["op", "let full_gate = v(xdut.tail_gate)", 'echo "full_gate_v = $&full_gate"']
    lines += [f"save {' '.join(list(vectors) + loop)}", f"tran {STEP} {bench.spice_time(stop)} 0 {STEP}",
              "set wr_singlescale", "set wr_vecnames", "set wr_precision=12"]
    if vectors:
        lines.append(f"wrdata {data} {' '.join(vectors)}")
    if amplitude:
        lines.append(f"wrdata {amplitude} {' '.join(loop)}")
    return "\n".join(lines + [".endc"])


def deck(corner, netlist, source, name, bands, block, start=None):
    """One run's deck: the corner's header inline, the cells, the bench with its bands set, and block.
    start is the kick and the preset state, or None for the deck's own kick from the operating point."""
    text, count = BANDS.subn(".param " + " ".join(f"c{index}={band}" for index, band in enumerate(bands)),
                             bench.body(source, DECK.name))
    if count != 1:
        raise BenchError(f"{DECK} holds {count} band lines, 1 expected")
    lines = [f"* walk {name} at {corner.name}", corner.header.read_text().rstrip("\n"), f".include {netlist}"]
    if start is not None:
        kick, state = start
        text, count = KICK_LINE.subn(f".param ik={kick:.6g}", text)
        if count != 1:
            raise BenchError(f"{DECK} holds {count} kick lines, 1 expected")
        text += "\n.ic " + " ".join(f"v(xdut.{node})={state[node]:.6g}" for node in PRESETS)
    return "\n".join(lines + [text, block, ".end"]) + "\n"


def settle(corner, netlist, source):
    """The kick and the settled state of band c0 at the walk's vctrl, from settling runs, the count
    of runs and the tail gate's full-current level."""
    start, kick = None, KICK
    for number in range(1, SETTLE_RUNS + 1):
        name = f"settle{number}"
        block = control(SETTLE_STOP, [], None, f"{name}.dat", full=True)
        simulate(corner, name, deck(corner, netlist, source, name, [WALK[0]] * 4, block, start), 0)
        try:
            full = re.findall(r"(?m)^full_gate_v = (\S+)$", (corner.folder / f"{name}.log").read_text())
            if len(full) != 1:
                raise MeasureError(f"{name}.log holds {len(full)} full-current gate levels, 1 expected")
            full_gate = float(full[0])
            columns = amplitude_columns(corner.folder / f"{name}.dat")
            run, state = amplitude_run(columns, SETTLE_STOP, full_gate)
            early = swing_pp(columns["time"], columns["diff"], *KICK_WINDOW)
            verdict, _ = osc_bands.amplitude_state(run)
        except MeasureError as error:
            raise BenchError(str(error)) from None
        print(f"walk: settling run {number} of band {WALK[0]}: {amplitude_text(run)}")
        if start is None:
            if early <= 0:
                raise BenchError(f"no swing after the kick in {name}")
            kick = KICK * run["last_pp_v"] / early
        start = (kick, state)
        if verdict != osc_bands.UNSETTLED and not osc_bands.is_dead(run):
            return start, number, full_gate
    raise BenchError(f"band {WALK[0]} has not settled in {SETTLE_RUNS} settling runs of "
                     f"{SETTLE_STOP * 1e9:g} ns: {amplitude_text(run)}")


def simulate(corner, name, text, finer):
    """Run one deck from level finer and return the level it ran at."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with bench.cpu_time(corner, f"{name} from level {finer}"):
        try:
            _, level = spicerun.run(path, corner.folder, log, words=WORDS, finer=finer, recovered=True, stops=True)
        except spicerun.SpiceError as error:
            raise BenchError(f"{error}; see {log}") from None
    corner.varactor_retries += level - finer
    return level


def main():
    corner = Corner()
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    netlist = corner.netlist.name if corner.netlist.parent == corner.folder else str(corner.netlist)
    source = DECK.read_text()

    # One deck a run, so that a stopped transient is run again alone. Every run must end at
    # one step level, because the trapezoidal step moves the period itself (by 0.035 % from 5
    # to 4 ps at ff_cold, most of the 0.05 % allowance).
    start, settle_runs, full_gate = settle(corner, netlist, source)
    walk_block = control(WALK_STOP, walk_names()[1:], "walk.dat", "walk_amp.dat")
    walk_deck = deck(corner, netlist, source, "walk", WALK, walk_block, start)
    level = simulate(corner, "walk", walk_deck, 0)
    while True:
        levels = []
        for band in sorted(set(WALK) - {WALK[0]}):
            name = f"settled{band}"
            block = control(SETTLED_STOP, ["v(clk1g6)"], f"{name}.dat")
            levels.append(simulate(corner, name, deck(corner, netlist, source, name, [band] * 4, block, start), level))
        if max(levels) == level:
            break
        level = simulate(corner, "walk", walk_deck, max(levels))

    try:
        walked = corner.folder / "walk.dat"
        columns = columns_of(walked)
        first = port_events(columns["times"], columns["ports"], corner.vdd / 2)
        if first and first[0][0] <= SETTLED_STOP:
            raise MeasureError(f"the band code moves at {first[0][0] * 1e9:.3f} ns, before the settled part ends")
        settled, drifts = {}, []
        for band in sorted(set(WALK)):
            path, stop = (walked, SETTLED_STOP) if band == WALK[0] else (corner.folder / f"settled{band}.dat", None)
            settled[band], drift = settled_period(path, corner.vdd, stop)
            drifts.append(drift)
        results = walk_figures(columns, settled, corner.vdd)

        # the amplitude loop before the first walk, and the peak at every walk
        loop = amplitude_columns(corner.folder / "walk_amp.dat")
        starts = [walk[0][0] for walk in group_walks(first)]
        before, _ = amplitude_run(loop, starts[0], full_gate)
        verdict, error = osc_bands.amplitude_state(before)
        if verdict == osc_bands.UNSETTLED or osc_bands.is_dead(before):
            raise MeasureError(f"band {WALK[0]} has not settled before the first walk at {starts[0] * 1e9:.3f} ns: "
                               f"{amplitude_text(before)}")
        peaks = [peak_over_replica(loop, time) for time in starts]
    except MeasureError as error:
        raise BenchError(str(error)) from None
    print(f"walk: before the first walk, {amplitude_text(before)}")
    print(f"settle_runs = {settle_runs}")
    print(f"start_swing_error_pct = {error * 100:.6g}")
    print(f"start_int_move_mv = {before['int_move_v'] * 1e3:.6g}")
    print(f"start_full_current = {int(verdict == osc_bands.FULL_CURRENT)}")
    for result, peak in zip(results, peaks):
        print(f"peak_over_replica_{result['from']}_to_{result['to']}_mv = {peak * 1e3:.6g}")
    for band in sorted(settled):
        print(f"settled_{band}_ps = {settled[band] * 1e12:.6g}")
    print(f"settled_drift_pct = {max(drifts):.6g}")
    for name, value in summary(results):
        print(f"{name} = {value:.6g}")
    print(f"varactor_retries = {corner.varactor_retries}")
    print(f"step_limit_ps = {float(STEP[:-1]) * spicerun.SHARE ** level:.6g}")
    print(f"cpu_minutes = {sum(corner.cpu_minutes.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"walk: {error}", file=sys.stderr)
        sys.exit(1)
