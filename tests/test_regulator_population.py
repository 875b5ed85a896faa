"""Regulator population and group split tests."""

import re

import pytest

from riolock import regulator_population as population

NETLIST = """* two cells
.subckt regulator vctrl vreg ibias_reg vdd vss
Nina[1] d1 vctrl tail vss nmos_lvt l=20n nfin=24
Nmirror[1] pg pg vdd vdd pmos_lvt l=20n nfin=1
Npass[1] vreg pg vdd vdd pmos_lvt l=20n nfin=30
Ntail[1] tail ibias_reg vss vss nmos_lvt l=20n nfin=16
Rsense vreg vsense 10
.ends
.subckt bias ibias_reg vdd vss
NMA1_1 ngate ngate vss vss nmos_lvt l=20n nfin=1
.ends
"""


def shifted(text):
    return {line.split()[0]: re.search(r"delvtrand=(\S+)", line).group(1)
            for line in text.splitlines() if "delvtrand=" in line}


def test_whole_die_shifts_every_device_of_both_cells():
    print("population: a whole die shifts the regulator and the bias")
    assert set(shifted(population.die_netlist(NETLIST, 3))) == {"Nina[1]", "Nmirror[1]", "Npass[1]", "Ntail[1]",
                                                                "NMA1_1"}


def test_split_keeps_one_group_with_the_die_shifts():
    print("population: the pass group alone keeps its shifts, unchanged")
    whole = shifted(population.die_netlist(NETLIST, 3))
    alone = shifted(population.die_netlist(NETLIST, 3, "pass"))
    assert alone == {name: whole[name] for name in ("Nmirror[1]", "Npass[1]")}
    assert shifted(population.die_netlist(NETLIST, 3, "bias")) == {"NMA1_1": whole["NMA1_1"]}


def test_unknown_group_is_refused():
    print("population: an unknown group is an error")
    with pytest.raises(population.PopulationError, match="unknown group"):
        population.die_netlist(NETLIST, 3, "decap")


def test_summary_gives_mean_and_three_sigma():
    print("population: mean, sample sigma and the three-sigma bounds")
    stats = population.summary([1.0, 2.0, 3.0])
    assert stats["mean"] == pytest.approx(2.0)
    assert stats["sigma"] == pytest.approx(1.0)
    assert (stats["low"], stats["high"]) == (pytest.approx(-1.0), pytest.approx(5.0))


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_summary_refuses_too_few_or_bad_figures(values):
    print(f"population: {values} cannot be summarised")
    with pytest.raises(population.PopulationError):
        population.summary(values)
