# ==============================================================================
# test_spec.py  Reading of the user's specification
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from tapsor import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "bg_por.toml"
LIMITS = ROOT / "signoff" / "bg_por.limits.toml"


def write_spec(tmp_path, text=None, limits=None, replace=None):
    """A copy of the project's specification and table in a specs/ folder."""
    (tmp_path / "specs").mkdir(exist_ok=True)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "bg_por.limits.toml").write_text(limits if limits is not None else LIMITS.read_text())
    body = text if text is not None else SPEC.read_text()
    for old, new in (replace or {}).items():
        assert old in body
        body = body.replace(old, new)
    path = tmp_path / "specs" / "bg_por.toml"
    path.write_text(body)
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "tapsor.spec", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# ------------------------------------------------------------------------------
# The project's specification
# ------------------------------------------------------------------------------

def test_project_spec_reads():
    loaded = spec.load(SPEC)
    assert loaded.n == 8
    assert loaded.vdd == 1.8
    assert loaded.branch_current == pytest.approx(2e-6)
    assert (loaded.trials, loaded.seed) == (200, 7)
    assert [corner.name for corner in loaded.corners] == ["tt", "ss", "ff", "sf", "fs"]


def test_corners_come_from_the_table():
    loaded = spec.load(SPEC)
    table = {corner.name: (corner.process, corner.res, corner.cap, corner.vdd) for corner in loaded.corners}
    assert table == {
        "tt": ("tt", "nom", "nom", 1.80),
        "ss": ("ss", "high", "high", 1.62),
        "ff": ("ff", "low", "low", 1.98),
        "sf": ("sf", "high", "high", 1.62),
        "fs": ("fs", "low", "low", 1.62),
    }


def test_select_keeps_the_order_asked():
    loaded = spec.load(SPEC)
    assert [corner.name for corner in loaded.select("ff,tt")] == ["ff", "tt"]


@pytest.mark.parametrize("names", ["nokit", "ss2", "tt,ss2", "TT", "tt,,ss", "tt,tt"])
def test_unknown_or_repeated_corner_fails(names):
    with pytest.raises(spec.SpecError):
        spec.load(SPEC).select(names)


@pytest.mark.parametrize("names", ["nokit", "ss2"])
def test_unknown_corner_exits_non_zero(names):
    result = run_cli(SPEC, "--corners", names)
    assert result.returncode == 1
    assert f"unknown corner '{names}'" in result.stderr


def test_cli_prints_corners():
    result = run_cli(SPEC, "--corners", "ss,ff")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split()[:2] == ["ss", "ss"] and "res high" in lines[1]
    assert lines[2].split()[:2] == ["ff", "ff"] and "res low" in lines[2]


# ------------------------------------------------------------------------------
# Values and units
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, unit, value", [
    ("2u", "A", 2e-6), ("2uA", "A", 2e-6), ("2 uA", "A", 2e-6), ("2e-6", "A", 2e-6),
    ("1.8", "V", 1.8), ("1.8V", "V", 1.8), ("1800m", "V", 1.8), (1.8, "V", 1.8), (2, "V", 2.0),
])
def test_quantity_reads(text, unit, value):
    assert spec.quantity(text, unit, "key") == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [
    ("2uV", "A"), ("2 mV", "A"), ("1.8A", "V"), ("two", "A"), ("", "A"), ("-2u", "A"), ("0", "V"),
    ("inf", "V"), ("nan", "V"), (True, "V"), ([1.8], "V"),
])
def test_quantity_refuses(text, unit):
    with pytest.raises(spec.SpecError):
        spec.quantity(text, unit, "key")


@pytest.mark.parametrize("key", ["limits", "n", "vdd", "pnp", "resistor", "branch_current", "trials", "seed"])
def test_missing_key_fails(tmp_path, key):
    lines = [line for line in SPEC.read_text().splitlines() if not line.startswith(f"{key} ")]
    path = write_spec(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(spec.SpecError, match=f"missing key {key}"):
        spec.load(path)


@pytest.mark.parametrize("old, new, message", [
    ('branch_current = "2u"', 'branch_current = "2uV"', "not in A"),
    ('branch_current = "2u"', 'branch_current = "2m"', "outside 0.1 uA to 50 uA"),
    ("vdd            = 1.8", 'vdd            = "1.8A"', "not in V"),
    ("n              = 8", "n              = 8.5", "wrong type"),
    ("n              = 8", "n              = 9", "2 to 8"),
    ("trials = 200", "trials = 0", "out of range"),
    ('pnp            = "sky130_fd_pr__pnp_05v5_W3p40L3p40"', 'pnp            = "nokit_pnp"', "not one this tool sizes"),
    ('resistor       = "res_high_po"', 'resistor       = "res_xhigh_po"', "not one this tool sizes"),
])
def test_bad_value_fails(tmp_path, old, new, message):
    path = write_spec(tmp_path, replace={old: new})
    with pytest.raises(spec.SpecError, match=message):
        spec.load(path)


def test_spec_may_not_redefine_corners(tmp_path):
    path = write_spec(tmp_path, SPEC.read_text() + '\n[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.62\n')
    with pytest.raises(spec.SpecError, match="never redefined"):
        spec.load(path)


# ------------------------------------------------------------------------------
# Files that cannot be read
# ------------------------------------------------------------------------------

def test_missing_spec_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such specification"):
        spec.load(tmp_path / "absent.toml")
    result = run_cli(tmp_path / "absent.toml")
    assert result.returncode == 1 and "error:" in result.stderr


def test_garbled_spec_fails(tmp_path):
    path = write_spec(tmp_path, "n = [8\nvdd = \n")
    with pytest.raises(spec.SpecError, match="not a valid TOML"):
        spec.load(path)
    result = run_cli(path)
    assert result.returncode == 1 and "not a valid TOML" in result.stderr


def test_binary_spec_fails(tmp_path):
    path = write_spec(tmp_path, "")
    path.write_bytes(bytes(range(256)))
    with pytest.raises(spec.SpecError, match="not a valid TOML"):
        spec.load(path)


def test_missing_table_fails(tmp_path):
    path = write_spec(tmp_path, replace={'limits = "signoff/bg_por.limits.toml"': 'limits = "signoff/absent.toml"'})
    with pytest.raises(spec.SpecError, match="no such specification table"):
        spec.load(path)


def test_table_of_another_kit_fails(tmp_path):
    path = write_spec(tmp_path, limits=LIMITS.read_text().replace('kit  = "sky130"', 'kit  = "nokit"'))
    with pytest.raises(spec.SpecError, match="kit 'nokit'"):
        spec.load(path)


def test_kit_missing_under_pdk_root_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="holds no continuous models"):
        spec.load(SPEC, pdk_root=tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('process = "ss"', 'process = "nokit"', "unknown process"),
    ('res     = "high"', 'res     = "huge"', "res must be low or high"),
    ("vdd     = 1.62\ntemp    = 27\nres     = \"high\"", "temp    = 27\nres     = \"high\"", "vdd"),
])
def test_bad_corner_in_table_fails(tmp_path, old, new, message):
    table = LIMITS.read_text()
    assert old in table
    path = write_spec(tmp_path, limits=table.replace(old, new, 1))
    with pytest.raises(spec.SpecError, match=message):
        spec.load(path)


def test_table_without_corners_fails(tmp_path):
    table = "\n".join(line for line in LIMITS.read_text().splitlines()
                      if not line.startswith(("[[corner]]", "name    =", "process =", "vdd     =",
                                              "temp    =", "res     =", "cap     =")))
    path = write_spec(tmp_path, limits=table)
    with pytest.raises(spec.SpecError):
        spec.load(path)


def test_spec_folder_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="is a folder"):
        spec.load(tmp_path)
