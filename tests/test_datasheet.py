"""Datasheet table generator tests."""

import json
import shutil
from pathlib import Path

import pytest

from riolock import datasheet
from riolock.datasheet import BEGIN, END, MISSING, DatasheetError, Row

CASES = Path(__file__).resolve().parent / "cases"
THREE = ("tt", "ss", "ff")
FIVE = ("tt", "ss", "ff", "ff_hot_low", "ss_rc_low")


def test_every_limit_row_has_a_source():
    print("datasheet: every row of the limits has a source")
    rows = datasheet.read_rows()
    names = [row.name for row in rows]
    assert "reg_phase_margin" in names and "ip_power_mw" in names and "duty_cycle" in names
    assert all(row.source for row in rows)


def test_unknown_row_fails(tmp_path):
    print("datasheet: a row with no source must fail")
    text = datasheet.LIMITS.read_text() + '\n[[spec]]\nname = "new_row"\nfigure = "blocks.new"\nmax = 1\n'
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="new_row"):
        datasheet.read_rows(path)


def test_limits_and_margins():
    print("datasheet: limit words and margins on both sides")
    low = Row("reg_phase_margin", "blocks.reg_pm_deg", low=50, unit="deg")
    high = Row("jitter", "blocks.rj_ps", high=5, unit="ps")
    both = Row("duty_cycle", "buffer.duty_pct", low=48, high=52, unit="%")
    assert low.limit() == "at least 50 deg"
    assert high.limit() == "at most 5 ps"
    assert both.limit() == "48 to 52 %"
    assert low.margin(59.8) == pytest.approx(9.8)
    assert high.margin(5.5) == pytest.approx(-0.5)
    assert both.margin(49.1) == pytest.approx(1.1)
    assert both.margin(51.5) == pytest.approx(0.5)
    assert Row("active_area", "blocks.active_area_um2").margin(13898) is None


def test_least_margin_picks_the_worst_corner_in_either_order():
    print("datasheet: the least margin is the worst corner, whatever the order")
    row = Row("reg_phase_margin", "blocks.reg_pm_deg", low=50, unit="deg")
    for values in ((68.5, 75.0, 59.8), (59.8, 75.0, 68.5)):
        figures = {("reg_phase_margin", corner): value for corner, value in zip(THREE, values)}
        line = datasheet.table([row], figures, THREE).splitlines()[-1]
        worst = THREE[values.index(59.8)]
        assert f"+9.8 deg ({worst})" in line


def test_missing_and_failing_rows_are_written_out():
    print("datasheet: a missing row prints as not measured, a missed one as failing")
    rows = [Row("band_low", "blocks.band_low_ghz", high=2.4, unit="GHz"),
            Row("setup_slack", "flow.setup_slack_ns", low=0, unit="ns", corners=("tt",))]
    text = datasheet.table(rows, {("band_low", "tt"): 2.5, ("band_low", "ss"): 0.56}, THREE)
    band, slack = text.splitlines()[2:]
    assert "-0.1 GHz (tt), fails" in band
    assert MISSING in band
    assert slack.count(MISSING) == 2
    assert slack.count(datasheet.NOT_JUDGED) == 2
    assert "| |" not in text


def test_rewrite_keeps_the_rest(tmp_path):
    print("datasheet: only the marked region is rewritten")
    path = tmp_path / "sheet.md"
    path.write_text(f"# Title\n\nBefore.\n\n{BEGIN}\nold\n{END}\n\nAfter.\n")
    datasheet.rewrite(path, f"{BEGIN}\nnew\n{END}")
    assert path.read_text() == f"# Title\n\nBefore.\n\n{BEGIN}\nnew\n{END}\n\nAfter.\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{BEGIN}\n{END}\n"])
def test_rewrite_needs_both_markers_in_order(tmp_path, text):
    print("datasheet: a datasheet without its markers must fail")
    path = tmp_path / "sheet.md"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.rewrite(path, f"{BEGIN}\nnew\n{END}")
    assert path.read_text() == text


def run_case(tmp_path, case, *extra):
    """Run the generator on a report case into a copy of a marked datasheet."""
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\n{BEGIN}\n{END}\n\nAfter.\n")
    code = datasheet.main([str(CASES / case / "report.json"), "--limits", str(CASES / "datasheet_limits.toml"),
                           "--datasheet", str(sheet), "--run", "a test run", *extra])
    return code, sheet.read_text()


def test_report_excerpt(tmp_path):
    print("datasheet: a report excerpt with a missing row and a missing goal")
    code, text = run_case(tmp_path, "datasheet_run")
    assert code == 0
    lines = {line.split("(`")[1].split("`)")[0]: line for line in text.splitlines() if "(`" in line}
    assert "| 68.5 | 75 | 59.8 | +9.8 deg (ff) |" in lines["reg_phase_margin"]
    assert "| 49.23 | 50.74 | 49.11 | +1.11 % (ff) |" in lines["duty_cycle"]
    assert lines["reg_phase_margin_mismatch"].count(MISSING) == 4
    assert lines["ip_power_mw"].count(MISSING) == 2
    assert lines["power_logic"].count(MISSING) == 2
    assert "| 1.556 | not judged | not judged | +10.44 mW (tt) |" in lines["power_analog"]
    assert "the command of bench mismatch had not finished after 45 minutes" in text
    assert "see build" not in text and "it has spec" not in text
    assert "from the report of a test run" in text
    assert text.endswith(f"{END}\n\nAfter.\n")


def test_garbled_report_fails_clearly(tmp_path, capsys):
    print("datasheet: a truncated report must fail with a clear error")
    code, text = run_case(tmp_path, "datasheet_garbled")
    assert code == 1
    assert "is not readable JSON" in capsys.readouterr().err
    assert text == f"# Sheet\n\n{BEGIN}\n{END}\n\nAfter.\n"


def test_missing_report_and_values_fail(tmp_path, capsys):
    print("datasheet: a missing report or values file must fail")
    code, _ = run_case(tmp_path, "absent")
    assert code == 1
    assert "not found" in capsys.readouterr().err
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "datasheet_run" / "report.json", folder / "report.json")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{BEGIN}\n{END}\n")
    assert datasheet.main([str(folder / "report.json"), "--limits", str(CASES / "datasheet_limits.toml"),
                           "--datasheet", str(sheet), "--run", "x"]) == 1
    assert "values.csv not found" in capsys.readouterr().err


def test_values_that_disagree_with_the_report_fail(tmp_path, capsys):
    print("datasheet: values beside the report that miss its worst figure must fail")
    code, _ = run_case(tmp_path, "datasheet_stale")
    assert code == 1
    assert "reg_phase_margin as 59.8" in capsys.readouterr().err


def test_report_without_spec_check_fails(tmp_path):
    print("datasheet: a report of a partial run must fail")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PARTIAL", "figures": {}, "checks": {"lock": {"items": []}}}))
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.report_checks(datasheet.read_report(path), path)


@pytest.mark.parametrize("text, words", [
    ("row,where\n", "header"),
    ("row,where,value\nreg_phase_margin,hot,1\n", "corner"),
    ("row,where,value\nreg_phase_margin,tt,x\n", "not a number"),
    ("row,where,value\nreg_phase_margin,tt,nan\n", "not finite"),
    ("row,where,value\nreg_phase_margin,tt,1\nreg_phase_margin,tt,2\n", "twice"),
])
def test_garbled_values_fail(tmp_path, text, words):
    print("datasheet: a garbled values file must fail")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(path, THREE)


def test_measured_goal_is_read():
    print("datasheet: a goal the report measures prints at tt")
    corners, rows = datasheet.read_limits(CASES / "datasheet_limits.toml")
    report = json.loads((CASES / "datasheet_run" / "report.json").read_text())
    report["figures"]["ip_power_mw"] = 1.81
    values = datasheet.read_values(CASES / "datasheet_run" / "spec" / "values.csv", corners)
    figures = datasheet.report_figures(report, values, rows, "report.json")
    assert figures[("ip_power_mw", "tt")] == pytest.approx(1.81)
    assert ("ip_power_mw", "ss") not in figures
    assert "ip_power_mw" not in datasheet.missing_reasons(report, rows, figures, "report.json")


# Corners from the limits

def test_locked_limits_give_every_corner_a_column():
    corners, rows = datasheet.read_limits()
    assert corners == FIVE
    header = datasheet.table(rows, {}, corners).splitlines()[0]
    assert header == "| Row | Limit | " + " | ".join(FIVE) + " | Least margin | Source | Bench |"
    assert all(row.corners == FIVE for row in rows if row.name == "reg_bandwidth_3sigma")
    print(f"datasheet: the locked limits give {len(corners)} corner columns")


def test_five_corner_report(tmp_path):
    print("datasheet: a five-corner report gives a column for each corner")
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\n{BEGIN}\n{END}\n")
    code = datasheet.main([str(CASES / "datasheet_five" / "report.json"), "--limits",
                           str(CASES / "datasheet_limits_five.toml"), "--datasheet", str(sheet), "--run", "a test run"])
    assert code == 0
    text = sheet.read_text()
    assert "| Row | Limit | tt | ss | ff | ff_hot_low | ss_rc_low | Least margin |" in text
    lines = {line.split("(`")[1].split("`)")[0]: line for line in text.splitlines() if "(`" in line}
    assert "| 226 | 145 | 382 | 171 | 98.4 | -1.6 MHz (ss_rc_low), fails |" in lines["reg_bandwidth"]
    assert ("| 14.1 | 15.5 | 13.9 | not measured in this run | 16.2 | +8.8 ps (ss_rc_low), "
            "of the corners measured |") in lines["lock_phase_3sigma"]
    assert "| 1.556 | not judged | not judged | not judged | not judged | +10.44 mW (tt) |" in lines["power_analog"]
    assert lines["duty_cycle_3sigma"].count("|") == 11


def test_five_corners_in_either_order():
    print("datasheet: the least margin over five corners, whatever the order")
    row = Row("reg_bandwidth_3sigma", "mismatch.reg_bw_3sigma_mhz", low=100, unit="MHz")
    for corners in (FIVE, tuple(reversed(FIVE))):
        values = {"tt": 140.0, "ss": 101.5, "ff": 230.0, "ff_hot_low": 101.0, "ss_rc_low": 180.0}
        figures = {("reg_bandwidth_3sigma", corner): value for corner, value in values.items()}
        line = datasheet.table([row], figures, corners).splitlines()[-1]
        assert "+1 MHz (ff_hot_low)" in line
        cells = [cell.strip() for cell in line.split("|")[3:3 + len(corners)]]
        assert cells == [datasheet.number(values[corner]) for corner in corners]


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "band_low"\nfigure = "blocks.band_low_ghz"\nmax = 2.4\n', "one at least"),
    ('[[corner]]\nname = "tt"\n[[corner]]\nname = "tt"\n[[spec]]\nname = "band_low"\nfigure = "b.x"\n', "twice"),
    ('[[corner]]\nname = "tt"\n[[spec]]\nname = "band_low"\nfigure = "b.x"\ncorners = ["ss"]\n', "names corner ss"),
    ('[[corner]]\nprocess = "tt"\n[[spec]]\nname = "band_low"\nfigure = "b.x"\n', "needs a name"),
])
def test_limits_with_garbled_corners_fail(tmp_path, text, words):
    print("datasheet: limits without usable corners must fail")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_limits(path)


def test_values_at_a_corner_the_limits_lack_fail(tmp_path):
    print("datasheet: a figure at a corner outside the limits must fail")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nreg_bandwidth,ff_hot_low,171\n")
    assert datasheet.read_values(path, FIVE)[("reg_bandwidth", "ff_hot_low")] == 171
    with pytest.raises(DatasheetError, match="ff_hot_low"):
        datasheet.read_values(path, THREE)
