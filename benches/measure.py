"""Edge, lock and power measurements on ngspice waveforms written by wrdata."""

class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, {len(header)} expected")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(row)}") from None
        for name in names:
            columns[name].append(values[header.index(name.lower())])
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
