# ==============================================================================
# test_measure.py  Tests of the bench measure on fixed waveforms
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tapsor import theory

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases" / "measure"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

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

DECKS = {
    "startup": (["vdd vdd 0 pwl(0 0 90u 1.8)",
                 "vref vref 0 pwl(0 0 30u 0 98.95u 1.20589 100.95u 1.2305)"],
                ["tran 0.5u 150u", "wrdata startup.dat v(vdd) v(vref)"]),
    "forced":  (["vref vref 0 pwl(0 1.5 10u 1.2305)"],
                ["tran 0.5u 100u", "wrdata final.dat v(vref)", "wrdata dc.dat v(vref)"]),
    "tc":      (["bref vref 0 v = 1.23 - 2e-7 * (temper - 40) * (temper - 40)", "rload vref 0 1k"],
                ["dc temp -40 125 5", "wrdata tc.dat v(vref)"]),
}


def test_reads_what_ngspice_writes(capsys, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "no ngspice on PATH"
    for name, (circuit, commands) in DECKS.items():
        deck = [f"* {name} waveform", *circuit, ".control", "set wr_singlescale", "set wr_vecnames",
                *commands, ".endc", ".end"]
        (tmp_path / f"{name}.cir").write_text("\n".join(deck) + "\n")
        done = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr

    startup = figures_of(capsys, "startup", tmp_path)
    assert startup["settle_us"] == pytest.approx(19.0, abs=0.01)
    assert startup["t_reach_us"] == pytest.approx(T_REACH_US, abs=1e-3)
    assert figures_of(capsys, "dc", tmp_path) == {"vref": FINAL}
    assert figures_of(capsys, "tc", tmp_path)["vref_tc_ppm"] == pytest.approx(7.1228, abs=1e-4)
