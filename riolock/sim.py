"""Run a plain ngspice deck at one corner."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "riolock.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
KIT_NETLIST = PDK / "netlist" / "asap7sc7p5t_28_L.sp"
KIT_CELLS = ["INVx2_ASAP7_75t_L"]

SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
osdi {OSDI}
"""


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"]}


def header(name, overrides=None):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    table = corners()
    if name not in table:
        raise ValueError(f"unknown corner '{name}' (have {', '.join(table)})")
    corner = table[name]
    params = {"vdd": corner["vdd"], **corner.get("params", {}), **(overrides or {})}
    lines = [
        f"* {name}",
        f".include {PDK / 'models' / 'ngspice' / ('7nm_' + corner['process'].upper() + '.pm')}",
        ".option seed=1",
        f".temp {corner['temp']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def kit_cells(names=KIT_CELLS):
    """Kit standard cells, with the parasitic subcircuits they call, renamed for the OSDI model."""
    text = KIT_NETLIST.read_text()
    blocks = {m.group(1): m.group(0) for m in
              re.finditer(r"^\.subckt (\S+) .*?^\.ends.*?$", text, re.S | re.M | re.I)}
    out, queue, seen = [], list(names), set()
    while queue:
        name = queue.pop(0)
        if name in seen:
            continue
        if name not in blocks:
            raise ValueError(f"kit cell {name} not found in {KIT_NETLIST}")
        seen.add(name)
        for line in blocks[name].replace("\n+", " ").splitlines():
            line = line.split("$")[0].rstrip()
            if not line or line.startswith("*"):
                continue
            if line[0] in "Mm":
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line[1:])
            if line[0] in "Xx":
                queue.append(line.split()[-1])
            out.append(line)
    return "\n".join(out) + "\n"


def cell_library(merged=False):
    """Every netlisted leaf cell, the SPICE blocks above them and the kit cells, with unit
    transistors in parallel merged if asked."""
    parts = [p.read_text() for p in sorted((ROOT / "build" / "spice").glob("*.spice"))]
    if merged:
        from riolock.merge import merge_units
        found = merge_units("\n".join(parts))
        print(f"sim: {found.summary()}", flush=True)
        parts = [found.text]
    parts += [p.read_text() for p in sorted((ROOT / "spice").glob("*.sp"))]
    parts.append(kit_cells())
    return "\n".join(parts)


def bench_inputs(bench, corner=None):
    """Work folder, corner, supply, header and leaf-cell netlist, from signoff or built here."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        work = ROOT / "build" / bench / corner
        header_text = header(corner)
        netlist = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "spice").glob("*.spice")))
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[corner]["vdd"]))
    return corner, work, header_text, netlist, vdd


def child_cpu():
    """CPU seconds of every finished child process, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu()


def prepare(folder, header_text, cells_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)


def run_ngspice(deck, folder, timeout=None):
    """Run ngspice in batch mode in folder; fail on any error line."""
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\b(error|aborted|timestep too small)\b", line, re.I)
           and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (see {log}): " + "; ".join(bad[:3]))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--merged", action="store_true", help="merge unit transistors in parallel")
    args = parser.parse_args(argv)

    deck = Path(args.deck).resolve()
    overrides = dict(p.split("=", 1) for p in args.param)
    folder = ROOT / "build" / "run" / f"{deck.stem}_{args.corner}{'_merged' if args.merged else ''}"
    try:
        prepare(folder, header(args.corner, overrides), cell_library(args.merged))
    except ValueError as error:
        print(f"sim: error: {error}", file=sys.stderr)
        return 1
    shutil.copy(deck, folder / deck.name)
    print(f"sim: {deck.name} at {args.corner} in {folder}", flush=True)
    try:
        text = run_ngspice(deck.name, folder)
    except RuntimeError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    print(f"sim: cpu_s = {child_cpu():.2f}")
    for line in text.splitlines():
        if "=" in line or line.startswith("RES"):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
