"""Input handling of the logic bench, and the reset test against a register left without reset."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "logic" / "bench_logic"
CASES = ROOT / "tests" / "cases"


def run_bench(*arguments):
    if not BENCH.exists():
        pytest.fail("the logic bench is not built (make logic-bench)")
    return subprocess.run([str(BENCH), *arguments], capture_output=True, text=True, timeout=60)


def test_missing_parameter_file_fails(tmp_path):
    result = run_bench(str(tmp_path / "absent.params"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_garbled_parameter_file_fails():
    result = run_bench(str(CASES / "model" / "garbled_value.params"))
    assert result.returncode != 0
    assert "garbled_value.params" in result.stderr


def test_no_arguments_fails():
    result = run_bench()
    assert result.returncode != 0


def reset_test(tmp_path, rtl_text):
    ctrl = tmp_path / "domainclock_ctrl.sv"
    ctrl.write_text(rtl_text)
    program = tmp_path / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches" / "logic" / "reset_tb.sv"),
                    str(ROOT / "rtl" / "domainclock_sync.sv"), str(ctrl)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    counts = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    assert len(counts) == 1
    return result.returncode, int(counts[0])


def test_reset_test_passes_the_design(tmp_path):
    returncode, unknowns = reset_test(tmp_path, (ROOT / "rtl" / "domainclock_ctrl.sv").read_text())
    assert (returncode, unknowns) == (0, 0)


def test_reset_test_catches_a_register_without_reset(tmp_path):
    text = (ROOT / "rtl" / "domainclock_ctrl.sv").read_text()
    reset_line = "      band <= 6'd32;\n    end else if (state == START && start_done"
    assert text.count(reset_line) == 1
    text = text.replace(reset_line, "    end else if (state == START && start_done")
    returncode, unknowns = reset_test(tmp_path, text)
    assert returncode != 0
    assert unknowns == 2


@pytest.mark.parametrize("arguments", [["--phases", "0"], ["--phases"], ["--bogus"], ["--only"], ["--only", "no_such_case"]])
def test_bad_option_fails(arguments):
    result = run_bench(str(CASES / "logic" / "tt.params"), *arguments)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def counts(stdout):
    found = {name: re.findall(rf"^{name} = (\d+)$", stdout, re.M) for name in ("failures", "cases", "listed_misses")}
    assert all(len(values) == 1 for values in found.values()), stdout
    return {name: int(values[0]) for name, values in found.items()}


def test_listed_miss_is_counted_apart():
    # A held walk with vctrl falling and fb_clk 100 ps late never sees the outer flag: two failed checks
    result = run_bench(str(CASES / "logic" / "tt.params"), "--only", "walk_held_fb_late_100ps_falling")
    assert result.returncode == 0
    assert "case walk_held_fb_late_100ps_falling: listed miss" in result.stdout
    assert counts(result.stdout) == {"failures": 0, "cases": 1, "listed_misses": 2}


def test_passing_case_counts_no_failure():
    result = run_bench(str(CASES / "logic" / "tt.params"), "--only", "registers", "--only", "cal_fail_no_fb_clk")
    assert result.returncode == 0
    assert counts(result.stdout) == {"failures": 0, "cases": 2, "listed_misses": 0}
