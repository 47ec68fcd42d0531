# ==============================================================================
# bench_runs.py  Bench decks run outside sign-off for the tests
# ==============================================================================

import importlib.util
import io
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from tapsor import simulate, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
CELLS = ("pnp_array", "res_array", "opamp", "startup", "bandgap")

_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)


def cell_text():
    return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)


def deck_text(bench, corner="tt", temp=27, params=None, cells=None, seed=1):
    """The bench as signoff runs it: the corner header, temperature, parameters and cells ahead of its body."""
    corner = SPEC.corner(corner)
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    values = {"vdd": corner.vdd, **(params or {})}
    lines = [
        body[0],
        simulate.header(corner, SPEC.pdk, seed=seed),
        f".temp {temp:g}",
        *(f".param {name}={value}" for name, value in values.items()),
        cells if cells is not None else cell_text(),
        *body[1:],
    ]
    return "\n".join(lines) + "\n"


def measure_figures(folder, bench, *options):
    """The exit status, figures and message of one measure on a run folder."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = measure.main([bench, "--dir", str(folder), *options])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err.getvalue()


def run_bench(folder, bench, deck=None, **options):
    """Run a bench deck and its measure; the exit status, figures and message."""
    simulate.run(deck if deck is not None else deck_text(bench, **options), folder, name=bench)
    return measure_figures(folder, bench)
