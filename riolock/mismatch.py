"""Threshold mismatch on transistor instances"""

import re
import zlib

import numpy as np

SIGMA = 0.015


def with_mismatch(text, seed, sigma=SIGMA, cells=None, by_name=False):
    """Netlist text with delvtrand on every transistor instance, drawn normal with a fixed seed.

    Instances are drawn in the order they appear, so a netlist and seed always give the same
    shifts. With by_name, each instance's shift comes from the seed and its own cell and name
    alone, so that adding or removing other instances leaves it as it was. With cells given,
    only the subcircuits of those names get a shift.
    """
    if not sigma > 0:
        raise ValueError(f"sigma {sigma} must be positive")
    generator = np.random.default_rng(seed)
    out, inside, count = [], None, 0
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1:
            inside = fields[1]
        elif head == ".ends":
            inside = None
        elif (head.startswith("n") and (cells is None or inside in cells)
              and re.search(r"\b[np]mos_\w+", line)):
            if "delvtrand" in line.lower():
                raise ValueError(f"instance {fields[0]} already carries delvtrand")
            if by_name:
                key = zlib.crc32(f"{inside}/{fields[0]}".lower().encode())
                shift = np.random.default_rng([seed, key]).normal(0.0, sigma)
            else:
                shift = generator.normal(0.0, sigma)
            line = f"{line} delvtrand={shift:.6f}"
            count += 1
        out.append(line)
    if count == 0:
        raise ValueError("no transistor instance found to shift")
    return "\n".join(out) + "\n"
