# ==============================================================================
# test_psrr.py  Supply rejection of the AC bench against a transient
# ==============================================================================

import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

import bench_runs
from tapsor import simulate

measure = bench_runs.measure
CASES = Path(__file__).resolve().parent / "cases"

FREQUENCY_HZ  = 10e3
RIPPLE_V      = 10e-3
PERIODS       = 8
WINDOW        = 2
STEPS         = 200
MIN_STEPS     = 100
RELTOL        = 1e-6
ABSTOL        = 1e-15
VNTOL         = 1e-9
SETTLE_DB     = 0.01
AGREE_DB      = 2.0
CONVERGED_DB  = 0.02
VREF_V        = 1.2345
VREF_TOL_V    = 1e-3
SOURCE_TOL    = 1e-6
MIN_RIPPLE_V  = 1e-9
LOAD          = {"cload": "2p"}


Window = namedtuple("Window", "rejection_db supply ripple offset")


class RippleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

def tone(times, values, frequency):
    """Amplitude and offset of one tone, fitted with an offset and a linear drift."""
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times), times - times.mean()])
    (sine, cosine, offset, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(sine, cosine), offset


def window_fit(times, vdd, vref, frequency, first, count):
    """Rejection in dB and VREF offset over count whole periods from period first."""
    period = 1 / frequency
    start, stop = first * period, (first + count) * period
    slack = 1e-6 * period
    inside = (times >= start - slack) & (times < stop - slack)
    samples = int(inside.sum())
    if samples < count * MIN_STEPS:
        raise RippleError(f"periods {first} to {first + count} hold {samples} samples, "
                          f"fewer than {MIN_STEPS} a period")
    supply, _ = tone(times[inside], vdd[inside], frequency)
    ripple, offset = tone(times[inside], vref[inside], frequency)
    if min(supply, ripple) < MIN_RIPPLE_V:
        raise RippleError(f"periods {first} to {first + count} hold no ripple at {frequency:g} Hz "
                          f"(VDD {supply:.3g} V, VREF {ripple:.3g} V)")
    return Window(20 * math.log10(supply / ripple), supply, ripple, offset)


def steady_rejection(times, vdd, vref, frequency):
    """Rejection over the last window, which must agree with the window before it."""
    times, vdd, vref = (np.asarray(column, dtype=float) for column in (times, vdd, vref))
    whole = math.floor(times[-1] * frequency + 1e-6)
    if whole < 2 * WINDOW:
        raise RippleError(f"the run holds {whole} whole periods, fewer than two windows of {WINDOW}")
    before = window_fit(times, vdd, vref, frequency, whole - 2 * WINDOW, WINDOW)
    last = window_fit(times, vdd, vref, frequency, whole - WINDOW, WINDOW)
    if abs(last.rejection_db - before.rejection_db) > SETTLE_DB:
        raise RippleError(f"the rejection moves from {before.rejection_db:.4f} dB to {last.rejection_db:.4f} dB "
                          f"between the last two windows, so the start has not died out")
    return last


def read_ripple(path):
    path = Path(path)
    return measure.read_table(path.parent, path.name, ["v(vdd)", "v(vref)"])


def agrees(transient_db, ac_db):
    return abs(transient_db - ac_db) <= AGREE_DB


# ------------------------------------------------------------------------------
# Transient deck
# ------------------------------------------------------------------------------

def ripple_deck(frequency=FREQUENCY_HZ, steps=STEPS, reltol=RELTOL, abstol=ABSTOL, vntol=VNTOL):
    """The psrr bench with a sine on VDD and a transient in place of its control block."""
    deck = bench_runs.deck_text("psrr", params=LOAD)
    period = 1 / frequency
    source = f"Vdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_V:g} {frequency:g})"
    control = "\n".join([
        f".options reltol={reltol:g} abstol={abstol:g} vntol={vntol:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {period / steps:g} {PERIODS * period:g} 0 {period / steps:g}",
        "wrdata ripple.dat v(vdd) v(vref)",
        ".endc",
    ])

    # Fail on a changed bench rather than run a deck without the sine
    deck, found = re.subn(r"^Vdd vdd 0 dc \{vdd\} ac 1 pwl\(0 0 1u \{vdd\}\)$", lambda _: source, deck, flags=re.M)
    assert found == 1, "the psrr bench has no 'Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})' line"
    deck, found = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, deck, flags=re.M | re.S)
    assert found == 1, "the psrr bench has no single .control block"
    return deck


def transient(folder, **options):
    simulate.run(ripple_deck(**options), folder, name="ripple")
    return steady_rejection(*read_ripple(Path(folder) / "ripple.dat"), options.get("frequency", FREQUENCY_HZ))


def measure_at(folder, frequency):
    code, figures, err = bench_runs.measure_figures(folder, "psrr", "--frequency", f"{frequency:g}")
    assert code == 0, err
    return figures


# ------------------------------------------------------------------------------
# Runs at tt, 27 C
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("psrr_ac")
    code, figures, err = bench_runs.run_bench(folder, "psrr", params=LOAD)
    assert code == 0, err
    assert err == ""
    return folder, figures


@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    return transient(tmp_path_factory.mktemp("psrr_tran"))


def test_transient_starts_at_the_reference(ac, steady):
    _, figures = ac
    assert abs(steady.supply - RIPPLE_V) <= SOURCE_TOL * RIPPLE_V
    assert abs(steady.offset - VREF_V) <= VREF_TOL_V
    assert abs(steady.offset - figures["vref_op"]) <= measure.OP_MATCH_V


def test_transient_agrees_with_ac(ac, steady):
    _, figures = ac
    assert agrees(steady.rejection_db, figures["psrr_10k_db"]), (steady.rejection_db, figures["psrr_10k_db"])


def test_halved_step_moves_little(steady, tmp_path):
    finer = transient(tmp_path, steps=2 * STEPS)
    assert abs(finer.rejection_db - steady.rejection_db) < CONVERGED_DB


def test_halved_tolerances_move_little(steady, tmp_path):
    tighter = transient(tmp_path, reltol=RELTOL / 2, abstol=ABSTOL / 2, vntol=VNTOL / 2)

    # The figures differ in their last digits, so the options reach ngspice
    assert tighter.rejection_db != steady.rejection_db
    assert abs(tighter.rejection_db - steady.rejection_db) < CONVERGED_DB


def test_ripple_at_20k_fails_the_comparison(ac, tmp_path):
    folder, figures = ac
    faster = transient(tmp_path, frequency=2 * FREQUENCY_HZ)
    assert not agrees(faster.rejection_db, figures["psrr_10k_db"]), (faster.rejection_db, figures["psrr_10k_db"])

    # The same run agrees with the AC figure read at its own frequency
    assert agrees(faster.rejection_db, measure_at(folder, 2 * FREQUENCY_HZ)["psrr_db"])


# ------------------------------------------------------------------------------
# Fit and checks on made-up waveforms
# ------------------------------------------------------------------------------

def wave(periods=PERIODS, steps=STEPS, supply=RIPPLE_V, ripple=13e-6, last_ripple=None, frequency=FREQUENCY_HZ):
    """VDD and VREF with a phase-shifted ripple and a drift. The last window can carry another ripple."""
    times = np.arange(periods * steps + 1) / (steps * frequency)
    phase = 2 * math.pi * frequency * times
    amplitude = np.full_like(times, ripple)
    if last_ripple is not None:
        amplitude[times >= (periods - WINDOW) / frequency - 1e-6 / frequency] = last_ripple
    vdd = 1.8 + supply * np.sin(phase)
    vref = VREF_V + 3e-4 * times - amplitude * np.sin(phase - 0.7)
    return times, vdd, vref


def test_fit_finds_the_tone():
    last = steady_rejection(*wave(), FREQUENCY_HZ)
    assert last.supply == pytest.approx(RIPPLE_V, rel=1e-9)
    assert last.ripple == pytest.approx(13e-6, rel=1e-9)
    assert last.rejection_db == pytest.approx(20 * math.log10(RIPPLE_V / 13e-6), abs=1e-6)
    middle = (PERIODS - WINDOW / 2 - 1 / (2 * STEPS)) / FREQUENCY_HZ
    assert last.offset == pytest.approx(VREF_V + 3e-4 * middle, abs=1e-12)


@pytest.mark.parametrize("moved_db", [0.009, -0.009])
def test_settled_windows_pass(moved_db):
    last = 13e-6 * 10 ** (-moved_db / 20)
    rejection = steady_rejection(*wave(last_ripple=last), FREQUENCY_HZ).rejection_db
    assert rejection == pytest.approx(20 * math.log10(RIPPLE_V / 13e-6) + moved_db, abs=1e-6)


@pytest.mark.parametrize("moved_db", [0.011, -0.011])
def test_unsettled_windows_fail(moved_db):
    last = 13e-6 * 10 ** (-moved_db / 20)
    with pytest.raises(RippleError, match="has not died out"):
        steady_rejection(*wave(last_ripple=last), FREQUENCY_HZ)


def test_two_windows_pass():
    steady_rejection(*wave(periods=2 * WINDOW), FREQUENCY_HZ)


def test_short_run_fails():
    times, vdd, vref = wave(periods=2 * WINDOW)
    with pytest.raises(RippleError, match="whole periods"):
        steady_rejection(times[:-2], vdd[:-2], vref[:-2], FREQUENCY_HZ)


def test_steps_at_limit_pass():
    steady_rejection(*wave(steps=MIN_STEPS), FREQUENCY_HZ)


def test_coarse_steps_fail():
    with pytest.raises(RippleError, match="fewer than"):
        steady_rejection(*wave(steps=MIN_STEPS - 1), FREQUENCY_HZ)


def test_ripple_at_floor_passes():
    rejection = steady_rejection(*wave(ripple=1.01 * MIN_RIPPLE_V), FREQUENCY_HZ).rejection_db
    assert rejection == pytest.approx(20 * math.log10(RIPPLE_V / (1.01 * MIN_RIPPLE_V)), abs=1e-4)


@pytest.mark.parametrize("supply, ripple", [(RIPPLE_V, 0.99 * MIN_RIPPLE_V), (0.99 * MIN_RIPPLE_V, 13e-6)])
def test_ripple_under_floor_fails(supply, ripple):
    with pytest.raises(RippleError, match="no ripple"):
        steady_rejection(*wave(supply=supply, ripple=ripple), FREQUENCY_HZ)


def test_flat_vref_fails():
    times, vdd, _ = wave()
    with pytest.raises(RippleError, match="no ripple"):
        steady_rejection(times, vdd, np.full_like(times, VREF_V), FREQUENCY_HZ)


@pytest.mark.parametrize("order", [(2.01, 0), (0, 2.01), (-2.01, 0), (0, -2.01)])
def test_gap_past_limit_fails(order):
    transient_db, ac_db = (57.49 + value for value in order)
    assert not agrees(transient_db, ac_db)


@pytest.mark.parametrize("order", [(1.99, 0), (0, 1.99), (-1.99, 0), (0, -1.99)])
def test_gap_inside_limit_passes(order):
    transient_db, ac_db = (57.49 + value for value in order)
    assert agrees(transient_db, ac_db)


@pytest.mark.parametrize("case", ["psrr_no_vref.dat", "psrr_nan.dat", "psrr_empty.dat", "psrr_missing.dat"])
def test_garbled_ripple_file_fails(case):
    with pytest.raises(measure.MeasureError):
        read_ripple(CASES / case)


def test_ripple_file_reads():
    times, vdd, vref = read_ripple(CASES / "psrr_rows.dat")
    assert len(times) == 3
    assert (times[-1], vdd[-1], vref[-1]) == pytest.approx((1e-6, 1.8000628314, 1.2344974112), rel=1e-12)
