# ==============================================================================
# circuit.py  Device sizes of the op-amp, bias, start-up and ring
# ==============================================================================

import math

from . import ring
from .devices import FETS, junctions

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Lengths and widths in um. The sizes were chosen with the ngspice runs of
# the bandgap datasheet, sections 2 and 3: the PMOS source units set most of
# the offset, and the start device and bias kick set the start-up time.
OPAMP = {
    "pair_w_um":           80.0,
    "pair_l_um":           9.0,
    "pair_fingers":        16,
    "tail_units":          3,
    "bias_w_um":           2.0,
    "bias_l_um":           8.0,
    "source_w_um":         10.0,
    "source_l_um":         12.0,
    "source_series":       2,
    "source_units":        2,
    "cascode_p_w_um":      4.0,
    "cascode_p_l_um":      1.0,
    "cascode_n_w_um":      4.0,
    "cascode_n_l_um":      1.0,
    "mirror_w_um":         8.0,
    "mirror_l_um":         16.0,
    "bias_cascode_n_w_um": 0.5,
    "bias_cascode_n_l_um": 8.0,
    "bias_cascode_p_w_um": 0.5,
    "bias_cascode_p_l_um": 8.0,
    "driver_w_um":         40.0,
    "driver_l_um":         2.0,
    "driver_fingers":      8,
    "cap_units":           12,
    "cap_w_um":            30.0,
    "cap_l_um":            30.0,
    "zero_units":          2,
    "zero_l_um":           20.0,
}

BIAS = {
    "resistor_units": 30,
    "resistor_l_um":  20.0,
}

STARTUP = {
    "pullup_units":    8,
    "pullup_l_um":     80.0,
    "detector_w_um":   1.0,
    "detector_l_um":   8.0,
    "detector_series": 8,
    "inverter_w_um":   0.42,
    "inverter_l_um":   1.0,
    "start_w_um":      1.0,
    "start_l_um":      20.0,
    "kick_w_um":       1.0,
    "kick_l_um":       20.0,
}

RING = ring.size()

SECTIONS = {"opamp": OPAMP, "bias": BIAS, "startup": STARTUP, "ring": RING}

# The zero resistor is built from the bias resistor's segment, so one
# measured segment serves both in tapsor.opamp.
BIAS_RESISTOR   = "sky130_fd_pr__res_high_po_0p35"
ZERO_RESISTOR   = BIAS_RESISTOR
PULLUP_RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
MIM             = "sky130_fd_pr__cap_mim_m3_1"

# The kit bins stop at L = 20.2 um, and some narrow long bins fail the
# model's parameter check at ss, so longer devices are series stacks.
LENGTH_RANGE_UM = (0.15, 20.0)
WIDTH_MIN_UM    = 0.42


class CircuitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Design file sections
# ------------------------------------------------------------------------------

def read(design):
    """The op-amp, bias, start-up and ring sections of a design, checked."""
    sections = {}
    for name in SECTIONS:
        table = design.get(name)
        if not isinstance(table, dict):
            raise CircuitError(f"the design has no [{name}] section")
        sections[name] = read_section(name, table)
    return sections


def read_section(name, table):
    """One section's values, each present, known and of the type of its default."""
    defaults = SECTIONS[name]
    if not isinstance(table, dict):
        raise CircuitError(f"[{name}] is not a table")
    unknown = sorted(set(table) - set(defaults))
    if unknown:
        raise CircuitError(f"[{name}] has unknown keys: {', '.join(unknown)}")
    values = {}
    for key, default in defaults.items():
        if key not in table:
            raise CircuitError(f"[{name}] has no {key}")
        values[key] = _value(name, key, table[key], type(default))
    return values


def _value(section, key, value, kind):
    if isinstance(value, bool):
        raise CircuitError(f"[{section}] {key} = {value!r} is not a number")
    if kind is int:
        if not isinstance(value, int) or value < 1:
            raise CircuitError(f"[{section}] {key} = {value!r} must be a whole number of at least 1")
        return value
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CircuitError(f"[{section}] {key} = {value!r} must be a positive number")
    value = float(value)
    if mos_length(key) and not LENGTH_RANGE_UM[0] <= value <= LENGTH_RANGE_UM[1]:
        raise CircuitError(f"[{section}] {key} = {value:g} um lies outside the kit's "
                           f"{LENGTH_RANGE_UM[0]:g} um to {LENGTH_RANGE_UM[1]:g} um")
    if mos_width(key) and value < WIDTH_MIN_UM:
        raise CircuitError(f"[{section}] {key} = {value:g} um is below the kit's {WIDTH_MIN_UM:g} um")
    return value


def mos_length(key):
    """A key that holds the length of a MOS device, not of a resistor or capacitor."""
    return key.endswith("_l_um") and not key.startswith(("cap", "zero", "resistor", "pullup"))


def mos_width(key):
    return key.endswith("_w_um") and not key.startswith("cap")


def toml_text(sections=SECTIONS):
    """The circuit sections as design file text, values aligned."""
    titles = {"opamp": "Op-amp", "bias": "Bias branch", "startup": "Start-up", "ring": "Ring oscillator"}
    blocks = []
    for name, values in sections.items():
        width = max(len(key) for key in values)
        lines = [
            "# " + "-" * 78,
            f"# {titles[name]}, lengths and widths in um",
            "# " + "-" * 78,
            "",
            f"[{name}]",
        ]
        lines += [f"{key:<{width}} = {value:g}" if isinstance(value, float) else f"{key:<{width}} = {value}"
                  for key, value in values.items()]
        blocks.append("\n".join(lines) + "\n")
    return "\n".join(blocks)


# ------------------------------------------------------------------------------
# Netlist lines
# ------------------------------------------------------------------------------

def fet(name, drain, gate, source, body, kind, width, length, fingers=1):
    """One MOS instance with its junction areas and perimeters."""
    area_d, area_s, perim_d, perim_s = junctions(width, fingers)
    return (f"{name} {drain} {gate} {source} {body} {FETS[kind]} w={width:g} l={length:g} nf={fingers} "
            f"ad={area_d:.4g} as={area_s:.4g} pd={perim_d:.4g} ps={perim_s:.4g}")


def fet_series(name, drain, gate, source, body, kind, width, length, count):
    """count devices in series, named name_1 .. name_count from the drain."""
    if count == 1:
        return fet(name, drain, gate, source, body, kind, width, length)
    nodes = [drain] + [f"{name[1:].lower()}_{k}" for k in range(1, count)] + [source]
    return "\n".join(fet(f"{name}_{k + 1}", nodes[k], gate, nodes[k + 1], body, kind, width, length)
                     for k in range(count))


def resistor_series(name, first, last, body, device, length, count):
    """count segments in series, named name_1 .. name_count from first."""
    nodes = [first] + [f"{name[1:].lower()}_{k}" for k in range(1, count)] + [last]
    return "\n".join(f"{name}_{k + 1} {nodes[k]} {nodes[k + 1]} {body} {device} l={length:g}"
                     for k in range(count))
