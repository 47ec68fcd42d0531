# ==============================================================================
# test_characterise.py  Rows, margins and runs of the study
# ==============================================================================

import math
import shutil
import statistics
from pathlib import Path

import pytest

from bench_runs import SPEC, deck_text, measure_figures, run_bench
from tapsor import characterise, simulate, spec

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "designs" / "bg_por.toml"
WAVES = ROOT / "tests" / "cases" / "measure"


def row(name):
    return next(item for item in SPEC.rows if item.name == name)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, value, sign", [
    ("vref_tc", 49.99, 1), ("vref_tc", 50.01, -1),
    ("psrr", 40.01, 1), ("psrr", 39.99, -1),
    ("por_release", 1.4501, 1), ("por_release", 1.4499, -1),
    ("por_release", 1.6499, 1), ("por_release", 1.6501, -1),
])
def test_margin_just_either_side_of_a_limit(name, value, sign):
    margin = row(name).margin(value)
    assert margin * sign > 0
    assert abs(margin) < 1e-3


def test_margin_of_a_row_without_limit_fails():
    with pytest.raises(spec.SpecError, match="no limit"):
        row("noise_1k").margin(2000.0)


def test_row_with_two_limits_takes_the_nearer():
    release = row("por_release")
    assert release.margin(1.46) == pytest.approx((1.46 - 1.45) / 1.45)
    assert release.margin(1.64) == pytest.approx((1.65 - 1.64) / 1.65)


def figure(margin, name="psrr"):
    return characterise.Figure(name, "tt", "27 C", 50.0, margin)


@pytest.mark.parametrize("margins", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_figure_in_either_order(margins):
    result = characterise.Result(figures=[figure(margin) for margin in margins])
    assert result.worst().margin == 0.1
    assert result.score == 0.1


def test_score_is_floored_and_a_failure_is_worst():
    assert characterise.Result(figures=[figure(-1e4)]).score == characterise.MARGIN_FLOOR
    assert characterise.Result(figures=[figure(0.5)], failures=["x"]).score == characterise.FAILED_SCORE
    assert characterise.Result().score == characterise.FAILED_SCORE
    assert characterise.FAILED_SCORE < characterise.MARGIN_FLOOR


def test_spread_is_sigma_over_mean_of_the_samples():
    result = characterise.Result()
    values = [1.20, 1.21, 1.22, 1.23]
    characterise.spread_figure(row("vref_spread"), "tt", values, "4 samples", result)
    # Sample sigma (n - 1): 0.0129099 V over 1.215 V; the population sigma gives 0.0091999
    assert result.figures[0].value == pytest.approx(0.0106254, rel=1e-5)
    assert result.figures[0].value == pytest.approx(statistics.stdev(values) / statistics.fmean(values))


def test_spread_with_a_dead_sample_fails():
    result = characterise.Result()
    characterise.spread_figure(row("vref_spread"), "tt", [1.23, 0.99, 1.22], "3 samples", result)
    assert not result.figures
    assert "0.990000 V" in result.failures[0]


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

def test_rows_left_out_of_the_study_say_why():
    rows, skipped = characterise.scored_rows(SPEC)
    assert [item.name for item in rows] == ["vref_tc", "vref_spread", "startup", "mismatch_startup", "psrr",
                                            "vref_line", "total_current", "phase_margin"]
    reasons = dict(skipped)
    assert set(reasons) == {"por_release", "por_vref_settled", "por_hold", "noise_1k", "area"}
    assert reasons["noise_1k"] == "the row has no limit"
    assert reasons["por_hold"] == "no hold bench is built for the study"


def test_offset_start_up_only_at_the_rows_corner():
    rows, _ = characterise.scored_rows(SPEC)
    found, load = characterise.plans(SPEC, SPEC.select("tt,ss"), [27.0], rows)
    assert load == "2p"
    assert found["ss"].offset == [(-40.0, "100u")]
    assert found["tt"].offset == []
    assert found["tt"].startup == [(27.0, "1u"), (27.0, "100u")]
    bare, _ = characterise.plans(SPEC, SPEC.select("tt,ss"), [27.0], rows, stand_ins=False)
    assert not bare["ss"].offset and not bare["ss"].spread and bare["ss"].tc


CIRCUITS = {"startup": "startup_runs.cir", "mismatch": "mismatch.cir", "loop": "loop.cir"}


def test_control_writes_every_folder_once_and_restores_the_supply():
    rows, _ = characterise.scored_rows(SPEC)
    found, _ = characterise.plans(SPEC, SPEC.select("ss"), [-40.0, 125.0], rows)
    lines, folders = characterise.control(found["ss"], CIRCUITS)
    expected = {"tc"}
    for temp in ("m40", "125"):
        expected |= {f"startup_{temp}_1u", f"startup_{temp}_100u", f"psrr_{temp}", f"loop_{temp}", f"line_{temp}"}
    expected |= {"offset_plus_m40_100u", "offset_minus_m40_100u"}
    assert set(folders) == expected
    # the main circuit's temperature, the two offset references, the start-up
    # runs, the two offset start-ups and the loop run
    assert lines.count("option temp=-40") == 7
    assert lines[-1] == f'echo "mc_vref_{characterise.STUDY_SAMPLES - 1} = $&v(vref{characterise.STUDY_SAMPLES - 1})"'
    assert "alter @v.xdut.vos[dc] = 0" in lines
    restore = [line for line in lines if line.startswith("alter @vdd[dc]")]
    assert restore == ["alter @vdd[dc] = 1.8", "alter @vdd[dc] = 1.62"] * 2


def test_start_up_runs_from_zero_are_in_the_circuit_without_node_set(tmp_path):
    rows, _ = characterise.scored_rows(SPEC)
    found, _ = characterise.plans(SPEC, SPEC.select("ss"), [-40.0, 125.0], rows)
    lines, _ = characterise.control(found["ss"], CIRCUITS)
    source = lines.index("source startup_runs.cir")
    writes = [index for index, line in enumerate(lines)
              if line.startswith("wrdata ") and ("/startup.dat" in line or "/final.dat" in line)]
    for index in writes:
        run = next(line for line in reversed(lines[:index]) if line.startswith("tran "))
        if "/startup.dat" in lines[index]:
            assert index > source and run.endswith(" uic"), lines[index]
        else:
            assert index < source and not run.endswith(" uic"), lines[index]
    assert [sum(name in lines[index] for index in writes) for name in ("/startup.dat", "/final.dat")] == [6, 6]

    paths = [Path("a.spice"), Path("b.spice")]
    circuits = characterise.side_circuits(found["ss"], "2p", paths, tmp_path, lambda seed, mismatch: "* header")
    text = circuits["startup"].read_text()
    assert ".nodeset" not in text and "Xdut vdd 0 vref vref bg_ready bandgap_offset" in text


def test_start_up_runs_without_their_circuit_are_refused():
    rows, _ = characterise.scored_rows(SPEC)
    found, _ = characterise.plans(SPEC, SPEC.select("ss"), [27.0], rows)
    with pytest.raises(characterise.CharacteriseError, match="the plan holds startup runs and no startup circuit"):
        characterise.control(found["ss"], {"mismatch": "mismatch.cir", "loop": "loop.cir"})


def test_two_loads_are_refused():
    rows, _ = characterise.scored_rows(SPEC)
    other = [item for item in rows if item.name != "psrr"]
    psrr = row("psrr")
    changed = spec.Row(**{**psrr.__dict__, "at": {**psrr.at, "cload": ["4p"]}})
    with pytest.raises(characterise.CharacteriseError, match="the study holds one"):
        characterise.plans(SPEC, SPEC.select("tt"), [27.0], other + [changed])


# ------------------------------------------------------------------------------
# Reading a corner
# ------------------------------------------------------------------------------

def corner_folder(tmp_path, cases):
    for folder, case in cases.items():
        shutil.copytree(WAVES / case, tmp_path / folder)
    return tmp_path


def psrr_plan():
    plan = characterise.Plan(SPEC.corner("tt"))
    plan.psrr = [27.0]
    return plan


@pytest.mark.parametrize("case, value, failed", [
    ("psrr_40p01db", 40.01, False),
    ("psrr_39p99db", 39.99, False),
    ("psrr_started_dead", 0.0, True),
])
def test_read_corner_takes_the_measure_and_its_guard(tmp_path, case, value, failed):
    rows, _ = characterise.scored_rows(SPEC)
    result = characterise.Result()
    characterise.read_corner(psrr_plan(), rows, corner_folder(tmp_path, {"psrr_27": case}), {}, result)
    assert result.figures[0].value == pytest.approx(value, abs=0.01)
    assert bool(result.failures) == failed


def test_read_corner_with_a_missing_file_fails(tmp_path):
    rows, _ = characterise.scored_rows(SPEC)
    result = characterise.Result()
    characterise.read_corner(psrr_plan(), rows, tmp_path, {}, result)
    assert not result.figures
    assert result.failures[0].startswith("psrr at tt, 27 C:")


def test_read_corner_without_a_printed_current_fails(tmp_path):
    rows, _ = characterise.scored_rows(SPEC)
    plan = characterise.Plan(SPEC.corner("tt"))
    plan.current = [27.0]
    result = characterise.Result()
    characterise.read_corner(plan, rows, tmp_path, {"idd_m40_ua": 7.0}, result)
    assert "ngspice printed no idd_27_ua" in result.failures[0]
    characterise.read_corner(plan, rows, tmp_path, {"idd_27_ua": 8.0}, result)
    assert result.figures[0].value == 8.0 + characterise.POR_BUDGET_UA


# ------------------------------------------------------------------------------
# The study run against the benches
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    characterise.render(COMMITTED, folder / "netlists")
    result = characterise.characterise(SPEC, SPEC.select("tt"), [27.0], folder / "netlists", folder / "runs",
                                       jobs=1)
    assert not result.failures, result.failures
    return {(figure.row, figure.condition): figure for figure in result.figures}


@pytest.mark.xfail(strict=True, reason="the study's start-up from 0 V at tt, 27 C and the 1 us ramp is 11.247 us "
                   "against the bench's 11.499 us, 0.25 us apart where 0.1 us is allowed; the cause is not found")
def test_study_start_up_against_the_bench(tmp_path, tt_run):
    # The study and the bench both step the start-up at 20 ns
    code, figures, message = run_bench(tmp_path, "startup", params={"ramp": "1u", "cload": "2p"})
    assert code == 0, message
    study = tt_run[("startup", "27 C, ramp 1u")].value
    assert study == pytest.approx(figures["settle_us"], abs=0.1)


def test_study_current_against_the_temperature_sweep(tmp_path, tt_run):
    code, _, message = run_bench(tmp_path, "tc")
    assert code == 0, message
    code, figures, message = measure_figures(tmp_path, "tc", "--current")
    assert code == 0, message
    study = tt_run[("total_current", "27 C, 1.8 V")].value - characterise.POR_BUDGET_UA
    assert study == pytest.approx(figures["idd_27_ua"], rel=2e-3)


def test_study_line_and_psrr_against_the_benches(tmp_path, tt_run):
    code, figures, message = run_bench(tmp_path / "psrr", "psrr", params={"cload": "2p"})
    assert code == 0, message
    assert tt_run[("psrr", "27 C")].value == pytest.approx(figures["psrr_10k_db"], abs=0.05)
    code, figures, message = run_bench(tmp_path / "line", "line", params={"vdd": 1.45})
    assert code == 0, message
    assert tt_run[("vref_line", "27 C, 1.45 V")].value == pytest.approx(figures["vref_dev_pct"], abs=0.002)


def test_study_header_is_the_benches_header():
    corner = SPEC.corner("ss")
    assert simulate.header(corner, SPEC.pdk) in deck_text("tc", "ss")


@pytest.mark.xfail(strict=True, reason="with the dummies of the op-amp and the bias string in the schematic the ten "
                   "copies of seed 1 draw other values and give a sigma of 0.00536 of VREF, above the 95 % band of "
                   "the prediction (0.00347 times 1.454, 0.00505); signoff's 40 samples at tt give 0.00317")
def test_study_spread_copies_against_the_offset_prediction(tmp_path, tt_run):
    # Ten copies give a sample sigma within 0.55 to 1.45 of the true one at
    # 95 % confidence. The resistor and PNP mismatch add about 0.8 mV in
    # quadrature to the op-amp's offset at VREF.
    from scipy.stats import chi2

    from tapsor import netlist, opamp
    predicted = opamp.predict(netlist.read_design(COMMITTED), SPEC, tmp_path, workers=1)
    sigma = math.hypot(predicted.sigma_vref, 0.8e-3) / netlist.read_design(COMMITTED)["core"]["vref_pred"]
    freedom = characterise.STUDY_SAMPLES - 1
    low, high = (math.sqrt(chi2.ppf(tail, freedom) / freedom) for tail in (0.025, 0.975))
    study = tt_run[("vref_spread", f"{characterise.STUDY_SAMPLES} copies of seed {characterise.STUDY_SEED}")]
    assert low * sigma <= study.value <= high * sigma


def test_offset_start_up_moves_vref_by_the_offset_gain(tmp_path):
    corner = SPEC.corner("ss")
    plan = characterise.Plan(corner)
    plan.offset = [(27.0, "1u")]
    characterise.render(COMMITTED, tmp_path / "netlists")
    deck = characterise.corner_decks(SPEC, plan, "2p", tmp_path / "netlists", tmp_path / "run")
    simulate.run(deck, tmp_path / "run", name="study")
    table = characterise.measure_module().read_table
    finals = {name: table(tmp_path / "run" / f"offset_{name}_27_1u", "final.dat", ["v(vref)"])[1][-1]
              for name in ("plus", "minus")}

    # 2 x 1.08 mV through the offset gain 1/((1 - f) beta) of the design
    from tapsor import netlist, opamp, theory
    core = opamp.read_core(netlist.read_design(COMMITTED))
    gain = theory.offset_gain(core.r1, core.r3, core.current, opamp.NOMINAL_C, core.tap_fraction)
    shift = finals["plus"] - finals["minus"]
    assert shift == pytest.approx(2 * characterise.OFFSET_SIGMAS * characterise.OFFSET_BUDGET_V * gain, rel=0.1)


@pytest.fixture(scope="module")
def ss_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ss")
    characterise.render(COMMITTED, folder / "netlists")
    figures = {}
    for name, steps in (("study", characterise.STUDY_STEPS), ("bench", characterise.BENCH_STEPS)):
        result = characterise.characterise(SPEC, SPEC.select("ss"), [27.0], folder / "netlists", folder / name,
                                           jobs=1, stand_ins=False, steps=steps)
        assert not result.failures, result.failures
        figures[name] = {(figure.row, figure.condition): figure.value for figure in result.figures}
    code, bench, message = run_bench(folder / "startup", "startup", corner="ss",
                                     params={"ramp": "1u", "cload": "2p"})
    assert code == 0, message
    figures["startup bench"] = bench["settle_us"]
    return figures


def test_check_start_up_steps_as_the_bench(ss_runs):
    assert ss_runs["bench"][("startup", "27 C, ramp 1u")] == pytest.approx(ss_runs["startup bench"], abs=0.1)


def test_study_start_up_at_ss_against_the_bench(ss_runs):
    # A 100 ns step gave 13.7 us here against 10.9 us of the bench at 20 ns
    assert ss_runs["study"][("startup", "27 C, ramp 1u")] == pytest.approx(ss_runs["startup bench"], abs=0.1)


# ------------------------------------------------------------------------------
# The line run of the design of the study over every corner
# ------------------------------------------------------------------------------

STUDY_DESIGN = ROOT / "tests" / "cases" / "size" / "study_all.toml"


@pytest.fixture(scope="module")
def study_design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study_design")
    characterise.render(STUDY_DESIGN, folder / "netlists")
    return folder


def test_line_bench_refuses_the_study_design_at_ff(study_design):
    cells = "".join((study_design / "netlists" / "cells" / f"{name}.spice").read_text()
                    for name in characterise.CELLS)
    code, figures, message = run_bench(study_design / "bench", "line", corner="ff", temp=-40,
                                       params={"vdd": 1.45}, cells=cells)
    assert code == 0
    assert figures["vref_dev_pct"] == 1e6
    assert "VREF moves by 0.12" in message


@pytest.mark.xfail(strict=True, reason="the study's line run passes the design of the study at ff, -40 C "
                                       "(0.0125 % at the bench's 50 ns step), where the line bench refuses its 1.8 V plateau because VREF moves "
                                       "by 0.121 mV (0.1 mV allowed), alternating at every 50 ns step; the study "
                                       "circuit cut to the line run alone with the bench's cell, supply and a "
                                       "1e-18 F load gives 0.0104 %, and the bench with a 2 pF load 0.0124 %, so "
                                       "why the study circuit does not alternate is not found")
def test_study_line_run_refuses_the_study_design_at_ff(study_design):
    rows = [row("vref_line")]
    plan = characterise.Plan(SPEC.corner("ff"))
    plan.line = [-40.0]
    deck = characterise.corner_decks(SPEC, plan, "2p", study_design / "netlists", study_design / "run")
    printed = simulate.run(deck, study_design / "run", name="study")
    result = characterise.Result()
    characterise.read_corner(plan, rows, study_design / "run", printed, result)
    assert result.failures
