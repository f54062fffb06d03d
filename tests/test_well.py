"""Tests of the isolated p-well's junction capacitance."""

import klayout.db as db
import pytest

from measure import well

NETLIST = """* pa_core, extracted by Magic
.subckt pa_core IN OUT VG1 VG2 VDD_PA VSS
X0 x VG2 OUT body sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
Cw1 OUT VDD_PA 3.9e-15
Cw15 VDD_PA body 1.3e-13
Cw27 body x 2.0e-14
.ends pa_core
"""


def test_zero_bias_gives_the_junction_figures():
    farads = well.junction_capacitance(1000, 100, 0.0)
    assert farads == pytest.approx(1000 * 3.824e-16 + 100 * 3.743e-16, rel=1e-9)


def test_reverse_bias_at_the_working_point():
    # 1000 um2 at 1.65 V reverse: (1 + 1.65 / 0.58758) ** -0.33982 = 0.6349
    assert well.junction_capacitance(1000, 0, 1.65) == pytest.approx(242.8e-15, rel=5e-3)
    # 100 um of edge at 1.65 V reverse: (1 + 1.65 / 0.5348) ** -0.23357 = 0.7197
    assert well.junction_capacitance(1000, 100, 1.65) - well.junction_capacitance(1000, 0, 1.65) == pytest.approx(26.94e-15, rel=5e-3)


def test_more_reverse_bias_gives_less_capacitance():
    assert well.junction_capacitance(500, 90, 2.0) < well.junction_capacitance(500, 90, 1.0)


def test_an_empty_well_fails():
    with pytest.raises(well.WellError):
        well.junction_capacitance(0, 10, 1.0)


def test_the_well_part_of_magics_capacitor_is_replaced():
    text = well.with_junction(NETLIST, "body", "VDD_PA", 1000, 100, 1.65)
    line = next(line for line in text.splitlines() if line.startswith("Cw15"))
    expected = 1.3e-13 - 1000 * 120e-18 + well.junction_capacitance(1000, 100, 1.65)
    assert float(line.split()[3]) == pytest.approx(expected, rel=1e-5)
    assert "Cw27 body x 2.0e-14" in text and "Cw1 OUT VDD_PA 3.9e-15" in text


def test_node_order_and_case_do_not_matter():
    swapped = NETLIST.replace("Cw15 VDD_PA body", "Cw15 BODY vdd_pa")
    line = next(line for line in well.with_junction(swapped, "body", "VDD_PA", 1000, 100).splitlines() if line.startswith("Cw15"))
    assert float(line.split()[3]) > 2.5e-13


def test_a_missing_or_doubled_capacitor_fails():
    with pytest.raises(well.WellError):
        well.with_junction(NETLIST.replace("Cw15 VDD_PA body 1.3e-13\n", ""), "body", "VDD_PA", 1000, 100)
    with pytest.raises(well.WellError):
        well.with_junction(NETLIST + "Cw99 body VDD_PA 1e-15\n", "body", "VDD_PA", 1000, 100)


def test_a_garbled_value_fails():
    with pytest.raises(well.WellError):
        well.with_junction(NETLIST.replace("1.3e-13", "1.3e-1x"), "body", "VDD_PA", 1000, 100)


def test_a_netlist_not_from_magic_fails():
    with pytest.raises(well.WellError):
        well.with_junction(NETLIST.replace("extracted by Magic", "extracted by the project"), "body", "VDD_PA", 1000, 100)


def test_a_capacitor_smaller_than_the_well_fails():
    with pytest.raises(well.WellError):
        well.with_junction(NETLIST, "body", "VDD_PA", 2000, 100)


def test_the_well_is_measured_inside_its_nwell_ring(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    deep = layout.layer(64, 18)
    ring = layout.layer(64, 20)
    top.shapes(deep).insert(db.Box(0, 0, 10000, 6000))
    outer = db.Region(db.Box(-500, -500, 10500, 6500))
    inner = db.Region(db.Box(1000, 1000, 9000, 5000))
    top.shapes(ring).insert(outer - inner)
    path = tmp_path / "well.gds"
    layout.write(str(path))
    area, edge = well.isolated_well(str(path))
    assert area == pytest.approx(8 * 4)
    assert edge == pytest.approx(2 * (8 + 4))
