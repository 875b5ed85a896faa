"""Logic command bench"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from riolock import logic_run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name, test, params, n, **options):
    return {"name": name, "test": test, "params": str(CASES / f"logic_{params}.toml"), "n": n,
            "options": options}


PLAN = [
    *[case(f"cold_{params}_n{n}", "cold_start", params, n)
      for params in ("typical", "slow", "fast") for n in (6, 7, 8)],
    case("band0_n6", "cold_start", "band0", 6, expect_band=0),
    case("band7_n8", "cold_start", "band7", 8, expect_band=7),
    case("band_step_n7", "band_step", "step", 7),
    case("unreachable_n8", "unreachable", "unreachable", 8),
    case("held_off_n8", "held_off", "held", 8, force_hold=True),
    case("lost_lock_n8", "lost_lock", "typical", 8),
    case("manual_band_n7", "manual_band", "typical", 7, band=3),
    case("divide_while_locked_n6", "divide_while_locked", "typical", 6),
    case("refused_divide_n8", "refused_divide", "typical", 8),
    case("reset_in_search_n7", "reset_in_search", "typical", 7),
]

UNKNOWN_LINE = re.compile(r"^reset: unknown output bits = (\d+)$", re.MULTILINE)


def say(text):
    print(f"logic: {text}", flush=True)


def reset_test(work, rtl=logic_run.RTL):
    """Unknown output bits counted by tb/reset_test.sv in Icarus."""
    work = Path(work)
    image = work / "reset_test.vvp"
    files = [ROOT / "tb" / "reset_test.sv", *logic_run.sources(rtl)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), *map(str, files)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset_test.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("reset:"):
            say(line[len("reset: "):])
    found = UNKNOWN_LINE.findall(run.stdout)
    if run.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"reset test ended without its count (exit {run.returncode}); "
                           f"see {work / 'reset_test.log'}")
    return int(found[0])


def summary(name, record):
    failed = [check for check in record["checks"] if not check["passed"]]
    figures = record["figures"]
    lock = [f"{key.removesuffix('_lock_ns')} lock {value:.0f} ns"
            for key, value in figures.items() if key.endswith("_lock_ns")]
    text = f"{name}: {'pass' if not failed else 'FAIL'}"
    if lock:
        text += ", " + ", ".join(lock)
    say(text)
    for check in failed:
        say(f"    failed: {check['name']} ({check['detail']})")


def main():
    start = time.process_time()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    try:
        say("Icarus reset test")
        unknown = reset_test(work)

        say(f"compiling the logic for cocotb in {work / 'sim_build'}")
        runner = logic_run.build(work)
        say(f"running {len(PLAN)} cases against the loop model")
        records = logic_run.run_plan(runner, work, PLAN, report=summary)
    except RuntimeError as error:
        print(f"logic: error: {error}", file=sys.stderr, flush=True)
        return 1

    failures = sum(1 for record in records.values() for check in record["checks"] if not check["passed"])
    own = time.process_time() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
