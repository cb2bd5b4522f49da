"""Tests of the varactor retry around ngspice runs."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402


def test_seconds_known_answers():
    assert spicerun.seconds("6.25p") == pytest.approx(6.25e-12)
    assert spicerun.seconds("40n") == pytest.approx(40e-9)
    assert spicerun.seconds("1e-9") == pytest.approx(1e-9)


def test_seconds_garbled_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.seconds("fast")


def test_finer_steps_scales_step_and_limit_only():
    deck = "x\n.tran 5p 40n 0 6.25p\n.control\ntran 6.25p 25n 0 6.25p\n.endc\n"
    scaled = spicerun.finer_steps(deck, 0.8)
    assert ".tran 4p 40n 0 5p" in scaled
    assert "tran 5p 25n 0 5p" in scaled


def test_finer_steps_without_transient_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.finer_steps("* op only\n.op\n", 0.8)


def test_overflow_is_retried_with_a_finer_step(tmp_path, fake_ngspice):
    # The fake fails while the deck still holds the original step limit.
    deck = fake_ngspice('grep -q "0 6.25p" "$2" && echo "Error: -866.9 out of range for cosh"; exit 0\n')
    text, retries = spicerun.run(deck, tmp_path, tmp_path / "run.log")
    assert retries == 1
    assert "0 5p" in deck.read_text()
    assert (tmp_path / "run.log").read_text() == text


def test_other_errors_are_not_retried(tmp_path, fake_ngspice):
    deck = fake_ngspice('echo "Error: singular matrix"; exit 0\n')
    with pytest.raises(spicerun.SpiceError, match="singular matrix"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log")
    assert "0 6.25p" in deck.read_text()


def test_overflow_that_persists_fails(tmp_path, fake_ngspice):
    deck = fake_ngspice('echo "Error: 3553.7 out of range for cosh"; exit 0\n')
    with pytest.raises(spicerun.SpiceError, match="cosh"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log")


def test_overflow_is_not_retried_when_no_retries_are_allowed(tmp_path, fake_ngspice):
    deck = fake_ngspice('echo "Error: -866.9 out of range for cosh"; exit 0\n')
    with pytest.raises(spicerun.SpiceError, match="cosh"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log", most=0)
    assert "0 6.25p" in deck.read_text()


def test_failure_words_are_the_callers(tmp_path, fake_ngspice):
    deck = fake_ngspice('echo "Warning: singular matrix"; echo "unknown subckt xfoo"; exit 0\n')
    text, retries = spicerun.run(deck, tmp_path, tmp_path / "run.log", words=("Error",))
    assert "singular matrix" in text and retries == 0
    with pytest.raises(spicerun.SpiceError, match="unknown subckt"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log", words=("unknown subckt",))


def test_ngspice_dies_with_a_stopped_bench(tmp_path):
    benches = Path(__file__).resolve().parent.parent / "benches"
    parent = subprocess.Popen([sys.executable, "-c",
                               f"import subprocess, sys; sys.path.insert(0, {str(benches)!r}); import spicerun\n"
                               "child = subprocess.Popen(['sleep', '60'], preexec_fn=spicerun.die_with_parent)\n"
                               "print(child.pid, flush=True); child.wait()"],
                              stdout=subprocess.PIPE, text=True)
    pid = int(parent.stdout.readline())
    os.kill(pid, 0)
    parent.kill()
    parent.wait()
    for _ in range(50):
        try:
            status = Path(f"/proc/{pid}/status").read_text()
        except FileNotFoundError:
            return
        # a killed child that nobody has reaped yet stays as a zombie
        if "\nState:\tZ" in status:
            return
        time.sleep(0.1)
    os.kill(pid, signal.SIGKILL)
    pytest.fail("the child outlived its stopped parent")


def test_a_run_can_start_finer(tmp_path, fake_ngspice):
    deck = fake_ngspice("exit 0\n")
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", finer=1)
    assert level == 1
    assert ".tran 4p 40n 0 5p" in deck.read_text()


def test_a_finer_start_retries_only_up_to_the_last_level(tmp_path, fake_ngspice):
    deck = fake_ngspice('grep -q "0 6.25p" "$2" && echo "Error: -866.9 out of range for cosh"; exit 0\n')
    with pytest.raises(spicerun.SpiceError, match="cosh"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log", most=0)
    deck.write_text(".tran 5p 40n 0 6.25p\n")
    deck = fake_ngspice('grep -q "0 5p" "$2" && echo "Error: -866.9 out of range for cosh"; exit 0\n')
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", most=2, finer=1)
    assert level == 2 and "0 4p" in deck.read_text()
    deck.write_text(".tran 5p 40n 0 6.25p\n")
    with pytest.raises(spicerun.SpiceError, match="cosh"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log", most=1, finer=1)


def test_overflow_of_the_product_after_cosh_is_retried(tmp_path, fake_ngspice):
    deck = fake_ngspice('grep -q "0 6.25p" "$2" && echo "Error: -4.62427e+307, -8 out of range for *"; exit 0\n')
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log")
    assert level == 1 and "0 5p" in deck.read_text()


def test_recovered_overflow_passes_only_where_allowed(tmp_path, fake_ngspice):
    deck = fake_ngspice('echo "Error: -749.971 out of range for cosh"; echo "figure = 1"; exit 0\n')
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", recovered=True)
    assert level == 0 and "figure = 1" in text
    with pytest.raises(spicerun.SpiceError, match="cosh"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log")


def test_overflow_that_stopped_a_transient_is_retried_even_where_recovery_is_allowed(tmp_path, fake_ngspice):
    deck = fake_ngspice('grep -q "0 6.25p" "$2" && echo "Error: -749.971 out of range for cosh" '
                        '&& echo "tran simulation(s) aborted"; exit 0\n')
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", recovered=True)
    assert level == 1 and "aborted" not in text


def test_overflow_in_a_deck_that_quit_is_retried(tmp_path, fake_ngspice):
    deck = fake_ngspice('grep -q "0 6.25p" "$2" && echo "Error: -749.971 out of range for cosh" && exit 1; exit 0\n')
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", recovered=True)
    assert level == 1


def test_retries_reach_a_run_that_completes_at_the_third_level(tmp_path, fake_ngspice):
    # the last level's limit is 6.25p * 0.8**3 = 3.2p
    deck = fake_ngspice('grep -q "0 3.2p" "$2" || { echo "Error: -749.971 out of range for cosh"; '
                        'echo "tran simulation(s) aborted"; exit 1; }; exit 0\n')
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", recovered=True)
    assert level == 3 and ".tran 2.56p 40n 0 3.2p" in deck.read_text()


def test_stopped_transient_without_overflow_is_retried_only_where_asked(tmp_path, fake_ngspice):
    deck = fake_ngspice('grep -q "0 6.25p" "$2" && echo "doAnalyses: TRAN:  Timestep too small; time = 1.5e-08, '
                        'timestep = 5e-24: trouble with node xreg.x1.p2" && echo "tran simulation(s) aborted"; exit 0\n')
    with pytest.raises(spicerun.SpiceError, match="Timestep too small"):
        spicerun.run(deck, tmp_path, tmp_path / "run.log", recovered=True)
    text, level = spicerun.run(deck, tmp_path, tmp_path / "run.log", recovered=True, stops=True)
    assert level == 1 and "0 5p" in deck.read_text()
