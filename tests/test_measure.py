import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, delay, stop, step=1e-12, high=1.8, edge=50e-12):
    times, values = [], []
    time = 0.0
    while time <= stop:
        phase = (time - delay) % period
        if phase < edge:
            value = high * phase / edge
        elif phase < period / 2:
            value = high
        elif phase < period / 2 + edge:
            value = high * (1 - (phase - period / 2) / edge)
        else:
            value = 0.0
        times.append(time)
        values.append(value if time >= delay else 0.0)
        time += step
    return times, values


def test_crossings_rising_and_falling():
    times, values = square(10e-9, 1e-9, 40e-9, step=5e-12)
    rising = measure.crossings(times, values, 0.9)
    falling = measure.crossings(times, values, 0.9, rising=False)
    assert rising[0] == pytest.approx(1e-9 + 25e-12, abs=1e-13)
    assert falling[0] == pytest.approx(6e-9 + 25e-12, abs=1e-13)
    assert len(rising) == 4


def test_crossings_needs_a_waveform():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [1.0], 0.5)


def test_average_of_a_ramp_and_window_checks():
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert measure.average(times, values, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(times, values, 0.5, 2.0) == pytest.approx((1.5 * 0.5 + 2.0 * 1.0) / 1.5)
    with pytest.raises(measure.MeasureError):
        measure.average(times, values, 0.0, 3.0)


def test_edge_errors_sign_follows_fb_late():
    ref = [n * 10e-9 for n in range(1, 21)]
    late = [edge + 15e-12 for edge in ref]
    early = [edge - 15e-12 for edge in ref]
    errors, slips = measure.edge_errors(ref, late, ref[0], ref[-1])
    assert slips == 0 and all(error == pytest.approx(15e-12) for error in errors)
    errors, slips = measure.edge_errors(ref, early, ref[0], ref[-1])
    assert all(error == pytest.approx(-15e-12) for error in errors)


def locked_case(fb_offset=5e-12, drop=None, extra=None, vctrl_step=0.0):
    ref = [n * 10e-9 for n in range(1, 80)]
    fb = [edge + fb_offset for edge in ref]
    if drop is not None:
        fb.pop(drop)
    if extra is not None:
        fb = sorted(fb + [extra])
    times = [n * 1e-9 for n in range(0, 800)]
    vctrl = [0.9 + (vctrl_step if time > 600e-9 else 0.0) for time in times]
    return ref, fb, times, vctrl


def test_lock_holds_for_a_clean_loop():
    figures = measure.lock_figures(*locked_case())
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(5.0)


def test_lock_fails_on_large_error_of_either_sign():
    assert measure.lock_figures(*locked_case(fb_offset=25e-12))["locked"] == 0
    assert measure.lock_figures(*locked_case(fb_offset=-25e-12))["locked"] == 0


def test_lock_fails_on_lost_or_gained_edge():
    assert measure.lock_figures(*locked_case(drop=70))["slips"] == 1
    assert measure.lock_figures(*locked_case(drop=70))["locked"] == 0
    assert measure.lock_figures(*locked_case(extra=705e-9))["locked"] == 0


def test_lock_ignores_ripple_within_a_cycle():
    ref, fb, times, vctrl = locked_case()
    times = [n * 0.5e-9 for n in range(0, 1600)]
    vctrl = [0.9 + (0.01 if 0.2e-9 < (time % 10e-9) < 1.7e-9 else 0.0) for time in times]
    figures = measure.lock_figures(ref, fb, times, vctrl)
    assert figures["locked"] == 1 and figures["vctrl_move_mv"] == pytest.approx(0.0, abs=1e-3)


def test_lock_fails_when_vctrl_moves():
    figures = measure.lock_figures(*locked_case(vctrl_step=3e-3))
    assert figures["locked"] == 0 and figures["vctrl_move_mv"] == pytest.approx(3.0)
    assert measure.lock_figures(*locked_case(vctrl_step=1e-3))["locked"] == 1


def test_lock_needs_enough_cycles():
    ref, fb, times, vctrl = locked_case()
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(ref[:30], fb, times, vctrl)


def test_wrdata_reads_named_columns():
    columns = measure.read_wrdata(CASES / "wrdata_ok.txt", ["time", "v(fb_clk)"])
    assert columns["v(fb_clk)"] == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_backwards.txt", "absent.txt"])
def test_wrdata_rejects_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["time", "v(fb_clk)"])


def test_wrdata_checks_a_whole_header_when_given():
    names = ["time", "v(fb_clk)", "v(vctrl)"]
    assert measure.read_wrdata(CASES / "wrdata_ok.txt", names[:2], header=names)["time"][1] == 1e-9
    for header in (names[:2], names[::-1], names + ["v(ref_clk)"]):
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(CASES / "wrdata_ok.txt", names[:2], header=header)
    assert measure.read_wrdata(CASES / "wrdata_ok.txt", names[:2])["time"][1] == 1e-9


def test_wrdata_rejects_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_ok.txt", ["time", "v(ref_clk)"])


def test_value_at_interpolates():
    assert measure.value_at([0.0, 2.0], [0.0, 4.0], 0.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 2.0], [0.0, 4.0], 3.0)
    assert not math.isnan(measure.value_at([0.0, 2.0], [1.0, 1.0], 2.0))


def test_slope_of_a_line():
    assert measure.slope([5.0 + 2.0 * k for k in range(10)]) == pytest.approx(2.0)
    assert measure.slope([-3.0 * k for k in range(4)]) == pytest.approx(-3.0)


def test_slope_rejects_short_or_garbled_runs():
    with pytest.raises(measure.MeasureError):
        measure.slope([1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.slope([1.0, float("nan"), 3.0])


def test_shared_drift_cancels_opposite_corrections():
    # 17 ps a cycle in common, the pump pulling the two runs apart by 2.5 ps a cycle
    lead = [50e-12 + (17e-12 - 2.5e-12) * k for k in range(10)]
    lag = [-50e-12 + (17e-12 + 2.5e-12) * k for k in range(10)]
    assert measure.shared_drift(lead, lag) == pytest.approx(17e-12)
    assert measure.shared_drift(lag, lead) == pytest.approx(17e-12)
    assert measure.shared_drift([-value for value in lead], [-value for value in lag]) == pytest.approx(-17e-12)


def test_shared_drift_needs_equal_runs():
    with pytest.raises(measure.MeasureError):
        measure.shared_drift([0.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0])


def test_tuning_offset_linear_and_curved():
    # 3.2 MHz short at 53 MHz/V is 60.4 mV up
    assert measure.tuning_offset(-3.2e6, 53e6, 0.0) == pytest.approx(3.2e6 / 53e6)
    offset = measure.tuning_offset(-3.2e6, 53e6, -20e6)
    assert -3.2e6 + 53e6 * offset - 20e6 * offset * offset == pytest.approx(0.0, abs=1.0)
    assert offset > 3.2e6 / 53e6
    assert measure.tuning_offset(3.2e6, -53e6, 0.0) == pytest.approx(3.2e6 / 53e6)


def test_tuning_offset_fails_without_gain():
    with pytest.raises(measure.MeasureError):
        measure.tuning_offset(1e6, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tuning_offset(-100e6, 50e6, -50e6)


def test_step_error_takes_the_worst_cycle():
    transistor = [-500.0, -420.0, -300.0, -150.0, -60.0, -10.0, 5.0, 7.0, 7.0, 7.0]
    model = [-500.0, -400.0, -310.0, -180.0, -70.0, -15.0, 0.0, 2.0, 2.0, 2.0]
    assert measure.step_error_pct(transistor, model, -500.0) == pytest.approx(6.0)
    assert measure.step_error_pct(model, transistor, -500.0) == pytest.approx(6.0)
    assert measure.step_error_pct(transistor + [99.0], model, 500.0) == pytest.approx(6.0)


def test_step_error_rejects_short_or_garbled_traces():
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([1.0] * 5, [1.0] * 5, 500.0)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([1.0] * 10, [float("nan")] + [1.0] * 9, 500.0)
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct([1.0] * 10, [1.0] * 10, 0.0)


def admittance(frequency, r1, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def test_loop_filter_recovers_r1_c1_c2():
    r1, c1, c2 = 28e3, 20e-12, 1e-12
    found = measure.loop_filter((1e3, admittance(1e3, r1, c1, c2)), (2e6, admittance(2e6, r1, c1, c2)))
    assert found[0] == pytest.approx(r1, rel=1e-3)
    assert found[1] == pytest.approx(c1, rel=1e-3)
    assert found[2] == pytest.approx(c2, rel=1e-2)
    swapped = measure.loop_filter((1e3, admittance(1e3, r1, c2 * 10, c1 / 10)), (2e6, admittance(2e6, r1, c2 * 10, c1 / 10)))
    assert swapped[1] == pytest.approx(10e-12, rel=1e-3) and swapped[2] == pytest.approx(2e-12, rel=1e-2)


def test_loop_filter_rejects_a_bad_admittance():
    with pytest.raises(measure.MeasureError):
        measure.loop_filter((2e6, 1j), (1e3, 1j))
    with pytest.raises(measure.MeasureError):
        measure.loop_filter((1e3, -1j * 1e-7), (2e6, 1e-5 + 1e-4j))


def test_held_flag_rises_once_and_stays():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.held_flag(times, [0.0, 0.0, 1.8, 1.8, 1.8], 0.9) == {"held": 1, "rose": pytest.approx(1.5)}
    assert measure.held_flag(times, [0.0, 1.8, 0.0, 1.8, 1.8], 0.9)["held"] == 0
    assert measure.held_flag(times, [0.0, 1.8, 1.8, 1.8, 0.0], 0.9)["held"] == 0
    assert measure.held_flag(times, [0.0] * 5, 0.9) == {"held": 0, "rose": None}


def test_held_flag_needs_a_waveform():
    with pytest.raises(measure.MeasureError):
        measure.held_flag([0.0], [0.0], 0.9)


def asymmetric(rise, fall, period=1e-9, stop=5e-9, step=1e-12):
    times, values = [], []
    time = 0.0
    while time <= stop:
        phase = time % period
        if phase < rise:
            value = phase / rise
        elif phase < period / 2:
            value = 1.0
        elif phase < period / 2 + fall:
            value = 1.0 - (phase - period / 2) / fall
        else:
            value = 0.0
        times.append(time)
        values.append(value * 1.8)
        time += step
    return times, values


def test_rise_time_of_ramps_reads_rising_edges_only():
    times, values = asymmetric(100e-12, 20e-12)
    assert measure.rise_time(times, values, 1.8, 0.5e-9) == pytest.approx(60e-12, abs=2e-12)
    times, values = asymmetric(20e-12, 100e-12)
    assert measure.rise_time(times, values, 1.8, 0.5e-9) == pytest.approx(12e-12, abs=2e-12)


def test_rise_time_needs_edges_after_the_start():
    times, values = asymmetric(100e-12, 20e-12)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(times, values, 1.8, 4.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(times, [0.0] * len(times), 1.8, 0.0)


def series_admittance(frequency, r, c):
    return 1 / (r + 1 / (2j * math.pi * frequency * c))


def test_series_rc_known_answer():
    # 11.7 kohm and 0.935 pF, the wells' branch at tt, read at 1 MHz and at its own pole
    for frequency in (1e6, 1 / (2 * math.pi * 11.7e3 * 0.935e-12)):
        r, c = measure.series_rc(frequency, series_admittance(frequency, 11.7e3, 0.935e-12))
        assert r == pytest.approx(11.7e3, rel=1e-9)
        assert c == pytest.approx(0.935e-12, rel=1e-9)


def test_series_rc_tells_r_from_c():
    # Doubling R must not move C, and the other way round
    r, c = measure.series_rc(2e6, series_admittance(2e6, 20e3, 0.5e-12))
    assert (r, c) == (pytest.approx(20e3, rel=1e-9), pytest.approx(0.5e-12, rel=1e-9))
    r, c = measure.series_rc(2e6, series_admittance(2e6, 10e3, 1e-12))
    assert (r, c) == (pytest.approx(10e3, rel=1e-9), pytest.approx(1e-12, rel=1e-9))


def test_series_rc_rejects_what_is_not_one():
    with pytest.raises(measure.MeasureError, match="not that of a resistor"):
        measure.series_rc(1e6, complex(1e-4, -1e-6))  # inductive
    with pytest.raises(measure.MeasureError, match="not that of a resistor"):
        measure.series_rc(1e6, complex(-1e-6, 1e-5))  # negative resistance
    with pytest.raises(measure.MeasureError, match="zero admittance"):
        measure.series_rc(1e6, 0j)
    with pytest.raises(measure.MeasureError, match="frequency"):
        measure.series_rc(0, series_admittance(1e6, 10e3, 1e-12))


def test_wells_branch_known_answer():
    # 11.7 kohm to a node of 0.5 pF MIM and 0.43 pF of wells reached through 17.6 kohm of loss
    frequency = 2e6
    s = 2j * math.pi * frequency
    node = s * 0.5e-12 + 1 / (17.6e3 + 1 / (s * 0.43e-12))
    vco = 1 / (11.7e3 + 1 / node)
    r, c = measure.wells_branch(frequency, vco, series_admittance(frequency, 11.7e3, 0.5e-12))
    assert r == pytest.approx(11.7e3, rel=1e-9)
    assert c == pytest.approx(node.imag / (2 * math.pi * frequency), rel=1e-9)
    assert c == pytest.approx(0.93e-12, rel=0.01)
    # A series fit of the whole load would put the loss into Rw
    assert measure.series_rc(frequency, vco)[0] > 12e3


def test_wells_branch_rejects_garbled_inputs():
    rc = series_admittance(2e6, 11.7e3, 0.5e-12)
    with pytest.raises(measure.MeasureError, match="zero admittance"):
        measure.wells_branch(2e6, 0j, rc)
    with pytest.raises(measure.MeasureError, match="not capacitive"):
        measure.wells_branch(2e6, complex(1e-5, -1e-5), rc)
    with pytest.raises(measure.MeasureError, match="not that of a resistor"):
        measure.wells_branch(2e6, rc, complex(1e-4, -1e-6))


def test_rising_tuning_known_answers():
    # The extracted core's mixed-step fit at tt turns over at 0.824 V; one step level reads 22 MHz/V^2.
    with pytest.raises(measure.MeasureError, match="turns over at 0.824 V"):
        measure.rising_tuning(0.9, 45.28e6, 296.5e6, 0.4, 1.4)
    measure.rising_tuning(0.9, 45.28e6, 22e6, 0.4, 1.4)
    # Turning over above the window's top end fails the same way.
    with pytest.raises(measure.MeasureError, match="falls at 1.4 V"):
        measure.rising_tuning(0.9, 45e6, -50e6, 0.4, 1.4)
    measure.rising_tuning(0.9, 45e6, -40e6, 0.4, 1.4)


def test_rising_tuning_fails_on_a_falling_curve_and_bad_input():
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.rising_tuning(0.9, -45e6, 0.0, 0.4, 1.4)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.rising_tuning(0.9, 45e6, 0.0, 1.4, 0.4)
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.rising_tuning(0.9, float("nan"), 0.0, 0.4, 1.4)
