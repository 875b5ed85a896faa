"""Logic simulation runs in cocotb on Icarus"""

import json
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "riolock_logic"
SOURCES = ["clock_buffer.sv", "reset_sync.sv", "frequency_counter.sv", "wide_monitor.sv",
           "sequencer.sv", "registers.sv", "riolock_logic.sv"]


def say(text):
    print(f"logic: {text}", flush=True)


def sources(rtl=RTL):
    """The RTL files in compile order; a missing one raises RuntimeError."""
    rtl = Path(rtl)
    missing = [name for name in SOURCES if not (rtl / name).is_file()]
    if missing:
        raise RuntimeError(f"RTL missing in {rtl}: {', '.join(missing)}")
    return [rtl / name for name in SOURCES]


def build(workdir, rtl=RTL):
    """Compile the logic for cocotb into workdir/sim_build, and return the runner."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    files = sources(rtl)
    runner = get_runner("icarus")
    try:
        runner.build(sources=files, hdl_toplevel=TOP,
                     build_dir=workdir / "sim_build", timescale=("1ps", "1ps"),
                     log_file=workdir / "build.log", always=True)
    except (SystemExit, Exception) as error:
        raise RuntimeError(f"Icarus compile failed ({error}); see {workdir / 'build.log'}") from None
    return runner


def read_record(path):
    """A case's record, or None while it is missing or still being written."""
    try:
        return json.loads(Path(path).read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        return None


def run_plan(runner, workdir, cases, report=None):
    """Run the cases in one simulation and return their records by name.

    Each case is a dict with name, test (a scenario of tb/closed_loop.py), params, n and options.
    report(name, record) is called as each case finishes. A case that leaves no record, or
    stops on an error rather than a failed check, raises RuntimeError.
    """
    workdir = Path(workdir)
    records = workdir / "records"
    records.mkdir(parents=True, exist_ok=True)
    plan = []
    for case in cases:
        record = records / f"{case['name']}.json"
        record.unlink(missing_ok=True)
        plan.append({**case, "params": str(Path(case["params"]).resolve()), "record": str(record)})
    plan_path = workdir / "plan.json"
    plan_path.write_text(json.dumps(plan, indent=1))
    env = {"LOGIC_PLAN": str(plan_path), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

    # report cases as their records appear
    reported = set()
    finished = threading.Event()

    def watch():
        while not finished.wait(0.5):
            for case in plan:
                record = None if case["name"] in reported else read_record(case["record"])
                if record is not None:
                    reported.add(case["name"])
                    report(case["name"], record)

    watcher = threading.Thread(target=watch, daemon=True) if report else None
    if watcher:
        watcher.start()

    # The runner hands its own sys.path to the simulator's Python.
    saved = list(sys.path)
    sys.path[:0] = [str(TB), str(ROOT)]
    try:
        runner.test(test_module="closed_loop", hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                    test_dir=workdir, results_xml=str(workdir / "results.xml"), extra_env=env,
                    log_file=workdir / "run.log")
    except (SystemExit, Exception) as error:
        say(f"simulation ended with {type(error).__name__}: {error}")
    finally:
        sys.path[:] = saved
        finished.set()
        if watcher:
            watcher.join()

    results = {}
    for case in plan:
        record = read_record(case["record"])
        if record is None:
            raise RuntimeError(f"{case['name']}: the simulation left no record; see {workdir / 'run.log'}")
        if report and case["name"] not in reported:
            report(case["name"], record)
        if record.get("error") or not record.get("complete"):
            raise RuntimeError(f"{case['name']}: the test stopped with an error:\n{record.get('error')}")
        results[case["name"]] = record
    return results


def lock_times(params_path, workdir, targets=(6, 7, 8)):
    """Cold-start lock time in seconds for each N, from reset release to the lock flag."""
    if not Path(params_path).is_file():
        raise RuntimeError(f"{params_path}: no such parameter file")
    runner = build(workdir)
    say(f"cold starts to N = {', '.join(map(str, targets))} with {params_path}")
    cases = [{"name": f"cold_n{n}", "test": "cold_start", "params": params_path, "n": n,
              "options": {"run_ns": 10000}} for n in targets]
    records = run_plan(runner, workdir, cases)
    times = {}
    for n in targets:
        lock_ns = records[f"cold_n{n}"]["figures"].get("cold_lock_ns")
        if lock_ns is None:
            raise RuntimeError(f"N = {n}: lock was never asserted in 10 us")
        times[n] = lock_ns * 1e-9
        say(f"N = {n}: lock after {lock_ns:.0f} ns")
    return times


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m riolock.logic_run PARAMS.toml [WORKDIR]")
    work = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", "logic_run")
    for target, seconds in lock_times(sys.argv[1], work).items():
        print(f"lock_time_n{target}_us = {seconds * 1e6:.3f}")
