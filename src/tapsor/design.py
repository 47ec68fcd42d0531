# ==============================================================================
# design.py  Sizing of the bandgap core from the analysis
# ==============================================================================

import math
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from . import circuit, devices, spec as specification, theory
from .res_pattern import KIT_WIDTHS

PACKAGE_ROOT = Path(__file__).resolve().parents[2]
DEFAULT_SPEC = PACKAGE_ROOT / "specs" / "bg_por.toml"

NOMINAL_C = 27.0
HOT_C     = 125.0

# The narrowest unit the spread budget allows: resistor mismatch at the taps
# reaches VREF through the offset gain, and 1 um units alone put about 4 mV
# of sigma there (TAPSOR architecture, section 2.5).
MIN_UNIT_WIDTH_UM = 2.0
UNIT_LENGTHS_UM   = (10.0, 30.0)
LENGTH_RANGE_UM   = (8.0, 40.0)
A_RANGE           = range(4, 41)
QUANTISATION_PPM  = 1.0

# Headroom estimate of the NMOS input pair: devices of about 370 um2 each
# (section 2.5 of the architecture) at half a 2 uA tail, and 150 mV for the
# tail, at the slow NMOS corner fs, 125 C.
PAIR_WIDTH_UM  = 40.0
PAIR_LENGTH_UM = 9.0
PAIR_CURRENT   = 1e-6
TAIL_HEADROOM  = 0.15
HEADROOM_CORNER = "fs"


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class BandgapDesign:
    spec:              str
    n:                 int
    vdd:               float
    pnp:               str
    corner:            str
    r_ratio:           float
    a:                 int
    b:                 int
    quantised_ratio:   float
    quantisation_pct:  float
    tap_units:         int
    tap_fraction:      float
    tap_fraction_need: float
    branch_current:    float
    current_27c:       float
    vref_pred:         float
    tc_pred_ppm:       float
    tc_least_ppm:      float
    offset_gain:       float
    device:            str
    width_um:          float
    length_um:         float
    unit_ohm:          float
    r3_ohm:            float
    r1_ohm:            float


# ------------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------------

def unit_width():
    widths = sorted(width for width in KIT_WIDTHS if width >= MIN_UNIT_WIDTH_UM)
    return widths[0]


def length_for(corner, pdk, folder, width, ohms):
    """Unit length of a target resistance at 27 C, from two ngspice lengths."""
    index = devices.TEMPS.index(25)
    points = []
    for length in UNIT_LENGTHS_UM:
        curve = devices.resistor_curve(corner, pdk, Path(folder) / f"len{length:g}", width, length)
        points.append(numpy.interp(NOMINAL_C, devices.TEMPS[index:index + 2], curve[index:index + 2]))
    slope = (points[1] - points[0]) / (UNIT_LENGTHS_UM[1] - UNIT_LENGTHS_UM[0])
    length = UNIT_LENGTHS_UM[0] + (ohms - points[0]) / slope
    return round(length, 2)


def core_curves(pnp, resistor, r3_units, r3_scale):
    """Curves of one corner with R3 = r3_units unit curves times r3_scale."""
    return theory.CoreCurves(
        temps=pnp.temps, vbe1=pnp.vbe1, dvbe=pnp.dvbe,
        r3=resistor * r3_units * r3_scale, i0=pnp.current,
    )


def solve(spec, folder, n, vdd):
    tt = spec.corner("tt")
    hot = spec.corner(HEADROOM_CORNER)
    current = spec.branch_current
    width = unit_width()
    folder = Path(folder)

    # VBE and ΔVBE at the branch current
    pnp = devices.pnp_curves(tt, spec.pdk, folder / "pnp_tt", spec.pnp, current, n)
    r3_target = float(numpy.interp(NOMINAL_C, pnp.temps, pnp.dvbe)) / current

    # Ratio of least box TC with a provisional unit of the target R3 shape
    shape = devices.resistor_curve(tt, spec.pdk, folder / "shape", width, 20.0)
    shape = shape / numpy.interp(NOMINAL_C, pnp.temps, shape)
    curves = core_curves(pnp, shape, 1, r3_target)
    ratio = theory.least_tc_ratio(curves)

    # Whole units, then the unit length that gives R3
    units = theory.choose_units(curves, ratio, A_RANGE, QUANTISATION_PPM)
    length = length_for(tt, spec.pdk, folder / "length", width, r3_target / units.a)
    if not LENGTH_RANGE_UM[0] <= length <= LENGTH_RANGE_UM[1]:
        raise SizingError(f"unit length {length} um lies outside {LENGTH_RANGE_UM} um")

    # Prediction with the drawn unit
    unit = devices.resistor_curve(tt, spec.pdk, folder / "unit_tt", width, length)
    curves = core_curves(pnp, unit, units.a, 1.0)
    ratio = theory.least_tc_ratio(curves)
    quantised = units.b / units.a
    vref = curves.vref(quantised)
    unit_ohm = float(numpy.interp(NOMINAL_C, curves.temps, unit))
    current_27c = curves.at(curves.current, NOMINAL_C)

    # Tap for the input pair headroom at the slow NMOS corner, hot
    pnp_hot = devices.pnp_curves(hot, spec.pdk, folder / f"pnp_{hot.name}", spec.pnp, current, n)
    unit_hot = devices.resistor_curve(hot, spec.pdk, folder / f"unit_{hot.name}", width, length)
    curves_hot = core_curves(pnp_hot, unit_hot, units.a, 1.0)
    pair_vgs = devices.nfet_vgs(hot, spec.pdk, folder / "pair", PAIR_WIDTH_UM, PAIR_LENGTH_UM,
                                PAIR_CURRENT, HOT_C)
    need = theory.tap_fraction_needed(
        vbe_hot=curves_hot.at(curves_hot.vbe1_ptat, HOT_C),
        vref_hot=curves_hot.at(curves_hot.vref(quantised), HOT_C),
        pair_vgs=pair_vgs, tail_headroom=TAIL_HEADROOM,
    )
    tap_units = 2 * math.ceil(need * units.b / 2)
    if not 0 < tap_units < units.b:
        raise SizingError(f"the pair needs a tap fraction of {need:.3f}, which R1 of {units.b} units cannot give")
    tap_fraction = tap_units / units.b

    gain = theory.offset_gain(units.b * unit_ohm, units.a * unit_ohm, current_27c, NOMINAL_C, tap_fraction)
    return BandgapDesign(
        spec=str(spec.path), n=n, vdd=vdd, pnp=spec.pnp, corner=tt.name,
        r_ratio=ratio, a=units.a, b=units.b, quantised_ratio=quantised,
        quantisation_pct=(quantised / ratio - 1) * 100,
        tap_units=tap_units, tap_fraction=tap_fraction, tap_fraction_need=need,
        branch_current=current, current_27c=current_27c,
        vref_pred=curves.at(vref, NOMINAL_C), tc_pred_ppm=curves.box_tc(quantised),
        tc_least_ppm=curves.box_tc(ratio), offset_gain=gain,
        device=devices.resistor_device(width), width_um=width, length_um=length,
        unit_ohm=unit_ohm, r3_ohm=units.a * unit_ohm, r1_ohm=units.b * unit_ohm,
    )


def size_bandgap(n=8, vdd=1.8, spec=None, workdir=None, write=None):
    """Solve the core from the analysis and optionally write the design file."""
    spec = specification.load(spec or DEFAULT_SPEC)
    if isinstance(n, bool) or not isinstance(n, int) or not 2 <= n <= 8:
        raise SizingError(f"n = {n!r}, the PNP array holds 2 to 8 Q2 units")
    supplies = [corner.vdd for corner in spec.corners]
    if not min(supplies) <= vdd <= max(supplies):
        raise SizingError(f"vdd {vdd} V lies outside the corner supplies "
                          f"{min(supplies):g} V to {max(supplies):g} V of the specification table")
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="tapsor-") as folder:
            design = solve(spec, folder, n, vdd)
    else:
        design = solve(spec, workdir, n, vdd)
    if write is not None:
        write_design(design, write)
    return design


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

CORE_KEYS = {
    "r_ratio": 6, "a": None, "b": None, "quantised_ratio": 6, "quantisation_pct": 3, "tap_units": None,
    "tap_fraction": 4, "tap_fraction_need": 4, "branch_current": 6, "current_27c": 4, "vref_pred": 6,
    "tc_pred_ppm": 4, "tc_least_ppm": 4, "offset_gain": 4,
}
RESISTOR_KEYS = {"device": None, "width_um": 6, "length_um": 6, "unit_ohm": 5, "r3_ohm": 5, "r1_ohm": 5}
RULE = "# " + "-" * 78


def spec_name(path):
    """A spec path as the design file holds it, from the project root where it can."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(PACKAGE_ROOT))
    except ValueError:
        return str(path.resolve())


def tables_of(design):
    """The design file tables of a solved core, with the default circuit sections."""
    values = asdict(design)
    return {
        "spec": spec_name(values["spec"]), "n": design.n, "vdd": design.vdd, "pnp": design.pnp,
        "corner": design.corner,
        "core": {key: values[key] for key in CORE_KEYS},
        "resistor": {"device": design.device, "width_um": design.width_um, "length_um": design.length_um,
                     "unit_ohm": design.unit_ohm, "r3_ohm": design.r3_ohm, "r1_ohm": design.r1_ohm},
        **{name: dict(values) for name, values in circuit.SECTIONS.items()},
    }


def _field(key, value, digits, width):
    if isinstance(value, str):
        text = f'"{value}"'
    elif isinstance(value, float) and digits is not None:
        text = f"{value:.{digits}g}"
    else:
        text = f"{value}"
    return f"{key:<{width}} = {text}"


def _table(name, values, digits):
    width = max(len(key) for key in values)
    return "\n".join([f"[{name}]"] + [_field(key, values[key], digits.get(key), width) for key in values])


def design_text(tables, written_by, notes=()):
    """Design file text; notes are comment lines under the banner."""
    lines = [
        "# " + "=" * 78,
        "# bg_por.toml  Sized design of the SKY130 bandgap and POR",
        "# " + "=" * 78,
        f"# Written by {written_by} from {tables['spec']}; do not edit by hand.",
        *(f"# {note}" for note in notes),
        "",
        f'spec = "{tables["spec"]}"',
        f"n    = {tables['n']}",
        f"vdd  = {tables['vdd']:.6g}",
        f'pnp  = "{tables["pnp"]}"',
        "",
        RULE,
        f"# Core, solved at the {tables['corner']} corner",
        RULE,
        "",
        _table("core", tables["core"], CORE_KEYS),
        "",
        RULE,
        "# Resistor unit segment",
        RULE,
        "",
        _table("resistor", tables["resistor"], RESISTOR_KEYS),
        "",
    ]
    text = "\n".join(lines) + "\n" + circuit.toml_text({name: tables[name] for name in circuit.SECTIONS})
    if "study" in tables:
        text += "\n" + "\n".join([RULE, "# Study", RULE, "", _table("study", tables["study"], {}), ""])
    return text


def write_text(text, path):
    """Write through a temporary file beside path, so that no half-written design is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def write_design(design, path):
    return write_text(design_text(tables_of(design), "tapsor.size_bandgap"), path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    import argparse
    import sys

    from .simulate import SimulationError

    parser = argparse.ArgumentParser(prog="python -m tapsor.design",
                                     description="Size the bandgap core from the analysis.")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC))
    parser.add_argument("-n", type=int, default=8)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("-o", "--out", default=None, help="design file to write")
    args = parser.parse_args(argv)
    try:
        solved = size_bandgap(n=args.n, vdd=args.vdd, spec=args.spec, write=args.out)
    except (SizingError, specification.SpecError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in asdict(solved).items():
        print(f"{name:18s} {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
