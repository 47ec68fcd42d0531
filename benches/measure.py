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


BENCHES = {"startup": startup, "tc": tc, "dc": dc}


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
