import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc_bands  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
BANDS = osc_bands.BANDS
TOP = 3.40e9
STEP = 10e6
KVCO_SPAN = 60e6
# lock band 20: its mid-supply pair, 0.1 V either side, then -40 C and 125 C at three points
LOCK = 20
LOCK_RUNS = [(3.195e9, 0.9), (3.205e9, 0.9), (3.190e9, 0.8), (3.200e9, 1.0),
             (3.230e9, 0.4), (3.255e9, 0.9), (3.280e9, 1.4),
             (3.180e9, 0.4), (3.205e9, 0.9), (3.230e9, 1.4)]


def clean_runs():
    """A bench whose every band runs: 10 MHz steps, 60 MHz of varactor span, 0.5 V swing."""
    runs = []
    for job in range(2 * BANDS):
        band, sel = job % BANDS, job // BANDS
        freq = TOP - band * STEP + sel * KVCO_SPAN
        runs.append(record(job, band, sel, freq, 0.4 + sel, swing=0.5))
    for number, (freq, vctrl) in enumerate(LOCK_RUNS):
        runs.append(record(2 * BANDS + number, LOCK, 0.5, freq, vctrl, swing=0.5))
    return runs


def record(job, band, sel, freq, vctrl, swing):
    return {"job": job, "band": band, "sel": sel, "fdiv_hz": freq, "ftank_hz": freq, "follows": 1,
            "vctrl_v": vctrl, "swing_v": swing, "first_pp_v": 4 * swing, "last_pp_v": 4 * swing,
            "peak_under_v": -0.0036, "steal_v": 0.6, "set_size_v": 0.36, "int_move_v": 0.0,
            "gate_v": 0.81, "gate_full_v": 0.85}


def fade(run, first, last, under=-0.15):
    """The run's swing falls from first to last V pp with the peak under the replica."""
    run.update(first_pp_v=first, last_pp_v=last, peak_under_v=under, swing_v=last / 2)


# the deck's wrdata columns against the names the measurement uses
FIELDS = {"jobs": "job", "bands": "band", "sels": "sel", "fall": "fdiv_hz", "tall": "ftank_hz",
          "good": "follows", "vall": "vctrl_v", "wall": "swing_v", "first_pp": "first_pp_v",
          "last_pp": "last_pp_v", "peak_under": "peak_under_v", "steal_v": "steal_v",
          "set_size": "set_size_v", "int_move": "int_move_v", "gall": "gate_v", "gate_full": "gate_full_v"}


def write(path, runs, header=None):
    """The records as the deck's wrdata writes them: a scale column, then one column a vector."""
    lines = [" ".join(header or ["jobs"] + osc_bands.COLUMNS)]
    for run in runs:
        values = [run["job"]] + [run[FIELDS[name]] for name in osc_bands.COLUMNS]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(runs):
    lines, dead = osc_bands.band_figures(runs)
    return dict(lines), dead


def test_known_bands():
    values, dead = figures(clean_runs())
    assert dead == []
    assert values["dead_bands"] == 0
    assert values["fmin_ghz"] == pytest.approx((TOP - 63 * STEP) / 1e9)
    assert values["fmax_ghz"] == pytest.approx((TOP + KVCO_SPAN) / 1e9)
    assert values["overlap_min_mhz"] == pytest.approx(50.0)
    assert values["span_min_steps"] == pytest.approx(6.0)
    assert values["kvco_lock_mhz_v"] == pytest.approx(50.0)
    assert values["step_lock_mhz"] == pytest.approx(10.0)
    assert values["drift_mhz"] == pytest.approx(-50.0)
    # drift falls, so the hot side needs the reach above and the cold side the reach below
    assert values["reach_hot_mhz"] == pytest.approx(25.0)
    assert values["reach_cold_mhz"] == pytest.approx(25.0)
    assert values["reach_margin_mhz"] == pytest.approx(25.0 - 50.0 - 10.0)
    assert values["swing_min_v"] == pytest.approx(0.25)


def test_lock_gain_keeps_its_sign():
    runs = clean_runs()
    runs[osc_bands.LOCK_BASE]["fdiv_hz"] = 3.205e9
    runs[osc_bands.LOCK_BASE + 1]["fdiv_hz"] = 3.190e9
    values, _ = figures(runs)
    assert values["kvco_lock_mhz_v"] == pytest.approx(-75.0)


@pytest.mark.parametrize("band", [10, 50])
def test_the_narrowest_overlap_decides_wherever_it_is(band):
    runs = clean_runs()
    runs[band]["fdiv_hz"] += 45e6
    values, _ = figures(runs)
    assert values["overlap_min_mhz"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_the_smallest_swing_decides_in_either_order(first, second):
    runs = clean_runs()
    runs[5]["swing_v"], runs[70]["swing_v"] = first, second
    values, _ = figures(runs)
    assert values["swing_min_v"] == pytest.approx(0.15)


def test_a_decaying_band_is_counted_and_never_sets_the_range():
    runs = clean_runs()
    for band in (61, 62, 63):
        fade(runs[band], 0.50, 0.44)
    fade(runs[BANDS], 1.0, 0.9)
    values, dead = figures(runs)
    assert values["dead_bands"] == 4
    assert [run["job"] for run in dead] == [61, 62, 63, BANDS]
    clean, _ = figures(clean_runs())
    assert values["fmin_ghz"] == pytest.approx((TOP - 60 * STEP) / 1e9)
    assert values["fmin_ghz"] > clean["fmin_ghz"]
    assert values["fmax_ghz"] == pytest.approx((TOP - STEP + KVCO_SPAN) / 1e9)
    assert values["fmax_ghz"] < clean["fmax_ghz"]
    assert values["swing_min_v"] == pytest.approx(0.25)
    text = osc_bands.describe(dead[0])
    assert "band 61 at the window's low end" in text
    assert "fell 12.00 %" in text


def test_a_dead_band_end_leaves_its_pair_unjudged():
    runs = clean_runs()
    runs[30]["fdiv_hz"] += 55e6
    fade(runs[30], 1.0, 0.9)
    values, _ = figures(runs)
    assert values["overlap_min_mhz"] == pytest.approx(50.0)
    assert values["dead_bands"] == 1


@pytest.mark.parametrize("first, last, under", [
    (1.0, 0.97, -0.15),   # falls too little
    (1.0, 0.90, -0.05),   # falls while the loop still steals current
    (1.0, 1.05, -0.15),   # grows at full current
])
def test_a_band_that_holds_or_is_regulated_runs(first, last, under):
    runs = clean_runs()
    fade(runs[63], first, last, under)
    values, dead = figures(runs)
    assert dead == []
    assert values["dead_bands"] == 0


def test_the_bench_flags_the_decaying_bands_of_a_slow_hot_run():
    runs = clean_runs()
    # swing over the last 4 ns and peak under the replica of bands 53 to 63 at the low end,
    # ss_hot, from the bench's own records
    falls = [2.16, 2.56, 3.07, 3.67, 4.22, 4.98, 5.70, 6.60, 8.11, 10.04, 12.20]
    unders = [-0.102, -0.107, -0.112, -0.117, -0.122, -0.127, -0.134, -0.140, -0.146, -0.152, -0.157]
    for band, fall, under in zip(range(53, 64), falls, unders):
        fade(runs[band], 1.0, 1.0 - fall / 100, under)
    _, dead = figures(runs)
    assert [run["band"] for run in dead] == list(range(56, 64))


def test_a_dead_lock_run_leaves_the_reach_unprinted():
    runs = clean_runs()
    fade(runs[osc_bands.LOCK_BASE + 6], 1.0, 0.8)
    values, _ = figures(runs)
    assert "reach_margin_mhz" not in values
    assert values["dead_bands"] == 1


def test_a_divider_that_does_not_follow_fails_its_pairs():
    runs = clean_runs()
    runs[40]["follows"] = 0
    runs[40]["fdiv_hz"] = runs[40]["ftank_hz"] - 3e6
    values, _ = figures(runs)
    assert values["overlap_min_mhz"] == pytest.approx(-4.0)


def test_a_run_without_swing_fails():
    runs = clean_runs()
    runs[63]["first_pp_v"] = 0.0
    with pytest.raises(MeasureError):
        osc_bands.band_figures(runs)


def test_records_round_trip(tmp_path):
    runs = clean_runs()
    fade(runs[63], 0.5, 0.4)
    read = osc_bands.read_runs(write(tmp_path / "osc_runs.txt", runs))
    assert figures(read)[0] == figures(runs)[0]


def test_records_are_read_once(tmp_path, monkeypatch):
    path = write(tmp_path / "osc_runs.txt", clean_runs())
    opened = []
    real_open = open

    def counting_open(name, *args, **kwargs):
        opened.append(str(name))
        return real_open(name, *args, **kwargs)

    monkeypatch.setattr("builtins.open", counting_open)
    monkeypatch.setattr(Path, "read_text", lambda self, *args, **kwargs: pytest.fail("second read"))
    osc_bands.read_runs(path)
    assert opened == [str(path)]


def test_the_header_is_judged_on_the_line_the_values_follow(tmp_path):
    path = write(tmp_path / "osc_runs.txt", clean_runs())
    path.write_text("\n" + path.read_text())
    assert figures(osc_bands.read_runs(path))[0] == figures(clean_runs())[0]


@pytest.mark.parametrize("damage", ["header", "short", "word", "nan", "missing", "order", "band", "flag"])
def test_garbled_records_fail(tmp_path, damage):
    runs = clean_runs()
    header = None
    if damage == "header":
        header = ["jobs"] + osc_bands.COLUMNS
        header[4], header[5] = header[5], header[4]
    elif damage == "missing":
        del runs[-1]
    elif damage == "order":
        runs[10], runs[11] = runs[11], runs[10]
    elif damage == "band":
        runs[10]["band"] = 11
    elif damage == "flag":
        runs[10]["follows"] = 0.5
    path = write(tmp_path / "osc_runs.txt", runs, header)
    if damage == "short":
        lines = path.read_text().splitlines()
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif damage in ("word", "nan"):
        lines = path.read_text().splitlines()
        words = lines[5].split()
        words[4] = "3.2e9x" if damage == "word" else "nan"
        lines[5] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        osc_bands.read_runs(path)


def test_the_script_fails_without_records(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "osc_bands.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dead_bands" not in result.stdout


def test_the_script_prints_the_count(tmp_path):
    runs = clean_runs()
    fade(runs[63], 0.5, 0.4)
    write(tmp_path / "osc_runs.txt", runs)
    result = subprocess.run([sys.executable, str(BENCHES / "osc_bands.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "dead_bands = 1" in result.stdout.splitlines()
    assert "band 63 at the window's low end does not sustain oscillation" in result.stdout


# settled amplitude
def run_script(folder, case):
    (folder / "osc_runs.txt").write_text((CASES / case).read_text())
    return subprocess.run([sys.executable, str(BENCHES / "osc_bands.py")], cwd=folder,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_a_known_settled_bench_passes(tmp_path):
    result = run_script(tmp_path, "osc_settled.txt")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert lines["settle_runs_checked"] == "138"
    assert lines["full_current_runs"] == "0"
    assert float(lines["swing_error_worst_pct"]) == pytest.approx(-1.0)
    assert float(lines["fmin_ghz"]) == pytest.approx(2.77)


def unsettled_count(result):
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return int(lines["unsettled_runs"])


@pytest.mark.parametrize("case, error", [("osc_swing_high.txt", "+6.94 %"), ("osc_swing_low.txt", "-6.94 %")])
def test_a_still_integrator_at_a_rail_is_counted_unsettled(tmp_path, case, error):
    result = run_script(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert unsettled_count(result) == 1
    assert f"osc: band 6 at the window's high end has not settled: swing {error} from its set point" in result.stdout


@pytest.mark.parametrize("case, move", [("osc_int_rising.txt", "+2.00 mV"), ("osc_int_falling.txt", "-2.00 mV")])
def test_a_ramping_integrator_is_counted_unsettled(tmp_path, case, move):
    result = run_script(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert unsettled_count(result) == 1
    assert f"integrator moved {move} in 4 ns" in result.stdout
    assert "band 6 at the window's high end has not settled" in result.stdout


def test_a_run_at_full_current_is_reported_and_passes(tmp_path):
    result = run_script(tmp_path, "osc_full_current.txt")
    assert result.returncode == 0, result.stderr
    assert "osc: band 63 at the window's low end holds at full current: swing -11.11 %" in result.stdout
    assert "full_current_runs = 1" in result.stdout.splitlines()


@pytest.mark.parametrize("case", ["osc_no_set_point.txt", "osc_garbled_move.txt"])
def test_a_missing_or_garbled_amplitude_column_fails(tmp_path, case):
    result = run_script(tmp_path, case)
    assert result.returncode != 0
    assert "dead_bands" not in result.stdout


@pytest.mark.parametrize("under, move, gate, state", [
    (-0.02, 0.0, 0.81, osc_bands.REGULATED),            # 20 mV under, the integrator still
    (0.0199, 1.5e-3, 0.81, osc_bands.REGULATED),        # just inside both limits
    (0.0201, 0.0, 0.81, osc_bands.UNSETTLED),           # still at its upper rail
    (-0.0201, 0.0, 0.81, osc_bands.UNSETTLED),          # under, with current to spare
    (-0.0201, 0.0, 0.846, osc_bands.FULL_CURRENT),      # under, 4 mV from full current
    (-0.05, -4e-3, 0.846, osc_bands.FULL_CURRENT),      # integrator still falling where it steals nothing
    (0.0, 1.6e-3, 0.81, osc_bands.UNSETTLED),
    (0.0, -1.6e-3, 0.81, osc_bands.UNSETTLED),
])
def test_the_amplitude_rules(under, move, gate, state):
    run = record(0, 0, 0, 3.2e9, 0.4, 0.5)
    run.update(peak_under_v=under, int_move_v=move, gate_v=gate)
    assert osc_bands.amplitude_state(run) == (state, pytest.approx(under / 0.36))


def test_a_set_point_of_no_size_fails():
    run = record(0, 0, 0, 3.2e9, 0.4, 0.5)
    run["set_size_v"] = 0.0
    with pytest.raises(MeasureError):
        osc_bands.amplitude_state(run)


@pytest.mark.parametrize("first, second", [(-0.0054, 0.0065), (0.0065, -0.0054)])
def test_the_worst_swing_error_in_either_order(first, second):
    runs = clean_runs()
    runs[3]["peak_under_v"], runs[90]["peak_under_v"] = first, second
    checked, worst, full, unsettled = osc_bands.settling(runs)
    assert (checked, full, unsettled) == (138, [], [])
    assert worst == pytest.approx(0.0065 / 0.36)


def test_dead_runs_are_not_checked():
    runs = clean_runs()
    fade(runs[63], 0.50, 0.44)
    checked, _, full, unsettled = osc_bands.settling(runs)
    assert (checked, full, unsettled) == (137, [], [])


def test_the_deck_reads_the_amplitude_over_the_judged_windows():
    deck = (BENCHES / "osc.sp").read_text()
    assert "let start = stop - 2.5n" in deck and osc_bands.JUDGED == 2.5e-9
    assert "let w0 = stop - 5n" in deck and osc_bands.WINDOW == 5e-9
    for line in ("meas tran int0 avg v(xdut.int) from=$&w0 to=$&w1", "meas tran int4 avg v(xdut.int) from=$&w4 to=$&stop",
                 "meas tran tapnow avg v(xdut.vtap) from=$&start to=$&stop",
                 "meas tran basenow avg v(xdut.vbase) from=$&start to=$&stop"):
        assert line in deck


def test_the_core_deck_keeps_the_same_limits():
    deck = (BENCHES / "core_cover.sp").read_text()
    assert f"let regulation = {osc_bands.REGULATION * 1e3:g}m\n" in deck
    assert f"let int_still = {osc_bands.INT_STILL * 1e3:g}m\n" in deck
    assert f"let full_gate = {osc_bands.FULL_GATE * 1e3:g}m\n" in deck
