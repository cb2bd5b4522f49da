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
