# klayout -zz -r draw/abut_array.py -rd out=build/abut/abut_array.gds -rd cells="build/gds/A.gds build/gds/B.gds"
import os
import sys

import pya

TOP = "abut_array"
BOUNDARY = [(189, 0), (189, 4)]
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)


def fail(message):
    print(f"abut_array.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_tile(path):
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        fail(f"no such GDS: {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if name not in [cell.name for cell in layout.top_cells()]:
        fail(f"{path} has no top cell {name}")
    return layout, layout.cell(name)


def tile_box(layout, cell):
    boundary = pya.Region()
    for number in BOUNDARY:
        index = layout.find_layer(*number)
        if index is not None:
            boundary.insert(cell.begin_shapes_rec(index))
    if not boundary.is_empty():
        return boundary.bbox()

    # no PR boundary: the full-width Metal1 strips on the lowest and highest edge
    index = layout.find_layer(*METAL1)
    metal = pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()
    if metal.is_empty():
        fail(f"{cell.name} has neither a PR boundary nor Metal1")
    extent = metal.bbox()
    strips = [polygon.bbox() for polygon in metal.each() if polygon.bbox().width() > polygon.bbox().height()]
    bottom = [box for box in strips if box.bottom == extent.bottom]
    top = [box for box in strips if box.top == extent.top]
    if not bottom or not top:
        fail(f"{cell.name} has no PR boundary and no Metal1 rail on both edges")
    box = pya.Box()
    for strip in bottom + top:
        box += strip
    if box.height() != extent.height():
        fail(f"{cell.name}: Metal1 rails do not span the tile height")

    # row 2 shares the bottom rail, so it must carry VEE
    rail = pya.Box()
    for strip in bottom:
        rail += strip
    index = layout.find_layer(*METAL1_TEXT)
    labels = [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()
              and rail.contains(shape.text.trans.disp)] if index is not None else []
    if "VEE" not in labels:
        fail(f"{cell.name}: no VEE label on the bottom Metal1 rail")
    return box


def opposite(edge):
    return (edge[0], "L" if edge[1] == "R" else "R")


def junction(first, second):
    return tuple(sorted((first, second)))


def row_sequence(count):
    # a mirrored tile shows its right edge to the left; a junction and its
    # mirror image are one kind for DRC, so kinds are unordered
    edges = [(tile, side) for tile in range(count) for side in "LR"]
    open_kinds = {junction(first, second) for first in edges for second in edges}
    row, right = [(0, False)], (0, "R")
    while open_kinds:
        def still_open(edge):
            after = opposite(edge)
            return sum(after in kind for kind in open_kinds - {junction(right, edge)})

        choices = [edge for edge in edges if junction(right, edge) in open_kinds]
        if choices:
            edge = max(choices, key=still_open)
        else:
            # filler tile: repeats a junction to reach an edge that still has open kinds
            edge = opposite(next(edge for edge in edges if any(edge in kind for kind in open_kinds)))
        open_kinds.discard(junction(right, edge))
        row.append((edge[0], edge[1] == "R"))
        right = opposite(edge)
    return row


def main():
    out_path = globals().get("out")
    paths = (globals().get("cells") or "").split()
    if not out_path or not paths:
        fail('give -rd out=FILE -rd cells="A.gds B.gds ..."')
    names = [os.path.splitext(os.path.basename(path))[0] for path in paths]
    if len(set(names)) != len(names):
        fail("a cell is given twice")

    # tiles
    sources = [read_tile(path) for path in paths]
    dbu = sources[0][0].dbu
    if any(abs(layout.dbu - dbu) > 1e-9 for layout, _ in sources):
        fail("the GDS files differ in database unit")
    layout = pya.Layout()
    layout.dbu = dbu
    top = layout.create_cell(TOP)
    tiles = []
    for source, cell in sources:
        box = tile_box(source, cell)
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        tiles.append((copy, box))
    heights = {box.height() for _, box in tiles}
    if len(heights) != 1:
        fail("the tiles differ in height")

    # row 1 from y = 0; rows flipped below and above it share its VEE and GND
    # edges tile by tile, and two rows shifted by one tile stack unlike tiles
    height = heights.pop()
    sequence = row_sequence(len(tiles))
    shifted = sequence[1:] + sequence[:1]
    rows = [(sequence, 0, False), (sequence, -height, True), (sequence, height, True),
            (shifted, -2 * height, False), (shifted, 2 * height, False)]
    for order, base, flipped in rows:
        x = 0
        for index, mirrored in order:
            cell, box = tiles[index]
            if mirrored:
                place = pya.Trans(pya.Trans.M90, x + box.right, -box.bottom)
            else:
                place = pya.Trans(x - box.left, -box.bottom)
            if flipped:
                place = pya.Trans(pya.Trans.M0, 0, base + height) * place
            else:
                place = pya.Trans(0, base) * place
            top.insert(pya.CellInstArray(cell.cell_index(), place))
            x += box.width()

    cell_names = [cell.name for cell in layout.each_cell()]
    if len(set(cell_names)) != len(cell_names):
        fail("cell names clash after copying the tiles")
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)


main()
