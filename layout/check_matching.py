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

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

PNP_MARKER = (82, 44)
TAP        = (65, 44)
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

DEFAULT_GRID_UM = 0.005


class CheckError(Exception):
    """A file that cannot be judged, reported as a plain one-line FAIL."""


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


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

class Nets:
    """Flat connectivity over li1, mcon, met1, via1 and met2 with label names."""

    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.extractor.threads = 1

        make = self.extractor.make_layer
        self.li1      = make(layer_index(layout, LI1), "li1")
        self.mcon     = make(layer_index(layout, MCON), "mcon")
        self.met1     = make(layer_index(layout, MET1), "met1")
        self.met1_pin = make(layer_index(layout, MET1_PIN), "met1_pin")
        self.via1     = make(layer_index(layout, VIA1), "via1")
        self.met2     = make(layer_index(layout, MET2), "met2")
        self.met2_pin = make(layer_index(layout, MET2_PIN), "met2_pin")

        connect = self.extractor.connect
        for layer in (self.li1, self.mcon, self.met1, self.met1_pin, self.via1, self.met2, self.met2_pin):
            connect(layer)
        connect(self.li1, self.mcon)
        connect(self.mcon, self.met1)
        connect(self.met1, self.met1_pin)
        connect(self.met1, self.via1)
        connect(self.via1, self.met2)
        connect(self.met2, self.met2_pin)
        self.extractor.extract_netlist()

        # Every label of a net is kept, not one name chosen by the extractor,
        # because the kit's unit cell carries its own Emitter, Base and
        # Collector labels on the same nets as e1, e2 and vss.
        self.names = {}
        label_layers = (
            (LI1_LABEL, (self.li1,)),
            (MET1_LABEL, (self.met1, self.met1_pin)),
            (MET1_PIN, (self.met1, self.met1_pin)),
            (MET2_LABEL, (self.met2, self.met2_pin)),
            (MET2_PIN, (self.met2, self.met2_pin)),
        )
        for gds, conductors in label_layers:
            for string, point in flat_texts(layout, top, gds):
                net = self.probe(conductors, point)
                if net is not None:
                    self.names.setdefault(net, set()).add(string)

    def probe(self, conductors, point):
        for layer in conductors:
            net = self.extractor.probe_net(layer, point)
            if net is not None:
                return net.cluster_id
        return None

    def emitter_names(self, point):
        net = self.probe((self.met1, self.met1_pin, self.li1), point)
        if net is None:
            return None
        return self.names.get(net, set())


# ------------------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------------------

class Unit:
    def __init__(self, box):
        self.box = box
        # Centres are kept at twice their value so that odd-sized markers
        # stay in whole database units.
        self.x2 = box.left + box.right
        self.y2 = box.bottom + box.top
        self.role = "dummy"

    @property
    def centre(self):
        return db.Point(self.x2 // 2, self.y2 // 2)


def infer_pitch(coordinates, threshold):
    # Coordinates are doubled, so a threshold of one marker size groups
    # centres closer than half a unit into one column or row.
    values = sorted(set(coordinates))
    gaps = [upper - lower for lower, upper in zip(values, values[1:]) if upper - lower > threshold]
    if not gaps:
        return None
    # The lower median of the column gaps is used so that one unit moved
    # by a few nanometres does not set the pitch.
    return sorted(gaps)[(len(gaps) - 1) // 2]


def format_position(i, j):
    return f"({i}, {j})"


def check_pnp(layout, top, options):
    dbu = layout.dbu
    nm_per_dbu = dbu * 1000.0
    grid = grid_in_dbu(options.grid, dbu)
    misses = []

    units = [Unit(box) for box in flat_boxes(layout, top, PNP_MARKER)]
    if not units:
        raise CheckError(f"no PNP units (no {PNP_MARKER[0]}/{PNP_MARKER[1]} markers)")

    # Classification
    nets = Nets(layout, top)
    for unit in units:
        names = nets.emitter_names(unit.centre)
        if names is None:
            continue
        on_q1 = options.q1_net in names
        on_q2 = options.q2_net in names
        if on_q1 and on_q2:
            unit.role = "short"
        elif on_q1:
            unit.role = "q1"
        elif on_q2:
            unit.role = "q2"

    q1_units = [unit for unit in units if unit.role == "q1"]
    q2_units = [unit for unit in units if unit.role == "q2"]
    shorted = [unit for unit in units if unit.role == "short"]

    # Unit count
    if shorted:
        where = ", ".join(f"({unit.x2 * dbu / 2:.3f}, {unit.y2 * dbu / 2:.3f}) um" for unit in shorted)
        misses.append(f"emitter on both {options.q1_net} and {options.q2_net} at {where}")
    if len(q1_units) != 1:
        misses.append(f"{len(q1_units)} units on {options.q1_net}, expected exactly one, "
                      "so centroid and dummies were not checked")
    if not q2_units:
        misses.append(f"no unit on {options.q2_net}")

    # Centroid
    dx_nm = dy_nm = None
    if len(q1_units) == 1 and q2_units:
        q1 = q1_units[0]
        count = len(q2_units)
        offset_x2 = sum(unit.x2 for unit in q2_units) - count * q1.x2
        offset_y2 = sum(unit.y2 for unit in q2_units) - count * q1.y2
        limit_x2 = 2 * count * grid
        dx_nm = float(Fraction(offset_x2, 2 * count)) * nm_per_dbu
        dy_nm = float(Fraction(offset_y2, 2 * count)) * nm_per_dbu
        if abs(offset_x2) > limit_x2 or abs(offset_y2) > limit_x2:
            if abs(offset_x2) > abs(offset_y2):
                axis, worst = "x", dx_nm
            elif abs(offset_y2) > abs(offset_x2):
                axis, worst = "y", dy_nm
            else:
                axis, worst = "x and y", dx_nm
            misses.append(
                f"Q2 centroid off Q1 by {abs(worst):.3f} nm in {axis} "
                f"(dx {dx_nm:+.3f} nm, dy {dy_nm:+.3f} nm, limit {grid * nm_per_dbu:.3f} nm)"
            )

    # Dummies
    size = min(min(unit.box.width(), unit.box.height()) for unit in units)
    pitch_x2 = infer_pitch([unit.x2 for unit in units], size)
    pitch_y2 = infer_pitch([unit.y2 for unit in units], size)
    if len(q1_units) == 1:
        if pitch_x2 is None or pitch_y2 is None:
            misses.append("pitch cannot be inferred, units do not form rows and columns")
        else:
            misses.extend(check_surround(q1_units[0], units, pitch_x2, pitch_y2))

    # Guard ring
    misses.extend(check_guard_ring(layout, top, units))

    if misses:
        return False, "; ".join(misses)

    pitch_x = pitch_x2 * dbu / 2
    pitch_y = pitch_y2 * dbu / 2
    return True, (
        f"{len(units)} units, {len(q2_units)} Q2, dx {dx_nm:+.3f} nm, dy {dy_nm:+.3f} nm, "
        f"pitch {pitch_x:.3f} x {pitch_y:.3f} um"
    )


def check_surround(q1, units, pitch_x2, pitch_y2):
    no_dummy = []
    not_dummy = []
    no_unit = []
    for j in range(2, -3, -1):
        for i in range(-2, 3):
            if i == 0 and j == 0:
                continue
            target_x2 = q1.x2 + i * pitch_x2
            target_y2 = q1.y2 + j * pitch_y2
            found = [unit for unit in units
                     if 4 * abs(unit.x2 - target_x2) <= pitch_x2
                     and 4 * abs(unit.y2 - target_y2) <= pitch_y2]
            outer = max(abs(i), abs(j)) == 2
            if not found:
                (no_dummy if outer else no_unit).append(format_position(i, j))
            elif outer and any(unit.role != "dummy" for unit in found):
                not_dummy.append(format_position(i, j))

    misses = []
    if no_dummy:
        misses.append("no dummy at " + ", ".join(no_dummy))
    if not_dummy:
        misses.append("active unit instead of dummy at " + ", ".join(not_dummy))
    if no_unit:
        misses.append("no unit at " + ", ".join(no_unit))
    return misses


def check_guard_ring(layout, top, units):
    markers = db.Region()
    for unit in units:
        markers.insert(unit.box)
    taps = flat_region(layout, top, TAP).merged()
    pplus = flat_region(layout, top, PPLUS)

    rings = []
    for polygon in taps.not_interacting(markers).each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if markers.not_inside(inside).is_empty():
                rings.append(polygon)
                break

    if not rings:
        return ["guard ring is not one closed ring around every unit"]
    if not any((db.Region(ring) - pplus).is_empty() for ring in rings):
        return [f"guard ring is not covered by p+ implant ({PPLUS[0]}/{PPLUS[1]})"]
    return []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

KINDS = {
    "pnp": check_pnp,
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
    parser.add_argument("--grid", type=float, default=DEFAULT_GRID_UM,
                        help="centroid tolerance in um (default: 0.005)")
    options = parser.parse_args(argv)
    if not (math.isfinite(options.grid) and options.grid > 0):
        parser.error("--grid must be a positive number")
    if options.q1_net == options.q2_net:
        parser.error("--q1-net and --q2-net must differ")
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
    for name in ("top", "q1_net", "q2_net", "grid"):
        if name in variables:
            argv += ["--" + name.replace("_", "-"), str(variables[name])]
    return argv


if __name__ == "__main__":
    if "kind" in globals():
        sys.exit(main(klayout_arguments(globals())))
    sys.exit(main(sys.argv[1:]))
