#!/usr/bin/env python3
# ==============================================================================
# make_waves.py  Waveform cases of the bench measure
# ==============================================================================

# Every wave is piecewise linear, in log frequency for the small-signal runs,
# and sampled at its own corners, so the linear interpolation of the measure
# gives the designed crossings exactly. The two-pole loops and the supply gain
# are smooth and are held to their figures on a decade grid sample.

import cmath
import math
import shutil
from pathlib import Path

HERE    = Path(__file__).resolve().parent
NOTE    = "# Written by tests/cases/measure/make_waves.py, do not edit"
BENCHES = ("startup", "tc", "dc", "psrr", "loop", "noise", "line", "ramp")

FINAL   = 1.2305
BAND    = 0.01 * FINAL
SLOPE   = 0.02
REACH   = 1.619 / SLOPE
STOP    = 150.0
STEP    = 1.0
TEMPS   = range(-40, 130, 5)

NODESET = 1.23
ZERO    = f"{0.0: .8e}"
LOW_V   = 1.45
RAMP_V  = 1.98
RAMP_UP = 0.01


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
# Small-signal runs
# ------------------------------------------------------------------------------

def started(value=FINAL, drift=0.0, span=20.0):
    """Transient from the node set onto value, with a linear drift in V over the span."""
    times = [index * 0.5 for index in range(int(span / 0.5) + 1)]
    return [(time, value + (NODESET - value) * math.exp(-time) + drift * time / span) for time in times]


def decades(start, stop, per_decade):
    first, last = round(math.log10(start) * per_decade), round(math.log10(stop) * per_decade)
    return [10 ** (index / per_decade) for index in range(first, last + 1)]


def log_pwl(points, frequency):
    """Piecewise linear in log10 frequency, corners given as (log10 f, value)."""
    return pwl(points, math.log10(frequency))


def with_corners(grid, points):
    return sorted(set(grid) | {10 ** position for position, _ in points})


def small_signal(case, name, columns, frequencies, values, wave=None, op_offset=0.0, damage=()):
    """One AC or noise file and its started transient, op_vref last and offset from the started value."""
    wave = wave or started()
    op_vref = wave[-1][1] + op_offset
    rows = [(frequency, *row, op_vref) for frequency, row in zip(frequencies, values)]
    lines = wrdata_lines(["frequency", *columns, "op_vref"], rows)
    for spot in damage:
        lines = spoil(lines, *spot)
    write(case, name, lines)
    write(case, "started.dat", tran_lines(wave))


# ------------------------------------------------------------------------------
# Supply runs
# ------------------------------------------------------------------------------

def line_run(case, low, reference=FINAL, level=LOW_V, start_v=1.8, drift_reference=0.0, drift_low=0.0,
             stop=120.0, damage=None, powered=False):
    """VDD holds start_v to 40 us and falls to level at 60 us, VREF settles onto low by 60 us.

    A powered run starts from 0 V instead, VDD reaching start_v at 1 us and VREF
    overshooting before it settles onto reference at 12 us.
    """
    vdd = [(0.0, start_v), (40.0, start_v), (60.0, level), (1e3, level)]
    vref = [(0.0, reference), (40.0, reference), (50.0, (reference + low) / 2 - 5e-3), (60.0, low), (1e3, low)]
    if powered:
        vdd = [(0.0, 0.0), (1.0, start_v)] + vdd[1:]
        vref = [(0.0, 0.0), (3.0, 1.7), (12.0, reference)] + vref[1:]
    times = sample_times([vdd, vref], stop)
    rows = []
    for time in times:
        drift = drift_reference * min(time, 40.0) / 40.0 + drift_low * max(time - 60.0, 0.0) / 60.0
        rows.append((time * 1e-6, pwl(vdd, time), pwl(vref, time) + drift))
    lines = wrdata_lines(["time", "v(vdd)", "v(vref)"], rows)
    write(case, "line.dat", spoil(lines, *damage) if damage else lines)


def ramp_run(case, vref, hold_us=0.0, falling=False, top=RAMP_V, damage=None):
    """VDD from 0 V at 10 mV/us after a hold, with VREF given as corners over VDD."""
    rise = top / RAMP_UP
    times = sorted({round(hold_us + volts / RAMP_UP, 6) for volts, _ in vref if volts <= top}
                   | {float(index) for index in range(int(hold_us + rise) + 1)} | {hold_us + rise})
    rows = []
    for time in times:
        volts = min(max(time - hold_us, 0.0) * RAMP_UP, top)
        if falling:
            volts = top - volts
        rows.append((time * 1e-6, volts, pwl(vref, volts)))
    lines = wrdata_lines(["time", "v(vdd)", "v(vref)"], rows)
    write(case, "ramp.dat", spoil(lines, *damage) if damage else lines)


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


def drop(case, name):
    (HERE / case / name).unlink()


def supply_gain(frequency, psrr_10k_db):
    """VDD to VREF gain with a zero at 100 Hz and a pole at 100 kHz, scaled to its PSRR at 10 kHz."""
    def shape(f):
        return (1 + 1j * f / 100) / (1 + 1j * f / 1e5)
    return shape(frequency) / abs(shape(1e4)) * 10 ** (-psrr_10k_db / 20)


def psrr_case(case, psrr_10k_db=60.0, columns=("gain_re", "gain_im"), **options):
    frequencies = decades(10, 100e6, 20)
    gains = [supply_gain(frequency, psrr_10k_db) for frequency in frequencies]
    small_signal(case, "psrr.dat", list(columns), frequencies, [(gain.real, gain.imag) for gain in gains],
                 **options)


def psrr_cases():
    psrr_case("psrr_39p99db", 39.99)
    psrr_case("psrr_40p01db", 40.01)

    # 10 kHz between the samples at 4 kHz (50 dB) and 20 kHz (38 dB)
    frequencies = [10.0, 100.0, 1e3, 4e3, 20e3, 100e3, 1e6]
    decibels = [80.0, 80.0, 60.0, 50.0, 38.0, 24.0, 20.0]
    gains = [cmath.rect(10 ** (-value / 20), math.pi / 4) for value in decibels]
    small_signal("psrr_between", "psrr.dat", ["gain_re", "gain_im"], frequencies,
                 [(gain.real, gain.imag) for gain in gains])

    # started reference
    psrr_case("psrr_started_dead", wave=started(0.5))
    psrr_case("psrr_started_rising", wave=started(drift=1e-3))
    psrr_case("psrr_started_falling", wave=started(drift=-1e-3))
    psrr_case("psrr_op_1p1mv_above", op_offset=1.1e-3)
    psrr_case("psrr_op_0p9mv_above", op_offset=0.9e-3)
    psrr_case("psrr_op_1p1mv_below", op_offset=-1.1e-3)
    psrr_case("psrr_op_0p9mv_below", op_offset=-0.9e-3)

    # missing and garbled
    psrr_case("psrr_no_started")
    drop("psrr_no_started", "started.dat")
    psrr_case("psrr_text", damage=[(40, 1, "9.9e-O3")])
    psrr_case("psrr_cut_row", damage=[(40, 3, None)])
    psrr_case("psrr_complex", columns=("v(vref)", "v(vref)"))
    psrr_case("psrr_op_not_one", damage=[(60, 3, "1.23060000e+00")])
    psrr_case("psrr_zero_hz", damage=[(1, 0, ZERO)])
    psrr_case("psrr_zero_gain", damage=[(100, 1, ZERO), (100, 2, ZERO)])


LOOP_COLUMNS = ["v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im"]
LOOP_ZO      = 10e3
LOOP_RI      = 90e3
LOOP_CI      = 1e-12


def probe(ratio, frequency):
    """Tian's two runs on a driver of output resistance LOOP_ZO into LOOP_RI and LOOP_CI.

    The forward gain is set so that the loop has the given return ratio.
    """
    load = LOOP_RI / (1 + 2j * math.pi * frequency * LOOP_RI * LOOP_CI)
    gain = ratio * (1 + LOOP_ZO / load)
    total = 1 + gain + LOOP_ZO / load
    v1, v2 = 1 / total, LOOP_ZO / total
    i1, i2 = -v1 / load, 1 - v2 / load
    return [part for value in (v1, i1, v2, i2) for part in (value.real, value.imag)]


def two_pole(crossover, first, second, sign=1.0):
    """Return ratio with poles at first and second, of unity magnitude at crossover."""
    gain = math.sqrt((1 + (crossover / first) ** 2) * (1 + (crossover / second) ** 2))
    return lambda f: sign * gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def second_pole(crossover, first, margin):
    """Second pole that leaves the given phase margin at crossover."""
    return crossover / math.tan(math.radians(180 - margin) - math.atan(crossover / first))


def bode(gain_points, phase_points):
    """Return ratio piecewise linear in dB and in degrees over log10 frequency."""
    return lambda f: cmath.rect(10 ** (log_pwl(gain_points, f) / 20), math.radians(log_pwl(phase_points, f)))


def loop_case(case, ratio, frequencies=None, **options):
    frequencies = frequencies or decades(1, 1e9, 10)
    small_signal(case, "loop.dat", LOOP_COLUMNS, frequencies, [probe(ratio(f), f) for f in frequencies], **options)


def bode_case(case, gain_points, phase_points, **options):
    frequencies = with_corners(decades(1, 1e9, 10), gain_points + phase_points)
    loop_case(case, bode(gain_points, phase_points), frequencies, **options)


def loop_cases():
    hand = two_pole(1e5, 10.0, math.sqrt(3) * 1e5)
    loop_case("loop_two_pole", hand)
    loop_case("loop_pm_54p99", two_pole(1e5, 10.0, second_pole(1e5, 10.0, 54.99)))
    loop_case("loop_pm_55p01", two_pole(1e5, 10.0, second_pole(1e5, 10.0, 55.01)))

    # falls through 0 dB at 10^3.02 Hz, rises at 10^3.77 Hz and falls again at 10^4.52 Hz
    gain = [(0.0, 60.4), (3.52, -10.0), (4.02, 10.0), (5.02, -10.0), (9.0, -89.6)]
    bode_case("loop_two_falls_wide_first", gain, [(0.0, 0.0), (3.52, -130.0), (5.02, -160.0), (9.0, -270.0)])
    bode_case("loop_two_falls_narrow_first", gain, [(0.0, 0.0), (3.52, -170.0), (5.02, -110.0), (9.0, -270.0)])

    # phase at 1 Hz against the 90 deg bound of negative feedback
    falling = [(0.0, 60.4), (9.0, -119.6)]
    bode_case("loop_lag_89deg", falling, [(0.0, -89.0), (9.0, -179.0)])
    bode_case("loop_lag_91deg", falling, [(0.0, -91.0), (9.0, -181.0)])
    bode_case("loop_lead_89deg", falling, [(0.0, 89.0), (9.0, -1.0)])
    bode_case("loop_lead_91deg", falling, [(0.0, 91.0), (9.0, 1.0)])

    bode_case("loop_no_crossover", [(0.0, 100.0), (9.0, 10.0)], [(0.0, 0.0), (2.0, -90.0), (9.0, -120.0)])
    # gain at 1 Hz against the 0 dB bound, falling 20 dB/dec
    for label, start in (("0p01db", 0.01), ("minus_0p01db", -0.01)):
        bode_case(f"loop_start_{label}", [(0.0, start), (9.0, start - 180.0)], [(0.0, 0.0), (9.0, -90.0)])
    loop_case("loop_below_0db", lambda f: 0.5 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e5)))
    loop_case("loop_positive", two_pole(1e5, 10.0, math.sqrt(3) * 1e5, sign=-1.0))
    loop_case("loop_op_1p1mv", hand, op_offset=1.1e-3)

    # missing and garbled
    loop_case("loop_no_started", hand)
    drop("loop_no_started", "started.dat")
    loop_case("loop_text", hand, damage=[(30, 5, "4.2e+0O")])
    loop_case("loop_cut_row", hand, damage=[(30, 8, None)])

    # rows of zeros give a return ratio of 0, and v1 = 1 alone one of 1 / 0
    zeros = [(field, ZERO) for field in range(1, 9)]
    loop_case("loop_zero_first", hand, damage=[(1, *spot) for spot in zeros])
    loop_case("loop_zero_inside_band", hand, damage=[(11, *spot) for spot in zeros])
    loop_case("loop_zero_past_crossover", hand, damage=[(71, *spot) for spot in zeros])
    loop_case("loop_unbounded", hand, damage=[(11, *spot) for spot in zeros] + [(11, 1, "1.00000000e+00")])
    small_signal("loop_no_column", "loop.dat", LOOP_COLUMNS[:7] + ["i2_imag"], decades(1, 1e9, 10),
                 [probe(hand(f), f) for f in decades(1, 1e9, 10)])


NOISE_HZ = [10.0, 100.0, 400.0, 2e3, 10e3, 100e3, 1e6]
NOISE_NV = [30000.0, 9000.0, 3000.0, 1000.0, 500.0, 300.0, 200.0]


def noise_case(case, densities=NOISE_NV, **options):
    small_signal(case, "noise.dat", ["density"], NOISE_HZ, [(value * 1e-9,) for value in densities], **options)


def noise_cases():
    noise_case("noise_between")
    noise_case("noise_zero", NOISE_NV[:5] + [0.0] + NOISE_NV[6:])
    noise_case("noise_negative", NOISE_NV[:5] + [-300.0] + NOISE_NV[6:])
    noise_case("noise_started_moving", wave=started(drift=1e-3))
    noise_case("noise_op_1p1mv", op_offset=1.1e-3)
    noise_case("noise_no_started")
    drop("noise_no_started", "started.dat")
    noise_case("noise_text", damage=[(3, 1, "1.0e-0G")])


def line_cases():
    for label, share in (("0p99", 0.0099), ("1p01", 0.0101)):
        line_run(f"line_above_{label}pct", FINAL * (1 + share))
        line_run(f"line_below_{label}pct", FINAL * (1 - share))

    # plateaus that are not a started reference
    line_run("line_low_0p999v", 0.999)
    line_run("line_reference_1p401v", 1.3999, reference=1.401)
    line_run("line_low_moving", FINAL, drift_low=1e-3)
    line_run("line_reference_moving", FINAL, drift_reference=1e-3)

    # supply
    line_run("line_powered_up", FINAL * (1 - 0.005), powered=True)
    line_run("line_start_0p9uv", FINAL, start_v=1.8 + 0.9e-6)
    line_run("line_start_1p1uv", FINAL, start_v=1.8 + 1.1e-6)
    line_run("line_start_1p62v", FINAL, start_v=1.62)
    line_run("line_no_low_plateau", FINAL, stop=59.0)

    # garbled
    line_run("line_text", FINAL, damage=(70, 2, "1.2305e+0O"))
    line_run("line_cut_row", FINAL, damage=(70, 2, None))


RAMP_BASE = [(0.0, 0.0), (0.5, 0.0), (1.3, 1.2), (1.8, 1.23), (RAMP_V, 1.231)]


def ramp_cases():
    # VREF enters the band 1.2177 V to 1.2423 V at 1.595 V and crosses 0.805 VDD at 0.75 / 0.695 V
    ramp_run("ramp_base", RAMP_BASE)
    ramp_run("ramp_flat_start", RAMP_BASE, hold_us=10.0)

    # band of 1 % of 1.23 V, entries at 1.25, 1.55 and 1.725 V and at 1.25, 1.45 and 1.725 V
    value, band = 1.23, 0.0123
    rise = [(0.0, 0.0), (0.5, 0.0), (1.2, value - 2 * band), (1.3, value)]
    ramp_run("ramp_band_large_then_small", rise + [
        (1.4, value + 5 * band), (1.5, value + 2 * band), (1.6, value), (1.65, value),
        (1.7, value - 2 * band), (1.75, value), (RAMP_V, value)])
    ramp_run("ramp_band_small_then_large", rise + [
        (1.4, value + 2 * band), (1.5, value), (1.6, value - 5 * band), (1.7, value - 2 * band),
        (1.75, value), (RAMP_V, value)])
    for label, depth in (("0p99", 0.99), ("1p01", 1.01)):
        ramp_run(f"ramp_dip_{label}pct", rise + [
            (1.65, value), (1.7, value - depth * band), (1.75, value), (RAMP_V, value)])
        ramp_run(f"ramp_peak_{label}pct", rise + [
            (1.85, value), (1.9, value + depth * band), (1.95, value), (RAMP_V, value)])
    ramp_run("ramp_top_outside", rise + [(1.85, value), (RAMP_V, value + 1.1 * band)])

    # two dips under 0.805 VDD below 1.45 V
    ramp_run("ramp_hold_deep_then_shallow", [
        (0.0, 0.0), (0.5, 0.0), (1.0, 1.0), (1.1, 0.6), (1.2, 1.2), (1.3, 1.0), (1.4, 1.23), (RAMP_V, 1.23)])
    ramp_run("ramp_hold_shallow_then_deep", [
        (0.0, 0.0), (0.5, 0.0), (1.0, 1.0), (1.1, 0.85), (1.2, 1.2), (1.3, 0.7), (1.4, 1.23), (RAMP_V, 1.23)])
    ramp_run("ramp_hold_clamped", [(0.0, 0.0), (0.5, 0.0), (1.4, 1.1), (1.5, 1.23), (RAMP_V, 1.23)])
    ramp_run("ramp_never_below", [(0.0, 0.0), (1.5, 1.215), (1.8, 1.23), (RAMP_V, 1.231)])

    # supply and reference that cannot be measured
    ramp_run("ramp_falling", RAMP_BASE, falling=True)
    ramp_run("ramp_short", RAMP_BASE, top=1.7)
    ramp_run("ramp_dead", [(0.0, 0.0), (0.5, 0.0), (0.8, 0.3), (RAMP_V, 0.3)])
    for label, value in (("0p999", 0.999), ("1p001", 1.001), ("1p399", 1.399), ("1p401", 1.401)):
        ramp_run(f"ramp_reference_{label}v", [(0.0, 0.0), (0.5, 0.0), (1.3, value), (RAMP_V, value)])

    # garbled
    ramp_run("ramp_text", RAMP_BASE, damage=(120, 2, "1.2O0e+00"))
    ramp_run("ramp_cut_row", RAMP_BASE, damage=(120, 1, None))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    for folder in HERE.iterdir():
        if folder.is_dir() and folder.name.split("_")[0] in BENCHES:
            shutil.rmtree(folder)
    startup_cases()
    tc_cases()
    dc_cases()
    psrr_cases()
    loop_cases()
    noise_cases()
    line_cases()
    ramp_cases()
