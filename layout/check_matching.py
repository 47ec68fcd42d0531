# ==============================================================================
# check_matching.py  Common-centroid and guard ring check of drawn arrays
# ==============================================================================

import argparse
import math
import os
import sys
from fractions import Fraction

try:
    import klayout.db as db
except ImportError:
    print("check_matching.py: FAIL the klayout Python module cannot be imported", file=sys.stderr)
    sys.exit(1)

# The script is also loaded by path (klayout -r, tests), where its folder
# is not on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from design_inputs import (  # noqa: E402
    PORTS, RESISTORS, emitter_ratio, first_line, plural, positive_number, positive_whole, resistor_counts,
    resistor_pattern,
)
from tapsor.res_pattern import DUMMY  # noqa: E402

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

PNP_MARKER = (82, 44)
NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
POLY_RES   = (66, 13)
LICON      = (66, 44)
RPM        = (86, 20)
URPM       = (79, 20)
PPLUS      = (94, 20)
LI1        = (67, 20)
LI1_LABEL  = (67, 5)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN   = (68, 16)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN   = (70, 16)
VIA3       = (70, 44)
MET4       = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN   = (71, 16)

DEFAULT_GRID_UM  = 0.005
DEFAULT_PLACE_UM = 0.05

VSS = "vss"


class CheckError(Exception):
    """A file that cannot be judged, reported as a plain one-line FAIL."""


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def load_flat(path, top_name):
    if not os.path.exists(path):
        raise CheckError("file not found")
    if not os.path.isfile(path):
        raise CheckError("not a regular file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read layout ({first_line(error)})")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"no cell named {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise CheckError("layout holds no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{len(tops)} top cells ({names}), choose one with --top")
        top = tops[0]

    # The array is small, so it is flattened once and every later step
    # works on plain top-level shapes and a single flat netlist.
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def layer_index(layout, gds):
    return layout.layer(gds[0], gds[1])


def flat_region(layout, top, gds):
    return db.Region(top.begin_shapes_rec(layer_index(layout, gds)))


def flat_boxes(layout, top, gds):
    boxes = []
    iterator = top.begin_shapes_rec(layer_index(layout, gds))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            boxes.append(shape.bbox().transformed(iterator.trans()))
        iterator.next()
    return boxes


def flat_texts(layout, top, gds):
    texts = []
    iterator = top.begin_shapes_rec(layer_index(layout, gds))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            texts.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return texts


def grid_in_dbu(grid_um, dbu):
    steps = Fraction(grid_um).limit_denominator(10**6) / Fraction(dbu).limit_denominator(10**6)
    if steps.denominator != 1 or steps <= 0:
        raise CheckError(f"grid {grid_um} um is not a whole number of database units ({dbu} um)")
    return int(steps)


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

METAL_STACK = (
    ("li1",      LI1),
    ("mcon",     MCON),
    ("met1",     MET1),
    ("met1_pin", MET1_PIN),
    ("via1",     VIA1),
    ("met2",     MET2),
    ("met2_pin", MET2_PIN),
)
METAL_JOINTS = (
    ("li1",  "mcon"),
    ("mcon", "met1"),
    ("met1", "met1_pin"),
    ("met1", "via1"),
    ("via1", "met2"),
    ("met2", "met2_pin"),
)
METAL_LABELS = (
    (LI1_LABEL,  ("li1",)),
    (MET1_LABEL, ("met1", "met1_pin")),
    (MET1_PIN,   ("met1", "met1_pin")),
    (MET2_LABEL, ("met2", "met2_pin")),
    (MET2_PIN,   ("met2", "met2_pin")),
)

# The emitter, base and collector diffusions are conductors too, so each
# terminal of a unit is judged where it lies and not through a pad above it.
PNP_STACK = METAL_STACK + (
    ("diff",  DIFF),
    ("tap",   TAP),
    ("licon", LICON),
)
PNP_JOINTS = METAL_JOINTS + (
    ("diff",  "licon"),
    ("tap",   "licon"),
    ("licon", "li1"),
)

# The resistor body is cut out of the poly, so the two heads of a unit
# come out as two conductors.
RES_CUTS = (("heads", POLY, POLY_RES),)
RES_STACK = METAL_STACK + (
    ("tap",      TAP),
    ("licon",    LICON),
    ("via2",     VIA2),
    ("met3",     MET3),
    ("met3_pin", MET3_PIN),
    ("via3",     VIA3),
    ("met4",     MET4),
    ("met4_pin", MET4_PIN),
)
RES_JOINTS = METAL_JOINTS + (
    ("heads", "licon"),
    ("tap",   "licon"),
    ("licon", "li1"),
    ("met2",  "via2"),
    ("via2",  "met3"),
    ("met3",  "met3_pin"),
    ("met3",  "via3"),
    ("via3",  "met4"),
    ("met4",  "met4_pin"),
)
RES_LABELS = METAL_LABELS + (
    (MET3_LABEL, ("met3", "met3_pin")),
    (MET3_PIN,   ("met3", "met3_pin")),
    (MET4_LABEL, ("met4", "met4_pin")),
    (MET4_PIN,   ("met4", "met4_pin")),
)


class Nets:
    """Flat connectivity of one layer stack with label names."""

    def __init__(self, layout, top, stack, joints, labels, cuts=()):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.extractor.threads = 1

        make = self.extractor.make_layer
        self.layers = {name: make(layer_index(layout, gds), name) for name, gds in stack}
        for name, base, hole in cuts:
            region = make(layer_index(layout, base), name + "_base") - make(layer_index(layout, hole), name + "_hole")
            self.extractor.register(region, name)
            self.layers[name] = region

        connect = self.extractor.connect
        for layer in self.layers.values():
            connect(layer)
        for lower, upper in joints:
            connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

        # Every label of a net is kept, not one name chosen by the extractor,
        # because the kit's unit cell carries its own Emitter, Base and
        # Collector labels on the same nets as e1, e2 and vss.
        self.names = {}
        for gds, conductors in labels:
            for string, point in flat_texts(layout, top, gds):
                net = self.probe(conductors, point)
                if net is not None:
                    self.names.setdefault(net, set()).add(string)

    def probe(self, conductors, point):
        for name in conductors:
            net = self.extractor.probe_net(self.layers[name], point)
            if net is not None:
                return net.cluster_id
        return None

    def region_names(self, conductor, region):
        """Label names of every net under the pieces of region, None for a piece on no net."""
        found = []
        for piece in region.decompose_trapezoids_to_region().each():
            net = self.probe((conductor,), piece.bbox().center())
            found.append(None if net is None else self.names.get(net, set()))
        return found


# ------------------------------------------------------------------------------
# Shared geometry
# ------------------------------------------------------------------------------

class Unit:
    def __init__(self, box, centre_box=None):
        self.box = box
        # Centres are kept at twice their value so that odd-sized boxes
        # stay in whole database units.
        centre_box = centre_box or box
        self.x2 = centre_box.left + centre_box.right
        self.y2 = centre_box.bottom + centre_box.top
        self.role = "dummy"


class Offset:
    """Centroid of units against a reference centre, exact in doubled dbu."""

    def __init__(self, units, reference_x2, reference_y2, grid):
        self.count = len(units)
        self.x2 = sum(unit.x2 for unit in units) - self.count * reference_x2
        self.y2 = sum(unit.y2 for unit in units) - self.count * reference_y2
        self.limit2 = 2 * self.count * grid

    @property
    def passes(self):
        return abs(self.x2) <= self.limit2 and abs(self.y2) <= self.limit2

    @property
    def size(self):
        return Fraction(max(abs(self.x2), abs(self.y2)), 2 * self.count)

    def dx_nm(self, nm_per_dbu):
        return float(Fraction(self.x2, 2 * self.count)) * nm_per_dbu

    def dy_nm(self, nm_per_dbu):
        return float(Fraction(self.y2, 2 * self.count)) * nm_per_dbu

    def describe(self, subject, nm_per_dbu, grid):
        dx_nm = self.dx_nm(nm_per_dbu)
        dy_nm = self.dy_nm(nm_per_dbu)
        if abs(self.x2) > abs(self.y2):
            axis, worst = "x", dx_nm
        elif abs(self.y2) > abs(self.x2):
            axis, worst = "y", dy_nm
        else:
            axis, worst = "x and y", dx_nm
        return (f"{subject} by {abs(worst):.3f} nm in {axis} "
                f"(dx {dx_nm:+.3f} nm, dy {dy_nm:+.3f} nm, limit {grid * nm_per_dbu:.3f} nm)")


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def ring_width(ring):
    """Narrowest side of a ring, from its outline and the box of its hole."""
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return min(inner.left - outer.left, outer.right - inner.right,
               inner.bottom - outer.bottom, outer.top - inner.top)


def encloses(polygon, markers):
    for hole in range(polygon.holes()):
        inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
        if markers.not_inside(inside).is_empty():
            return True
    return False


def find_guard_ring(layout, top, units):
    markers = db.Region()
    for unit in units:
        markers.insert(unit.box)

    # Taps that touch only at a corner point stay apart, so such a ring is
    # open, as the substrate tie it stands for is.
    taps = flat_region(layout, top, TAP).merged(True, 0)
    pplus = flat_region(layout, top, PPLUS)

    rings = [polygon for polygon in taps.not_interacting(markers).each() if encloses(polygon, markers)]
    if not rings:
        return None, "guard ring is not one closed ring around every unit"

    # At double scale a shrink by one dbu less than the ring width removes
    # every joint narrower than the tap, so the ring must still enclose the
    # units afterwards.
    doubled = db.ICplxTrans(2.0)
    narrow = None
    for ring in rings:
        width = ring_width(ring)
        opened = db.Region(ring).transformed(doubled).sized(-(width - 1)).merged(True, 0)
        if not any(encloses(polygon, markers.transformed(doubled)) for polygon in opened.each()):
            narrow = (f"guard ring is closed only through a joint narrower than its tap width "
                      f"({width * layout.dbu:.3f} um)")
            continue
        if (db.Region(ring) - pplus).is_empty():
            return ring, None
        narrow = f"guard ring is not covered by p+ implant ({PPLUS[0]}/{PPLUS[1]})"
    return None, narrow


def ring_on_vss(layout, top, nets, ring):
    contacts = flat_region(layout, top, LICON) & db.Region(ring)
    for polygon in contacts.each():
        net = nets.probe(("tap",), polygon.bbox().center())
        if net is not None and VSS in nets.names.get(net, set()):
            return True
    return False


def check_guard_ring(layout, top, nets, units):
    ring, miss = find_guard_ring(layout, top, units)
    if miss:
        return [miss]
    if not ring_on_vss(layout, top, nets, ring):
        return [f"guard ring is not tied to {VSS}"]
    return []


# ------------------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------------------

def infer_pitch(coordinates, threshold):
    # Coordinates are doubled, so a threshold of one marker size groups
    # centres closer than half a unit into one column or row.
    values = sorted(set(coordinates))
    gaps = [upper - lower for lower, upper in zip(values, values[1:]) if upper - lower > threshold]
    if not gaps:
        return None
    # The lower median of the column gaps is used so that one unit moved
    # off its column does not set the pitch.
    return sorted(gaps)[(len(gaps) - 1) // 2]


def format_position(i, j):
    return f"({i}, {j})"


def join_positions(units):
    return ", ".join(format_position(*unit.position) for unit in units)


class PnpUnit(Unit):
    """A PNP marker with the terminals of the device inside it."""

    def __init__(self, marker, emitter, base, collector):
        self.emitter = emitter
        self.base = base
        self.collector = collector
        super().__init__(marker, emitter.bbox() if not emitter.is_empty() else None)
        self.position = None


def pnp_units(layout, top):
    markers = flat_boxes(layout, top, PNP_MARKER)
    if not markers:
        raise CheckError(f"no PNP units (no {PNP_MARKER[0]}/{PNP_MARKER[1]} markers)")
    diff = flat_region(layout, top, DIFF)
    tap = flat_region(layout, top, TAP)
    nwell = flat_region(layout, top, NWELL)
    units = []
    for marker in markers:
        inside = db.Region(marker)
        units.append(PnpUnit(marker, (diff & inside).merged(), (tap & nwell & inside).merged(),
                             ((tap - nwell) & inside).merged()))
    return units


def classify(unit, nets, q1_net, q2_net):
    """Role of a unit from the labels on its emitter, base and collector."""
    emitter = nets.region_names("diff", unit.emitter)
    names = set().union(*(found or set() for found in emitter)) & {q1_net, q2_net, VSS}
    if len(names) > 1:
        unit.role = "short"
        unit.short = sorted(names)
    elif None in emitter or not names:
        unit.role = "floating"
    else:
        unit.role = {q1_net: "q1", q2_net: "q2", VSS: "dummy"}[names.pop()]

    unit.tied = {}
    for terminal, region in (("base", unit.base), ("collector", unit.collector)):
        found = nets.region_names("tap", region)
        unit.tied[terminal] = bool(found) and all(names is not None and VSS in names for names in found)


def place(units, q1, pitch_x2, pitch_y2, tolerance2):
    """Grid position of every unit, None for one off the grid."""
    for unit in units:
        i = round((unit.x2 - q1.x2) / pitch_x2)
        j = round((unit.y2 - q1.y2) / pitch_y2)
        unit.error_x2 = unit.x2 - q1.x2 - i * pitch_x2
        unit.error_y2 = unit.y2 - q1.y2 - j * pitch_y2
        unit.nearest = (i, j)
        on_grid = abs(unit.error_x2) <= tolerance2 and abs(unit.error_y2) <= tolerance2
        unit.position = (i, j) if on_grid else None


def check_pnp(layout, top, options):
    dbu = layout.dbu
    nm_per_dbu = dbu * 1000.0
    grid = grid_in_dbu(options.grid, dbu)
    tolerance = grid_in_dbu(options.place_tol, dbu)
    misses = []

    units = pnp_units(layout, top)
    nets = Nets(layout, top, PNP_STACK, PNP_JOINTS, METAL_LABELS)
    for unit in units:
        classify(unit, nets, options.q1_net, options.q2_net)

    q1_units = [unit for unit in units if unit.role == "q1"]
    q2_units = [unit for unit in units if unit.role == "q2"]

    # Emitters
    no_emitter = [unit for unit in units if unit.emitter.is_empty()]
    if no_emitter:
        misses.append(f"{plural(len(no_emitter), 'marker')} without an emitter diffusion {where(no_emitter, dbu)}")
    sizes = {}
    for unit in units:
        if not unit.emitter.is_empty():
            box = unit.emitter.bbox()
            sizes.setdefault((box.width(), box.height(), unit.emitter.area()), []).append(unit)
    if len(sizes) > 1:
        listed = sorted(sizes.items(), key=lambda item: -len(item[1]))
        misses.append("emitters differ: " + ", ".join(
            f"{um(width, dbu)} x {um(height, dbu)} um, {area * dbu * dbu:.4f} um2 ({len(group)})"
            for (width, height, area), group in listed))

    # Unit count
    for unit in units:
        if unit.role == "short":
            misses.append(f"emitter on {' and '.join(unit.short)} {where([unit], dbu)}")
    if len(q1_units) != 1:
        misses.append(f"{len(q1_units)} units on {options.q1_net}, expected exactly one, "
                      "so centroid and placement were not checked")
    if len(q2_units) != options.q2_units:
        misses.append(f"{len(q2_units)} units on {options.q2_net}, design n = {options.q2_units}")

    # Centroid
    dx_nm = dy_nm = None
    if len(q1_units) == 1 and q2_units:
        q1 = q1_units[0]
        offset = Offset(q2_units, q1.x2, q1.y2, grid)
        dx_nm = offset.dx_nm(nm_per_dbu)
        dy_nm = offset.dy_nm(nm_per_dbu)
        if not offset.passes:
            misses.append(offset.describe("Q2 centroid off Q1", nm_per_dbu, grid))

    # Placement
    size = min(min(unit.box.width(), unit.box.height()) for unit in units)
    pitch_x2 = infer_pitch([unit.x2 for unit in units], size)
    pitch_y2 = infer_pitch([unit.y2 for unit in units], size)
    if len(q1_units) == 1:
        if pitch_x2 is None or pitch_y2 is None:
            misses.append("pitch cannot be inferred, units do not form rows and columns")
        else:
            place(units, q1_units[0], pitch_x2, pitch_y2, 2 * tolerance)
            misses.extend(check_placement(units, nm_per_dbu, tolerance))

    # Terminals
    floating = [unit for unit in units if unit.role == "floating"]
    if floating:
        misses.append(f"emitter on no port net {locate(floating, dbu)}")
    for terminal in ("base", "collector"):
        loose = [unit for unit in units if not unit.tied[terminal]]
        if loose:
            misses.append(f"{terminal} not on {VSS} {locate(loose, dbu)}")

    # Guard ring
    misses.extend(check_guard_ring(layout, top, nets, units))

    if misses:
        return False, "; ".join(misses)

    pitch_x = pitch_x2 * dbu / 2
    pitch_y = pitch_y2 * dbu / 2
    return True, (
        f"{len(units)} units, {len(q2_units)} Q2 (design n = {options.q2_units}), "
        f"dx {dx_nm:+.3f} nm, dy {dy_nm:+.3f} nm, pitch {pitch_x:.3f} x {pitch_y:.3f} um"
    )


def locate(units, dbu):
    """Grid positions where the units were placed, else their centres."""
    placed = [unit for unit in units if unit.position is not None]
    unplaced = [unit for unit in units if unit.position is None]
    parts = []
    if placed:
        parts.append("at " + join_positions(placed))
    if unplaced:
        parts.append(where(unplaced, dbu))
    return " and ".join(parts)


def check_placement(units, nm_per_dbu, tolerance):
    misses = []
    off_grid = [unit for unit in units if unit.position is None]
    for unit in off_grid:
        misses.append(f"unit between grid positions near {format_position(*unit.nearest)}, "
                      f"off by {unit.error_x2 * nm_per_dbu / 2:+.3f} nm in x and {unit.error_y2 * nm_per_dbu / 2:+.3f} nm in y "
                      f"(tolerance {tolerance * nm_per_dbu:.3f} nm)")

    held = {}
    for unit in units:
        if unit.position is not None:
            held.setdefault(unit.position, []).append(unit)

    no_dummy = []
    not_dummy = []
    no_unit = []
    crowded = []
    for j in range(2, -3, -1):
        for i in range(-2, 3):
            found = held.pop((i, j), [])
            outer = max(abs(i), abs(j)) == 2
            if len(found) > 1:
                crowded.append(format_position(i, j))
            if (i, j) == (0, 0):
                continue
            if not found:
                (no_dummy if outer else no_unit).append(format_position(i, j))
            elif outer and any(unit.role in ("q1", "q2", "short") for unit in found):
                not_dummy.append(format_position(i, j))

    if no_dummy:
        misses.append("no dummy at " + ", ".join(no_dummy))
    if not_dummy:
        misses.append("active unit instead of dummy at " + ", ".join(not_dummy))
    if no_unit:
        misses.append("no unit at " + ", ".join(no_unit))
    if crowded:
        misses.append("more than one unit at " + ", ".join(crowded))
    if held:
        misses.append("unit outside the 5 x 5 grid at " + ", ".join(format_position(*position) for position in sorted(held)))
    return misses


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

LISTED_POINTS = 4


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(units, dbu):
    points = [f"({um(unit.x2, dbu / 2)}, {um(unit.y2, dbu / 2)})" for unit in units[:LISTED_POINTS]]
    text = "at " + ", ".join(points) + " um"
    if len(units) > LISTED_POINTS:
        text += f" and {len(units) - LISTED_POINTS} more"
    return text


def head_points(box):
    middle_x = (box.left + box.right) // 2
    middle_y = (box.bottom + box.top) // 2
    if box.height() >= box.width():
        return db.Point(middle_x, box.top + 1), db.Point(middle_x, box.bottom - 1)
    return db.Point(box.right + 1, middle_y), db.Point(box.left - 1, middle_y)


def node_name(node):
    return "/".join(node) if isinstance(node, tuple) else "an unlabelled net"


class Chain:
    def __init__(self, start, units, end, ending):
        self.start = start
        self.units = units
        self.end = end
        self.ending = ending


def trace_chains(adjacency):
    """Walk from every labelled net through unlabelled nets of two units."""
    visited = set()
    chains = []
    starts = sorted(node for node in adjacency if isinstance(node, tuple))
    for start in starts:
        for first in adjacency[start]:
            if id(first) in visited:
                continue
            path = [first]
            visited.add(id(first))
            current = other_end(first, start)
            ending = None
            while not isinstance(current, tuple):
                links = adjacency[current]
                if len(links) != 2:
                    ending = "branches" if len(links) > 2 else "ends open"
                    break
                following = links[1] if links[0] is path[-1] else links[0]
                if id(following) in visited:
                    ending = "closes a loop"
                    break
                path.append(following)
                visited.add(id(following))
                current = other_end(following, current)
            chains.append(Chain(start, path, current, ending))
    return chains, visited


def other_end(unit, node):
    return unit.ends[1] if unit.ends[0] == node else unit.ends[0]


def check_unit_kind(layout, top, units, dbu):
    misses = []

    sizes = {}
    for unit in units:
        sizes.setdefault((unit.box.width(), unit.box.height()), []).append(unit)
    if len(sizes) > 1:
        listed = sorted(sizes.items(), key=lambda item: -len(item[1]))
        misses.append("units differ in size: " + ", ".join(
            f"{um(width, dbu)} x {um(height, dbu)} um ({len(group)})" for (width, height), group in listed))

    rpm = flat_region(layout, top, RPM)
    urpm = flat_region(layout, top, URPM)
    outside = [unit for unit in units if not (db.Region(unit.box) - rpm).is_empty()]
    if outside:
        misses.append(f"{plural(len(outside), 'unit')} not inside rpm ({RPM[0]}/{RPM[1]}) {where(outside, dbu)}")
    marked = [unit for unit in units if not (db.Region(unit.box) & urpm).is_empty()]
    if marked:
        misses.append(f"{plural(len(marked), 'unit')} under urpm ({URPM[0]}/{URPM[1]}) {where(marked, dbu)}")
    return misses


def check_port_labels(nets):
    misses = []
    for name in PORTS + (VSS,):
        carriers = [net for net, names in nets.names.items() if name in names]
        if not carriers:
            misses.append(f"no label {name}" if name == VSS else f"port {name} missing (no label)")
        elif len(carriers) > 1:
            misses.append(f"{name} is on {len(carriers)} unconnected nets")
    shorts = set()
    for names in nets.names.values():
        known = sorted(names & set(PORTS + (VSS,)))
        if len(known) > 1:
            shorts.add(" and ".join(known))
    misses.extend(f"{pair} shorted" for pair in sorted(shorts))
    return misses


def check_rows(units, dbu):
    # Centres are doubled, so a threshold of one body length groups centres
    # closer than half a unit into one row.
    threshold = min(unit.box.height() for unit in units)
    ordered = sorted(units, key=lambda unit: -unit.y2)
    rows = [[ordered[0]]]
    for unit in ordered[1:]:
        if rows[-1][-1].y2 - unit.y2 > threshold:
            rows.append([])
        rows[-1].append(unit)

    ends = []
    for row in rows:
        row.sort(key=lambda unit: unit.x2)
        y = sum(unit.y2 for unit in row) / (2 * len(row))
        for side, unit in (("left", row[0]), ("right", row[-1])):
            if unit.role != "dummy":
                ends.append(f"y {um(y, dbu)} um {side} ({unit.role or 'active'})")
            if len(row) == 1:
                break
    misses = ["row end not a dummy: " + ", ".join(ends)] if ends else []
    return rows, misses


def column_pitch(rows):
    # The lower median of the gaps is used so that a missing unit, which
    # leaves a double gap, does not set the pitch.
    gaps = sorted(right.x2 - left.x2 for row in rows for left, right in zip(row, row[1:]) if right.x2 > left.x2)
    if not gaps:
        return None
    return gaps[(len(gaps) - 1) // 2]


def unit_name(unit):
    return "dummy" if unit.role == "dummy" else f"{unit.role or 'active'} unit"


def check_dummies(rows, pattern, dbu, tolerance):
    """Dummies of every row against the design's pattern, position by position.

    Rows are numbered from the bottom as the pattern is drawn, and columns
    are placed by the active units, whose span is centred on the pattern.
    """
    design_rows = len(pattern)
    columns = len(pattern[0])
    design_total = sum(names.count(DUMMY) for names in pattern)
    found_total = sum(unit.role == "dummy" for row in rows for unit in row)
    counts = f"{found_total} (design {design_total})"
    if len(rows) != design_rows:
        return [f"dummies not placed, {len(rows)} rows of units against {design_rows} in the design, "
                f"dummies {counts}"]

    active = [unit for row in rows for unit in row if unit.role != "dummy"]
    pitch2 = column_pitch(rows)
    if not active or pitch2 is None:
        reason = "no active unit" if not active else "no row holds two units"
        return [f"dummies not placed, {reason} to set the design's columns by, dummies {counts}"]
    centre2 = min(unit.box.left for unit in active) + max(unit.box.right for unit in active)

    faults = []
    for row, units in enumerate(reversed(rows)):
        names = pattern[row]
        phrases = []
        placed = {}
        for unit in units:
            steps = Fraction(unit.x2 - centre2, pitch2) + Fraction(columns - 1, 2)
            column = math.floor(steps + Fraction(1, 2))
            off2 = (steps - column) * pitch2
            if not 0 <= column < columns:
                phrases.append(f"{unit_name(unit)} at column {column} outside the design's {columns} columns")
                continue
            if abs(off2) > 2 * tolerance:
                phrases.append(f"{unit_name(unit)} {um(abs(off2), dbu / 2)} um off column {column}")
            placed.setdefault(column, []).append(unit)

        for column, name in enumerate(names):
            found = placed.get(column, [])
            if name == DUMMY and not found:
                phrases.append(f"no dummy at column {column}")
            elif name == DUMMY:
                phrases.extend(f"{unit_name(unit)} at column {column} where the design has a dummy"
                               for unit in found if unit.role != "dummy")
            else:
                phrases.extend(f"dummy at column {column} where the design has {name}"
                               for unit in found if unit.role == "dummy")

        if phrases:
            y = sum(unit.y2 for unit in units) / (2 * len(units))
            dummies = sum(unit.role == "dummy" for unit in units)
            listed = ", ".join(phrases[:LISTED_POINTS])
            if len(phrases) > LISTED_POINTS:
                listed += f" and {len(phrases) - LISTED_POINTS} more"
            faults.append(f"row {row} at y {um(y, dbu)} um has {listed} "
                          f"({dummies} in the row, design {names.count(DUMMY)})")
    if faults:
        return [f"dummies off the design, {counts}: " + ", ".join(faults)]
    return []


def check_res(layout, top, options):
    dbu = layout.dbu
    nm_per_dbu = dbu * 1000.0
    grid = grid_in_dbu(options.grid, dbu)
    misses = []

    # Units
    bodies = flat_region(layout, top, POLY_RES).merged()
    units = [Unit(polygon.bbox()) for polygon in bodies.each()]
    if not units:
        raise CheckError(f"no resistor units (no {POLY_RES[0]}/{POLY_RES[1]} bodies)")
    units.sort(key=lambda unit: (-unit.y2, unit.x2))
    misses.extend(check_unit_kind(layout, top, units, dbu))

    # Terminals
    nets = Nets(layout, top, RES_STACK, RES_JOINTS, RES_LABELS, RES_CUTS)
    misses.extend(check_port_labels(nets))
    known = set(PORTS + (VSS,))

    def node_of(net):
        names = sorted(nets.names.get(net, set()) & known)
        return tuple(names) if names else net

    headless = []
    shorted = []
    adjacency = {}
    for unit in units:
        terminals = [nets.probe(("heads",), point) for point in head_points(unit.box)]
        unit.role = None
        if None in terminals:
            unit.role = "open"
            headless.append(unit)
            continue
        unit.ends = tuple(node_of(net) for net in terminals)
        if unit.ends == ((VSS,), (VSS,)):
            unit.role = "dummy"
        elif unit.ends[0] == unit.ends[1]:
            unit.role = "shorted"
            shorted.append(unit)
        else:
            for node in unit.ends:
                adjacency.setdefault(node, []).append(unit)
    if headless:
        misses.append(f"{plural(len(headless), 'unit')} without a poly head at each end {where(headless, dbu)}")
    if shorted:
        misses.append(f"{plural(len(shorted), 'unit')} with both heads on one net {where(shorted, dbu)}")

    # Chains
    chains, visited = trace_chains(adjacency)
    labelled = set().union(*nets.names.values())
    members = {}
    claimed = set()
    for name, start, end in RESISTORS:
        found = [chain for chain in chains
                 if chain.ending is None and {chain.start, chain.end} == {(start,), (end,)}]
        if len(found) == 1:
            members[name] = found[0].units
            claimed.add(id(found[0]))
            for unit in found[0].units:
                unit.role = name
        elif len(found) > 1:
            claimed.update(id(chain) for chain in found)
            misses.append(f"{name} has {len(found)} parallel chains between {start} and {end}")
        elif labelled >= {start, end}:
            misses.append(f"{name} has no chain from {start} to {end}")
    for chain in chains:
        if id(chain) in claimed:
            continue
        start = node_name(chain.start)
        count = len(chain.units)
        if chain.ending is None:
            misses.append(f"chain of {plural(count, 'unit')} from {start} to {node_name(chain.end)} "
                          "is no resistor of the array")
        else:
            last = chain.units[-1]
            misses.append(f"chain from {start} {chain.ending} after {plural(count, 'unit')}, "
                          f"{where([last], dbu)}")
    loose = [unit for unit in units if unit.role is None and id(unit) not in visited]
    if loose:
        misses.append(f"{plural(len(loose), 'active unit')} on no chain {where(loose, dbu)}")

    # Unit counts
    if options.counts is not None:
        wrong = [f"{name} {len(members[name])} (design {options.counts[name]})"
                 for name, _, _ in RESISTORS
                 if name in members and len(members[name]) != options.counts[name]]
        if wrong:
            misses.append("unit count off the design: " + ", ".join(wrong))

    # Centroid
    left = min(unit.box.left for unit in units)
    right = max(unit.box.right for unit in units)
    bottom = min(unit.box.bottom for unit in units)
    upper = max(unit.box.top for unit in units)
    offsets = {name: Offset(members[name], left + right, bottom + upper, grid)
               for name, _, _ in RESISTORS if name in members}
    failing = [name for name, offset in offsets.items() if not offset.passes]
    if failing:
        worst = max(failing, key=lambda name: offsets[name].size)
        text = offsets[worst].describe(f"{worst} centroid off the array centre", nm_per_dbu, grid)
        others = [f"{name} (dx {offsets[name].dx_nm(nm_per_dbu):+.3f} nm, "
                  f"dy {offsets[name].dy_nm(nm_per_dbu):+.3f} nm)"
                  for name in failing if name != worst]
        if others:
            text += ", also " + ", ".join(others)
        misses.append(text)

    # Rows and dummies
    rows, row_misses = check_rows(units, dbu)
    misses.extend(row_misses)
    if options.pattern is not None:
        misses.extend(check_dummies(rows, options.pattern, dbu, grid_in_dbu(options.place_tol, dbu)))

    # Guard ring
    misses.extend(check_guard_ring(layout, top, nets, units))

    if misses:
        return False, "; ".join(misses)

    dummies = sum(unit.role == "dummy" for unit in units)
    counts = ", ".join(f"{name} {len(members[name])}" for name, _, _ in RESISTORS)
    judged = (f"counts and dummies match {options.design}" if options.counts is not None
              else "counts not judged (no --design)")
    worst = max(offsets, key=lambda name: offsets[name].size)
    width, height = units[0].box.width(), units[0].box.height()
    return True, (
        f"{len(units)} units in {len(rows)} rows, {dummies} dummies, {counts}, {judged}, "
        f"worst centroid {worst} dx {offsets[worst].dx_nm(nm_per_dbu):+.3f} nm, "
        f"dy {offsets[worst].dy_nm(nm_per_dbu):+.3f} nm, unit {um(width, dbu)} x {um(height, dbu)} um"
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

KINDS = {
    "pnp": check_pnp,
    "res": check_res,
}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="check_matching.py",
        description="Check the matching of a drawn device array.",
    )
    parser.add_argument("kind", choices=sorted(KINDS), help="kind of array")
    parser.add_argument("files", nargs="+", metavar="FILE", help="GDS file of the array")
    parser.add_argument("--top", default=None, metavar="CELL", help="top cell (default: the single top cell)")
    parser.add_argument("--q1-net", default="e1", help="emitter net of Q1 (default: e1)")
    parser.add_argument("--q2-net", default="e2", help="emitter net of the Q2 units (default: e2)")
    parser.add_argument("--grid", type=positive_number, default=DEFAULT_GRID_UM,
                        help="centroid tolerance in um (default: 0.005)")
    parser.add_argument("--place-tol", type=positive_number, default=DEFAULT_PLACE_UM,
                        help="distance in um from a grid position within which a unit counts as "
                             "placed there (default: 0.05)")
    parser.add_argument("--design", default=None, metavar="TOML",
                        help="sized design: its n sets the number of Q2 units (pnp), its [core] a, b "
                             "and tap_units the resistor unit counts and with [resistor] the pattern "
                             "of dummies (res)")
    parser.add_argument("--q2-units", type=positive_whole, default=None, metavar="N",
                        help="number of Q2 units, instead of a design (pnp only)")
    options = parser.parse_args(argv)
    if options.q1_net == options.q2_net:
        parser.error("--q1-net and --q2-net must differ")

    options.counts = None
    options.pattern = None
    if options.kind == "pnp":
        if (options.design is None) == (options.q2_units is None):
            parser.error("the pnp kind needs exactly one of --design and --q2-units")
        if options.design is not None:
            try:
                options.q2_units = emitter_ratio(options.design)
            except ValueError as error:
                parser.error(f"--design {options.design} {error}")
    else:
        if options.q2_units is not None:
            parser.error("--q2-units applies to the pnp kind only")
        if options.design is not None:
            try:
                options.counts = resistor_counts(options.design)
                options.pattern = resistor_pattern(options.design)
            except ValueError as error:
                parser.error(f"--design {options.design} {error}")
    return options


def judge(path, options):
    try:
        layout, top = load_flat(path, options.top)
        return KINDS[options.kind](layout, top, options)
    except CheckError as error:
        return False, str(error)
    except Exception as error:
        return False, f"check crashed ({type(error).__name__}: {first_line(error)})"


def main(argv):
    options = parse_arguments(argv)
    failed = 0
    for path in options.files:
        passed, detail = judge(path, options)
        print(f"{path}: {'PASS' if passed else 'FAIL'} {detail}", flush=True)
        failed += not passed
    return 1 if failed else 0


def klayout_arguments(variables):
    # Under "klayout -zz -r" the options arrive as -rd variables instead of
    # sys.argv, for example -rd kind=pnp -rd files="a.gds b.gds".
    argv = [variables["kind"]] + str(variables.get("files", "")).split()
    for name in ("top", "q1_net", "q2_net", "grid", "place_tol", "design", "q2_units"):
        if name in variables:
            argv += ["--" + name.replace("_", "-"), str(variables[name])]
    return argv


if __name__ == "__main__":
    if "kind" in globals():
        sys.exit(main(klayout_arguments(globals())))
    sys.exit(main(sys.argv[1:]))
