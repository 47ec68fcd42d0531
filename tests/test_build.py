# ==============================================================================
# test_build.py  make build renders and draws, and judges nothing
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tapsor import circuit

ROOT = Path(__file__).resolve().parents[1]
JUDGES = ("signoff", "klayout", "check_matching", "emitter_resistance", "chain_resistance")

STUB = """#!/bin/sh
echo "$0 $*" >> "{log}"
exit 1
"""


def copy_project(target):
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache"))


# The shared environment is marked up to date, because a copy whose
# pyproject.toml is newer would otherwise reinstall it from the copy.
def make_build(project, *arguments, env=None):
    venv = ROOT / ".venv"
    command = ["make", "build", f"VENV={venv}", "-o", str(venv / "installed"), *arguments]
    return subprocess.run(command, cwd=project, env=env, capture_output=True, text=True)


def test_dry_run_names_no_judge():
    result = subprocess.run(["make", "-n", "build", "VENV=" + str(ROOT / ".venv")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for judge in JUDGES:
        assert judge not in result.stdout


def test_build_calls_no_judge(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    log = tmp_path / "called.log"
    for name in ("signoff", "klayout", "python_exe"):
        stub = stubs / name
        stub.write_text(STUB.format(log=log))
        stub.chmod(0o755)

    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}", PYTHON_EXE=str(stubs / "python_exe"))
    result = make_build(project, "KLAYOUT_PY=" + str(stubs / "python_exe"), env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not log.exists(), log.read_text()
    for cell in ("pnp_array", "res_array", "bias", "startup", "ring", "opamp"):
        assert (project / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
        assert (project / "build" / "cells" / f"{cell}.spice").read_text() == (ROOT / "cells" / f"{cell}.spice").read_text()


# ------------------------------------------------------------------------------
# Resistor array layouts of other designs
# ------------------------------------------------------------------------------

def write_design(path, a, b, tap_units, width, length):
    device = "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")
    path.write_text(
        f'n = 8\n[core]\na = {a}\nb = {b}\ntap_units = {tap_units}\n'
        f'[resistor]\ndevice = "{device}"\nwidth_um = {width}\nlength_um = {length}\n\n'
        + circuit.toml_text()
    )
    return path


def gds_contents(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = set()
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            labels.add(shape.text.string)
    return labels, sum(1 for _ in top.each_inst())


# Three rows end on the right, and the narrowest unit has the tightest stubs.
@pytest.mark.parametrize("a, b, tap_units, width, length", [
    (2, 42, 10, 2.85, 16.0),
    (12, 60, 30, 0.35, 20.0),
])
def test_other_designs_draw_every_port(tmp_path, a, b, tap_units, width, length):
    project = tmp_path / "project"
    copy_project(project)
    design = write_design(tmp_path / "design.toml", a, b, tap_units, width, length)
    result = make_build(project, f"DESIGN={design}")
    assert result.returncode == 0, result.stdout + result.stderr

    labels, instances = gds_contents(project / "build" / "gds" / "res_array.gds")
    assert {"vref", "tap1", "e1", "tap2", "y", "e2", "vss"} <= labels
    pattern = (project / "build" / "layout" / "res_array.params.tcl").read_text().split("set pattern {")[1]
    assert instances == len(re.findall(r"\b(?:D|R1a|R1b|R2a|R2b|R3)\b", pattern))


@pytest.mark.parametrize("cell", ["res_array", "bias", "startup"])
def test_build_fails_without_gds(tmp_path, cell):
    project = tmp_path / "project"
    copy_project(project)
    (project / "layout" / f"{cell}.tcl").write_text("quit -noprompt\n")
    result = make_build(project)
    assert result.returncode != 0
    assert f"Magic wrote no {cell}.gds" in result.stdout + result.stderr


def test_build_fails_without_opamp_gds(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    (project / "layout" / "opamp.tcl").write_text("quit -noprompt\n")
    result = make_build(project)
    assert result.returncode != 0
    assert "Magic wrote no opamp.gds" in result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Op-amp layout of a resized design
# ------------------------------------------------------------------------------

OPAMP_PORTS = {"vdd", "vss", "inp", "inn", "ibias", "gate", "pbias", "out"}


def all_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {shape.text.string for layer in layout.layer_indexes()
            for shape in top.shapes(layer).each(db.Shapes.STexts)}, layout


# An odd count of resistor segments ends the chain at the other head, and
# three source units and six capacitors change both the rows and the array.
def test_resized_opamp_redraws(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    sizes = dict(circuit.OPAMP, pair_w_um=96.0, pair_fingers=12, source_units=3, cap_units=6, zero_units=3)
    head = (ROOT / "designs" / "bg_por.toml").read_text().split("# " + "-" * 78 + "\n# Op-amp")[0]
    design = tmp_path / "design.toml"
    design.write_text(head + circuit.toml_text({"opamp": sizes, "bias": circuit.BIAS, "startup": circuit.STARTUP,
                                                "ring": circuit.RING}))
    result = make_build(project, f"DESIGN={design}")
    assert result.returncode == 0, result.stdout + result.stderr

    labels, layout = all_labels(project / "build" / "gds" / "opamp.gds")
    assert OPAMP_PORTS <= labels
    params = (project / "build" / "layout" / "opamp.params.tcl").read_text()
    assert params.count("XN1 nfet 8 9 2") == 6
    cells = {cell.name for cell in layout.each_cell()}
    assert any(name.startswith("sky130_fd_pr__cap_mim_m3_1") for name in cells)


def test_build_fails_on_a_bad_design(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    design = write_design(tmp_path / "design.toml", 13, 138, 34, 2.85, 16.0)
    result = make_build(project, f"DESIGN={design}")
    assert result.returncode != 0
    assert "odd" in result.stderr


# ------------------------------------------------------------------------------
# Start-up and bias layouts
# ------------------------------------------------------------------------------

STARTUP_PORTS = {"vdd", "vss", "vref", "gate", "pbias", "bg_ready"}
BIAS_PORTS    = {"vref", "ibias", "vss"}
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc")]


def resized_design(path, **changes):
    text = (ROOT / "designs" / "bg_por.toml").read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path.write_text(text)
    return path


# An odd pull-up count brings vdd in from the right end of the pull-up.
@pytest.mark.parametrize("pullup_units, detector_series, bias_units, bias_rows", [
    (7, 6, 62, 2),
    (8, 8, 60, 2),
])
def test_startup_and_bias_draw_every_device_and_port(tmp_path, pullup_units, detector_series, bias_units, bias_rows):
    project = tmp_path / "project"
    copy_project(project)
    design = resized_design(tmp_path / "design.toml", pullup_units=pullup_units, detector_series=detector_series,
                            resistor_units=bias_units)
    result = make_build(project, f"DESIGN={design}")
    assert result.returncode == 0, result.stdout + result.stderr

    labels, instances = gds_contents(project / "build" / "gds" / "startup.gds")
    assert STARTUP_PORTS <= labels
    assert instances == pullup_units + detector_series + 6
    labels, instances = gds_contents(project / "build" / "gds" / "bias.gds")
    assert BIAS_PORTS <= labels
    assert instances == bias_units + 2 * bias_rows


RING_PORTS = {"vdd", "vss", "vref", "clk"}


def ring_design(path, **changes):
    text = (ROOT / "designs" / "bg_por.toml").read_text()
    start = text.index("\n[ring]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    for key, value in changes.items():
        block, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", block, flags=re.M)
        assert count == 1, key
    path.write_text(text[:start] + block + text[end:])
    return path


# Two rows walk the string down to the lowest, and an odd count leaves nbias
# at the upper head of the last unit.
@pytest.mark.parametrize("segments, length, rows", [
    (48, 22, 1),
    (48, 10, 2),
    (45, 10, 1),
])
def test_ring_draws_every_device_and_port(tmp_path, segments, length, rows):
    project = tmp_path / "project"
    copy_project(project)
    design = ring_design(tmp_path / "design.toml", resistor_segments=segments, resistor_l_um=length)
    result = make_build(project, f"DESIGN={design}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"set rows               {rows}\n" in (project / "build" / "layout" / "ring.params.tcl").read_text()
    labels, instances = gds_contents(project / "build" / "gds" / "ring.gds")
    assert RING_PORTS <= labels
    assert instances == segments + 2 * rows + 3 + 4 * 5 + 4


def run_magic(tmp_path, script, variable, case):
    params = tmp_path / "params.tcl"
    params.write_text((ROOT / "tests" / "cases" / "layout" / case).read_text() + f"set out_dir {tmp_path}\n")
    env = dict(os.environ, **{variable: str(params)})
    return subprocess.run([*MAGIC, str(ROOT / "layout" / script)], cwd=tmp_path, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def test_bias_refuses_rows_it_cannot_fill(tmp_path):
    result = run_magic(tmp_path, "bias.tcl", "BIAS_PARAMS", "bias_uneven.params.tcl")
    assert "61 units do not fill 2 rows" in result.stdout + result.stderr
    assert not (tmp_path / "bias.gds").exists()


def test_ring_refuses_rows_it_cannot_fill(tmp_path):
    result = run_magic(tmp_path, "ring.tcl", "RING_PARAMS", "ring_uneven.params.tcl")
    assert "45 units do not fill 2 rows" in result.stdout + result.stderr
    assert not (tmp_path / "ring.gds").exists()


def test_ring_without_a_size_writes_nothing(tmp_path):
    result = run_magic(tmp_path, "ring.tcl", "RING_PARAMS", "ring_no_buffer.params.tcl")
    assert "buffer_l_um" in result.stdout + result.stderr
    assert not (tmp_path / "ring.gds").exists()


def test_startup_without_a_size_writes_nothing(tmp_path):
    result = run_magic(tmp_path, "startup.tcl", "STARTUP_PARAMS", "startup_no_kick.params.tcl")
    assert "kick_l_um" in result.stdout + result.stderr
    assert not (tmp_path / "startup.gds").exists()


# ------------------------------------------------------------------------------
# Track and pitch rules of the resistor layout
# ------------------------------------------------------------------------------

PATTERN_PY = Path("src") / "tapsor" / "res_pattern.py"


# Each case edits one constant of the copy's own res_pattern.py, which the
# build renders, so the layout script must refuse it.
@pytest.mark.parametrize("old, new, message", [
    ("CHANNEL_UM      = 2 * REACH_UM + TRACK_SPACE_UM",
     "CHANNEL_UM      = 2 * REACH_UM + TRACK_SPACE_UM - 0.005",
     "row pitch 23.305 um leaves a channel of 3.335 um, below 3.340 um"),
    ("UNIT_SPACE_UM = 0.48", "UNIT_SPACE_UM = 0.475",
     "column pitch 3.325 um leaves 0.475 um between units, below 0.48 um"),
    ('"R3": ("R1a", "R2a", "R3")', '"R3": ("R1a", "R3")',
     "metal4 of R3 covers {R1a R3}, not a run of slots that includes its own"),
    ('"R3": ("R1a", "R2a", "R3")', '"R3": ("R1a", "R2a")',
     "metal4 of R3 covers {R1a R2a}, not a run of slots that includes its own"),
    ('"R2b": ("R2b",)', '"R2b": ("R2b", "R1a")',
     "covers R1a, which has metal4 already"),
    ('TRACK_ORDER     = ("R1b", "R2b", "R1a", "R2a", "R3")', 'TRACK_ORDER     = ("R1b", "R2b", "R1a", "R3", "R2a")',
     "the metal3 lane of R3 must be the outermost"),
    ('TRACK_ORDER     = ("R1b", "R2b", "R1a", "R2a", "R3")', 'TRACK_ORDER     = ("R1b", "R2b", "R1a", "R1a", "R3")',
     "does not hold each resistor once"),
])
def test_build_refuses_a_bad_track_rule(tmp_path, old, new, message):
    project = tmp_path / "project"
    copy_project(project)
    source = project / PATTERN_PY
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new))
    result = make_build(project)
    assert result.returncode != 0
    assert "Magic wrote no res_array.gds" in result.stdout
    assert message in result.stdout
