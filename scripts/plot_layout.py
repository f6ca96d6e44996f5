#!/usr/bin/env python3
"""Layout pictures from the built GDS"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(cells):
    if not LAYERS.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {LAYERS}")
    for cell in cells:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"plot_layout: {gds} is missing; run make layout first")
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(gds), 0)
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()
        picture = ROOT / "doc" / f"layout_{cell}.png"
        view.save_image(str(picture), 900, 700)
        print(f"plot_layout: wrote {picture.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:] or ["rx_tia", "rx_ctle", "rx_slicer", "rx_lpf"])
