import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_tank_cases as ideal  # noqa: E402
import tank  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIT_BANDS = (0, 1, 2, 4, 8, 16, 32, 63)


def measured():
    bands = tank.read_bands(CASES / "bands_ideal.txt")
    fit_points = {key: value for key, value in bands[27.0].items() if key[0] in FIT_BANDS}
    return bands, fit_points


def test_fit_predicts_a_band_left_out():
    bands, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    for (band, vctrl), frequency in bands[27.0].items():
        if band == 42:
            assert tank.band_frequency(fit, band, vctrl) == pytest.approx(frequency, abs=1e3)
    # every band, including those never measured
    assert tank.band_frequency(fit, 21, 0.9) == pytest.approx(ideal.frequency(21, 0.9), abs=1e3)
    assert tank.band_frequency(fit, 62, 1.4) == pytest.approx(ideal.frequency(62, 1.4), abs=1e3)


def test_band_zero_is_the_highest_and_bits_keep_their_order():
    _, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    frequencies = [tank.band_frequency(fit, band, 0.9) for band in range(64)]
    assert frequencies == sorted(frequencies, reverse=True)
    # bit 5 is 32 times bit 0: a swapped bit order would move band 1 by 32 steps
    step = ideal.frequency(0, 0.9) - ideal.frequency(1, 0.9)
    assert frequencies[0] - frequencies[1] == pytest.approx(step, rel=1e-3)
    assert frequencies[0] - frequencies[32] == pytest.approx(ideal.frequency(0, 0.9) - ideal.frequency(32, 0.9), rel=1e-3)


def test_gain_between_the_measured_points():
    _, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    # The spline follows the tanh varactor within a few percent of the gain at a point
    # between the measured ones, and has the right sign (frequency falls as vctrl rises here).
    delta = 1e-3
    for vctrl in (0.775, 1.025):
        slope = (tank.band_frequency(fit, 26, vctrl + delta) - tank.band_frequency(fit, 26, vctrl - delta)) / (2 * delta)
        exact = (ideal.frequency(26, vctrl + delta) - ideal.frequency(26, vctrl - delta)) / (2 * delta)
        assert exact < 0
        assert slope == pytest.approx(exact, rel=0.05)


def test_table_holds_every_band_at_every_point():
    _, fit_points = measured()
    rows = tank.table(tank.fit_bank(fit_points))
    assert len(rows) == 64 * 5
    assert {row[0] for row in rows} == set(range(64))
    band, vctrl, frequency, gain = rows[26 * 5 + 2]
    assert (band, vctrl) == (26, 0.9)
    assert frequency == pytest.approx(ideal.frequency(26, 0.9), abs=1e3)
    exact = (ideal.frequency(26, 0.901) - ideal.frequency(26, 0.899)) / 0.002
    assert gain == pytest.approx(exact, rel=0.05)


def test_nearest_band():
    _, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    target = (ideal.frequency(40, 0.9) + ideal.frequency(41, 0.9)) / 2 + 1e5
    assert tank.nearest_band(fit, target, 0.9) == 40
    target = (ideal.frequency(40, 0.9) + ideal.frequency(41, 0.9)) / 2 - 1e5
    assert tank.nearest_band(fit, target, 0.9) == 41


def test_drift_recovers_slope_and_offset():
    bands, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    drift = tank.fit_drift(fit, bands[-40.0])
    assert drift["slope"] == pytest.approx([ideal.COLD_SCALE] * 5, rel=1e-6)
    offset = 4 * math.pi ** 2 * ideal.INDUCTANCE * ideal.COLD_SCALE * ideal.COLD_ADDED
    assert drift["offset"] == pytest.approx([offset] * 5, rel=1e-4)
    assert drift["residual"] < 1e3
    cold = tank.drifted(fit, drift)
    exact = ideal.frequency(26, 0.9, ideal.INDUCTANCE * ideal.COLD_SCALE, ideal.COLD_ADDED)
    assert tank.band_frequency(cold, 26, 0.9) == pytest.approx(exact, abs=1e3)
    # cold is lower in inductance and higher in capacitance: here the frequency rises
    assert exact > ideal.frequency(26, 0.9)


def test_filter_known_answer_and_order():
    r1, c1, c2 = 28e3, 20e-12, 1.0e-12

    def admittance(frequency):
        omega = 2 * math.pi * frequency
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)

    fitted = tank.fit_filter(50e3, admittance(50e3), 1e6, admittance(1e6))
    assert fitted == pytest.approx((r1, c1, c2), rel=1e-6)
    with pytest.raises(tank.FitError):
        tank.fit_filter(1e6, admittance(1e6), 50e3, admittance(50e3))


def test_filter_garbled_admittance_fails():
    with pytest.raises(tank.FitError):
        tank.fit_filter(50e3, complex(float("nan"), 1e-5), 1e6, complex(3e-5, 5e-5))
    with pytest.raises(tank.FitError):
        tank.fit_filter(50e3, 1e-5, 1e6, complex(3e-5, 5e-5))
    # a plain resistor is no such network
    with pytest.raises(tank.FitError):
        tank.fit_filter(50e3, complex(1e-4, 0), 1e6, complex(1e-4, 0))


@pytest.mark.parametrize("name", ["bands_garbled.txt", "bands_short_row.txt", "bands_repeated.txt",
                                  "bands_negative.txt", "bands_out_of_range.txt", "no_such_file.txt"])
def test_bad_band_files_fail(name):
    with pytest.raises(tank.FitError):
        tank.read_bands(CASES / name)


def test_fit_fails_without_every_bit():
    _, fit_points = measured()
    missing = {key: value for key, value in fit_points.items() if key[0] not in (32, 63)}
    with pytest.raises(tank.FitError):
        tank.fit_bank(missing)
    with pytest.raises(tank.FitError):
        tank.fit_bank({})


def test_bands_round_trip(tmp_path):
    bands, _ = measured()
    path = tmp_path / "bands.txt"
    tank.write_bands(path, bands, "round trip")
    again = tank.read_bands(path)
    assert again.keys() == bands.keys()
    for temp in bands:
        for key, value in bands[temp].items():
            assert again[temp][key] == pytest.approx(value, rel=1e-9)
