#!/usr/bin/env python3
# ==============================================================================
# make_waves.py  Waveform cases of the bench measure
# ==============================================================================

# Every wave is piecewise linear and sampled at its own corners, so the linear
# interpolation of the measure gives the designed crossings exactly.

import math
import shutil
from pathlib import Path

HERE  = Path(__file__).resolve().parent
NOTE  = "# Written by tests/cases/measure/make_waves.py, do not edit"

FINAL = 1.2305
BAND  = 0.01 * FINAL
SLOPE = 0.02
REACH = 1.619 / SLOPE
STOP  = 150.0
STEP  = 1.0
TEMPS = range(-40, 130, 5)


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def wrdata_lines(names, rows):
    """Lines laid out as ngspice 45 wrdata writes them."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return lines


def write(case, name, lines):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("\n".join([NOTE] + lines) + "\n")


def pwl(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def sample_times(waves, stop):
    corners = {time for wave in waves for time, _ in wave if time <= stop}
    grid = {index * STEP for index in range(int(stop / STEP) + 1)}
    return sorted({round(time, 6) for time in corners | grid | {stop}})


# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------

def supply(plateau=1.8):
    return [(0.0, 0.0), (plateau / SLOPE, plateau), (1e3, plateau)]


def entry_at(time, side=-1):
    """VREF from rest that enters the band from one side at the given time."""
    return [(0.0, 0.0), (30.0, 0.0), (time - 1, FINAL + side * 2 * BAND), (time + 1, FINAL), (1e3, FINAL)]


def resting(value):
    return [(0.0, 0.0), (30.0, 0.0), (60.0, value), (1e3, value)]


def forced(value, drift=0.0, span=100.0):
    """Forced start from 1.5 V that decays onto value, with a linear drift in V over the span."""
    times = [index * STEP for index in range(int(span / STEP) + 1)]
    return [(time, value + (1.5 - value) * math.exp(-time / 2.0) + drift * time / span) for time in times]


def startup(case, vref, vdd=None, stop=STOP, final=None, damage=None):
    vdd = vdd or supply()
    times = sample_times([vdd, vref], stop)
    rows = [(time * 1e-6, pwl(vdd, time), pwl(vref, time)) for time in times]
    lines = wrdata_lines(["time", "v(vdd)", "v(vref)"], rows)
    write(case, "startup.dat", spoil(lines, *damage) if damage else lines)
    write(case, "final.dat", tran_lines(final or forced(FINAL)))


def tran_lines(wave):
    return wrdata_lines(["time", "v(vref)"], [(time * 1e-6, value) for time, value in wave])


def tc_lines(vref, temps=TEMPS):
    return wrdata_lines(["temp-sweep", "v(vref)"], [(temp, vref(temp)) for temp in temps])


def spoil(lines, index, field, text):
    """Replace one field of one data line, or cut the line there if text is None."""
    fields = lines[index].split()
    fields = fields[:field] if text is None else fields[:field] + [text] + fields[field + 1:]
    lines[index] = " ".join(fields)
    return lines


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def startup_cases():
    startup("startup_settled_early", resting(FINAL))
    startup("startup_19us", entry_at(REACH + 19))
    startup("startup_21us", entry_at(REACH + 21))
    startup("startup_never_60us", resting(0.97 * FINAL), stop=REACH + 60)
    startup("startup_never_39p9us", resting(0.97 * FINAL), stop=REACH + 39.9)
    startup("startup_never_40p1us", resting(0.97 * FINAL), stop=REACH + 40.1)

    # missing startup.dat
    write("startup_missing", "final.dat", tran_lines(forced(FINAL)))

    # garbled
    startup("startup_text", entry_at(REACH + 19), damage=(50, 2, "1.2O5000e+00"))
    startup("startup_cut_row", entry_at(REACH + 19), damage=(50, 2, None))

    # final reference
    startup("startup_final_dead", entry_at(REACH + 19), final=forced(0.5))
    startup("startup_final_moving", entry_at(REACH + 19), final=forced(FINAL, drift=1e-3))

    # supply reach
    startup("startup_vdd_low", entry_at(REACH + 19), vdd=supply(1.5))
    startup("startup_vdd_0p9mv", entry_at(REACH + 19), vdd=supply(1.62 - 0.9e-3))
    startup("startup_vdd_1p1mv", entry_at(REACH + 19), vdd=supply(1.62 - 1.1e-3))

    # band edge
    startup("startup_below_0p99pct", resting(0.9901 * FINAL))
    startup("startup_below_1p01pct", resting(0.9899 * FINAL))
    startup("startup_above_0p99pct", resting(1.0099 * FINAL))
    startup("startup_above_1p01pct", resting(1.0101 * FINAL))

    # two exits, entries at +3, +9 and +15 us and at +3, +7 and +15 us
    rise = [(0.0, 0.0), (30.0, 0.0), (REACH + 2, FINAL - 2 * BAND), (REACH + 4, FINAL)]
    startup("startup_large_then_small", rise + [
        (REACH + 6, FINAL + 5 * BAND), (REACH + 8, FINAL + 2 * BAND), (REACH + 10, FINAL),
        (REACH + 14, FINAL - 2 * BAND), (REACH + 16, FINAL), (1e3, FINAL)])
    startup("startup_small_then_large", rise + [
        (REACH + 6, FINAL + 2 * BAND), (REACH + 8, FINAL),
        (REACH + 12, FINAL - 5 * BAND), (REACH + 14, FINAL - 2 * BAND), (REACH + 16, FINAL), (1e3, FINAL)])


def tc_cases():
    write("tc_parabola", "tc.dat", tc_lines(lambda temp: 1.23 - 2e-7 * (temp - 40) ** 2))
    write("tc_rising", "tc.dat", tc_lines(lambda temp: 1.23 + 10e-6 * (temp - 42.5)))
    write("tc_falling", "tc.dat", tc_lines(lambda temp: 1.23 - 10e-6 * (temp - 42.5)))
    write("tc_dead_cold", "tc.dat", tc_lines(lambda temp: 0.5 if temp == -40 else 1.23))
    write("tc_1p401", "tc.dat", tc_lines(lambda temp: 1.401 if temp == 85 else 1.23))
    write("tc_1p399", "tc.dat", tc_lines(lambda temp: 1.399 if temp == 85 else 1.23))
    write("tc_0p999", "tc.dat", tc_lines(lambda temp: 0.999 if temp == 85 else 1.23))
    write("tc_33_points", "tc.dat", tc_lines(lambda temp: 1.23, [temp for temp in TEMPS if temp != 60]))
    write("tc_text", "tc.dat", spoil(tc_lines(lambda temp: 1.23), 10, 1, "-nan"))


def dc_cases():
    write("dc_1p2305", "dc.dat", tran_lines(forced(1.2305)))
    write("dc_0p999", "dc.dat", tran_lines(forced(0.999)))
    write("dc_1p001", "dc.dat", tran_lines(forced(1.001)))
    write("dc_1p399", "dc.dat", tran_lines(forced(1.399)))
    write("dc_1p401", "dc.dat", tran_lines(forced(1.401)))

    # drift over the last 20 % is a fifth of the whole
    for label, moved in (("0p2", 0.2e-3), ("0p11", 0.11e-3), ("0p09", 0.09e-3), ("0p05", 0.05e-3)):
        write(f"dc_moving_{label}mv", "dc.dat", tran_lines(forced(1.2305, drift=5 * moved)))

    # garbled
    good = tran_lines(forced(1.2305))
    write("dc_text", "dc.dat", spoil(list(good), 20, 1, "1.23O5e+00"))
    write("dc_cut_row", "dc.dat", spoil(list(good), 20, 1, None))
    write("dc_nan", "dc.dat", spoil(list(good), 20, 1, "nan"))
    write("dc_no_header", "dc.dat", good[1:])
    write("dc_comment_only", "dc.dat", [])
    write("dc_one_row", "dc.dat", good[:2])
    write("dc_backwards", "dc.dat", good[:30] + [good[29]] + good[30:])
    write("dc_no_vref", "dc.dat", ["".join(f" {name:<15}" for name in ["time", "v(vbg)"])] + good[1:])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    for folder in HERE.iterdir():
        if folder.is_dir() and folder.name.split("_")[0] in ("startup", "tc", "dc"):
            shutil.rmtree(folder)
    startup_cases()
    tc_cases()
    dc_cases()
