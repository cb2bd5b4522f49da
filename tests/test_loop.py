"""Decks of the loop bench: the stepped reference and the ten-cycle runs' start."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import settled  # noqa: E402


class Receiver:
    receiver = staticmethod(lambda delay: 0.3)


def edges(tmp_path, source, stop):
    deck = tmp_path / "reference.sp"
    deck.write_text(f"* reference\n{source.replace('xtop.xref.g1', 'ref_in')}\n.tran 5p {loop.spice_time(stop)} 0 50p\n"
                    ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata reference.dat v(ref_src)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    columns = measure.read_wrdata(tmp_path / "reference.dat", ["time", "v(ref_src)"])
    return measure.crossings(columns["time"], columns["v(ref_src)"], 0.5)


@pytest.mark.parametrize("step", [-500e-12, 300e-12])
def test_stepped_reference_moves_edges_after_the_switch(tmp_path, step):
    source, switch = loop.stepped_reference(1e-9, Receiver(), 100e-9, step)
    assert switch == pytest.approx(99e-9)
    rises = edges(tmp_path, source, 160e-9)
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    assert len(rises) == 16
    assert periods[9] == pytest.approx(10e-9 - step, abs=2e-12)
    assert all(period == pytest.approx(10e-9, abs=2e-12) for period in periods[:9] + periods[10:])


def test_ten_cycle_deck_holds_vctrl_until_the_dividers_release():
    deck = loop.ten_cycle_deck(type("Corner", (), {"receiver": staticmethod(lambda delay: 0.3)})(), 11, 0.81, 0.82,
                               pump_on=40e-9)
    assert ".ic v(vctrl)=0.810000 v(xtop.xlpf.mid)=0.820000" in deck
    assert "vstart start_level 0 0.810000" in deck
    gate = next(line for line in deck.split("\n") if line.startswith("vstart_gate"))
    opened = float(gate.split()[-2].rstrip("n")) * 1e-9
    assert opened < loop.START_HOLD
    release = next(line for line in deck.split("\n") if line.startswith("vsrc_div_rst_n"))
    assert loop.spice_time(loop.START_HOLD) in release


FIT = {"kvco": 76e6}


def split_corner(monkeypatch, kvcos=(76e6, 77e6, 75e6)):
    """A corner for split_runs with the settled run and the other benches' Kvco faked."""
    state = settled.State(24, 0.9, {node: 0.5 for node in settled.NODES}, {}, 2.4, 14.0, 3.2e9, 11e-3, -0.005, 2)
    monkeypatch.setattr(loop, "settled_state", lambda corner, band, vctrl: state)
    monkeypatch.setattr(loop, "loopgain_kvco", lambda corner, band, state: kvcos[1])
    monkeypatch.setattr(loop, "model_kvco", lambda corner, band, state: kvcos[2])
    return type("Corner", (), {"vdd": 1.8, "problem": None, "notes": []})()


def test_split_runs_repeat_at_the_finest_step_any_run_needed(monkeypatch, capsys):
    calls = []

    def attempt(corner, band, stop, finer, lines, state, kept):
        calls.append(finer)
        lines.append(f"pass = {finer}")
        return {"locked": 1}, {0: [0, 1, 1, 1], 1: [1, 1, 2, 1], 2: [2, 2, 2, 2]}[finer], FIT

    monkeypatch.setattr(loop, "split_attempt", attempt)
    figures = loop.split_runs(split_corner(monkeypatch), 24, 4.5e-6)
    assert calls == [0, 1, 2]
    printed = capsys.readouterr().out
    assert "pass = 2" in printed and "pass = 0" not in printed and "pass = 1" not in printed
    assert "ten_cycle_step_level = 2" in printed
    assert figures["locked"] == 1 and figures["run_minutes"] == pytest.approx(0, abs=0.01)


def test_split_runs_once_when_the_steps_agree(monkeypatch, capsys):
    calls = []

    def attempt(corner, band, stop, finer, lines, state, kept):
        calls.append(finer)
        return {"locked": 0}, [finer] * 4, FIT

    monkeypatch.setattr(loop, "split_attempt", attempt)
    loop.split_runs(split_corner(monkeypatch), 24, 4.5e-6)
    assert calls == [0]
    assert "ten_cycle_step_level = 0" in capsys.readouterr().out


class FitCorner:
    vdd = 1.8

    def __init__(self):
        self.step_levels = {}


def fake_oscillator(monkeypatch, whole_offset_hz, alone_offset_hz=0.0):
    """Oscillator alone at 3.2 GHz + 56 MHz/V from vdd/2 less 50 mV, read from settled states, and
    alone_offset_hz above that; the whole top whole_offset_hz above the oscillator alone."""
    def alone(corner, band, vctrl, *_, **__):
        return 3.2e9 + 56e6 * (vctrl - 0.85)

    held = []

    def whole(corner, band, vctrl, state=None, finer=0):
        held.append(vctrl)
        corner.step_levels[f"held_{len(held)}"] = finer
        return alone(corner, band, vctrl) + whole_offset_hz, (1e-9, 31e-9), 80e-12, f"held_{len(held)}", None

    monkeypatch.setattr(loop, "oscillator_frequency", alone)
    monkeypatch.setattr(loop, "alone_points", lambda corner, band, voltages, states:
                        ([alone(corner, band, vctrl) + alone_offset_hz for vctrl in voltages], 0))
    monkeypatch.setattr(loop, "held_frequency", whole)
    return held


def no_states(vctrl):
    return None


def test_held_run_moves_to_the_lock_point_it_shows(monkeypatch):
    held = fake_oscillator(monkeypatch, 2.8e6)
    fit = loop.fit_oscillator(FitCorner(), 41, no_states)
    assert held[0] == pytest.approx(0.85, abs=1e-6)
    assert len(held) == 2 and held[1] == pytest.approx(0.85 - 2.8e6 / 56e6, abs=1e-4)
    assert fit["held_vctrl"] == pytest.approx(held[1]) and fit["held_runs"] == ["held_1", "held_2"]
    assert fit["f0"] == pytest.approx(3.2e9 + 56e6 * 0.05 + 2.8e6, rel=1e-6)
    assert fit["kvco"] == pytest.approx(56e6, rel=1e-3)


def test_two_held_runs_give_the_slope(monkeypatch):
    held = fake_oscillator(monkeypatch, 2.8e6)
    steeper = loop.held_frequency

    def whole(corner, band, vctrl, state=None, finer=0):
        frequency, *rest = steeper(corner, band, vctrl, state, finer)
        return (frequency + 20e6 * (vctrl - 0.85), *rest)

    monkeypatch.setattr(loop, "held_frequency", whole)
    fit = loop.fit_oscillator(FitCorner(), 41, no_states)
    assert len(held) == 2
    assert fit["kvco"] == pytest.approx(76e6, rel=1e-3)
    assert fit["f0"] + fit["kvco"] * (held[1] - 0.9) == pytest.approx(3.2e9 + 2.8e6 + 76e6 * (held[1] - 0.85), rel=1e-9)


def test_held_run_stays_when_the_lock_point_is_near(monkeypatch):
    held = fake_oscillator(monkeypatch, -0.2e6)
    fit = loop.fit_oscillator(FitCorner(), 41, no_states)
    assert len(held) == 1 and fit["held_runs"] == ["held_1"]


def stepped_states(monkeypatch, overflowing):
    """Settled states on a curve of 50 MHz/V and 20 MHz/V^2 about 0.9 V, each step level finer
    reading 2.8 MHz higher. The state at a vctrl in overflowing ended at level 2, the others at 0,
    and a remade state ends at the level it was asked for."""
    remade = []

    def frequency(vctrl, level):
        offset = vctrl - 0.9
        return 3.2e9 + 50e6 * offset + 20e6 * offset * offset + 2.8e6 * level

    def made(vctrl, level):
        values = {node: 0.5 for node in settled.NODES}
        return settled.State(9, vctrl, values, {}, 2.4, 14.0, frequency(vctrl, level), 11e-3, -0.005, 1, level)

    def again(corner, band, vctrl, start, first, finer, label):
        remade.append((round(vctrl, 3), finer, first, label))
        return made(vctrl, finer)

    monkeypatch.setattr(loop, "settled_state", again)
    return remade, lambda vctrl: made(vctrl, 2 if round(vctrl, 3) in overflowing else 0)


class StateCorner(FitCorner):
    def __init__(self):
        super().__init__()
        self.states = {}


@pytest.mark.parametrize("overflowing", [{0.8, 1.0}, {0.9}, {1.0}])
def test_alone_points_share_the_finest_step(monkeypatch, overflowing):
    """The extracted core's tt runs: 0.8 and 1.0 V overflowed at 6.25 ps and 0.9 V did not. Mixed,
    the three points read 300 MHz/V^2 and turned over inside the pump window."""
    remade, states = stepped_states(monkeypatch, overflowing)
    corner = StateCorner()
    (low, mid, high), level = loop.alone_points(corner, 9, [0.8, 0.9, 1.0], states)
    assert level == 2
    assert (high - 2 * mid + low) / (2 * 0.01) == pytest.approx(20e6, rel=1e-6)
    assert (high - low) / 0.2 == pytest.approx(50e6, rel=1e-6)
    assert sorted(vctrl for vctrl, *_ in remade) == sorted({0.8, 0.9, 1.0} - overflowing)
    assert all(finer == 2 and first == settled.SAME for _, finer, first, _ in remade)
    assert sorted(round(vctrl, 3) for vctrl in corner.states) == sorted(vctrl for vctrl, *_ in remade)


def test_alone_points_make_nothing_again_when_the_steps_agree(monkeypatch):
    remade, states = stepped_states(monkeypatch, set())
    _, level = loop.alone_points(StateCorner(), 9, [0.8, 0.9, 1.0], states)
    assert level == 0 and remade == []


@pytest.mark.parametrize("whole_offset_hz, message", [(-40e6, "the oscillator alone"), (0.0, None)])
def test_lock_point_outside_the_pump_window_fails(monkeypatch, whole_offset_hz, message):
    held = fake_oscillator(monkeypatch, 0.0, whole_offset_hz)
    if message is None:
        assert loop.fit_oscillator(FitCorner(), 41, no_states)["held_vctrl"] == pytest.approx(0.85, abs=1e-6)
        return
    with pytest.raises(loop.BenchError, match=f"outside the pump window.*|{message}"):
        loop.fit_oscillator(FitCorner(), 0, no_states)
    assert held == []


def test_held_run_outside_the_pump_window_fails(monkeypatch):
    held = fake_oscillator(monkeypatch, -35e6)
    with pytest.raises(loop.BenchError, match="the held run puts 3.2 GHz at vctrl 1.475 V, outside the pump window"):
        loop.fit_oscillator(FitCorner(), 0, no_states)
    assert len(held) == 1


class RunCorner:
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder
        self.step_levels = {}


def fake_runs(monkeypatch, tmp_path, failing):
    """ngspice for the oscillator alone: a run started below a level in failing fails with
    that level's message, any other writes 3.2 GHz edges and keeps its level."""
    started = []

    def run(corner, name, body, finer=0):
        started.append(finer)
        for level, message in failing.items():
            if finer < level:
                raise loop.BenchError(f"ngspice failed in {name}: {message}")
        period = 1 / 1.6e9
        rows = ["time v(xosc.clk1g6)"]
        for index in range(400):
            rows.append(f"{index * period / 8:.6e} {1.8 if index % 8 < 4 else 0.0}")
        (corner.folder / f"{name}.dat").write_text("\n".join(rows) + "\n")
        corner.step_levels[name] = finer
        return ""

    monkeypatch.setattr(loop, "ngspice", run)
    return started


def test_collapsed_step_is_run_again_finer(monkeypatch, tmp_path):
    started = fake_runs(monkeypatch, tmp_path, {2: "doAnalyses: TRAN:  Timestep too small; time = 4e-08"})
    frequency, level = loop.oscillator_run(RunCorner(tmp_path), 26, 1.045, 40e-9, 25e-9, 6.25e-12)
    assert started == [0, 1, 2] and level == 2
    assert frequency == pytest.approx(1.6e9 * 2, rel=1e-3)


@pytest.mark.parametrize("failing", [{1: "singular matrix"}, {9: "doAnalyses: TRAN:  Timestep too small"}])
def test_other_failures_and_the_last_level_still_fail(monkeypatch, tmp_path, failing):
    started = fake_runs(monkeypatch, tmp_path, failing)
    with pytest.raises(loop.BenchError):
        loop.oscillator_run(RunCorner(tmp_path), 26, 1.045, 40e-9, 25e-9, 6.25e-12)
    assert started == ([0] if 1 in failing else list(range(loop.spicerun.RETRIES + 1)))


def test_split_runs_keep_a_level_all_runs_share(monkeypatch, capsys):
    """Held runs that overflowed to level 2 start the ten-cycle runs there, and one pass is enough."""
    calls = []

    def attempt(corner, band, stop, finer, lines, state, kept):
        calls.append(finer)
        return {"locked": 1}, [2, 2, 2, 2], FIT

    monkeypatch.setattr(loop, "split_attempt", attempt)
    loop.split_runs(split_corner(monkeypatch), 9, 4.5e-6)
    assert calls == [0]
    assert "ten_cycle_step_level = 2" in capsys.readouterr().out


class LevelCorner(FitCorner):
    def __init__(self, levels):
        super().__init__()
        self.levels = levels


def test_second_held_run_at_a_finer_step_remakes_the_first(monkeypatch):
    """The second held run overflows to level 1. The first is made again there, and the slope
    comes from the two at level 1, free of the 2.8 MHz the finer step adds."""
    corner = LevelCorner({0.85: 0})
    calls = []

    def alone(corner, band, voltages, states):
        return [3.2e9 + 56e6 * (vctrl - 0.85) for vctrl in voltages], 0

    def whole(corner, band, vctrl, state=None, finer=0):
        level = max(finer, corner.levels.get(round(vctrl, 2), 1))
        name = f"held_{len(calls)}"
        calls.append((round(vctrl, 2), finer, level))
        corner.step_levels[name] = level
        return 3.2e9 + 76e6 * (vctrl - 0.85) + 3.8e6 + 2.8e6 * level, (1e-9, 31e-9), 80e-12, name, None

    monkeypatch.setattr(loop, "alone_points", alone)
    monkeypatch.setattr(loop, "held_frequency", whole)
    fit = loop.fit_oscillator(corner, 41, no_states)
    assert [call[:2] for call in calls] == [(0.85, 0), (0.78, 0), (0.85, 1)]
    assert fit["level"] == 1
    assert fit["kvco"] == pytest.approx(76e6, rel=1e-3)


def test_kvco_difference_takes_the_widest_pair_in_either_order():
    assert loop.kvco_difference({"loop": 76e6, "loopgain": 80e6, "model": 77e6}) == pytest.approx(80 / 76 - 1)
    assert loop.kvco_difference({"loop": 80e6, "loopgain": 76e6, "model": 77e6}) == pytest.approx(80 / 76 - 1)
    with pytest.raises(loop.BenchError):
        loop.kvco_difference({"loop": 76e6, "loopgain": -1.0})


def test_split_runs_fail_when_kvco_disagrees(monkeypatch, capsys):
    def attempt(corner, band, stop, finer, lines, state, kept):
        return {"locked": 1}, [0] * 4, FIT

    monkeypatch.setattr(loop, "split_attempt", attempt)
    corner = split_corner(monkeypatch, kvcos=(76e6, 57e6, 76.5e6))
    figures = loop.split_runs(corner, 24, 4.5e-6)
    assert figures["kvco_difference_pct"] == pytest.approx((76.5 / 57 - 1) * 100)
    assert "57.00" in corner.problem and "allowed" in corner.problem
    agreeing = split_corner(monkeypatch)
    loop.split_runs(agreeing, 24, 4.5e-6)
    assert agreeing.problem is None


def test_opening_error_against_the_start_offset_both_ways():
    assert loop.opening_error([38e-12, 30e-12], 40e-12) == pytest.approx(-2e-12)
    assert loop.opening_error([-34e-12, -30e-12], -60e-12) == pytest.approx(26e-12)
    with pytest.raises(loop.BenchError):
        loop.opening_error([], 40e-12)


def test_ten_cycle_runs_start_from_the_held_end_only_near_it():
    def made(vctrl):
        return settled.State(24, vctrl, {node: 0.5 for node in settled.NODES}, {}, 2.4, 14.0, 3.2e9, 11e-3, -0.005, 1)

    ended = made(0.870)
    asked = []

    def states(vctrl):
        asked.append(vctrl)
        return made(vctrl)

    for vctrl in (0.862, 0.878):
        assert loop.ten_cycle_start(ended, vctrl, states) is ended
    for vctrl in (0.855, 0.885):
        assert loop.ten_cycle_start(ended, vctrl, states).vctrl == vctrl
    assert loop.ten_cycle_start(None, 0.87, states).vctrl == 0.87
    assert asked == [0.855, 0.885, 0.87]
