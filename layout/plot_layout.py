# Picture of the drawn cells for the docs: plot_layout.py PNG GDS...
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(png, files, width=1600):
    layout = db.Layout()
    layout.dbu = 0.001

    # Cells in rows as wide as the widest cell, 10 um apart
    parts = []
    for path in files:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        parts.append(cell)
    row_width = max(cell.dbbox().width() for cell in parts)
    top = layout.create_cell("drawn")
    x, y, row_height = 0.0, 0.0, 0.0
    for cell in parts:
        box = cell.dbbox()
        if x > 0 and x + box.width() > row_width:
            x, y, row_height = 0.0, y - row_height - 10, 0.0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.top)))
        x += box.width() + 10
        row_height = max(row_height, box.height())
    merged = os.path.splitext(png)[0] + ".gds"
    layout.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(png, width, height)
    os.remove(merged)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
