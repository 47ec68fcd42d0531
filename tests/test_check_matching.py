# ==============================================================================
# test_check_matching.py  Tests of the PNP array matching check
# ==============================================================================

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import matching_runs  # noqa: E402
import pnp_cases  # noqa: E402  (imports klayout.db, so a missing module fails collection)
from matching_runs import SCRIPT, run, verdicts  # noqa: E402

spec = importlib.util.spec_from_file_location("check_matching", SCRIPT)
check_matching = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_matching)


def check_one(path, *options, kind="pnp", q2_units=8):
    if kind == "pnp" and q2_units is not None:
        options = ("--q2-units", q2_units) + options
    return matching_runs.check_one(kind, path, *options)


# ------------------------------------------------------------------------------
# Passing arrays
# ------------------------------------------------------------------------------

def test_correct_array_passes(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "pnp_array.gds")
    code, line = check_one(path)
    assert code == 0
    assert line == f"{path}: PASS 25 units, 8 Q2 (design n = 8), dx +0.000 nm, dy +0.000 nm, pitch 6.440 x 6.440 um"


@pytest.mark.parametrize("pitch", [(6440, 7000), (7000, 6440)])
def test_unequal_pitch_passes(tmp_path, pitch):
    path = pnp_cases.write_pnp_array(tmp_path / "pitch.gds", pitch_x=pitch[0], pitch_y=pitch[1])
    code, line = check_one(path)
    assert code == 0, line
    assert line.endswith(f"pitch {pitch[0] / 1000:.3f} x {pitch[1] / 1000:.3f} um")


@pytest.mark.parametrize("pitch", [(6440, 7000), (7000, 6440)])
def test_unequal_pitch_missing_dummy(tmp_path, pitch):
    path = pnp_cases.write_pnp_array(tmp_path / "pitch.gds", pitch_x=pitch[0], pitch_y=pitch[1],
                                     missing=[(2, -1)])
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL no dummy at (2, -1)"


def test_second_top_cell_needs_top_option(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "two_tops.gds", second_top=True)
    code, line = check_one(path)
    assert code == 1
    assert "2 top cells" in line and "--top" in line
    code, line = check_one(path, "--top", "pnp_array")
    assert code == 0, line


def test_unknown_top_cell_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "pnp_array.gds")
    code, line = check_one(path, "--top", "nokit_array")
    assert code == 1
    assert line == f"{path}: FAIL no cell named nokit_array"


# ------------------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("move, offset, passes", [(40, "5.000", True), (41, "5.125", False), (45, "5.625", False)])
def test_centroid_limit(tmp_path, axis, move, offset, passes):
    shift = (move, 0) if axis == "x" else (0, move)
    path = pnp_cases.write_pnp_array(tmp_path / "moved.gds", moves={(1, 1): shift})
    code, line = check_one(path)
    delta = f"d{axis} +{offset} nm"
    assert delta in line
    if passes:
        assert code == 0, line
        assert ": PASS " in line
    else:
        assert code == 1
        assert f": FAIL Q2 centroid off Q1 by {offset} nm in {axis} " in line


@pytest.mark.parametrize("shift, axis", [((45, 40), "x"), ((40, 45), "y"), ((-45, 40), "x"), ((40, -45), "y")])
def test_centroid_names_worse_axis(tmp_path, shift, axis):
    path = pnp_cases.write_pnp_array(tmp_path / "moved.gds", moves={(1, 1): shift})
    code, line = check_one(path)
    assert code == 1
    assert f"FAIL Q2 centroid off Q1 by 5.625 nm in {axis} (" in line
    assert f"dx {shift[0] / 8:+.3f} nm, dy {shift[1] / 8:+.3f} nm, limit 5.000 nm" in line


def test_grid_option_widens_tolerance(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "moved.gds", moves={(1, 1): (45, 0)})
    code, line = check_one(path, "--grid", "0.01")
    assert code == 0, line


def test_grid_off_database_grid_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "pnp_array.gds")
    code, line = check_one(path, "--grid", "0.0055")
    assert code == 1
    assert line.startswith(f"{path}: FAIL grid 0.0055 um is not a whole number of database units")


def test_single_q2_fails_on_centroid(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "single_q2.gds", q2=[(1, 0)])
    code, line = check_one(path, q2_units=1)
    assert code == 1
    assert line == (f"{path}: FAIL Q2 centroid off Q1 by 6440.000 nm in x "
                    "(dx +6440.000 nm, dy +0.000 nm, limit 5.000 nm)")


@pytest.mark.parametrize("order", ["pass first", "fail first"])
def test_files_judged_on_their_own(tmp_path, order):
    good = pnp_cases.write_pnp_array(tmp_path / "good.gds", moves={(1, 1): (40, 0)})
    bad = pnp_cases.write_pnp_array(tmp_path / "bad.gds", moves={(-1, -1): (0, 45)})
    files = [good, bad] if order == "pass first" else [bad, good]
    result = run("pnp", "--q2-units", 8, *files)
    lines = verdicts(result)
    assert result.returncode == 1
    assert len(lines) == 2
    judged = dict(line.split(": ", 1) for line in lines)
    assert judged[str(good)].startswith("PASS ")
    assert judged[str(bad)].startswith("FAIL Q2 centroid off Q1 by 5.625 nm in y ")
    assert [line.split(": ")[0] for line in lines] == [str(path) for path in files]


# ------------------------------------------------------------------------------
# Unit count
# ------------------------------------------------------------------------------

def test_two_q1_units_fail(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "two_q1.gds", q1=[(0, 0), (0, 2)])
    code, line = check_one(path)
    assert code == 1
    assert "FAIL 2 units on e1, expected exactly one" in line


def test_missing_q1_label_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "no_e1.gds", labels={"q1": None})
    code, line = check_one(path)
    assert code == 1
    assert "FAIL 0 units on e1, expected exactly one" in line


def test_missing_q2_label_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "no_e2.gds", labels={"q2": None})
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL 0 units on e2, design n = 8; emitter on no port net at "
                    "(-1, 1), (0, 1), (1, 1), (-1, 0), (1, 0), (-1, -1), (0, -1), (1, -1)")


def test_q1_shorted_to_q2_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "short.gds", labels={"q1": ["e1", "e2"]})
    code, line = check_one(path)
    assert code == 1
    assert "FAIL emitter on e1 and e2 at (0.000, 0.000) um; 0 units on e1" in line


def test_dummies_shorted_to_q2_fail(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "short.gds", labels={"vss": ["vss", "e2"]})
    code, line = check_one(path)
    assert code == 1
    assert "active unit instead of dummy at (-2, 2)" in line


def test_net_options_rename_nets(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "renamed.gds", labels={"q1": "qa", "q2": "qb"})
    assert check_one(path)[0] == 1
    code, line = check_one(path, "--q1-net", "qa", "--q2-net", "qb")
    assert code == 0, line


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("position", [(2, 2), (-1, -2), (-2, 0)])
def test_missing_dummy_fails(tmp_path, position):
    path = pnp_cases.write_pnp_array(tmp_path / "missing.gds", missing=[position])
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL no dummy at ({position[0]}, {position[1]})"


def test_all_missing_dummies_reported(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "missing.gds", missing=[(2, 2), (-2, -1)])
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL no dummy at (2, 2), (-2, -1)"


def test_q2_on_outer_position_fails(tmp_path):
    q2 = [(-2, 0), (2, 0), (0, 1), (0, -1)]
    path = pnp_cases.write_pnp_array(tmp_path / "outer_q2.gds", q2=q2)
    code, line = check_one(path, q2_units=4)
    assert code == 1
    assert line == f"{path}: FAIL active unit instead of dummy at (-2, 0), (2, 0)"


def test_empty_inner_position_fails(tmp_path):
    q2 = [(-1, 0), (1, 0), (0, 1), (0, -1)]
    path = pnp_cases.write_pnp_array(tmp_path / "inner.gds", q2=q2, missing=[(1, 1)])
    code, line = check_one(path, q2_units=4)
    assert code == 1
    assert line == f"{path}: FAIL no unit at (1, 1)"


# ------------------------------------------------------------------------------
# Pitch and placement
# ------------------------------------------------------------------------------

# Gaps of 6000, 6440, 6500 and 7000 dbu: the lower median is 6440, the
# smallest 6000 and the upper median 6500.
@pytest.mark.parametrize("reverse", [False, True])
def test_pitch_is_the_lower_median_gap(reverse):
    coordinates = [0, 6000, 12440, 18940, 25940] * 3
    if reverse:
        coordinates.reverse()
    assert check_matching.infer_pitch(coordinates, 100) == 6440


# A centre 90 dbu off its column is one column with it, and the gap that
# follows it is shortened.
def test_pitch_ignores_gaps_under_threshold():
    assert check_matching.infer_pitch([0, 90, 6440, 12880, 19320], 100) == 6440


def test_pitch_of_one_column_is_none():
    assert check_matching.infer_pitch([0, 40, 80], 100) is None


# The window is 50 nm from the grid position, and a dummy enters no centroid.
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("move, passes", [(50, True), (51, False), (-50, True), (-51, False)])
def test_presence_window(tmp_path, axis, move, passes):
    shift = (move, 0) if axis == "x" else (0, move)
    path = pnp_cases.write_pnp_array(tmp_path / "moved.gds", moves={(2, -1): shift})
    code, line = check_one(path)
    if passes:
        assert code == 0, line
        return
    assert code == 1
    dx, dy = shift
    assert line == (f"{path}: FAIL unit between grid positions near (2, -1), off by {dx:+.3f} nm in x "
                    f"and {dy:+.3f} nm in y (tolerance 50.000 nm); no dummy at (2, -1)")


def test_place_tol_option_widens_window(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "moved.gds", moves={(2, -1): (51, 0)})
    code, line = check_one(path, "--place-tol", "0.06")
    assert code == 0, line


# ------------------------------------------------------------------------------
# Terminals and emitters
# ------------------------------------------------------------------------------

def test_floating_inner_unit_is_no_dummy(tmp_path):
    q2 = [position for position in pnp_cases.NEIGHBOURS if position != (1, 1)]
    path = pnp_cases.write_pnp_array(tmp_path / "floating.gds", q2=q2, floating=[(1, 1)])
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL 7 units on e2, design n = 8; Q2 centroid off Q1 by 920.000 nm in x and y "
                    "(dx -920.000 nm, dy -920.000 nm, limit 5.000 nm); emitter on no port net at (1, 1)")


@pytest.mark.parametrize("q2_units, passes", [(7, False), (8, True), (9, False)])
def test_q2_count_against_design(tmp_path, q2_units, passes):
    path = pnp_cases.write_pnp_array(tmp_path / "pnp_array.gds")
    code, line = check_one(path, q2_units=q2_units)
    assert (code == 0) is passes, line
    if not passes:
        assert line == f"{path}: FAIL 8 units on e2, design n = {q2_units}"


def test_q2_count_from_design_file(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "pnp_array.gds")
    design = tmp_path / "design.toml"
    design.write_text("n = 6\n")
    code, line = check_one(path, "--design", design, q2_units=None)
    assert code == 1
    assert line == f"{path}: FAIL 8 units on e2, design n = 6"


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

# The ring is 500 dbu wide, and its top side meets the right side along
# the given length of the right side's edge.
@pytest.mark.parametrize("joint, expected", [
    (0,   "guard ring is not one closed ring around every unit"),
    (499, "guard ring is closed only through a joint narrower than its tap width (0.500 um)"),
    (500, None),
])
def test_guard_ring_joint(tmp_path, joint, expected):
    path = pnp_cases.write_pnp_array(tmp_path / "joint.gds", ring_joint=joint)
    code, line = check_one(path)
    if expected is None:
        assert code == 0, line
    else:
        assert code == 1
        assert line == f"{path}: FAIL {expected}"


def test_guard_ring_gap_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "gap.gds", ring_gap=True)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL guard ring is not one closed ring around every unit"


def test_unit_outside_guard_ring_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "outside.gds", extra=[(4, 0)])
    code, line = check_one(path)
    assert code == 1
    assert line.startswith(f"{path}: FAIL unit outside the 5 x 5 grid at (4, 0); ")
    assert line.endswith("; guard ring is not one closed ring around every unit")


def test_guard_ring_without_pplus_fails(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "no_pplus.gds", ring_pplus=False)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL guard ring is not covered by p+ implant (94/20)"


def test_every_miss_is_reported(tmp_path):
    path = pnp_cases.write_pnp_array(tmp_path / "many.gds", moves={(1, 0): (45, 0)},
                                     missing=[(0, 2)], ring_gap=True)
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL Q2 centroid off Q1 by 5.625 nm in x "
                    "(dx +5.625 nm, dy +0.000 nm, limit 5.000 nm); no dummy at (0, 2); "
                    "guard ring is not one closed ring around every unit")


# ------------------------------------------------------------------------------
# Single misses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ({"moves": {(1, -2): (1290, 0)}},
     "unit between grid positions near (1, -2), off by +1290.000 nm in x and +0.000 nm in y "
     "(tolerance 50.000 nm); no dummy at (1, -2)"),
    ({"extra": [(2, 2)]},         "more than one unit at (2, 2)"),
    ({"untied": [(2, 2)]},        "emitter on no port net at (2, 2)"),
    ({"base_open": [(1, 1)]},     "base not on vss at (1, 1)"),
    ({"small_emitter": [(1, 1)]}, "emitters differ: 2.000 x 2.000 um, 4.0000 um2 (24), 1.980 x 1.980 um, 3.9204 um2 (1)"),
    ({"ring_tie": False},         "guard ring is not tied to vss"),
], ids=["between", "stacked", "untied_dummy", "open_base", "small_emitter", "untied_ring"])
def test_single_miss(tmp_path, case, expected):
    path = pnp_cases.write_pnp_array(tmp_path / "miss.gds", **case)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL {expected}"


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["pnp", "res"])
def test_missing_file_fails(tmp_path, kind):
    path = tmp_path / "absent.gds"
    code, line = check_one(path, kind=kind)
    assert code == 1
    assert line == f"{path}: FAIL file not found"


@pytest.mark.parametrize("kind", ["pnp", "res"])
def test_text_file_fails(tmp_path, kind):
    path = tmp_path / "notes.gds"
    path.write_text("this is a text file, not a layout\n")
    code, line = check_one(path, kind=kind)
    assert code == 1
    assert line.startswith(f"{path}: FAIL cannot read layout")


@pytest.mark.parametrize("kind", ["pnp", "res"])
def test_random_bytes_fail(tmp_path, kind):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    code, line = check_one(path, kind=kind)
    assert code == 1
    assert line.startswith(f"{path}: FAIL cannot read layout")


def test_truncated_gds_fails(tmp_path):
    whole = pnp_cases.write_pnp_array(tmp_path / "whole.gds")
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:1500])
    code, line = check_one(path)
    assert code == 1
    assert f"{path}: FAIL " in line


def test_layout_without_units_fails(tmp_path):
    path = pnp_cases.write_without_units(tmp_path / "no_units.gds")
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL no PNP units (no 82/44 markers)"


def test_unreadable_file_does_not_hide_good_one(tmp_path):
    good = pnp_cases.write_pnp_array(tmp_path / "good.gds")
    result = run("pnp", "--q2-units", 8, tmp_path / "absent.gds", good)
    assert result.returncode == 1
    assert verdicts(result)[1].startswith(f"{good}: PASS ")


# ------------------------------------------------------------------------------
# Usage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["cap", "--q2-units", "8", "a.gds"],
    ["pnp", "--q2-units", "8"],
    ["pnp", "a.gds"],
    ["pnp", "--q2-units", "8", "--design", "designs/bg_por.toml", "a.gds"],
    ["pnp", "--q2-units", "8", "--q1-net", "e2", "a.gds"],
    ["res", "--q2-units", "8", "a.gds"],
])
def test_usage_errors_exit_2(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("option", ["--grid", "--place-tol"])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0", "-0.005", "fine"])
def test_lengths_must_be_finite_and_positive(option, value):
    result = run("pnp", "--q2-units", "8", option, value, "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert option in result.stderr


@pytest.mark.parametrize("value", ["0", "-8", "nan", "8.5"])
def test_q2_units_must_be_a_positive_whole_number(value):
    result = run("pnp", "--q2-units", value, "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "--q2-units" in result.stderr


@pytest.mark.parametrize("text, message", [
    (None,           "cannot read"),
    ("n = [",        "not TOML"),
    (b"\xff\xfe n = 8", "not TOML"),
    ("m = 8\n",      "has no n"),
    ("n = 0\n",      "n must be a positive whole number, not 0"),
    ("n = true\n",   "n must be a positive whole number, not True"),
    ("n = 8.0\n",    "n must be a positive whole number, not 8.0"),
])
def test_bad_design_is_a_usage_error(tmp_path, text, message):
    design = tmp_path / "design.toml"
    if isinstance(text, bytes):
        design.write_bytes(text)
    elif text is not None:
        design.write_text(text)
    result = run("pnp", "--design", design, "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_crash_is_a_failure(tmp_path, monkeypatch, capsys):
    path = pnp_cases.write_pnp_array(tmp_path / "pnp_array.gds")

    def crash(*arguments):
        raise RuntimeError("probe went wrong")

    monkeypatch.setitem(check_matching.KINDS, "pnp", crash)
    assert check_matching.main(["pnp", "--q2-units", "8", str(path)]) == 1
    assert capsys.readouterr().out == f"{path}: FAIL check crashed (RuntimeError: probe went wrong)\n"


def test_missing_klayout_module_fails(tmp_path):
    stub = tmp_path / "stub" / "klayout"
    stub.mkdir(parents=True)
    (stub / "__init__.py").write_text("raise ImportError('no klayout here')\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "pnp", "--q2-units", "8", "a.gds"],
        capture_output=True, text=True, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(stub.parent)),
    )
    assert result.returncode == 1
    assert "FAIL the klayout Python module cannot be imported" in result.stderr
