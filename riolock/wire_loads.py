"""Margins at the stated and the doubled wire load"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/riolock.toml"
LIMITS = "signoff/riolock.limits.toml"
STATED = 1.5e-16
DOUBLED = 3e-16
BENCHES = ("blocks", "loop", "buffer", "mismatch")


class ReportError(ValueError):
    """A run's table that is missing, garbled or does not match the limits."""


def limits(path):
    """Rows of the limits file by name: figure, min, max, unit, stretch."""
    data = tomllib.loads(Path(path).read_text())
    rows = {}
    for row in data.get("spec", []):
        rows[row["name"]] = {key: row.get(key) for key in ("figure", "min", "max", "unit", "stretch", "about",
                                                           "corners")}
    if not rows:
        raise ReportError(f"{path} holds no [[spec]] row")
    return rows


def margin(row, value):
    """Distance from a figure to its nearest limit, positive inside; None for a row with no limit."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def _number(value):
    if value is None:
        return ""
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


def table(rows, stated, doubled, runs):
    """Markdown table of every row measured in either run, corner by corner."""
    keys = sorted(set(stated) | set(doubled), key=lambda key: (list(rows).index(key[0])
                                                               if key[0] in rows else math.inf, key))
    lines = ["| Row | Corner | Limit | Figure, stated load | Margin | Figure, doubled load | Margin | Move |",
             "|---|---|---|---|---|---|---|---|"]
    for name, corner in keys:
        if name not in rows:
            raise ReportError(f"row {name} is not in the limits")
        row = rows[name]
        bounds = " to ".join(_number(row[side]) for side in ("min", "max") if row[side] is not None)
        if row["min"] is not None and row["max"] is None:
            bounds = f"at least {_number(row['min'])}"
        elif row["max"] is not None and row["min"] is None:
            bounds = f"at most {_number(row['max'])}"
        elif not bounds:
            bounds = "reported only"
        unit = row["unit"] or ""
        if row["stretch"]:
            bounds += " (stretch)"
        first, second = stated.get((name, corner)), doubled.get((name, corner))
        move = "" if first is None or second is None else _number(second - first)
        cells = []
        for value in (first, second):
            if value is None:
                cells += ["missing", ""]
            else:
                cells += [_number(value), _number(margin(row, value))]
        lines.append(f"| {name} | {corner} | {bounds} {unit} | " + " | ".join(cells) + f" | {move} |")
    lines.append("")
    lines.append(f"Stated load: {runs[0]}. Doubled load: {runs[1]}.")
    return "\n".join(lines) + "\n"


def run(benches, out, cores):
    """signoff sim of each bench at every corner, at the stated and the doubled wire load at once."""
    started = []
    for label, load in (("stated", STATED), ("doubled", DOUBLED)):
        folder = Path(out) / label
        command = ["signoff", "sim", CONFIG, *benches, "-j", str(cores), "--out", str(folder),
                   "--at", f"c_wire={load:g}"]
        print("wire loads: " + " ".join(command), flush=True)
        started.append((label, subprocess.Popen(command, cwd=ROOT)))
    for label, process in started:
        print(f"wire loads: {label} load runs ended with exit code {process.wait()}", flush=True)


def printed(folder, rows):
    """Figures that each bench printed in one signoff sim run: {(row, corner): value}.

    signoff's values.csv leaves out a row that is missing at any corner, so the figures are read
    from each bench's own log, spec/BENCH/CORNER.../command.log, as the last 'name = number' line.
    """
    found = {}
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        for log in sorted((Path(folder) / "spec" / bench).glob("*/command.log")):
            corner = log.parent.name.split("_")[0]
            if row.get("corners") and corner not in row["corners"]:
                continue
            lines = re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", log.read_text(errors="replace"), re.M)
            if not lines:
                continue
            try:
                found[(name, corner)] = float(lines[-1])
            except ValueError:
                raise ReportError(f"{log}: {figure} reads {lines[-1]!r}") from None
    return found


def merged(folders, rows):
    """Figures of several runs at one load, each row and corner from one run only."""
    found = {}
    for folder in folders:
        if not (Path(folder) / "spec").is_dir():
            raise ReportError(f"no signoff sim run in {folder}")
        for key, value in printed(folder, rows).items():
            if key in found:
                raise ReportError(f"{key[0]} at {key[1]} is in more than one run at this load")
            found[key] = value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run the benches first")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default=str(ROOT / "build" / "wire_loads"))
    parser.add_argument("-j", type=int, default=3, help="cores for signoff sim")
    parser.add_argument("--label", default="signoff sim at the working tree",
                        help="words naming the runs, for the table's footnote")
    parser.add_argument("--stated", nargs="+", help="run folders at the stated load (default OUT/stated)")
    parser.add_argument("--doubled", nargs="+", help="run folders at the doubled load (default OUT/doubled)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if args.run:
            run(args.benches.split(","), out, args.j)
        # Keep the rows of the chosen benches, since a stated run may come from a whole signoff run
        benches = args.benches.split(",")
        rows = {name: row for name, row in limits(ROOT / LIMITS).items()
                if row["figure"].split(".", 1)[0] in benches}
        stated = merged(args.stated or [out / "stated"], rows)
        doubled = merged(args.doubled or [out / "doubled"], rows)
        text = table(rows, stated, doubled,
                     (f"{args.label}, c_wire = {STATED:g} F", f"{args.label}, c_wire = {DOUBLED:g} F"))
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire loads: error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    print(text, end="")
    print(f"wire loads: table written to {out / 'table.md'}")
    missing = set(stated) ^ set(doubled)
    if missing:
        print("wire loads: error: measured at one load only: "
              + ", ".join(f"{name} at {corner}" for name, corner in sorted(missing)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
