import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import scenarios  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name, required=()):
    return scenarios.read_output((CASES / name).read_text(), required)


def test_read_output_known_answer():
    figures = read("run_ramp.txt", ["track_losses", "walks"])
    assert figures["walks"] == 6
    assert figures["worst_phase_hit_ps"] == pytest.approx(212.5)
    assert figures["worst_period_change_pct"] == pytest.approx(0.2841)


@pytest.mark.parametrize("name", ["run_garbled.txt", "run_repeated.txt", "run_nan.txt"])
def test_read_output_bad_lines_fail(name):
    with pytest.raises(scenarios.ScenarioError):
        read(name)


def test_read_output_missing_figure_fails():
    with pytest.raises(scenarios.ScenarioError):
        read("run_ramp.txt", ["selftest_detect_us"])


def test_selftest_takes_the_later_detection_in_both_orders():
    early = {"selftest_detected": 1, "selftest_detect_us": 5.9}
    late = {"selftest_detected": 1, "selftest_detect_us": 8.3}
    assert scenarios.selftest_detect(early, late) == 8.3
    assert scenarios.selftest_detect(late, early) == 8.3


def test_selftest_without_a_flag_has_no_figure():
    flagged = {"selftest_detected": 1, "selftest_detect_us": 5.9}
    missed = {"selftest_detected": 0}
    with pytest.raises(scenarios.ScenarioError):
        scenarios.selftest_detect(flagged, missed)
    with pytest.raises(scenarios.ScenarioError):
        scenarios.selftest_detect(missed, flagged)


def test_selftest_paths_known_answer_in_both_orders():
    early = {"selftest_window_detected": 1, "selftest_window_us": 5.2, "lock_dropped": 1, "lock_drop_us": 2.0}
    late = {"selftest_window_detected": 1, "selftest_window_us": 10.4, "lock_dropped": 1, "lock_drop_us": 4.1}
    for first, second in ((early, late), (late, early)):
        figures = scenarios.selftest_paths(first, second)
        assert figures == {"selftest_window_misses": 0, "selftest_window_us": 10.4,
                           "selftest_lock_drop_misses": 0, "selftest_lock_drop_us": 4.1}


def test_selftest_paths_count_a_path_that_never_flagged():
    window_only = {"selftest_window_detected": 1, "selftest_window_us": 5.2, "lock_dropped": 0}
    lock_only = {"selftest_window_detected": 0, "lock_dropped": 1, "lock_drop_us": 2.0}
    figures = scenarios.selftest_paths(window_only, lock_only)
    assert figures == {"selftest_window_misses": 1, "selftest_lock_drop_misses": 1}


@pytest.mark.parametrize("run", [{"lock_dropped": 1, "lock_drop_us": 2.0},
                                 {"selftest_window_detected": 1, "lock_dropped": 0},
                                 {"selftest_window_detected": 2, "lock_dropped": 0}])
def test_selftest_paths_garbled_run_fails(run):
    good = {"selftest_window_detected": 0, "lock_dropped": 1, "lock_drop_us": 2.0}
    with pytest.raises(scenarios.ScenarioError):
        scenarios.selftest_paths(good, run)
    with pytest.raises(scenarios.ScenarioError):
        scenarios.selftest_paths(run, good)


def test_step_share_known_answer():
    # 3.2 GHz falling by 8 MHz a band, then one step of 6 MHz from band 4 to 5
    frequencies = [3.2e9 - 8e6 * band for band in range(5)] + [3.2e9 - 8e6 * 4 - 6e6]
    frequencies += [frequencies[-1] - 8e6 * (band + 1) for band in range(58)]
    assert len(frequencies) == 64
    assert scenarios.step_share_pct(frequencies, 0, 2) == pytest.approx(100 * 8e6 / 3.2e9, rel=1e-6)
    assert scenarios.step_share_pct(frequencies, 2, 2) == pytest.approx(100 * 8e6 / (3.2e9 - 8e6), rel=1e-6)
    share = 100 * 6e6 / (3.2e9 - 32e6)
    assert scenarios.step_share_pct(frequencies, 3, 5) == pytest.approx(share, rel=1e-6)
    assert scenarios.step_share_pct(frequencies, 5, 3) == pytest.approx(share, rel=1e-6)
    assert scenarios.step_share_pct(frequencies, 5, 5) == pytest.approx(share, rel=1e-6)
    assert scenarios.step_share_pct(frequencies, 5, 9) > share
    with pytest.raises(scenarios.ScenarioError):
        scenarios.step_share_pct(frequencies, 60, 64)
    with pytest.raises(scenarios.ScenarioError):
        scenarios.step_share_pct(list(reversed(frequencies)), 10, 12)


def test_ramp_figures_pick_the_worse_ramp_in_both_orders():
    mild = {"track_losses": 0, "walks": 4, "worst_phase_hit_ps": -150.0, "worst_period_change_pct": 0.20}
    harsh = {"track_losses": 1, "walks": 7, "worst_phase_hit_ps": 240.0, "worst_period_change_pct": 0.33}
    for first, second in ((mild, harsh), (harsh, mild)):
        figures = scenarios.ramp_figures(first, second, 0.25, 0.25)
        assert figures["track_losses"] == 1
        assert figures["worst_phase_hit_ps"] == 240.0
        assert figures["walk_period_change_pct"] == 0.33
        assert figures["walk_period_margin_pct"] == pytest.approx(0.25 + 0.05 - 0.33)
    # the margin counts each ramp against its own bands' step
    figures = scenarios.ramp_figures(mild, harsh, 0.10, 0.40)
    assert figures["walk_period_margin_pct"] == pytest.approx(0.10 + 0.05 - 0.20)
    assert figures["walks_warming"] == 4 and figures["walks_cooling"] == 7
