import bisect
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import walk  # noqa: E402
from bench import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 2e-12
EDGE = 40e-12


def level(points, time):
    """Value of a piecewise-linear waveform given as sorted (time, value) points."""
    times = [point[0] for point in points]
    index = bisect.bisect_right(times, time)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def clock_points(periods, first=1e-9):
    points, rise = [(0.0, 0.0)], first
    for period in periods:
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        rise += period
    return points


def line_points(start_high, moves):
    """A logic line that starts high or low and toggles at each time in moves."""
    value = VDD if start_high else 0.0
    points = [(0.0, value)]
    for time in moves:
        points += [(time - EDGE / 2, value), (time + EDGE / 2, VDD - value)]
        value = VDD - value
    return points


def write_case(path, periods, codes, walk_times, delays, rails=None, drains=None):
    """walk.dat for a clock of the given periods and a band code that starts at codes[0] and
    takes codes[n + 1] at walk_times[n]; the gate of bit b follows its port after delays[b].
    rails maps von and voff to waveform points, and drains maps a bit to the points of both
    its drains; by default the rails are flat and every drain sits at voff."""
    clock = clock_points(periods)
    stop = clock[-1][0] + 10e-12
    rails = {"von": [(0.0, 0.6)], "voff": [(0.0, 0.38)], **(rails or {})}
    drains = drains or {}
    ports, gates = [], []
    for bit in range(walk.BITS):
        moves = [time for time, before, after in zip(walk_times, codes, codes[1:])
                 if (before >> bit & 1) != (after >> bit & 1)]
        ports.append(line_points(codes[0] >> bit & 1, moves))
        gates.append(line_points(codes[0] >> bit & 1, [time + delays[bit] for time in moves]))
    lines = ports + gates + [rails["von"], rails["voff"]]
    lines += [drains.get(bit, [(0.0, 0.38)]) for bit in range(walk.BITS)] * 2
    rows = [" ".join(walk.walk_names())]
    time = 0.0
    while time <= stop:
        values = [time, level(clock, time)] + [level(line, time) for line in lines]
        rows.append(" ".join(f"{value:.12e}" for value in values))
        time += STEP
    path.write_text("\n".join(rows) + "\n")
    return path


def write_settled(path, period, count=40, drift=0.0):
    """clk1g6 of a single-band run whose period moves by drift (a fraction) over the run."""
    periods = [period * (1 + drift * (number / count - 1)) for number in range(count)]
    clock = clock_points(periods)
    rows = ["time v(clk1g6)"]
    time = 0.0
    while time <= clock[-1][0]:
        rows.append(f"{time:.12e} {level(clock, time):.12e}")
        time += STEP
    path.write_text("\n".join(rows) + "\n")
    return path


SETTLED = {26: 625e-12, 27: 626.5625e-12, 28: 628e-12, 30: 624e-12, 31: 625e-12, 32: 626.5625e-12}


def figures(path, settled=SETTLED):
    return walk.walk_figures(walk.columns_of(path), settled, VDD)


def edge_time(periods, count, first=1e-9):
    return first + sum(periods[:count])


def test_known_walk_across_the_major_carry(tmp_path):
    periods = [625e-12] * 10 + [600e-12] + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    delays = [100e-12] * 5 + [110e-12]
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], delays))
    assert (result["from"], result["to"]) == (31, 32)
    assert result["change_pct"] == pytest.approx(4.0, abs=0.01)
    assert result["share_pct"] == pytest.approx(0.2494, abs=0.002)
    assert result["margin_pct"] == pytest.approx(0.2494 + 0.05 - 4.0, abs=0.01)
    assert result["skew_ps"] == pytest.approx(10.0, abs=0.3)
    assert result["period_ps"] == pytest.approx(625.0, abs=0.01)


def test_a_period_longer_than_the_step_counts(tmp_path):
    periods = [625e-12] * 10 + [628e-12] + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    result, = figures(write_case(tmp_path / "walk.dat", periods, [26, 27], [when], [100e-12] * 6))
    assert result["change_pct"] == pytest.approx(0.48, abs=0.01)
    assert result["margin_pct"] == pytest.approx(0.2494 + 0.05 - 0.48, abs=0.01)
    assert result["skew_ps"] == 0


@pytest.mark.parametrize("glitch_first", [True, False])
def test_the_walk_with_least_margin_decides(tmp_path, glitch_first):
    if glitch_first:
        periods = [625e-12] * 10 + [610e-12] + [626.5625e-12] * 29 + [625e-12] * 20
        expected = 15 / 625 * 100
    else:
        periods = [625e-12] * 10 + [626.5625e-12] * 30 + [640e-12] + [625e-12] * 19
        expected = 13.4375 / 626.5625 * 100
    walk_times = [edge_time(periods, 10) + 100e-12, edge_time(periods, 40) + 100e-12]
    results = figures(write_case(tmp_path / "walk.dat", periods, [26, 27, 26], walk_times, [100e-12] * 6))
    lines = dict(walk.summary(results))
    assert [(result["from"], result["to"]) for result in results] == [(26, 27), (27, 26)]
    assert lines["period_change_pct"] == pytest.approx(expected, abs=0.01)
    assert lines["period_margin_pct"] == min(result["margin_pct"] for result in results)
    assert lines["period_margin_pct"] == pytest.approx(0.2494 + 0.05 - expected, abs=0.01)
    assert (results[0]["change_pct"] > results[1]["change_pct"]) == glitch_first


@pytest.mark.parametrize("late_bit", [0, 5])
def test_skew_takes_the_worst_bit_in_both_orders(tmp_path, late_bit):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    delays = [100e-12] * 6
    delays[late_bit] = 107e-12
    result, = figures(write_case(tmp_path / "walk.dat", periods, [32, 31], [when], delays))
    assert result["skew_ps"] == pytest.approx(7.0, abs=0.3)


def plain_walk(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    path = write_case(tmp_path / "walk.dat", periods, [31, 32], [edge_time(periods, 10) + 100e-12], [100e-12] * 6)
    return path, path.read_text().split("\n")


def test_a_gate_that_moves_the_wrong_way_fails(tmp_path):
    path, lines = plain_walk(tmp_path)
    header = lines[0].split()
    column = header.index("v(xdut.gate5)")
    for number in range(1, len(lines)):
        words = lines[number].split()
        if words:
            words[column] = f"{VDD - float(words[column]):.12e}"
            lines[number] = " ".join(words)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="bit 5"):
        figures(path)


def test_a_jump_of_two_codes_fails(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    with pytest.raises(MeasureError, match="not a walk"):
        figures(write_case(tmp_path / "walk.dat", periods, [26, 28], [when], [100e-12] * 6))


def test_too_few_periods_after_a_walk_fails(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 10
    when = edge_time(periods, 10) + 100e-12
    with pytest.raises(MeasureError, match="too few"):
        figures(write_case(tmp_path / "walk.dat", periods, [26, 27], [when], [100e-12] * 6))


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path / "absent.dat")
    with pytest.raises(MeasureError):
        figures(Path(__file__).resolve().parent / "cases" / "wrdata_garbled.txt")
    garbled = tmp_path / "walk.dat"
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    write_case(garbled, periods, [26, 27], [edge_time(periods, 10) + 100e-12], [100e-12] * 6)
    lines = garbled.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    garbled.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        figures(garbled)


def test_a_code_that_never_moves_fails(tmp_path):
    periods = [625e-12] * 30
    with pytest.raises(MeasureError, match="never moves"):
        figures(write_case(tmp_path / "walk.dat", periods, [31], [], [100e-12] * 6))


def test_the_share_comes_from_the_settled_runs(tmp_path):
    periods = [625e-12] * 10 + [627.5e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6))
    assert result["share_pct"] == pytest.approx(0.25, abs=0.001)
    assert result["change_pct"] == pytest.approx(0.4, abs=0.005)
    assert result["margin_pct"] == pytest.approx(0.25 + 0.05 - 0.4, abs=0.005)


def test_a_band_without_a_settled_run_fails(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    path = write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6)
    with pytest.raises(MeasureError, match="band 32"):
        figures(path, {31: 625e-12})


def test_pulses_are_counted_against_the_settled_period(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6))
    stop = edge_time(periods, 29) + 626.5625e-12 / 2 + EDGE / 2 + 10e-12
    assert result["pulses"] == 19
    assert result["pulses_expected"] == pytest.approx((stop - when) / 626.5625e-12, abs=0.01)
    assert abs(result["pulses"] - result["pulses_expected"]) < 1


def test_a_lost_pulse_fails_the_walk(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 2 + [2 * 626.5625e-12] + [626.5625e-12] * 19
    when = edge_time(periods, 10) + 100e-12
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6))
    assert result["pulses"] == 21
    assert result["pulses_expected"] == pytest.approx(22.4, abs=0.1)
    assert result["margin_pct"] <= -100


def test_an_extra_pulse_fails_the_walk(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 2 + [250e-12, 376.5625e-12] + [626.5625e-12] * 18
    when = edge_time(periods, 10) + 100e-12
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6))
    assert result["pulses"] == 21
    assert result["margin_pct"] <= -100


@pytest.mark.parametrize("voff_moves", [True, False])
def test_the_worst_reference_excursion_either_way(tmp_path, voff_moves):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    rise = [(0.0, 0.38), (when + 0.2e-9, 0.38), (when + 0.4e-9, 0.41), (when + 2e-9, 0.38)]
    dip = [(0.0, 0.6), (when + 0.2e-9, 0.6), (when + 0.4e-9, 0.588), (when + 2e-9, 0.6)]
    if not voff_moves:
        rise = [(time, value + 0.22) for time, value in rise]
        dip = [(time, value - 0.22) for time, value in dip]
    rails = {"voff": rise, "von": dip} if voff_moves else {"von": rise, "voff": dip}
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6, rails=rails))
    lines = dict(walk.summary([result]))
    big, small = ("voff_mv", "von_mv") if voff_moves else ("von_mv", "voff_mv")
    assert result[big] == pytest.approx(30, abs=0.1)
    assert result[small] == pytest.approx(12, abs=0.1)
    assert lines["reference_excursion_mv"] == pytest.approx(30, abs=0.1)


@pytest.mark.parametrize("worst_bit", [0, 4])
def test_off_switch_gate_source_takes_the_worst_bit(tmp_path, worst_bit):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12

    def dip(depth):
        return [(0.0, 0.38), (when + 0.5e-9, 0.38), (when + 0.6e-9, -depth), (when + 0.8e-9, -depth),
                (when + 0.9e-9, 0.68)]

    drains = {0: dip(0.3), 4: dip(0.3), 5: [(0.0, 0.68), (when + 0.5e-9, 0.68), (when + 0.6e-9, -0.9)]}
    drains[worst_bit] = dip(0.45)
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6, drains=drains))
    assert result["off_vgs_v"] == pytest.approx(0.45, abs=0.01)
    assert dict(walk.summary([result]))["off_switch_vgs_v"] == pytest.approx(0.45, abs=0.01)


def test_a_settled_run_gives_its_last_periods(tmp_path):
    period, drift = walk.settled_period(write_settled(tmp_path / "settled31.dat", 625e-12), VDD)
    assert period == pytest.approx(625e-12, abs=0.05e-12)
    assert drift == pytest.approx(0, abs=0.002)
    period, drift = walk.settled_period(write_settled(tmp_path / "settled32.dat", 625e-12, drift=0.02), VDD)
    assert period < 625e-12
    assert drift == pytest.approx(0.02 * 100 * 8 / 40, rel=0.05)


def test_a_short_missing_or_garbled_settled_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="periods"):
        walk.settled_period(write_settled(tmp_path / "short.dat", 625e-12, count=12), VDD)
    with pytest.raises(MeasureError):
        walk.settled_period(tmp_path / "absent.dat", VDD)
    garbled = write_settled(tmp_path / "garbled.dat", 625e-12)
    lines = garbled.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    garbled.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        walk.settled_period(garbled, VDD)


def test_a_walk_without_its_reference_columns_fails(tmp_path):
    path, lines = plain_walk(tmp_path)
    lines[0] = lines[0].replace("v(xdut.voff)", "v(xdut.vof)")
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="voff"):
        figures(path)


def test_on_switch_gate_source_peak(tmp_path):
    periods = [625e-12] * 10 + [626.5625e-12] * 20
    when = edge_time(periods, 10) + 100e-12
    drains = {5: [(0.0, 0.68), (when + 0.5e-9, 0.38), (when + 0.7e-9, 0.38), (when + 0.8e-9, -0.12),
                  (when + 0.9e-9, 0.38)],
              0: [(0.0, 0.38), (when - 2e-9, 0.38), (when - 1.9e-9, -0.3), (when - 1.8e-9, 0.38)]}
    result, = figures(write_case(tmp_path / "walk.dat", periods, [31, 32], [when], [100e-12] * 6, drains=drains))
    assert result["on_vgs_v"] == pytest.approx(VDD + 0.12, abs=0.01)
    assert dict(walk.summary([result]))["on_switch_vgs_v"] == pytest.approx(VDD + 0.12, abs=0.01)


# amplitude loop
SIZE = 0.36
FULL_GATE = 0.85


def write_amplitude(path, stop, under=-0.002, ramp=0.0, gate=0.80, swing=2.4, kick_swing=2.0, step=5e-12):
    """The amplitude loop's nodes of a run to stop: a 3.2 GHz swing of swing V pp (kick_swing
    over the first half nanosecond), the peak under the replica by under, and the integrator
    moving by ramp volts a nanosecond."""
    rows = [" ".join(walk.amplitude_names())]
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        amplitude = (kick_swing if time < 0.5e-9 else swing) / 4
        wave = amplitude * math.sin(2 * math.pi * 3.2e9 * time)
        integ = 0.7 + ramp * time * 1e9
        nodes = {"int": integ, "steal": integ, "tail_gate": gate, "vpeak": 0.29 + under, "vrep": 0.29,
                 "vwell": 0.9, "vtap": 0.53 + SIZE, "vbase": 0.53, "src_p": 0.92, "src_n": 0.92,
                 "var_p": 1.26, "var_n": 1.26}
        values = [time, 1.8 + wave, 1.8 - wave] + [nodes[name] for name in walk.PRESETS + ("vtap", "vbase")]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_amplitude_figures(tmp_path):
    columns = walk.amplitude_columns(write_amplitude(tmp_path / "a.dat", 20e-9, under=-0.0054, ramp=0.1e-3))
    run, state = walk.amplitude_run(columns, 20e-9, FULL_GATE)
    assert run["peak_under_v"] == pytest.approx(-0.0054)
    assert run["set_size_v"] == pytest.approx(SIZE)
    assert run["int_move_v"] == pytest.approx(0.4e-3, rel=0.01)
    assert run["first_pp_v"] == pytest.approx(2.4, rel=0.01)
    assert run["last_pp_v"] == pytest.approx(2.4, rel=0.01)
    assert state["int"] == pytest.approx(0.7 + 0.1e-3 * 19.5, abs=1e-5)
    assert state["tail_gate"] == pytest.approx(0.80)
    assert walk.osc_bands.amplitude_state(run) == (walk.osc_bands.REGULATED, pytest.approx(-0.015))


@pytest.mark.parametrize("under, ramp", [(0.025, 0.0), (-0.025, 0.0), (0.0, 0.5e-3), (0.0, -0.5e-3)])
def test_an_unsettled_amplitude_is_named(tmp_path, under, ramp):
    columns = walk.amplitude_columns(write_amplitude(tmp_path / "a.dat", 20e-9, under=under, ramp=ramp))
    run, _ = walk.amplitude_run(columns, 20e-9, FULL_GATE)
    assert walk.osc_bands.amplitude_state(run)[0] == walk.osc_bands.UNSETTLED


def test_an_amplitude_file_without_a_column_fails(tmp_path):
    path = write_amplitude(tmp_path / "a.dat", 10e-9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        walk.amplitude_columns(path)


# main: decks, runs and figures
STOP = 'doAnalyses: TRAN:  Timestep too small; time = 3e-08, timestep = 6.25e-24: trouble with node "xdut.x5.p2"'


@pytest.fixture
def corner(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("* ff_cold\n.option seed=4\n.temp -40\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(".subckt vco_core a b\n.ends\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_DIR": folder,
                        "SIGNOFF_CORNER": "ff_cold", "SIGNOFF_VDD": str(VDD)}.items():
        monkeypatch.setenv(name, str(value))
    return folder


@pytest.fixture
def waveforms(tmp_path):
    """Files for a walk 31, 32, 31, 30 whose first period after the carry is 15 ps short. Band
    31 holds for 50 periods, past the settled part's end at 28 ns. The first settling run ends
    with its integrator ramping, the second settled."""
    folder = tmp_path / "data"
    folder.mkdir()
    for band in (30, 32):
        write_settled(folder / f"settled{band}.dat", SETTLED[band])
    periods = [625e-12] * 50 + [610e-12] + [626.5625e-12] * 29 + [625e-12] * 30 + [624e-12] * 30
    walk_times = [edge_time(periods, count) + 100e-12 for count in (50, 80, 110)]
    write_case(folder / "walk.dat", periods, [31, 32, 31, 30], walk_times, [100e-12] * 6)
    write_amplitude(folder / "walk_amp.dat", walk_times[-1] + 20e-9, under=-0.0036, step=10e-12)
    write_amplitude(folder / "settle1.dat", walk.SETTLE_STOP, ramp=-1e-3, step=10e-12)
    write_amplitude(folder / "settle2.dat", walk.SETTLE_STOP, step=10e-12)
    return folder


def copies(folder, *stop_when, settle="settle2"):
    """A fake ngspice body that copies each deck's file from folder, after printing a stopped
    transient for a deck that holds every one of stop_when. The later settling runs copy settle."""
    test = " && ".join(f"grep -q '{text}' \"$2\"" for text in stop_when)
    stop = f"if {test}; then printf '%s\\n' '{STOP}' 'tran simulation(s) aborted'; exit 0; fi\n"
    return (stop if stop_when else "") + f"""case "$(basename "$2")" in
  settled30.sp) cp {folder}/settled30.dat . ;;
  settled32.sp) cp {folder}/settled32.dat . ;;
  settle1.sp) cp {folder}/settle1.dat . ; echo "full_gate_v = {FULL_GATE}" ;;
  settle*.sp) cp {folder}/{settle}.dat "$(basename "$2" .sp).dat" ; echo "full_gate_v = {FULL_GATE}" ;;
  walk.sp) cp {folder}/walk.dat {folder}/walk_amp.dat . ;;
esac
"""


def test_main_runs_a_deck_a_run_and_prints_the_figures(corner, waveforms, fake_ngspice, capsys):
    fake_ngspice(copies(waveforms))
    walk.main()
    assert not (corner / "settled31.sp").exists()
    assert not (corner / "settle3.sp").exists()
    first = (corner / "settle1.sp").read_text()
    assert ".ic " not in first and ".param ik=20m\n" in first and "\nop\n" in first
    second = (corner / "settle2.sp").read_text()
    # the kick scaled from 2.0 to 2.4 V pp, the integrator where the ramp left it
    assert float(re.search(r"^\.param ik=(\S+)$", second, re.MULTILINE)[1]) == pytest.approx(0.024, rel=0.01)
    assert ".ic v(xdut.int)=0.6005 v(xdut.steal)=0.6005 v(xdut.tail_gate)=0.8 v(xdut.vpeak)=0.288" in second
    for band in (30, 32):
        deck = (corner / f"settled{band}.sp").read_text()
        assert f".param c0={band} c1={band} c2={band} c3={band}\n" in deck
        assert "tran 5p 28n 0 5p" in deck and f"wrdata settled{band}.dat v(clk1g6)\n" in deck
    deck = (corner / "walk.sp").read_text()
    assert deck.startswith("* walk walk at ff_cold\n* ff_cold\n.option seed=4\n")
    assert ".include cells.spice\n" in deck and ".param c0=31 c1=32 c2=31 c3=30\n" in deck
    assert "tran 5p 195n 0 5p" in deck and "wrdata walk.dat v(clk1g6) v(band0)" in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".endc\n.end")
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(lines["period_margin_pct"]) == pytest.approx(0.2494 + 0.05 - 2.4, abs=0.01)
    assert float(lines["change_31_to_32_pct"]) == pytest.approx(2.4, abs=0.01)
    assert float(lines["margin_31_to_30_pct"]) == pytest.approx(0.16 + 0.05 - 0.16, abs=0.01)
    assert float(lines["settled_31_ps"]) == pytest.approx(625.0, abs=0.01)
    assert lines["varactor_retries"] == "0"
    assert lines["settle_runs"] == "2"
    assert float(lines["start_swing_error_pct"]) == pytest.approx(-1.0, abs=0.01)
    assert float(lines["peak_over_replica_32_to_31_mv"]) == pytest.approx(-3.6, abs=0.01)
    assert lines["start_full_current"] == "0"
    assert ".ic v(xdut.int)=0.7 " in (corner / "walk.sp").read_text()
    assert ".ic v(xdut.int)=0.7 " in (corner / "settled30.sp").read_text()


def test_a_band_that_never_settles_fails(corner, waveforms, fake_ngspice):
    fake_ngspice(copies(waveforms, settle="settle1"))
    with pytest.raises(BenchError, match="has not settled in 3 settling runs"):
        walk.main()
    assert (corner / "settle3.sp").exists()


@pytest.mark.parametrize("under, ramp", [(0.0108, 0.5e-3), (-0.0108, -0.5e-3)])
def test_a_walk_that_starts_off_its_set_point_fails(corner, waveforms, fake_ngspice, under, ramp):
    write_amplitude(waveforms / "walk_amp.dat", 120e-9, under=under, ramp=ramp, step=10e-12)
    fake_ngspice(copies(waveforms))
    with pytest.raises(BenchError, match="has not settled before the first walk"):
        walk.main()


def test_a_walk_before_the_settled_part_ends_fails(corner, waveforms, fake_ngspice, monkeypatch):
    monkeypatch.setattr(walk, "SETTLED_STOP", 40e-9)
    fake_ngspice(copies(waveforms))
    with pytest.raises(BenchError, match="before the settled part ends"):
        walk.main()


def test_a_stopped_walk_puts_every_run_at_its_level(corner, waveforms, fake_ngspice, capsys):
    fake_ngspice(copies(waveforms, "tran 5p 195n 0 5p"))
    walk.main()
    assert "tran 4p 195n 0 4p" in (corner / "walk.sp").read_text()
    for band in (30, 32):
        assert "tran 4p 28n 0 4p" in (corner / f"settled{band}.sp").read_text()
    out = capsys.readouterr().out
    assert "varactor_retries = 1\n" in out and "step_limit_ps = 4\n" in out


def test_a_stopped_settled_run_takes_the_walk_to_its_level(corner, waveforms, fake_ngspice, capsys):
    fake_ngspice(copies(waveforms, "c0=32 c1=32", "tran 5p"))
    walk.main()
    for name in ("walk", "settled30", "settled32"):
        assert "tran 4p" in (corner / f"{name}.sp").read_text()
    out = capsys.readouterr().out
    assert "varactor_retries = 1\n" in out and "step_limit_ps = 4\n" in out


def test_a_stop_that_stays_fails(corner, waveforms, fake_ngspice):
    fake_ngspice(copies(waveforms, "tran"))
    with pytest.raises(BenchError, match="Timestep too small"):
        walk.main()


def test_a_run_that_writes_no_waveform_fails(corner, waveforms, fake_ngspice):
    (waveforms / "walk.dat").unlink()
    fake_ngspice(copies(waveforms))
    with pytest.raises(BenchError, match="walk.dat"):
        walk.main()


def test_a_deck_without_its_band_line_fails(corner, monkeypatch, tmp_path):
    source = tmp_path / "walk.sp"
    source.write_text("* walk\nv1 a 0 1\n.end\n")
    monkeypatch.setattr(walk, "DECK", source)
    with pytest.raises(BenchError, match="0 band lines"):
        walk.main()
