# ==============================================================================
# test_startup_from_zero.py  Start-up runs begin with every node at 0 V
# ==============================================================================
# The row startup counts from all nodes at 0 V. A start-up run uses uic, and
# under uic ngspice takes a node set for the initial voltage of its node, so
# a node set on vref would start VREF, and its load, near 1.23 V. These tests
# read the first sample of VREF that each start-up run writes: the startup
# and startup_offset benches as sign-off runs them, one mismatch sample as
# tapsor check runs it, and the start-up runs of the study.

from pathlib import Path

import pytest

from bench_runs import SPEC, deck_text
from tapsor import characterise, check, simulate

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "bg_por.toml"
SS = SPEC.corner("ss")
LOAD = {"ramp": "1u", "cload": "2p"}

# Largest first sample of VREF taken as a start from 0 V. Under uic ngspice
# writes its first sample one small step after 0 s.
ZERO_V = 10e-3
FIRST_S = 1e-9

read_table = characterise.measure_module().read_table


def first_vref(folder, name="startup.dat"):
    times, vdd, vref = read_table(folder, name, ["v(vdd)", "v(vref)"])
    assert 0.0 <= times[0] <= FIRST_S
    assert abs(vdd[0]) < ZERO_V
    return vref[0]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    characterise.render(COMMITTED, folder)
    return folder


def test_startup_bench_begins_at_zero(tmp_path):
    simulate.run(deck_text("startup", "ss", 125, LOAD), tmp_path, name="startup")
    assert first_vref(tmp_path) < ZERO_V


def test_startup_offset_bench_begins_at_zero(tmp_path, netlists):
    deck = deck_text("startup_offset", "ss", -40, {**LOAD, "vos": "0.96m"})
    offset_copy = netlists / "benches" / "bandgap_offset.spice"
    assert "$ROOT/build/benches/bandgap_offset.spice" in deck
    deck = deck.replace("$ROOT/build/benches/bandgap_offset.spice", str(offset_copy))
    simulate.run(deck, tmp_path, name="startup_offset")
    assert first_vref(tmp_path) < ZERO_V


def test_mismatch_sample_begins_at_zero_and_keeps_its_draw(tmp_path, netlists):
    # The started reference of a sample must hold the draw of its start-up run:
    # both end settled at the same VREF
    cells = [netlists / "cells" / f"{name}.spice" for name in characterise.CELLS]
    deck = check.sample_deck(ROOT / "benches" / "startup.sp", SS, SPEC.pdk, -40.0,
                             {"ramp": "100u", "cload": "2p"}, cells, seed=8)
    simulate.run(deck, tmp_path, name="startup")
    assert first_vref(tmp_path) < ZERO_V
    end = read_table(tmp_path, "startup.dat", ["v(vref)"])[1][-1]
    final = read_table(tmp_path, "final.dat", ["v(vref)"])[1][-1]
    assert end == pytest.approx(final, abs=20e-6)


def test_study_start_up_runs_begin_at_zero(tmp_path, netlists):
    plan = characterise.Plan(SS)
    plan.startup = [(125.0, "1u")]
    plan.offset = [(-40.0, "1u")]
    deck = characterise.corner_decks(SPEC, plan, "2p", netlists, tmp_path / "run")
    simulate.run(deck, tmp_path / "run", name="study")
    folders = ["startup_125_1u", "offset_plus_m40_1u", "offset_minus_m40_1u"]
    firsts = {name: first_vref(tmp_path / "run" / name) for name in folders}
    assert all(value < ZERO_V for value in firsts.values()), firsts
