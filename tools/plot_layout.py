#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    plots of the macro, the comparator and the analog leaves
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/window_comparator.gds"
PNG = ROOT / "doc/window_comparator_layout.png"
TOP = "window_comparator"

WIDTH_PX = 1000
MARGIN_UM = 3.0
LABEL_UM = 8.0

# input array of one preamplifier, drawn again below the assembly
DETAIL_INSTANCE = "xpre_high"
DETAIL_CELL = "preamp_pair_row"
DETAIL_MARGIN_UM = 2.0
DETAIL_SCALE = 2.5

# the other analog leaves, laid out in rows no wider than ROW_UM
LEAVES = ["bias_core", "discharge", "cm_buffer", "bias_amp", "dvdd_guard", "short_switch", "level_shifter"]
LEAVES_PNG = ROOT / "doc/plots/analog_leaves.png"
ROW_UM = 650.0
GAP_UM = 20.0

# the whole macro, its halves and the analog top's blocks named
MACRO_GDS = ROOT / "build/layout/perigee.gds"
MACRO_PNG = ROOT / "doc/plots/macro_layout.png"
MACRO_TOP = "perigee"
MACRO_LABEL_UM = 14.0
MACRO_PIN_UM = 45.0

# GDS layer, datatype, name, colour, dither pattern (KLayout's numbering),
# frame width in pixels; later entries are drawn over earlier ones
LAYERS = [
    (64, 20, "nwell", 0xb08850, 1, 1),
    (65, 20, "diff",  0x8ed18e, 0, 1),
    (65, 44, "tap",   0x3a8f5a, 0, 1),
    (66, 20, "poly",  0xd62728, 8, 1),
    (68, 20, "met1",  0x1f5fd0, 0, 1),
    (69, 20, "met2",  0xe08a00, 1, 2),
]

# the assembly's own straps, drawn over the leaves
WIRING = [
    (70, 20, "met3",  0x2ca02c, 1, 2),
    (71, 20, "met4",  0x9467bd, 1, 2),
]

# the macro's straps and the sequencer's grid
TOP_WIRING = WIRING + [(72, 20, "met5", 0xd4a000, 2, 2)]

# frames and names, on a spare layer of the copy in memory
NOTE_LAYER = (1000, 0)

# Magic writes each instance name as GDS property 61
INSTANCE_NAME = 61


# ------------------------------------------------------------------------------
# Annotations
# ------------------------------------------------------------------------------

def note(layout, top, box, words, above):
    shapes = top.shapes(layout.layer(*NOTE_LAYER))
    shapes.insert(box)
    y = box.top + 1.0 if above else box.bottom - 1.0
    text = db.DText(words, db.DTrans(box.center().x, y))
    text.halign = db.HAlign.HAlignCenter
    text.valign = db.VAlign.VAlignBottom if above else db.VAlign.VAlignTop
    shapes.insert(text)


def instance_name(layout, instance):
    return str(dict(layout.properties(instance.prop_id)).get(INSTANCE_NAME, instance.cell.name))


def label_instances(layout, top, size):
    instances = {}
    for instance in top.each_inst():
        name = instance_name(layout, instance)
        box = instance.dbbox()
        note(layout, top, box, name, box.top >= size.top)
        instances[name] = instance
    return instances


def add_detail(layout, top, size, instance):
    region = db.DBox()
    for row in instance.cell.each_inst():
        if row.cell.name == DETAIL_CELL:
            region += row.dbbox()
    region = instance.dcplx_trans * region.enlarged(DETAIL_MARGIN_UM, DETAIL_MARGIN_UM)

    width = region.width() * DETAIL_SCALE
    height = region.height() * DETAIL_SCALE
    left = size.center().x - width / 2
    bottom = size.bottom - 2 * LABEL_UM - height
    shift = db.DVector(left - region.left * DETAIL_SCALE, bottom - region.bottom * DETAIL_SCALE)
    copy = layout.clip(top, region)
    top.insert(db.DCellInstArray(copy.cell_index(), db.DCplxTrans(DETAIL_SCALE, 0, False, shift)))

    # The source area gets a frame but no name, which would sit on the
    # preamplifier's own.
    top.shapes(layout.layer(*NOTE_LAYER)).insert(region)
    inset = db.DBox(left, bottom, left + width, bottom + height)
    note(layout, top, inset, f"input array of {instance_name(layout, instance)}, {DETAIL_SCALE:g} times", False)
    return inset


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def layer_style(layer, datatype, name, colour, dither, width):
    style = lay.LayerPropertiesNode()
    style.source = f"{layer}/{datatype}@1"
    style.name = name
    style.fill_color = colour
    style.frame_color = colour
    style.dither_pattern = dither
    style.width = width
    return style


def new_view():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    return view


def show_layers(view, layers=LAYERS):
    view.clear_layers()
    for entry in layers:
        view.insert_layer(view.end_layers(), layer_style(*entry))
    view.insert_layer(view.end_layers(), layer_style(*NOTE_LAYER, "notes", 0x000000, 1, 1))
    view.max_hier()


def save(view, frame, png):
    height_px = round(WIDTH_PX * frame.height() / frame.width())
    view.save_image_with_options(str(png), WIDTH_PX, height_px, 1, 2, 0, frame, False)
    print(f"wrote {png.relative_to(ROOT)}, {WIDTH_PX} x {height_px} px, {png.stat().st_size / 1024:.0f} kB")


def opened(gds, name):
    """A view of one built GDS, its layout and its top cell."""
    if not gds.exists():
        sys.exit(f"plot_layout: {gds.relative_to(ROOT)} is missing, run make layout")
    view = new_view()
    cellview = view.cellview(view.load_layout(str(gds), False))
    layout = cellview.layout()
    top = layout.cell(name)
    cellview.cell = top
    return view, layout, top


def leaves():
    """Each drawn leaf copied into one layout, in rows, with its name and size."""
    view = new_view()
    cellview = view.cellview(view.create_layout(False))
    layout = cellview.layout()
    top = layout.create_cell("analog_leaves")
    cellview.cell = top

    x, y, row_height = 0.0, 0.0, 0.0
    for index, name in enumerate(LEAVES):
        gds = ROOT / f"build/layout/{name}.gds"
        if not gds.exists():
            sys.exit(f"plot_layout: {gds.relative_to(ROOT)} is missing, run make layout")
        source = db.Layout()
        source.read(str(gds))
        layout.dbu = source.dbu
        child = layout.create_cell(name)
        child.copy_tree(source.cell(name))

        # port and net labels would print across the plot
        for cell in [child] + [layout.cell(index) for index in child.called_cells()]:
            for layer in layout.layer_indexes():
                cell.shapes(layer).clear(db.Shapes.STexts)
        box = child.dbbox()
        if x > 0 and x + box.width() > ROW_UM:
            x, y, row_height = 0.0, y - row_height - GAP_UM - 2 * LABEL_UM, 0.0
        shift = db.DVector(x - box.left, y - box.top)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(shift)))
        placed = box.moved(shift)
        # narrow leaves take their names above and below in turn
        note(layout, top, placed, name, box.width() > 100 or index % 2 == 0)
        x += box.width() + GAP_UM
        row_height = max(row_height, box.height())

    show_layers(view)
    size = top.dbbox()
    save(view, size.enlarged(MARGIN_UM, 2 * LABEL_UM), LEAVES_PNG)


def macro():
    """The hard macro, with the analog top's blocks and the sequencer framed and named."""
    view, layout, top = opened(MACRO_GDS, MACRO_TOP)
    size = top.dbbox()

    for instance in top.each_inst():
        if instance.cell.name == "perigee_analog":
            # the narrow shifters take their names above and below in turn
            for index, block in enumerate(sorted(instance.cell.each_inst(), key=lambda b: b.dbbox().left)):
                box = instance.dcplx_trans * block.dbbox()
                above = box.center().y > size.center().y and (box.width() > 40 or index % 2 == 0)
                note(layout, top, box, instance_name(layout, block).removeprefix("xls_"), above)
        else:
            box = instance.dbbox()
            note(layout, top, box, instance.cell.name, True)

    # pin names, outside the edge that each pin lies on
    notes = top.shapes(layout.layer(*NOTE_LAYER))
    pins = [shape.dtext for layer in layout.layer_indexes() if layer != layout.layer(*NOTE_LAYER)
            for shape in top.shapes(layer).each(db.Shapes.STexts)]
    for pin in pins:
        at = pin.trans.disp
        text = db.DText(pin.string, db.DTrans(at.x, at.y))
        if at.x < size.left + 5:
            text.halign = db.HAlign.HAlignRight
        elif at.x > size.right - 5:
            text.halign = db.HAlign.HAlignLeft
        else:
            text.halign = db.HAlign.HAlignCenter
            text.valign = db.VAlign.VAlignTop
        notes.insert(text)

    show_layers(view, LAYERS + TOP_WIRING)
    print(f"{MACRO_TOP}: {size.width():.3f} um x {size.height():.3f} um")
    save(view, size.enlarged(MACRO_PIN_UM, MACRO_LABEL_UM), MACRO_PNG)


def main():
    view, layout, top = opened(GDS, TOP)
    size = top.dbbox()
    instances = label_instances(layout, top, size)
    detail = add_detail(layout, top, size, instances[DETAIL_INSTANCE])

    show_layers(view, LAYERS + WIRING)
    frame = db.DBox(size.left - MARGIN_UM, detail.bottom - LABEL_UM,
                    size.right + MARGIN_UM, size.top + LABEL_UM)
    print(f"{TOP}: {size.width():.3f} um x {size.height():.3f} um, "
          f"{size.width() * size.height():.1f} um2")
    save(view, frame, PNG)
    leaves()
    macro()


if __name__ == "__main__":
    main()
