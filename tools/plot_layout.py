#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    writes doc/window_comparator_layout.png from build/layout/window_comparator.gds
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


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout: {GDS.relative_to(ROOT)} is missing, run make {GDS.relative_to(ROOT)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")

    cellview = view.cellview(view.load_layout(str(GDS), False))
    layout = cellview.layout()
    top = layout.cell(TOP)
    cellview.cell = top

    size = top.dbbox()
    instances = label_instances(layout, top, size)
    detail = add_detail(layout, top, size, instances[DETAIL_INSTANCE])

    view.clear_layers()
    for entry in LAYERS:
        view.insert_layer(view.end_layers(), layer_style(*entry))
    view.insert_layer(view.end_layers(), layer_style(*NOTE_LAYER, "notes", 0x000000, 1, 1))
    view.max_hier()

    frame = db.DBox(size.left - MARGIN_UM, detail.bottom - LABEL_UM,
                    size.right + MARGIN_UM, size.top + LABEL_UM)
    height_px = round(WIDTH_PX * frame.height() / frame.width())
    view.save_image_with_options(str(PNG), WIDTH_PX, height_px, 1, 2, 0, frame, False)

    print(f"{TOP}: {size.width():.3f} um x {size.height():.3f} um, "
          f"{size.width() * size.height():.1f} um2")
    print(f"wrote {PNG.relative_to(ROOT)}, {WIDTH_PX} x {height_px} px, "
          f"{PNG.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
