# ==============================================================================
# bench_runs.py  Bench decks run outside sign-off for the tests
# ==============================================================================

from pathlib import Path

from tapsor import characterise, simulate, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
CELLS = characterise.CELLS

measure = characterise.measure_module()


def cell_text():
    return "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)


def deck_text(bench, corner="tt", temp=27, params=None, cells=None, seed=1):
    """The bench as signoff runs it: the corner header, temperature, parameters and cells ahead of its body."""
    return characterise.bench_deck(ROOT / "benches" / f"{bench}.sp", SPEC.corner(corner), SPEC.pdk, temp,
                                   params or {}, cells if cells is not None else cell_text(), seed=seed)


def measure_figures(folder, bench, *options):
    """The exit status, figures and message of one measure on a run folder."""
    return characterise.measure(bench, folder, *options)


def run_bench(folder, bench, deck=None, **options):
    """Run a bench deck and its measure; the exit status, figures and message."""
    simulate.run(deck if deck is not None else deck_text(bench, **options), folder, name=bench)
    return measure_figures(folder, bench)
