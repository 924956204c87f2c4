"""Draws the dfe_half GDS with the kit's layer colours into a PNG, through KLayout's Python.

    $PYTHON_EXE tools/plot_layout.py build/gds/dfe_half.gds doc/plots/dfe_half.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    # the kit cells' own annotation text hides the wiring
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer == 63:
            node.visible = False
            view.set_layer_properties(it, node)
        it.next()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(*sys.argv[1:3])
