"""Settled amplitude states of vco_core for short oscillator runs, and the check that a run is still settled."""

import bisect
import math

import measure

# Nodes a short run starts from. The integrator (int, steal) slews for about 100 ns from the
# operating point, and the varactor bias vvar, behind about 280 kohm, takes as long to recover
# from the swing's push. The others follow within a few ns and are set so that they start there.
NODES = ("int", "steal", "tail_gate", "vpeak", "vrep", "ntail", "load", "cmp_s", "src_p", "src_n",
         "vvar", "var_p", "var_n", "vwell")
# The swing moves these as it appears, because the varactors' mean charge depends on it: at tt
# var_p, var_n and vvar fall about 24 mV and vwell rises about 38 mV within 3 ns of the kick.
# Each starts at its settled mean less that push, measured in the settled run, so that it is at
# its settled mean once the swing is there.
PUSHED = ("vvar", "var_p", "var_n", "vwell")
# vwell's mean equals vctrl, because no DC current flows through the wells' resistor.
FOLLOWS_VCTRL = ("vwell",)

# Set point rule. The loop integrates vpeak against vrep, so in regulation vpeak sits at vrep,
# up to the comparator's offset of a few mV; with the integrator at a rail the gap grows past
# 40 mV. The swing that the settled run holds there, with its integrator still, is the set point.
REGULATION = 0.02
TOLERANCE = 0.02
# Stopped rule. The integrator has stopped when its change over a window would move the swing by
# less than STOPPED of the set point, at the sensitivity of swing to integrator measured on the
# settled run's own trajectory. Half the tolerance keeps the swing within it over the window.
STOPPED = 0.01
# The sensitivity is the secant from the settled end to the last trajectory window whose swing
# was at least this far from the set point. Closer in, the swing's lag behind the integrator
# (the tail gate's pole and the tank's envelope, about 4 ns) inflates the slope.
SECANT = 0.05
SLICE = 5e-9

# Settled runs: the first from the operating point, then each from the state the last reached,
# twice as long, at most RUNS in all.
FIRST = 60e-9
RUNS = 3
# The first run starts its integrator here, below where it settles at every corner (0.65 to 0.73 V
# at band 11 to 41). From the operating point it sits near 0.15 V and slews for 100 ns at tt and
# over 300 ns at ss_hot before the swing starts to fall.
PRESET_INT = 0.6
# A settled run from a settled state at a nearby vctrl, and from one at the same vctrl that
# another bench's deck made. A restart moves the integrator about 2 mV and the swing about 2 %
# over its first 15 ns (vpeak dips as the detector takes the kick), so a run that is to end
# with two regulated windows after it needs about 25 ns. At ff_cold 16 ns was not enough.
NEARBY = 30e-9
SAME = 26e-9
# Kick across the tank, amperes per volt of differential swing peak to peak at 3.2 GHz, corrected
# after each run from the swing it gave. The first run aims at GUESS_SWING.
KICK_GAIN = 11e-3
GUESS_SWING = 2.5
KICK_AT = 10e-12
EARLY = 0.2e-9
EARLY_PERIODS = 3


class SettledError(Exception):
    pass


class State:
    """A settled state at a band and vctrl: node means, pushes, set point swing and sensitivity,
    with the frequency over the run's regulated end and the step level that run ended at."""

    def __init__(self, band, vctrl, values, push, swing, sensitivity, frequency, kick_gain, gap, runs, level=0):
        self.band, self.vctrl = band, vctrl
        self.values, self.push = values, push
        self.swing, self.sensitivity, self.frequency = swing, sensitivity, frequency
        self.kick_gain, self.gap, self.runs, self.level = kick_gain, gap, runs, level

    def allowed_move(self):
        """Integrator change over a window that would move the swing by STOPPED of the set point."""
        return STOPPED * self.swing / self.sensitivity

    def start(self, vctrl):
        """Node voltages a run at vctrl starts from."""
        values = {}
        for node in NODES:
            value = self.values[node] - self.push.get(node, 0.0)
            if node in FOLLOWS_VCTRL:
                value += vctrl - self.vctrl
            values[node] = value
        return values


def tank(prefix):
    """The tank's nets, tank_p and tank_n beside the vco_core instance at prefix."""
    parent = prefix.rpartition(".")[0]
    return tuple(f"{parent}.{net}" if parent else net for net in ("tank_p", "tank_n"))


def vectors(prefix):
    return [f"v({prefix}.{node})" for node in NODES] + [f"v({net})" for net in tank(prefix)]


def kick_line(name, prefix, swing, frequency, gain):
    """A current pulse across the tank sized to give swing (V pp) at frequency."""
    if not swing > 0 or not frequency > 0 or not gain > 0:
        raise SettledError(f"{name}: a kick needs a positive swing, frequency and gain")
    amplitude = gain * swing * (3.2e9 / frequency) ** 2
    positive, negative = tank(prefix)
    return f"{name} {negative} {positive} pulse(0 {amplitude:.6g} {KICK_AT * 1e12:g}p 10p 10p 40p 1)"


def ic_line(prefix, values):
    return ".ic " + " ".join(f"v({prefix}.{node})={value:.6f}" for node, value in values.items())


def start_lines(prefix, state, vctrl, kick="ikick"):
    """The kick and .ic lines that start a run at vctrl from state."""
    return "\n".join([kick_line(kick, prefix, state.swing, state.frequency, state.kick_gain),
                      ic_line(prefix, state.start(vctrl))])


def columns_of(columns, prefix, name):
    missing = [vector for vector in ["time", *vectors(prefix)] if vector not in columns]
    if missing:
        raise SettledError(f"{name}: no {', '.join(missing)} in the run's data")
    times = columns["time"]
    if len(times) < 3:
        raise SettledError(f"{name}: the run's data holds no waveform")
    return times


def tank_difference(columns, prefix):
    positive, negative = tank(prefix)
    return [p - n for p, n in zip(columns[f"v({positive})"], columns[f"v({negative})"])]


def window(columns, prefix, start, stop, name="run"):
    """Swing, frequency and node means over the whole tank periods inside [start, stop].

    The swing is the mean over those periods of each one's differential peak to peak."""
    times = columns_of(columns, prefix, name)
    difference = tank_difference(columns, prefix)
    if any(value != value or abs(value) == math.inf for value in difference):
        raise SettledError(f"{name}: the tank voltage is not a number")
    low, high = max(bisect.bisect_left(times, start) - 1, 0), bisect.bisect_right(times, stop) + 1
    zeros = [edge for edge in measure.crossings(times[low:high], difference[low:high], 0.0) if start <= edge <= stop]
    if len(zeros) < 3:
        raise SettledError(f"{name}: {len(zeros)} tank periods from {start * 1e9:g} to {stop * 1e9:g} ns; "
                           "the oscillator did not run")
    first, last = zeros[0], zeros[-1]
    swings = []
    for left, right in zip(zeros, zeros[1:]):
        inside = difference[bisect.bisect_left(times, left):bisect.bisect_right(times, right)]
        if len(inside) < 4:
            raise SettledError(f"{name}: fewer than four points in a tank period at {left * 1e9:g} ns")
        swings.append(max(inside) - min(inside))
    low, high = max(bisect.bisect_right(times, first) - 1, 0), bisect.bisect_left(times, last) + 1
    means = {node: measure.average(times[low:high], columns[f"v({prefix}.{node})"][low:high], first, last)
             for node in NODES}
    return {"swing": sum(swings) / len(swings), "frequency": (len(zeros) - 1) / (last - first), "means": means,
            "start": first, "stop": last}


def early(columns, prefix, name):
    """The means over the first EARLY_PERIODS tank periods after the kick."""
    times = columns_of(columns, prefix, name)
    difference = tank_difference(columns, prefix)
    zeros = [edge for edge in measure.crossings(times, difference, 0.0) if edge >= EARLY]
    if len(zeros) < EARLY_PERIODS + 1:
        raise SettledError(f"{name}: the tank did not start after the kick")
    return window(columns, prefix, zeros[0], zeros[EARLY_PERIODS], name)


def trajectory(columns, prefix, name, slice=SLICE):
    """Windows of about slice each, from the end of the run back to its start."""
    times = columns_of(columns, prefix, name)
    windows, stop = [], times[-1]
    while stop - slice >= times[0] + EARLY:
        windows.append(window(columns, prefix, stop - slice, stop, name))
        stop -= slice
    if len(windows) < 2:
        raise SettledError(f"{name}: the run is shorter than two windows of {slice * 1e9:g} ns")
    return windows


def sensitivity(points, swing, integrator):
    """Swing per volt of integrator, the secant from the settled end (swing, integrator) to the
    latest of points, (integrator, swing) pairs from the latest back, whose swing lies SECANT or
    more from the set point."""
    for point_integrator, point_swing in points:
        if abs(point_swing - swing) >= SECANT * swing:
            if point_integrator == integrator:
                break
            return abs((point_swing - swing) / (point_integrator - integrator))
    raise SettledError(f"the settled run's swing never moved {SECANT:.0%} from its set point of {swing:.4g} V pp, "
                       "so it gives no sensitivity to the integrator")


def regulated(late, before, slope):
    """Problems that keep the settled run's last window (late) from being regulated, with the
    window before it (before) and the sensitivity slope; an empty list when it is."""
    problems = []
    gap = late["means"]["vpeak"] - late["means"]["vrep"]
    if abs(gap) > REGULATION:
        problems.append(f"vpeak is {gap * 1e3:+.1f} mV from vrep, {REGULATION * 1e3:g} mV allowed")
    moved = late["means"]["int"] - before["means"]["int"]
    allowed = STOPPED * late["swing"] / slope
    if abs(moved) > allowed:
        problems.append(f"the integrator moved {moved * 1e3:+.2f} mV over {SLICE * 1e9:g} ns, "
                        f"{allowed * 1e3:.2f} mV allowed")
    change = late["swing"] / before["swing"] - 1
    if abs(change) > STOPPED:
        problems.append(f"the swing moved {change:+.2%} over {SLICE * 1e9:g} ns, {STOPPED:.0%} allowed")
    return problems


def settle(run, prefix, band, vctrl, first=FIRST, runs=RUNS, start=None, finer=0):
    """A settled state at band and vctrl, from runs of run(attempt, stop, lines, finer), which must
    simulate the oscillator for stop with lines (kick and .ic) added, starting finer step levels
    finer, and return its columns and the level it ended at.

    The first run starts from the operating point, or from start, a settled state of the same
    band at another vctrl, whose sensitivity it then keeps. Each later one starts from the state
    the last reached, kicked to its swing, and lasts twice as long, or SAME when the last was
    regulated, up to runs in all. A run from the operating point or from a state at another
    vctrl is never the last. A run that
    a varactor overflow sent finer keeps the later ones there. The state's frequency is read over
    the two windows that the regulation rule judges."""
    if start is None:
        lines = "\n".join([kick_line("ikick", prefix, GUESS_SWING, 3.2e9, KICK_GAIN), ic_line(prefix, {"int": PRESET_INT})])
        gain, aim = KICK_GAIN, GUESS_SWING
    else:
        lines, gain, aim = start_lines(prefix, start, vctrl), start.kick_gain, start.swing
    stop, points, level = first, [], finer
    for attempt in range(runs):
        name = f"settled run {attempt + 1} of band {band} at {vctrl:.3f} V"
        columns, level = run(attempt, stop, lines, level)
        windows = trajectory(columns, prefix, name)
        opening = early(columns, prefix, name)
        late, before = windows[0], windows[1]
        points = [(each["means"]["int"], each["swing"]) for each in windows] + points
        at_start = {node: columns[f"v({prefix}.{node})"][0] for node in PUSHED}
        push = {node: opening["means"][node] - at_start[node] for node in PUSHED}
        # A run from the operating point or from a state at another vctrl starts the varactor
        # nodes off by the push or by its change with vctrl (about 7 mV at tt over 0.1 V, which
        # read Kvco 4 % high), so such a run is never the last. The varactor nodes keep their late
        # means: held at the operating point instead, a second run at ff_cold sat 4 mV high and
        # read 93 MHz/V^2 of false curvature.
        fresh = attempt == 0 and (start is None or start.vctrl != vctrl)
        values = late["means"]
        gain *= aim / opening["swing"]
        aim = late["swing"]
        try:
            slope = start.sensitivity if start else sensitivity(points, late["swing"], late["means"]["int"])
            problems = regulated(late, before, slope)
        except SettledError as error:
            slope, problems = None, [str(error)]
        if not problems and not fresh:
            frequency = window(columns, prefix, before["start"], late["stop"], name)["frequency"]
            return State(band, vctrl, values, push, late["swing"], slope, frequency, gain,
                         late["means"]["vpeak"] - late["means"]["vrep"], attempt + 1, level)
        if attempt == runs - 1:
            raise SettledError(f"band {band} at {vctrl:.3f} V did not settle in {runs} runs: "
                               + "; ".join(problems or ["the last run started from the operating point"]))
        reached = State(band, vctrl, values, push, late["swing"], slope or 1.0, late["frequency"], gain, 0.0, 0)
        lines = start_lines(prefix, reached, vctrl)
        stop = SAME if not problems else stop * 2
    raise SettledError("no settled run was made")


def end_state(name, columns, prefix, state, vctrl, level=0):
    """The state that a run started from state ends in at vctrl, when its last two windows are
    regulated at state's sensitivity; fails with the problems otherwise."""
    windows = trajectory(columns, prefix, name)
    late, before = windows[0], windows[1]
    problems = regulated(late, before, state.sensitivity)
    if problems:
        raise SettledError(f"{name} does not end regulated: " + "; ".join(problems))
    frequency = window(columns, prefix, before["start"], late["stop"], name)["frequency"]
    return State(state.band, vctrl, late["means"], state.push, late["swing"], state.sensitivity, frequency,
                 state.kick_gain, late["means"]["vpeak"] - late["means"]["vrep"], 0, level)


def tuning(states, step):
    """f0, Kvco and its curvature from the settled states at the middle and the middle -+ step,
    in that order, which must share one step level."""
    levels = {state.level for state in states}
    if len(states) != 3 or len(levels) != 1:
        raise SettledError(f"three states at one step level are needed, got levels {sorted(levels)}")
    centre, low, high = (state.frequency for state in states)
    return {"f0_hz": centre, "kvco_hz_v": (high - low) / (2 * step),
            "kvco2_hz_v2": (high - 2 * centre + low) / (2 * step * step)}


def check(name, columns, prefix, state, start, stop, tracking=None):
    """Figures of a short run's window [start, stop] against state; fails unless its swing is
    within TOLERANCE of the set point and its integrator has stopped.

    tracking, where given, is (slope, vector): the integrator follows vctrl (vector) at slope volts
    a volt as the tank's loss changes with it, so that part of its move is taken off before the
    stopped rule. A ten-cycle run's pump moves vctrl by 10 to 20 mV."""
    figures = window(columns, prefix, start, stop, name)
    times = columns["time"]
    span = min(1e-9, (figures["stop"] - figures["start"]) / 4)

    def moved_in(trace):
        return (measure.average(times, trace, figures["stop"] - span, figures["stop"])
                - measure.average(times, trace, figures["start"], figures["start"] + span))

    moved = moved_in(columns[f"v({prefix}.int)"])
    followed = 0.0
    if tracking is not None:
        slope, vector = tracking
        if vector not in columns:
            raise SettledError(f"{name}: no {vector} in the run's data")
        followed = slope * moved_in(columns[vector])
    deviation = figures["swing"] / state.swing - 1
    result = {"swing": figures["swing"], "set_point": state.swing, "deviation": deviation, "moved": moved,
              "followed": followed, "allowed": state.allowed_move(), "frequency": figures["frequency"]}
    if abs(deviation) > TOLERANCE or abs(moved - followed) > state.allowed_move():
        raise SettledError(f"{name}: swing {figures['swing']:.4f} V pp against the set point {state.swing:.4f} "
                           f"({deviation:+.2%}, {TOLERANCE:.0%} allowed); the integrator moved {moved * 1e3:+.2f} mV "
                           f"from {figures['start'] * 1e9:.1f} to {figures['stop'] * 1e9:.1f} ns, "
                           f"{followed * 1e3:+.2f} mV of it following vctrl, {state.allowed_move() * 1e3:.2f} mV allowed")
    return result


def figures(state, label):
    """Printable figures of a settled state, as (name, value) pairs."""
    return [(f"{label}_swing_v", state.swing), (f"{label}_ghz", state.frequency / 1e9),
            (f"{label}_vpeak_over_vrep_mv", state.gap * 1e3), (f"{label}_swing_per_v", state.sensitivity),
            (f"{label}_int_v", state.values["int"]), (f"{label}_runs", state.runs)]


def at_one_level(states, remake):
    """states, with every one left coarser than the finest made again at that level by
    remake(state, level). A finer step moves the tank by about 0.1 %, which three points 0.1 V
    apart would read as a large error in Kvco."""
    states = list(states)
    while len({state.level for state in states}) > 1:
        finest = max(state.level for state in states)
        states = [state if state.level == finest else remake(state, finest) for state in states]
    return states


def lock_tuning(make, middle, step, starts=None):
    """f0 at middle, Kvco and its curvature, from the regulated ends of settled runs at middle and
    middle -+ step, all at one step level, with the states themselves under "states".

    make(vctrl, start, again, first, finer) makes one state. Without starts each run starts from
    the operating point, so that the three have the same age: the varactor bias recovers from the
    swing's push over about 150 ns, and states of different ages read false curvature (93 MHz/V2
    at ff_cold). starts(vctrl) gives another bench's settled state at each point, which the run
    there starts from instead, for SAME."""
    points = (middle, middle - step, middle + step)
    if starts is None:
        made = [make(vctrl, None, False, NEARBY, 0) for vctrl in points]
    else:
        made = [make(vctrl, starts(vctrl), False, SAME, 0) for vctrl in points]
    made = at_one_level(made, lambda state, level: make(state.vctrl, state, True, SAME, level))
    return tuning(made, step) | {"states": made}
