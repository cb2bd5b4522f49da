import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench  # noqa: E402


@pytest.fixture
def corner_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "netlist.sp"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_corner_reads_the_environment(corner_environment, tmp_path):
    corner = bench.Corner()
    assert corner.name == "tt" and corner.vdd == 1.8 and corner.folder == tmp_path
    assert corner.cpu_minutes == {} and corner.varactor_retries == 0


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"])
def test_corner_needs_every_variable(corner_environment, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(bench.BenchError, match=name):
        bench.Corner()


def test_corner_needs_the_header_file(corner_environment):
    Path(corner_environment["SIGNOFF_HEADER"]).unlink()
    with pytest.raises(bench.BenchError, match="header.sp is missing"):
        bench.Corner()


def test_spice_time():
    assert bench.spice_time(2.5e-12) == "0.0025n"
    assert bench.spice_time(20e-9) == "20n"


def test_read_figures_known_answer():
    text = "Note: no compatibility mode\npump_up = 1.25e-04\npump_down=-1.5e-04\nother = x\n"
    assert bench.read_figures(text, ["pump_up", "pump_down"]) == {"pump_up": 1.25e-4, "pump_down": -1.5e-4}


def test_read_figures_missing_name_fails():
    with pytest.raises(bench.BenchError, match="pump_down"):
        bench.read_figures("pump_up = 1.25e-04\n", ["pump_up", "pump_down"])


def test_read_figures_garbled_number_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_figures("pump_up = 1.2.5e-04\n", ["pump_up"])


def test_ngspice_writes_the_deck_and_times_the_run(corner_environment, tmp_path, fake_ngspice):
    fake_ngspice('echo "leak = 2e-12"; exit 0\n')
    corner = bench.Corner()
    text = bench.ngspice(corner, "pump", "vdd vdd 0 1.8", includes=["/top.sp"], spiceinit="set num_threads=1\n")
    deck = (tmp_path / "pump.sp").read_text()
    assert deck == (f"* pump at tt\n.include {tmp_path / 'header.sp'}\n.include {tmp_path / 'netlist.sp'}\n"
                    ".include /top.sp\n.options klu\nvdd vdd 0 1.8\n.end\n")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert "leak = 2e-12" in text and (tmp_path / "pump.log").read_text() == text
    assert corner.cpu_minutes["pump"] >= 0 and corner.varactor_retries == 0


def test_ngspice_counts_varactor_retries(corner_environment, tmp_path, fake_ngspice):
    fake_ngspice('grep -q "0 6.25p" "$2" && echo "Error: -866.9 out of range for cosh"; exit 0\n')
    corner = bench.Corner()
    bench.ngspice(corner, "osc", ".tran 5p 40n 0 6.25p")
    assert corner.varactor_retries == 1
    assert not (tmp_path / ".spiceinit").exists()


def test_ngspice_failure_names_the_log(corner_environment, tmp_path, fake_ngspice):
    fake_ngspice('echo "Error: unknown model"; exit 0\n')
    corner = bench.Corner()
    with pytest.raises(bench.BenchError, match="unknown model; see .*osc.log"):
        bench.ngspice(corner, "osc", ".op")
    assert "osc" in corner.cpu_minutes


def test_ngspice_without_retries_fails_on_an_overflow(corner_environment, fake_ngspice):
    fake_ngspice('echo "Error: -866.9 out of range for cosh"; exit 0\n')
    corner = bench.Corner()
    with pytest.raises(bench.BenchError, match="cosh"):
        bench.ngspice(corner, "osc", ".tran 5p 40n 0 6.25p", retries=0)
    assert corner.varactor_retries == 0


def test_rc_copy_moves_vctrl_and_keeps_its_own_nets_apart():
    lines = bench.rc_copy("rc_in").split("\n")
    assert len(lines) == 2
    resistor, capacitor = (line.split() for line in lines)
    assert resistor[0] == "xrwell_copy" and resistor[1:4] == ["rc_in", "vwell_copy", "0"]
    assert capacitor[1:3] == ["vwell_copy", "0"]
    assert "vctrl" not in " ".join(lines) and "vss" not in " ".join(lines)


def test_ngspice_keeps_each_runs_step_level(corner_environment, fake_ngspice):
    fake_ngspice('grep -q "0 5p" "$2" && echo "Error: -866.9 out of range for cosh"; exit 0\n')
    corner = bench.Corner()
    bench.ngspice(corner, "plain", ".tran 5p 40n 0 6.25p")
    bench.ngspice(corner, "started_finer", ".tran 5p 40n 0 6.25p", finer=1)
    assert corner.step_levels == {"plain": 0, "started_finer": 2}
    assert corner.varactor_retries == 1
