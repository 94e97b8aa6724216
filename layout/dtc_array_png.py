"""Draws doc/dtc_array_layout.png from the drawn array: the whole array on the left and one unit cell
magnified 5.5x on the right, labels and marker layers hidden. Run with the klayout module's Python:
    $PYTHON_EXE layout/dtc_array_png.py build/layout/dtc_array.gds doc/dtc_array_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(235, 4), (93, 44), (94, 20), (95, 20), (81, 4), (86, 20), (66, 13)}  # markers and implants
MAG = 5.5


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    array, unit = layout.cell("dtc_array"), layout.cell("dtc_unit")
    if array is None or unit is None:
        raise SystemExit(f"{gds}: no dtc_array or dtc_unit cell")
    figure = layout.create_cell("figure")
    figure.insert(db.DCellInstArray(array.cell_index(), db.DTrans(0, 0)))
    box_a, box_u = array.dbbox(), unit.dbbox()
    x = box_a.right + 30 - box_u.left * MAG
    y = box_a.center().y - box_u.center().y * MAG
    figure.insert(db.DCellInstArray(unit.cell_index(), db.DCplxTrans(MAG, 0, False, x, y)))
    scratch = png + ".gds"
    layout.write(scratch)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(scratch, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.select_cell(figure.cell_index(), 0)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, 1600, 640)
    os.remove(scratch)


if __name__ == "__main__":
    main(*sys.argv[1:3])
