# ==============================================================================
# test_theory.py  Article figures and the Figure 5 solve
# ==============================================================================

import math

import numpy
import pytest
from scipy.optimize import brentq

from tapsor import theory

# The article rounds k/q to 0.087 mV/K, and its VBE slope is about -1.5 mV/K.
ARTICLE_K_OVER_Q = 0.087e-3
ARTICLE_VBE_SLOPE = -1.5e-3


# ------------------------------------------------------------------------------
# Basic Idea
# ------------------------------------------------------------------------------

def test_ptat_slope_is_0p087_ln_n_mv_per_k():
    # k/q = 1.380649e-23 / 1.602176634e-19 = 86.17 uV/K
    for n in (2, 8, 24):
        assert theory.ptat_slope(n) / math.log(n) == pytest.approx(0.0862e-3, rel=1e-3)
        assert theory.ptat_slope(n) / math.log(n) == pytest.approx(ARTICLE_K_OVER_Q, rel=0.01)


def test_vbe_slope_of_equation_1():
    # (750 mV - 2.5 x 25.85 mV - 1120 mV) / 300 K = -1.449 mV/K, the article's "about -1.5"
    slope = theory.vbe_slope(0.750, 300.0)
    assert slope == pytest.approx(-1.449e-3, rel=1e-3)
    assert slope == pytest.approx(ARTICLE_VBE_SLOPE, rel=0.05)


def test_ln_n_without_gain_is_17p2():
    # 1.5 mV/K / 0.087 mV/K = 17.24; with k/q unrounded 1.5 / 0.08617 = 17.41
    assert theory.ln_n_for_zero_tc(ARTICLE_VBE_SLOPE, ARTICLE_K_OVER_Q) == pytest.approx(17.24, abs=0.005)
    assert round(theory.ln_n_for_zero_tc(ARTICLE_VBE_SLOPE, ARTICLE_K_OVER_Q), 1) == 17.2
    assert theory.ln_n_for_zero_tc(ARTICLE_VBE_SLOPE) == pytest.approx(17.41, abs=0.005)


def test_n_without_gain_is_2p95e7():
    # exp(17.2) = 2.95e7
    assert math.exp(17.2) == pytest.approx(2.95e7, rel=0.002)
    ln_n = round(theory.ln_n_for_zero_tc(ARTICLE_VBE_SLOPE, ARTICLE_K_OVER_Q), 1)
    assert math.exp(ln_n) == pytest.approx(2.95e7, rel=0.002)


def test_vref_extrapolates_to_the_bandgap_at_0k():
    # equation (6): Eg/q + (4 + m) VT, so VREF(0 K) = Eg/q; at 300 K, 1.12 + 2.5 x 25.85 mV = 1.1846 V
    assert theory.vref_zero_tc(0.0) == pytest.approx(1.12)
    assert theory.vref_zero_tc(300.0) == pytest.approx(1.1846, abs=1e-4)
    slope = (theory.vref_zero_tc(300.0) - theory.vref_zero_tc(250.0)) / 50.0
    assert theory.vref_zero_tc(300.0) - 300.0 * slope == pytest.approx(1.12)


def test_vref_of_zero_tc_equals_vbe_plus_vt_ln_n():
    # VBE + VT ln n with ln n from the zero-TC condition gives equation (6)
    kelvin, vbe = 300.0, 0.750
    ln_n = theory.ln_n_for_zero_tc(theory.vbe_slope(vbe, kelvin))
    assert vbe + theory.K_OVER_Q * kelvin * ln_n == pytest.approx(theory.vref_zero_tc(kelvin), abs=1e-9)


def test_ptat_collector_current_needs_about_16():
    # With IC proportional to T, VBE gains VT/T = k/q on its slope:
    # (1.5 - 0.087) / 0.087 = 16.24 in place of 17.24
    factor = theory.ln_n_for_zero_tc_ptat(ARTICLE_VBE_SLOPE, ARTICLE_K_OVER_Q)
    assert factor == pytest.approx(16.24, abs=0.005)
    assert round(factor) == 16
    assert factor == pytest.approx(theory.ln_n_for_zero_tc(ARTICLE_VBE_SLOPE, ARTICLE_K_OVER_Q) - 1)


# ------------------------------------------------------------------------------
# Figure 5 solve on synthetic curves
# ------------------------------------------------------------------------------

TEMPS = numpy.arange(-40.0, 130.0, 5.0)
MIDDLE = (TEMPS[0] + TEMPS[-1]) / 2


def synthetic(ratio, bow=1.6e-7, current=2e-6):
    """Curves whose VREF at the given ratio is a parabola symmetric in the sweep."""
    dvbe = theory.thermal_voltage(TEMPS) * math.log(8)
    vbe1 = 1.2 - ratio * dvbe - bow * (TEMPS - MIDDLE) ** 2
    return theory.CoreCurves(temps=TEMPS, vbe1=vbe1, dvbe=dvbe, r3=dvbe / current, i0=current)


@pytest.mark.parametrize("ratio", [9.5, 9.875, 10.25])
def test_least_tc_ratio_finds_the_symmetric_bow(ratio):
    curves = synthetic(ratio)
    assert theory.least_tc_ratio(curves) == pytest.approx(ratio, abs=1e-4)


def test_tc_slope_changes_sign_about_the_optimum():
    curves = synthetic(9.875)
    assert theory.tc_slope(curves, 9.875 * 1.03) > 0
    assert theory.tc_slope(curves, 9.875 * 0.97) < 0


def test_box_tc_of_a_known_curve():
    # 1 mV over 165 K on a mean of 1.2 V is 5.05 ppm/K
    vref = 1.2 + numpy.linspace(-0.5e-3, 0.5e-3, len(TEMPS))
    assert theory.box_tc_ppm(TEMPS, vref) == pytest.approx(1e-3 / (1.2 * 165) * 1e6, rel=1e-9)


def test_vref_of_figure_5_from_both_emitters():
    # VBE1 + (R2/R3) VT ln n equals VBE2 + (1 + R2/R3) VT ln n
    curves = synthetic(9.875)
    vbe2 = curves.vbe1_ptat - curves.dvbe
    assert numpy.allclose(curves.vref(9.875), vbe2 + (1 + 9.875) * curves.dvbe)


def test_ptat_current_moves_vbe1_by_vt_ln():
    curves = synthetic(9.875)
    doubled = theory.CoreCurves(temps=TEMPS, vbe1=curves.vbe1, dvbe=curves.dvbe, r3=curves.r3 / 2, i0=curves.i0)
    assert numpy.allclose(doubled.vbe1_ptat - curves.vbe1_ptat, theory.thermal_voltage(TEMPS) * math.log(2))


@pytest.mark.parametrize("start", [7.0, 13.0])
def test_ratio_at_the_edge_of_the_scan_fails(monkeypatch, start):
    curves = synthetic(9.875)
    monkeypatch.setattr(theory, "first_order_ratio", lambda curves: start)
    with pytest.raises(ValueError, match="edge of the scan"):
        theory.least_tc_ratio(curves)


# ------------------------------------------------------------------------------
# Integer units
# ------------------------------------------------------------------------------

def test_unit_choices_are_even():
    curves = synthetic(9.875)
    choices = theory.unit_choices(curves, 9.875, range(4, 21))
    assert choices
    assert all(choice.a % 2 == 0 and choice.b % 2 == 0 for choice in choices)
    assert all(choice.ratio == choice.b / choice.a for choice in choices)


def test_choose_units_takes_the_fewest_within_budget():
    curves = synthetic(9.875)
    chosen = theory.choose_units(curves, 9.875, range(4, 41), 1.0)
    assert (chosen.a, chosen.b) == (16, 158)
    assert chosen.tc_ppm <= curves.box_tc(9.875) + 1.0
    wider = theory.choose_units(curves, 9.875, range(4, 41), 20.0)
    assert wider.total < chosen.total


def test_choose_units_ignores_the_scan_order():
    curves = synthetic(9.8)
    forward = theory.choose_units(curves, 9.8, range(4, 41), 1.0)
    backward = theory.choose_units(curves, 9.8, range(40, 3, -1), 1.0)
    assert (forward.a, forward.b) == (backward.a, backward.b) == (10, 98)


def test_choose_units_without_a_fit_fails():
    curves = synthetic(9.875)
    with pytest.raises(ValueError, match="keeps the box TC"):
        theory.choose_units(curves, 9.875, range(4, 7), 0.01)


# ------------------------------------------------------------------------------
# Tap and offset gain
# ------------------------------------------------------------------------------

def test_tap_fraction_by_hand():
    # (0.48 V + 0.15 V - 0.50 V) / (1.20 V - 0.50 V) = 0.1857
    assert theory.tap_fraction_needed(0.50, 1.20, 0.48, 0.15) == pytest.approx(0.13 / 0.70)
    assert theory.tap_fraction_needed(0.70, 1.20, 0.48, 0.15) == 0.0


def test_offset_gain_by_hand():
    # R1 = 268 k, R3 = 27.2 k, 2 uA at 27 C: re = 12.93 k on both sides,
    # β = 40.13 / 308.13 - 12.93 / 280.93 = 0.08421, f = 0 gives 11.87, f = 0.25 gives 15.83
    beta = theory.feedback_factor(268e3, 27.2e3, 2e-6, 27.0)
    assert beta == pytest.approx(0.08421, rel=1e-3)
    assert theory.offset_gain(268e3, 27.2e3, 2e-6, 27.0, 0.0) == pytest.approx(11.87, rel=2e-3)
    assert theory.offset_gain(268e3, 27.2e3, 2e-6, 27.0, 0.25) == pytest.approx(15.83, rel=2e-3)


def large_signal_vref(vbe1, dvbe, i0, r1a, r1b, r3, offset, celsius):
    """VREF of the ideal-amplifier core with R1 = R2 and an offset at the X input.

    The offset adds to the X tap, so the amplifier settles where
    tapX + offset = tapY. VBE follows VT ln(I/i0) about its values at i0.
    """
    vt = float(theory.thermal_voltage(celsius))
    r1 = r1a + r1b

    def vbe_q1(current):
        return vbe1 + vt * math.log(current / i0)

    def vbe_q2(current):
        return vbe1 - dvbe + vt * math.log(current / i0)

    # tapX + offset = tapY, and VREF - tapX = i1 r1a, VREF - tapY = i2 r1a
    def mismatch(i1):
        i2 = i1 - offset / r1a
        return vbe_q1(i1) + i1 * r1b + offset - (vbe_q2(i2) + i2 * (r3 + r1b))

    nominal = dvbe / r3
    lower = max(nominal * 0.2, abs(offset) / r1a * 1.01 + 1e-12)
    i1 = brentq(mismatch, lower, nominal * 5, xtol=1e-18, rtol=1e-14)
    return vbe_q1(i1) + i1 * r1


@pytest.mark.parametrize("tap", [0.0, 0.17, 0.3])
def test_offset_gain_matches_the_large_signal_solve(tap):
    r1, r3, vbe1 = 268e3, 27.2e3, 0.70
    dvbe = theory.thermal_voltage(27.0) * math.log(8)
    i0 = dvbe / r3
    arguments = dict(vbe1=vbe1, dvbe=dvbe, i0=i0, r1a=r1 * (1 - tap), r1b=r1 * tap, r3=r3, celsius=27.0)
    zero = large_signal_vref(offset=0.0, **arguments)
    plus = large_signal_vref(offset=1e-4, **arguments)
    minus = large_signal_vref(offset=-1e-4, **arguments)
    assert zero == pytest.approx(vbe1 + r1 / r3 * dvbe, abs=1e-9)
    gain = (plus - minus) / 2e-4
    assert gain == pytest.approx(theory.offset_gain(r1, r3, i0, 27.0, tap), rel=0.01)
