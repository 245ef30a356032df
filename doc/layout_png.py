#!/usr/bin/env python3
"""Routed sar_logic layout picture."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "sar_logic" / "base" / "6_final.gds"
LAYERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "sky130hd.lyp"
PICTURE = ROOT / "doc" / "layout_sar_logic.png"


def main():
    for path in [GDS, LAYERS]:
        if not path.is_file():
            print(f"layout_png: {path} is missing; run flow/run.sh first", file=sys.stderr)
            return 1

    # load the final GDS with the platform's layer colours
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # write the picture
    view.save_image(str(PICTURE), 800, 800)
    print(f"layout_png: wrote {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
