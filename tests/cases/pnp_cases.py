# ==============================================================================
# pnp_cases.py  Synthetic PNP array layouts for the matching check
# ==============================================================================

import klayout.db as db
from sky130_layers import (
    DIFF, LI1, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL,
    NWELL, PNP_MARKER, PPLUS, TAP, VIA1,
)

# ------------------------------------------------------------------------------
# Geometry (dbu 0.001 um)
# ------------------------------------------------------------------------------

PITCH        = 6440
UNIT_HALF    = 3350
RING_WIDTH   = 400
WELL_HALF    = 2600
BASE_HALF    = 2300
DIFF_HALF    = 1000
EMITTER_HALF = 500
STRIP_OFFSET = 1500
WIRE_HALF    = 150
GUARD_SPACE  = 1000
GUARD_WIDTH  = 500

NEIGHBOURS = tuple((i, j) for j in (1, 0, -1) for i in (-1, 0, 1) if (i, j) != (0, 0))
ARRAY = tuple((i, j) for j in range(2, -3, -1) for i in range(-2, 3))
DEFAULT_LABELS = {"q1": "e1", "q2": "e2", "vss": "vss"}


def ring_boxes(inner_x, inner_y, width, gap=False, joint=None):
    """Four sides of a ring; joint shortens the top side so that it meets the
    right side only along that many dbu of the right side's left edge."""
    outer_x = inner_x + width
    outer_y = inner_y + width
    top = db.Box(-outer_x, inner_y, outer_x, outer_y)
    right_top = inner_y
    if joint is not None:
        top = db.Box(-outer_x, inner_y, inner_x, outer_y)
        right_top = inner_y + joint
    boxes = [
        db.Box(-outer_x, -outer_y, outer_x, -inner_y),
        top,
        db.Box(-outer_x, -inner_y, -inner_x, inner_y),
    ]
    if gap:
        boxes.append(db.Box(inner_x, -inner_y, outer_x, -500))
        boxes.append(db.Box(inner_x, 500, outer_x, right_top))
    else:
        boxes.append(db.Box(inner_x, -inner_y, outer_x, right_top))
    return boxes


def side_contacts(half):
    """One licon in the middle of each side of a square ring of outer half size."""
    middle = half - RING_WIDTH // 2
    return [db.Box(x - 85, y - 85, x + 85, y + 85)
            for x, y in ((-middle, 0), (middle, 0), (0, -middle), (0, middle))]


def label_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def make_unit(layout, emitter_half=DIFF_HALF, base_tied=True):
    """Stand-in unit: marker, collector ring, base ring in an n-well, emitter.

    The base ring is strapped to the collector ring on the left in li1, as
    layout/pnp_array.tcl does for the kit's unit.
    """
    unit = layout.create_cell(f"pnp_unit_{emitter_half}_{base_tied}")
    shapes = {gds: unit.shapes(layout.layer(*gds)) for gds in (PNP_MARKER, NWELL, DIFF, TAP, LICON, LI1, MCON, MET1)}
    shapes[PNP_MARKER].insert(db.Box(-UNIT_HALF, -UNIT_HALF, UNIT_HALF, UNIT_HALF))
    shapes[NWELL].insert(db.Box(-WELL_HALF, -WELL_HALF, WELL_HALF, WELL_HALF))
    for half in (UNIT_HALF, BASE_HALF):
        for box in ring_boxes(half - RING_WIDTH, half - RING_WIDTH, RING_WIDTH):
            shapes[TAP].insert(box)
            shapes[LI1].insert(box)
        for box in side_contacts(half):
            shapes[LICON].insert(box)
    if base_tied:
        shapes[LI1].insert(db.Box(-UNIT_HALF + RING_WIDTH // 2, -WIRE_HALF, -BASE_HALF + RING_WIDTH // 2, WIRE_HALF))

    shapes[DIFF].insert(db.Box(-emitter_half, -emitter_half, emitter_half, emitter_half))
    pad = db.Box(-EMITTER_HALF, -EMITTER_HALF, EMITTER_HALF, EMITTER_HALF)
    shapes[LICON].insert(db.Box(-85, -85, 85, 85))
    shapes[LI1].insert(pad)
    shapes[MCON].insert(db.Box(-85, -85, 85, 85))
    shapes[MET1].insert(pad)
    return unit


def make_dummy(layout, unit, tied=True):
    """Unit with its emitter strapped to the base and collector rings in li1."""
    dummy = layout.create_cell(f"pnp_dummy_{unit.name}_{tied}")
    dummy.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    if tied:
        dummy.shapes(layout.layer(*LI1)).insert(db.Box(0, -WIRE_HALF, UNIT_HALF - RING_WIDTH // 2, WIRE_HALF))
    return dummy


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def write_pnp_array(path, q1=((0, 0),), q2=NEIGHBOURS, moves=None, missing=(), extra=(),
                    ring_gap=False, ring_joint=None, ring_tie=True, ring_pplus=True, labels=None,
                    second_top=False, pitch_x=PITCH, pitch_y=PITCH, floating=(), untied=(),
                    small_emitter=(), base_open=()):
    """Write a 5 x 5 PNP array around Q1 at (0, 0) to path.

    q1, q2         grid positions (i, j) of the units wired to the Q1 and Q2 labels
    moves          {(i, j): (dx, dy)} shift of single units in dbu
    missing        grid positions left empty
    extra          further dummy positions, which can lie outside the guard ring
    ring_joint     length in dbu along which the top side of the guard ring tap meets its right side
    ring_tie       licon between the guard ring tap and its li1
    labels         net names for keys q1, q2 and vss as a name, a list of names or None
    pitch_x        unit pitch along x in dbu (at 6440 the collector rings abut)
    pitch_y        unit pitch along y in dbu
    floating       positions of units whose emitter goes nowhere
    untied         dummy positions without the strap from emitter to base and collector
    small_emitter  positions of units whose emitter diffusion is 10 nm smaller on every side
    base_open      positions of active units without the strap from base to collector
    """
    moves = moves or {}
    names = dict(DEFAULT_LABELS)
    names.update(labels or {})

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pnp_array")
    # Variants are made when first used, so no unused cell becomes a second top cell.
    cells = {}

    def cell_for(emitter_half, dummy, tied):
        key = (emitter_half, dummy, tied)
        if key not in cells:
            if not dummy:
                cells[key] = make_unit(layout, emitter_half, tied)
            else:
                cells[key] = make_dummy(layout, cell_for(emitter_half, False, True), tied)
        return cells[key]

    shapes = {gds: top.shapes(layout.layer(*gds)) for gds in (TAP, LICON, PPLUS, LI1, MCON, MET1, VIA1, MET2)}

    guard_x = 2 * pitch_x + UNIT_HALF + GUARD_SPACE
    guard_y = 2 * pitch_y + UNIT_HALF + GUARD_SPACE
    bus_y = guard_y + GUARD_WIDTH + 1500

    positions = [position for position in ARRAY + tuple(extra) if position not in missing]
    q2_strips = []
    q1_strips = []
    for position in positions:
        i, j = position
        dx, dy = moves.get(position, (0, 0))
        x = i * pitch_x + dx
        y = j * pitch_y + dy
        active = position in q1 or position in q2
        emitter_half = DIFF_HALF - 10 if position in small_emitter else DIFF_HALF
        dummy = not active and position not in floating
        cell = cell_for(emitter_half, dummy, position not in (untied if dummy else base_open))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        if not active:
            continue

        # Emitter up to met2 and out to a bus outside the guard ring
        shapes[VIA1].insert(db.Box(x - 75, y - 75, x + 75, y + 75))
        shapes[MET2].insert(db.Box(x - 300, y - 300, x + 300, y + 300))
        if position in q1:
            strip = x - STRIP_OFFSET
            shapes[MET2].insert(db.Box(strip - WIRE_HALF, y - WIRE_HALF, x, y + WIRE_HALF))
            shapes[MET2].insert(db.Box(strip - WIRE_HALF, -bus_y, strip + WIRE_HALF, y + WIRE_HALF))
            q1_strips.append(strip)
        else:
            strip = x + STRIP_OFFSET
            shapes[MET2].insert(db.Box(x, y - WIRE_HALF, strip + WIRE_HALF, y + WIRE_HALF))
            shapes[MET2].insert(db.Box(strip - WIRE_HALF, y - WIRE_HALF, strip + WIRE_HALF, bus_y))
            q2_strips.append(strip)

    # Collector rings joined in li1 where a wider pitch keeps them apart
    reach = UNIT_HALF - RING_WIDTH
    for i, j in ARRAY:
        x, y = i * pitch_x, j * pitch_y
        if i < 2:
            shapes[LI1].insert(db.Box(x + reach, y + 2000, x + pitch_x - reach, y + 2300))
        if j < 2:
            shapes[LI1].insert(db.Box(x - 2300, y + reach, x - 2000, y + pitch_y - reach))

    met2_labels = top.shapes(layout.layer(*MET2_LABEL))
    for strips, bus, key in ((q2_strips, bus_y, "q2"), (q1_strips, -bus_y, "q1")):
        if not strips:
            continue
        shapes[MET2].insert(db.Box(min(strips) - WIRE_HALF, bus - 250, max(strips) + WIRE_HALF, bus + 250))
        for name in label_list(names[key]):
            met2_labels.insert(db.Text(name, db.Trans(min(strips), bus)))

    # Guard ring, tied to the collector rings through li1 straps
    for box in ring_boxes(guard_x, guard_y, GUARD_WIDTH, gap=ring_gap, joint=ring_joint):
        shapes[TAP].insert(box)
    for box in ring_boxes(guard_x, guard_y, GUARD_WIDTH):
        shapes[LI1].insert(box)
        shapes[MET1].insert(box)
    if ring_pplus:
        for box in ring_boxes(guard_x - 100, guard_y - 100, GUARD_WIDTH + 200):
            shapes[PPLUS].insert(box)
    middle = guard_x + GUARD_WIDTH // 2
    shapes[MCON].insert(db.Box(-middle - 85, -85, -middle + 85, 85))
    if ring_tie:
        shapes[LICON].insert(db.Box(-middle - 85, 400, -middle + 85, 570))
    edge = 2 * pitch_x + UNIT_HALF - RING_WIDTH // 2
    for side in (-1, 1):
        shapes[LI1].insert(db.Box(min(side * edge, side * middle), -WIRE_HALF,
                                  max(side * edge, side * middle), WIRE_HALF))
    for name in label_list(names["vss"]):
        top.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(name, db.Trans(-middle, 0)))

    if second_top:
        spare = layout.create_cell("spare")
        spare.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))

    layout.write(str(path))
    return path


def write_without_units(path):
    """Write a valid GDS that holds metal but no PNP marker."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("no_units")
    top.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 6700, 6700))
    top.shapes(layout.layer(*TAP)).insert(db.Box(0, 0, 400, 6700))
    layout.write(str(path))
    return path
