"""Active area from device and passive counts"""

import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "riolock"
TOP_FILES = ("divider.sp", "riolock.sp")

# ASAP7 pitches (um)
FIN_PITCH = 0.027
POLY_PITCH = 0.054
GATE_LENGTH = 20e-9

# A transistor is folded into fingers of at most three fins, as in the kit's 7.5-track cells,
# and each device takes two more fin pitches for its active edge and two more poly pitches
# for the diffusion breaks and dummy gates at its ends. With these the kit's INVx2 (two
# devices of six fins) takes exactly its cell footprint.
FINS_PER_FINGER = 3
EDGE_FINS = 2
BREAK_PITCHES = 2

# ASAP7 has no capacitor or resistor device, so the densities below are assumptions. A
# capacitor of 1 pF or more with one plate on vss stands for a thin-oxide MOS capacitor of
# nmos_lvt gates, and every other one, floating or small, for a metal finger (MOM) capacitor.
MOS_LEAST = 1e-12
MOS_DENSITY = 15e-15
MOM_DENSITY = 2e-15

# Resistors are strips of this sheet resistance and width on this pitch, with two squares
# for the contacts of each
SHEET_OHMS = 500.0
RESISTOR_WIDTH = 0.1
RESISTOR_PITCH = 0.2
CONTACT_SQUARES = 2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
GROUND = {"vss", "0", "gnd"}
TRANSISTOR_PARAMETERS = {"l", "nfin", "w"}


class AreaError(ValueError):
    """A netlist or cell library that cannot be counted."""


# Values

def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (1k, 2meg, 32p)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                         text.strip(), re.I)
    if not found:
        raise AreaError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def nominal(text, scale):
    """Nominal value of an ideal passive, written as a number or { number * scale }."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1].strip()
    factors = [part.strip() for part in body.split("*")]
    if len(factors) == 2 and scale in factors:
        factors.remove(scale)
    if len(factors) != 1:
        raise AreaError(f"passive value '{text}' is neither a number nor a number times {scale}")
    return spice_number(factors[0])


# Footprints

def transistor_area(nfin):
    """Footprint (um2) of one transistor of nfin fins."""
    if not (isinstance(nfin, int) and nfin >= 1):
        raise AreaError(f"nfin = {nfin} must be a positive whole number")
    fingers = math.ceil(nfin / FINS_PER_FINGER)
    height = (min(nfin, FINS_PER_FINGER) + EDGE_FINS) * FIN_PITCH
    return height * (fingers + BREAK_PITCHES) * POLY_PITCH


def capacitor_area(farads, grounded):
    """Footprint (um2) and kind of one capacitor."""
    if not (farads > 0 and math.isfinite(farads)):
        raise AreaError(f"capacitance {farads} F must be positive")
    if grounded and farads >= MOS_LEAST:
        return farads / MOS_DENSITY, "mos"
    return farads / MOM_DENSITY, "mom"


def resistor_area(ohms):
    """Footprint (um2) of one resistor."""
    if not (ohms > 0 and math.isfinite(ohms)):
        raise AreaError(f"resistance {ohms} ohm must be positive")
    squares = ohms / SHEET_OHMS + CONTACT_SQUARES
    return squares * RESISTOR_WIDTH * RESISTOR_PITCH


def lef_sizes(path):
    """Width and height (um) of every macro in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no LEF file {path}")
    sizes = {}
    for found in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", path.read_text(errors="replace"),
                             re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found.group(2), re.M)
        if not size:
            raise AreaError(f"{path}: macro {found.group(1)} has no SIZE")
        sizes[found.group(1)] = (float(size.group(1)), float(size.group(2)))
    if not sizes:
        raise AreaError(f"{path}: no MACRO with a SIZE")
    return sizes


def kit_lef(cell):
    """The kit's standard-cell LEF that holds cell, found by its threshold suffix (_L, _R, _SL)."""
    found = re.search(r"_ASAP7_75t_([A-Z]+)$", cell)
    if not found:
        raise AreaError(f"{cell} is not a kit standard cell")
    pattern = f"asap7sc7p5t_28_{found.group(1)}_1x_*.lef"
    folders = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"]
    folders.append(Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lef")
    for folder in folders:
        matches = sorted(folder.rglob(pattern)) if folder.is_dir() else []
        if matches:
            return matches[-1]
    raise AreaError(f"no {pattern} for {cell} under " + " or ".join(str(folder) for folder in folders))


# Netlist

def subcircuits(text):
    """Element lines of every subcircuit, continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            fields = line.split()
            if len(fields) < 2 or current is not None:
                raise AreaError(f"unexpected '{line}'")
            current = fields[1]
            if current in cells:
                raise AreaError(f"subcircuit {current} is defined twice")
            cells[current] = []
        elif word == ".ends":
            if current is None:
                raise AreaError(".ends without .subckt")
            current = None
        elif line.startswith("*"):
            continue
        elif current is not None:
            cells[current].append(line)
    if current is not None:
        raise AreaError(f"subcircuit {current} has no .ends")
    return cells


def _parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            raise AreaError(f"'{field}' out of place in '{line}'")
        key, value = field.split("=", 1)
        values[key.lower()] = value
    return values


def count_cell(lines, name):
    """Devices and passives of one subcircuit, and its instances of others."""
    own = {"transistors": 0, "fins": 0, "transistor_um2": 0.0, "mos_f": 0.0, "mom_f": 0.0,
           "mos_um2": 0.0, "mom_um2": 0.0, "resistors_ohm": 0.0, "resistor_um2": 0.0}
    children = []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind in "MN":
            if len(fields) < 6:
                raise AreaError(f"{name}: transistor '{line}' has too few fields")
            model = fields[5].lower()
            if not (model.startswith("nmos") or model.startswith("pmos")):
                raise AreaError(f"{name}: '{line}' names no nmos or pmos model")
            values = _parameters(fields[6:], line)
            unknown = set(values) - TRANSISTOR_PARAMETERS
            if unknown:
                raise AreaError(f"{name}: '{line}' has {', '.join(sorted(unknown))}, which the count "
                                "does not take")
            if "nfin" not in values or "l" not in values:
                raise AreaError(f"{name}: '{line}' needs nfin and l")
            if abs(spice_number(values["l"]) - GATE_LENGTH) > 1e-12:
                raise AreaError(f"{name}: '{line}' has l = {values['l']}, but ASAP7 has one gate "
                                f"length of {GATE_LENGTH * 1e9:.0f} nm")
            fins = spice_number(values["nfin"])
            if fins != int(fins):
                raise AreaError(f"{name}: '{line}' has a fractional fin count")
            own["transistors"] += 1
            own["fins"] += int(fins)
            own["transistor_um2"] += transistor_area(int(fins))
        elif kind == "C":
            if len(fields) < 4:
                raise AreaError(f"{name}: capacitor '{line}' has too few fields")
            value = " ".join(fields[3:])
            if re.fullmatch(r"\{\s*c_wire\s*\}", value):
                continue
            farads = nominal(value, "c_scale")
            footprint, style = capacitor_area(farads, bool({fields[1].lower(), fields[2].lower()} & GROUND))
            own[f"{style}_f"] += farads
            own[f"{style}_um2"] += footprint
        elif kind == "R":
            if len(fields) < 4:
                raise AreaError(f"{name}: resistor '{line}' has too few fields")
            ohms = nominal(" ".join(fields[3:]), "r_scale")
            own["resistors_ohm"] += ohms
            own["resistor_um2"] += resistor_area(ohms)
        elif kind == "X":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) != len(fields) - 1:
                raise AreaError(f"{name}: instance '{line}' has parameters, which the count does not take")
            if not words:
                raise AreaError(f"{name}: instance '{line}' names no subcircuit")
            children.append(words[-1])
        else:
            raise AreaError(f"{name}: '{line}' is no device that the count knows")
    return own, children


def active_area(netlist_text, top_text=None, lef=None, say=print):
    """Area (um2) of every transistor and ideal passive of the IP, by cell.

    netlist_text holds the leaf cells, top_text the SPICE blocks above them (spice/ by
    default), and kit standard cells take their footprint from lef, or from the kit's LEF.
    """
    if top_text is None:
        top_text = "\n".join((ROOT / "spice" / name).read_text() for name in TOP_FILES)
    cells = subcircuits(netlist_text + "\n" + top_text)
    if TOP not in cells:
        raise AreaError(f"no subcircuit {TOP} to count from")

    # Count the instances of every cell below the top
    counts = {}

    def walk(cell, times, path):
        if cell in path:
            raise AreaError(f"subcircuit {cell} instantiates itself")
        counts[cell] = counts.get(cell, 0) + times
        if cell in cells:
            for child in count_cell(cells[cell], cell)[1]:
                walk(child, times, path + (cell,))

    walk(TOP, 1, ())
    unused = sorted(set(cells) - set(counts))
    if unused:
        say(f"area: not placed under {TOP}, so not counted: {', '.join(unused)}")

    # Sum each cell's area over its instances
    split, sizes, sources = {}, {}, set()
    for cell, times in counts.items():
        if cell in cells:
            own, _ = count_cell(cells[cell], cell)
            if not any(own.values()):
                continue
            row = {key: value * times for key, value in own.items()}
        else:
            path = Path(lef) if lef else kit_lef(cell)
            if path not in sizes:
                sizes[path] = lef_sizes(path)
            if cell not in sizes[path]:
                raise AreaError(f"{cell} is neither a subcircuit nor a macro of {path}")
            width, height = sizes[path][cell]
            sources.add(str(path))
            row = {"kit_um2": width * height * times}
        row["instances"] = times
        row["total_um2"] = sum(value for key, value in row.items() if key.endswith("_um2"))
        split[cell] = row
    total = sum(row["total_um2"] for row in split.values())

    # Report each cell, largest first
    for cell, row in sorted(split.items(), key=lambda item: -item[1]["total_um2"]):
        parts = [f"{row['total_um2']:.2f} um2"]
        if "kit_um2" in row:
            parts.append("kit cell footprint")
        else:
            if row["transistors"]:
                parts.append(f"{row['transistors']} transistors of {row['fins']} fins "
                             f"{row['transistor_um2']:.2f}")
            if row["mos_f"]:
                parts.append(f"MOS {row['mos_f'] * 1e12:.3f} pF {row['mos_um2']:.2f}")
            if row["mom_f"]:
                parts.append(f"MOM {row['mom_f'] * 1e12:.3f} pF {row['mom_um2']:.2f}")
            if row["resistors_ohm"]:
                parts.append(f"R {row['resistors_ohm']:,.0f} ohm {row['resistor_um2']:.2f}")
        say(f"area: {cell} x{row['instances']}: " + ", ".join(parts))
    say(f"area: {total:.1f} um2 in all; {FINS_PER_FINGER} fins a finger on a {FIN_PITCH * 1e3:.0f} by "
        f"{POLY_PITCH * 1e3:.0f} nm grid with {EDGE_FINS} edge fins and {BREAK_PITCHES} break pitches a "
        f"device; MOS capacitors (1 pF or more to vss) at {MOS_DENSITY * 1e15:g} fF/um2, MOM at "
        f"{MOM_DENSITY * 1e15:g} fF/um2; resistors at {SHEET_OHMS:g} ohm/sq, {RESISTOR_WIDTH * 1e3:.0f} nm "
        f"wide on a {RESISTOR_PITCH * 1e3:.0f} nm pitch"
        + (f"; kit cells from {', '.join(sorted(sources))}" if sources else ""))
    return {"active_area_um2": total, "cells": split}
