"""Renders the comparator's GDS to the small PNG committed as docs/comparator_layout.png.

    $PYTHON_EXE layout/png.py build/layout/comparator.gds docs/comparator_layout.png

Needs the klayout module (in $PYTHON_EXE) and the kit's layer properties under $PDK_ROOT. Shows
the drawing layers from the wells to metal3, flattened, over the whole cell.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype pairs shown (sky130): wells, diffusion, poly, contacts, li, metals, vias.
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (66, 13), (94, 20), (95, 20)}
WIDTH, HEIGHT = 900, 1400


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(index).layout()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = bool(info) and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
