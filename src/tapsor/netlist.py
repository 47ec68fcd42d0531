# ==============================================================================
# netlist.py  Renders cell schematics and layout parameters
# ==============================================================================

import argparse
import math
import sys
import tomllib
from pathlib import Path

import jinja2

from tapsor import circuit, res_pattern, ring

GRID_UNITS = 25
PNP_DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("tapsor", "templates"),
    keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined,
)
_templates.globals.update(
    fet=circuit.fet,
    fet_series=circuit.fet_series,
    resistor_series=circuit.resistor_series,
)


class DesignError(ValueError):
    pass


def read_design(path):
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})")
    n = design.get("n")
    if not isinstance(n, int) or isinstance(n, bool):
        raise DesignError(f"{path}: n must be an integer number of Q2 units")
    if not 1 <= n <= 8:
        raise DesignError(f"{path}: n = {n} does not fit the 3 x 3 centre of the PNP array (1 to 8)")
    device = design.get("pnp", PNP_DEVICE)
    if device != PNP_DEVICE:
        raise DesignError(f"{path}: the PNP array is drawn for {PNP_DEVICE} only, not {device}")
    return design


def read_resistors(path, design):
    try:
        return res_pattern.resistor_design(design)
    except res_pattern.PatternError as error:
        raise DesignError(f"{path}: {error}")


def render_pnp_array(q2_units):
    return _templates.get_template("pnp_array.spice.j2").render(
        q2_units=q2_units,
        dummies=GRID_UNITS - 1 - q2_units,
        device=PNP_DEVICE,
    )


def _length(resistors):
    return f"{resistors.length_um:g}"


def render_res_array(resistors, pattern):
    chains = []
    for name, units in res_pattern.chain_order(pattern).items():
        first, last = res_pattern.CHAIN_NETS[name]
        nodes = [first] + [f"{name.lower()}_{k}" for k in range(1, len(units))] + [last]
        chains.append((name, [(f"{name}_{k + 1}", nodes[k], nodes[k + 1]) for k in range(len(units))]))
    dummies = sum(row.count(res_pattern.DUMMY) for row in pattern)
    return _templates.get_template("res_array.spice.j2").render(
        a=resistors.a,
        b=resistors.b,
        tap_units=resistors.tap_units,
        rows=len(pattern),
        columns=len(pattern[0]),
        chains=chains,
        dummies=dummies,
        device=resistors.device,
        length=_length(resistors),
    )


def _tcl_dict(values):
    return " ".join(f"{name} {value}" for name, value in values.items())


def render_res_params(resistors, pattern, gds_dir):
    rows = "\n".join("    {" + " ".join(names) + "}" for names in pattern)
    nets = _tcl_dict({name: "{" + " ".join(res_pattern.CHAIN_NETS[name]) + "}" for name in res_pattern.RESISTORS})
    widths = _tcl_dict({name: f"{res_pattern.TRACK_WIDTHS_UM[name]:g}" for name in res_pattern.RESISTORS})
    lanes = _tcl_dict({name: f"{res_pattern.LANE_WIDTHS_UM[name]:g}" for name in res_pattern.RESISTORS})
    cover = _tcl_dict({name: "{" + " ".join(slots) + "}" for name, slots in res_pattern.METAL4_COVER.items()})
    return (
        "# Written by tapsor.netlist; do not edit.\n"
        f"set out_dir      {gds_dir}\n"
        f"set device       {resistors.device}\n"
        f"set width        {resistors.width_um:g}\n"
        f"set length       {_length(resistors)}\n"
        f"set column_pitch {resistors.column_pitch_um:g}\n"
        f"set row_pitch    {resistors.row_pitch_um:g}\n"
        f"set resistors    {{{' '.join(res_pattern.RESISTORS)}}}\n"
        f"set track_order  {{{' '.join(res_pattern.TRACK_ORDER)}}}\n"
        f"set track_widths {{{widths}}}\n"
        f"set metal4_cover {{{cover}}}\n"
        f"set lane_widths  {{{lanes}}}\n"
        f"set outer_lane   {res_pattern.OUTER_LANE}\n"
        f"set track_space  {res_pattern.TRACK_SPACE_UM:g}\n"
        f"set body_clear   {res_pattern.BODY_CLEAR_UM:g}\n"
        f"set chain_nets   {{{nets}}}\n"
        f"set pattern {{\n{rows}\n}}\n"
    )


def read_circuit(path, design):
    try:
        return circuit.read(design)
    except circuit.CircuitError as error:
        raise DesignError(f"{path}: {error}")


def render_opamp(sizes):
    return _templates.get_template("opamp.spice.j2").render(
        **sizes, mim=circuit.MIM, zero_resistor=circuit.ZERO_RESISTOR,
        dummies=opamp_dummies(opamp_rows(sizes)))


# ------------------------------------------------------------------------------
# Op-amp layout rows
# ------------------------------------------------------------------------------

# A row slot is one generated MOS cell: instance, kind, finger width, length,
# fingers, the net of each diffusion column from the left, and the gate net.
# INNER marks the unconnected diffusion between the gates of a series stack.
INNER        = "-"
RAILS        = {"nfet": "vss", "pfet": "vdd"}
PAIR_PER_ROW = 4
MIM_COLUMNS  = (4, 3, 2, 1)

# Spines from the rings outwards. vss and vdd share the first, one in each
# region, and gate is the outermost, so its wiring stays away from vss.
SPINES = (("vss", "vdd"), ("tail",), ("inp",), ("inn",), ("ibias",), ("c2",), ("c1",), ("m2",),
          ("bnc",), ("bpc",), ("pbias",), ("a1",), ("a2",), ("out",), ("gate",))


def interdigitate(units):
    """A and B units in ABBA order, units of each."""
    return "".join("AB" if k % 2 == 0 else "BA" for k in range(units))


def _dummy(kind, width, length):
    rail = RAILS[kind]
    return ("D", kind, width, length, 1, (rail, rail), rail)


def _stack(name, drain, gate, source, kind, width, length, count):
    return (name, kind, width, length, count, (drain,) + (INNER,) * (count - 1) + (source,), gate)


def _matched_row(order, devices, kind, width, length):
    """Units in the given order with a dummy at each end. devices maps A and B
    to a function of the unit's position that gives its slot."""
    middle = len(order) / 2
    slots = [devices[letter](index < middle) for index, letter in enumerate(order)]
    return [_dummy(kind, width, length)] + slots + [_dummy(kind, width, length)]


def _finger_width(sizes, width_key, count, what):
    width = sizes[width_key] / count
    if width < circuit.WIDTH_MIN_UM - 1e-9:
        raise DesignError(f"{what} split into {count} fingers is {width:g} um wide, "
                          f"below the kit's {circuit.WIDTH_MIN_UM:g} um")
    return width


def _flip(columns, left):
    return tuple(columns) if left else tuple(reversed(columns))


def opamp_rows(sizes):
    """The op-amp's device rows, NMOS and PMOS, each from the bottom up."""
    fingers = sizes["pair_fingers"]
    if fingers % 2:
        raise DesignError(f"pair_fingers = {fingers} must be even: the pair is drawn in units of two fingers")
    pair_w = _finger_width(sizes, "pair_w_um", fingers, "the input pair")
    pair_l = sizes["pair_l_um"]
    pair = {
        "A": lambda left: ("XN1", "nfet", pair_w, pair_l, 2, ("tail", "a1", "tail"), "inp"),
        "B": lambda left: ("XN2", "nfet", pair_w, pair_l, 2, ("tail", "a2", "tail"), "inn"),
    }
    order = interdigitate(fingers // 2)
    pair_rows = []
    for start in range(0, len(order), PAIR_PER_ROW):
        part = order[start:start + PAIR_PER_ROW]
        if len(pair_rows) % 2:
            part = part.translate(str.maketrans("AB", "BA"))
        pair_rows.append(_matched_row(part, pair, "nfet", pair_w, pair_l))

    mirror_units = 2 if sizes["mirror_w_um"] / 2 >= circuit.WIDTH_MIN_UM else 1
    mirror_w = _finger_width(sizes, "mirror_w_um", mirror_units, "the mirror")
    mirror_l = sizes["mirror_l_um"]
    mirror = {
        "A": lambda left: ("XN3", "nfet", mirror_w, mirror_l, 1, _flip(("vss", "c2"), left), "m2"),
        "B": lambda left: ("XN4", "nfet", mirror_w, mirror_l, 1, _flip(("vss", "c1"), left), "m2"),
    }
    mirror_row = _matched_row(interdigitate(mirror_units), mirror, "nfet", mirror_w, mirror_l)

    bias = (sizes["bias_w_um"], sizes["bias_l_um"])
    cascode_n = (sizes["cascode_n_w_um"], sizes["cascode_n_l_um"])
    misc_n = [("XNB0", "nfet", *bias, 1, ("ibias", "vss"), "ibias")]
    misc_n += [(f"XNT_{k}", "nfet", *bias, 1, ("tail", "vss"), "ibias") for k in range(1, sizes["tail_units"] + 1)]
    misc_n += [
        ("XNB1", "nfet", *bias, 1, ("pbias", "vss"), "ibias"),
        ("XNB2", "nfet", *bias, 1, ("bpc", "vss"), "ibias"),
        ("XNBC", "nfet", sizes["bias_cascode_n_w_um"], sizes["bias_cascode_n_l_um"], 1, ("bnc", "vss"), "bnc"),
    ]
    # The cascodes sit beside the mirror, whose drains they take.
    mirror_row += [
        ("XN5", "nfet", *cascode_n, 1, ("m2", "c2"), "bnc"),
        ("XN6", "nfet", *cascode_n, 1, ("gate", "c1"), "bnc"),
    ]

    series = sizes["source_series"]
    source = (sizes["source_w_um"], sizes["source_l_um"])

    def source_unit(name, drain):
        def slot(left):
            first, last = _flip((drain, "vdd"), left)
            return _stack(name, first, "pbias", last, "pfet", *source, series)
        return slot

    sources = {"A": source_unit("XP1", "a1"), "B": source_unit("XP2", "a2")}
    source_row = _matched_row(interdigitate(sizes["source_units"]), sources, "pfet", *source)

    cascode_p = (sizes["cascode_p_w_um"], sizes["cascode_p_l_um"])
    driver_fingers = sizes["driver_fingers"]
    driver_w = _finger_width(sizes, "driver_w_um", driver_fingers, "the driver")
    misc_p = [
        _stack("XPB0", "pbias", "pbias", "vdd", "pfet", *source, series),
        _stack("XPB2", "bnc", "pbias", "vdd", "pfet", *source, series),
        ("XPB1", "pfet", sizes["bias_cascode_p_w_um"], sizes["bias_cascode_p_l_um"], 1, ("bpc", "vdd"), "bpc"),
        ("XP4", "pfet", *cascode_p, 1, ("m2", "a2"), "bpc"),
        ("XP3", "pfet", *cascode_p, 1, ("gate", "a1"), "bpc"),
        ("XPD", "pfet", driver_w, sizes["driver_l_um"], driver_fingers,
         tuple("vdd" if k % 2 == 0 else "out" for k in range(driver_fingers + 1)), "gate"),
    ]
    # The bias and tail devices fill the pair rows' ends, a share to each row.
    share = math.ceil(len(misc_n) / len(pair_rows))
    for index, row in enumerate(pair_rows):
        row += misc_n[index * share:(index + 1) * share]
    return {"nmos": [mirror_row, *pair_rows], "pmos": [misc_p, source_row]}


def opamp_dummies(rows):
    """The dummy devices of the rows, as name, kind, width and length."""
    found = {"nfet": [], "pfet": []}
    for region in ("nmos", "pmos"):
        for row in rows[region]:
            for name, kind, width, length, *_ in row:
                if name == "D":
                    found[kind].append((width, length))
    return ([(f"XDN_{k}", "nfet", w, l) for k, (w, l) in enumerate(found["nfet"], 1)]
            + [(f"XDP_{k}", "pfet", w, l) for k, (w, l) in enumerate(found["pfet"], 1)])


def mim_grid(units):
    """Columns and rows of the capacitor array, as wide as it can be up to four columns."""
    columns = next(count for count in MIM_COLUMNS if units % count == 0)
    return columns, units // columns


def _tcl_slot(slot):
    name, kind, width, length, fingers, columns, gate = slot
    return f"{{{name} {kind} {width:g} {length:g} {fingers} {{{' '.join(columns)}}} {gate}}}"


def render_opamp_params(sizes, gds_dir):
    rows = opamp_rows(sizes)
    columns, mim_rows = mim_grid(sizes["cap_units"])

    def block(region):
        return "\n".join("    {" + " ".join(_tcl_slot(slot) for slot in row) + "}" for row in rows[region])

    spines = " ".join("{" + " ".join(nets) + "}" for nets in SPINES)
    return (
        "# Written by tapsor.netlist from the design's [opamp] section; do not edit.\n"
        f"set out_dir      {gds_dir}\n"
        f"set mim          {{{circuit.MIM} {sizes['cap_w_um']:g} {sizes['cap_l_um']:g} {columns} {mim_rows}}}\n"
        f"set zero         {{{circuit.ZERO_RESISTOR} {sizes['zero_l_um']:g} {sizes['zero_units']}}}\n"
        f"set spines       {{{spines}}}\n"
        f"set nmos_rows {{\n{block('nmos')}\n}}\n"
        f"set pmos_rows {{\n{block('pmos')}\n}}\n"
    )


def render_startup(sizes):
    return _templates.get_template("startup.spice.j2").render(
        **sizes, pullup_resistor=circuit.PULLUP_RESISTOR)


def _tcl_value(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def render_startup_params(sizes, gds_dir):
    width = max(len(key) for key in sizes) + 1
    lines = [
        "# Written by tapsor.netlist from the design's [startup] section; do not edit.",
        f"set {'out_dir':<{width}} {gds_dir}",
        f"set {'pullup_device':<{width}} {circuit.PULLUP_RESISTOR}",
    ]
    lines += [f"set {key:<{width}} {_tcl_value(value)}" for key, value in sizes.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bias string
# ------------------------------------------------------------------------------

# The 0.35 um units stand 0.48 um apart, as in the resistor array, and the
# rows leave a channel for the links between them.
BIAS_PITCH_UM   = round(0.35 + res_pattern.UNIT_SPACE_UM, 3)
BIAS_CHANNEL_UM = 2.0


def bias_rows(units, length_um):
    """Rows of the bias string, the divisor of units with two units a row at
    least whose block (a dummy at each row end) is nearest to square."""
    best = None
    for rows in range(1, units + 1):
        if units % rows or (units // rows < 2 and rows > 1):
            continue
        width = (units // rows + 2) * BIAS_PITCH_UM
        height = rows * (length_um + 2 * res_pattern.HEAD_UM) + (rows - 1) * BIAS_CHANNEL_UM
        aspect = max(width / height, height / width)
        if best is None or aspect < best[0] - 1e-9:
            best = (aspect, rows)
    return best[1]


def render_bias(sizes):
    units = sizes["resistor_units"]
    rows = bias_rows(units, sizes["resistor_l_um"])
    return _templates.get_template("bias.spice.j2").render(
        units=units, rows=rows, per_row=units // rows, dummies=2 * rows,
        device=circuit.BIAS_RESISTOR, length=sizes["resistor_l_um"])


def render_bias_params(sizes, gds_dir):
    units = sizes["resistor_units"]
    return (
        "# Written by tapsor.netlist from the design's [bias] section; do not edit.\n"
        f"set out_dir  {gds_dir}\n"
        f"set device   {circuit.BIAS_RESISTOR}\n"
        f"set length   {sizes['resistor_l_um']:g}\n"
        f"set units    {units}\n"
        f"set rows     {bias_rows(units, sizes['resistor_l_um'])}\n"
        f"set pitch    {BIAS_PITCH_UM:g}\n"
        f"set channel  {BIAS_CHANNEL_UM:g}\n"
    )


# ------------------------------------------------------------------------------
# Ring oscillator
# ------------------------------------------------------------------------------

def render_ring(sizes):
    """The ring, its bias resistor a string of narrow res_high_po units."""
    try:
        ring.check(sizes)
    except ring.RingError as error:
        raise DesignError(f"[ring] {error}")
    rows = bias_rows(sizes["resistor_segments"], sizes["resistor_l_um"])
    return _templates.get_template("ring.spice.j2").render(
        **sizes, device=ring.RESISTOR_DEVICE, rows=rows, dummies=2 * rows)


def render_ring_params(sizes, gds_dir):
    """Layout parameters of the ring, its string folded as the bias string."""
    try:
        ring.check(sizes)
    except ring.RingError as error:
        raise DesignError(f"[ring] {error}")
    width = max(len(key) for key in sizes) + 1
    lines = [
        "# Written by tapsor.netlist from the design's [ring] section; do not edit.",
        f"set {'out_dir':<{width}} {gds_dir}",
        f"set {'device':<{width}} {ring.RESISTOR_DEVICE}",
        f"set {'rows':<{width}} {bias_rows(sizes['resistor_segments'], sizes['resistor_l_um'])}",
        f"set {'pitch':<{width}} {BIAS_PITCH_UM:g}",
        f"set {'channel':<{width}} {BIAS_CHANNEL_UM:g}",
    ]
    lines += [f"set {key:<{width}} {_tcl_value(value)}" for key, value in sizes.items()]
    return "\n".join(lines) + "\n"


def render_bandgap(q2_units, resistors, bias, offset=False):
    """The bandgap cell, or with offset its bench-only copy bandgap_offset,
    which holds a source of vos in series with the op-amp's inp input."""
    return _templates.get_template("bandgap.spice.j2").render(
        name="bandgap_offset" if offset else "bandgap", offset=offset, q2_units=q2_units, a=resistors.a, b=resistors.b, tap_units=resistors.tap_units,
        bias_units=bias["resistor_units"])


def read_inputs(design_path):
    """Every value that render takes from a design, read and checked."""
    design = read_design(design_path)
    resistors = read_resistors(design_path, design)
    sections = read_circuit(design_path, design)
    try:
        pattern = res_pattern.pattern_for(resistors)
    except res_pattern.PatternError as error:
        raise DesignError(f"{design_path}: {error}")
    return design, resistors, sections, pattern


def render(design_path, out_dir):
    design, resistors, sections, pattern = read_inputs(design_path)
    out_dir = Path(out_dir)
    (out_dir / "cells").mkdir(parents=True, exist_ok=True)
    (out_dir / "layout").mkdir(parents=True, exist_ok=True)
    (out_dir / "gds").mkdir(parents=True, exist_ok=True)

    (out_dir / "cells" / "pnp_array.spice").write_text(render_pnp_array(design["n"]))
    (out_dir / "layout" / "pnp_array.params.tcl").write_text(
        "# Written by tapsor.netlist; do not edit.\n"
        f"set out_dir   {out_dir / 'gds'}\n"
        f"set active_q2 {design['n']}\n"
    )

    (out_dir / "cells" / "res_array.spice").write_text(render_res_array(resistors, pattern))
    (out_dir / "layout" / "res_array.params.tcl").write_text(render_res_params(resistors, pattern, out_dir / "gds"))

    cells = out_dir / "cells"
    layout = out_dir / "layout"
    (cells / "bias.spice").write_text(render_bias(sections["bias"]))
    (layout / "bias.params.tcl").write_text(render_bias_params(sections["bias"], out_dir / "gds"))
    (cells / "opamp.spice").write_text(render_opamp(sections["opamp"]))
    (layout / "opamp.params.tcl").write_text(render_opamp_params(sections["opamp"], out_dir / "gds"))
    (cells / "startup.spice").write_text(render_startup(sections["startup"]))
    (layout / "startup.params.tcl").write_text(render_startup_params(sections["startup"], out_dir / "gds"))
    (cells / "ring.spice").write_text(render_ring(sections["ring"]))
    (layout / "ring.params.tcl").write_text(render_ring_params(sections["ring"], out_dir / "gds"))
    (cells / "bandgap.spice").write_text(render_bandgap(design["n"], resistors, sections["bias"]))
    (layout / "bandgap.params.tcl").write_text(
        "# Written by tapsor.netlist; do not edit.\n"
        f"set out_dir {out_dir / 'gds'}\n"
    )
    (out_dir / "benches").mkdir(parents=True, exist_ok=True)
    (out_dir / "benches" / "bandgap_offset.spice").write_text(
        render_bandgap(design["n"], resistors, sections["bias"], offset=True))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapsor.netlist")
    parser.add_argument("design", help="sized design (TOML)")
    parser.add_argument("out", help="build folder")
    args = parser.parse_args(argv)
    try:
        render(args.design, args.out)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
