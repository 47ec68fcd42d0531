# ==============================================================================
# test_pnp_built.py  Own checks on the built PNP array and patched copies
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT_SCRIPT = ROOT / "layout" / "pnp_array.tcl"
EMITTERS = ROOT / "layout" / "emitter_resistance.py"
DESIGN = ROOT / "designs" / "bg_por.toml"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import matching_runs  # noqa: E402
import pnp_patches  # noqa: E402


def draw_array(folder, active_q2):
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "pnp_array.params.tcl"
    params.write_text(f"set out_dir   {folder}\nset active_q2 {active_q2}\n")
    magic = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(LAYOUT_SCRIPT)],
        cwd=folder, env=dict(os.environ, PNP_ARRAY_PARAMS=str(params)),
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = folder / "pnp_array.gds"
    assert gds.is_file(), magic.stdout[-2000:]
    return gds


def matching(gds, *options):
    return matching_runs.check_one("pnp", gds, *options)


def emitters(gds, work, *options):
    result = subprocess.run([sys.executable, str(EMITTERS), str(gds), "--work", str(work), *map(str, options)],
                            capture_output=True, text=True, cwd=ROOT)
    assert "Traceback" not in result.stderr, result.stderr
    return result.returncode, result.stdout.splitlines()[-1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return draw_array(tmp_path_factory.mktemp("pnp_built"), 8)


# ------------------------------------------------------------------------------
# Built array
# ------------------------------------------------------------------------------

def test_built_array_passes(built):
    code, line = matching(built, "--design", DESIGN)
    assert code == 0, line
    assert line == f"{built}: PASS 25 units, 8 Q2 (design n = 8), dx +0.000 nm, dy +0.000 nm, pitch 6.440 x 6.440 um"


# ------------------------------------------------------------------------------
# Patched copies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, says", [
    ("via1_removed",       ["6 units on e2, design n = 8", "emitter on no port net at (1, -1), (-1, 1)"]),
    ("dummy_moved_1_-2",   ["unit between grid positions near (1, -2), off by +1290.000 nm in x", "no dummy at (1, -2)"]),
    ("dummy_moved_-1_2",   ["unit between grid positions near (-1, 2), off by +1290.000 nm in x", "no dummy at (-1, 2)"]),
    ("dummy_tie_removed",  ["emitter on no port net at (2, 2)"]),
    ("guard_corner_point", ["guard ring is not one closed ring around every unit"]),
    ("device_moved",       ["Q2 centroid off Q1 by 5.625 nm in x (dx +5.625 nm, dy +0.000 nm, limit 5.000 nm)"]),
])
def test_patched_array_fails_matching(built, tmp_path, name, says):
    gds = pnp_patches.write_patched(built, tmp_path / f"{name}.gds", name)
    code, line = matching(gds, "--design", DESIGN)
    assert code == 1, line
    for text in says:
        assert text in line


def test_floating_q2_units_fail_emitter_check(built, tmp_path):
    gds = pnp_patches.write_patched(built, tmp_path / "via1_removed.gds", "via1_removed")
    code, line = emitters(gds, tmp_path / "work", "--design", DESIGN)
    assert code == 1, line
    assert line.startswith(f"{gds}: FAIL emitter on neither e1, e2 nor vss: ")
    assert "at (-6.44, +6.44) um" in line and "at (+6.44, -6.44) um" in line


# ------------------------------------------------------------------------------
# Arrays with fewer Q2 units
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fewer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp_fewer")
    return {n: draw_array(folder / f"n{n}", n) for n in range(1, 8)}


@pytest.mark.parametrize("n", range(1, 8))
def test_fewer_q2_units_fail_both_checks_against_design(fewer, n):
    code, line = matching(fewer[n], "--design", DESIGN)
    assert code == 1, line
    assert f"{n} units on e2, design n = 8" in line
    code, line = emitters(fewer[n], fewer[n].parent / "work", "--design", DESIGN)
    assert code == 1, line
    assert f"Q2 count {n} against n = 8" in line


# A design whose own n is even draws a ring of Q2 units whose centroid is
# Q1, so the layout checks pass it and only the TC row can judge it.
@pytest.mark.parametrize("n, passes", [(1, False), (2, True), (3, False), (4, True),
                                       (5, False), (6, True), (7, False)])
def test_fewer_q2_units_against_own_design(fewer, n, passes):
    code, line = matching(fewer[n], "--q2-units", n)
    assert (code == 0) is passes, line
    if not passes:
        assert "Q2 centroid off Q1" in line
