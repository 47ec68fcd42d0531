# ==============================================================================
# pnp_patches.py  Patched copies of the built PNP array
# ==============================================================================

import klayout.db as db
from sky130_layers import MCON, PNP_MARKER, TAP, VIA1

# ------------------------------------------------------------------------------
# Geometry of layout/pnp_array.tcl (dbu 0.001 um)
# ------------------------------------------------------------------------------

PITCH       = 6440
LANDING     = PITCH // 2
GUARD_INNER = 16600
GUARD_OUTER = 17300
TOP_CELL    = "pnp_array"


def centre(i, j):
    return i * PITCH, j * PITCH


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(TOP_CELL)


def instance_at(top, i, j):
    x, y = centre(i, j)
    found = [instance for instance in top.each_inst() if instance.bbox().center() == db.Point(x, y)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} units centred at ({i}, {j})")
    return found[0]


def erase_inside(layout, top, gds, box):
    shapes = top.shapes(layout.layer(*gds))
    doomed = [shape for shape in shapes.each() if box.contains(shape.bbox().p1) and box.contains(shape.bbox().p2)]
    if not doomed:
        raise ValueError(f"no {gds[0]}/{gds[1]} shape inside {box}")
    for shape in doomed:
        shapes.erase(shape)


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def via1_removed(layout, top, positions=((-1, 1), (1, -1))):
    """Take the via1 out from under the emitter landing of each Q2 unit listed."""
    for i, j in positions:
        x, y = centre(i, j)
        erase_inside(layout, top, VIA1, db.Box(x - 600, y + LANDING - 600, x + 600, y + LANDING + 600))


def dummy_moved(layout, top, i, j, dx=1290):
    """Move one dummy and the top-level shapes wholly inside its marker along x."""
    instance = instance_at(top, i, j)
    outline = instance.bbox()
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        inside = [shape for shape in shapes.each() if outline.contains(shape.bbox().p1) and outline.contains(shape.bbox().p2)]
        for shape in inside:
            shape.transform(db.Trans(dx, 0))
    instance.transform(db.Trans(dx, 0))


def dummy_tie_removed(layout, top, i=2, j=2):
    """Take out the mcon that joins a dummy's emitter spoke to its collector ring."""
    x, y = centre(i, j)
    erase_inside(layout, top, MCON, db.Box(x - 600, y + 2500, x + 600, y + 3400))


def guard_corner_point(layout, top):
    """Shorten the top side of the guard ring tap so it meets the right side at one point."""
    shapes = top.shapes(layout.layer(*TAP))
    side = db.Box(-GUARD_OUTER, GUARD_INNER, GUARD_OUTER, GUARD_OUTER)
    found = [shape for shape in shapes.each() if shape.bbox() == side]
    if len(found) != 1:
        raise ValueError(f"{len(found)} top sides of the guard ring tap")
    found[0].box = db.Box(-GUARD_OUTER, GUARD_INNER, GUARD_INNER, GUARD_OUTER)


def device_moved(layout, top, i=1, j=1, dx=45):
    """Move one unit's device by dx and leave its PNP marker where it was."""
    instance = instance_at(top, i, j)
    kit_cell = instance.cell
    bare = layout.create_cell(kit_cell.name + "_bare")
    bare.copy_shapes(kit_cell)
    bare.clear(layout.layer(*PNP_MARKER))
    marker = db.Region(kit_cell.begin_shapes_rec(layout.layer(*PNP_MARKER))).transformed(instance.trans)
    top.shapes(layout.layer(*PNP_MARKER)).insert(marker)
    top.insert(db.CellInstArray(bare.cell_index(), db.Trans(dx, 0) * instance.trans))
    instance.delete()


PATCHES = {
    "via1_removed":       via1_removed,
    "dummy_moved_1_-2":   lambda layout, top: dummy_moved(layout, top, 1, -2),
    "dummy_moved_-1_2":   lambda layout, top: dummy_moved(layout, top, -1, 2),
    "dummy_tie_removed":  dummy_tie_removed,
    "guard_corner_point": guard_corner_point,
    "device_moved":       device_moved,
}


def write_patched(built, path, name):
    layout, top = read(built)
    PATCHES[name](layout, top)
    layout.write(str(path))
    return path
