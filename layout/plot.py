#!/usr/bin/env python3
"""Make the datasheet's layout plot from a GDS."""

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"
)
LONGEST_SIDE = 900
SHORTEST_SIDE = 240
MARGIN = 0.05
SCALE_BAND = 0.08
MAX_BYTES = 300_000

# drawn layers, bottom first: (layer, datatype) -> fill colour, dither
DRAWN = {
    (64, 20): (0x8fd19e, 1),    # nwell
    (78, 44): (0xc8a0e0, 14),   # hvtp
    (125, 44): (0xa0c0e0, 14),  # lvtn
    (65, 20): (0x30b040, 0),    # diff
    (65, 44): (0x1f7a30, 0),    # tap
    (95, 20): (0xe0c070, 12),   # npc
    (86, 20): (0xff9933, 13),   # rpm
    (66, 20): (0xe03030, 5),    # poly
    (66, 13): (0x8b0000, 3),    # poly resistor
    (66, 44): (0x202020, 0),    # licon
    (67, 20): (0x9a60d0, 13),   # li1
    (67, 44): (0x4b2080, 0),    # mcon
    (68, 20): (0x4070ff, 7),    # met1
    (68, 44): (0x1a3399, 0),    # via
    (69, 20): (0xe070d0, 8),    # met2
    (69, 44): (0x99207f, 0),    # via2
    (70, 20): (0x40c0c0, 7),    # met3
    (70, 44): (0x1a6b6b, 0),    # via3
    (71, 20): (0xc0c040, 8),    # met4
    (71, 44): (0x6b6b1a, 0),    # via4
    (72, 20): (0xa08060, 7),    # met5
    (89, 44): (0xff6040, 11),   # capm
}


def fail(message):
    print(f"plot.py: {message}", file=sys.stderr)
    sys.exit(1)


def source_of(node):
    info = db.LayerInfo.from_string(node.source.split("@")[0])
    return info.layer, info.datatype


def set_up_layers(view):
    # the kit's file lists every sky130 purpose, so keep only the drawn set visible
    if os.path.isfile(LAYER_PROPERTIES):
        try:
            view.load_layer_props(LAYER_PROPERTIES)
        except RuntimeError as error:
            print(f"plot.py: {error}; using own colours", file=sys.stderr)
        else:
            shown = set()
            walker = view.begin_layers()
            while not walker.at_end():
                node = walker.current()
                source = source_of(node)
                node.visible = source in DRAWN
                if node.visible:
                    shown.add(source)
                walker.next()
            if shown:
                return shown

    view.clear_layers()
    for (layer, datatype), (colour, dither) in DRAWN.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    return set(DRAWN)


def scale_length(span):
    target = span / 3
    step = 10 ** math.floor(math.log10(target))
    return next(factor * step for factor in (5, 2, 1) if factor * step <= target)


def frame(box):
    longest = max(box.width(), box.height())
    box = box.enlarged(MARGIN * longest)
    box = db.DBox(box.left, box.bottom - SCALE_BAND * longest, box.right, box.top)

    longest = max(box.width(), box.height())
    width = max(SHORTEST_SIDE, round(LONGEST_SIDE * box.width() / longest))
    height = max(SHORTEST_SIDE, round(LONGEST_SIDE * box.height() / longest))
    pitch = longest / LONGEST_SIDE
    extra_x = (width * pitch - box.width()) / 2
    extra_y = height * pitch - box.height()
    box = db.DBox(box.left - extra_x, box.bottom - extra_y, box.right + extra_x, box.top)
    return box, width, height


def scale_bar(box):
    length = scale_length(box.width())
    left = box.left + 0.04 * box.width()
    level = box.bottom + 0.3 * SCALE_BAND * max(box.width(), box.height())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(left, level)
    ruler.p2 = db.DPoint(left + length, level)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} µm"
    return ruler


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: plot.py GDS PNG [CELL]", file=sys.stderr)
        return 2
    source, target = argv[0], argv[1]
    cell_name = argv[2] if len(argv) == 3 else None

    if not os.path.isfile(source):
        fail(f"{source}: no such file")

    view = lay.LayoutView()
    try:
        index = view.load_layout(source, True)
    except RuntimeError as error:
        fail(f"{source}: cannot read ({error})")
    cellview = view.cellview(index)
    layout = cellview.layout()

    # pick cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"{source}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops[:5])
            fail(f"{source}: {len(tops)} top cells ({names}{', ...' if len(tops) > 5 else ''}), give CELL")
        cell = tops[0]
    cellview.cell = cell

    shown = set_up_layers(view)
    drawn = [
        layer
        for layer in layout.layer_indexes()
        if (layout.get_info(layer).layer, layout.get_info(layer).datatype) in shown
        and not cell.dbbox_per_layer(layer).empty()
    ]
    if not drawn:
        fail(f"{source}: cell {cell.name} has no shapes on the drawn layers")

    # frame and scale bar
    extent = db.DBox()
    for layer in drawn:
        extent += cell.dbbox_per_layer(layer)
    box, width, height = frame(extent)

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.insert_annotation(scale_bar(box))

    view.save_image_with_options(target, width, height, 0, 1, 0, box, False)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        fail(f"{target}: not written")
    size = os.path.getsize(target)
    if size > MAX_BYTES:
        os.remove(target)
        fail(f"{target}: {size} bytes, over the {MAX_BYTES} byte budget")

    print(f"{target}: {cell.name}, {extent.width():.2f} x {extent.height():.2f} um, {width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
