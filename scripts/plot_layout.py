#!/usr/bin/env python3
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "tx_core.gds")
    target = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "tx_core_layout.png")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds}: no layout, run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(target, 420, 1400)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
