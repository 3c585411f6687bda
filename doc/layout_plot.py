"""Output stage layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/pa_core.gds"
PNG = "doc/plots/layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
UNIT_CELL = "pa_core_unit"
SCALE_UM = 10
NOTE_LAYER = (1000, 0)

# Layers drawn, as GDS layer/datatype: diffusion, tap, poly, li, metals, MIM, pin labels and the notes added here
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
         (72, 20), (69, 5), (70, 5), (71, 5), (72, 5), NOTE_LAYER}

# Device of each unit row, from the bottom up, as layout/pa_core.tcl places them
ROWS = ["bottom P", "top P", "top N", "bottom N", "bottom N", "top N", "top P", "bottom P"]


def add_notes(layout, revision):
    """Write a title and the row names beside the array on a layer of their own."""
    top = layout.top_cell()
    units = [instance for instance in top.each_inst() if instance.cell.name == UNIT_CELL]
    rows = sorted({round(instance.dcplx_trans.disp.y, 3) for instance in units})
    if len(rows) != len(ROWS):
        sys.exit(f"layout_plot: {len(rows)} rows of {UNIT_CELL} in {GDS}, the names expect {len(ROWS)}")
    left = min(instance.dbbox().left for instance in units)
    notes = top.shapes(layout.layer(*NOTE_LAYER))
    for y, name in zip(rows, ROWS):
        text = db.DText(name, db.DTrans(left + 1.0, y))
        text.halign = db.HAlign.HAlignLeft
        text.valign = db.VAlign.VAlignCenter
        notes.insert(text)

    # title above the drawing
    box = top.dbbox()
    title = db.DText(f"pa_core, drawn by layout/pa_core.tcl of {revision}", db.DTrans(box.center().x, box.top + 2.0))
    title.halign = db.HAlign.HAlignCenter
    title.valign = db.VAlign.VAlignBottom
    notes.insert(title)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_plot.py REVISION, the revision whose layout script drew build/layout/pa_core.gds")
    if not os.path.exists(GDS):
        sys.exit(f"layout_plot: {GDS} is missing, run make layout first")

    # Load the layout with the PDK's colours, and show its pin labels
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    add_notes(view.active_cellview().layout(), sys.argv[1])
    view.load_layer_props(LAYER_PROPERTIES)
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2.0")
    view.set_config("text-font", "1")

    # Hide everything but the main drawing layers and the notes
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    # Fit, then draw a scale bar in the lower left corner
    view.zoom_fit()
    box = view.box()
    x0 = box.left + 0.05 * box.width()
    y0 = box.bottom + 0.03 * box.height()
    scale = lay.Annotation()
    scale.p1 = db.DPoint(x0, y0)
    scale.p2 = db.DPoint(x0 + SCALE_UM, y0)
    scale.fmt = f"{SCALE_UM} um"
    scale.style = lay.Annotation.StyleRuler
    view.insert_annotation(scale)

    # Write the picture
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 1100, 1100)
    print(f"layout_plot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
