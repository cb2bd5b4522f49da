import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_tank_cases as ideal  # noqa: E402
import tank  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIT_BANDS = (0, 1, 2, 4, 8, 16, 32, 31)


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


def test_lossless_tank_gives_exponent_minus_two():
    _, fit_points = measured()
    assert tank.fit_bank(fit_points)["exponent"] == pytest.approx(-2.0, abs=1e-3)


def test_bent_tank_gives_its_own_exponent():
    # f^-3 additive in the bits, as a core whose loss bends the tuning might give
    values = {}
    for band in FIT_BANDS:
        for vctrl in (0.4, 0.9, 1.4):
            value = 0.03 + 0.0004 * band + 0.002 * vctrl
            values[(band, vctrl)] = 1e9 * value ** (-1 / 3)
    fit = tank.fit_bank(values)
    assert fit["exponent"] == pytest.approx(-3.0, abs=1e-3)
    assert tank.band_frequency(fit, 42, 0.9) == pytest.approx(1e9 * (0.03 + 0.0004 * 42 + 0.0018) ** (-1 / 3), rel=1e-6)


def test_misfit_band_moves_only_the_exponent():
    # band 31 3 MHz below the additive tank
    _, fit_points = measured()
    bent = {key: value - (3e6 if key[0] == 31 else 0.0) for key, value in fit_points.items()}
    fit = tank.fit_bank(bent)
    assert fit["exponent"] != pytest.approx(-2.0, abs=0.05)
    for band in (0, 1, 2, 4, 8, 16, 32):
        assert tank.band_frequency(fit, band, 0.9) == pytest.approx(ideal.frequency(band, 0.9), abs=1e3)
    # the steps between the low bits keep the ideal tank's, either side of a carry
    for band in range(5, 12):
        step = tank.band_frequency(fit, band, 0.9) - tank.band_frequency(fit, band + 1, 0.9)
        exact = ideal.frequency(band, 0.9) - ideal.frequency(band + 1, 0.9)
        assert step == pytest.approx(exact, rel=0.02)
    # band 63 30 MHz low, as its swing out of regulation gives at ss_hot, moves no measured band
    bands, _ = measured()
    lowest = {key: value - (30e6 if key[0] == 63 else 0.0) for key, value in bands[27.0].items()
              if key[0] in (0, 1, 2, 4, 8, 16, 32, 63)}
    fit = tank.fit_bank(lowest)
    for band in (0, 1, 2, 4, 8, 16, 32):
        assert tank.band_frequency(fit, band, 0.9) == pytest.approx(ideal.frequency(band, 0.9), abs=1e3)


def test_fit_needs_a_band_of_two_bits():
    _, fit_points = measured()
    singles = {key: value for key, value in fit_points.items() if key[0] != 31}
    with pytest.raises(tank.FitError):
        tank.fit_bank(singles)
    # band 31 at one vctrl point only
    one = dict(singles)
    one[(31, 0.9)] = fit_points[(31, 0.9)]
    with pytest.raises(tank.FitError):
        tank.fit_bank(one)


def test_drift_recovers_slope_and_offset():
    bands, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    drift = tank.fit_drift(fit, bands[-40.0])
    # (f / 1 GHz)^-2 is 4 pi^2 L C times 1e18: cold scales it and adds 4 pi^2 L' dC
    offset = 4 * math.pi ** 2 * ideal.INDUCTANCE * ideal.COLD_SCALE * ideal.COLD_ADDED * 1e18
    for c0, c1, c2 in drift["coefficients"]:
        assert c1 == pytest.approx(ideal.COLD_SCALE, rel=1e-3)
        assert c0 == pytest.approx(offset, rel=2e-2)
        assert abs(c2) < 1e-3
    assert drift["residual"] < 1e3
    cold = tank.drifted(fit, drift["coefficients"])
    exact = ideal.frequency(26, 0.9, ideal.INDUCTANCE * ideal.COLD_SCALE, ideal.COLD_ADDED)
    assert tank.band_frequency(cold, 26, 0.9) == pytest.approx(exact, abs=1e3)
    # cold is lower in inductance and higher in capacitance: here the frequency rises
    assert exact > ideal.frequency(26, 0.9)
    with pytest.raises(tank.FitError):
        tank.fit_drift(cold, bands[-40.0])


def test_drift_needs_three_bands():
    bands, fit_points = measured()
    fit = tank.fit_bank(fit_points)
    two = {key: value for key, value in bands[-40.0].items() if key[0] in (0, 63)}
    with pytest.raises(tank.FitError):
        tank.fit_drift(fit, two)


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
    missing = {key: value for key, value in fit_points.items() if key[0] != 32}
    with pytest.raises(tank.FitError):
        tank.fit_bank(missing)
    # eight bands, but bit 5 never alone and never off with the others on
    swapped = {key: value for key, value in fit_points.items() if key[0] != 32}
    swapped.update({(21, vctrl): ideal.frequency(21, vctrl) for _, vctrl in fit_points})
    no_bit5 = {key: value for key, value in swapped.items() if key[0] != 63}
    no_bit5.update({(3, vctrl): ideal.frequency(3, vctrl) for _, vctrl in fit_points})
    with pytest.raises(tank.FitError):
        tank.fit_bank(no_bit5)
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
