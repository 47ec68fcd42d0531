# ==============================================================================
# test_prediction.py  The analysis against ideal-amplifier cores in ngspice
# ==============================================================================

import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from tapsor import design, devices, simulate, spec, theory

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ideal_core  # noqa: E402

SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
with open(ROOT / "designs" / "bg_por.toml", "rb") as handle:
    DESIGN = tomllib.load(handle)
CORE = DESIGN["core"]
UNIT = DESIGN["resistor"]
STEP = 6


def core(b, offset=0.0, start=1.25):
    return dict(pnp=SPEC.pnp, n=DESIGN["n"], resistor=UNIT["device"], length=UNIT["length_um"],
                a=CORE["a"], b=b, tap=CORE["tap_units"], offset=offset, start=start)


def predicted_curves(corner, folder):
    pnp = devices.pnp_curves(corner, SPEC.pdk, folder / "pnp", SPEC.pnp, SPEC.branch_current, DESIGN["n"])
    unit = devices.resistor_curve(corner, SPEC.pdk, folder / "unit", UNIT["width_um"], UNIT["length_um"])
    return design.core_curves(pnp, unit, CORE["a"], 1.0)


# ------------------------------------------------------------------------------
# Ratio of least box TC at a res-high and a res-low corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ss", "ff"])
def test_ratio_and_tc_sign_against_ngspice(tmp_path, name):
    corner = SPEC.corner(name)
    curves = predicted_curves(corner, tmp_path)
    predicted = theory.least_tc_ratio(curves)

    # VREF is linear in b at fixed R3, because the branch current is set by R3
    # alone, so three cores give VREF at every ratio between and about them.
    counts = [CORE["b"] - STEP, CORE["b"], CORE["b"] + STEP]
    vref = ideal_core.run(corner, SPEC.pdk, tmp_path / "cores", {f"b{b}": core(b) for b in counts})
    ratios = numpy.array(counts) / CORE["a"]
    table = numpy.array([vref[f"b{b}"] for b in counts])
    slope, intercept = numpy.polyfit(ratios, table, 1)
    assert numpy.abs(table - (slope * ratios[:, None] + intercept)).max() < 20e-6

    def simulated(ratio):
        return slope * ratio + intercept

    scan = numpy.linspace(ratios[0], ratios[-1], 24001)
    scores = [theory.box_tc_ppm(curves.temps, simulated(ratio)) for ratio in scan]
    best = scan[int(numpy.argmin(scores))]
    assert ratios[0] < best < ratios[-1]
    assert predicted == pytest.approx(best, rel=0.03)

    slopes = []
    for factor in (0.97, 1.03):
        ratio = predicted * factor
        measured = simulated(ratio)
        slopes.append((measured[-1] - measured[0], theory.tc_slope(curves, ratio)))
    print(f"{name}: predicted {predicted:.4f} at {curves.box_tc(predicted):.2f} ppm/K, "
          f"ngspice {best:.4f} at {min(scores):.2f} ppm/K, slope at -3 % and +3 %: "
          + ", ".join(f"ngspice {ng * 1e3:+.2f} mV against {th * 1e3:+.2f} mV" for ng, th in slopes))
    for measured, expected in slopes:
        assert numpy.sign(measured) == numpy.sign(expected)


# ------------------------------------------------------------------------------
# Offset gain with 1 mV at the amplifier input
# ------------------------------------------------------------------------------

def test_offset_gain_against_ngspice(tmp_path):
    cores = {"clean": core(CORE["b"]), "offset": core(CORE["b"], offset=1e-3)}
    vref = ideal_core.run(SPEC.corner("tt"), SPEC.pdk, tmp_path, cores, temps=(27,))
    gain = (vref["offset"][0] - vref["clean"][0]) / 1e-3
    print(f"offset gain: ngspice {gain:.3f}, predicted {CORE['offset_gain']}")
    assert gain == pytest.approx(CORE["offset_gain"], rel=0.10)


# ------------------------------------------------------------------------------
# The bench guard
# ------------------------------------------------------------------------------

def test_core_started_low_is_refused(tmp_path):
    with pytest.raises(simulate.SimulationError, match="leaves 1.0 V to 1.4 V"):
        ideal_core.run(SPEC.corner("tt"), SPEC.pdk, tmp_path, {"low": core(CORE["b"], start=0.3)}, temps=(-40,))
