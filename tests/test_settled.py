"""Settled amplitude states: set point, stopped integrator, sensitivity and the short-run check."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settled  # noqa: E402

PREFIX = "xosc.xvco"
FREQUENCY = 3.2e9


def waveform(stop, swing, integrator, step=10e-12, gap=-0.005, pushed=0.0):
    """Columns of a run: the tank at swing(t) V pp and 3.2 GHz, int at integrator(t), every other
    node at 0.5 V, vpeak gap from vrep, and the pushed nodes offset by pushed."""
    count = int(round(stop / step)) + 1
    times = [index * step for index in range(count)]
    columns = {"time": times}
    difference = [swing(time) / 2 * math.sin(2 * math.pi * FREQUENCY * time) for time in times]
    columns["v(xosc.tank_p)"] = [1.8 + value / 2 for value in difference]
    columns["v(xosc.tank_n)"] = [1.8 - value / 2 for value in difference]
    for node in settled.NODES:
        level = 0.5 + (pushed if node in settled.PUSHED else 0.0)
        columns[f"v({PREFIX}.{node})"] = [level] * count
    columns[f"v({PREFIX}.int)"] = [integrator(time) for time in times]
    columns[f"v({PREFIX}.vpeak)"] = [0.3 + gap] * count
    columns[f"v({PREFIX}.vrep)"] = [0.3] * count
    return columns


def state(swing=2.4, slope=14.0):
    values = {node: 0.5 for node in settled.NODES}
    return settled.State(20, 0.9, values, {"var_p": -0.02, "vwell": 0.03}, swing, slope, FREQUENCY, 11e-3, -0.005, 2)


def test_window_reads_swing_and_frequency():
    columns = waveform(12e-9, lambda time: 2.4, lambda time: 0.69)
    figures = settled.window(columns, PREFIX, 2e-9, 10e-9)
    assert figures["swing"] == pytest.approx(2.4, rel=2e-3)
    assert figures["frequency"] == pytest.approx(FREQUENCY, rel=1e-4)
    assert figures["means"]["int"] == pytest.approx(0.69)


def test_sensitivity_is_the_secant_to_the_last_point_far_enough_away():
    # From the latest back: within 5 % (ignored), then 2.7 V pp at 0.67 V
    points = [(0.6927, 2.43), (0.690, 2.47), (0.67, 2.70), (0.60, 3.0)]
    assert settled.sensitivity(points, 2.43, 0.6927) == pytest.approx(0.27 / 0.0227)
    # A swing that rose to its set point from below gives the same magnitude
    rising = [(0.30, 2.43), (0.29, 2.40), (0.28, 2.10)]
    assert settled.sensitivity(rising, 2.43, 0.30) == pytest.approx(0.33 / 0.02)
    with pytest.raises(settled.SettledError, match="no sensitivity"):
        settled.sensitivity([(0.69, 2.43), (0.68, 2.45)], 2.43, 0.69)


def test_regulation_needs_vpeak_at_vrep_and_a_still_integrator():
    late = {"swing": 2.4, "means": {"vpeak": 0.295, "vrep": 0.3, "int": 0.690}}
    before = {"swing": 2.4, "means": {"vpeak": 0.295, "vrep": 0.3, "int": 0.6899}}
    assert settled.regulated(late, before, 14.0) == []
    # 2.4 V pp at 14 V/V allows 1.7 mV of integrator a window, either way
    for moved in (+0.002, -0.002):
        ramp = dict(before, means=dict(before["means"], int=0.690 - moved))
        assert any("integrator" in problem for problem in settled.regulated(late, ramp, 14.0))
    for gap in (+0.03, -0.045):
        floor = dict(late, means=dict(late["means"], vpeak=0.3 + gap))
        assert any("vpeak" in problem for problem in settled.regulated(floor, before, 14.0))


def test_settle_doubles_until_regulated():
    calls = []

    def run(attempt, stop, lines, level):
        calls.append((attempt, stop, lines, level))
        if attempt == 0:
            # The integrator still slews from its preset at the end, and the run overflowed once
            return waveform(stop, lambda time: 3.0, lambda time: 0.1 + 5e6 * time, pushed=-0.02), 1
        # Settling with 10 ns from 0.45 V: swing 2.4 V pp + 14 V/V of integrator error
        integrator = lambda time: 0.69 - 0.24 * math.exp(-time / 10e-9)  # noqa: E731
        return waveform(stop, lambda time: 2.4 + 14 * (0.69 - integrator(time)), integrator), level

    found = settled.settle(run, PREFIX, 20, 0.9, first=40e-9)
    assert [call[:2] for call in calls] == [(0, 40e-9), (1, 80e-9)]
    assert f"v(xosc.xvco.int)={settled.PRESET_INT:.6f}" in calls[0][2]
    assert ".ic " in calls[1][2] and "ikick xosc.tank_n xosc.tank_p" in calls[1][2]
    # The second run starts at the level the first ended at, and the state keeps it
    assert [call[3] for call in calls] == [0, 1]
    assert found.runs == 2 and found.level == 1
    assert found.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert found.swing == pytest.approx(2.4, rel=2e-3)
    assert found.sensitivity == pytest.approx(14.0, rel=0.05)
    assert found.values["int"] == pytest.approx(0.69, abs=2e-4)


def test_settle_fails_on_a_run_still_ramping():
    def run(attempt, stop, lines, level):
        return waveform(stop, lambda time: 3.0 - 20e6 * time, lambda time: 0.1 + 20e6 * time), level

    with pytest.raises(settled.SettledError, match="did not settle in 3 runs.*integrator moved"):
        settled.settle(run, PREFIX, 20, 0.9, first=20e-9)


def test_start_takes_off_the_push_and_follows_vctrl():
    values = state().start(0.95)
    assert values["var_p"] == pytest.approx(0.52)
    assert values["vwell"] == pytest.approx(0.5 - 0.03 + 0.05)
    assert values["int"] == pytest.approx(0.5)


def test_kick_scales_with_swing_and_tank_capacitance():
    line = settled.kick_line("ikick", PREFIX, 2.0, 1.6e9, 10e-3)
    assert line.startswith("ikick xosc.tank_n xosc.tank_p pulse(0 0.08 ")
    assert settled.kick_line("ikick0", "xvco", 2.0, 3.2e9, 10e-3).startswith("ikick0 tank_n tank_p pulse(0 0.02 ")
    with pytest.raises(settled.SettledError):
        settled.kick_line("ikick", PREFIX, 0.0, 3.2e9, 10e-3)


@pytest.mark.parametrize("swing", [2.4 * 1.03, 2.4 * 0.97])
def test_check_fails_off_the_set_point_either_way(swing):
    columns = waveform(16e-9, lambda time: swing, lambda time: 0.5)
    with pytest.raises(settled.SettledError, match="set point 2.4000"):
        settled.check("lock run", columns, PREFIX, state(), 6e-9, 16e-9)


def test_check_passes_a_settled_run_and_fails_a_ramping_one():
    columns = waveform(16e-9, lambda time: 2.4 * 1.01, lambda time: 0.5)
    figures = settled.check("lock run", columns, PREFIX, state(), 6e-9, 16e-9)
    assert figures["deviation"] == pytest.approx(0.01, abs=2e-3)
    assert abs(figures["moved"]) < 1e-9
    # 0.3 mV/ns over about 9 ns of the window is 2.7 mV against 1.7 allowed
    for rate in (0.3e6, -0.3e6):
        ramping = waveform(16e-9, lambda time: 2.4, lambda time: 0.5 + rate * time)
        with pytest.raises(settled.SettledError, match="integrator moved"):
            settled.check("ramping run", ramping, PREFIX, state(), 6e-9, 16e-9)


def test_missing_node_or_garbled_record_fails():
    columns = waveform(16e-9, lambda time: 2.4, lambda time: 0.5)
    del columns[f"v({PREFIX}.vwell)"]
    with pytest.raises(settled.SettledError, match="no v\\(xosc.xvco.vwell\\)"):
        settled.check("short run", columns, PREFIX, state(), 6e-9, 16e-9)
    garbled = waveform(16e-9, lambda time: 2.4, lambda time: 0.5)
    garbled["v(xosc.tank_p)"][100] = float("nan")
    with pytest.raises(settled.SettledError, match="not a number"):
        settled.check("short run", garbled, PREFIX, state(), 6e-9, 16e-9)
    dead = waveform(16e-9, lambda time: 0.0, lambda time: 0.5)
    with pytest.raises(settled.SettledError, match="did not run"):
        settled.check("short run", dead, PREFIX, state(), 6e-9, 16e-9)


def test_settle_from_a_nearby_state_keeps_its_sensitivity():
    calls = []

    def run(attempt, stop, lines, level):
        calls.append((lines, level))
        # 2 % off and closing in 5 ns: no window lies 5 % from the set point
        return waveform(stop, lambda time: 2.45 - 0.05 * (1 - math.exp(-time / 5e-9)),
                        lambda time: 0.69 + 0.0036 * (1 - math.exp(-time / 5e-9))), level

    found = settled.settle(run, PREFIX, 20, 1.0, first=30e-9, start=state(), finer=2)
    # The state's frequency comes from a second run, started with the push the first measured here
    assert len(calls) == 2 and ".ic " in calls[0][0] and calls[0][1] == 2 and calls[1][1] == 2
    assert "v(xosc.xvco.int)=0.5" in calls[0][0]
    assert found.level == 2 and found.runs == 2
    assert found.sensitivity == 14.0 and found.vctrl == 1.0
    assert found.swing == pytest.approx(2.4, rel=2e-3)


def frequency_state(frequency, level=0, vctrl=0.9):
    found = state()
    found.frequency, found.level, found.vctrl = frequency, level, vctrl
    return found


def test_tuning_reads_the_states_in_order_middle_low_high():
    # 70 MHz/V and 20 MHz/V^2 about 3.2 GHz, points 0.1 V apart
    points = [frequency_state(3.2e9 + 70e6 * offset + 20e6 * offset ** 2) for offset in (0.0, -0.1, 0.1)]
    found = settled.tuning(points, 0.1)
    assert found["f0_hz"] == pytest.approx(3.2e9)
    assert found["kvco_hz_v"] == pytest.approx(70e6)
    assert found["kvco2_hz_v2"] == pytest.approx(20e6)
    # The low and high points swapped give a falling curve, not the same gain
    swapped = settled.tuning([points[0], points[2], points[1]], 0.1)
    assert swapped["kvco_hz_v"] == pytest.approx(-70e6)
    with pytest.raises(settled.SettledError, match="one step level"):
        settled.tuning([points[0], points[1], frequency_state(3.207e9, level=1)], 0.1)
    with pytest.raises(settled.SettledError):
        settled.tuning(points[:2], 0.1)


@pytest.mark.parametrize("levels", [(0, 1, 0), (2, 0, 1)])
def test_at_one_level_remakes_every_coarser_state_at_the_finest(levels):
    made = []

    def remake(found, level):
        made.append((found.vctrl, level))
        return frequency_state(found.frequency, level, found.vctrl)

    states = [frequency_state(3.2e9, level, vctrl) for level, vctrl in zip(levels, (0.9, 0.8, 1.0))]
    found = settled.at_one_level(states, remake)
    finest = max(levels)
    assert [each.level for each in found] == [finest] * 3
    assert sorted(made) == sorted((vctrl, finest) for level, vctrl in zip(levels, (0.9, 0.8, 1.0)) if level < finest)
    assert settled.at_one_level(found, remake) == found


def test_end_state_of_a_regulated_run_and_of_a_ramping_one():
    columns = waveform(40e-9, lambda time: 2.41, lambda time: 0.7)
    ended = settled.end_state("held", columns, PREFIX, state(), 0.905, level=1)
    assert ended.vctrl == 0.905 and ended.level == 1
    assert ended.swing == pytest.approx(2.41, rel=2e-3)
    assert ended.values["int"] == pytest.approx(0.7)
    assert ended.sensitivity == 14.0 and ended.push == state().push
    ramping = waveform(40e-9, lambda time: 2.41, lambda time: 0.6 + 1e6 * time)
    with pytest.raises(settled.SettledError, match="does not end regulated.*integrator"):
        settled.end_state("held", ramping, PREFIX, state(), 0.905)


def converging(time):
    return 0.69 - 0.09 * math.exp(-time / 5e-9)


def test_a_regulated_run_from_the_operating_point_is_run_again_from_its_bias():
    calls = []

    def run(attempt, stop, lines, level):
        calls.append((stop, lines))
        # Regulated within 60 ns, the varactor bias pushed 24 mV below its operating point of 0.5 V
        columns = waveform(stop, lambda time: 2.4 + 14 * (0.69 - converging(time)), converging,
                           pushed=-0.024 if attempt == 0 else 0.0)
        for node in settled.PUSHED:
            columns[f"v({PREFIX}.{node})"][0] = 0.5
        return columns, level

    found = settled.settle(run, PREFIX, 20, 0.9, first=60e-9, start=None)
    assert [stop for stop, _ in calls] == [60e-9, settled.SAME]
    assert found.runs == 2
    # The state keeps the second run's late means, and the second run starts from the first's
    assert found.values["vvar"] == pytest.approx(0.5)
    assert "v(xosc.xvco.vvar)=" in calls[1][1]


def test_a_run_that_only_starts_from_the_operating_point_never_settles():
    def run(attempt, stop, lines, level):
        return waveform(stop, lambda time: 2.4 + 14 * (0.69 - converging(time)), converging), level

    with pytest.raises(settled.SettledError, match="operating point"):
        settled.settle(run, PREFIX, 20, 0.9, first=60e-9, runs=1)


def test_check_takes_off_the_integrator_move_that_follows_vctrl():
    # vctrl rises 20 mV over the window and the integrator follows at 0.1 V/V, 2 mV against 1.7 allowed
    def tracking_run(follow):
        columns = waveform(110e-9, lambda time: 2.4, lambda time: 0.69 + follow * 0.2e6 * time)
        columns["v(vctrl)"] = [0.85 + 0.2e6 * time for time in columns["time"]]
        return columns

    with pytest.raises(settled.SettledError, match="integrator moved"):
        settled.check("lead", tracking_run(0.1), PREFIX, state(), 10e-9, 110e-9)
    figures = settled.check("lead", tracking_run(0.1), PREFIX, state(), 10e-9, 110e-9, (0.1, "v(vctrl)"))
    assert figures["followed"] == pytest.approx(figures["moved"], rel=0.02)
    assert figures["moved"] == pytest.approx(1.9e-3, rel=0.05)
    # An integrator moving against vctrl is not taken off, and neither is a slope of the wrong sign
    with pytest.raises(settled.SettledError, match="following vctrl"):
        settled.check("lead", tracking_run(-0.1), PREFIX, state(), 10e-9, 110e-9, (0.1, "v(vctrl)"))
    with pytest.raises(settled.SettledError, match="following vctrl"):
        settled.check("lead", tracking_run(0.1), PREFIX, state(), 10e-9, 110e-9, (-0.1, "v(vctrl)"))
    with pytest.raises(settled.SettledError, match="no v\\(vctrl\\)"):
        settled.check("lead", waveform(110e-9, lambda time: 2.4, lambda time: 0.69), PREFIX, state(), 10e-9, 110e-9,
                      (0.1, "v(vctrl)"))


def test_a_state_at_the_same_vctrl_from_another_deck_needs_one_run():
    calls = []

    def run(attempt, stop, lines, level):
        calls.append(stop)
        return waveform(stop, lambda time: 2.4 + 14 * (0.69 - converging(time)), converging), level

    found = settled.settle(run, PREFIX, 20, 0.9, first=settled.SAME, start=state())
    assert calls == [settled.SAME] and found.runs == 1


@pytest.mark.parametrize("with_starts", [False, True])
def test_lock_tuning_known_answer_and_where_each_run_starts(with_starts):
    calls = []

    def make(vctrl, start, again, first, finer):
        calls.append((round(vctrl, 3), start, again, first, finer))
        frequency = 3.2e9 + 70e6 * (vctrl - 0.9) - 30e6 * (vctrl - 0.9) ** 2
        return settled.State(24, vctrl, {node: 0.5 for node in settled.NODES}, {}, 2.4, 14.0, frequency, 11e-3,
                             -0.005, 1, 0)

    starts = (lambda vctrl: f"start {vctrl:.1f}") if with_starts else None
    found = settled.lock_tuning(make, 0.9, 0.1, starts)
    assert found["kvco_hz_v"] == pytest.approx(70e6, rel=1e-6)
    assert found["kvco2_hz_v2"] == pytest.approx(-30e6, rel=1e-6)
    if with_starts:
        assert calls == [(0.9, "start 0.9", False, settled.SAME, 0), (0.8, "start 0.8", False, settled.SAME, 0),
                         (1.0, "start 1.0", False, settled.SAME, 0)]
    else:
        assert calls == [(vctrl, None, False, settled.NEARBY, 0) for vctrl in (0.9, 0.8, 1.0)]
