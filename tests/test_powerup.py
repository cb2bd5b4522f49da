"""Tests of the power-up bench's settling measure, run in ngspice on waveforms of known shape."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "powerup.sp"

# enable at 20 ns, as in the bench; the tank runs at 250 MHz, so 50 ps steps resolve its peaks to 0.1 %
DUT = """* powerup measure on known waveforms
.param tau_tap={tau_tap} tau_swing={tau_swing} amp={amp} ramp={ramp}
.subckt dut tank_p tank_n
btap vtap 0 v = 0.5 + 0.4*(1 - exp(-max(time - 20n, 0)/tau_tap)) + ramp*time
rtap vtap 0 1meg
bset vset 0 v = 1.0
rset vset 0 1meg
bbase vbase 0 v = 0.5
rbase vbase 0 1meg
bint int 0 v = 0.7
rint int 0 1meg
benv env 0 v = amp*(1 - exp(-max(time - 20n, 0)/tau_swing))
renv env 0 1meg
bp tank_p 0 v = 1.8 + v(env)*sin(1.5707963e9*time)
bn tank_n 0 v = 1.8 - v(env)*sin(1.5707963e9*time)
.ends
xdut tank_p tank_n dut
vibias ibias 0 0
ribias ibias 0 -25k
"""


def control_section():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.MULTILINE | re.DOTALL)
    assert match, "the bench has no control section"
    section, count = re.subn(r"^tran 5p 4u 0 5p$", "tran 50p 1.5u 0 50p", match[0], flags=re.MULTILINE)
    assert count == 1, "the bench's transient line has changed"
    return section


def run(tmp_path, tau_tap=100e-9, tau_swing=200e-9, amp=0.6, ramp=0.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "run.sp"
    deck.write_text(DUT.format(tau_tap=tau_tap, tau_swing=tau_swing, amp=amp, ramp=ramp)
                    + control_section() + ".end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, flags=re.MULTILINE))
    return result, figures


def test_known_settling(tmp_path):
    # vtap comes within 1 % of 0.9 V after 100 ns ln(0.4 / 9 mV) = 379 ns. The swing's
    # final value is read 0.6 mV short at the end of the run, so it comes within 1 % after
    # 200 ns ln(0.6 / 6.55 mV) = 903 ns.
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vtap_final_v"] == pytest.approx(0.9, abs=2e-3)
    assert figures["swing_final_v"] == pytest.approx(0.6, abs=3e-3)
    assert figures["vtap_settle_us"] == pytest.approx(0.379, abs=0.008)
    assert figures["swing_settle_us"] == pytest.approx(0.903, abs=0.008)


def test_swing_and_set_point_are_told_apart(tmp_path):
    result, figures = run(tmp_path, tau_tap=200e-9, tau_swing=100e-9)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vtap_settle_us"] == pytest.approx(0.758, abs=0.008)
    assert figures["swing_settle_us"] == pytest.approx(0.461, abs=0.008)


def test_dead_tank_fails(tmp_path):
    result, figures = run(tmp_path, amp=0.0)
    assert result.returncode != 0
    assert "swing_settle_us" not in figures


def test_moving_set_point_fails(tmp_path):
    result, figures = run(tmp_path, ramp=1e5)
    assert result.returncode != 0
    assert "vtap_settle_us" not in figures
