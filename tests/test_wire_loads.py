"""Wire-load margin table"""

import pytest

from riolock import wire_loads

CASES = wire_loads.ROOT / "tests" / "cases" / "wire_loads"


def rows():
    return wire_loads.limits(wire_loads.ROOT / wire_loads.LIMITS)


def test_margin_sides():
    limits = rows()
    assert wire_loads.margin(limits["pll_bw_low"], 16.56) == pytest.approx(4.56)
    assert wire_loads.margin(limits["pll_bw_high"], 23.08) == pytest.approx(11.92)
    assert wire_loads.margin(limits["duty_cycle"], 51.0) == pytest.approx(1.0)
    assert wire_loads.margin(limits["duty_cycle"], 48.5) == pytest.approx(0.5)
    assert wire_loads.margin(limits["pll_bw_low"], 11.5) == pytest.approx(-0.5)
    assert wire_loads.margin(limits["active_area"], 1200) is None


def test_table_moves_and_signs():
    print("wire loads: table from the two test runs")
    stated = wire_loads.values(CASES / "stated.csv")
    doubled = wire_loads.values(CASES / "doubled.csv")
    text = wire_loads.table(rows(), stated, doubled, ("stated run", "doubled run"))
    line = next(line for line in text.splitlines() if line.startswith("| pll_bw_low | ss"))
    assert "| 16.1 | 4.1 | 11.5 | -0.5 | -4.6 |" in line
    line = next(line for line in text.splitlines() if line.startswith("| duty_cycle | tt"))
    assert "| 51 | 1 | 47.5 | -0.5 | -3.5 |" in line
    assert "reported only" in next(line for line in text.splitlines() if line.startswith("| active_area"))


def test_missing_figure_is_marked():
    stated = wire_loads.values(CASES / "stated.csv")
    doubled = dict(stated)
    del doubled[("pll_bw_high", "tt")]
    text = wire_loads.table(rows(), stated, doubled, ("a", "b"))
    assert "missing" in next(line for line in text.splitlines() if line.startswith("| pll_bw_high"))


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(wire_loads.ReportError):
        wire_loads.values(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value\npll_bw_low,tt,fast\n")
    with pytest.raises(wire_loads.ReportError):
        wire_loads.values(bad)
    headless = tmp_path / "headless.csv"
    headless.write_text("a,b\n1,2\n")
    with pytest.raises(wire_loads.ReportError):
        wire_loads.values(headless)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("row,where,value\nno_such_row,tt,1\n")
    with pytest.raises(wire_loads.ReportError):
        wire_loads.table(rows(), wire_loads.values(unknown), {}, ("a", "b"))


def test_runs_at_one_load_merge(tmp_path):
    for name, text in (("a", "row,where,value\npll_bw_low,tt,16.5\n"), ("b", "row,where,value\nlock_phase,tt,10.4\n")):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text(text)
    found = wire_loads.merged([tmp_path / "a", tmp_path / "b"])
    assert found == {("pll_bw_low", "tt"): 16.5, ("lock_phase", "tt"): 10.4}
    with pytest.raises(wire_loads.ReportError, match="more than one run"):
        wire_loads.merged([tmp_path / "a", tmp_path / "a"])
    print("wire loads: two runs at one load merge, and a row in both is refused")
