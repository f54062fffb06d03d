"""Tests of the finger merge of an extracted netlist."""

import pytest

from measure import fingers

SCHEMATIC = """** sch_path: stage.sch
.subckt stage IN OUT VSS
XM2 OUT VB X VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=15 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1 X IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1R VB VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 OUT VSS sky130_fd_pr__res_high_po W=2 L=2.5 mult=1 m=1
.ends
"""

EXTRACTED = """* stage, extracted by Magic
.subckt stage IN OUT VSS
X0 x IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0 ps=0 w=2 l=0.15
X2 VSS IN x VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 x vb OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 OUT vb x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 x IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X6 vb vb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X7 OUT VSS VSS sky130_fd_pr__res_high_po w=2 l=2.5
X8 x vb OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X9 VSS IN x VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0 ps=0
+ w=2 l=0.15
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=40.18 ps=284.18 w=2 l=0.15
Cw0 IN x 1.98e-14
Cw1 OUT VSS 1.28e-15
Cw2 vb x 4.7e-16
.ends stage
"""


def merged():
    text, counts = fingers.merge(EXTRACTED, SCHEMATIC)
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    return text, counts, devices


def parameters(fields):
    return {key: float(value) for key, value in (field.split("=") for field in fields if "=" in field)}


def test_each_device_becomes_one_instance():
    text, counts, devices = merged()
    print("merged:", counts)
    assert counts == (7, 2, 2)
    assert sorted(devices) == ["X6", "X7", "XM1", "XM2"]


def test_the_merged_sizes_are_the_schematics():
    _, _, devices = merged()
    m1 = parameters(devices["XM1"])
    # nf 4 of 2 um: ad int(5/2) * 2 * 0.29, as int(6/2) * 2 * 0.29, pd 2 * 2 * 2.29, ps 2 * 3 * 2.29,
    # each shared by the four fingers
    assert (m1["w"], m1["l"], m1["nf"], m1["m"], m1["mult"]) == (2, 0.15, 1, 4, 4)
    assert m1["ad"] == pytest.approx(1.16 / 4) and m1["as"] == pytest.approx(1.74 / 4)
    assert m1["pd"] == pytest.approx(9.16 / 4) and m1["ps"] == pytest.approx(13.74 / 4)
    m2 = parameters(devices["XM2"])
    # nf 3 of 5 um: the drain takes two strips and the source two, ad = as = 2 * 5 * 0.29
    assert (m2["w"], m2["nf"], m2["m"]) == (5, 1, 3)
    assert m2["ad"] == pytest.approx(2.9 / 3) and m2["as"] == pytest.approx(2.9 / 3)


def test_the_schematic_sets_drain_and_source_on_the_extracted_nets():
    _, _, devices = merged()
    assert devices["XM1"][1:6] == ["x", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["XM2"][1:6] == ["OUT", "vb", "x", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]


def test_wiring_single_devices_and_order_are_kept():
    text, _, devices = merged()
    for line in ("Cw0 IN x 1.98e-14", "Cw1 OUT VSS 1.28e-15", "Cw2 vb x 4.7e-16",
                 "X6 vb vb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15",
                 "X7 OUT VSS VSS sky130_fd_pr__res_high_po w=2 l=2.5"):
        assert line in text.splitlines()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names == ["XM1", "XM2", "X6", "X7"]
    assert text.startswith("* stage, extracted by Magic\n.subckt stage IN OUT VSS\n")
    assert text.endswith(".ends stage\n")


def test_shorted_dummies_are_dropped():
    text, _, _ = merged()
    assert "VSS VSS VSS VSS" not in text


def test_a_missing_finger_fails():
    with pytest.raises(fingers.FingerError, match="3 fingers drawn and nf=4"):
        fingers.merge(EXTRACTED.replace("X5 x IN VSS VSS", "X5 x IN2 VSS VSS"), SCHEMATIC)


def test_a_narrow_finger_fails():
    with pytest.raises(fingers.FingerError, match="7 um drawn and W=8"):
        fingers.merge(EXTRACTED.replace("ps=2.33 w=2 l=0.15\nX6", "ps=2.33 w=1 l=0.15\nX6"), SCHEMATIC)


def test_fingers_with_no_device_fail():
    with pytest.raises(fingers.FingerError, match="no device of more than one finger"):
        fingers.merge(EXTRACTED, SCHEMATIC.replace("XM1 X IN VSS VSS", "XM1 X IN2 VSS VSS"))


def test_a_device_with_no_fingers_fails():
    without = "".join(line for line in EXTRACTED.splitlines(keepends=True) if not line.startswith(("X3 ", "X4 ", "X8 ")))
    with pytest.raises(fingers.FingerError, match="no parallel fingers found for XM2"):
        fingers.merge(without, SCHEMATIC)


def test_a_garbled_width_fails():
    with pytest.raises(fingers.FingerError, match="not a number"):
        fingers.merge(EXTRACTED.replace("w=5 l=0.5\nX4", "w=5u5 l=0.5\nX4"), SCHEMATIC)


def test_a_garbled_expression_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(EXTRACTED, SCHEMATIC.replace("ad='int((nf+1)/2) * W/nf * 0.29' as", "ad='int((nf+1)/2) * W/nf * ' as", 1))
    with pytest.raises(fingers.FingerError, match="names AREA"):
        fingers.merge(EXTRACTED, SCHEMATIC.replace("as='int((nf+2)/2) * W/nf * 0.29'", "as='AREA'", 1))


def test_a_multiplied_device_fails():
    with pytest.raises(fingers.FingerError, match="multiplied"):
        fingers.merge(EXTRACTED, SCHEMATIC.replace("sa=0 sb=0 sd=0 mult=1 m=1", "sa=0 sb=0 sd=0 mult=2 m=2", 1))


def test_expressions_follow_spice_integer_division():
    assert fingers.evaluate("int((nf+1)/2) * W/nf * 0.29", {"W": 1000, "nf": 200}) == pytest.approx(145.0)
    assert fingers.evaluate("2*int((nf+2)/2) * (W/nf + 0.29)", {"W": 220, "nf": 110}) == pytest.approx(256.48)
    assert fingers.evaluate("-W + 1", {"w": 2}) == -1
    with pytest.raises(fingers.FingerError):
        fingers.evaluate("__import__('os')", {"W": 1})


PARALLEL_SCHEMATIC = """.subckt mirror IN OUT VSS
XMA OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""

PARALLEL_EXTRACTED = """.subckt mirror IN OUT VSS
X0 out IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=5.0 as=2.0 ps=9.0 w=6 l=1
X1 VSS IN out VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.0 pd=9.0 as=1.0 ps=5.0 w=6 l=1
X2 out IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=5.0 as=0.5 ps=3.0 w=6 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=5.0 as=1.0 ps=5.0 w=6 l=1
.ends
"""


def test_parallel_devices_share_their_fingers():
    text, counts = fingers.merge(PARALLEL_EXTRACTED, PARALLEL_SCHEMATIC, "extracted")
    assert counts == (3, 2, 1)
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert sorted(devices) == ["XMA", "XMB"]
    assert parameters(devices["XMA"])["mult"] == 2 and parameters(devices["XMB"])["mult"] == 1


def test_extracted_junctions_follow_the_schematic_drain():
    text, _ = fingers.merge(PARALLEL_EXTRACTED, PARALLEL_SCHEMATIC, "extracted")
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    # X1 is drawn with drain and source swapped, so its as counts on the drain side
    a = parameters(devices["XMA"])
    assert a["ad"] == pytest.approx(1.0) and a["pd"] == pytest.approx(5.0)
    assert a["as"] == pytest.approx(1.5) and a["ps"] == pytest.approx(7.0)
    # Three fingers' junctions are shared out, so their total is kept
    b = parameters(devices["XMB"])
    assert 2 * a["as"] + b["as"] == pytest.approx(4.5)


def test_unknown_junction_choice_fails():
    with pytest.raises(fingers.FingerError, match="junctions must be"):
        fingers.merge(PARALLEL_EXTRACTED, PARALLEL_SCHEMATIC, "average")


def test_parallel_fingers_short_of_the_schematic_fail():
    without = PARALLEL_EXTRACTED.replace("X2 out IN VSS VSS", "X2 out IN2 VSS VSS")
    with pytest.raises(fingers.FingerError, match="XMA and XMB has 2 fingers drawn and nf=3"):
        fingers.merge(without, PARALLEL_SCHEMATIC)
