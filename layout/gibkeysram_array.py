#!/usr/bin/env python3
"""Draw the 16 x 16 bitcell array of gibkeysram as GDS (klayout.db, IHP SG13G2 logic rules)."""
import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 16

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
PSD = (14, 0)
NWELL = (31, 0)

# fill exclusion of every metal, and of the metals that the macro leaves empty on their own layers
NOMETFILLER = (160, 0)
NOFILL = [(50, 23), (67, 23), (126, 23), (134, 23)]

# all sizes in nm; the cell spans x 0..WIDTH and y -HALF..HALF and is point-symmetric about
# (WIDTH / 2, 0), so both storage nodes get congruent diffusion, poly and metal
WIDTH = 2450
HEIGHT = 2150
HALF = HEIGHT // 2
CENTER_X = WIDTH // 2


def box(x1, y1, x2, y2):
    return db.Box(x1, y1, x2, y2)


def rotated(shape):
    """Half turn about the cell centre."""
    return db.Box(WIDTH - shape.right, -shape.top, WIDTH - shape.left, -shape.bottom)


def half(links=False, bitline_via=True, supply_via=True, vdda_tie=False, pullup_to_vss=False):
    """Shapes of the left inverter, its access device and its wiring.

    The right half is the same set turned by half a turn. A dummy cell passes the options
    that tie its nodes: links joins the storage node to its bitline contact and to its
    n-channel source, bitline_via and supply_via drop the vias to the array's lines,
    vdda_tie puts the storage node on the VDDA line, and pullup_to_vss moves the pull-up's
    source from the VDDA line to the vss landing beside it.
    """
    shapes = {layer: [] for layer in (ACTIV, GATPOLY, CONT, METAL1, VIA1)}
    add = lambda layer, *corners: shapes[layer].append(box(*corners))

    # n-channel column: source head at the cell edge, pull-down 0.22 wide, storage node head,
    # access device 0.15 wide, bitline head; heads are 0.3 wide for the contact, and each
    # narrows 0.14 from a gate so that the gate poly keeps 0.07 from the head
    add(ACTIV, 140, -HALF - 150, 440, -HALF + 150)
    add(ACTIV, 180, -HALF + 150, 400, -435)
    add(ACTIV, 140, -435, 440, -135)
    add(ACTIV, 215, -135, 365, 135)
    add(ACTIV, 140, 135, 440, 435)

    # p-channel column, shared with the row below at the supply head
    add(ACTIV, CENTER_X - 150, -HALF - 150, CENTER_X + 150, -HALF + 150)
    add(ACTIV, CENTER_X - 75, -HALF + 150, CENTER_X + 75, -435)
    add(ACTIV, CENTER_X - 150, -435, CENTER_X + 150, -135)

    # gate of the left inverter: 0.13 over the pull-down, 0.35 over the pull-up, and a contact
    # head under the opposite storage node's strap
    add(GATPOLY, 0, -HALF + 220, 970, -HALF + 350)
    add(GATPOLY, 970, -HALF + 220, WIDTH - 670, -HALF + 570)

    # contacts: source, storage node (n and p), bitline, supply, gate head
    for x in (290, CENTER_X):
        add(CONT, x - 80, -HALF - 80, x + 80, -HALF + 80)
        add(CONT, x - 80, -365, x + 80, -205)
    add(CONT, 210, 205, 370, 365)
    add(CONT, WIDTH - 900, -760, WIDTH - 740, -600)

    # storage node strap: across both drains, up over the wordline to the other gate's head
    add(METAL1, 160, -365, CENTER_X + 130, -205)
    add(METAL1, 740, -365, 900, 810)

    # bitline landing, tall enough for the metal1 area rule
    add(METAL1, 160, 165, 555, 405)
    if bitline_via:
        add(VIA1, 315, 190, 505, 380)

    # source landing on the vss line at the cell edge, shared with the neighbour below left
    add(METAL1, -145, -HALF - 105, 420, -HALF + 105)
    if supply_via:
        add(VIA1, -95, -HALF - 95, 95, -HALF + 95)

    # supply landing on the vdda line, wide enough for the metal1 area rule
    add(METAL1, CENTER_X - 215, -HALF - 105, CENTER_X + 215, -HALF + 105)
    if pullup_to_vss:
        add(METAL1, 420, -HALF - 75, CENTER_X - 215, -HALF + 105)
    else:
        add(VIA1, CENTER_X - 95, -HALF - 95, CENTER_X + 95, -HALF + 95)

    if links:
        add(METAL1, 160, -205, 320, 165)
        add(METAL1, 210, -HALF + 105, 370, -365)
    if vdda_tie:
        add(METAL1, CENTER_X - 145, -390, CENTER_X + 145, -180)
        add(VIA1, CENTER_X - 95, -380, CENTER_X + 95, -190)
    return shapes


def whole_cell_shapes():
    """Shapes that map onto themselves under the half turn."""
    return {
        # wordline, continuous along the row
        GATPOLY: [box(0, -65, WIDTH, 65)],
        NWELL: [box(750, -HALF, WIDTH - 750, HALF)],
        PSD: [box(CENTER_X - 375, -HALF, CENTER_X + 375, HALF)],
        # vss at both cell edges, bitlines and vdda
        METAL2: [
            box(-100, -HALF, 100, HALF),
            box(WIDTH - 100, -HALF, WIDTH + 100, HALF),
            box(310, -HALF, 510, HALF),
            box(WIDTH - 510, -HALF, WIDTH - 310, HALF),
            box(CENTER_X - 100, -HALF, CENTER_X + 100, HALF),
        ],
    }


def make_cell(layout, name, left, right):
    cell = layout.create_cell(name)
    for shapes, turn in ((left, False), (right, True), (whole_cell_shapes(), False)):
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for shape in boxes:
                cell.shapes(index).insert(rotated(shape) if turn else shape)
    return cell


def cells(layout):
    plain = half()
    edge = half(links=True, pullup_to_vss=True)
    outer = half(links=True, bitline_via=False)
    outer_tied = half(links=True, bitline_via=False, supply_via=False, vdda_tie=True)
    return {
        "bit": make_cell(layout, "gibkeysram_bitcell", plain, plain),
        # dummy column and corners: every node on vss; the n-well stays on vdda, because a
        # well on another net would need 1.8 um of p-well beside the next column's
        "edge": make_cell(layout, "gibkeysram_dummy_edge", edge, edge),
        # dummy row above real rows: its pull-up shares the vdda head of the row below, so node q
        # goes to vss and qb to vdda, which holds that pull-up off and leaves every other device
        # with drain and source on one net
        "above": make_cell(layout, "gibkeysram_dummy_above", outer, outer_tied),
        "below": make_cell(layout, "gibkeysram_dummy_below", outer_tied, outer),
    }


def insert(cell, layout, layer, shape):
    cell.shapes(layout.layer(*layer)).insert(shape)


def label(cell, layout, pin, text, shape, name):
    insert(cell, layout, pin, shape)
    cell.shapes(layout.layer(*text)).insert(db.Text(name, db.Trans(shape.center())))


def column_x(column):
    """Left edge of a column; column -1 and COLUMNS are the dummy columns."""
    return (column + 1) * WIDTH


def row_y(row):
    """Centre of a row; row -1 and ROWS are the dummy rows."""
    return HALF + (row + 1) * HEIGHT


def draw(layout):
    top = layout.create_cell("gibkeysram_array")
    kinds = cells(layout)
    columns = range(-1, COLUMNS + 1)
    rows = range(-1, ROWS + 1)
    right = column_x(COLUMNS + 1)
    high = row_y(ROWS) + HALF

    # cells, stepped without mirroring so that every row and column sees the same neighbours
    for row in rows:
        for column in columns:
            if column in (-1, COLUMNS):
                kind = "edge"
            elif row == -1:
                kind = "below"
            elif row == ROWS:
                kind = "above"
            else:
                kind = "bit"
            place = db.Trans(column_x(column), row_y(row))
            top.insert(db.CellInstArray(kinds[kind].cell_index(), place))

    # wordline heads at the left end; the dummy rows' wordlines go to the vss line
    for row in rows:
        y = row_y(row)
        insert(top, layout, GATPOLY, box(-600, y - 65, 0, y + 65))
        insert(top, layout, GATPOLY, box(-600, y - 150, -300, y + 150))
        insert(top, layout, CONT, box(-530, y - 80, -370, y + 80))
        pad = box(-600, y - 150, -300, y + 150)
        insert(top, layout, METAL1, pad)
        if row in (-1, ROWS):
            insert(top, layout, VIA1, box(-545, y - 95, -355, y + 95))
            insert(top, layout, METAL2, box(-600, y - 100, 100, y + 100))
        else:
            label(top, layout, METAL1_PIN, METAL1_TEXT, pad, f"WL{row}")

    # tie rows: a substrate tie at every vss line, a well tie at every vdda line
    for low in (-660, high + 360):
        high_edge = low + 300
        for line in range(COLUMNS + 3):
            x = line * WIDTH
            insert(top, layout, ACTIV, box(x - 510, low, x + 510, high_edge))
            insert(top, layout, PSD, box(x - 540, low - 30, x + 540, high_edge + 30))
            for offset in (-340, 0, 340):
                insert(top, layout, CONT, box(x + offset - 80, low + 70, x + offset + 80, high_edge - 70))
            insert(top, layout, METAL1, box(x - 470, low + 45, x + 470, high_edge - 45))
            insert(top, layout, VIA1, box(x - 95, low + 55, x + 95, high_edge - 55))
        for column in columns:
            x = column_x(column) + CENTER_X
            insert(top, layout, ACTIV, box(x - 235, low, x + 235, high_edge))
            insert(top, layout, CONT, box(x - 80, low + 70, x + 80, high_edge - 70))
            insert(top, layout, METAL1, box(x - 215, low + 45, x + 215, high_edge - 45))
            insert(top, layout, VIA1, box(x - 95, low + 55, x + 95, high_edge - 55))

    # wells and p+ implant carried past the outer rows over the tie rows
    for column in columns:
        x = column_x(column)
        insert(top, layout, NWELL, box(x + 750, -900, x + WIDTH - 750, high + 900))
        insert(top, layout, PSD, box(x + CENTER_X - 375, -330, x + CENTER_X + 375, 0))
        insert(top, layout, PSD, box(x + CENTER_X - 375, high, x + CENTER_X + 375, high + 330))

    # vss and vdda buses on metal3 at both ends, then the bitlines out at the top
    buses = {"VSS": (600, 1200), "VDDA": (1600, 2200)}
    for name, (near, far) in buses.items():
        for y1, y2, end in ((-far, -near, "bottom"), (high + near, high + far, "top")):
            bus = box(-100, y1, right + 100, y2)
            insert(top, layout, METAL3, bus)
            if end == "top":
                tag = box(-100, y1, 900, y2)
                label(top, layout, METAL3_PIN, METAL3_TEXT, tag, name)
    for line in range(COLUMNS + 3):
        x = line * WIDTH
        near, far = buses["VSS"]
        insert(top, layout, METAL2, box(x - 100, -far, x + 100, 0))
        insert(top, layout, METAL2, box(x - 100, high, x + 100, high + far))
        middle = (near + far) // 2
        for y in (-middle, high + middle):
            insert(top, layout, VIA2, box(x - 95, y - 95, x + 95, y + 95))
    for column in columns:
        x = column_x(column) + CENTER_X
        near, far = buses["VDDA"]
        insert(top, layout, METAL2, box(x - 100, -far, x + 100, 0))
        insert(top, layout, METAL2, box(x - 100, high, x + 100, high + far))
        middle = (near + far) // 2
        for y in (-middle, high + middle):
            insert(top, layout, VIA2, box(x - 95, y - 95, x + 95, y + 95))
    for column in range(COLUMNS):
        x = column_x(column)
        for name, left in ((f"BL{column}", 310), (f"BLB{column}", WIDTH - 510)):
            insert(top, layout, METAL2, box(x + left, high, x + left + 200, high + 2600))
            tag = box(x + left, high + 2300, x + left + 200, high + 2600)
            label(top, layout, METAL2_PIN, METAL2_TEXT, tag, name)

    # chip fill is kept off the whole macro, because fill between the cells would sit off their pitch
    # and add coupling that the extracted array does not have. The nofill layers of Activ, GatPoly and
    # Metal1 to Metal3 are left out, because Magic reads them as obstructions that take the place of
    # empty space and drop most of the extracted coupling. Activ and GatPoly fill keeps clear of the
    # cells by its spacing to NWell and GatPoly (AFil.c, AFil.d, GFil.d, GFil.e).
    outline = top.bbox()
    for layer in (NOMETFILLER, *NOFILL):
        insert(top, layout, layer, outline)
    return top


def main():
    target = Path(sys.argv[1])
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    main()
