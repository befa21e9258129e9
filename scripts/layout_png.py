#!/usr/bin/env python3

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CELLS = ("ptat", "clamp_amp", "otp_cmp")
WIDTH = 900


def draw(cell):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.exists(gds):
        raise SystemExit(f"layout_png: {gds} missing; run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    out = os.path.join(ROOT, "doc", f"layout_{cell}.png")
    view.save_image(out, WIDTH, height)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        draw(name)
