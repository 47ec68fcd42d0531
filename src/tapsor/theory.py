# ==============================================================================
# theory.py  Bandgap analysis of the amplified ΔVBE core
# ==============================================================================

import math
from dataclasses import dataclass

import numpy
from scipy.optimize import minimize_scalar

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
K_OVER_Q  = BOLTZMANN / CHARGE
KELVIN    = 273.15


def thermal_voltage(celsius):
    return K_OVER_Q * (numpy.asarray(celsius, dtype=float) + KELVIN)


# ------------------------------------------------------------------------------
# Figures of "The Bandgap Reference: A Circuit for All Seasons", Basic Idea
# ------------------------------------------------------------------------------

def ptat_slope(n):
    """Temperature coefficient of VT ln n, in V/K."""
    return K_OVER_Q * math.log(n)


def vbe_slope(vbe, kelvin, bandgap=1.12, m=-1.5):
    """Equation (1): dVBE/dT at constant collector current, in V/K."""
    return (vbe - (4 + m) * K_OVER_Q * kelvin - bandgap) / kelvin


def ln_n_for_zero_tc(vbe_slope_v_per_k, coefficient=K_OVER_Q):
    """ln n that cancels a VBE slope with no gain on VT ln n."""
    return -vbe_slope_v_per_k / coefficient


def ln_n_for_zero_tc_ptat(vbe_slope_v_per_k, coefficient=K_OVER_Q):
    """The same with a PTAT collector current.

    VBE = VT ln(IC/IS) with IC proportional to T gains VT/T = k/q on its
    slope, so one k/q less has to come from VT ln n.
    """
    return -(vbe_slope_v_per_k + coefficient) / coefficient


def vref_zero_tc(kelvin, bandgap=1.12, m=-1.5):
    """Equation (6): VREF of the zero-TC design, Eg/q + (4 + m) VT."""
    return bandgap + (4 + m) * K_OVER_Q * kelvin


# ------------------------------------------------------------------------------
# Core of Figure 5 with substrate PNPs
# ------------------------------------------------------------------------------

def box_tc_ppm(temps, vref):
    """Box TC over the sweep, against the mean VREF."""
    vref = numpy.asarray(vref, dtype=float)
    span = float(temps[-1] - temps[0])
    return (vref.max() - vref.min()) / (vref.mean() * span) * 1e6


@dataclass(frozen=True)
class CoreCurves:
    """Device curves that set VREF(T), all on one temperature grid.

    vbe1 is one unit at the fixed current i0, dvbe is one unit against n units
    at equal currents, and r3 is the resistance of R3 in ohm.
    """
    temps: numpy.ndarray
    vbe1:  numpy.ndarray
    dvbe:  numpy.ndarray
    r3:    numpy.ndarray
    i0:    float

    @property
    def current(self):
        return self.dvbe / self.r3

    @property
    def vbe1_ptat(self):
        # Q1 carries ΔVBE/R3, not i0, so its VBE moves by VT ln(I/i0)
        return self.vbe1 + thermal_voltage(self.temps) * numpy.log(self.current / self.i0)

    def vref(self, ratio):
        return self.vbe1_ptat + ratio * self.dvbe

    def box_tc(self, ratio):
        return box_tc_ppm(self.temps, self.vref(ratio))

    def at(self, values, celsius):
        return float(numpy.interp(celsius, self.temps, values))


def first_order_ratio(curves):
    """R2/R3 that makes VREF equal at the two ends of the sweep."""
    rise = curves.vbe1_ptat[-1] - curves.vbe1_ptat[0]
    return -rise / (curves.dvbe[-1] - curves.dvbe[0])


def least_tc_ratio(curves, span=0.2):
    """R2/R3 of least box TC, from a dense scan refined by Brent's method."""
    start = first_order_ratio(curves)
    grid = numpy.linspace(start * (1 - span), start * (1 + span), 4001)
    scores = numpy.array([curves.box_tc(ratio) for ratio in grid])
    best = int(numpy.argmin(scores))
    if best in (0, len(grid) - 1):
        raise ValueError(f"least box TC lies at the edge of the scan ({grid[best]:.4f})")
    result = minimize_scalar(curves.box_tc, bounds=(grid[best - 1], grid[best + 1]),
                             method="bounded", options={"xatol": 1e-7})
    return float(result.x)


def tc_slope(curves, ratio):
    """VREF at the hot end less VREF at the cold end, in V."""
    vref = curves.vref(ratio)
    return float(vref[-1] - vref[0])


# ------------------------------------------------------------------------------
# Integer units
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Units:
    a:      int
    b:      int
    ratio:  float
    tc_ppm: float

    @property
    def total(self):
        return self.a + 2 * self.b


def unit_choices(curves, ratio, a_range):
    """Even unit counts a and b near the solved ratio, with their box TC.

    Every count is even so that each resistor, split at the tap into even
    parts, can be placed point-symmetric about the array centre.
    """
    choices = []
    for a in a_range:
        if a % 2:
            continue
        exact = ratio * a
        for b in {2 * math.floor(exact / 2), 2 * math.ceil(exact / 2)}:
            if b <= 0:
                continue
            quantised = b / a
            choices.append(Units(a, b, quantised, curves.box_tc(quantised)))
    return choices


def choose_units(curves, ratio, a_range, budget_ppm):
    """Fewest units whose box TC lies within the budget of the least one."""
    best_tc = curves.box_tc(ratio)
    choices = unit_choices(curves, ratio, a_range)
    fit = [choice for choice in choices if choice.tc_ppm <= best_tc + budget_ppm]
    if not fit:
        raise ValueError(f"no even a in {a_range.start} to {a_range.stop - 1} keeps the box TC "
                         f"within {budget_ppm} ppm/K of {best_tc:.2f} ppm/K")
    return min(fit, key=lambda choice: (choice.total, choice.tc_ppm))


# ------------------------------------------------------------------------------
# Tap and offset gain
# ------------------------------------------------------------------------------

def tap_fraction_needed(vbe_hot, vref_hot, pair_vgs, tail_headroom):
    """Tap fraction f from the emitter side that lifts the pair to its headroom."""
    need = pair_vgs + tail_headroom
    return max(0.0, (need - vbe_hot) / (vref_hot - vbe_hot))


def feedback_factor(r1, r3, current, celsius):
    """β: the Y divider ratio less the X divider ratio, emitters as VT/I.

    Q2's n units each carry current/n, so in parallel they show VT/current
    as Q1 does.
    """
    vt = float(thermal_voltage(celsius))
    re1 = vt / current
    re2 = vt / current
    return (r3 + re2) / (r1 + r3 + re2) - re1 / (r1 + re1)


def offset_gain(r1, r3, current, celsius, tap_fraction):
    """Gain from an input offset to VREF, 1/((1 - f) β)."""
    return 1.0 / ((1.0 - tap_fraction) * feedback_factor(r1, r3, current, celsius))

