"""Routed logic layout plot

Generates doc/plots/logic_layout.png from the flow's final GDS (run with $PYTHON_EXE after
the flow, or `make layout-plot`).
"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "riolock_logic" / "base" / "6_final.gds"

# routing layers of the kit's GDS, drawn from the bottom up
METALS = [("M1", 19, "#4f83cc"), ("M2", 20, "#d1495b"), ("M3", 30, "#66a61e"),
          ("M4", 40, "#e6ab02"), ("M5", 50, "#a05195"), ("M6", 60, "#1b9e77")]
BOUNDARY = 235


def layer(view, name, number, colour, dither):
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/0@1"
    node.name = name
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser(description="Routed logic layout plot")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "logic_layout.png")
    parser.add_argument("--size", type=int, default=600, help="width and height in pixels")
    options = parser.parse_args()
    if not options.gds.is_file():
        print(f"plot_layout: {options.gds} is missing", file=sys.stderr)
        return 1

    # load the layout and draw the boundary and the metals only
    print(f"plot_layout: reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(options.gds), False)
    view.clear_layers()
    layer(view, "boundary", BOUNDARY, "#ffffff", 1)
    for name, number, colour in METALS:
        layer(view, name, number, colour, 0)
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    options.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.out), options.size, options.size)
    print(f"plot_layout: wrote {options.out} ({options.out.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
