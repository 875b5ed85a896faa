"""Netlist the leaf schematics and add their wire loads."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from riolock.cells import PORTS

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"


def xschem_netlist(schematic, out_dir):
    """Run xschem in batch mode and return the SPICE text it wrote."""
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(XSCHEM / "xschemrc"),
        "--tcl", "set undo_type memory",
        "-o", str(out_dir), str(schematic),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    target = out_dir / (schematic.stem + ".spice")
    if result.returncode != 0 or not target.exists():
        detail = (result.stderr + result.stdout).strip() or "no message; check that pin directions match the symbol"
        raise RuntimeError(f"xschem exited {result.returncode} on {schematic}: {detail}")
    return target.read_text()


def add_wire_loads(text, cell):
    """Check the port order and put c_wire from every net but vss to vss."""
    lines = [line for line in text.splitlines() if not line.startswith("**")]
    header = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if header is None or end is None:
        raise RuntimeError(f"{cell}: no subcircuit in the netlist")

    ports = lines[header].split()[2:]
    if ports != PORTS[cell].split():
        raise RuntimeError(f"{cell}: ports are '{' '.join(ports)}', expected '{PORTS[cell]}'")

    nets = set(ports)
    for line in lines[header + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        kind = fields[0][0].upper()
        count = {"N": 4, "R": 2, "C": 2, "X": len(fields) - 2}.get(kind)
        if count is None:
            raise RuntimeError(f"{cell}: unexpected element '{fields[0]}'")
        for net in fields[1:1 + count]:
            if "=" not in net:
                nets.add(net)
    nets.discard("vss")

    loads = [f"Cw_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {{c_wire}}" for net in sorted(nets)]
    body = lines[header:end] + ["* wire loads"] + loads + [lines[end]]
    return "\n".join([f"* {cell}, netlisted from xschem/{cell}.sch by riolock.netlist"] + body) + "\n"


def build(cells, out):
    raw = ROOT / "build" / "xschem"
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        schematic = XSCHEM / f"{cell}.sch"
        if not schematic.exists():
            raise RuntimeError(f"{cell}: no schematic {schematic}")
        text = add_wire_loads(xschem_netlist(schematic, raw), cell)
        (out / f"{cell}.spice").write_text(text)
        print(f"netlist: {cell} -> {out / (cell + '.spice')}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to netlist (default: every schematic present)")
    parser.add_argument("--out", default=str(ROOT / "build" / "spice"))
    parser.add_argument("--all", action="store_true", help="fail if any leaf cell has no schematic")
    args = parser.parse_args(argv)
    cells = args.cells or [c for c in PORTS if args.all or (XSCHEM / f"{c}.sch").exists()]
    try:
        build(cells, Path(args.out))
    except RuntimeError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
