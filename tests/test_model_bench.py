import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_switch_point_on_a_rising_sweep():
    sweep = [0.2 + 0.01 * index for index in range(150)]
    level = [0.0 if value < 1.205 else 1.8 for value in sweep]
    assert model.switch_point(sweep, level, 0.9) == pytest.approx(1.205, abs=0.006)


def test_switch_point_on_a_falling_sweep():
    sweep, level = model.read_sweep(CASES / "sweep_down.txt", "v(vwin_lo)")
    assert sweep[0] > sweep[-1]
    # vwin_lo rises as vctrl falls through 0.595 V
    assert model.switch_point(sweep, level, 0.9) == pytest.approx(0.595, abs=1e-3)


def test_switch_point_refuses_no_flip_or_two():
    sweep = [0.2 + 0.01 * index for index in range(100)]
    with pytest.raises(model.BenchError):
        model.switch_point(sweep, [0.0] * 100, 0.9)
    twice = [1.8 if 0.5 < value < 0.7 or value > 1.2 else 0.0 for value in sweep]
    with pytest.raises(model.BenchError):
        model.switch_point(sweep, twice, 0.9)
    with pytest.raises(model.BenchError):
        model.switch_point(sweep + [0.3], [0.0] * 100 + [1.8], 0.9)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "no_such_sweep.txt"])
def test_bad_sweep_files_fail(name):
    with pytest.raises(model.BenchError):
        model.read_sweep(CASES / name, "v(vwin_lo)")


def test_sweep_without_the_vector_fails():
    with pytest.raises(model.BenchError):
        model.read_sweep(CASES / "sweep_down.txt", "v(vwin_hi)")


def test_scaled_table_scales_each_band_about_its_middle():
    rows = [(0, 0.4, 3.40e9, 50e6), (0, 0.9, 3.42e9, 40e6), (0, 1.4, 3.44e9, 30e6),
            (1, 0.4, 3.30e9, 50e6), (1, 0.9, 3.32e9, 40e6), (1, 1.4, 3.34e9, 30e6)]
    scaled = model.scaled_table(rows, 1.5, 2e6, 0.9)
    assert scaled[0] == (0, 0.4, pytest.approx(3.42e9 + 2e6 - 1.5 * 20e6), pytest.approx(75e6))
    assert scaled[4] == (1, 0.9, pytest.approx(3.32e9 + 2e6), pytest.approx(60e6))
    assert scaled[5][2] == pytest.approx(3.32e9 + 2e6 + 30e6)
    with pytest.raises(model.BenchError):
        model.scaled_table(rows[:1] + rows[2:], 1.5, 0.0, 0.9)
    with pytest.raises(model.BenchError):
        model.scaled_table(rows, 0.0, 0.0, 0.9)


def test_lock_kvco_reads_the_settled_states_at_vdd_half_and_a_tenth_either_side(monkeypatch):
    import settled
    calls = []

    def made(corner, band, vctrl, start=None, name="settled", first=settled.NEARBY, finer=0):
        calls.append((round(vctrl, 3), None if start is None else round(start.vctrl, 3)))
        frequency = 3.2e9 + 70e6 * (vctrl - 0.9) - 30e6 * (vctrl - 0.9) ** 2
        return settled.State(band, vctrl, {node: 0.5 for node in settled.NODES}, {}, 2.4, 14.0, frequency, 11e-3,
                             -0.005, 1, 0)

    monkeypatch.setattr(model, "lock_state", made)
    found = model.lock_kvco(type("Corner", (), {"vdd": 1.8})(), 24)
    assert calls == [(0.9, None), (0.8, None), (1.0, None)]
    assert found["kvco_hz_v"] == pytest.approx(70e6, rel=1e-6)
    assert found["kvco2_hz_v2"] == pytest.approx(-30e6, rel=1e-6)
    assert [state.vctrl for state in found["states"]] == pytest.approx([0.9, 0.8, 1.0])
