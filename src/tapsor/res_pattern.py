# ==============================================================================
# res_pattern.py  Common-centroid pattern of the resistor array
# ==============================================================================

import math
from dataclasses import dataclass
from fractions import Fraction

RESISTORS = ("R1a", "R1b", "R2a", "R2b", "R3")
DUMMY     = "D"

# Nets at the two ends of every chain, first at the start of row 0 and then
# at the end of the last row. R1b and R2b are chained from the emitter end
# so that each tap meets its partner on the same edge.
CHAIN_NETS = {
    "R1a": ("vref", "tap1"),
    "R1b": ("e1",   "tap1"),
    "R2a": ("vref", "tap2"),
    "R2b": ("y",    "tap2"),
    "R3":  ("y",    "e2"),
}

# ------------------------------------------------------------------------------
# Kit and drawing geometry (um)
# ------------------------------------------------------------------------------

KIT_WIDTHS = {
    0.35: "sky130_fd_pr__res_high_po_0p35",
    0.69: "sky130_fd_pr__res_high_po_0p69",
    1.41: "sky130_fd_pr__res_high_po_1p41",
    2.85: "sky130_fd_pr__res_high_po_2p85",
    5.73: "sky130_fd_pr__res_high_po_5p73",
}
# The generator draws the body 0.16 um shorter than l, and P+ poly.1a of
# the kit needs a body of 0.35 um at least.
MIN_LENGTH_UM = 0.51

# The PDK generator puts 0.48 um between the bodies of neighbouring units and
# a 2.16 um contact head at each end of a unit.
UNIT_SPACE_UM = 0.48
HEAD_UM       = 2.16

# Each row side has one metal3 track per resistor, in TRACK_ORDER from the
# body outwards and laid over the contact heads from BODY_CLEAR_UM beyond the
# body, so only the rest of the bundle reaches into the channel. The sparse
# resistors have longer links, so their tracks carry metal4 as well, over the
# slots listed in METAL4_COVER (R3 over the single-layer R1a and R2a slots).
# The lanes beside the array are metal2, except the outermost one (R3's),
# which no other track crosses and which is drawn on metal3 and metal4.
TRACK_ORDER     = ("R1b", "R2b", "R1a", "R2a", "R3")
TRACK_WIDTHS_UM = {"R1a": 0.40, "R1b": 0.40, "R2a": 0.40, "R2b": 0.40, "R3": 0.60}
METAL4_COVER    = {"R1b": ("R1b",), "R2b": ("R2b",), "R3": ("R1a", "R2a", "R3")}
LANE_WIDTHS_UM  = {"R1a": 0.40, "R1b": 0.80, "R2a": 0.40, "R2b": 0.80, "R3": 1.20}
OUTER_LANE      = "R3"
TRACK_SPACE_UM  = 0.30
BODY_CLEAR_UM   = 0.20
BAND_UM         = sum(TRACK_WIDTHS_UM.values()) + (len(RESISTORS) - 1) * TRACK_SPACE_UM
REACH_UM        = max(0.0, BODY_CLEAR_UM + BAND_UM - HEAD_UM)
CHANNEL_UM      = 2 * REACH_UM + TRACK_SPACE_UM


class PatternError(Exception):
    pass


@dataclass(frozen=True)
class ResistorDesign:
    a: int
    b: int
    tap_units: int
    device: str
    width_um: float
    length_um: float

    @property
    def counts(self):
        return {
            "R1a": self.b - self.tap_units,
            "R1b": self.tap_units,
            "R2a": self.b - self.tap_units,
            "R2b": self.tap_units,
            "R3":  self.a,
        }

    @property
    def column_pitch_um(self):
        return round(self.width_um + UNIT_SPACE_UM, 3)

    @property
    def row_pitch_um(self):
        return round(self.length_um + 2 * HEAD_UM + CHANNEL_UM, 3)


# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

def _count(table, key, section):
    value = table.get(key)
    if not isinstance(value, int) or isinstance(value, bool):
        raise PatternError(f"[{section}] {key} must be an integer number of units")
    if value <= 0:
        raise PatternError(f"[{section}] {key} = {value} must be positive")
    if value % 2:
        raise PatternError(f"[{section}] {key} = {value} is odd, and a common-centroid pair needs an even count")
    return value


def _number(table, key, section):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise PatternError(f"[{section}] {key} must be a number")
    if not math.isfinite(value):
        raise PatternError(f"[{section}] {key} = {value} is not finite")
    return float(value)


def resistor_design(design):
    core = design.get("core")
    resistor = design.get("resistor")
    if not isinstance(core, dict):
        raise PatternError("no [core] table with a, b and tap_units")
    if not isinstance(resistor, dict):
        raise PatternError("no [resistor] table with device, width_um and length_um")

    a = _count(core, "a", "core")
    b = _count(core, "b", "core")
    tap_units = _count(core, "tap_units", "core")
    if tap_units >= b:
        raise PatternError(f"[core] tap_units = {tap_units} must be less than b = {b}")

    width = _number(resistor, "width_um", "resistor")
    length = _number(resistor, "length_um", "resistor")
    device = resistor.get("device")
    kit_width = next((kit for kit in KIT_WIDTHS if math.isclose(kit, width, abs_tol=1e-9)), None)
    if kit_width is None:
        widths = ", ".join(f"{kit:g}" for kit in KIT_WIDTHS)
        raise PatternError(f"[resistor] width_um = {width:g} is not a width of the kit ({widths})")
    if device != KIT_WIDTHS[kit_width]:
        raise PatternError(f"[resistor] device {device!r} is not the {kit_width:g} um unit {KIT_WIDTHS[kit_width]}")
    if length < MIN_LENGTH_UM:
        raise PatternError(f"[resistor] length_um = {length:g} is below the kit's {MIN_LENGTH_UM:g} um")
    if abs(length * 200 - round(length * 200)) > 1e-6:
        raise PatternError(f"[resistor] length_um = {length:g} is off the 0.005 um grid")

    return ResistorDesign(a, b, tap_units, device, kit_width, length)


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def choose_grid(units, column_pitch, row_pitch):
    """Rows and active columns of the most nearly square array."""
    if units <= 0 or units % 2:
        raise PatternError(f"{units} units cannot form point-symmetric pairs")
    best = None
    for rows in range(1, units + 1):
        columns = -(-units // rows)
        if rows % 2 and columns % 2:
            columns += 1
        width = (columns + 2) * column_pitch
        height = rows * row_pitch
        score = (round(abs(math.log(width / height)), 9), rows * columns - units, rows)
        if best is None or score < best[0]:
            best = (score, rows, columns)
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Interleaving
# ------------------------------------------------------------------------------

def _spare_positions(rows, columns, spares):
    """Spare positions of the first half, at the left ends of its rows."""
    first_half_rows = (rows + 1) // 2
    depth_limit = {row: columns for row in range(first_half_rows)}
    if rows % 2:
        depth_limit[rows // 2] = columns // 2
    positions = []
    depth = 0
    while len(positions) < spares:
        placed = False
        for row in range(first_half_rows):
            if len(positions) == spares:
                break
            if depth < depth_limit[row]:
                positions.append((row, depth))
                placed = True
        if not placed:
            raise PatternError(f"{spares * 2} spare positions do not fit {rows} x {columns}")
        depth += 1
    return set(positions)


def _round_robin(weights, slots):
    """Smooth weighted round-robin: each resistor is picked in proportion to its weight."""
    total = sum(weights.values())
    credit = {name: 0 for name in weights}
    order = []
    for _ in range(slots):
        for name in credit:
            credit[name] += weights[name]
        pick = max(credit, key=lambda name: credit[name])
        credit[pick] -= total
        order.append(pick)
    return order


def interleave(counts, rows, columns):
    """Rows of resistor names, each with one end dummy on either side.

    Position (r, c) and (rows-1-r, columns-1-c) always hold the same name, so
    every resistor's centroid lies on the centre of the array.
    """
    if set(counts) != set(RESISTORS):
        raise PatternError(f"counts must name exactly {', '.join(RESISTORS)}")
    for name, count in counts.items():
        if count <= 0 or count % 2:
            raise PatternError(f"{name} has {count} units, and needs a positive even count")
    units = sum(counts.values())
    spares = rows * columns - units
    if spares < 0:
        raise PatternError(f"{units} units do not fit {rows} x {columns}")
    if spares % 2:
        raise PatternError(f"{rows} x {columns} leaves an odd number of spare positions")

    half = rows * columns // 2
    spare = _spare_positions(rows, columns, spares // 2)
    first = [(row, column) for row in range(rows) for column in range(columns)][:half]
    active = [position for position in first if position not in spare]
    names = _round_robin({name: counts[name] // 2 for name in RESISTORS}, len(active))

    grid = [[DUMMY] * columns for _ in range(rows)]
    for (row, column), name in zip(active, names):
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    return [[DUMMY] + row + [DUMMY] for row in grid]


def pattern_for(resistors):
    counts = resistors.counts
    rows, columns = choose_grid(sum(counts.values()), resistors.column_pitch_um, resistors.row_pitch_um)
    return interleave(counts, rows, columns)


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def chain_order(pattern):
    """Units of every resistor in the order of its chain.

    Even rows are walked left to right and odd rows right to left, and the
    chain of each resistor follows that walk from row 0 to the last row.
    """
    chains = {name: [] for name in RESISTORS}
    for row, names in enumerate(pattern):
        columns = range(len(names)) if row % 2 == 0 else range(len(names) - 1, -1, -1)
        for column in columns:
            if names[column] != DUMMY:
                chains[names[column]].append((row, column))
    return chains


def centroid(pattern, name):
    places = [(row, column) for row, names in enumerate(pattern) for column, unit in enumerate(names) if unit == name]
    return (Fraction(sum(row for row, _ in places), len(places)),
            Fraction(sum(column for _, column in places), len(places)))
