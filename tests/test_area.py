"""Area count tests."""

import pytest

from riolock import area
from riolock.area import AreaError, active_area

# Footprint of the kit's INVx2_ASAP7_75t_L in its LEF (um), and its two devices of six fins
INVERTER = (0.216, 0.27)

LEF = """VERSION 5.8 ;
MACRO INVx2_ASAP7_75t_L
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;
END INVx2_ASAP7_75t_L
END LIBRARY
"""

# A leaf cell with one of each device, placed twice, beside two kit inverters
LEAF = """* unit cell
.subckt unit a b vdd vss
Nn a b vss vss nmos_lvt l=20n nfin=6
Rload a b { 1k * r_scale }
Cbig a vss { 3p * c_scale }
Cfloat a b { 10f * c_scale }
Cw_a a vss {c_wire}
.ends
"""
TOP = """* top
.subckt riolock in out vdd vss
xone in mid vdd vss unit
xtwo mid out vdd vss unit
xbuf1 vss vdd in in_b INVx2_ASAP7_75t_L
xbuf2 vss vdd in_b in_c INVx2_ASAP7_75t_L
.ends riolock
"""

# Per unit: 0.02916 um2 of transistor, (1000 / 500 + 2) squares of 0.1 by 0.2 um, 3 pF of MOS at
# 15 fF/um2 and 10 fF of MOM at 2 fF/um2
UNIT = 0.02916 + 0.08 + 200.0 + 5.0


def count(tmp_path, leaf=LEAF, top=TOP, lef=LEF):
    path = tmp_path / "cells.lef"
    path.write_text(lef)
    return active_area(leaf, top, path, say=print)


# Known answers

def test_transistor_rule_gives_the_kit_inverter():
    print("two six-fin devices against the INVx2 footprint")
    assert 2 * area.transistor_area(6) == pytest.approx(INVERTER[0] * INVERTER[1], rel=1e-9)
    assert area.transistor_area(1) == pytest.approx(3 * 0.027 * 3 * 0.054, rel=1e-9)
    assert area.transistor_area(12) == pytest.approx(5 * 0.027 * 6 * 0.054, rel=1e-9)


def test_known_netlist(tmp_path):
    print("two unit cells and two kit inverters")
    result = count(tmp_path)
    unit = result["cells"]["unit"]
    assert unit["instances"] == 2
    assert unit["transistors"] == 2 and unit["fins"] == 12
    assert unit["mos_f"] == pytest.approx(6e-12)
    assert unit["mom_f"] == pytest.approx(20e-15)
    assert unit["resistors_ohm"] == pytest.approx(2e3)
    assert unit["total_um2"] == pytest.approx(2 * UNIT, rel=1e-9)
    kit = result["cells"]["INVx2_ASAP7_75t_L"]
    assert kit["instances"] == 2
    assert kit["total_um2"] == pytest.approx(2 * INVERTER[0] * INVERTER[1], rel=1e-9)
    assert result["active_area_um2"] == pytest.approx(2 * UNIT + 2 * 0.05832, rel=1e-9)


def test_capacitor_kinds():
    print("a large capacitor to vss is MOS, a floating or small one MOM")
    assert area.capacitor_area(2e-12, True) == (pytest.approx(2e-12 / 15e-15), "mos")
    assert area.capacitor_area(2e-12, False) == (pytest.approx(1000.0), "mom")
    assert area.capacitor_area(0.5e-12, True) == (pytest.approx(250.0), "mom")


def test_values():
    print("reading passive values with scale suffixes")
    assert area.nominal("{ 2meg * r_scale }", "r_scale") == pytest.approx(2e6)
    assert area.nominal("{ c_scale * 130p }", "c_scale") == pytest.approx(130e-12)
    assert area.nominal("320f", "c_scale") == pytest.approx(320e-15)
    assert area.nominal("{ 10 * r_scale }", "r_scale") == pytest.approx(10.0)


# Garbled netlists

BROKEN = {
    "unknown device": LEAF.replace("Cfloat a b", "Vbad a b 0\nCfloat a b"),
    "bad value": LEAF.replace("{ 1k * r_scale }", "{ 1k * bogus }"),
    "scaled twice": LEAF.replace("{ 1k * r_scale }", "{ 1k * r_scale * 2 }"),
    "second gate length": LEAF.replace("l=20n", "l=30n"),
    "no fin count": LEAF.replace(" nfin=6", ""),
    "fractional fins": LEAF.replace("nfin=6", "nfin=6.5"),
    "unknown parameter": LEAF.replace("nfin=6", "nfin=6 m=2"),
    "no end": LEAF.replace(".ends", ""),
    "no model": LEAF.replace("nmos_lvt", "resistor"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_garbled_leaf_fails(tmp_path, case):
    print(f"counting a leaf cell with {case}")
    with pytest.raises(AreaError):
        count(tmp_path, leaf=BROKEN[case])


@pytest.mark.parametrize("case, top", [
    ("no top", TOP.replace("riolock", "other")),
    ("multiplier on an instance", TOP.replace("xtwo mid out vdd vss unit", "xtwo mid out vdd vss unit m=2")),
    ("unknown cell", TOP.replace("INVx2_ASAP7_75t_L\nxbuf2", "NAND9_ASAP7_75t_L\nxbuf2")),
])
def test_garbled_top_fails(tmp_path, case, top):
    print(f"counting a top level with {case}")
    with pytest.raises(AreaError):
        count(tmp_path, top=top)


def test_missing_or_empty_lef_fails(tmp_path):
    print("counting with no LEF file, then with a LEF that holds no macro")
    with pytest.raises(AreaError):
        active_area(LEAF, TOP, tmp_path / "absent.lef", say=print)
    with pytest.raises(AreaError):
        count(tmp_path, lef="VERSION 5.8 ;\nEND LIBRARY\n")


def test_kit_lef_holds_the_inverter():
    print("finding the kit's LEF for INVx2_ASAP7_75t_L")
    sizes = area.lef_sizes(area.kit_lef("INVx2_ASAP7_75t_L"))
    assert sizes["INVx2_ASAP7_75t_L"] == pytest.approx(INVERTER)
    with pytest.raises(AreaError):
        area.kit_lef("unit")


def test_array_units_count_one_by_one():
    cells = area.subcircuits("\n".join([".subckt unit g out vdd vss"]
                                        + [f"NUSA[{unit}] out g vdd vdd pmos_lvt l=20n nfin=1" for unit in range(1, 5)]
                                        + [".ends"]))
    own, _ = area.count_cell(cells["unit"], "unit")
    assert (own["transistors"], own["fins"]) == (4, 4)
    assert own["transistor_um2"] == pytest.approx(4 * area.transistor_area(1))
    assert 4 * area.transistor_area(1) > area.transistor_area(4)
    print(f"area: four array units of one fin {own['transistor_um2']:.4f} um2")
