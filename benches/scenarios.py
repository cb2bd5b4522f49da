"""Figures of the loop model's scenario runs: lock, self-test, quiet lock and temperature ramps."""

import math

WALK_ALLOWANCE_PCT = 0.05


class ScenarioError(Exception):
    pass


def read_output(text, required):
    """The run's "name = number" lines as a dict. Any other line, a repeated name or a
    missing required name is an error."""
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        words = line.split("=")
        if len(words) != 2 or not words[0].strip() or " " in words[0].strip():
            raise ScenarioError(f"line {number} is not 'name = number': {line.strip()}")
        name = words[0].strip()
        try:
            value = float(words[1])
        except ValueError:
            raise ScenarioError(f"line {number}: {words[1].strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ScenarioError(f"line {number}: {name} is not finite")
        if name in found:
            raise ScenarioError(f"line {number}: {name} is given twice")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise ScenarioError(f"the run printed no {', '.join(missing)}")
    return found


def selftest_detect(fast, slow):
    """The later of the two detections, fast and slow clock. A run that never flagged
    leaves no figure."""
    for label, run in (("fast", fast), ("slow", slow)):
        if run.get("selftest_detected") != 1:
            raise ScenarioError(f"the self-test never flagged the {label} clock")
    return max(fast["selftest_detect_us"], slow["selftest_detect_us"])


def selftest_paths(fast, slow):
    """The two ways the fast and slow clock were flagged, apart: the self-test's own window
    (bist_done with bist_pass low) and the lock detector's loss of lock. Each gives the later
    time of the two runs when both flagged that way, and the count of runs that did not."""
    figures = {}
    for path, flag, time in (("window", "selftest_window_detected", "selftest_window_us"),
                             ("lock_drop", "lock_dropped", "lock_drop_us")):
        flagged = []
        for label, run in (("fast", fast), ("slow", slow)):
            if flag not in run or run[flag] not in (0, 1):
                raise ScenarioError(f"the {label} clock's run gives no {flag}")
            if run[flag] == 1:
                if time not in run:
                    raise ScenarioError(f"the {label} clock's run gives {flag} but no {time}")
                flagged.append(run[time])
        figures[f"selftest_{path}_misses"] = 2 - len(flagged)
        if len(flagged) == 2:
            figures[f"selftest_{path}_us"] = max(flagged)
    return figures


def step_share_pct(frequencies, first, last):
    """The smallest step between adjacent bands that a walk from first to last takes, in
    percent of the higher band's frequency, or the steps on either side of first when it
    made no walk. frequencies holds every band's frequency at one vctrl."""
    low, high = sorted((first, last))
    if low < 0 or high >= len(frequencies):
        raise ScenarioError(f"bands {first} to {last} lie outside the table")
    if low == high:
        low, high = max(low - 1, 0), min(high + 1, len(frequencies) - 1)
    shares = [100 * (frequencies[band] - frequencies[band + 1]) / frequencies[band] for band in range(low, high)]
    if not shares or min(shares) <= 0:
        raise ScenarioError(f"bands {first} to {last} do not fall in frequency step by step")
    return min(shares)


def ramp_figures(warming, cooling, warming_steps, cooling_steps):
    """Tracking figures from the two ramps: calibrated cold and warmed, calibrated hot and cooled.

    warming_steps and cooling_steps are the smallest band step share (percent) over the bands
    each ramp walked through. The margin is that share plus the allowance, less the worst
    period change, the worse of the two ramps."""
    margins = [share + WALK_ALLOWANCE_PCT - run["worst_period_change_pct"]
               for run, share in ((warming, warming_steps), (cooling, cooling_steps))]
    return {
        "track_losses": warming["track_losses"] + cooling["track_losses"],
        "walks_warming": warming["walks"],
        "walks_cooling": cooling["walks"],
        "worst_phase_hit_ps": max(abs(warming["worst_phase_hit_ps"]), abs(cooling["worst_phase_hit_ps"])),
        "walk_period_change_pct": max(warming["worst_period_change_pct"], cooling["worst_period_change_pct"]),
        "walk_period_margin_pct": min(margins),
    }
