#!/usr/bin/env python3
# ==============================================================================
# measure.py  Figures of the bandgap benches from wrdata files
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

VALID_V       = (1.0, 1.4)
STILL_V       = 0.1e-3
STILL_SHARE   = 0.2
REACH_V       = 1.62
REACH_TOL_V   = 1e-3
BAND_PCT      = 1.0
MIN_SPAN_US   = 40.0
TC_TEMPS      = tuple(range(-40, 130, 5))
TEMP_TOL      = 1e-6
ROOM_C        = 27.0
CURRENT_TEMPS = (-40, 27, 125)
GUARD_TC_PPM  = 1e6
OP_MATCH_V    = 1e-3
PSRR_HZ       = 10e3
GUARD_PSRR_DB = 0.0
LINE_REF_V    = 1.8
PLATEAU_TOL_V = 1e-6
GUARD_DEV_PCT = 1e6
GUARD_PM_DEG  = 0.0
NOISE_HZ      = 1e3
RAMP_REF_V    = 1.8
HOLD_RATIO    = 0.805
HOLD_BELOW_V  = 1.45
RING_SKIP     = 4
RING_CYCLES   = 16
RAIL_SHARE    = 0.1


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def number(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_table(folder, name, columns):
    """Scale and the named columns of one wrdata file, as lists."""
    path = Path(folder) / name
    try:
        content = path.read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    lines = enumerate(content.splitlines(), start=1)
    rows = [(line, text.split()) for line, text in lines if text.strip()]

    # Skip leading # lines, which ngspice never writes, so that the test
    # waveforms can name their generator.
    while rows and rows[0][1][0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise MeasureError(f"{name} is empty")

    header = [field.lower() for field in rows[0][1]]
    if number(header[0]) is not None:
        raise MeasureError(f"{name} has no header line of vector names")
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{name} has no column {', '.join(missing)} (header: {' '.join(rows[0][1])})")

    table = []
    for line, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{name} line {line} has {len(fields)} fields, the header {len(header)}")
        values = [number(field) for field in fields]
        if None in values:
            raise MeasureError(f"{name} line {line} holds a field that is no finite number")
        table.append((line, values))
    if len(table) < 2:
        raise MeasureError(f"{name} has fewer than 2 data rows")

    for (_, before), (line, after) in zip(table, table[1:]):
        if after[0] <= before[0]:
            raise MeasureError(f"{name} line {line}: the scale does not increase "
                               f"({before[0]:g} to {after[0]:g})")
    scale = [values[0] for _, values in table]
    picked = [[values[header.index(column)] for _, values in table] for column in columns]
    return (scale, *picked)


def crossing(times, values, index, level):
    """Time at which the segment ending at sample index crosses level."""
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
    return values[-1]


# ------------------------------------------------------------------------------
# Started value
# ------------------------------------------------------------------------------

def started_value(name, times, values):
    """Last value of a forced start, which must be valid and still."""
    final = values[-1]
    if not VALID_V[0] <= final <= VALID_V[1]:
        raise MeasureError(f"{name}: VREF ends at {final:.6f} V, outside {VALID_V[0]} V to {VALID_V[1]} V")

    start = times[-1] - STILL_SHARE * (times[-1] - times[0])
    window = [value_at(times, values, start)] + [v for t, v in zip(times, values) if t > start]
    moved = max(window) - min(window)
    if moved >= STILL_V:
        raise MeasureError(f"{name}: VREF moves by {moved * 1e3:.4f} mV over the last "
                           f"{STILL_SHARE * 100:.0f} % of the run, so it is not settled")
    return final


# ------------------------------------------------------------------------------
# Settle time
# ------------------------------------------------------------------------------

def reach_time(times, vdd, level):
    threshold = level - REACH_TOL_V
    for index, value in enumerate(vdd):
        if value >= threshold:
            return times[0] if index == 0 else crossing(times, vdd, index, threshold)
    raise MeasureError(f"VDD peaks at {max(vdd):.6f} V and never comes within "
                       f"{REACH_TOL_V * 1e3:g} mV of {level} V")


def settle_time(times, vref, final, band, start):
    """Time from start to the last entry into the band, or None if VREF ends outside."""
    points = [(start, value_at(times, vref, start))]
    points += [(t, v) for t, v in zip(times, vref) if t > start]
    outside = [abs(v - final) > band for _, v in points]
    if outside[-1]:
        return None
    if not any(outside):
        return 0.0

    last = max(index for index, out in enumerate(outside) if out)
    (t0, v0), (t1, v1) = points[last], points[last + 1]
    edge = final + band if v0 > final else final - band
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0) - start


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def startup(folder, options):
    final = started_value("final.dat", *read_table(folder, "final.dat", ["v(vref)"]))
    times, vdd, vref = read_table(folder, "startup.dat", ["v(vdd)", "v(vref)"])
    t_reach = reach_time(times, vdd, options.reach_v)

    settle = settle_time(times, vref, final, abs(final) * options.band_pct / 100, t_reach)
    if settle is None:
        span_us = (times[-1] - t_reach) * 1e6
        if span_us < options.min_span_us:
            raise MeasureError(f"VREF ends outside the band but the run holds only {span_us:.3f} us "
                               f"after VDD reaches {options.reach_v} V, less than {options.min_span_us} us")
        settle = times[-1] - t_reach

    return [("settle_us", settle * 1e6, 4), ("t_reach_us", t_reach * 1e6, 4), ("vref_final", final, 6)]


def tc(folder, options):
    columns = ["v(vref)", "i(vdd)"] if options.current else ["v(vref)"]
    temps, vref, *supply = read_table(folder, "tc.dat", columns)
    if len(temps) != len(TC_TEMPS) or any(abs(a - b) > TEMP_TOL for a, b in zip(temps, TC_TEMPS)):
        raise MeasureError(f"tc.dat sweeps {len(temps)} temperatures from {temps[0]:g} C to {temps[-1]:g} C, "
                           f"not {TC_TEMPS[0]} C to {TC_TEMPS[-1]} C in 5 K steps")
    mean = sum(vref) / len(vref)
    box = (max(vref) - min(vref)) / (mean * (temps[-1] - temps[0])) * 1e6

    # A sweep that leaves the window has taken another state than the started
    # reference. Its figure is printed as GUARD_TC_PPM, so that the row fails
    # on a figure rather than on a missing one.
    outside = [(temp, value) for temp, value in zip(temps, vref) if not VALID_V[0] <= value <= VALID_V[1]]
    if outside:
        temp, value = outside[0]
        print(f"tc: VREF is {value:.6f} V at {temp:g} C, outside {VALID_V[0]} V to {VALID_V[1]} V, "
              f"so vref_tc_ppm is printed as {GUARD_TC_PPM:g}", file=sys.stderr)
        box = GUARD_TC_PPM
    figures = [("vref_tc_ppm", box, 4), ("vref_27c", value_at(temps, vref, ROOM_C), 6),
               ("vref_min", min(vref), 6), ("vref_max", max(vref), 6)]

    # The supply source's current flows out of vdd, so ngspice prints it negative
    if supply:
        drawn = [-value * 1e6 for value in supply[0]]
        if min(drawn) <= 0:
            raise MeasureError(f"the supply current is {min(drawn):.6f} uA at "
                               f"{temps[drawn.index(min(drawn))]:g} C, not drawn from vdd")
        for temp in CURRENT_TEMPS:
            label = f"m{-temp}" if temp < 0 else f"{temp}"
            figures.append((f"idd_{label}_ua", value_at(temps, drawn, temp), 4))
    return figures


def dc(folder, options):
    return [("vref", started_value("dc.dat", *read_table(folder, "dc.dat", ["v(vref)"])), 6)]


# ------------------------------------------------------------------------------
# Small-signal benches
# ------------------------------------------------------------------------------

class Guard(Exception):
    """A circuit state that the figure must not be taken from."""


def started_point(folder, op_vref):
    """VREF of the small-signal run's operating point, held against the started transient."""
    first = op_vref[0]
    if any(value != first for value in op_vref):
        raise MeasureError("the op_vref column is not one value")
    times, started = read_table(folder, "started.dat", ["v(vref)"])
    try:
        last = started_value("started.dat", times, started)
    except MeasureError as error:
        raise Guard(str(error))
    if abs(first - last) > OP_MATCH_V:
        raise Guard(f"the operating point has VREF at {first:.6f} V and the started transient "
                    f"{last:.6f} V, more than {OP_MATCH_V * 1e3:g} mV apart")
    return first


def at_frequency(frequencies, values, frequency, name):
    """Value at frequency, linear in log frequency between the two samples around it."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{name} runs from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz "
                           f"and misses {frequency:g} Hz")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (math.log10(frequency) - f0) / (f1 - f0)
    return values[-1]


def positive_scale(frequencies, name):
    if frequencies[0] <= 0:
        raise MeasureError(f"{name} starts at {frequencies[0]:g} Hz, not above 0")


def guarded(bench, figure, value, error):
    print(f"{bench}: {error}, so {figure} is printed as {value:g}", file=sys.stderr)
    return [(figure, value, 4)]


def psrr(folder, options):
    frequencies, real, imag, op_vref = read_table(folder, "psrr.dat", ["gain_re", "gain_im", "op_vref"])
    positive_scale(frequencies, "psrr.dat")
    try:
        vref = started_point(folder, op_vref)
    except Guard as error:
        return guarded("psrr", "psrr_10k_db", GUARD_PSRR_DB, error)

    gains = [math.hypot(re, im) for re, im in zip(real, imag)]
    if min(gains) <= 0:
        raise MeasureError("psrr.dat holds a gain of 0")
    decibels = [-20 * math.log10(gain) for gain in gains]
    # The figure of the row is named for 10 kHz, so another frequency gets a plain name
    name = "psrr_10k_db" if options.frequency == PSRR_HZ else "psrr_db"
    return [(name, at_frequency(frequencies, decibels, options.frequency, "psrr.dat"), 3),
            ("psrr_low_db", decibels[0], 3), ("vref_op", vref, 6)]


def return_ratio(v1, i1, v2, i2):
    """Tian's return ratio from the voltage run (1) and the current run (2)."""
    # -1 / (1 - 1 / x) is written as x / (1 - x), so that a sample far past the
    # crossover whose return ratio rounds to 0 gives 0 and not a division by zero.
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return x / (1 - x)


def loop(folder, options):
    columns = ["v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im", "op_vref"]
    frequencies, *parts, op_vref = read_table(folder, "loop.dat", columns)
    positive_scale(frequencies, "loop.dat")
    try:
        vref = started_point(folder, op_vref)
    except Guard as error:
        return guarded("loop", "pm_deg", GUARD_PM_DEG, error)

    ratios = []
    for frequency, row in zip(frequencies, zip(*parts)):
        v1, i1, v2, i2 = (complex(row[k], row[k + 1]) for k in range(0, 8, 2))
        try:
            ratios.append(return_ratio(v1, i1, v2, i2))
        except ZeroDivisionError:
            raise MeasureError(f"loop.dat gives an unbounded return ratio at {frequency:g} Hz")
    if ratios[0] == 0:
        raise MeasureError(f"loop.dat gives a loop gain of 0 at {frequencies[0]:g} Hz")
    decibels = [20 * math.log10(abs(ratio)) if ratio else -math.inf for ratio in ratios]
    figures = [("loop_gain_db", decibels[0], 3)]

    # Negative feedback gives a return ratio within 90 deg of the positive axis
    if ratios[0].real <= 0:
        phase = math.degrees(math.atan2(ratios[0].imag, ratios[0].real))
        return figures + guarded("loop", "pm_deg", GUARD_PM_DEG,
                                 f"the loop gain has a phase of {phase:.1f} deg at {frequencies[0]:g} Hz, "
                                 "so the loop is not negative feedback there")
    phases = [math.atan2(ratio.imag, ratio.real) for ratio in ratios]
    unwrapped = [phases[0]]
    for value in phases[1:]:
        step = value - unwrapped[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        unwrapped.append(unwrapped[-1] + step)

    if decibels[0] <= 0:
        return figures + guarded("loop", "pm_deg", GUARD_PM_DEG,
                                 f"the loop gain is {decibels[0]:.3f} dB at {frequencies[0]:g} Hz")
    # Every crossing of 0 dB counts, and the least margin is printed with its frequency
    crossings = []
    for index in range(1, len(decibels)):
        if (decibels[index - 1] > 0) == (decibels[index] > 0):
            continue
        if ratios[index] == 0 or ratios[index - 1] == 0:
            raise MeasureError(f"loop.dat gives a loop gain of 0 at {frequencies[index]:g} Hz, "
                               "next to a crossover")
        f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
        d0, d1 = decibels[index - 1], decibels[index]
        share = d0 / (d0 - d1)
        crossover = 10 ** (f0 + share * (f1 - f0))
        phase = math.degrees(unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1]))

        # A lead at the crossover is measured to +180 deg, the nearer side of the negative axis
        margin = 180 - phase if phase > 0 else 180 + phase
        crossings.append((margin, crossover))
    if not crossings:
        return figures + guarded("loop", "pm_deg", GUARD_PM_DEG,
                                 f"the loop gain stays above 0 dB up to {frequencies[-1]:g} Hz, no crossover")
    margin, crossover = min(crossings)
    return figures + [("crossover_hz", crossover, 1), ("pm_deg", margin, 3), ("vref_op", vref, 6)]


def noise(folder, options):
    frequencies, density, op_vref = read_table(folder, "noise.dat", ["density", "op_vref"])
    positive_scale(frequencies, "noise.dat")
    try:
        vref = started_point(folder, op_vref)
    except Guard as error:
        raise MeasureError(f"{error}, and the noise row has no limit to fail")
    if min(density) <= 0:
        raise MeasureError("noise.dat holds a density that is not above 0")
    logs = [math.log10(value) for value in density]
    value = 10 ** at_frequency(frequencies, logs, NOISE_HZ, "noise.dat")
    return [("vn_1k_nv", value * 1e9, 2), ("vref_op", vref, 6)]


# ------------------------------------------------------------------------------
# Supply benches
# ------------------------------------------------------------------------------

def plateau(times, vdd, vref, level, last):
    """Samples of the first or the last stretch of the run where VDD holds level."""
    indices = range(len(times) - 1, -1, -1) if last else range(len(times))
    held = []
    for index in indices:
        if abs(vdd[index] - level) <= PLATEAU_TOL_V:
            held.append(index)
        elif held:
            break
    held.sort()
    if len(held) < 2:
        raise MeasureError(f"VDD never holds {level:g} V for two samples")
    return [times[index] for index in held], [vref[index] for index in held]


def line(folder, options):
    times, vdd, vref = read_table(folder, "line.dat", ["v(vdd)", "v(vref)"])
    plateaus = [(f"VDD = {level:g} V", plateau(times, vdd, vref, level, last))
                for level, last in ((options.reference_v, False), (vdd[-1], True))]

    # A plateau that is not a started reference fails the row on its figure
    try:
        reference, low = (started_value(name, *held) for name, held in plateaus)
    except MeasureError as error:
        return guarded("line", "vref_dev_pct", GUARD_DEV_PCT, error)
    return [("vref_dev_pct", abs(low - reference) / reference * 100, 4),
            ("vref_ref", reference, 6), ("vref_row", low, 6)]


def rising_part(vdd, name):
    """Samples from the end of a hold at the start of the run to the top of the ramp.

    VDD must rise at every step in between.
    """
    first = 0
    while first + 1 < len(vdd) and vdd[first + 1] == vdd[0]:
        first += 1
    top = vdd.index(max(vdd))
    if top <= first:
        raise MeasureError(f"VDD does not rise from {vdd[0]:g} V at the start of {name}")
    for index in range(first + 1, top + 1):
        if vdd[index] <= vdd[index - 1]:
            raise MeasureError(f"VDD does not rise between two samples of {name} below its top")
    return first, top + 1


def ramp(folder, options):
    """Where VREF holds on a rising supply, for the POR's low-supply hold."""
    times, vdd, vref = read_table(folder, "ramp.dat", ["v(vdd)", "v(vref)"])
    first, end = rising_part(vdd, "ramp.dat")
    vdd, vref = vdd[first:end], vref[first:end]
    if not vdd[0] < options.hold_below_v < options.reference_v <= vdd[-1]:
        raise MeasureError(f"ramp.dat runs VDD from {vdd[0]:g} V to {vdd[-1]:g} V, which does not span "
                           f"{options.hold_below_v:g} V to {options.reference_v:g} V")

    # A dead reference would be within its own 1 % band from the first sample
    reference = value_at(vdd, vref, options.reference_v)
    if not VALID_V[0] <= reference <= VALID_V[1]:
        raise MeasureError(f"VREF is {reference:.6f} V at VDD = {options.reference_v:g} V, "
                           f"outside {VALID_V[0]} V to {VALID_V[1]} V")
    band = reference * options.band_pct / 100

    # Last entry into the band, up to the top of the ramp
    points = [(v, r) for v, r in zip(vdd, vref) if v < options.reference_v] + [(options.reference_v, reference)]
    points += [(v, r) for v, r in zip(vdd, vref) if v > options.reference_v]
    outside = [abs(r - reference) > band for _, r in points]
    if outside[-1]:
        raise MeasureError(f"VREF is {points[-1][1]:.6f} V at the top of the ramp ({points[-1][0]:g} V), "
                           f"more than {options.band_pct:g} % from {reference:.6f} V")
    if any(outside):
        last = max(index for index, out in enumerate(outside) if out)
        (v0, r0), (v1, r1) = points[last], points[last + 1]
        edge = reference + band if r0 > reference else reference - band
        entry = v0 + (v1 - v0) * (edge - r0) / (r1 - r0)
    else:
        entry = vdd[0]

    # Highest supply below hold_below_v with VREF under hold_ratio VDD
    margins = [r - options.hold_ratio * v for v, r in zip(vdd, vref)]
    under = [index for index, margin in enumerate(margins) if margin < 0 and vdd[index] < options.hold_below_v]
    if not under:
        raise MeasureError(f"VREF is never below {options.hold_ratio:g} VDD under {options.hold_below_v:g} V")
    last = under[-1]
    (v0, m0), (v1, m1) = (vdd[last], margins[last]), (vdd[last + 1], margins[last + 1])
    hold = v1 if m1 < 0 else v0 + (v1 - v0) * m0 / (m0 - m1)
    hold = min(hold, options.hold_below_v)
    return [("vdd_within_1pct_v", entry, 4), ("vdd_hold_v", hold, 4), ("vref_ramp_ref", reference, 6)]


# ------------------------------------------------------------------------------
# Ring oscillator
# ------------------------------------------------------------------------------

def rising_edges(times, values, levels):
    """Times at which values rise through levels, one level a sample."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - levels[index - 1], values[index] - levels[index]
        if before < 0 <= after:
            edges.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return edges


def average(times, values, start, end):
    """Mean of a sampled signal from start to end, by trapezoids."""
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, value_at(times, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def ring(folder, options):
    """Frequency of clk and supply current of the ring over whole cycles."""
    times, vdd, clk, current = read_table(folder, "ring.dat", ["v(vdd)", "v(clk)", "i(vring)"])
    edges = rising_edges(times, clk, [supply / 2 for supply in vdd])
    needed = options.skip + options.cycles + 1
    if len(edges) < needed:
        raise MeasureError(f"clk rises through VDD/2 {len(edges)} times, fewer than the {needed} needed")
    start, end = edges[options.skip], edges[options.skip + options.cycles]

    # Every counted cycle must reach both rails, judged on its worst
    bounds = edges[options.skip:options.skip + options.cycles + 1]
    top_gaps, floors = [], []
    for first, last in zip(bounds, bounds[1:]):
        cycle = [(c, v) for t, c, v in zip(times, clk, vdd) if first <= t <= last]
        supply = max(v for _, v in cycle)
        top_gaps.append(min(v - c for c, v in cycle) / supply)
        floors.append(min(c for c, _ in cycle) / supply)
    if max(top_gaps) > RAIL_SHARE:
        raise MeasureError(f"clk peaks {max(top_gaps) * 100:.2f} % of VDD below VDD in a counted cycle")
    if max(floors) > RAIL_SHARE:
        raise MeasureError(f"clk stays {max(floors) * 100:.2f} % of VDD above 0 V in a counted cycle")

    supply_current = average(times, current, start, end)
    if not supply_current > 0:
        raise MeasureError(f"the ring draws {supply_current:g} A, so vring is reversed or the ring is dead")
    frequency = options.cycles / (end - start)
    return [("freq_mhz", frequency * 1e-6, 4), ("idd_ua", supply_current * 1e6, 4)]


BENCHES = {"startup": startup, "tc": tc, "dc": dc, "psrr": psrr, "line": line, "loop": loop, "noise": noise,
           "ramp": ramp, "ring": ring}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Usage errors exit 1 rather than argparse's 2, as every failed measure does.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(1, f"{self.prog}: {message}\n")


def positive(text):
    value = float(text)
    if not value > 0:
        raise ValueError(text)
    return value


def whole(text):
    value = int(text)
    if value < 0:
        raise ValueError(text)
    return value


def counting(text):
    value = int(text)
    if value < 1:
        raise ValueError(text)
    return value


def main(argv=None):
    parser = Parser(prog="measure.py", description="Print the figures of one bandgap bench.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder of the bench (default $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True)
    temperature = benches.add_parser("tc", parents=[common])
    temperature.add_argument("--current", action="store_true",
                             help="also print the supply current from the i(vdd) column")
    benches.add_parser("dc", parents=[common])
    start = benches.add_parser("startup", parents=[common])
    start.add_argument("--reach-v", type=positive, default=REACH_V)
    start.add_argument("--band-pct", type=positive, default=BAND_PCT)
    start.add_argument("--min-span-us", type=positive, default=MIN_SPAN_US)
    rejection = benches.add_parser("psrr", parents=[common])
    rejection.add_argument("--frequency", type=positive, default=PSRR_HZ)
    supply = benches.add_parser("line", parents=[common])
    supply.add_argument("--reference-v", type=positive, default=LINE_REF_V)
    benches.add_parser("loop", parents=[common])
    benches.add_parser("noise", parents=[common])
    rising = benches.add_parser("ramp", parents=[common])
    rising.add_argument("--reference-v", type=positive, default=RAMP_REF_V)
    rising.add_argument("--band-pct", type=positive, default=BAND_PCT)
    rising.add_argument("--hold-ratio", type=positive, default=HOLD_RATIO)
    rising.add_argument("--hold-below-v", type=positive, default=HOLD_BELOW_V)
    oscillator = benches.add_parser("ring", parents=[common])
    oscillator.add_argument("--skip", type=whole, default=RING_SKIP, help="rising edges left out at the start")
    oscillator.add_argument("--cycles", type=counting, default=RING_CYCLES, help="whole cycles counted")
    options = parser.parse_args(argv)

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
        figures = BENCHES[options.bench](folder, options)
    except MeasureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
