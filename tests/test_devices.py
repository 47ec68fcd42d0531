# ==============================================================================
# test_devices.py  Device curves against separate ngspice runs
# ==============================================================================

import math
from pathlib import Path

import numpy
import pytest

from tapsor import devices, simulate, spec, theory

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
TT = SPEC.corner("tt")


def operating_point(tmp_path, lines, temp, echoes):
    """A separate single-temperature op run of the same devices."""
    deck = "\n".join([
        "* operating point",
        simulate.header(TT, SPEC.pdk),
        *lines,
        ".control",
        f"option temp={temp:g}",
        "op",
        *(f'echo "{name} = $&{expression}"' for name, expression in echoes),
        ".endc",
        ".end",
    ]) + "\n"
    return simulate.run(deck, tmp_path, "op", expect=[name for name, _ in echoes])


@pytest.fixture(scope="module")
def pnp(tmp_path_factory):
    return devices.pnp_curves(TT, SPEC.pdk, tmp_path_factory.mktemp("pnp"), SPEC.pnp, 2e-6, 8)


def test_sweep_covers_minus_40_to_125(pnp):
    assert pnp.temps[0] == -40 and pnp.temps[-1] == 125 and len(pnp.temps) == 34


@pytest.mark.parametrize("temp", [-40.0, 30.0, 125.0])
def test_vbe_and_dvbe_match_an_operating_point(tmp_path, pnp, temp):
    lines = [f"xq1 0 0 e1 {SPEC.pnp}", *(f"xq2_{k} 0 0 e2 {SPEC.pnp}" for k in range(8)),
             "i1 0 e1 2e-6", "i2 0 e2 2e-6"]
    figures = operating_point(tmp_path, lines, temp, [("vbe1", "v(e1)"), ("vbe2", "v(e2)")])
    index = list(pnp.temps).index(temp)
    assert pnp.vbe1[index] == pytest.approx(figures["vbe1"], abs=2e-6)
    assert pnp.dvbe[index] == pytest.approx(figures["vbe1"] - figures["vbe2"], abs=2e-6)


def test_dvbe_is_near_vt_ln_8(pnp):
    # VT ln 8 at 27 C: 25.87 mV x 2.0794 = 53.79 mV
    dvbe = numpy.interp(27.0, pnp.temps, pnp.dvbe)
    assert dvbe == pytest.approx(float(theory.thermal_voltage(27.0)) * math.log(8), rel=0.02)


def test_vbe_slope_is_near_minus_1p9_mv_per_k(pnp):
    slope = (pnp.vbe1[-1] - pnp.vbe1[0]) / (pnp.temps[-1] - pnp.temps[0])
    assert -2.0e-3 < slope < -1.8e-3


def test_resistor_matches_an_operating_point(tmp_path):
    curve = devices.resistor_curve(TT, SPEC.pdk, tmp_path / "curve", 2.85, 15.81)
    lines = ["xr a 0 0 sky130_fd_pr__res_high_po_2p85 l=15.81", "ir 0 a 1e-6"]
    figures = operating_point(tmp_path / "op", lines, 30.0, [("volts", "v(a)")])
    assert curve[list(devices.TEMPS).index(30)] == pytest.approx(figures["volts"] / 1e-6, rel=1e-5)


def test_res_high_corner_has_the_larger_unit(tmp_path):
    high = devices.resistor_curve(SPEC.corner("ss"), SPEC.pdk, tmp_path / "ss", 2.85, 15.81)
    low = devices.resistor_curve(SPEC.corner("ff"), SPEC.pdk, tmp_path / "ff", 2.85, 15.81)
    nominal = devices.resistor_curve(TT, SPEC.pdk, tmp_path / "tt", 2.85, 15.81)
    assert numpy.all(high > nominal) and numpy.all(nominal > low)


def test_nfet_vgs_gives_the_current_asked(tmp_path):
    corner = SPEC.corner("fs")
    vgs = devices.nfet_vgs(corner, SPEC.pdk, tmp_path / "vgs", 40.0, 9.0, 1e-6, 125.0)
    deck = "\n".join([
        "* drain current at that VGS",
        simulate.header(corner, SPEC.pdk),
        "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=40 l=9",
        "vd d 0 0.6",
        f"vg g 0 {vgs:.7f}",
        ".control", "option temp=125", "op", 'echo "id = $&i(vd)"', ".endc", ".end",
    ]) + "\n"
    figures = simulate.run(deck, tmp_path / "check", "id", expect=["id"])
    assert -figures["id"] == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("width", [2.0, 0.0, -2.85])
def test_width_without_a_kit_unit_fails(width):
    with pytest.raises(ValueError):
        devices.resistor_device(width)


def test_uneven_temperatures_fail():
    with pytest.raises(ValueError, match="evenly spaced"):
        devices.pnp_deck(TT, SPEC.pdk, SPEC.pnp, 2e-6, 8, temps=(-40, 27, 125))
