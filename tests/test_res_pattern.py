# ==============================================================================
# test_res_pattern.py  Common-centroid pattern of the resistor array
# ==============================================================================

import copy
import math
import os
import re
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from tapsor import res_pattern
from tapsor.res_pattern import DUMMY, RESISTORS, PatternError

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "sky130_fd_pr__res_high_po_2p85"

GOOD = {
    "core": {"a": 14, "b": 138, "tap_units": 34},
    "resistor": {"device": DEVICE, "width_um": 2.85, "length_um": 16.0},
}

# Reference design, a small one, odd row counts with spares, a long unit.
SIZES = [(14, 138, 34), (2, 6, 2), (2, 42, 10), (12, 120, 30), (16, 160, 40), (18, 212, 206)]


def design_with(section=None, key=None, value=None, drop=False):
    design = copy.deepcopy(GOOD)
    if section is not None:
        if drop:
            del design[section][key]
        else:
            design[section][key] = value
    return design


def pattern_of(a, b, tap_units, width=2.85, length=16.0):
    device = res_pattern.KIT_WIDTHS[width]
    return res_pattern.pattern_for(res_pattern.ResistorDesign(a, b, tap_units, device, width, length))


# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

def test_good_design_is_read():
    resistors = res_pattern.resistor_design(GOOD)
    assert resistors.counts == {"R1a": 104, "R1b": 34, "R2a": 104, "R2b": 34, "R3": 14}
    assert resistors.column_pitch_um == pytest.approx(3.33)
    assert resistors.row_pitch_um == pytest.approx(23.5)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def test_channel_holds_the_reach_of_both_rows():
    band = sum(res_pattern.TRACK_WIDTHS_UM.values()) + 4 * res_pattern.TRACK_SPACE_UM
    reach = res_pattern.BODY_CLEAR_UM + band - res_pattern.HEAD_UM
    assert band == pytest.approx(3.4)
    assert res_pattern.REACH_UM == pytest.approx(reach) and reach > 0
    assert res_pattern.CHANNEL_UM == pytest.approx(2 * reach + res_pattern.TRACK_SPACE_UM)


def test_every_resistor_has_one_track_slot_and_lane():
    assert sorted(res_pattern.TRACK_ORDER) == sorted(RESISTORS)
    assert set(res_pattern.TRACK_WIDTHS_UM) == set(RESISTORS)
    assert set(res_pattern.LANE_WIDTHS_UM) == set(RESISTORS)
    assert res_pattern.TRACK_ORDER[-1] == res_pattern.OUTER_LANE


def test_metal4_covers_are_runs_of_free_slots():
    covered = []
    for name, slots in res_pattern.METAL4_COVER.items():
        places = sorted(res_pattern.TRACK_ORDER.index(slot) for slot in slots)
        assert name in slots
        assert places == list(range(places[0], places[0] + len(places)))
        covered.extend(slots)
    assert len(covered) == len(set(covered))
    assert res_pattern.OUTER_LANE in res_pattern.METAL4_COVER


def test_design_file_is_read():
    with open(ROOT / "designs" / "bg_por.toml", "rb") as handle:
        resistors = res_pattern.resistor_design(tomllib.load(handle))
    assert sum(resistors.counts.values()) == 2 * resistors.b + resistors.a


@pytest.mark.parametrize("section, key, value", [
    ("core", "tap_units", 136),
    ("core", "a", 2),
    ("resistor", "length_um", 0.51),
    ("resistor", "length_um", 35.0),
    ("resistor", "width_um", 1.41),
])
def test_values_at_the_limits_are_accepted(section, key, value):
    design = design_with(section, key, value)
    if key == "width_um":
        design["resistor"]["device"] = res_pattern.KIT_WIDTHS[value]
    res_pattern.resistor_design(design)


@pytest.mark.parametrize("section, key, value, message", [
    ("core", "a", 13, "odd"),
    ("core", "b", 137, "odd"),
    ("core", "tap_units", 33, "odd"),
    ("core", "tap_units", 138, "less than b"),
    ("core", "tap_units", 140, "less than b"),
    ("core", "a", 0, "positive"),
    ("core", "b", -138, "positive"),
    ("core", "a", 14.0, "integer"),
    ("core", "a", True, "integer"),
    ("core", "b", "138", "integer"),
    ("resistor", "width_um", 2.8, "not a width of the kit"),
    ("resistor", "width_um", 0.0, "not a width of the kit"),
    ("resistor", "width_um", "2.85", "must be a number"),
    ("resistor", "device", "sky130_fd_pr__res_high_po_1p41", "not the 2.85 um unit"),
    ("resistor", "device", "sky130_fd_pr__res_xhigh_po_2p85", "not the 2.85 um unit"),
    ("resistor", "length_um", 0.0, "below"),
    ("resistor", "length_um", -16.0, "below"),
    ("resistor", "length_um", 0.505, "below"),
    ("resistor", "length_um", 16.001, "grid"),
    ("resistor", "length_um", math.nan, "not finite"),
    ("resistor", "length_um", math.inf, "not finite"),
])
def test_bad_value_is_refused(section, key, value, message):
    with pytest.raises(PatternError, match=message):
        res_pattern.resistor_design(design_with(section, key, value))


@pytest.mark.parametrize("section, key", [
    ("core", "a"), ("core", "b"), ("core", "tap_units"),
    ("resistor", "width_um"), ("resistor", "length_um"), ("resistor", "device"),
])
def test_missing_key_is_refused(section, key):
    with pytest.raises(PatternError):
        res_pattern.resistor_design(design_with(section, key, drop=True))


@pytest.mark.parametrize("table", ["core", "resistor"])
@pytest.mark.parametrize("garbled", [False, True])
def test_missing_table_is_refused(table, garbled):
    design = copy.deepcopy(GOOD)
    if garbled:
        design[table] = "a = 14"
    else:
        del design[table]
    with pytest.raises(PatternError, match=f"no \\[{table}\\]"):
        res_pattern.resistor_design(design)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a, b, tap_units", SIZES)
def test_every_centroid_is_the_array_centre(a, b, tap_units):
    pattern = pattern_of(a, b, tap_units)
    rows, columns = len(pattern), len(pattern[0])
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    for name in RESISTORS:
        assert res_pattern.centroid(pattern, name) == centre, name
    for row in range(rows):
        for column in range(columns):
            assert pattern[row][column] == pattern[rows - 1 - row][columns - 1 - column]


@pytest.mark.parametrize("a, b, tap_units", SIZES)
def test_unit_counts(a, b, tap_units):
    pattern = pattern_of(a, b, tap_units)
    units = [name for row in pattern for name in row]
    expected = {"R1a": b - tap_units, "R1b": tap_units, "R2a": b - tap_units, "R2b": tap_units, "R3": a}
    for name, count in expected.items():
        assert units.count(name) == count, name
    assert len(units) == units.count(DUMMY) + 2 * b + a


@pytest.mark.parametrize("a, b, tap_units", SIZES)
def test_dummies_only_at_the_row_ends(a, b, tap_units):
    for row in pattern_of(a, b, tap_units):
        assert row[0] == DUMMY and row[-1] == DUMMY
        assert re.fullmatch(r"(D )+((?!D )\S+ )+(D )+", " ".join(row) + " "), row


def test_units_are_spread_over_the_rows():
    pattern = pattern_of(14, 138, 34)
    counts = res_pattern.ResistorDesign(14, 138, 34, DEVICE, 2.85, 16.0).counts
    for name in RESISTORS:
        mean = counts[name] / len(pattern)
        assert all(abs(row.count(name) - mean) <= 1.5 for row in pattern), name


def test_array_is_near_square():
    resistors = res_pattern.ResistorDesign(14, 138, 34, DEVICE, 2.85, 16.0)
    units = sum(resistors.counts.values())

    def aspect(rows, columns):
        return abs(math.log((columns + 2) * resistors.column_pitch_um / (rows * resistors.row_pitch_um)))

    rows, columns = res_pattern.choose_grid(units, resistors.column_pitch_um, resistors.row_pitch_um)
    assert rows * columns >= units and (rows * columns - units) % 2 == 0
    for other in (rows - 1, rows + 1):
        assert aspect(rows, columns) <= aspect(other, -(-units // other))


def test_grid_follows_the_unit_shape():
    tall_rows, tall_columns = res_pattern.choose_grid(100, 1.0, 50.0)
    wide_rows, wide_columns = res_pattern.choose_grid(100, 50.0, 1.0)
    assert tall_rows < tall_columns
    assert wide_rows > wide_columns


def test_pattern_is_deterministic():
    first = pattern_of(14, 138, 34)
    assert pattern_of(14, 138, 34) == first
    script = "from tapsor import res_pattern as p; print(p.pattern_for(p.ResistorDesign(14, 138, 34, %r, 2.85, 16.0)))" % DEVICE
    outputs = set()
    for seed in ("1", "2"):
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                                env=dict(os.environ, PYTHONHASHSEED=seed), check=True)
        outputs.add(result.stdout)
    assert outputs == {repr(first) + "\n"}


@pytest.mark.parametrize("counts, rows, columns, message", [
    ({"R1a": 2, "R1b": 2, "R2a": 2, "R2b": 2}, 2, 6, "must name exactly"),
    ({"R1a": 2, "R1b": 2, "R2a": 2, "R2b": 2, "R3": 3}, 2, 6, "positive even"),
    ({"R1a": 2, "R1b": 2, "R2a": 2, "R2b": 2, "R3": 0}, 2, 6, "positive even"),
    ({"R1a": 4, "R1b": 2, "R2a": 2, "R2b": 2, "R3": 2}, 2, 5, "do not fit"),
    ({"R1a": 2, "R1b": 2, "R2a": 2, "R2b": 2, "R3": 2}, 3, 5, "odd number of spare"),
])
def test_bad_grid_is_refused(counts, rows, columns, message):
    with pytest.raises(PatternError, match=message):
        res_pattern.interleave(counts, rows, columns)


@pytest.mark.parametrize("units", [0, 13])
def test_odd_or_empty_unit_count_is_refused(units):
    with pytest.raises(PatternError, match="point-symmetric"):
        res_pattern.choose_grid(units, 3.33, 23.31)


def test_exact_fit_has_no_spares():
    pattern = res_pattern.interleave({"R1a": 2, "R1b": 2, "R2a": 2, "R2b": 2, "R3": 2}, 2, 5)
    assert [row.count(DUMMY) for row in pattern] == [2, 2]


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a, b, tap_units", SIZES)
def test_chains_walk_the_rows_in_turn(a, b, tap_units):
    pattern = pattern_of(a, b, tap_units)
    for name, units in res_pattern.chain_order(pattern).items():
        assert all(pattern[row][column] == name for row, column in units)
        for (row, column), (next_row, next_column) in zip(units, units[1:]):
            assert next_row >= row
            if next_row == row:
                assert (next_column > column) if row % 2 == 0 else (next_column < column)
