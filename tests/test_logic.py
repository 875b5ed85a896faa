"""Logic bench tests"""

import shutil
from pathlib import Path

import pytest

from riolock import bench_logic, logic_run
from riolock.params import Params

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "logic_typical.toml"

UNRESET_DIVIDER = """    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n)
            ref_count <= 2'd0;
        else
            ref_count <= ref_count + 2'd1;"""


def rtl_copy(tmp_path, old, new):
    """A copy of the RTL with one text replaced, which must be found exactly once."""
    copy = tmp_path / "rtl"
    shutil.copytree(logic_run.RTL, copy)
    top = copy / "riolock_logic.sv"
    text = top.read_text()
    assert text.count(old) == 1
    top.write_text(text.replace(old, new))
    return copy


def test_reset_test_passes(tmp_path):
    assert bench_logic.reset_test(tmp_path) == 0


def test_reset_test_finds_unreset_divider(tmp_path):
    # without its reset the divide-by-four leaves clk_ctl, and all that it clocks, unknown
    copy = rtl_copy(tmp_path, UNRESET_DIVIDER,
                    "    always_ff @(posedge clk_ref)\n        ref_count <= ref_count + 2'd1;")
    assert bench_logic.reset_test(tmp_path, rtl=copy) > 0


def test_reset_test_stops_on_compile_error(tmp_path):
    copy = rtl_copy(tmp_path, ".out(clk_ctl));", ".out(clk_ctl))")
    with pytest.raises(RuntimeError, match="does not compile"):
        bench_logic.reset_test(tmp_path, rtl=copy)


def test_lock_times_typical(tmp_path):
    times = logic_run.lock_times(TYPICAL, tmp_path)
    assert sorted(times) == [6, 7, 8]
    for seconds in times.values():
        assert 1e-6 < seconds < 3e-6


def test_lock_times_missing_parameters(tmp_path):
    with pytest.raises(RuntimeError, match="no such parameter file"):
        logic_run.lock_times(tmp_path / "absent.toml", tmp_path)


@pytest.mark.parametrize("path", sorted((ROOT / "tests" / "cases").glob("logic_*.toml")),
                         ids=lambda path: path.stem)
def test_parameter_set(path):
    assert path.read_text().startswith("# ")
    assert Params.from_toml(path).bands == 8


def test_held_loop_catches_short_quiet_run(tmp_path):
    # a detector that needs only 4 quiet cycles accepts the loop held 0.25 % off
    copy = tmp_path / "rtl"
    shutil.copytree(logic_run.RTL, copy)
    monitor = copy / "wide_monitor.sv"
    text = monitor.read_text()
    assert text.count("QUIET_CYCLES = 8'd128") == 1
    monitor.write_text(text.replace("QUIET_CYCLES = 8'd128", "QUIET_CYCLES = 8'd4"))
    held = [case for case in bench_logic.PLAN if case["test"] == "held_off"]
    runner = logic_run.build(tmp_path / "work", rtl=copy)
    records = logic_run.run_plan(runner, tmp_path / "work", held)
    failed = {check["name"] for record in records.values() for check in record["checks"]
              if not check["passed"]}
    assert "never locked" in failed
