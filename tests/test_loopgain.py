import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402


def band_frequency(band, c0=1.10e-12, step=6.0e-15, inductance=2.0e-9):
    return 1 / (2 * math.pi * math.sqrt(inductance * (c0 + band * step)))


def filter_admittance(frequency, r1, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


FREQUENCIES = [10 ** (4 + k / 5) for k in range(21)]


def test_estimate_band_inverts_the_bank():
    table = {band: band_frequency(band) for band in (8, 32, 56)}
    target = band_frequency(26.3)
    assert loopgain.estimate_band(table, target) == pytest.approx(26.3, abs=0.05)
    assert loopgain.estimate_band(table, band_frequency(13)) == pytest.approx(13, abs=0.05)


def test_estimate_band_refuses_bad_tables():
    with pytest.raises(measure.MeasureError):
        loopgain.estimate_band({8: 3.3e9, 32: 3.1e9})
    with pytest.raises(measure.MeasureError):
        loopgain.estimate_band({8: 3.1e9, 32: 3.3e9, 56: 2.9e9})
    with pytest.raises(measure.MeasureError):
        loopgain.estimate_band({band: band_frequency(band) for band in (8, 32, 56)}, 5e9)


def test_next_pair_keeps_a_band_within_half_a_step():
    table = {26: 3.2012e9, 27: 3.1928e9}
    assert loopgain.next_pair(table, 26) is None
    assert loopgain.next_pair(table, 27) == (26, 27)


def test_next_pair_moves_toward_the_target_on_either_side():
    below = {27: 3.1928e9, 28: 3.1845e9}
    above = {24: 3.2183e9, 25: 3.2097e9}
    assert loopgain.next_pair(below, 27) == (26, 27)
    assert loopgain.next_pair(below, 28) == (26, 27)
    assert loopgain.next_pair(above, 25) == (26, 25)
    assert loopgain.next_pair(above, 24) == (26, 25)


def test_next_pair_refuses_bad_pairs():
    with pytest.raises(measure.MeasureError):
        loopgain.next_pair({26: 3.2012e9, 28: 3.1845e9}, 26)
    with pytest.raises(measure.MeasureError):
        loopgain.next_pair({26: 3.1928e9, 27: 3.2012e9}, 26)
    with pytest.raises(measure.MeasureError):
        loopgain.next_pair({26: 3.2012e9}, 26)
    with pytest.raises(measure.MeasureError):
        loopgain.next_pair({0: 3.10e9, 1: 3.09e9}, 0)


def test_pump_figures_reads_the_middle_and_the_worst_mismatch_either_way():
    volts = [0.4, 0.9, 1.4]
    up = [210e-6, 200e-6, 190e-6]
    down = [190e-6, 200e-6, 200e-6]
    figures = loopgain.pump_figures(volts, up, down, 0.9)
    assert figures["icp_up_a"] == pytest.approx(200e-6)
    assert figures["icp_dn_a"] == pytest.approx(200e-6)
    assert figures["mismatch"] == pytest.approx(20 / 200)
    swapped = loopgain.pump_figures(volts, down, up, 0.9)
    assert swapped["mismatch"] == pytest.approx(20 / 200)
    assert loopgain.pump_figures(volts, up, down, 0.65)["icp_up_a"] == pytest.approx(205e-6)


def test_pump_figures_refuses_bad_sweeps():
    with pytest.raises(measure.MeasureError):
        loopgain.pump_figures([0.4, 1.4], [200e-6, -200e-6], [200e-6, 200e-6], 0.9)
    with pytest.raises(measure.MeasureError):
        loopgain.pump_figures([0.4, 1.4], [200e-6], [200e-6, 200e-6], 0.9)


def test_filter_fit_recovers_the_elements():
    admittances = [filter_admittance(f, 28e3, 20e-12, 1.0e-12) for f in FREQUENCIES]
    fit = loopgain.filter_fit(FREQUENCIES, admittances)
    assert fit["r1_ohm"] == pytest.approx(28e3, rel=1e-6)
    assert fit["c1_f"] == pytest.approx(20e-12, rel=1e-6)
    assert fit["c2_f"] == pytest.approx(1.0e-12, rel=1e-6)
    other = [filter_admittance(f, 14e3, 20e-12, 0.5e-12) for f in FREQUENCIES]
    fit = loopgain.filter_fit(FREQUENCIES, other)
    assert fit["r1_ohm"] == pytest.approx(14e3, rel=1e-6)
    assert fit["c2_f"] == pytest.approx(0.5e-12, rel=1e-6)


def test_filter_fit_refuses_bad_data():
    admittances = [filter_admittance(f, 28e3, 20e-12, 1.0e-12) for f in FREQUENCIES]
    with pytest.raises(measure.MeasureError):
        loopgain.filter_fit(FREQUENCIES[:2], admittances[:2])
    with pytest.raises(measure.MeasureError):
        loopgain.filter_fit(FREQUENCIES, [value.conjugate() for value in admittances])
    with pytest.raises(measure.MeasureError):
        loopgain.filter_fit(FREQUENCIES, admittances[:-1])


def pulse(start, width, stop=20e-9, step=1e-12, high=1.8, edge=20e-12):
    times, values = [], []
    for index in range(int(stop / step) + 1):
        time = index * step
        if time < start:
            value = 0.0
        elif time < start + edge:
            value = high * (time - start) / edge
        elif time < start + edge + width:
            value = high
        elif time < start + 2 * edge + width:
            value = high * (1 - (time - start - edge - width) / edge)
        else:
            value = 0.0
        times.append(time)
        values.append(value)
    return times, values


def test_pulse_width_known_answer_and_failures():
    times, values = pulse(12e-9, 300e-12)
    assert loopgain.pulse_width(times, values, 0.9, 10e-9) == pytest.approx(320e-12, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        loopgain.pulse_width(times, values, 0.9, 15e-9)
    times, values = pulse(12e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        loopgain.pulse_width(times, values, 0.9, 10e-9)


def test_settled_frequency_and_its_drift():
    edges = [n / 3.2e9 for n in range(200)]
    frequency, drift = loopgain.settled_frequency(edges, 10e-9, 30e-9, 60e-9)
    assert frequency == pytest.approx(3.2e9, rel=1e-9)
    assert drift == pytest.approx(0, abs=1e-9)
    rising = [n / 3.1e9 for n in range(100)]
    rising += [rising[-1] + (n + 1) / 3.2e9 for n in range(100)]
    frequency, drift = loopgain.settled_frequency(rising, 5e-9, rising[99] + 1e-12, rising[-1])
    assert frequency == pytest.approx(3.2e9, rel=1e-6)
    assert drift > 0
    with pytest.raises(measure.MeasureError):
        loopgain.settled_frequency(edges[:2], 0, 1e-10, 2e-10)


def test_divider_delay_adds_the_stages_over_more_than_a_period():
    tank = [n * 312.5e-12 for n in range(100)]
    fast = [edge + 70e-12 for edge in tank]
    clock = [edge + 250e-12 for edge in fast[::2]]
    fb = [clock[40] + 120e-12]
    delays = loopgain.divider_delay(tank, fast, clock, fb, 10e-9)
    assert delays["div16_delay_ps"] == pytest.approx(120, abs=1e-6)
    assert delays["div2_delay_ps"] == pytest.approx(250, abs=1e-6)
    assert delays["cml2cmos_delay_ps"] == pytest.approx(70, abs=1e-6)
    assert delays["div_delay_ps"] == pytest.approx(440, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        loopgain.divider_delay(tank, fast, clock, fb, 30e-9)
    with pytest.raises(measure.MeasureError):
        loopgain.divider_delay(tank, fast, [], fb, 10e-9)


def test_parameter_text_needs_every_key():
    values = {key: 1.0 for key in loopgain.KEYS}
    text = loopgain.parameter_text(values, "tt")
    assert [line.split(" = ")[0] for line in text.splitlines()[1:]] == list(loopgain.KEYS)
    del values["c2_f"]
    with pytest.raises(loopgain.BenchError):
        loopgain.parameter_text(values, "tt")


def test_model_figures_parses_and_refuses_garbage():
    text = "bandwidth_mhz = 2.4\nphase_margin_deg = 64.2\ncrossover_mhz = 1.6\npeaking_db = 1.2\n"
    figures = loopgain.model_figures(text)
    assert figures["bandwidth_mhz"] == 2.4 and figures["phase_margin_deg"] == 64.2
    with pytest.raises(measure.MeasureError):
        loopgain.model_figures("bandwidth_mhz = 2.4\n")
    with pytest.raises(measure.MeasureError):
        loopgain.model_figures("bandwidth_mhz = fast\nphase_margin_deg = 64.2\n")
    with pytest.raises(measure.MeasureError):
        loopgain.model_figures("bandwidth_mhz 2.4\nphase_margin_deg = 64.2\n")


def test_cut_top_needs_every_instance():
    text = loopgain.cut_top("pump", loopgain.PUMP_PORTS, loopgain.PUMP)
    assert text.startswith(".subckt pump ") and "\nxcp " in text and text.endswith(".ends pump")
    with pytest.raises(loopgain.BenchError):
        loopgain.cut_top("pump", loopgain.PUMP_PORTS, ("xbias", "xnothing"))


class FakeCorner:
    vdd = 1.8


def fake_runs(calls):
    """oscillator_runs that records its cases and tunes each band by 80 MHz/V about band_frequency."""
    def run(corner, name, cases, stop, settle):
        calls.append(cases)
        frequencies = [band_frequency(band) + 80e6 * (vctrl - corner.vdd / 2) for band, vctrl, _ in cases]
        delays = {"div_delay_ps": 400.0 + len(calls)} if any(divided for _, _, divided in cases) else {}
        return frequencies, delays
    return run


def test_fine_run_measures_the_neighbour_with_div16_first(monkeypatch):
    calls = []
    monkeypatch.setattr(loopgain, "oscillator_runs", fake_runs(calls))
    found = loopgain.fine_run(FakeCorner(), 26, 27)
    assert [case[0] for case in calls[0]] == [26, 27]
    assert [case[2] for case in calls[0]] == [False, True]
    assert found["step_hz"] == pytest.approx(band_frequency(26) - band_frequency(27))
    assert found["div_delay_ps"] == 401.0
    assert 27 not in found["centres"]


def test_fine_run_keeps_the_earlier_delay_and_centre(monkeypatch):
    calls = []
    monkeypatch.setattr(loopgain, "oscillator_runs", fake_runs(calls))
    first = loopgain.fine_run(FakeCorner(), 27, 26)
    second = loopgain.fine_run(FakeCorner(), 26, 27, first)
    assert [case[0] for case in calls[1]] == [26]
    assert second["div_delay_ps"] == 401.0
    assert second["step_hz"] == pytest.approx(band_frequency(26) - band_frequency(27))
    assert second["table"] == {26: pytest.approx(band_frequency(26)), 27: pytest.approx(band_frequency(27))}

    # A neighbour the earlier run measured only with div16 is run again, without it
    third = loopgain.fine_run(FakeCorner(), 25, 26, first)
    assert [(case[0], case[2]) for case in calls[2]] == [(25, False), (26, False)]
    assert third["step_hz"] == pytest.approx(band_frequency(25) - band_frequency(26))


def test_probe_wells_splits_vco_core_off_vctrl():
    load_top, _ = loopgain.vctrl_load_top()
    probed = loopgain.probe_wells(load_top).split("\n")
    vco = [line for line in probed if line.startswith("xvco ")]
    assert len(vco) == 1 and " vctrl_vco " in vco[0] and " vctrl " not in vco[0]
    assert probed[-2] == "vwells_probe vctrl vctrl_vco 0" and probed[-1].startswith(".ends ")
    # Every other block keeps vctrl itself
    assert any(line.startswith("xcp ") and " vctrl " in line for line in probed)
    with pytest.raises(loopgain.BenchError, match="one xvco line"):
        loopgain.probe_wells(load_top.replace("\nxvco ", "\nxother "))


def fake_states(monkeypatch, module, function, overflowing=()):
    """settled_state stand-in on 70 MHz/V about 3.2 GHz at vdd/2, 2.8 MHz higher a step level finer.
    A state at a vctrl in overflowing ends at level 1 when asked for level 0."""
    import settled
    calls = []

    def made(corner, band, vctrl, start=None, name="settled", first=settled.NEARBY, finer=0):
        level = max(finer, 1 if round(vctrl, 3) in overflowing else 0)
        calls.append((round(vctrl, 3), None, None, finer) if start is None else
                     (round(vctrl, 3), round(start.vctrl, 3), first, finer))
        frequency = 3.2e9 + 70e6 * (vctrl - 0.9) + 2.8e6 * level
        return settled.State(band, vctrl, {node: 0.5 for node in settled.NODES}, {}, 2.4, 14.0, frequency, 11e-3,
                             -0.005, 1, level)

    monkeypatch.setattr(module, function, made)
    return calls, made


@pytest.mark.parametrize("overflowing", [(), (1.0,)])
def test_lock_kvco_reads_the_settled_states_at_one_level(monkeypatch, overflowing):
    import settled
    calls, made = fake_states(monkeypatch, loopgain, "settled_state", overflowing)
    found = loopgain.lock_kvco(FakeCorner(), 26)
    assert found["kvco_hz_v"] == pytest.approx(70e6, rel=1e-6)
    assert found["f0_hz"] == pytest.approx(3.2e9 + 2.8e6 * len(overflowing), rel=1e-9)
    assert abs(found["kvco2_hz_v2"]) < 1.0
    # every point from the operating point, then the coarser ones again
    assert calls[:3] == [(0.9, None, None, 0), (0.8, None, None, 0), (1.0, None, None, 0)]
    assert [call[:1] + call[2:] for call in calls[3:]] == [(0.9, settled.SAME, 1), (0.8, settled.SAME, 1)][:2 * len(overflowing)]


def test_lock_kvco_starts_each_point_from_the_other_bench(monkeypatch):
    import settled
    calls, made = fake_states(monkeypatch, loopgain, "settled_state")
    starts = {round(vctrl, 3): made(FakeCorner(), 26, vctrl) for vctrl in (0.8, 0.9, 1.0)}
    calls.clear()
    loopgain.lock_kvco(FakeCorner(), 26, lambda vctrl: starts[round(vctrl, 3)])
    assert calls == [(0.9, 0.9, settled.SAME, 0), (0.8, 0.8, settled.SAME, 0), (1.0, 1.0, settled.SAME, 0)]
