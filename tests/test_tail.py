"""Tests of the tail bench's decks and script."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tail  # noqa: E402
from bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "tail"

REGULATED_LOG = "band = 25\nband_ghz = 3.1973\ntail_ma = 5.4696\namp_v = 0.60614\nibias_vco_ua = 50.492\n"
OPEN_VALUES = {name: 1.0 for name in tail.OPEN_FIGURES} | {"ratio": 0.2030, "nominal_runs": 2}
OPEN_LOG = "".join(f"{name} = {value:g}\n" for name, value in OPEN_VALUES.items())

# The fake prints the regulated figures for reg.sp and the open ones for open.sp.
FAKE = f"""case "$2" in
  *reg.sp) cat <<'END'
{REGULATED_LOG}END
  ;;
  *open.sp) cat <<'END'
{OPEN_LOG}END
  ;;
esac
"""

STOP = """Error: -749.971 out of range for cosh
    in line b.xmerged.xvar_p.bcg
doAnalyses: TRAN:  Timestep too small; time = 3.76379e-09, timestep = 5e-24: trouble with node "vctrl_merged"
tran simulation(s) aborted
tail: level 1 stopped early"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("* tt\n.option seed=4\n.temp 27\n.param vdd=1.71\n")
    (folder / "cells.spice").write_text((CASES / "extracted.sp").read_text())
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_DIR": folder,
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, str(value))
    return folder


def test_body_drops_title_and_end():
    kept = tail.body("* tail: title\nv1 a 0 1\n.end\n", "tail_reg.sp")
    assert kept == "v1 a 0 1"


def test_body_without_title_or_end_fails():
    with pytest.raises(BenchError, match="title"):
        tail.body("v1 a 0 1\n.end\n", "tail_reg.sp")
    with pytest.raises(BenchError, match=".end"):
        tail.body("* tail\nv1 a 0 1\n", "tail_reg.sp")


def test_supply_follows_the_decks_own_line():
    text = ".param vdd=1.8 ik=22m\nvsupply vdd 0 {vdd}"
    kept = tail.supplied(text, "* ss_hot\n.temp 125\n.param vdd=1.71", "tail_reg.sp").split("\n")
    assert kept == [".param vdd=1.8 ik=22m", ".param vdd=1.71", "vsupply vdd 0 {vdd}"]


def test_supply_missing_or_doubled_fails():
    with pytest.raises(BenchError, match="header holds 0"):
        tail.supplied(".param vdd=1.8", "* tt\n.temp 27", "tail_reg.sp")
    with pytest.raises(BenchError, match="holds 2"):
        tail.supplied(".param vdd=1.8\n.param vdd=1.9", ".param vdd=1.71", "tail_reg.sp")


def test_preset_writes_the_band_bits_lowest_first():
    text = tail.preset(tail.OPEN.read_text(), 25, 5.4696e-3)
    assert ".param b0=1 b1=0 b2=0 b3=1 b4=1 b5=0 itail=0.0054696\n" in text
    text = tail.preset(tail.OPEN.read_text(), 38, 1e-3)
    assert ".param b0=0 b1=1 b2=1 b3=0 b4=0 b5=1 itail=0.001\n" in text


def test_preset_refuses_a_bad_band_current_or_deck():
    with pytest.raises(BenchError, match="band 64"):
        tail.preset(tail.OPEN.read_text(), 64, 1e-3)
    with pytest.raises(BenchError, match="band 2.5"):
        tail.preset(tail.OPEN.read_text(), 2.5, 1e-3)
    with pytest.raises(BenchError, match="tail current"):
        tail.preset(tail.OPEN.read_text(), 25, -1e-3)
    with pytest.raises(BenchError, match="holds 0"):
        tail.preset("* open\n.param vdd=1.8\n.end\n", 25, 1e-3)


def test_decks_step_at_their_limits():
    # every transient is scaled together by the varactor retry
    assert tail.REGULATED.read_text().count("tran 5p 15n 0 5p") == 1
    assert tail.REGULATED.read_text().count("tran 5p 40n 0 5p") == 1
    assert tail.OPEN.read_text().count("tran 4p 25n 0 4p") == 1


def test_main_runs_both_decks_and_prints_the_figures(corner, fake_ngspice, capsys):
    fake_ngspice(FAKE)
    tail.main()
    regulated = (corner / "reg.sp").read_text()
    opened = (corner / "open.sp").read_text()
    for deck in (regulated, opened):
        assert ".option seed=4" in deck and ".include cells.spice" in deck
        assert deck.index(".param vdd=1.71", deck.index(".param vdd=1.8")) > 0
        assert deck.rstrip().endswith(".end")
    assert "vco_core_open" not in regulated
    assert ".subckt vco_core_open" in opened and ".subckt vco_core_merged" in opened
    assert ".param b0=1 b1=0 b2=0 b3=1 b4=1 b5=0 itail=0.0054696" in opened
    out = capsys.readouterr().out
    assert "ratio = 0.203\n" in out and "band = 25\n" in out and "varactor_retries = 0\n" in out


def test_overflow_in_the_open_deck_is_run_again_finer(corner, fake_ngspice, capsys):
    fake_ngspice(f"""case "$2" in
  *open.sp) if grep -q "tran 4p 25n 0 4p" "$2"; then printf '%s\\n' '{STOP}'; exit 1; fi ;;
esac
""" + FAKE)
    tail.main()
    assert "tran 3.2p 25n 0 3.2p" in (corner / "open.sp").read_text()
    assert "tran 5p 40n 0 5p" in (corner / "reg.sp").read_text()
    assert "varactor_retries = 1\n" in capsys.readouterr().out


def test_overflow_that_stays_fails(corner, fake_ngspice):
    fake_ngspice(f"printf '%s\\n' '{STOP}'; exit 1\n")
    with pytest.raises(BenchError, match="cosh"):
        tail.main()


def test_recovered_overflow_passes(corner, fake_ngspice, capsys):
    fake_ngspice("echo 'Error: -749.971 out of range for cosh'\n" + FAKE)
    tail.main()
    assert "varactor_retries = 0\n" in capsys.readouterr().out


def test_other_error_fails(corner, fake_ngspice):
    fake_ngspice("echo 'Error: unknown subckt: x1 a b vco_core_open'\n" + FAKE)
    with pytest.raises(BenchError, match="unknown subckt"):
        tail.main()


def test_recovered_singular_matrix_passes(corner, fake_ngspice, capsys):
    fake_ngspice("echo 'Warning: singular matrix:  check node xsplit.src_p'\n" + FAKE)
    tail.main()
    assert "ratio = 0.203\n" in capsys.readouterr().out


def test_missing_figure_fails(corner, fake_ngspice):
    fake_ngspice(FAKE.replace("ratio = 0.203\n", ""))
    with pytest.raises(BenchError, match="no ratio"):
        tail.main()


def test_garbled_figure_fails(corner, fake_ngspice):
    fake_ngspice(FAKE.replace("tail_ma = 5.4696", "tail_ma = nan%"))
    with pytest.raises(BenchError, match="not a number"):
        tail.main()


def test_netlist_without_a_tail_device_fails(corner, fake_ngspice):
    fake_ngspice(FAKE)
    cells = corner / "cells.spice"
    cells.write_text(cells.read_text().replace("X4 vss tail_gate src_n", "X4 vss ntail src_n")
                     .replace("X5 src_n tail_gate", "X5 src_n ntail"))
    with pytest.raises(BenchError, match="no tail device on src_n"):
        tail.main()
    assert not (corner / "reg.sp").exists()


def test_transient_stopped_at_its_end_is_run_again_finer(corner, fake_ngspice, capsys):
    stop = 'doAnalyses: TRAN:  Timestep too small; time = 1.5e-08, timestep = 5e-24: trouble with node "xreg.x1.p2"'
    fake_ngspice(f"""case "$2" in
  *reg.sp) if grep -q "tran 5p 15n 0 5p" "$2"; then printf '%s\\n' '{stop}' 'tran simulation(s) aborted'; fi ;;
esac
""" + FAKE)
    tail.main()
    assert "tran 4p 15n 0 4p" in (corner / "reg.sp").read_text()
    assert "varactor_retries = 1\n" in capsys.readouterr().out
