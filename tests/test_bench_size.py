# ==============================================================================
# test_bench_size.py  Condition split and library headers of bench_size
# ==============================================================================

import dataclasses
import importlib.util
from collections import Counter
from pathlib import Path

import pytest

from tapsor import characterise, netlist, spec

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = {"startup": "startup_runs.cir", "mismatch": "mismatch.cir", "loop": "loop.cir"}
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")
LIBRARY = Path(SPEC.pdk) / "libs.tech" / "combined" / "sky130.lib.spice"
TEMPS = [-40.0, 125.0]

_spec = importlib.util.spec_from_file_location("bench_size", ROOT / "benches" / "bench_size.py")
bench_size = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_size)


def corner_plans():
    rows, _ = characterise.scored_rows(SPEC)
    found, cload = characterise.plans(SPEC, SPEC.select("tt,ss"), TEMPS, rows)
    return found, cload


def products(lines):
    """Files written and figures printed by a list of control lines."""
    found = Counter(line.split()[1] for line in lines if line.startswith("wrdata "))
    found.update(match.group(1) for match in map(bench_size.ECHO.match, lines) if match)
    return found


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_split_counts_every_condition_of_the_plan(name):
    plan = corner_plans()[0][name]
    conditions = bench_size.split(plan)
    expected = (int(plan.tc) + len(plan.startup) + 2 * len(plan.offset) + len(plan.psrr) + len(plan.loop)
                + len(plan.line) + len(plan.current) + int(plan.spread))
    assert len(conditions) == expected
    assert len({condition.name for condition in conditions}) == expected


def test_two_corner_plan_holds_every_kind():
    found, _ = corner_plans()
    assert found["tt"].tc and found["tt"].spread
    assert len(found["tt"].startup) == 4
    assert [len(found["tt"].psrr), len(found["tt"].loop), len(found["tt"].line), len(found["tt"].current)] == [2] * 4
    assert found["ss"].offset == [(-40.0, "100u")]
    assert "ff" not in found


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_split_writes_every_file_and_figure_once(name):
    plan = corner_plans()[0][name]
    whole, _ = characterise.control(plan, CIRCUITS)
    parts = Counter()
    for condition in bench_size.split(plan):
        lines, written, printed = bench_size.condition_control(condition, CIRCUITS)
        assert Counter(written) + Counter(printed) == products(lines)
        parts += products(lines)
    assert parts == products(whole)
    assert set(parts.values()) == {1}


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_each_condition_holds_at_most_one_temperature(name):
    for condition in bench_size.split(corner_plans()[0][name]):
        temps = condition.plan.temps() + [temp for temp, _ in condition.plan.offset]
        assert len(temps) <= 1, condition.name


def test_offset_condition_keeps_its_own_side():
    plan = corner_plans()[0]["ss"]
    sides = {condition.sign: bench_size.condition_control(condition, CIRCUITS)[0]
             for condition in bench_size.split(plan) if condition.sign}
    volts = characterise.OFFSET_SIGMAS * characterise.OFFSET_BUDGET_V
    assert f"alter @v.xdut.vos[dc] = {volts:g}" in sides[1]
    assert f"alter @v.xdut.vos[dc] = {-volts:g}" not in sides[1]
    assert f"alter @v.xdut.vos[dc] = {-volts:g}" in sides[-1]
    assert f"alter @v.xdut.vos[dc] = {volts:g}" not in sides[-1]


def offset_side(sign):
    plan = corner_plans()[0]["ss"]
    return next(condition for condition in bench_size.split(plan) if condition.sign == sign)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_side_keeps_its_reference_the_source_and_its_start_up(sign):
    lines = bench_size.condition_control(offset_side(sign), CIRCUITS)[0]
    source = lines.index("source startup_runs.cir")
    written = [line.split()[1] for line in lines if line.startswith("wrdata ")]
    assert [name.split("/")[1] for name in written] == ["final.dat", "startup.dat"]
    assert lines.index(next(line for line in lines if "startup.dat" in line)) > source


@pytest.mark.parametrize("cut", ["* start-up circuit", "* offset +", "* offset -"])
def test_offset_side_without_a_block_fails(monkeypatch, cut):
    whole = characterise.control

    def without(plan, circuits=None, steps=characterise.STUDY_STEPS):
        # the control lines with the first block whose title starts with cut left out
        lines, folders = whole(plan, circuits, steps)
        start = next(index for index in range(len(lines) - 1)
                     if lines[index] == "" and lines[index + 1].startswith(cut))
        end = next((index for index in range(start + 1, len(lines)) if lines[index] == ""), len(lines))
        return lines[:start] + lines[end:], folders

    monkeypatch.setattr(characterise, "control", without)
    sign = -1 if cut == "* offset -" else 1
    message = "source the start-up circuit 0 times" if cut == "* start-up circuit" else "blocks for the offset side"
    with pytest.raises(bench_size.BenchError, match=message):
        bench_size.condition_control(offset_side(sign), CIRCUITS)


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss", "ff", "sf", "fs"])
def test_header_loads_the_process_section(name):
    corner = SPEC.corner(name)
    text = bench_size.combined_header(corner, SPEC.pdk)
    assert f".lib {LIBRARY} {corner.process}" in text.splitlines()
    assert f".param vdd={corner.vdd:g}" in text.splitlines()
    assert "continuous" not in text


def test_header_takes_the_process_and_not_the_corner_name():
    corner = spec.Corner("nokit", "sf", 1.62, 27.0, "high", "high")
    assert f".lib {LIBRARY} sf" in bench_size.combined_header(corner, SPEC.pdk).splitlines()
    assert f".lib {LIBRARY} sf_mm" in bench_size.combined_header(corner, SPEC.pdk, mismatch=True).splitlines()


def test_header_of_a_process_the_library_lacks_fails():
    corner = spec.Corner("nokit", "nokit", 1.8, 27.0, "nom", "nom")
    with pytest.raises(bench_size.BenchError, match="has no section nokit"):
        bench_size.combined_header(corner, SPEC.pdk)


def test_missing_library_fails(tmp_path):
    with pytest.raises(bench_size.BenchError, match=r"the kit has no combined library at .*nokit"):
        bench_size.combined_header(SPEC.corner("tt"), tmp_path / "nokit")


def test_deck_without_library_fails(tmp_path):
    netlist.render(ROOT / "designs" / "bg_por.toml", tmp_path / "cells")
    nokit = dataclasses.replace(SPEC, pdk=str(tmp_path / "nokit"))
    condition = bench_size.split(corner_plans()[0]["tt"])[0]
    with pytest.raises(bench_size.BenchError, match="no combined library"):
        bench_size.condition_deck(nokit, condition, "2p", tmp_path / "cells", tmp_path / "run")


def test_mismatch_circuit_loads_the_mm_section(tmp_path):
    netlist.render(ROOT / "designs" / "bg_por.toml", tmp_path / "cells")
    found, cload = corner_plans()
    condition = bench_size.split(found["ss"])[-1]
    assert condition.plan.spread
    deck, written, printed = bench_size.condition_deck(SPEC, condition, cload, tmp_path / "cells", tmp_path / "run")
    mismatch = (tmp_path / "run" / "mismatch.cir").read_text().splitlines()
    assert f".lib {LIBRARY} ss_mm" in mismatch
    assert f".option seed={characterise.STUDY_SEED}" in mismatch
    assert f".lib {LIBRARY} ss" in deck.splitlines()
    assert "continuous" not in deck and not any("continuous" in line for line in mismatch)
    assert f"source {tmp_path / 'run' / 'mismatch.cir'}" in deck.splitlines()
    assert printed == [f"mc_vref_{index}" for index in range(characterise.STUDY_SAMPLES)]
    assert written == []
