# ==============================================================================
# netlist.py  Renders cell schematics and layout parameters
# ==============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

GRID_UNITS = 25
PNP_DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("tapsor", "templates"),
    keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined,
)


class DesignError(Exception):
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


def render_pnp_array(q2_units):
    return _templates.get_template("pnp_array.spice.j2").render(
        q2_units=q2_units,
        dummies=GRID_UNITS - 1 - q2_units,
        device=PNP_DEVICE,
    )


def render(design_path, out_dir):
    design = read_design(design_path)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapsor.netlist")
    parser.add_argument("design", help="specification or sized design (TOML)")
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
