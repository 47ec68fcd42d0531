# ==============================================================================
# res_patches.py  Patched copies of the built resistor array
# ==============================================================================

import klayout.db as db
from sky130_layers import LI1, LICON, MCON, MET1, NPC, POLY, POLY_RES, PPLUS, RPM

# ------------------------------------------------------------------------------
# Geometry of layout/res_array.tcl (dbu 0.001 um)
# ------------------------------------------------------------------------------

COLUMN_PITCH = 3330
ROW_PITCH    = 23310
UNIT_CENTRE  = (1425, 9985)
TOP_CELL     = "res_array"

# Deliberate test bugs: the R2a unit in row 3, column 3 of the pattern has
# its body drawn 2 % narrower or 2 % longer than every other unit.
ROW    = 3
COLUMN = 3

HEAD_LAYERS = (LICON, LI1, MCON, MET1)
BODY_LAYERS = (POLY, POLY_RES, RPM, PPLUS, NPC)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(TOP_CELL)


def instance_at(top, row, column):
    centre = db.Point(UNIT_CENTRE[0] + column * COLUMN_PITCH, UNIT_CENTRE[1] + row * ROW_PITCH)
    found = [instance for instance in top.each_inst() if instance.trans.disp == db.Vector(centre)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} units placed at row {row}, column {column}")
    return found[0]


def own_copy(layout, top, row, column, suffix):
    """Give the unit at row, column a cell of its own and return that cell."""
    instance = instance_at(top, row, column)
    copy = layout.create_cell(f"{instance.cell.name}_{suffix}")
    copy.copy_shapes(instance.cell)
    instance.cell_index = copy.cell_index()
    return copy


def body_box(layout, cell):
    boxes = [shape.bbox() for shape in cell.shapes(layout.layer(*POLY_RES)).each()]
    if len(boxes) != 1:
        raise ValueError(f"{len(boxes)} {POLY_RES[0]}/{POLY_RES[1]} bodies in {cell.name}")
    return boxes[0]


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def body_narrower(layout, top, row=ROW, column=COLUMN, fraction=0.02):
    """Narrow the body between the heads, which keep their width."""
    cell = own_copy(layout, top, row, column, "narrow")
    body = body_box(layout, cell)
    inset = round(body.width() * fraction / 2 / 5) * 5
    narrow = db.Box(body.left + inset, body.bottom, body.right - inset, body.top)
    for gds in (POLY, POLY_RES):
        shapes = cell.shapes(layout.layer(*gds))
        region = (db.Region(shapes) - db.Region(body)) + db.Region(narrow)
        shapes.clear()
        shapes.insert(region.merged())
    return narrow


def body_longer(layout, top, row=ROW, column=COLUMN, fraction=0.02):
    """Lengthen the body and move each head out by half the added length."""
    cell = own_copy(layout, top, row, column, "long")
    body = body_box(layout, cell)
    step = round(body.height() * fraction / 2 / 5) * 5
    centre = body.center().y
    for gds in HEAD_LAYERS + BODY_LAYERS:
        shapes = cell.shapes(layout.layer(*gds))
        for shape in list(shapes.each()):
            box = shape.bbox()
            if gds in BODY_LAYERS and box.bottom < centre < box.top:
                shape.box = db.Box(box.left, box.bottom - step, box.right, box.top + step)
            else:
                shape.transform(db.Trans(0, step if box.center().y > centre else -step))
    return body_box(layout, cell)


PATCHES = {
    "body_narrower": body_narrower,
    "body_longer":   body_longer,
}


def write_patched(built, path, name):
    layout, top = read(built)
    PATCHES[name](layout, top)
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Single units
# ------------------------------------------------------------------------------

def write_unit(path, body_half=1425, head_halves=(1425, 1425), heads=2, horizontal=False, notch=False, marked=True):
    """One vertical or horizontal unit: a body 15.81 um long between heads 2.08 um long."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")

    def put(gds, left, bottom, right, upper):
        box = db.Box(bottom, left, upper, right) if horizontal else db.Box(left, bottom, right, upper)
        top.shapes(layout.layer(*gds)).insert(box)

    put(POLY, -body_half, -7905, body_half, 7905)
    if marked:
        put(POLY_RES, -body_half, -7905, body_half, 7905)
    if notch:
        put(POLY_RES, body_half, -500, body_half + 300, 500)
    for side, half in zip((1, -1)[:heads], head_halves):
        put(POLY, -half, min(side * 7905, side * 9985), half, max(side * 7905, side * 9985))
    layout.write(str(path))
    return path


def boxes_of(path, gds):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*gds)
    region = db.Region(layout.cell("unit").shapes(index)).merged()
    return sorted(polygon.bbox().to_s() for polygon in region.each())
