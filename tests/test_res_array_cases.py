# ==============================================================================
# test_res_array_cases.py  Faults of the built resistor array
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tapsor import netlist
from tapsor.res_pattern import DUMMY

ROOT     = Path(__file__).resolve().parents[1]
DESIGN   = ROOT / "designs" / "bg_por.toml"
CASES    = ROOT / "tests" / "cases" / "layout"
MATCHING = ROOT / "layout" / "check_matching.py"
CHAIN    = ROOT / "layout" / "chain_resistance.py"
MAGICRC  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rendered")
    result = subprocess.run([sys.executable, "-m", "tapsor.netlist", str(DESIGN), str(folder)],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def pattern():
    return netlist.read_inputs(DESIGN)[3]


def draw(rendered, folder, patch=None):
    """The array drawn by a copy of the layout scripts, patched if asked."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    # The rendered parameters are kept and only the output folder is set anew.
    params = folder / "params.tcl"
    params.write_text((rendered / "layout" / "res_array.params.tcl").read_text() + f"set out_dir {folder}\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/res_array.tcl"],
                            cwd=folder, env=dict(os.environ, RES_ARRAY_PARAMS=str(params)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = folder / "res_array.gds"
    assert gds.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return gds


def run(*arguments):
    result = subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    lines = [line for line in result.stdout.splitlines() if line]
    assert lines, result.stderr
    return result.returncode, lines[-1]


def matching(gds):
    return run(MATCHING, "res", "--design", DESIGN, gds)


def chain(gds, rendered):
    return run(CHAIN, gds, "--design", DESIGN, "--work", gds.parent / "extract",
               "--cross-check", "--schematic", rendered / "cells" / "res_array.spice")


@pytest.fixture(scope="module")
def clean(rendered, tmp_path_factory):
    return draw(rendered, tmp_path_factory.mktemp("clean"))


# ------------------------------------------------------------------------------
# Clean array
# ------------------------------------------------------------------------------

def test_clean_array_passes_matching(clean, pattern):
    units = sum(len(names) for names in pattern)
    dummies = sum(names.count(DUMMY) for names in pattern)
    code, line = matching(clean)
    assert code == 0, line
    assert line.startswith(f"{clean}: PASS {units} units in {len(pattern)} rows, {dummies} dummies, ")
    assert f", counts and dummies match {DESIGN}, " in line


def test_clean_array_passes_chain_resistance(clean, rendered):
    code, line = chain(clean, rendered)
    assert code == 0, line
    assert line.startswith(f"{clean}: PASS R2/R3 error ")


# ------------------------------------------------------------------------------
# Dummies left out
# ------------------------------------------------------------------------------

def spare_fault(pattern):
    row = next(row for row, names in enumerate(pattern) if names[1] == DUMMY)
    return row, 1


def outer_fault(pattern):
    row = next(row for row, names in enumerate(pattern) if names[-2] == DUMMY)
    return row, len(pattern[row]) - 1


@pytest.mark.parametrize("patch, fault", [
    ("res_spare_dummy_removed.patch", spare_fault),
    ("res_outer_dummy_removed.patch", outer_fault),
])
def test_dummy_left_out_fails(rendered, pattern, tmp_path, patch, fault):
    gds = draw(rendered, tmp_path, CASES / patch)
    row, column = fault(pattern)
    total = sum(names.count(DUMMY) for names in pattern)
    in_row = pattern[row].count(DUMMY)

    # make check stops at its first failing step, so the chain check runs
    # only when the matching check has passed.
    code, line = matching(gds)
    if code == 0:
        code, line = chain(gds, rendered)
    assert code == 1, line
    assert line.startswith(f"{gds}: FAIL dummies off the design, {total - 1} (design {total}): row {row} at y ")
    assert line.endswith(f" um has no dummy at column {column} ({in_row - 1} in the row, design {in_row})")
