# ==============================================================================
# test_pnp_unit_resistance.py  Emitter resistance inside one kit PNP unit
# ==============================================================================

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
UNIT_SCRIPT = ROOT / "tests" / "cases" / "pnp_unit.tcl"
ARRAY_SCRIPT = ROOT / "layout" / "pnp_array.tcl"

spec = importlib.util.spec_from_file_location("emitter_resistance", ROOT / "layout" / "emitter_resistance.py")
emitter_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(emitter_resistance)

UNIT_OHMS = 23.89


def draw(script, folder, env, gds_name):
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(emitter_resistance.MAGICRC), str(script)],
        cwd=folder, env=dict(os.environ, **env),
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = folder / gds_name
    assert gds.is_file(), result.stdout[-2000:]
    return gds


def e1_emitters(gds, top, nets, work):
    texts = emitter_resistance.extract(gds, top, nets, work)
    resistors, devices = emitter_resistance.read_network(texts[0])
    positions = emitter_resistance.read_positions(texts[1])
    emitters = [device[3] for device in devices if device[3].split(".")[0] == "e1"]
    return resistors, positions, emitters


# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def unit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp_unit")
    gds = draw(UNIT_SCRIPT, folder, {"PNP_UNIT_DIR": str(folder)}, "pnp_unit.gds")
    return e1_emitters(gds, "pnp_unit", ["e1"], folder / "work")


@pytest.fixture(scope="module")
def unit_ohms(unit):
    resistors, _, emitters = unit
    return emitter_resistance.effective_resistance(resistors, "e1", emitters[0])


@pytest.fixture(scope="module")
def array_q1_ohms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp_array")
    params = folder / "pnp_array.params.tcl"
    params.write_text(f"set out_dir   {folder}\nset active_q2 8\n")
    gds = draw(ARRAY_SCRIPT, folder, {"PNP_ARRAY_PARAMS": str(params)}, "pnp_array.gds")

    resistors, _, emitters = e1_emitters(gds, "pnp_array", ["e1", "e2"], folder / "work")
    assert len(emitters) == 1, emitters
    return emitter_resistance.effective_resistance(resistors, "e1", emitters[0])


# ------------------------------------------------------------------------------
# Unit alone
# ------------------------------------------------------------------------------

def test_unit_has_one_split_emitter(unit):
    _, positions, emitters = unit
    assert len(emitters) == 1
    assert emitters[0] != "e1"
    assert emitters[0] in positions


def test_unit_resistance(unit_ohms):
    assert unit_ohms == pytest.approx(UNIT_OHMS, abs=0.05)


# ------------------------------------------------------------------------------
# Unit against the array
# ------------------------------------------------------------------------------

def test_unit_is_most_of_array_q1(unit_ohms, array_q1_ohms):
    assert unit_ohms > 0.5 * array_q1_ohms, f"unit {unit_ohms:.3f} ohm, array Q1 {array_q1_ohms:.3f} ohm"
