"""Render the drawn trim_preamp to a small PNG for the docs (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1400, height=440):
    if not os.path.isfile(gds):
        sys.exit(f"render: no layout at {gds} (run make layout)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: $PYTHON_EXE layout/render.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
