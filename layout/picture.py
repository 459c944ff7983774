# ------------------------------------------------------------------------------
# picture.py: PNG view of the OTA layout
# ------------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS file.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "ota.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "ota_layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px, {Path(args.out).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
