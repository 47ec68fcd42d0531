# ==============================================================================
# test_measure.py  Tests of the bench measure on fixed waveforms
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bench_runs
from tapsor import simulate, theory

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"

measure = bench_runs.measure

# VDD of the start-up cases rises at 20 mV/us, so it is 1.62 V - 1 mV at 80.95 us.
T_REACH_US = 80.95
FINAL = 1.2305


def run(capsys, bench, folder, *options):
    """Exit status, printed figures and message of one measure."""
    code = measure.main([bench, "--dir", str(folder), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def case_folder(case):
    return case if isinstance(case, Path) else CASES / case


def figures_of(capsys, bench, case, *options):
    code, figures, err = run(capsys, bench, case_folder(case), *options)
    assert code == 0, err
    assert err == ""
    return figures


def failure_of(capsys, bench, case, *options):
    code, figures, err = run(capsys, bench, case_folder(case), *options)
    assert code == 1
    assert figures == {}
    assert err.startswith(f"{bench}: ")
    assert len(err.splitlines()) == 1
    return err


def guard_of(capsys, bench, case, figure, value):
    """Figures and message of a run whose figure is printed as the failing value."""
    code, figures, err = run(capsys, bench, case_folder(case))
    assert code == 0
    assert figures[figure] == value
    assert err.startswith(f"{bench}: ")
    assert len(err.splitlines()) == 1
    return figures, err


# ------------------------------------------------------------------------------
# Start-up settle time
# ------------------------------------------------------------------------------

def test_startup_settled_before_reach_is_zero(capsys):
    figures = figures_of(capsys, "startup", "startup_settled_early")
    assert figures == {"settle_us": 0.0, "t_reach_us": T_REACH_US, "vref_final": FINAL}


@pytest.mark.parametrize("case, settle", [("startup_19us", 19.0), ("startup_21us", 21.0)])
def test_startup_settle_after_reach(capsys, case, settle):
    figures = figures_of(capsys, "startup", case)
    assert figures["settle_us"] == pytest.approx(settle, abs=0.01)
    assert figures["t_reach_us"] == pytest.approx(T_REACH_US, abs=1e-4)
    assert figures["vref_final"] == FINAL


def test_startup_never_settled_prints_the_span(capsys):
    figures = figures_of(capsys, "startup", "startup_never_60us")
    assert figures["settle_us"] == pytest.approx(60.0, abs=1e-4)
    assert figures["settle_us"] > 20.0


def test_startup_never_settled_needs_40us_after_reach(capsys):
    assert figures_of(capsys, "startup", "startup_never_40p1us")["settle_us"] == pytest.approx(40.1, abs=1e-4)
    assert "39.900 us" in failure_of(capsys, "startup", "startup_never_39p9us")


@pytest.mark.parametrize("case, settle", [
    ("startup_large_then_small", 15.0),
    ("startup_small_then_large", 15.0),
])
def test_startup_last_entry_counts_not_the_largest_excursion(capsys, case, settle):
    # entries at +3, +9, +15 us (5 % out, then 2 %) and at +3, +7, +15 us (2 % out, then 5 %)
    assert figures_of(capsys, "startup", case)["settle_us"] == pytest.approx(settle, abs=0.01)


@pytest.mark.parametrize("case, settle", [
    ("startup_below_0p99pct", 0.0),
    ("startup_below_1p01pct", 150.0 - T_REACH_US),
    ("startup_above_0p99pct", 0.0),
    ("startup_above_1p01pct", 150.0 - T_REACH_US),
])
def test_startup_band_edge(capsys, case, settle):
    assert figures_of(capsys, "startup", case)["settle_us"] == pytest.approx(settle, abs=1e-4)


def test_startup_vdd_within_1mv_counts_as_reached(capsys):
    figures = figures_of(capsys, "startup", "startup_vdd_0p9mv")
    assert figures["t_reach_us"] == pytest.approx(T_REACH_US, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(19.0, abs=0.01)
    assert "1.618900 V" in failure_of(capsys, "startup", "startup_vdd_1p1mv")


def test_startup_vdd_never_reaching_fails(capsys):
    assert "1.500000 V" in failure_of(capsys, "startup", "startup_vdd_low")


@pytest.mark.parametrize("case, says", [
    ("startup_final_dead", "final.dat: VREF ends at 0.500000 V"),
    ("startup_final_moving", "final.dat: VREF moves by 0.2000 mV"),
])
def test_startup_final_must_be_started(capsys, case, says):
    assert says in failure_of(capsys, "startup", case)


@pytest.mark.parametrize("case, says", [
    ("startup_missing", "cannot read"),
    ("startup_text", "line 52 holds a field that is no finite number"),
    ("startup_cut_row", "line 52 has 2 fields, the header 3"),
])
def test_startup_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "startup", case)


def test_startup_options(capsys):
    # VDD is 1.0 V - 1 mV at 49.95 us, 50 us before VREF enters the band
    figures = figures_of(capsys, "startup", "startup_19us", "--reach-v", "1.0")
    assert figures["t_reach_us"] == pytest.approx(49.95, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(50.0, abs=0.01)
    failure_of(capsys, "startup", "startup_never_60us", "--min-span-us", "61")
    assert figures_of(capsys, "startup", "startup_below_1p01pct", "--band-pct", "1.02")["settle_us"] == 0.0


# ------------------------------------------------------------------------------
# Temperature coefficient
# ------------------------------------------------------------------------------

def test_tc_parabola_by_hand(capsys):
    # VREF = 1.23 V - 0.2 uV/K2 (T - 40 C)2
    # max 1.230000 V at 40 C, min 1.23 - 0.2e-6 x 85^2 = 1.228555 V at 125 C (1.228720 V at -40 C)
    # T - 40 = 5k for k = -16..17, sum k^2 = 1496 + 1785 = 3281, mean (T - 40)^2 = 25 x 3281 / 34 = 2412.5 K2
    # mean VREF = 1.23 - 0.2e-6 x 2412.5 = 1.2295175 V
    # box TC = 1.445 mV / (1.2295175 V x 165 K) x 1e6 = 7.12277 ppm/K
    # at 27 C: 1.229955 V at 25 C and 1.229980 V at 30 C, 2/5 of the way is 1.229965 V
    figures = figures_of(capsys, "tc", "tc_parabola")
    assert figures == {"vref_tc_ppm": pytest.approx(7.1228, abs=1e-4), "vref_27c": 1.229965,
                       "vref_min": 1.228555, "vref_max": 1.23}

    temps, vref = measure.read_table(CASES / "tc_parabola", "tc.dat", ["v(vref)"])
    assert figures["vref_tc_ppm"] == pytest.approx(theory.box_tc_ppm(temps, vref), abs=1e-4)


@pytest.mark.parametrize("case, vref_27c", [("tc_rising", 1.229845), ("tc_falling", 1.230155)])
def test_tc_max_at_either_end(capsys, case, vref_27c):
    # 1.23 V +-10 uV/K about 42.5 C: 1.65 mV / (1.23 V x 165 K) = 10 / 1.23 = 8.1301 ppm/K either way
    figures = figures_of(capsys, "tc", case)
    assert figures["vref_tc_ppm"] == pytest.approx(8.1301, abs=1e-4)
    assert figures["vref_27c"] == vref_27c
    assert (figures["vref_min"], figures["vref_max"]) == (1.229175, 1.230825)


def guarded(capsys, case):
    """Figures and message of a sweep that leaves the window."""
    code, figures, err = run(capsys, "tc", case_folder(case))
    assert code == 0
    assert figures["vref_tc_ppm"] == measure.GUARD_TC_PPM
    assert len(err.splitlines()) == 1 and err.startswith("tc: ")
    return err


def test_tc_dead_operating_point_fails(capsys):
    # The dead point alone would give a box TC of 3620 ppm/K; the guard figure is larger still.
    assert "0.500000 V at -40 C" in guarded(capsys, "tc_dead_cold")


def test_tc_flat_dead_sweep_fails(capsys, tmp_path):
    # A sweep that stays at 0.52 V has a box TC of zero, and only the guard fails it.
    folder = tmp_path / "flat"
    folder.mkdir()
    rows = [" temp-sweep      v(vref)        "] + [f" {t:.8e}  {0.52:.8e} " for t in range(-40, 130, 5)]
    (folder / "tc.dat").write_text("\n".join(rows) + "\n")
    assert "0.520000 V at -40 C" in guarded(capsys, folder)


@pytest.mark.parametrize("case", ["tc_1p401", "tc_0p999"])
def test_tc_outside_the_valid_window_fails(capsys, case):
    assert "at 85 C" in guarded(capsys, case)


def test_tc_inside_the_valid_window_passes(capsys):
    # mean (33 x 1.23 + 1.399) / 34 = 1.2349706 V, 0.169 V / (1.2349706 V x 165 K) = 829.366 ppm/K
    assert figures_of(capsys, "tc", "tc_1p399")["vref_tc_ppm"] == pytest.approx(829.3658, abs=1e-4)


@pytest.mark.parametrize("case, says", [
    ("tc_33_points", "sweeps 33 temperatures"),
    ("tc_text", "line 12 holds a field that is no finite number"),
    (CASES / "dc_1p2305", "cannot read"),
])
def test_tc_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "tc", case)



# Supply current column, written here: -i(vdd) = 5 uA + 0.02 uA/K * (T + 40)
def write_tc_with_current(folder, sign=-1.0):
    folder.mkdir()
    rows = [" temp-sweep      v(vref)         i(vdd)         "]
    for temp in range(-40, 130, 5):
        current = sign * (5.0 + 0.02 * (temp + 40)) * 1e-6
        rows.append(f" {temp:.8e}  {1.23:.8e}  {current:.8e} ")
    (folder / "tc.dat").write_text("\n".join(rows) + "\n")
    return folder


def test_tc_current_at_three_temperatures(capsys, tmp_path):
    figures = figures_of(capsys, "tc", write_tc_with_current(tmp_path / "tc"), "--current")
    # 5 + 0.02 * 0 = 5.0, 5 + 0.02 * 67 = 6.34, 5 + 0.02 * 165 = 8.3 uA
    assert figures["idd_m40_ua"] == pytest.approx(5.0, abs=1e-4)
    assert figures["idd_27_ua"] == pytest.approx(6.34, abs=1e-4)
    assert figures["idd_125_ua"] == pytest.approx(8.3, abs=1e-4)
    assert figures["vref_tc_ppm"] == pytest.approx(0.0, abs=1e-4)


def test_tc_current_needs_its_column(capsys):
    assert "i(vdd)" in failure_of(capsys, "tc", "tc_parabola", "--current")
    assert "idd_27_ua" not in figures_of(capsys, "tc", "tc_parabola")


def test_tc_current_must_be_drawn(capsys, tmp_path):
    assert "not drawn" in failure_of(capsys, "tc", write_tc_with_current(tmp_path / "tc", sign=1.0), "--current")


# ------------------------------------------------------------------------------
# Started value
# ------------------------------------------------------------------------------

def test_dc_prints_the_started_value(capsys):
    assert figures_of(capsys, "dc", "dc_1p2305") == {"vref": 1.2305}


@pytest.mark.parametrize("case, vref", [
    ("dc_0p999", None),
    ("dc_1p001", 1.001),
    ("dc_1p399", 1.399),
    ("dc_1p401", None),
])
def test_dc_valid_window(capsys, case, vref):
    if vref is None:
        assert "outside 1.0 V to 1.4 V" in failure_of(capsys, "dc", case)
    else:
        assert figures_of(capsys, "dc", case) == {"vref": vref}


@pytest.mark.parametrize("case, vref", [
    ("dc_moving_0p2mv", None),
    ("dc_moving_0p11mv", None),
    ("dc_moving_0p09mv", 1.23095),
    ("dc_moving_0p05mv", 1.23075),
])
def test_dc_must_be_still(capsys, case, vref):
    if vref is None:
        assert "not settled" in failure_of(capsys, "dc", case)
    else:
        assert figures_of(capsys, "dc", case) == {"vref": vref}


@pytest.mark.parametrize("case, says", [
    (CASES / "tc_parabola", "cannot read"),
    ("dc_text", "line 22 holds a field that is no finite number"),
    ("dc_nan", "line 22 holds a field that is no finite number"),
    ("dc_cut_row", "line 22 has 1 fields, the header 2"),
    ("dc_no_header", "no header line"),
    ("dc_no_vref", "no column v(vref)"),
    ("dc_comment_only", "is empty"),
    ("dc_one_row", "fewer than 2 data rows"),
    ("dc_backwards", "line 32: the scale does not increase"),
])
def test_dc_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "dc", case)


def test_dc_empty_file_fails(capsys, tmp_path):
    (tmp_path / "dc.dat").write_text("")
    assert "is empty" in failure_of(capsys, "dc", tmp_path)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, decibels", [("psrr_39p99db", 39.99), ("psrr_40p01db", 40.01)])
def test_psrr_at_the_40db_limit(capsys, case, decibels):
    figures = figures_of(capsys, "psrr", case)
    assert figures["psrr_10k_db"] == pytest.approx(decibels, abs=1e-6)
    assert figures["vref_op"] == FINAL


def test_psrr_between_samples_by_hand(capsys):
    # 10 kHz lies log10(2.5) / log10(5) = 0.397940 / 0.698970 = 0.569323 of the way from 4 kHz (50 dB)
    # to 20 kHz (38 dB), so 50 - 12 x 0.569323 = 43.168 dB. The gain taken linearly would give 41.382 dB.
    figures = figures_of(capsys, "psrr", "psrr_between")
    assert figures["psrr_10k_db"] == pytest.approx(43.168, abs=5e-4)
    assert figures["psrr_low_db"] == 80.0


@pytest.mark.parametrize("case, says", [
    ("psrr_started_dead", "started.dat: VREF ends at 0.500000 V"),
    ("psrr_started_rising", "started.dat: VREF moves by 0.2000 mV"),
    ("psrr_started_falling", "started.dat: VREF moves by 0.2000 mV"),
    ("psrr_op_1p1mv_above", "VREF at 1.231600 V and the started transient 1.230500 V"),
    ("psrr_op_1p1mv_below", "VREF at 1.229400 V and the started transient 1.230500 V"),
])
def test_psrr_without_a_started_reference_fails_on_its_figure(capsys, case, says):
    figures, err = guard_of(capsys, "psrr", case, "psrr_10k_db", measure.GUARD_PSRR_DB)
    assert figures == {"psrr_10k_db": 0.0}
    assert says in err


@pytest.mark.parametrize("case, vref", [("psrr_op_0p9mv_above", 1.2314), ("psrr_op_0p9mv_below", 1.2296)])
def test_psrr_operating_point_within_1mv_passes(capsys, case, vref):
    figures = figures_of(capsys, "psrr", case)
    assert figures["vref_op"] == vref
    assert figures["psrr_10k_db"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("case, says", [
    (CASES / "noise_between", "cannot read"),
    ("psrr_no_started", "started.dat: No such file"),
    ("psrr_text", "line 42 holds a field that is no finite number"),
    ("psrr_cut_row", "line 42 has 3 fields, the header 4"),
    ("psrr_complex", "no column gain_re, gain_im"),
    ("psrr_op_not_one", "the op_vref column is not one value"),
    ("psrr_zero_hz", "starts at 0 Hz"),
    ("psrr_zero_gain", "holds a gain of 0"),
])
def test_psrr_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "psrr", case)


def test_psrr_options(capsys):
    assert figures_of(capsys, "psrr", "psrr_between", "--frequency", "100")["psrr_db"] == 80.0
    assert "misses 1e+09 Hz" in failure_of(capsys, "psrr", "psrr_between", "--frequency", "1e9")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_loop_two_pole_by_hand(capsys):
    # T = T0 / ((1 + jf / 10 Hz)(1 + jf / 173.205 kHz)), T0 = sqrt((1 + 1e8)(1 + 1/3)) = 11547.005 (81.24939 dB)
    # |T| = 1 at 100 kHz, where the margin is 180 - atan(1e4) - atan(1 / sqrt 3) = 180 - 89.99427 - 30 deg
    # at 1 Hz: 81.24939 - 10 log10(1.01) = 81.20617 dB
    figures = figures_of(capsys, "loop", "loop_two_pole")
    assert figures == {"loop_gain_db": pytest.approx(81.206, abs=5e-4), "crossover_hz": pytest.approx(1e5, abs=0.1),
                       "pm_deg": pytest.approx(60.006, abs=5e-4), "vref_op": FINAL}

    # The probe data give back the model's return ratio. Far from 0 dB the nine digits of a wrdata
    # field leave less of it, so the samples are held to it from 100 Hz to 1 MHz.
    frequencies, *parts, _ = measure.read_table(CASES / "loop_two_pole", "loop.dat", [
        "v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im", "op_vref"])
    checked = 0
    for frequency, row in zip(frequencies, zip(*parts)):
        if 100 <= frequency <= 1e6:
            ratio = measure.return_ratio(*(complex(row[k], row[k + 1]) for k in range(0, 8, 2)))
            model = 11547.005441527543 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / (3 ** 0.5 * 1e5)))
            assert abs(ratio / model - 1) < 1e-5, frequency
            checked += 1
    assert checked == 41


@pytest.mark.parametrize("case, margin", [("loop_pm_54p99", 54.99), ("loop_pm_55p01", 55.01)])
def test_loop_at_the_55deg_limit(capsys, case, margin):
    figures = figures_of(capsys, "loop", case)
    assert figures["pm_deg"] == pytest.approx(margin, abs=5e-4)
    assert figures["crossover_hz"] == pytest.approx(1e5, abs=0.1)


@pytest.mark.parametrize("case, crossover, margin", [
    ("loop_two_falls_wide_first", 10 ** 4.52, 30.0),
    ("loop_two_falls_narrow_first", 10 ** 3.77, 20.0),
])
def test_loop_least_margin_over_every_crossing(capsys, case, crossover, margin):
    # 60.4 dB falling 20 dB/dec crosses at 10^3.02 = 1047.13 Hz, between samples; the gain dips to
    # -10 dB, rises through 0 dB at 10^3.77 Hz and falls again at 10^4.52 Hz.
    # wide first: 68.466 deg, then -135 deg (45 deg) at the rise and -150 deg (30 deg) at the second fall
    # narrow first: 34.148 deg, then -160 deg (20 deg) at the rise and -130 deg (50 deg) at the second fall
    figures = figures_of(capsys, "loop", case)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=1e-5)
    assert figures["pm_deg"] == pytest.approx(margin, abs=5e-4)


@pytest.mark.parametrize("case, margin", [("loop_lag_89deg", 60.8), ("loop_lead_89deg", 121.2)])
def test_loop_phase_within_90deg_at_the_start_is_negative_feedback(capsys, case, margin):
    # phase at 10^3.02 Hz is -89 - 30.2 = -119.2 deg, or 89 - 30.2 = +58.8 deg, 121.2 deg short of +180 deg
    figures = figures_of(capsys, "loop", case)
    assert figures["pm_deg"] == pytest.approx(margin, abs=5e-4)


@pytest.mark.parametrize("case, says", [
    ("loop_lag_91deg", "phase of -91.0 deg at 1 Hz, so the loop is not negative feedback"),
    ("loop_lead_91deg", "phase of 91.0 deg at 1 Hz, so the loop is not negative feedback"),
    ("loop_positive", "phase of 174.3 deg at 1 Hz, so the loop is not negative feedback"),
    ("loop_no_crossover", "stays above 0 dB up to 1e+09 Hz, no crossover"),
    ("loop_below_0db", "the loop gain is -6.064 dB at 1 Hz"),
])
def test_loop_without_a_crossover_fails_on_its_figure(capsys, case, says):
    figures, err = guard_of(capsys, "loop", case, "pm_deg", measure.GUARD_PM_DEG)
    assert set(figures) == {"loop_gain_db", "pm_deg"}
    assert says in err


def test_loop_gain_at_the_0db_bound_at_the_start(capsys):
    # +0.01 dB falling 20 dB/dec crosses at 10^0.0005 = 1.00115 Hz (printed to 0.1 Hz), where the
    # phase is -0.005 deg
    figures = figures_of(capsys, "loop", "loop_start_0p01db")
    assert figures["crossover_hz"] == pytest.approx(1.0, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(179.995, abs=5e-4)
    figures, err = guard_of(capsys, "loop", "loop_start_minus_0p01db", "pm_deg", measure.GUARD_PM_DEG)
    assert figures["loop_gain_db"] == -0.01
    assert "the loop gain is -0.010 dB at 1 Hz" in err


def test_loop_gain_is_printed_with_a_failed_margin(capsys):
    # 0.5 / |1 + j 0.1| is -6.0206 - 0.0432 dB; the positive loop keeps the hand loop's magnitude
    assert guard_of(capsys, "loop", "loop_below_0db", "pm_deg", 0.0)[0]["loop_gain_db"] == -6.064
    assert guard_of(capsys, "loop", "loop_positive", "pm_deg", 0.0)[0]["loop_gain_db"] == 81.206


def test_loop_operating_point_off_the_started_value_fails(capsys):
    figures, err = guard_of(capsys, "loop", "loop_op_1p1mv", "pm_deg", measure.GUARD_PM_DEG)
    assert figures == {"pm_deg": 0.0}
    assert "more than 1 mV apart" in err


def test_loop_zero_return_ratio_past_the_crossover_is_ignored(capsys):
    # a row of zeros at 10 MHz, where the return ratio rounds to nothing in a real run
    assert figures_of(capsys, "loop", "loop_zero_past_crossover") == figures_of(capsys, "loop", "loop_two_pole")


@pytest.mark.parametrize("case, says", [
    (CASES / "psrr_39p99db", "cannot read"),
    ("loop_no_started", "started.dat: No such file"),
    ("loop_text", "line 32 holds a field that is no finite number"),
    ("loop_cut_row", "line 32 has 8 fields, the header 10"),
    ("loop_no_column", "no column i2_im"),
    ("loop_zero_first", "loop gain of 0 at 1 Hz"),
    ("loop_zero_inside_band", "loop gain of 0 at 10 Hz, next to a crossover"),
    ("loop_unbounded", "unbounded return ratio at 10 Hz"),
])
def test_loop_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "loop", case)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_between_samples_by_hand(capsys):
    # 1 kHz lies 0.569323 of the way in log frequency from 400 Hz (3000 nV) to 2 kHz (1000 nV):
    # log10 vn = log10 3000 - 0.569323 x log10 3 = 3.477121 - 0.271636 = 3.205485, so 1605.04 nV.
    # The density taken linearly would give 1861.35 nV.
    assert figures_of(capsys, "noise", "noise_between") == {"vn_1k_nv": 1605.04, "vref_op": FINAL}


@pytest.mark.parametrize("case", ["noise_zero", "noise_negative"])
def test_noise_density_must_be_above_0(capsys, case):
    assert "density that is not above 0" in failure_of(capsys, "noise", case)


@pytest.mark.parametrize("case, says", [
    ("noise_started_moving", "VREF moves by 0.2000 mV"),
    ("noise_op_1p1mv", "more than 1 mV apart"),
])
def test_noise_without_a_started_reference_fails(capsys, case, says):
    err = failure_of(capsys, "noise", case)
    assert says in err
    assert "no limit to fail" in err


@pytest.mark.parametrize("case, says", [
    (CASES / "psrr_39p99db", "cannot read"),
    ("noise_no_started", "started.dat: No such file"),
    ("noise_text", "line 5 holds a field that is no finite number"),
])
def test_noise_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "noise", case)


# ------------------------------------------------------------------------------
# Line regulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, deviation, vref_row", [
    ("line_above_0p99pct", 0.99, 1.242682),
    ("line_above_1p01pct", 1.01, 1.242928),
    ("line_below_0p99pct", 0.99, 1.218318),
    ("line_below_1p01pct", 1.01, 1.218072),
])
def test_line_deviation_either_way(capsys, case, deviation, vref_row):
    figures = figures_of(capsys, "line", case)
    assert figures == {"vref_dev_pct": pytest.approx(deviation, abs=1e-4), "vref_ref": FINAL, "vref_row": vref_row}


@pytest.mark.parametrize("case, says", [
    ("line_low_0p999v", "VDD = 1.45 V: VREF ends at 0.999000 V, outside 1.0 V to 1.4 V"),
    ("line_reference_1p401v", "VDD = 1.8 V: VREF ends at 1.401000 V, outside 1.0 V to 1.4 V"),
    ("line_low_moving", "VDD = 1.45 V: VREF moves by 0.2000 mV"),
    ("line_reference_moving", "VDD = 1.8 V: VREF moves by 0.2000 mV"),
])
def test_line_plateau_without_a_started_reference_fails_on_its_figure(capsys, case, says):
    figures, err = guard_of(capsys, "line", case, "vref_dev_pct", measure.GUARD_DEV_PCT)
    assert figures == {"vref_dev_pct": 1e6}
    assert says in err


def test_line_start_within_1uv_of_1p8v(capsys):
    assert figures_of(capsys, "line", "line_start_0p9uv")["vref_dev_pct"] == 0.0
    assert "VDD never holds 1.8 V for two samples" in failure_of(capsys, "line", "line_start_1p1uv")


def test_line_reference_after_a_power_up(capsys):
    # VDD rises from 0 V and VREF overshoots to 1.7 V before the 1.8 V plateau settles
    figures = figures_of(capsys, "line", "line_powered_up")
    assert figures == {"vref_dev_pct": pytest.approx(0.5, abs=1e-4), "vref_ref": FINAL, "vref_row": 1.224347}


@pytest.mark.parametrize("case, says", [
    ("line_start_1p62v", "VDD never holds 1.8 V for two samples"),
    ("line_no_low_plateau", "VDD never holds 1.4675 V for two samples"),
    (CASES / "ramp_base", "cannot read"),
    ("line_text", "line 72 holds a field that is no finite number"),
    ("line_cut_row", "line 72 has 2 fields, the header 3"),
])
def test_line_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "line", case)


# ------------------------------------------------------------------------------
# Supply ramp
# ------------------------------------------------------------------------------

def test_ramp_by_hand(capsys):
    # VREF = 1.5 (VDD - 0.5 V) from 0.5 V to 1.3 V, then 1.2 V to 1.23 V at 1.8 V
    # band edge 1.23 - 0.0123 = 1.2177 V at 1.3 + 0.5 x 0.0177 / 0.03 = 1.595 V
    # VREF - 0.805 VDD = 0.695 VDD - 0.75 = 0 at 1.079137 V
    figures = figures_of(capsys, "ramp", "ramp_base")
    assert figures == {"vdd_within_1pct_v": 1.595, "vdd_hold_v": 1.0791, "vref_ramp_ref": 1.23}


def test_ramp_hold_at_0v_before_the_rise(capsys):
    assert figures_of(capsys, "ramp", "ramp_flat_start") == figures_of(capsys, "ramp", "ramp_base")


@pytest.mark.parametrize("case", ["ramp_band_large_then_small", "ramp_band_small_then_large"])
def test_ramp_last_entry_into_the_band_counts(capsys, case):
    # entries at 1.25, 1.55 and 1.725 V (5 % out, then 2 %) and at 1.25, 1.45 and 1.725 V (2 %, then 5 %)
    # the first rise is 1.722 (VDD - 0.5 V), which crosses 0.805 VDD at 0.861 / 0.917 = 0.938931 V
    figures = figures_of(capsys, "ramp", case)
    assert figures["vdd_within_1pct_v"] == 1.725
    assert figures["vdd_hold_v"] == 0.9389


@pytest.mark.parametrize("case, entry", [
    ("ramp_dip_0p99pct", 1.25),
    ("ramp_dip_1p01pct", 1.7005),
    ("ramp_peak_0p99pct", 1.25),
    ("ramp_peak_1p01pct", 1.9005),
])
def test_ramp_band_edge(capsys, case, entry):
    # a dip of 1.01 band at 1.7 V re-enters 0.01 / 1.01 of the way to 1.75 V, at 1.700495 V, and a peak
    # at 1.9 V above the reference supply at 1.900495 V
    assert figures_of(capsys, "ramp", case)["vdd_within_1pct_v"] == entry


@pytest.mark.parametrize("case, hold", [
    ("ramp_hold_deep_then_shallow", 1.3311),
    ("ramp_hold_shallow_then_deep", 1.3771),
])
def test_ramp_highest_hold_counts(capsys, case, hold):
    # the last dip rises from (1.3 V, 1.0 V) or (1.3 V, 0.7 V) to (1.4 V, 1.23 V), so VREF - 0.805 VDD is
    # 1.495 VDD - 1.99 (0 at 1.331104 V) or 4.495 VDD - 6.19 (0 at 1.377086 V)
    assert figures_of(capsys, "ramp", case)["vdd_hold_v"] == hold


def test_ramp_hold_is_clamped_to_1p45v(capsys):
    # VREF = 1.1 V at 1.4 V and 1.23 V at 1.5 V crosses 0.805 VDD at 0.72 / 0.495 = 1.454545 V
    assert figures_of(capsys, "ramp", "ramp_hold_clamped")["vdd_hold_v"] == 1.45


@pytest.mark.parametrize("value, passes", [("0p999", False), ("1p001", True), ("1p399", True), ("1p401", False)])
def test_ramp_reference_must_be_valid(capsys, value, passes):
    case = f"ramp_reference_{value}v"
    if passes:
        assert figures_of(capsys, "ramp", case)["vref_ramp_ref"] == float(value.replace("p", "."))
    else:
        assert "outside 1.0 V to 1.4 V" in failure_of(capsys, "ramp", case)


@pytest.mark.parametrize("case, says", [
    ("ramp_never_below", "VREF is never below 0.805 VDD under 1.45 V"),
    ("ramp_dead", "VREF is 0.300000 V at VDD = 1.8 V"),
    ("ramp_falling", "VDD does not rise from 1.98 V at the start of ramp.dat"),
    ("ramp_short", "runs VDD from 0 V to 1.7 V, which does not span 1.45 V to 1.8 V"),
    ("ramp_top_outside", "VREF is 1.243530 V at the top of the ramp (1.98 V), more than 1 % from 1.230000 V"),
    (CASES / "line_above_0p99pct", "cannot read"),
    ("ramp_text", "line 122 holds a field that is no finite number"),
    ("ramp_cut_row", "line 122 has 1 fields, the header 3"),
])
def test_ramp_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "ramp", case)


def test_ramp_options(capsys):
    # a 2 % band has its edge at 1.2054 V, reached at 1.3 + 0.5 x 0.0054 / 0.03 = 1.39 V
    assert figures_of(capsys, "ramp", "ramp_base", "--band-pct", "2")["vdd_within_1pct_v"] == 1.39


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["dc"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("dc: no run folder")


def test_signoff_dir_is_the_default(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "dc_1p2305"))
    assert measure.main(["dc"]) == 0
    assert capsys.readouterr().out == "vref = 1.230500\n"


@pytest.mark.parametrize("argv", [["bias"], ["startup", "--band-pct", "0"], ["tc", "--reach-v", "1.6"]])
def test_usage_errors_exit_1(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        measure.main(argv)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_script_needs_only_the_standard_library():
    # -S drops site-packages, so numpy and the project are out of reach
    python = shutil.which("python3")
    assert python, "no python3 on PATH"
    env = {**os.environ, "SIGNOFF_DIR": str(CASES / "startup_19us")}
    done = subprocess.run([python, "-S", "-I", str(SCRIPT), "startup"], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "settle_us = 19.0000\nt_reach_us = 80.9500\nvref_final = 1.230500\n"

    done = subprocess.run([python, "-S", "-I", str(SCRIPT), "dc", "--dir", str(CASES / "dc_1p401")],
                          capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.startswith("dc: dc.dat: VREF ends at 1.401000 V")


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

# Waveforms from sources, with the control lines of each bench
DECKS = {
    "startup": (["vdd vdd 0 pwl(0 0 90u 1.8)",
                 "vref vref 0 pwl(0 0 30u 0 98.95u 1.20589 100.95u 1.2305)"],
                ["tran 0.5u 150u", "wrdata startup.dat v(vdd) v(vref)"]),
    "forced":  (["vref vref 0 pwl(0 1.5 10u 1.2305)"],
                ["tran 0.5u 100u", "wrdata final.dat v(vref)", "wrdata dc.dat v(vref)"]),
    "tc":      (["bref vref 0 v = 1.23 - 2e-7 * (temper - 40) * (temper - 40)", "rload vref 0 1k"],
                ["dc temp -40 125 5", "wrdata tc.dat v(vref)"]),
    "rising":  (["vdd vdd 0 pwl(0 0 10u 0 208u 1.98)",
                 "vref vref 0 pwl(0 0 60u 0 140u 1.2 190u 1.23 208u 1.231)"],
                ["tran 50n 208u", "wrdata ramp.dat v(vdd) v(vref)"]),
}

# Linear models in place of the bandgap in the bench decks themselves. The
# benches power up from all nodes at 0 V, so the slow capacitors of the models
# start at their operating point (ic) to be still within the 60 us transient.
T0 = math.sqrt((1 + 1e8) * (1 + 1 / 3))
LINEAR = {
    "psrr":  (["Vbg ref 0 1.23", "R1 ref vref 1k", "R2 vdd vref 99k",
               f"Cf vref 0 {1 / (2 * math.pi * 990 * 10e3) - 2e-12:.9e} ic=1.2357"], {"vdd": 1.8, "cload": "2p"}),
    "loop":  (["Vbg ref 0 1.23", f"Eamp a 0 ref vref {T0 / 0.9:.9e}", "Rp a b 1k",
               f"Cp b 0 {1 / (2 * math.pi * 1e3 * 10):.9e} ic={1.229893 / 0.9:.6f}", "Ebuf x 0 b 0 1",
               "Ro x vdrv 10k", "Ri vref 0 90k",
               f"Ci vref 0 {100e3 / (2 * math.pi * 90e3 * 10e3 * math.sqrt(3) * 1e5) - 2e-12:.9e} ic=1.229893"],
              {"vdd": 1.8, "cload": "2p"}),
    "noise": (["Vbg ref 0 1.23", "R1 ref vref 1meg", "R2 vdd vref 99meg",
               f"Cf vref 0 {1 / (2 * math.pi * 990e3 * 1e3):.9e} ic=1.2357"], {"vdd": 1.8}),
    "line":  (["Vbg ref 0 1.23", "R1 ref vref 1k", "R2 vdd vref 99k"], {"vdd": 1.45}),
    "ramp":  (["Vbg ref 0 1.0", "R1 ref vref 1k", "R2 vdd vref 99k"], {"vdd": 1.98}),
}
RUNS = {"startup": ["startup", "forced"]}

# Figures of each run, with their tolerances
#   rising  the corners of the ramp_base case after a 10 us hold at 0 V
#   psrr    VDD reaches VREF through 99 k against 1 k (40 dB), and the pole of 990 ohm and 16.08 nF
#           at 10 kHz adds 3.0103 dB
#   loop    the loop of test_loop_two_pole_by_hand, from a gain with 10 k out into 90 k and 102.09 pF,
#           with VREF = 1.23 T0 / (1 + T0) = 1.229893 V
#   noise   4 kT x 990 k at 300.15 K is (128.10 nV)^2 per Hz, down by sqrt 2 at the 1 kHz pole
#   line    VREF = 1.23 + (VDD - 1.23) / 100, which moves by 3.5 mV of 1.2357 V (0.28324 %)
#   ramp    VREF = 0.99 + VDD / 100 is 1.008 V at 1.8 V and within 1 % of it from 1.8 - 1.008 = 0.792 V,
#           and VREF - 0.805 VDD = 0.99 - 0.795 VDD is below 0 from 1.245 V up, so the hold is 1.45 V
WRITTEN = {
    "startup": {"startup": {"settle_us": (19.0, 0.01), "t_reach_us": (T_REACH_US, 1e-3), "vref_final": (FINAL, 0)},
                "dc":      {"vref": (FINAL, 0)}},
    "tc":      {"tc":      {"vref_tc_ppm": (7.1228, 1e-4), "vref_27c": (1.229965, 1e-6),
                            "vref_min": (1.228555, 1e-6), "vref_max": (1.23, 1e-6)}},
    "rising":  {"ramp":    {"vdd_within_1pct_v": (1.595, 1e-4), "vdd_hold_v": (1.0791, 1e-4),
                            "vref_ramp_ref": (1.23, 1e-6)}},
    "psrr":    {"psrr":    {"psrr_10k_db": (43.0103, 1e-3), "psrr_low_db": (40.0, 1e-3), "vref_op": (1.2357, 1e-6)}},
    "loop":    {"loop":    {"loop_gain_db": (81.2494, 1e-3), "crossover_hz": (1e5, 1.0), "pm_deg": (60.0057, 1e-3),
                            "vref_op": (1.229893, 1e-6)}},
    "noise":   {"noise":   {"vn_1k_nv": (90.58, 0.01), "vref_op": (1.2357, 1e-6)}},
    "line":    {"line":    {"vref_dev_pct": (0.2832, 1e-4), "vref_ref": (1.2357, 1e-6), "vref_row": (1.2322, 1e-6)}},
    "ramp":    {"ramp":    {"vdd_within_1pct_v": (0.792, 1e-4), "vdd_hold_v": (1.45, 1e-4),
                            "vref_ramp_ref": (1.008, 1e-6)}},
}


def source_deck(name, circuit, commands):
    lines = [f"* {name} waveform", *circuit, ".control", "set wr_singlescale", "set wr_vecnames", *commands,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def linear_deck(bench, model, params):
    """The bench deck with its bandgap instance replaced by a linear model."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    instances = [index for index, line in enumerate(lines) if line.lower().startswith("xdut ")]
    assert len(instances) == 1, f"benches/{bench}.sp has {len(instances)} Xdut lines"
    index = instances[0]
    values = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], *values, *lines[1:index], *model, *lines[index + 1:]]) + "\n"


@pytest.mark.parametrize("name", list(WRITTEN))
def test_reads_what_ngspice_writes(capsys, tmp_path, name):
    assert shutil.which("ngspice"), "no ngspice on PATH"
    for deck_name in RUNS.get(name, [name]):
        if deck_name in DECKS:
            deck = source_deck(deck_name, *DECKS[deck_name])
        else:
            deck = linear_deck(deck_name, *LINEAR[deck_name])
        simulate.run(deck, tmp_path, name=deck_name)

    for bench, expected in WRITTEN[name].items():
        figures = figures_of(capsys, bench, tmp_path)
        assert set(figures) == set(expected)
        for figure, (value, tolerance) in expected.items():
            assert figures[figure] == pytest.approx(value, abs=tolerance), figure


# ------------------------------------------------------------------------------
# Ring oscillator
# ------------------------------------------------------------------------------

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import ring_cases  # noqa: E402

# 4 skipped edges, 16 counted cycles, so 21 rising edges are needed
RING_EDGES = 21


def test_ring_frequency_and_current_by_hand(capsys, tmp_path):
    figures = figures_of(capsys, "ring", ring_cases.write(tmp_path))
    assert figures == {"freq_mhz": 4.0, "idd_ua": 1.2}


def test_ring_counts_cycles_not_time(capsys, tmp_path):
    figures = figures_of(capsys, "ring", ring_cases.write(tmp_path, period=1e-6, cycles=RING_EDGES))
    assert figures["freq_mhz"] == pytest.approx(1.0, abs=1e-4)


def test_ring_one_edge_short_fails(capsys, tmp_path):
    err = failure_of(capsys, "ring", ring_cases.write(tmp_path, cycles=RING_EDGES - 1))
    assert "20 times, fewer than the 21 needed" in err


def test_ring_skip_and_cycles_options(capsys, tmp_path):
    folder = ring_cases.write(tmp_path, cycles=RING_EDGES - 1)
    assert figures_of(capsys, "ring", folder, "--skip", "3")["freq_mhz"] == pytest.approx(4.0)
    assert figures_of(capsys, "ring", folder, "--cycles", "15")["freq_mhz"] == pytest.approx(4.0)
    for option, value in (("--cycles", "0"), ("--skip", "-1"), ("--cycles", "x")):
        with pytest.raises(SystemExit) as stop:
            run(capsys, "ring", folder, option, value)
        assert stop.value.code == 1


def test_ring_short_swing_before_the_count_is_ignored(capsys, tmp_path):
    folder = ring_cases.write(tmp_path, highs={0: 1.0, 1: 1.2}, lows={0: 0.6})
    assert figures_of(capsys, "ring", folder)["freq_mhz"] == pytest.approx(4.0, rel=1e-3)


# Cycle 4 is the first counted, cycle 19 the last, and the worst is picked
# whichever comes first.
@pytest.mark.parametrize("first, second", [(4, 19), (19, 4)])
def test_ring_top_gap_just_past_the_limit_fails(capsys, tmp_path, first, second):
    highs = {first: 1.8 * (1 - 0.101), second: 1.8 * (1 - 0.05)}
    err = failure_of(capsys, "ring", ring_cases.write(tmp_path, highs=highs))
    assert "clk peaks 10.10 % of VDD below VDD" in err


@pytest.mark.parametrize("first, second", [(4, 19), (19, 4)])
def test_ring_floor_just_past_the_limit_fails(capsys, tmp_path, first, second):
    lows = {first: 1.8 * 0.101, second: 1.8 * 0.05}
    err = failure_of(capsys, "ring", ring_cases.write(tmp_path, lows=lows))
    assert "clk stays 10.10 % of VDD above 0 V" in err


def test_ring_swing_just_inside_the_limit_passes(capsys, tmp_path):
    folder = ring_cases.write(tmp_path, highs={4: 1.8 * (1 - 0.099)}, lows={19: 1.8 * 0.099})
    assert figures_of(capsys, "ring", folder)["freq_mhz"] == pytest.approx(4.0, rel=1e-2)


@pytest.mark.parametrize("current, passes", [(0.0, False), (-1.2e-6, False), (1e-9, True)])
def test_ring_current_must_flow_from_the_supply(capsys, tmp_path, current, passes):
    folder = ring_cases.write(tmp_path, current=current)
    if passes:
        assert figures_of(capsys, "ring", folder)["idd_ua"] == pytest.approx(0.001)
    else:
        assert "vring is reversed or the ring is dead" in failure_of(capsys, "ring", folder)


@pytest.mark.parametrize("case, says", [
    ("ring_missing", "cannot read"),
    ("ring_garbled", "no finite number"),
    ("ring_no_clk", "has no column v(clk)"),
])
def test_ring_missing_or_garbled_fails(capsys, case, says):
    assert says in failure_of(capsys, "ring", case)
