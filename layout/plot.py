"""Writes doc/img/core.png, a small picture of the drawn core, from its GDS."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/img/core.png")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        raise SystemExit(f"plot: no layout at {arguments.gds}; run make gds first")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width()) + 40
    view.save_image(arguments.out, arguments.width, height)
    print(f"{arguments.out}: {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    main()
