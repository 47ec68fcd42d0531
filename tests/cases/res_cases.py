# ==============================================================================
# res_cases.py  Synthetic resistor array layouts for the matching check
# ==============================================================================

import klayout.db as db
from sky130_layers import (
    LI1, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, MET2_PIN,
    MET3, MET3_LABEL, MET3_PIN, MET4, MET4_LABEL, MET4_PIN,
    NPC, POLY, POLY_RES, PPLUS, RPM, TAP, VIA1, VIA2, VIA3,
)

# ------------------------------------------------------------------------------
# Geometry (dbu 0.001 um)
# ------------------------------------------------------------------------------

BODY_HALF_WIDTH  = 1425
BODY_HALF_LENGTH = 5000
HEAD_LENGTH      = 2080
PITCH_X          = 4500
PITCH_Y          = 20000
STUB_FIRST       = -1000
STUB_STEP        = 400
WIRE_HALF        = 50
TRACK_SPACE      = 2000
TRACK_STEP       = 400
GUARD_SPACE      = 2000
GUARD_WIDTH      = 500

# Rows from the top, one token per unit: d dummy, . empty slot, x an active
# unit wired to nothing, or the resistor (1a, 1b, 2a, 2b, 3).  The rows are
# point-symmetric, so every resistor has its centroid at the array centre
# with a = 2, b = 6 and tap_units = 2.
PLAN = (
    "d 1a 2a 1b 3 2b 2a 1a d",
    "d 1a 2a 2b 3 1b 2a 1a d",
)
ACTIVE_ENDS = (
    "1a d 2a 1b 3 2b 2a d 1a",
    "1a d 2a 2b 3 1b 2a d 1a",
)
DESIGN = {"a": 2, "b": 6, "tap_units": 2}

# The design's pattern is drawn from [resistor] as well. With a 10.16 um
# unit (a 10 um body, as drawn here) it is PLAN's 2 rows of 9 with one dummy
# at each row end, and with a 0.51 um unit it is SPARE_PLAN's 3 rows of 8,
# where the spare dummies stand next to the row ends.
UNIT_LENGTH_UM  = 10.16
SPARE_LENGTH_UM = 0.51
SPARE_PLAN = (
    "d 3 2b 1b 2a 1a d d",
    "d d 1a 2a 2a 1a d d",
    "d d 1a 2a 1b 2b 3 d",
)

RESISTORS = (
    ("1a", "vref", "tap1"),
    ("1b", "tap1", "e1"),
    ("2a", "vref", "tap2"),
    ("2b", "tap2", "y"),
    ("3",  "y",    "e2"),
)


def label_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def write_design(path, a=DESIGN["a"], b=DESIGN["b"], tap_units=DESIGN["tap_units"], length_um=UNIT_LENGTH_UM,
                 text=None):
    if text is None:
        text = (f"[core]\na = {a}\nb = {b}\ntap_units = {tap_units}\n\n"
                f"[resistor]\ndevice = \"sky130_fd_pr__res_high_po_2p85\"\nwidth_um = 2.85\nlength_um = {length_um}\n")
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------------------

def make_unit(layout):
    """Stand-in res_high_po unit: body, a head with contacts at each end."""
    unit = layout.create_cell("res_unit")
    length = BODY_HALF_LENGTH + HEAD_LENGTH
    unit.shapes(layout.layer(*POLY_RES)).insert(
        db.Box(-BODY_HALF_WIDTH, -BODY_HALF_LENGTH, BODY_HALF_WIDTH, BODY_HALF_LENGTH))
    unit.shapes(layout.layer(*POLY)).insert(db.Box(-BODY_HALF_WIDTH, -length, BODY_HALF_WIDTH, length))
    unit.shapes(layout.layer(*RPM)).insert(db.Box(-1625, -length - 200, 1625, length + 200))
    unit.shapes(layout.layer(*PPLUS)).insert(db.Box(-1535, -length - 110, 1535, length + 110))
    unit.shapes(layout.layer(*NPC)).insert(db.Box(-1520, -length - 95, 1520, length + 95))
    for side in (1, -1):
        near = side * (BODY_HALF_LENGTH + 80)
        far = side * (length - 80)
        head = db.Box(-BODY_HALF_WIDTH, min(near, far), BODY_HALF_WIDTH, max(near, far))
        unit.shapes(layout.layer(*LI1)).insert(head)
        unit.shapes(layout.layer(*MET1)).insert(head)
        for x in (-1065, -355, 355, 1065):
            unit.shapes(layout.layer(*LICON)).insert(db.Box(x - 95, head.bottom + 80, x + 95, head.top - 80))
        for x in range(-1260, 1261, 360):
            unit.shapes(layout.layer(*MCON)).insert(db.Box(x - 85, head.center().y - 85, x + 85, head.center().y + 85))
    return unit


def head_y(y, head):
    middle = BODY_HALF_LENGTH + HEAD_LENGTH // 2
    return y + middle if head == 0 else y - middle


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def write_res_array(path, plan=PLAN, moves=None, labels=None, shorts=(), cuts=(), wires=None,
                    ring=True, ring_pplus=True, ring_tied=True, label_layer="met2", metal4_bridge=()):
    """Write a resistor array of rows of vertical units to path.

    plan         rows from the top, tokens as in PLAN
    moves        {(row, column): (dx, dy)} shift of single units in dbu
    labels       {port: name, list of names or None} to replace a port label
    shorts       (row, column) of units with a met1 strap across their heads
    cuts         (resistor, link) series links left open, link 0 the first
    wires        {(row, column): (top net, bottom net)} for x units, a net being
                 a port, vss, "<resistor>_<link>" or None for an open head
    ring_tied    the guard ring carries the vss label and the dummy wiring
    label_layer  met2 (labels on the tracks), met3 (on a met3 landing) or met4
                 (on a met4 landing over met3)
    metal4_bridge  ports whose tracks are joined by a met4 bar through via3
    """
    moves = moves or {}
    wires = wires or {}
    names = {port: port for port in ("vref", "tap1", "e1", "tap2", "y", "e2", "vss")}
    names.update(labels or {})

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("res_array")
    unit = make_unit(layout)
    shapes = {gds: top.shapes(layout.layer(*gds))
              for gds in (TAP, PPLUS, LICON, LI1, MCON, MET1, VIA1, MET2, MET2_PIN, VIA2, MET3, VIA3, MET4)}

    rows = [row.split() for row in plan]
    columns = max(len(row) for row in rows)
    assert len(rows) <= 3, "three rows at most, six stubs fit in one column"

    # Units and their heads
    nets = {}
    extra = []
    members = {name: [] for name, _, _ in RESISTORS}
    for row, tokens in enumerate(rows):
        for column, token in enumerate(tokens):
            if token == ".":
                continue
            dx, dy = moves.get((row, column), (0, 0))
            x = (2 * column - (columns - 1)) * PITCH_X // 2 + dx
            y = ((len(rows) - 1) - 2 * row) * PITCH_Y // 2 + dy
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
            heads = [(x + STUB_FIRST + STUB_STEP * (2 * row + head), head_y(y, head)) for head in (0, 1)]
            if token == "d":
                nets.setdefault("vss", []).extend(heads)
            elif token in members:
                members[token].append(heads)
            elif token == "x":
                for head, net in zip(heads, wires.get((row, column), (None, None))):
                    if net is not None:
                        extra.append((net, head))
            if (row, column) in shorts:
                shapes[MET1].insert(db.Box(x - 1400, head_y(y, 1), x - 1200, head_y(y, 0)))

    # Series chains, top head in and bottom head out
    for name, start, end in RESISTORS:
        chain = members[name]
        if not chain:
            continue
        nets.setdefault(start, []).append(chain[0][0])
        nets.setdefault(end, []).append(chain[-1][1])
        for link in range(len(chain) - 1):
            if (name, link) in cuts:
                nets[f"{name}_cut_{link}_top"] = [chain[link][1]]
                nets[f"{name}_cut_{link}_bottom"] = [chain[link + 1][0]]
            else:
                nets[f"{name}_{link}"] = [chain[link][1], chain[link + 1][0]]
    for net, head in extra:
        nets.setdefault(net, []).append(head)

    # Stubs up to one met2 track per net
    array_top = (len(rows) - 1) * PITCH_Y // 2 + BODY_HALF_LENGTH + HEAD_LENGTH + 1000
    left = -(columns - 1) * PITCH_X // 2 - 2 * PITCH_X
    right = -left
    tracks = {}
    for index, (net, heads) in enumerate(sorted(nets.items())):
        track_y = array_top + TRACK_SPACE + index * TRACK_STEP
        tracks[net] = track_y
        for x, y in heads:
            shapes[VIA1].insert(db.Box(x - 75, y - 75, x + 75, y + 75))
            shapes[MET2].insert(db.Box(x - 100, y - 100, x + 100, y + 100))
            shapes[VIA2].insert(db.Box(x - 50, y - 50, x + 50, y + 50))
            shapes[MET3].insert(db.Box(x - WIRE_HALF, y - 50, x + WIRE_HALF, track_y + 100))
            if not net.startswith(tuple(f"{name}_cut" for name, _, _ in RESISTORS)):
                shapes[VIA2].insert(db.Box(x - 50, track_y - 50, x + 50, track_y + 50))
        low = min(x for x, _ in heads) - 100
        high = max(x for x, _ in heads) + 100
        if net == "vss":
            low = left
        elif net in names:
            low = min(low, left + PITCH_X)
        shapes[MET2].insert(db.Box(low, track_y - WIRE_HALF, high, track_y + WIRE_HALF))

    # Port labels at the left end of their tracks
    for port in ("vref", "tap1", "e1", "tap2", "y", "e2"):
        if port not in tracks:
            continue
        x, y = left + PITCH_X, tracks[port]
        for name in label_list(names[port]):
            if label_layer in ("met3", "met4"):
                shapes[VIA2].insert(db.Box(x - 50, y - 50, x + 50, y + 50))
                shapes[MET3].insert(db.Box(x - 150, y - 150, x + 150, y + 150))
                pin, label = (MET3_PIN, MET3_LABEL)
                if label_layer == "met4":
                    shapes[VIA3].insert(db.Box(x - 50, y - 50, x + 50, y + 50))
                    shapes[MET4].insert(db.Box(x - 150, y - 150, x + 150, y + 150))
                    pin, label = (MET4_PIN, MET4_LABEL)
                top.shapes(layout.layer(*pin)).insert(db.Box(x - 150, y - 150, x + 150, y + 150))
                top.shapes(layout.layer(*label)).insert(db.Text(name, db.Trans(x, y)))
            else:
                shapes[MET2_PIN].insert(db.Box(x - 100, y - WIRE_HALF, x + 100, y + WIRE_HALF))
                top.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(name, db.Trans(x, y)))

    # Bar on met4 across the listed port tracks, between their labels and
    # the first column
    if metal4_bridge:
        x = left + PITCH_X + PITCH_X // 2
        ys = [tracks[port] for port in metal4_bridge]
        for y in ys:
            shapes[VIA2].insert(db.Box(x - 50, y - 50, x + 50, y + 50))
            shapes[MET3].insert(db.Box(x - 150, y - 150, x + 150, y + 150))
            shapes[VIA3].insert(db.Box(x - 50, y - 50, x + 50, y + 50))
        shapes[MET4].insert(db.Box(x - 150, min(ys) - 150, x + 150, max(ys) + 150))

    # Guard ring of tap, li1 and met1, tied to the vss track at its left side
    if ring:
        inner_x = right + GUARD_SPACE
        inner_y = max(tracks.values(), default=array_top) + GUARD_SPACE
        outer_x = inner_x + GUARD_WIDTH
        outer_y = inner_y + GUARD_WIDTH
        ring_region = (db.Region(db.Box(-outer_x, -outer_y, outer_x, outer_y))
                       - db.Region(db.Box(-inner_x, -inner_y, inner_x, inner_y)))
        shapes[TAP].insert(ring_region)
        shapes[LI1].insert(ring_region)
        shapes[MET1].insert(ring_region)
        if ring_pplus:
            shapes[PPLUS].insert(ring_region.sized(100))
        middle = inner_x + GUARD_WIDTH // 2
        for x in (-middle, middle):
            for y in range(-inner_y + 500, inner_y - 499, 2000):
                shapes[LICON].insert(db.Box(x - 85, y - 85, x + 85, y + 85))
                shapes[MCON].insert(db.Box(x - 85, y - 85, x + 85, y + 85))
        if ring_tied and "vss" in tracks:
            y = tracks["vss"]
            shapes[MET2].insert(db.Box(-middle - 100, y - WIRE_HALF, left, y + WIRE_HALF))
            shapes[VIA1].insert(db.Box(-middle - 75, y - 75, -middle + 75, y + 75))

    # vss label on the ring, or on the vss track when the ring is not tied
    if ring and ring_tied:
        layer, point = MET1_LABEL, (-middle, 0)
    elif "vss" in tracks:
        layer, point = MET2_LABEL, (left, tracks["vss"])
    else:
        layer = None
    if layer is not None:
        for name in label_list(names["vss"]):
            top.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(*point)))

    layout.write(str(path))
    return path


def write_without_units(path):
    """Write a valid GDS that holds poly and metal but no resistor body."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("no_units")
    top.shapes(layout.layer(*POLY)).insert(db.Box(0, 0, 2850, 10000))
    top.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 2850, 2000))
    layout.write(str(path))
    return path
