"""Writes doc/hs_core_layout.png from build/gds/hs_core.gds (a generated picture; rerun with make plots)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    gds = os.path.join(ROOT, "build", "gds", "hs_core.gds")
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing; run make gds first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(COLOURS):
        view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, "doc", "hs_core_layout.png"), 900, 420)


if __name__ == "__main__":
    main()
