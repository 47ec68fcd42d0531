# ==============================================================================
# netlist.py  Renders cell schematics and layout parameters
# ==============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

from tapsor import circuit, res_pattern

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
        **sizes, mim=circuit.MIM, zero_resistor=circuit.ZERO_RESISTOR)


def render_startup(sizes):
    return _templates.get_template("startup.spice.j2").render(
        **sizes, pullup_resistor=circuit.PULLUP_RESISTOR)


def render_bandgap(q2_units, resistors, bias, offset=False):
    """The bandgap cell, or with offset its bench-only copy bandgap_offset,
    which holds a source of vos in series with the op-amp's inp input."""
    return _templates.get_template("bandgap.spice.j2").render(
        name="bandgap_offset" if offset else "bandgap", offset=offset, q2_units=q2_units, a=resistors.a, b=resistors.b, tap_units=resistors.tap_units,
        bias_units=bias["resistor_units"], bias_l_um=bias["resistor_l_um"],
        bias_resistor=circuit.BIAS_RESISTOR)


def render(design_path, out_dir):
    design = read_design(design_path)
    resistors = read_resistors(design_path, design)
    sections = read_circuit(design_path, design)
    pattern = res_pattern.pattern_for(resistors)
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
    (cells / "opamp.spice").write_text(render_opamp(sections["opamp"]))
    (cells / "startup.spice").write_text(render_startup(sections["startup"]))
    (cells / "bandgap.spice").write_text(render_bandgap(design["n"], resistors, sections["bias"]))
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
