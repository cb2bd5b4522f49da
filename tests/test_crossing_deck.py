"""Tests of the hand-run deck rewrite for the crossings."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossing_deck  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "crossing_header.sp"


def lines_with(text, word):
    return [line for line in text.split("\n") if word in line]


def test_moves_every_corner_line():
    text = crossing_deck.rewrite(CASE.read_text(), "ss", "low", "low", 125, 1.89)
    assert lines_with(text, "parameters_fet_") == [
        ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"]
    assert lines_with(text, "parameters_res_")[0].endswith("parameters_res_low.spice")
    assert lines_with(text, "parameters_cap_")[0].endswith("parameters_cap_low.spice")
    assert lines_with(text, "rescap/") == [
        ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice",
        ".include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice"]
    assert lines_with(text, ".temp") == [".temp 125"]
    assert text.split("\n")[0] == "* run at ss, 1.89 V, 125 C, res low, cap low, by hand"


def test_every_signoff_supply_moves_and_the_deck_line_stays():
    text = crossing_deck.rewrite(CASE.read_text(), "ff", "high", "high", -40, 1.71)
    assert lines_with(text, ".param vdd") == [".param vdd=1.71", ".param vdd=1.8 ik=22m", ".param vdd=1.71"]
    assert lines_with(text, "corners/") == [
        ".include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice",
        ".include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice"]


def test_res_and_cap_move_apart():
    text = crossing_deck.rewrite(CASE.read_text(), "tt", "nom", "high", 27, 1.8)
    assert lines_with(text, "rescap/")[0].endswith("rescap/res_typical__cap_high.spice")
    assert lines_with(text, "parameters_res_")[0].endswith("parameters_res_nom.spice")
    text = crossing_deck.rewrite(CASE.read_text(), "tt", "high", "nom", 27, 1.8)
    assert lines_with(text, "rescap/")[0].endswith("rescap/res_high__cap_typical.spice")


@pytest.mark.parametrize("process, res, cap", [("nokit", "low", "low"), ("ss", "lo", "low"), ("ss", "low", "")])
def test_unknown_corner_fails(process, res, cap):
    with pytest.raises(crossing_deck.DeckError):
        crossing_deck.rewrite(CASE.read_text(), process, res, cap, 125, 1.89)


def test_missing_or_doubled_line_fails():
    text = CASE.read_text()
    with pytest.raises(crossing_deck.DeckError):
        crossing_deck.rewrite(text.replace(".temp -40.0\n", ""), "ss", "low", "low", 125, 1.89)
    with pytest.raises(crossing_deck.DeckError):
        crossing_deck.rewrite(text.replace("__lin.spice", ".spice"), "ss", "low", "low", 125, 1.89)
    with pytest.raises(crossing_deck.DeckError):
        crossing_deck.rewrite(text.replace(".param vdd=1.71", ".param supply=1.71"), "ss", "low", "low", 125, 1.89)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossing_deck.main([str(tmp_path / "run.sp"), str(tmp_path / "out"), "--process", "ss", "--res", "low",
                            "--cap", "low", "--temp", "125", "--vdd", "1.89"])


def test_writes_folder(tmp_path):
    deck = tmp_path / "from" / "run.sp"
    deck.parent.mkdir()
    deck.write_text(CASE.read_text())
    (deck.parent / "cells.spice").write_text("* cells\n")
    crossing_deck.main([str(deck), str(tmp_path / "to"), "--process", "ss", "--res", "low", "--cap", "low",
                        "--temp", "125", "--vdd", "1.89"])
    assert (tmp_path / "to" / "cells.spice").read_text() == "* cells\n"
    assert "num_threads=1" in (tmp_path / "to" / ".spiceinit").read_text()
    assert ".temp 125" in (tmp_path / "to" / "run.sp").read_text()
