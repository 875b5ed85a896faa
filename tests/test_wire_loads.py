"""Wire-load margin table"""

import pytest

from riolock import wire_loads

STATED = {("pll_bw_low", "tt"): 16.56, ("pll_bw_low", "ss"): 16.1, ("pll_bw_high", "tt"): 23.08,
          ("duty_cycle", "tt"): 51.0, ("active_area", "tt"): 1200.0}
DOUBLED = {("pll_bw_low", "tt"): 15.06, ("pll_bw_low", "ss"): 11.5, ("pll_bw_high", "tt"): 24.08,
           ("duty_cycle", "tt"): 47.5, ("active_area", "tt"): 1200.0}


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
    text = wire_loads.table(rows(), STATED, DOUBLED, ("stated run", "doubled run"))
    line = next(line for line in text.splitlines() if line.startswith("| pll_bw_low | ss"))
    assert "| 16.1 | 4.1 | 11.5 | -0.5 | -4.6 |" in line
    line = next(line for line in text.splitlines() if line.startswith("| duty_cycle | tt"))
    assert "| 51 | 1 | 47.5 | -0.5 | -3.5 |" in line
    assert "reported only" in next(line for line in text.splitlines() if line.startswith("| active_area"))


def test_missing_figure_is_marked():
    doubled = dict(STATED)
    del doubled[("pll_bw_high", "tt")]
    text = wire_loads.table(rows(), STATED, doubled, ("a", "b"))
    assert "missing" in next(line for line in text.splitlines() if line.startswith("| pll_bw_high"))


def test_unknown_row_fails():
    with pytest.raises(wire_loads.ReportError):
        wire_loads.table(rows(), {("no_such_row", "tt"): 1.0}, {}, ("a", "b"))


def test_runs_at_one_load_merge(tmp_path):
    logs = {"a/spec/blocks/tt_c_wire_3e-16": "blocks: start\npll_bw_min_mhz = 16.5\nrj_ps = 3.08\n",
            "a/spec/blocks/ss_c_wire_3e-16": "pll_bw_min_mhz = 11.0\npll_bw_min_mhz = 15.0\n",
            "b/spec/loop/tt_c_wire_3e-16": "phase_error_ps = 10.4\n",
            "b/spec/loop/ss_c_wire_3e-16": "phase_error_ps = 8.5\n"}
    for folder, text in logs.items():
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "command.log").write_text(text)
    found = wire_loads.merged([tmp_path / "a", tmp_path / "b"], rows())
    assert found[("pll_bw_low", "tt")] == 16.5
    assert found[("pll_bw_low", "ss")] == 15.0
    assert found[("jitter", "tt")] == 3.08 and found[("jitter_stretch", "tt")] == 3.08
    assert found[("lock_phase", "tt")] == 10.4 and found[("lock_typical", "tt")] == 10.4
    assert ("jitter", "ss") not in found
    assert ("lock_typical", "ss") not in found
    with pytest.raises(wire_loads.ReportError, match="more than one run"):
        wire_loads.merged([tmp_path / "a", tmp_path / "a"], rows())
    with pytest.raises(wire_loads.ReportError, match="no signoff sim run"):
        wire_loads.merged([tmp_path / "absent"], rows())
    (tmp_path / "a/spec/blocks/tt_c_wire_3e-16/command.log").write_text("rj_ps = fast\n")
    with pytest.raises(wire_loads.ReportError, match="reads"):
        wire_loads.merged([tmp_path / "a"], rows())
    print("wire loads: bench logs of two runs merge, the last line of a figure counts, garbled ones fail")


def test_rows_of_other_benches_left_out(tmp_path):
    for load, text in (("stated", "failures = 0\nunknown_outputs = 0\n"), ("doubled", "")):
        (tmp_path / load / "spec/logic/tt").mkdir(parents=True)
        (tmp_path / load / "spec/logic/tt/command.log").write_text(text)
        (tmp_path / load / "spec/loop/tt").mkdir(parents=True)
        (tmp_path / load / "spec/loop/tt/command.log").write_text("phase_error_ps = 10.4\n")
    common = ["--stated", str(tmp_path / "stated"), "--doubled", str(tmp_path / "doubled"), "--out", str(tmp_path)]
    assert wire_loads.main(common + ["--benches", "logic,loop"]) == 1
    assert wire_loads.main(common + ["--benches", "loop"]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "| lock_phase | tt" in text and "logic_bench" not in text
    print("wire loads: a logic row measured at one load fails the table unless the logic bench is left out")
