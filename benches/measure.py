"""Edge, lock and power measurements on ngspice waveforms written by wrdata."""

import math

class MeasureError(Exception):
    pass


def read_wrdata(path, names, header=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}.

    With header given, the file's header line must hold exactly those names in that order.
    """
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no waveform")
    found = [word.lower() for word in rows[0]]
    if header is not None and found != [name.lower() for name in header]:
        raise MeasureError(f"{path}: header {' '.join(rows[0])}, {' '.join(header)} expected")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(found):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, {len(found)} expected")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(row)}") from None
        for name in names:
            columns[name].append(values[found.index(name.lower())])
    times = columns[names[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(times, values, level, rising=True):
    """Times at which the waveform crosses level in one direction, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs two or more points, with a time for each")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def rise_time(times, values, swing, after, edges=3):
    """Median 20 to 80 % time of the rising edges after a time, on a swing from 0 to swing."""
    lows = [time for time in crossings(times, values, 0.2 * swing) if time > after]
    highs = crossings(times, values, 0.8 * swing)
    rises = []
    for low in lows:
        high = next((time for time in highs if time > low), None)
        if high is not None:
            rises.append(high - low)
    if len(rises) < edges:
        raise MeasureError(f"{len(rises)} rising edges after {after * 1e9:g} ns, {edges} needed")
    rises.sort()
    return rises[len(rises) // 2]


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the waveform")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (times[index] - times[index - 1])
        at = lambda time: values[index - 1] + slope * (time - times[index - 1])
        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total / (stop - start)


def value_at(times, values, time):
    if not times or time < times[0] or time > times[-1]:
        raise MeasureError(f"{time:g} s is outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def edge_errors(ref_edges, fb_edges, start, stop):
    """fb minus ref for each ref edge in [start, stop], pairing each with the nearest fb edge.

    Every ref interval in the window must hold exactly one fb edge, so that a gained or lost
    edge fails instead of pairing with a neighbour."""
    window = [edge for edge in ref_edges if start <= edge <= stop]
    if len(window) < 2:
        raise MeasureError("fewer than two reference edges in the window")
    period = (window[-1] - window[0]) / (len(window) - 1)
    errors, slips = [], 0
    for edge in window:
        near = [fb for fb in fb_edges if edge - period / 2 <= fb < edge + period / 2]
        if len(near) != 1:
            slips += 1
            continue
        errors.append(near[0] - edge)
    return errors, slips


def lock_figures(ref_edges, fb_edges, times, vctrl, cycles=50, error_limit=20e-12, vctrl_limit=2e-3):
    """Lock judgement over the last cycles reference periods of the run.

    vctrl is averaged over each reference cycle, so the pump's ripple within a cycle (the spur's
    business) is not taken for a loop that is still settling."""
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, {cycles + 1} needed")
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    errors, slips = edge_errors(ref_edges, fb_edges, start, stop)
    if not errors:
        raise MeasureError("no fb_clk edge pairs with a reference edge in the last cycles")
    window = [edge for edge in ref_edges if start <= edge <= stop]
    means = [average(times, vctrl, left, right) for left, right in zip(window, window[1:])]
    moved = max(means) - min(means)
    worst = max(abs(error) for error in errors)
    locked = slips == 0 and worst <= error_limit and moved < vctrl_limit
    return {"locked": int(locked), "phase_error_ps": errors[-1] * 1e12, "worst_error_ps": worst * 1e12,
            "vctrl_move_mv": moved * 1e3, "slips": slips, "window_start_us": start * 1e6}


def slope(values):
    """Least-squares slope of values against their index."""
    if len(values) < 3:
        raise MeasureError(f"{len(values)} points, a slope needs three or more")
    if any(value != value or abs(value) == float("inf") for value in values):
        raise MeasureError("a slope needs finite values")
    count = len(values)
    middle = (count - 1) / 2
    mean = sum(values) / count
    return sum((index - middle) * (value - mean) for index, value in enumerate(values)) / \
        sum((index - middle) ** 2 for index in range(count))


def shared_drift(first, second):
    """Drift a cycle that two runs of the same length share, as the mean of their slopes.

    Runs started either side of the settled error pump in opposite directions, so their own
    corrections cancel in the mean and what is left is the frequency error both carry."""
    if len(first) != len(second):
        raise MeasureError(f"runs of {len(first)} and {len(second)} cycles")
    return (slope(first) + slope(second)) / 2


def tuning_offset(error, kvco, kvco2):
    """Offset dv at which error + kvco dv + kvco2 dv^2 is zero, by Newton steps from the linear answer."""
    if kvco == 0:
        raise MeasureError("no tuning gain")
    offset = -error / kvco
    for _ in range(6):
        slope = kvco + 2 * kvco2 * offset
        if slope * kvco <= 0:
            raise MeasureError("the tuning curve turns over before it reaches the target")
        offset -= (error + kvco * offset + kvco2 * offset * offset) / slope
    return offset


def rising_tuning(vc0, kvco, kvco2, low, high):
    """Fails unless the curve f0 + kvco (v - vc0) + kvco2 (v - vc0)^2 rises over all of [low, high].

    Its slope is linear in v, so it rises over the window when it rises at both ends."""
    values = (vc0, kvco, kvco2, low, high)
    if any(value != value or abs(value) == float("inf") for value in values):
        raise MeasureError("a tuning curve needs finite values")
    if not low < high:
        raise MeasureError(f"the window {low:g} to {high:g} V is empty")
    for end in (low, high):
        slope = kvco + 2 * kvco2 * (end - vc0)
        if slope <= 0:
            turn = f" and turns over at {vc0 - kvco / (2 * kvco2):.3f} V" if kvco2 else ""
            raise MeasureError(f"the tuning curve falls at {end:g} V ({slope / 1e6:.3g} MHz/V){turn}")


def step_error_pct(transistor, model, step):
    """Largest difference of two phase-error traces, cycle by cycle, as a percentage of the step."""
    if step == 0:
        raise MeasureError("a zero step")
    count = min(len(transistor), len(model))
    if count < 10:
        raise MeasureError(f"traces of {len(transistor)} and {len(model)} cycles, ten or more needed")
    if any(value != value for value in transistor[:count] + model[:count]):
        raise MeasureError("a trace holds a value that is not a number")
    return 100 * max(abs(a - b) for a, b in zip(transistor[:count], model[:count])) / abs(step)


def loop_filter(low, middle):
    """R1, C1 and C2 of a filter (R1 in series with C1, C2 across both) from its admittance at two frequencies.

    low and middle are (frequency, admittance) pairs. At the low one the filter is C1 + C2 alone.
    The middle one, near the loop's bandwidth, splits that into C1 and C2 and gives R1."""
    (f_low, y_low), (f_mid, y_mid) = low, middle
    if not 0 < f_low < f_mid:
        raise MeasureError("the low frequency must be above zero and below the middle one")
    total = y_low.imag / (2 * math.pi * f_low)
    omega = 2 * math.pi * f_mid
    if total <= 0 or y_mid.real <= 0:
        raise MeasureError("the admittance is not that of a capacitive filter")

    # C2 is where the series branch left after taking it out has exactly C1 = total - C2 in it.
    def excess(c2):
        return (1 / (y_mid - 1j * omega * c2)).imag + 1 / (omega * (total - c2))

    low_c2, high_c2 = 0.0, total * (1 - 1e-9)
    if excess(low_c2) * excess(high_c2) > 0:
        raise MeasureError("the admittance does not split into R1, C1 and C2")
    for _ in range(200):
        c2 = (low_c2 + high_c2) / 2
        if excess(c2) * excess(low_c2) > 0:
            low_c2 = c2
        else:
            high_c2 = c2
    c1 = total - c2
    r1 = (1 / (y_mid - 1j * omega * c2)).real
    return r1, c1, c2


def series_rc(frequency, admittance):
    """R and C of a resistor in series with a capacitor, from its admittance at one frequency.

    Exact for a true series RC at any frequency. A load with more behind it gets the series pair
    that matches it at that frequency."""
    if not frequency > 0:
        raise MeasureError("the frequency must be above zero")
    if admittance == 0:
        raise MeasureError("a zero admittance is no series RC")
    impedance = 1 / admittance
    if impedance.real <= 0 or impedance.imag >= 0:
        raise MeasureError(f"the admittance {admittance:.4g} S is not that of a resistor in series with a capacitor")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def wells_branch(frequency, vco, rc):
    """Rw and Cw of the wells' branch from vco_core's admittance on vctrl and that of its RC alone.

    Rw is the RC's resistor. Cw is what the wells' node holds once Rw is taken off exactly, so it
    counts the MIM capacitor and the wells, and any loss behind the node is left out."""
    resistance, _ = series_rc(frequency, rc)
    if vco == 0:
        raise MeasureError("a zero admittance is no wells' branch")
    node = 1 / (1 / vco - resistance)
    capacitance = node.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasureError(f"the wells' node is not capacitive at {frequency:g} Hz")
    return resistance, capacitance


def held_flag(times, values, level):
    """When a flag first rose through level, and whether it then stayed high to the end."""
    rises = crossings(times, values, level)
    falls = crossings(times, values, level, rising=False)
    if not rises:
        return {"held": 0, "rose": None}
    held = values[-1] > level and not any(fall > rises[0] for fall in falls)
    return {"held": int(held), "rose": rises[0]}
