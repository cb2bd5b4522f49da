"""Tests of the tail bench's log judgement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tail  # noqa: E402
from bench import BenchError  # noqa: E402


def figure_lines(retries=0, ratio=0.1863):
    values = {name: 1.0 for name in tail.FIGURES} | {"ratio": ratio, "band": 25, "varactor_retries": retries}
    return "\n".join(f"{name} = {value:g}" for name, value in values.items())


STOP = """Error: -749.971 out of range for cosh
    in line b.xmerged.xvar_p.bcg
doAnalyses: TRAN:  Timestep too small; time = 3.76379e-09, timestep = 5e-24: trouble with node "vctrl_merged"
tran simulation(s) aborted"""


def test_clean_log_gives_its_figures():
    figures, reruns = tail.judge("No. of Data Rows : 6315\n" + figure_lines())
    assert reruns == 0
    assert figures["ratio"] == pytest.approx(0.1863)
    assert figures["band"] == 25


def test_stopped_level_with_its_rerun_passes():
    text = "\n".join([STOP, "tail: rerun of level 1, step limit 3.99e-12 s", figure_lines(retries=1)])
    figures, reruns = tail.judge(text)
    assert reruns == 1
    assert figures["varactor_retries"] == 1


def test_stopped_level_without_rerun_fails():
    with pytest.raises(BenchError, match="1 transients stopped and 0"):
        tail.judge("\n".join([STOP, figure_lines()]))


def test_two_stops_and_one_rerun_fail():
    text = "\n".join([STOP, "tail: rerun of level 1, step limit 3.99e-12 s", STOP, figure_lines(retries=1)])
    with pytest.raises(BenchError, match="2 transients stopped and 1"):
        tail.judge(text)


def test_deck_count_must_match_its_log():
    text = "\n".join([STOP, "tail: rerun of level 1, step limit 3.99e-12 s", figure_lines(retries=0)])
    with pytest.raises(BenchError, match="counts 0 reruns"):
        tail.judge(text)


def test_recovered_overflow_alone_passes():
    # ngspice cut the step itself and the transient ran to its end
    figures, reruns = tail.judge("Error: -749.971 out of range for cosh\n" + figure_lines())
    assert reruns == 0
    assert figures["ratio"] == pytest.approx(0.1863)


def test_other_error_fails():
    with pytest.raises(BenchError, match="unknown subckt"):
        tail.judge("Error: unknown subckt: x1 a b vco_core_open\n" + figure_lines())
    with pytest.raises(BenchError, match="No such file"):
        tail.judge("Error: No such file cells.spice\n" + figure_lines())


def test_missing_figure_fails():
    text = "\n".join(line for line in figure_lines().split("\n") if not line.startswith("ratio ="))
    with pytest.raises(BenchError, match="no ratio"):
        tail.judge(text)


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        tail.judge(figure_lines().replace("ratio = 0.1863", "ratio = nan%"))


def test_body_drops_title_and_end_and_spells_out_root():
    text = "* tail: title\n.include $ROOT/build/tail/vco_core_open.sp\nv1 a 0 1\n.end\n"
    kept = tail.body(text)
    assert kept.split("\n")[0] == f".include {tail.ROOT}/build/tail/vco_core_open.sp"
    assert ".end" not in kept
    assert "title" not in kept


def test_body_without_title_or_end_fails():
    with pytest.raises(BenchError, match="title"):
        tail.body("v1 a 0 1\n.end\n")
    with pytest.raises(BenchError, match=".end"):
        tail.body("* tail\nv1 a 0 1\n")


def test_main_writes_the_deck_and_prints_the_figures(tmp_path, monkeypatch, fake_ngspice, capsys):
    fake_ngspice(f"cat <<'END'\n{figure_lines()}\nEND\n")
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("* tt\n.option seed=4\n.temp 27\n.param vdd=1.71\n")
    (folder / "cells.spice").write_text(".subckt bias a b\n.ends bias\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_DIR": folder,
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(tail, "CORES", ())
    tail.main()
    deck = (folder / "run.sp").read_text()
    assert ".option seed=4" in deck and ".include cells.spice" in deck
    assert deck.index(".param vdd=1.71", deck.index(".param vdd=1.8")) > 0
    assert deck.rstrip().endswith(".end") and "$ROOT" not in deck
    assert "ratio = 0.1863" in capsys.readouterr().out


def test_main_fails_on_a_stopped_level_left_alone(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice(f"cat <<'END'\n{STOP}\n{figure_lines()}\nEND\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("\n")
    for name, value in {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                        "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(tail, "CORES", ())
    with pytest.raises(BenchError, match="stopped"):
        tail.main()


def test_supply_follows_the_decks_own_line():
    text = ".param vdd=1.8 ik=22m\nvsupply vdd 0 {vdd}"
    kept = tail.supplied(text, "* ss_hot\n.temp 125\n.param vdd=1.71").split("\n")
    assert kept == [".param vdd=1.8 ik=22m", ".param vdd=1.71", "vsupply vdd 0 {vdd}"]


def test_supply_missing_or_doubled_fails():
    with pytest.raises(BenchError, match="header holds 0"):
        tail.supplied(".param vdd=1.8", "* tt\n.temp 27")
    with pytest.raises(BenchError, match="holds 2"):
        tail.supplied(".param vdd=1.8\n.param vdd=1.9", ".param vdd=1.71")


def test_overflow_of_the_product_after_cosh_is_rerun_too():
    stop = STOP.replace("-749.971 out of range for cosh", "-4.62427e+307, -8 out of range for *")
    text = "\n".join([stop, "tail: rerun of level 1, step limit 3.99e-12 s", figure_lines(retries=1)])
    assert tail.judge(text)[1] == 1
