# ==============================================================================
# test_check_matching_res.py  Tests of the resistor array matching check
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import matching_runs  # noqa: E402
import res_cases  # noqa: E402  (imports klayout.db, so a missing module fails collection)
from matching_runs import run  # noqa: E402

COUNTS = "R1a 4, R1b 2, R2a 4, R2b 2, R3 2"
GOOD_TAIL = "worst centroid R1a dx +0.000 nm, dy +0.000 nm, unit 2.850 x 10.000 um"

# Units of one resistor in the default plan, as (row, column)
R3_BOTTOM  = (1, 4)
R1B_TOP    = (0, 3)
R2B_TOP    = (0, 5)
R1A_SECOND = (0, 7)

# Two more columns at each side with one spare x unit, centred like PLAN
WIDE = ("d d " + res_cases.PLAN[0] + " x d", "d d " + res_cases.PLAN[1] + " d d")
WIDE_EXTRA = (0, 11)


RESISTOR_TABLE = '[resistor]\ndevice = "sky130_fd_pr__res_high_po_2p85"\nwidth_um = 2.85\nlength_um = 10.16\n'


def check_one(path, *options):
    return matching_runs.check_one("res", path, *options)


@pytest.fixture
def design(tmp_path):
    return res_cases.write_design(tmp_path / "design.toml")


# ------------------------------------------------------------------------------
# Passing arrays
# ------------------------------------------------------------------------------

def test_correct_array_passes(tmp_path):
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    code, line = check_one(path)
    assert code == 0
    assert line == (f"{path}: PASS 18 units in 2 rows, 4 dummies, {COUNTS}, "
                    f"counts not judged (no --design), {GOOD_TAIL}")


def test_correct_array_passes_with_design(tmp_path, design):
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    code, line = check_one(path, "--design", design)
    assert code == 0
    assert line == (f"{path}: PASS 18 units in 2 rows, 4 dummies, {COUNTS}, counts and dummies match {design}, "
                    f"{GOOD_TAIL}")


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_labels_on_upper_metal_pass(tmp_path, layer):
    path = res_cases.write_res_array(tmp_path / f"{layer}.gds", label_layer=layer)
    code, line = check_one(path)
    assert code == 0, line


def test_further_dummies_pass(tmp_path):
    plan = tuple("d " + row + " d" for row in res_cases.PLAN)
    path = res_cases.write_res_array(tmp_path / "wide.gds", plan=plan)
    code, line = check_one(path)
    assert code == 0, line
    assert ": PASS 22 units in 2 rows, 8 dummies, " in line


# ------------------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("move, offset, passes", [(10, "5.000", True), (11, "5.500", False)])
def test_centroid_limit(tmp_path, axis, move, offset, passes):
    shift = (move, 0) if axis == "x" else (0, move)
    path = res_cases.write_res_array(tmp_path / "moved.gds", moves={R3_BOTTOM: shift})
    code, line = check_one(path)
    if passes:
        assert code == 0, line
        assert ": PASS " in line
    else:
        assert code == 1
        dx, dy = ("+5.500", "+0.000") if axis == "x" else ("+0.000", "+5.500")
        assert line == (f"{path}: FAIL R3 centroid off the array centre by {offset} nm in {axis} "
                        f"(dx {dx} nm, dy {dy} nm, limit 5.000 nm)")


@pytest.mark.parametrize("moves, worst, other", [
    ({R1B_TOP: (12, 0), R2B_TOP: (14, 0)}, "R2b by 7.000 nm in x (dx +7.000 nm, dy +0.000 nm",
     "R1b (dx +6.000 nm, dy +0.000 nm)"),
    ({R1B_TOP: (14, 0), R2B_TOP: (12, 0)}, "R1b by 7.000 nm in x (dx +7.000 nm, dy +0.000 nm",
     "R2b (dx +6.000 nm, dy +0.000 nm)"),
    ({R1B_TOP: (0, -12), R2B_TOP: (14, 0)}, "R2b by 7.000 nm in x (dx +7.000 nm, dy +0.000 nm",
     "R1b (dx +0.000 nm, dy -6.000 nm)"),
    ({R1B_TOP: (0, -14), R2B_TOP: (12, 0)}, "R1b by 7.000 nm in y (dx +0.000 nm, dy -7.000 nm",
     "R2b (dx +6.000 nm, dy +0.000 nm)"),
])
def test_centroid_names_worse_resistor(tmp_path, moves, worst, other):
    path = res_cases.write_res_array(tmp_path / "moved.gds", moves=moves)
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL {worst.split(' by ')[0]} centroid off the array centre by "
                    f"{worst.split(' by ')[1]}, limit 5.000 nm), also {other}")


def test_centroid_passing_resistor_not_listed(tmp_path):
    path = res_cases.write_res_array(tmp_path / "moved.gds", moves={R1B_TOP: (10, 0), R2B_TOP: (11, 0)})
    code, line = check_one(path)
    assert code == 1
    assert "FAIL R2b centroid off the array centre by 5.500 nm in x" in line
    assert "also" not in line


def test_grid_option_widens_tolerance(tmp_path):
    path = res_cases.write_res_array(tmp_path / "moved.gds", moves={R3_BOTTOM: (11, 0)})
    code, line = check_one(path, "--grid", "0.006")
    assert code == 0, line


def test_grid_off_database_grid_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    code, line = check_one(path, "--grid", "0.0055")
    assert code == 1
    assert line.startswith(f"{path}: FAIL grid 0.0055 um is not a whole number of database units")


# ------------------------------------------------------------------------------
# Rows and dummies
# ------------------------------------------------------------------------------

def test_missing_end_dummy_fails(tmp_path):
    plan = (". " + res_cases.PLAN[0][2:], res_cases.PLAN[1])
    path = res_cases.write_res_array(tmp_path / "missing.gds", plan=plan)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL row end not a dummy: y 10.000 um left (R1a)"


def test_active_row_ends_fail(tmp_path):
    path = res_cases.write_res_array(tmp_path / "ends.gds", plan=res_cases.ACTIVE_ENDS)
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL row end not a dummy: y 10.000 um left (R1a), y 10.000 um right (R1a), "
                    "y -10.000 um left (R1a), y -10.000 um right (R1a)")


def test_unit_moved_in_row_keeps_its_row(tmp_path):
    path = res_cases.write_res_array(tmp_path / "moved.gds", moves={R3_BOTTOM: (0, 3000)})
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL R3 centroid off the array centre by 1500.000 nm in y "
                    "(dx +0.000 nm, dy +1500.000 nm, limit 5.000 nm)")


def test_vss_label_missing_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "no_vss.gds", labels={"vss": None})
    code, line = check_one(path)
    assert code == 1
    assert f"{path}: FAIL no label vss; 4 units with both heads on one net " in line
    assert "row end not a dummy: y 10.000 um left (shorted)" in line
    assert line.endswith("; guard ring is not tied to vss")


# ------------------------------------------------------------------------------
# Dummies against the design
# ------------------------------------------------------------------------------

@pytest.fixture
def spare_design(tmp_path):
    return res_cases.write_design(tmp_path / "spare.toml", length_um=res_cases.SPARE_LENGTH_UM)


def without(plan, row, column):
    """plan with the unit at (row, column) left out, rows counted from the top."""
    rows = [line.split() for line in plan]
    rows[row][column] = "."
    return tuple(" ".join(tokens) for tokens in rows)


def test_spare_plan_passes(tmp_path, spare_design):
    path = res_cases.write_res_array(tmp_path / "spare.gds", plan=res_cases.SPARE_PLAN)
    code, line = check_one(path, "--design", spare_design)
    assert code == 0, line
    assert line.startswith(f"{path}: PASS 24 units in 3 rows, 10 dummies, {COUNTS}, counts and dummies match ")


# Rows of the synthetic plans are listed from the top, and the check numbers
# them from the bottom as the pattern is drawn.
@pytest.mark.parametrize("plan_row, column, expected", [
    (0, 0, "row end not a dummy: y 10.000 um left (R1a); dummies off the design, 3 (design 4): "
           "row 1 at y 10.000 um has no dummy at column 0 (1 in the row, design 2)"),
    (1, 8, "row end not a dummy: y -10.000 um right (R1a); dummies off the design, 3 (design 4): "
           "row 0 at y -10.000 um has no dummy at column 8 (1 in the row, design 2)"),
])
def test_missing_end_dummy_against_design(tmp_path, design, plan_row, column, expected):
    path = res_cases.write_res_array(tmp_path / "missing.gds", plan=without(res_cases.PLAN, plan_row, column))
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert line == f"{path}: FAIL {expected}"


# The row still ends on a dummy, so only the design finds these.
@pytest.mark.parametrize("plan_row, column, expected", [
    (2, 1, "row 0 at y -20.000 um has no dummy at column 1 (2 in the row, design 3)"),
    (0, 7, "row 2 at y 20.000 um has no dummy at column 7 (2 in the row, design 3)"),
    (1, 0, "row 1 at y 0.000 um has no dummy at column 0 (3 in the row, design 4)"),
    (1, 6, "row 1 at y 0.000 um has no dummy at column 6 (3 in the row, design 4)"),
])
def test_missing_spare_dummy_fails(tmp_path, spare_design, plan_row, column, expected):
    path = res_cases.write_res_array(tmp_path / "missing.gds", plan=without(res_cases.SPARE_PLAN, plan_row, column))
    code, line = check_one(path)
    assert code == 0, line
    code, line = check_one(path, "--design", spare_design)
    assert code == 1
    assert line == f"{path}: FAIL dummies off the design, 9 (design 10): {expected}"


@pytest.mark.parametrize("removed, expected", [
    ([(2, 1), (1, 1), (1, 6)],
     "7 (design 10): row 0 at y -20.000 um has no dummy at column 1 (2 in the row, design 3), "
     "row 1 at y 0.000 um has no dummy at column 1, no dummy at column 6 (2 in the row, design 4)"),
    ([(1, 1), (1, 6), (0, 6)],
     "7 (design 10): row 1 at y 0.000 um has no dummy at column 1, no dummy at column 6 (2 in the row, design 4), "
     "row 2 at y 20.000 um has no dummy at column 6 (2 in the row, design 3)"),
])
def test_rows_missing_unequal_counts(tmp_path, spare_design, removed, expected):
    plan = res_cases.SPARE_PLAN
    for plan_row, column in removed:
        plan = without(plan, plan_row, column)
    path = res_cases.write_res_array(tmp_path / "missing.gds", plan=plan)
    code, line = check_one(path, "--design", spare_design)
    assert code == 1
    assert line == f"{path}: FAIL dummies off the design, {expected}"


@pytest.mark.parametrize("plan, expected", [
    (("d " + res_cases.PLAN[0], ". " + res_cases.PLAN[1]), "dummy at column -1 outside the design's 9 columns"),
    ((res_cases.PLAN[0] + " d", res_cases.PLAN[1]), "dummy at column 9 outside the design's 9 columns"),
])
def test_extra_dummy_fails(tmp_path, design, plan, expected):
    path = res_cases.write_res_array(tmp_path / "extra.gds", plan=plan)
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert f"; dummies off the design, 5 (design 4): row 1 at y 10.000 um has {expected} (3 in the row, design 2)" in line


def test_dummy_moved_into_the_row_fails(tmp_path, spare_design):
    plan = res_cases.SPARE_PLAN[:2] + ("d 1a d 2a 1b 2b 3 d",)
    path = res_cases.write_res_array(tmp_path / "moved.gds", plan=plan)
    code, line = check_one(path, "--design", spare_design)
    assert code == 1
    assert line.startswith(f"{path}: FAIL R1a centroid off the array centre ")
    assert line.endswith("; dummies off the design, 10 (design 10): row 0 at y -20.000 um has R1a unit at column 1 "
                         "where the design has a dummy, dummy at column 2 where the design has R1a "
                         "(3 in the row, design 3)")


# Each dummy is moved into its row, because the end dummies set the
# reference of the centroid check.
@pytest.mark.parametrize("unit, direction, row, column", [
    ((0, 0), 1, "row 1 at y 10.000 um", 0),
    ((1, 8), -1, "row 0 at y -10.000 um", 8),
])
@pytest.mark.parametrize("move, passes", [(50, True), (51, False)])
def test_dummy_off_its_column_limit(tmp_path, design, unit, direction, row, column, move, passes):
    path = res_cases.write_res_array(tmp_path / "moved.gds", moves={unit: (direction * move, 0)})
    code, line = check_one(path, "--design", design)
    if passes:
        assert code == 0, line
    else:
        assert code == 1
        assert line == (f"{path}: FAIL dummies off the design, 4 (design 4): {row} has dummy 0.051 um off "
                        f"column {column} (2 in the row, design 2)")


@pytest.mark.parametrize("plan, design_length, expected", [
    (res_cases.PLAN, res_cases.SPARE_LENGTH_UM, "2 rows of units against 3 in the design, dummies 4 (design 10)"),
    (res_cases.SPARE_PLAN, res_cases.UNIT_LENGTH_UM, "3 rows of units against 2 in the design, dummies 10 (design 4)"),
])
def test_rows_off_the_design_fail(tmp_path, plan, design_length, expected):
    design = res_cases.write_design(tmp_path / "design.toml", length_um=design_length)
    path = res_cases.write_res_array(tmp_path / "rows.gds", plan=plan)
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert line == f"{path}: FAIL dummies not placed, {expected}"


@pytest.mark.parametrize("plan, expected", [
    (("d d d", "d d d"), "no active unit to set the design's columns by, dummies 6 (design 4)"),
    (("3", "3"), "no row holds two units to set the design's columns by, dummies 0 (design 4)"),
])
def test_columns_that_cannot_be_set_fail(tmp_path, design, plan, expected):
    path = res_cases.write_res_array(tmp_path / "sparse.gds", plan=plan)
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert f"dummies not placed, {expected}" in line


# ------------------------------------------------------------------------------
# Membership and unit counts
# ------------------------------------------------------------------------------

# The first two designs keep 14 units, so their pattern has PLAN's dummies.
@pytest.mark.parametrize("changes, expected", [
    ({"a": 6, "b": 4}, "R1a 4 (design 2), R2a 4 (design 2), R3 2 (design 6)"),
    ({"tap_units": 4}, "R1a 4 (design 2), R1b 2 (design 4), R2a 4 (design 2), R2b 2 (design 4)"),
])
def test_count_off_design_fails(tmp_path, changes, expected):
    design = res_cases.write_design(tmp_path / "design.toml", **changes)
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert line == f"{path}: FAIL unit count off the design: {expected}"


def test_count_and_grid_off_design_fail(tmp_path):
    design = res_cases.write_design(tmp_path / "design.toml", b=8)
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert line.startswith(f"{path}: FAIL unit count off the design: R1a 4 (design 6), R2a 4 (design 6); "
                           "dummies off the design, 4 (design 4): row 0 at y -10.000 um has no dummy at column 0, ")


def test_shorted_unit_fails(tmp_path, design):
    path = res_cases.write_res_array(tmp_path / "short.gds", shorts=[R1A_SECOND])
    code, line = check_one(path, "--design", design)
    assert code == 1
    assert f"{path}: FAIL 1 unit with both heads on one net at (13.500, 10.000) um; " in line
    assert "unit count off the design: R1a 3 (design 4)" in line


def test_shorted_unit_fails_without_design(tmp_path):
    path = res_cases.write_res_array(tmp_path / "short.gds", shorts=[R1A_SECOND])
    code, line = check_one(path)
    assert code == 1
    assert "1 unit with both heads on one net at (13.500, 10.000) um" in line


def test_broken_chain_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "cut.gds", cuts=[("1a", 1)])
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL R1a has no chain from vref to tap1; "
                    "chain from tap1 ends open after 2 units, at (-13.500, -10.000) um; "
                    "chain from vref ends open after 2 units, at (13.500, 10.000) um")


def test_missing_port_label_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "no_y.gds", labels={"y": None})
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL port y missing (no label); "
                    "chain of 4 units from e2 to tap2 is no resistor of the array")


def test_wrong_port_label_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "typo.gds", labels={"tap1": "tapl"})
    code, line = check_one(path)
    assert code == 1
    assert line.startswith(f"{path}: FAIL port tap1 missing (no label); ")
    assert "chain of 6 units from e1 to vref is no resistor of the array" in line


def test_shorted_ports_fail(tmp_path):
    path = res_cases.write_res_array(tmp_path / "ports.gds", labels={"e1": ["e1", "e2"]})
    code, line = check_one(path)
    assert code == 1
    assert "e2 is on 2 unconnected nets" in line
    assert "e1 and e2 shorted" in line


@pytest.mark.parametrize("ports", [("e1", "e2"), ("e2", "e1")])
def test_ports_shorted_on_met4_fail(tmp_path, ports):
    path = res_cases.write_res_array(tmp_path / "met4.gds", metal4_bridge=ports)
    code, line = check_one(path)
    assert code == 1
    assert "e1 and e2 shorted" in line


def test_unwired_extra_unit_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "extra.gds", plan=WIDE)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL 1 active unit on no chain at (22.500, 10.000) um"


def test_branching_chain_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "branch.gds", plan=WIDE, wires={WIDE_EXTRA: ("1a_0", None)})
    code, line = check_one(path)
    assert code == 1
    assert line == (f"{path}: FAIL R1a has no chain from vref to tap1; "
                    "chain from tap1 branches after 3 units, at (13.500, 10.000) um; "
                    "chain from vref branches after 1 unit, at (-13.500, 10.000) um; "
                    "1 active unit on no chain at (22.500, 10.000) um")


def test_parallel_chains_fail(tmp_path):
    path = res_cases.write_res_array(tmp_path / "parallel.gds", plan=WIDE, wires={WIDE_EXTRA: ("y", "e2")})
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL R3 has 2 parallel chains between y and e2"


def test_unit_from_port_to_vss_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "to_vss.gds", plan=WIDE, wires={WIDE_EXTRA: ("e1", "vss")})
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL chain of 1 unit from e1 to vss is no resistor of the array"


def test_missing_active_unit_fails(tmp_path):
    plan = (res_cases.PLAN[0].replace(" 3 ", " . "), res_cases.PLAN[1])
    path = res_cases.write_res_array(tmp_path / "missing.gds", plan=plan)
    code, line = check_one(path, "--design", res_cases.write_design(tmp_path / "design.toml"))
    assert code == 1
    assert "unit count off the design: R3 1 (design 2)" in line
    assert "R3 centroid off the array centre by 10000.000 nm in y" in line


def test_units_of_two_sizes_fail(tmp_path):
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("res_array")
    top.shapes(layout.layer(*res_cases.POLY_RES)).insert(db.Box(40000, -5000, 42850, 4000))
    layout.write(str(path))
    code, line = check_one(path)
    assert code == 1
    assert line.startswith(f"{path}: FAIL units differ in size: 2.850 x 10.000 um (18), 2.850 x 9.000 um (1)")


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def test_missing_guard_ring_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "no_ring.gds", ring=False)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL guard ring is not one closed ring around every unit"


def test_guard_ring_without_pplus_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "no_pplus.gds", ring_pplus=False)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL guard ring is not covered by p+ implant (94/20)"


def test_guard_ring_not_on_vss_fails(tmp_path):
    path = res_cases.write_res_array(tmp_path / "untied.gds", ring_tied=False)
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL guard ring is not tied to vss"


# ------------------------------------------------------------------------------
# Inputs that cannot be checked (a missing file, text and random bytes are
# run for both kinds in test_check_matching.py)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
def test_truncated_gds_fails(tmp_path, fraction):
    whole = res_cases.write_res_array(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:int(len(whole) * fraction)])
    code, line = check_one(path)
    assert code == 1
    assert f"{path}: FAIL " in line


def test_layout_without_units_fails(tmp_path):
    path = res_cases.write_without_units(tmp_path / "no_units.gds")
    code, line = check_one(path)
    assert code == 1
    assert line == f"{path}: FAIL no resistor units (no 66/13 bodies)"


def test_crash_is_a_fail(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "layout"))
    import check_matching

    def crash(layout, top, options):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setitem(check_matching.KINDS, "res", crash)
    path = res_cases.write_res_array(tmp_path / "res_array.gds")
    options = check_matching.parse_arguments(["res", str(path)])
    assert check_matching.judge(str(path), options) == (
        False, "check crashed (ZeroDivisionError: division by zero)")


def test_files_judged_on_their_own(tmp_path):
    good = res_cases.write_res_array(tmp_path / "good.gds")
    bad = res_cases.write_res_array(tmp_path / "bad.gds", moves={R3_BOTTOM: (11, 0)})
    result = run("res", bad, tmp_path / "absent.gds", good)
    lines = [line for line in result.stdout.splitlines() if line]
    assert result.returncode == 1
    assert [line.split(": ")[1].split()[0] for line in lines] == ["FAIL", "FAIL", "PASS"]


# ------------------------------------------------------------------------------
# Usage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("grid", ["0", "-0.005", "nan", "inf", "-inf", "fine"])
def test_bad_grid_exits_2(grid):
    result = run("res", "--grid", grid, "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    "[core]\na = 0\nb = 6\ntap_units = 2\n",
    "[core]\na = -2\nb = 6\ntap_units = 2\n",
    "[core]\na = 2.5\nb = 6\ntap_units = 2\n",
    "[core]\na = inf\nb = 6\ntap_units = 2\n",
    "[core]\na = nan\nb = 6\ntap_units = 2\n",
    "[core]\na = true\nb = 6\ntap_units = 2\n",
    "[core]\na = 2\nb = 2\ntap_units = 2\n",
    "[core]\na = 2\nb = 6\n",
    "[other]\na = 2\n",
    "core = 3\n",
    "a = [\n",
    "[core]\na = 2\nb = 6\ntap_units = 2\n",
    "[core]\na = 3\nb = 6\ntap_units = 2\n" + RESISTOR_TABLE,
    "[core]\na = 2\nb = 7\ntap_units = 2\n" + RESISTOR_TABLE,
    "[core]\na = 2\nb = 6\ntap_units = 1\n" + RESISTOR_TABLE,
    "[core]\na = 2\nb = 6\ntap_units = 2\n" + RESISTOR_TABLE.replace("2.85", "3"),
    "[core]\na = 2\nb = 6\ntap_units = 2\n" + RESISTOR_TABLE.replace("10.16", "0.5"),
])
def test_bad_design_exits_2(tmp_path, text):
    design = res_cases.write_design(tmp_path / "design.toml", text=text)
    result = run("res", "--design", design, "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "--design" in result.stderr


def test_missing_design_exits_2(tmp_path):
    result = run("res", "--design", tmp_path / "absent.toml", "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""


def test_design_with_pnp_kind_exits_2(tmp_path, design):
    result = run("pnp", "--design", design, "a.gds")
    assert result.returncode == 2
    assert result.stdout == ""
