"""Flow command bench"""

import math
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "riolock_logic"
STAGE = Path("asap7") / DESIGN / "base"

# Liberty lists of the flow's own configuration, one corner a timing session
LIBERTY = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

TIMING = """\
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 5 > {reports}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 5 > {reports}/hold_{corner}.rpt
check_setup -verbose
puts "riolock setup_slack_s [sta::worst_slack_cmd max]"
puts "riolock hold_slack_s [sta::worst_slack_cmd min]"
"""

# power at lock, where the divider runs at the reference frequency
POWER = """\
set ::clock_tree_built 1
read_sdc {sdc}
create_clock -name clk_div -period 2500 [get_ports clk_div]
set_propagated_clock [get_clocks clk_div]
read_spef {spef}
report_power > {reports}/power_typical.rpt
set area 0
set cells [get_cells *]
foreach cell $cells {{
    set area [expr {{$area + [get_property [get_property $cell liberty_cell] area]}}]
}}
puts "riolock cells [llength $cells]"
puts "riolock area_um2 $area"
"""

FIGURE = re.compile(r"^riolock (\w+) (\S+)$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_ITEM = re.compile(r"^\s*(violation type:|srcs:|bbox|congestion information:)")
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def number(text, what):
    """A finite float from a report field, or ReportError."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: not a number ({text!r})") from None
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise ReportError(f"{what}: no finite value ({text!r}), so nothing was timed")
    return value


def read_report(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what}: {path} is missing")
    return path.read_text(errors="replace")


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, read from its DRC report and checked against its log."""
    text = read_report(drc_report, "DRC report")
    log = read_report(route_log, "detailed route log")
    counts = VIOLATION_COUNT.findall(log)
    if not counts:
        raise ReportError(f"detailed route log: no violation count in {route_log}")
    stray = [line for line in text.splitlines() if line.strip() and not DRC_ITEM.match(line)]
    if stray:
        raise ReportError(f"DRC report: unreadable line {stray[0]!r}")
    found = len(VIOLATION.findall(text))
    if found != int(counts[-1]):
        raise ReportError(f"DRC report lists {found} violations, the router's log {counts[-1]}")
    return found


def sta_figures(text, names):
    """The figures that a session printed as 'riolock NAME VALUE'; every name must be there once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ReportError(f"timing session printed {name} twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"timing session printed no {', '.join(missing)}")
    return {name: number(found[name], name) for name in names}


def power_mw(report):
    """Total power in mW from OpenSTA's report_power."""
    text = read_report(report, "power report")
    rows = POWER_TOTAL.findall(text)
    if len(rows) != 1:
        raise ReportError(f"power report: {len(rows)} Total rows in {report}")
    return number(rows[0][3], "total power") * 1e3


def sta_session(name, corner, script, results, reports):
    """Run one OpenSTA session on the routed netlist with one Liberty corner, and return its output."""
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        read_report(path, "routed design")
    lines = [f"read_liberty {lib}" for lib in flow_variable(LIBERTY[corner]).split()]
    lines += [f"read_verilog {netlist}", f"link_design {DESIGN}"]
    body = script.format(sdc=FLOW / "riolock_logic.sdc", spef=spef, reports=reports, corner=corner)
    path = reports / f"sta_{name}.tcl"
    path.write_text("\n".join(lines) + "\n" + body + "exit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)],
                         capture_output=True, text=True, cwd=reports)
    log = reports / f"sta_{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise ReportError(f"OpenSTA session {name} failed (exit {run.returncode}); see {log}")
    return run.stdout


def flow_command(*arguments):
    return [str(FLOW / "run.sh"), *arguments]


def flow_variable(name):
    """A variable of the flow as ORFS's Makefile sets it for this configuration."""
    run = subprocess.run(flow_command(f"print-{name}"), capture_output=True, text=True, cwd=ROOT)
    found = re.findall(rf"^{name}: (.*)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1 or not found[0].strip():
        raise ReportError(f"the flow does not give {name}")
    return found[0].strip()


def run_flow(log):
    """Run ORFS from a clean folder; its output goes to log and its steps to the console."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    with open(log, "w") as out:
        flow = subprocess.Popen(flow_command(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, cwd=ROOT)
        for line in flow.stdout:
            out.write(line)
            if line.startswith("Running "):
                say(line.rstrip())
        flow.wait()
    if flow.returncode != 0:
        raise RuntimeError(f"flow failed (exit {flow.returncode}); see {log}")


def main():
    start = time.process_time()
    wall = time.monotonic()
    results = WORK / "results" / STAGE
    reports = WORK / "reports" / STAGE
    logs = WORK / "logs" / STAGE
    try:
        say("running the ORFS flow on the logic")
        log = ROOT / "build" / "flow.log"
        run_flow(log)

        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        say(f"detailed route leaves {violations} violations")

        slack = {}
        for corner in ("slow", "fast"):
            say(f"timing the routed design at the {corner} corner")
            output = sta_session(corner, corner, TIMING, results, reports)
            figures = sta_figures(output, ["setup_slack_s", "hold_slack_s"])
            slack[corner] = {check: figures[f"{check}_slack_s"] * 1e9 for check in ("setup", "hold")}
            say(f"{corner}: setup slack {slack[corner]['setup']:.4f} ns, "
                f"hold slack {slack[corner]['hold']:.4f} ns")

        say("power at the typical corner")
        output = sta_session("power", "typical", POWER, results, reports)
        size = sta_figures(output, ["cells", "area_um2"])
        power = power_mw(reports / "power_typical.rpt")
    except (RuntimeError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        return 1

    own = time.process_time() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own + children.ru_utime + children.ru_stime
    for check in ("setup", "hold"):
        print(f"{check}_slack_ns = {min(figures[check] for figures in slack.values()):.4f}")
    for corner, figures in slack.items():
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {figures[check]:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    print(f"cells = {size['cells']:.0f}")
    print(f"area_um2 = {size['area_um2']:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
