"""Draw the core's layout picture for the design notes"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/core.gds"
PNG = ROOT / "doc/core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the long side at 1600 pixels
    box = view.active_cellview().cell.dbbox()
    width = 1600
    height = max(120, round(width * box.height() / box.width()))
    print(f"plot_layout: {box.width():.0f} x {box.height():.0f} um into {width} x {height} pixels")
    view.save_image(str(PNG), width, height)
    print(f"plot_layout: wrote {PNG} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
