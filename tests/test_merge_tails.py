"""Tests of the tail bench's open cores, cut from vco_core by net names."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import merge_tails  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tail"
PORTS = "tank_p tank_n vctrl band0 vco_en ibias_vco vdd vss"


def names(text):
    return [line.split()[0] for line in text.split("\n") if line and line[0] not in "*."]


def lines_of(text, name):
    return [line for line in text.split("\n") if line.split()[:1] == [name]]


def test_schematic_case_drops_exactly_the_tagged_control():
    text = (CASES / "schematic.sp").read_text()
    cores = merge_tails.cores(text)
    opened = cores["vco_core_open"]
    assert opened.split("\n")[1] == f".subckt vco_core_open {PORTS}"
    assert opened.rstrip().endswith(".ends vco_core_open")
    tagged = {line.split()[0] for line in text.split("\n") if "tag:aac" in line}
    assert len(tagged) == 20
    assert not tagged & set(names(opened))
    assert names(opened) == ["xm_p", "xm_n", "xtail_p", "xtail_n", "xc1", "xmirror_pd", "xmirror_n", "xmirror_pt",
                             "xdiode", "xpass", "cw_src_p", "cw_src_n"]
    assert lines_of(opened, "xtail_n") == ["xtail_n src_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=16"]


def test_schematic_case_merged_joins_the_sources_without_c1():
    merged = merge_tails.cores((CASES / "schematic.sp").read_text())["vco_core_merged"]
    assert merged.split("\n")[1] == f".subckt vco_core_merged {PORTS}"
    assert "xc1" not in names(merged)
    assert not any("src_n" in line.split()[1:] for line in merged.split("\n"))
    assert lines_of(merged, "xtail_n")[0].startswith("xtail_n src_p tail_gate vss vss ")
    assert lines_of(merged, "xm_n")[0].startswith("xm_n tank_n tank_p src_p vss ")
    assert lines_of(merged, "cw_src_n") == ["cw_src_n src_p vss 10f"]


def test_extracted_case_keeps_every_finger_and_its_parasitics():
    cores = merge_tails.cores((CASES / "extracted.sp").read_text())
    opened = cores["vco_core_open"]
    assert names(opened) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X9", "X10", "X11",
                             "C0", "C1", "C2", "C3", "C7"]
    assert lines_of(opened, "X3")[0].endswith("w=16 l=0.5 m=14 mult=14")
    merged = cores["vco_core_merged"]
    assert names(merged) == ["X0", "X1", "X2", "X3", "X4", "X5", "X7", "X8", "X9", "X10", "X11", "C0", "C1", "C3",
                             "C7"]
    assert lines_of(merged, "X4")[0].startswith("X4 vss tail_gate src_p vss ")
    assert lines_of(merged, "C3") == ["C3 src_p tank_p 2.1e-15"]


def test_extracted_case_takes_the_control_resistors_pieces_along():
    text = (CASES / "extracted.sp").read_text()
    ports, lines = merge_tails.subcircuit(text)
    elements = [merge_tails.Element(line) for line in lines]
    control, nets = merge_tails.amplitude_control(elements, ports)
    assert {"net_1_2_3", "net_n4_5_6", "net_7_8_9", "net_7_8_10"} <= nets
    assert not {"pbias", "ntail", "tank_p", "vdd", "vss"} & nets
    assert [element.name for element in control] == [f"X{number}" for number in range(12, 36)] + ["C4", "C5", "C6"]


def test_project_schematic_drops_its_tagged_lines():
    text = (ROOT / "spice" / "vco_core.sp").read_text()
    ports, lines = merge_tails.subcircuit(text)
    elements = [merge_tails.Element(line) for line in lines if not line.startswith(".")]
    control, _ = merge_tails.amplitude_control(elements, ports)
    tagged = {line.split()[0] for line in text.split("\n") if line.rstrip().endswith("$ tag:aac")}
    assert {element.name for element in control} == tagged
    found = merge_tails.tails(elements)
    assert [element.name for element in found["src_p"] + found["src_n"]] == ["xtail_p", "xtail_n"]
    assert [element.name for element in merge_tails.source_capacitors(elements)] == ["xc1"]


def test_missing_c1_fails():
    text = (CASES / "extracted.sp").read_text().replace("X6 src_p src_n sky130_fd_pr__cap_mim_m3_1", "X6 src_p vss "
                                                         "sky130_fd_pr__cap_mim_m3_1")
    with pytest.raises(merge_tails.CoreError, match="C1"):
        merge_tails.cores(text)


def test_missing_tail_device_fails():
    text = (CASES / "schematic.sp").read_text().replace("xtail_n src_n tail_gate", "xtail_n src_n ntail")
    with pytest.raises(merge_tails.CoreError, match="no tail device on src_n"):
        merge_tails.cores(text)


def test_tail_of_the_wrong_polarity_fails():
    text = (CASES / "extracted.sp").read_text()
    for name in ("X2", "X3"):
        line = lines_of(text, name)[0]
        text = text.replace(line, line.replace("nfet", "pfet"))
    with pytest.raises(merge_tails.CoreError, match="no tail device on src_p"):
        merge_tails.cores(text)


def test_missing_control_net_fails():
    text = (CASES / "extracted.sp").read_text().replace(" int ", " integ ").replace(" int\n", " integ\n")
    with pytest.raises(merge_tails.CoreError, match="nets int are not"):
        merge_tails.cores(text)


def test_control_that_reaches_the_tails_fails():
    text = (CASES / "extracted.sp").read_text().replace(".ends", "X99 steal src_p vss sky130_fd_pr__res_high_po_0p35 "
                                                        "l=1\n.ends")
    with pytest.raises(merge_tails.CoreError, match="reaches src_n, src_p, tail_gate"):
        merge_tails.cores(text)


def test_netlist_without_or_with_two_cores_fails():
    text = (CASES / "schematic.sp").read_text()
    with pytest.raises(merge_tails.CoreError, match="found 0"):
        merge_tails.cores(text.replace("vco_core", "vco_core_x"))
    with pytest.raises(merge_tails.CoreError, match="found 2"):
        merge_tails.cores(text + text)
    with pytest.raises(merge_tails.CoreError, match="no .ends"):
        merge_tails.cores(text.replace(".ends vco_core", ""))


def test_unknown_element_fails():
    text = (CASES / "schematic.sp").read_text().replace(".ends", "vbad src_p 0 1\n.ends")
    with pytest.raises(merge_tails.CoreError, match="unexpected element vbad"):
        merge_tails.cores(text)
