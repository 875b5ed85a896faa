"""Routed logic layout plot

Generates doc/plots/logic_layout.png from the flow's final GDS. Run it with the Python that
has the klayout module, after the flow:

    $PYTHON_EXE flow/plot_layout.py
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "riolock_logic" / "base" / "6_final.gds"
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "logic_layout.png")
    parser.add_argument("--size", type=int, default=700, help="width and height in pixels")
    options = parser.parse_args()
    for path in (options.gds, LAYERS):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    # load the layout with the kit's colours, every level of the hierarchy shown
    print(f"plot_layout: reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    options.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.out), options.size, options.size)
    print(f"plot_layout: wrote {options.out} ({options.out.stat().st_size} bytes)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
