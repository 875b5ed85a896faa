"""Merged unit transistor tests."""

import re

import pytest

from riolock.merge import merge_units

CELL = """* cell, netlisted by riolock.netlist
.subckt cell a b out vdd vss
N1 out a tail vss nmos_lvt l=20n nfin=1
R1 out vdd { 10k * r_scale }
N2 out a tail vss nmos_lvt l=20n nfin=1
N3 out a tail vss nmos_lvt l=20n nfin=2
N4 tail b vss vss nmos_lvt l=20n nfin=4
* wire loads
Cw_out out vss {c_wire}
Cw_tail tail vss {c_wire}
.ends
"""

MERGED = """* cell, netlisted by riolock.netlist
.subckt cell a b out vdd vss
N1 out a tail vss nmos_lvt l=20n nfin=4
R1 out vdd { 10k * r_scale }
N4 tail b vss vss nmos_lvt l=20n nfin=4
* wire loads
Cw_out out vss {c_wire}
Cw_tail tail vss {c_wire}
.ends
"""


def test_units_in_parallel_become_one_device():
    print("merge: three units of one device and a single device")
    merged = merge_units(CELL)
    assert merged.text == MERGED
    assert (merged.units, merged.devices) == (3, 1)
    assert merged.summary() == "merged 3 unit instances into 1"


def test_a_merged_netlist_stays_as_it_is():
    merged = merge_units(MERGED)
    assert merged.text == MERGED
    assert merged.units == merged.devices == 0


@pytest.mark.parametrize("other", [
    "N2 out b tail vss nmos_lvt l=20n nfin=1",
    "N2 out a tail2 vss nmos_lvt l=20n nfin=1",
    "N2 out a tail vdd nmos_lvt l=20n nfin=1",
    "N2 out a tail vss nmos_slvt l=20n nfin=1",
    "N2 out a tail vss nmos_lvt l=24n nfin=1",
    "N2 out a tail vss nmos_lvt l=20n nfin=1 m=2",
    "N2 out a tail vss nmos_lvt l=20n nfin={fins}",
])
def test_units_that_differ_stay_apart(other):
    print(f"merge: {other} against N1")
    text = "\n".join([".subckt cell a b out vdd vss", "N1 out a tail vss nmos_lvt l=20n nfin=1", other,
                      ".ends", ""])
    merged = merge_units(text)
    assert merged.text == text
    assert merged.units == 0


def test_units_merge_within_their_own_subcircuit():
    text = "\n".join([".subckt one a vss", "N1 a a vss vss nmos_lvt l=20n nfin=1", ".ends",
                      ".subckt two a vss", "N1 a a vss vss nmos_lvt l=20n nfin=1", ".ends",
                      "N9 a a vss vss nmos_lvt l=20n nfin=1", "N10 a a vss vss nmos_lvt l=20n nfin=1"])
    merged = merge_units(text)
    assert merged.text == text
    assert merged.units == 0


def test_names_and_case_follow_the_first_unit():
    text = "\n".join([".SUBCKT cell a vss", "Nfirst A a VSS vss NMOS_LVT L=20n NFIN=2",
                      "Nsecond a A vss VSS nmos_lvt l=20n nfin=3", ".ENDS"])
    merged = merge_units(text)
    assert merged.text == "\n".join([".SUBCKT cell a vss", "Nfirst A a VSS vss NMOS_LVT L=20n NFIN=5", ".ENDS"])


def test_a_continued_instance_is_left_alone():
    text = "\n".join([".subckt cell a vss", "N1 a a vss vss nmos_lvt l=20n nfin=1",
                      "N2 a a vss vss nmos_lvt l=20n nfin=1", "+ nf=1", ".ends"])
    merged = merge_units(text)
    assert merged.text == text


def test_mismatch_is_refused():
    text = CELL.replace("nfin=1\nR1", "nfin=1 delvtrand=0.012\nR1")
    with pytest.raises(ValueError, match="delvtrand"):
        merge_units(text)


def test_device_count_of_the_built_netlist():
    from pathlib import Path

    from riolock.bench_loop import ROOT
    files = sorted((ROOT / "build" / "spice").glob("*.spice"))
    if not files:
        pytest.fail("no netlist in build/spice; run make netlist first")
    text = "\n".join(path.read_text() for path in files)
    print(f"merge: {len(files)} netlisted cells")
    merged = merge_units(text)

    def transistors(body):
        return [line for line in body.splitlines() if line.startswith(("N", "n"))]

    before, after = transistors(text), transistors(merged.text)
    assert len(before) - len(after) == merged.units - merged.devices
    fins = re.compile(r"\snfin=(\d+)", re.I)
    assert sum(int(fins.search(line).group(1)) for line in before) == \
        sum(int(fins.search(line).group(1)) for line in after)
    capacitors = [line for line in text.splitlines() if line.startswith(("C", "c"))]
    assert capacitors == [line for line in merged.text.splitlines() if line.startswith(("C", "c"))]


def test_array_units_merge_into_the_first():
    # An array instance NUSA[1:4] netlists to NUSA[1] to NUSA[4]
    text = "\n".join([".subckt cell g out vdd vss"]
                     + [f"NUSA[{unit}] out g vdd vdd pmos_lvt l=20n nfin=1" for unit in range(1, 5)]
                     + ["NUSB[1] out g mid vdd pmos_lvt l=20n nfin=1", ".ends", ""])
    merged = merge_units(text)
    assert merged.text == ("\n".join([".subckt cell g out vdd vss", "NUSA[1] out g vdd vdd pmos_lvt l=20n nfin=4",
                                      "NUSB[1] out g mid vdd pmos_lvt l=20n nfin=1", ".ends"]) + "\n")
    assert (merged.units, merged.devices) == (4, 1)
    print("merge: NUSA[1] to NUSA[4] into NUSA[1] of 4 fins")
