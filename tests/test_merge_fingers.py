# ----------------------------------------------------------------------
# test_merge_fingers.py   Joining fingers of an extracted netlist
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

SCHEMATIC = """\
.subckt core TP TN VSS
XSI TP TN VSS stage
XPIQ TP TN VSS shifter
.ends core
"""

EXTRACTED = """\
.subckt core TP TN VSS
X0 TP TN xsi_tail VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 xsi_tail TN TP VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.825 ps=5.33 w=5 l=0.15
X2 TP TN xsi_tail VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.5
X3 xpiq_s1 xpiq_s2 sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
Cw0 TP xsi_tail 2.1e-15
Cw1 VSS net_72_695_20_45_m4 2.4e-15
.ends core
"""


def joined(text=EXTRACTED):
    rename = merge_fingers.renamer(merge_fingers.instances(SCHEMATIC, "core"))
    return merge_fingers.merge(text, rename)


def test_parallel_fingers_join_with_drain_and_source_swapped():
    text, fingers, devices = joined()
    assert (fingers, devices) == (3, 2)
    line = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert "w=10 l=0.15 nf=2" in line
    # X1 runs source to drain the other way, so its areas land on the other side
    assert "ad=1.65" in line and "as=1.325" in line


def test_other_length_stays_apart():
    text, _, _ = joined()
    assert any(line.startswith("X2 ") and "l=0.5 nf=1" in line for line in text.splitlines())


def test_lvt_fingers_join_apart_from_the_other_model():
    lvt = ("X4 TP xpiq_gp xpiq_sd0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.65 pd=4.79 as=0.65 ps=4.79 w=4.5 l=1\n"
           "X5 xpiq_sd0 xpiq_gp TP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.65 pd=4.79 as=1.3 ps=9.58 w=4.5 l=1\n"
           "X6 TP xpiq_gp xpiq_sd0 VSS sky130_fd_pr__nfet_01v8 ad=0.65 pd=4.79 as=0.65 ps=4.79 w=4.5 l=1\n")
    text, fingers, devices = joined(EXTRACTED.replace("X3 ", lvt + "X3 "))
    assert (fingers, devices) == (6, 4)
    line = next(line for line in text.splitlines() if line.startswith("X4 "))
    assert "TP xpiq.gp xpiq.sd0 VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=1 nf=2" in line
    assert any(line.startswith("X6 ") and "nfet_01v8 w=4.5 l=1 nf=1" in line for line in text.splitlines())


def test_bias_resistor_keeps_its_body():
    text, _, _ = joined(EXTRACTED.replace("X3 ", "X7 VBG xpiq_gp VSS sky130_fd_pr__res_high_po_0p35 l=30\nX3 "))
    assert "X7 VBG xpiq.gp VSS sky130_fd_pr__res_high_po_0p35 l=30" in text


def test_inner_nets_get_their_hierarchical_names():
    text, _, _ = joined()
    assert "X3 xpiq.s1 xpiq.s2 sky130_fd_pr__cap_mim_m3_1" in text
    assert "Cw0 TP xsi.tail 2.1e-15" in text
    assert "net_72_695_20_45_m4" in text


def test_suffixes_are_read():
    assert merge_fingers.value("3.2798k", "here") == pytest.approx(3279.8)
    assert merge_fingers.value("2meg", "here") == pytest.approx(2e6)


def test_unknown_parameter_is_refused():
    with pytest.raises(merge_fingers.NetlistError, match="cannot be joined"):
        joined(EXTRACTED.replace("w=5 l=0.15\nX1", "w=5 l=0.15 mult=2\nX1", 1))


def test_garbled_value_is_refused():
    with pytest.raises(merge_fingers.NetlistError, match="is not a number"):
        joined(EXTRACTED.replace("ad=0.5", "ad=half"))
