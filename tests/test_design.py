# ==============================================================================
# test_design.py  size_bandgap and the design file it writes
# ==============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import tapsor
from tapsor import design

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "bg_por.toml"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    path = folder / "bg_por.toml"
    solved = tapsor.size_bandgap(n=8, vdd=1.8, workdir=folder / "runs", write=path)
    return solved, path


def test_committed_design_is_the_written_one(written):
    _, path = written
    assert COMMITTED.read_text() == path.read_text()


def test_header_names_the_writer(written):
    _, path = written
    header = path.read_text().splitlines()[3]
    assert "Written by tapsor.size_bandgap" in header and "do not edit by hand" in header


def test_design_file_reads_back(written):
    solved, path = written
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    assert data["n"] == solved.n == 8
    assert data["core"]["a"] == solved.a and data["core"]["b"] == solved.b
    assert data["core"]["tap_units"] == solved.tap_units
    assert data["resistor"]["device"] == solved.device
    assert data["resistor"]["length_um"] == pytest.approx(solved.length_um)


def test_units_are_even_and_tap_inside(written):
    solved, _ = written
    assert solved.a % 2 == 0 and solved.b % 2 == 0 and solved.tap_units % 2 == 0
    assert 0 < solved.tap_units < solved.b
    assert solved.tap_fraction == pytest.approx(solved.tap_units / solved.b)
    assert solved.tap_fraction >= solved.tap_fraction_need


def test_quantised_ratio_stays_within_the_budget(written):
    solved, _ = written
    assert solved.quantised_ratio == pytest.approx(solved.b / solved.a)
    assert solved.tc_pred_ppm <= solved.tc_least_ppm + design.QUANTISATION_PPM
    assert abs(solved.quantisation_pct) < 1.0


def test_unit_sets_the_branch_current(written):
    solved, _ = written
    assert solved.current_27c == pytest.approx(solved.branch_current, rel=0.01)
    assert solved.r3_ohm == pytest.approx(solved.a * solved.unit_ohm)
    assert solved.r1_ohm / solved.r3_ohm == pytest.approx(solved.quantised_ratio)


def test_solved_figures_lie_where_the_plan_puts_them(written):
    solved, _ = written
    assert 9.5 < solved.r_ratio < 10.2
    assert 1.20 < solved.vref_pred < 1.26
    assert solved.tc_pred_ppm < 50
    assert 11 < solved.offset_gain < 16
    assert solved.width_um >= design.MIN_UNIT_WIDTH_UM


@pytest.mark.parametrize("arguments, message", [
    (dict(n=1), "2 to 8"), (dict(n=9), "2 to 8"), (dict(n=8.0), "2 to 8"), (dict(n=True), "2 to 8"),
    (dict(vdd=3.3), "outside the corner supplies"), (dict(vdd=1.5), "outside the corner supplies"),
])
def test_bad_arguments_fail(arguments, message):
    with pytest.raises(design.SizingError, match=message):
        tapsor.size_bandgap(**arguments)


def test_bad_spec_fails(tmp_path):
    from tapsor import spec
    with pytest.raises(spec.SpecError):
        tapsor.size_bandgap(spec=tmp_path / "absent.toml")


def test_fresh_import_prints_the_solution():
    code = "import tapsor; r = tapsor.size_bandgap(n=8, vdd=1.8); print(r.r_ratio, r.tc_pred_ppm)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd="/")
    assert result.returncode == 0, result.stderr
    ratio, tc = map(float, result.stdout.split())
    assert 9.5 < ratio < 10.2 and 0 < tc < 50
