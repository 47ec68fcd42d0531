# ==============================================================================
# test_check.py  Inputs, table and mismatch figures of tapsor check
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tapsor import check, cli, spec
from tapsor.characterise import Figure, Result

ROOT     = Path(__file__).resolve().parents[1]
DESIGN   = ROOT / "designs" / "bg_por.toml"
CASES    = ROOT / "tests" / "cases"
MEASURED = CASES / "measure"
SPEC     = spec.load(ROOT / "specs" / "bg_por.toml")
TT       = SPEC.corner("tt")
SS       = SPEC.corner("ss")

SPREAD_TOLERANCE = 0.15


def row_named(name):
    return next(row for row in SPEC.rows if row.name == name)


def run_folder(tmp_path, design=DESIGN):
    folder = tmp_path / "run"
    (folder / "designs").mkdir(parents=True)
    shutil.copy(design, folder / "designs" / "bg_por.toml")
    return folder


def refused(capsys, folder, *options):
    """Exit status and message of a check that must stop before it writes."""
    code = cli.main(["check", str(folder), *options])
    out, err = capsys.readouterr()
    assert not (Path(folder) / "check").exists()
    return code, err


def window_row():
    return spec.Row(name="window", bench="por", figure="release_v", min=1.45, max=1.65, unit="V", cell="",
                    stretch=False, samples=0, statistic="", corners=("tt",), at={})


def figure_of(row, value, corner="tt", condition="27 C"):
    return Figure(row.name, corner, condition, value, row.margin(value))


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_run_folder(tmp_path, capsys):
    code, err = refused(capsys, tmp_path / "none")
    assert code == 2
    assert err.startswith("tapsor check: ") and "no such run folder" in err
    assert len(err.splitlines()) == 1


def test_folder_without_design(tmp_path, capsys):
    code, err = refused(capsys, tmp_path)
    assert code == 2
    assert err.startswith("tapsor check: ") and "designs/bg_por.toml" in err
    assert len(err.splitlines()) == 1


def test_garbled_design(tmp_path, capsys):
    folder = run_folder(tmp_path, CASES / "check" / "garbled_design.toml")
    code, err = refused(capsys, folder)
    assert code == 2
    assert err.startswith("tapsor check: ") and "not valid TOML" in err
    assert len(err.splitlines()) == 1


def test_temperature_not_a_number(tmp_path, capsys):
    code, err = refused(capsys, run_folder(tmp_path), "--temps", "-40,warm,125")
    assert code == 2
    assert err.startswith("tapsor check: --temps: temperature 'warm' is not a number")
    assert len(err.splitlines()) == 1


def test_unknown_corner(tmp_path, capsys):
    code, err = refused(capsys, run_folder(tmp_path), "--corners", "tt,nokit")
    assert code == 2
    assert err.startswith("tapsor check: unknown corner 'nokit'")
    assert len(err.splitlines()) == 1


@pytest.mark.parametrize("options", [["--mc", "1"], ["--seed", "0"], ["--jobs", "0"]])
def test_out_of_range_option(tmp_path, capsys, options):
    code, err = refused(capsys, run_folder(tmp_path), *options)
    assert code == 2
    assert err.startswith(f"tapsor check: {options[0]} {options[1]}")


# ------------------------------------------------------------------------------
# Table and exit status
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, held", [
    (1.4499, False),
    (1.4501, True),
    (1.6499, True),
    (1.6501, False),
])
def test_figure_at_either_limit(value, held):
    row = window_row()
    result = Result(figures=[figure_of(row, value)])
    assert check.status(result) == (0 if held else 1)
    lines = check.table([row], [TT], result)
    worst = lines[lines.index("worst margin of each row") + 1]
    assert worst.split()[2] == ("met" if held else "UNMET")


@pytest.mark.parametrize("order", [(1.50, 1.64), (1.64, 1.50)])
def test_worst_margin_in_either_order(order):
    row = window_row()
    figures = [figure_of(row, value, condition=f"{value:g} V") for value in order]
    lines = check.table([row], [TT], Result(figures=figures))
    worst = lines[lines.index("worst margin of each row") + 1].split()
    assert worst[1] == f"{row.margin(1.64):+.3f}"
    assert worst[-2:] == ["1.64", "V"]


def test_failure_alone_fails():
    row = window_row()
    result = Result(figures=[figure_of(row, 1.55)], failures=["window at tt: ngspice exited with 1"])
    assert check.status(result) == 1
    lines = check.table([row], [TT], result)
    assert "  window at tt: ngspice exited with 1" in lines


def test_nothing_characterised_fails():
    assert check.status(Result()) == 1


def test_table_never_claims_sign_off():
    row = window_row()
    result = Result(figures=[figure_of(row, 1.55)], skipped=[("area", "no bg_por bench is built for the study")])
    lines = check.table([row], [TT], result)
    assert lines[-1] == check.FOOTER
    text = "\n".join(lines)
    assert "signed off" not in text.lower() and "SIGNOFF" not in text


# ------------------------------------------------------------------------------
# Mismatch figures
# ------------------------------------------------------------------------------

def spread_batch(tmp_path, count=2):
    return check.Batch(row_named("vref_spread"), TT, 27.0, (), tuple(range(7, 7 + count)), tmp_path)


def test_spread_is_sample_sigma_over_mean(tmp_path):
    batch = spread_batch(tmp_path)
    samples = [check.Sample(7, MEASURED / "dc_1p001"), check.Sample(8, MEASURED / "dc_1p399")]
    result = Result()
    check.judge(batch, samples, result)
    assert result.failures == []
    (figure,) = result.figures
    sigma = abs(1.399 - 1.001) / math.sqrt(2)
    assert figure.value == pytest.approx(sigma / 1.2, rel=1e-9)
    assert f"3 sigma {3 * sigma / 1.2 * 100:.3f} %" in figure.note


@pytest.mark.parametrize("bad", [MEASURED / "dc_cut_row", MEASURED / "dc_text", "missing"])
def test_bad_sample_file_fails(tmp_path, bad):
    folder = tmp_path / "sample_8" if bad == "missing" else bad
    samples = [check.Sample(7, MEASURED / "dc_1p2305"), check.Sample(8, folder),
               check.Sample(9, MEASURED / "dc_1p399")]
    result = Result()
    check.judge(spread_batch(tmp_path, 3), samples, result)
    assert result.figures == []
    assert len(result.failures) == 1 and "seed 8" in result.failures[0]


def test_sample_that_did_not_run_fails(tmp_path):
    samples = [check.Sample(7, MEASURED / "dc_1p2305"), check.Sample(8, tmp_path, "ngspice exited with 1")]
    result = Result()
    check.judge(spread_batch(tmp_path), samples, result)
    assert result.figures == []
    assert result.failures == ["vref_spread at tt, 27 C, 2 samples, seed 8: ngspice exited with 1"]


@pytest.mark.parametrize("cases", [("startup_19us", "startup_21us"), ("startup_21us", "startup_19us")])
def test_worst_startup_sample(tmp_path, cases):
    row = row_named("mismatch_startup")
    batch = check.Batch(row, SS, -40.0, (("cload", "2p"), ("ramp", "100u")), (7, 8), tmp_path)
    samples = [check.Sample(seed, MEASURED / case) for seed, case in zip((7, 8), cases)]
    result = Result()
    check.judge(batch, samples, result)
    (figure,) = result.figures
    assert figure.value == pytest.approx(21.0)
    assert figure.margin == pytest.approx(row.margin(21.0))
    assert figure.note.endswith(f"at seed {7 + cases.index('startup_21us')}")


def test_sample_folders_and_seeds(tmp_path):
    rows = [row_named("vref_spread"), row_named("mismatch_startup")]
    found = check.batches(rows, [TT, SS], 3, 7, tmp_path)
    folders = sorted(str(batch.sample_folder(seed).relative_to(tmp_path)) for batch in found
                     for seed in batch.seeds)
    assert folders == sorted([f"spread/{corner}/sample_{seed}" for corner in ("tt", "ss") for seed in (7, 8, 9)]
                             + [f"mismatch_startup/ss/m40_2p_100u/sample_{seed}" for seed in (7, 8, 9)])


def test_sample_deck_draws_mismatch(tmp_path):
    deck = check.sample_deck(ROOT / "benches" / "startup.sp", SS, SPEC.pdk, -40.0,
                             (("cload", "2p"), ("ramp", "100u")), [tmp_path / "bandgap.spice"], 12)
    lines = deck.splitlines()
    assert lines[0] == (ROOT / "benches" / "startup.sp").read_text().splitlines()[0]
    for line in (".param MC_MM_SWITCH=1", ".option seed=12", ".temp -40", ".param vdd=1.62",
                 ".param cload=2p", ".param ramp=100u", f".include {tmp_path / 'bandgap.spice'}"):
        assert line in lines
    assert lines.index(".temp -40") < lines.index(f".include {tmp_path / 'bandgap.spice'}") < lines.index(".end")


# ------------------------------------------------------------------------------
# Spread against signoff
# ------------------------------------------------------------------------------

CHECK_SPREAD = re.compile(r"^vref_spread\s+tt\s+27 C, 40 samples\s+\S+\s+-\s+<= 0\.006666\s+[-+]\S+\s+"
                          r"3 sigma (\S+) % of the mean, seeds (\d+) to (\d+)$", re.M)
SIGNOFF_SPREAD = re.compile(r"^row vref_spread, [\w ]+ on the schematic: (\S+) \(at most 0\.006666\) "
                            r"at tt, sigma/mean of 40 samples$", re.M)


@pytest.fixture(scope="module")
def signoff_spread_pct(tmp_path_factory):
    """3-sigma spread in % of signoff's 40 samples at tt, seeds 1 to 40."""
    work = tmp_path_factory.mktemp("signoff_spread")
    build = work / "build"
    subprocess.run([sys.executable, "-m", "tapsor.netlist", str(DESIGN), str(build)], cwd=ROOT, check=True)
    theirs = subprocess.run(["signoff", "sim", "signoff/bg_por.toml", "dc", "-D", f"build={build}", "--corner", "tt",
                             "--schematic", "--samples", "40", "-j", "2", "--out", str(work / "signoff")],
                            cwd=ROOT, capture_output=True, text=True)
    assert theirs.returncode == 0, theirs.stdout + theirs.stderr
    reference = SIGNOFF_SPREAD.findall(theirs.stdout)
    assert len(reference) == 1, theirs.stdout
    return 3 * float(reference[0]) * 100


def check_spread_pct(tmp_path, seed):
    folder = run_folder(tmp_path)
    ours = subprocess.run([sys.executable, "-m", "tapsor.cli", "check", str(folder), "--mc", "40", "--seed", str(seed),
                           "--corners", "tt", "--jobs", "2"], cwd=ROOT, capture_output=True, text=True)
    assert ours.returncode in (0, 1), ours.stderr
    assert "\nfailures\n" not in ours.stdout, ours.stdout
    found = CHECK_SPREAD.findall(ours.stdout)
    assert len(found) == 1, ours.stdout
    spread, first, last = found[0]
    assert (int(first), int(last)) == (seed, seed + 39)
    return float(spread)


def test_spread_matches_signoff(tmp_path, signoff_spread_pct):
    # check draws seeds 7 to 46 and signoff seeds 1 to 40
    spread_pct = check_spread_pct(tmp_path, 7)
    print(f"check 3 sigma {spread_pct:.4f} %, signoff 3 sigma {signoff_spread_pct:.4f} %")
    assert abs(spread_pct - signoff_spread_pct) <= SPREAD_TOLERANCE * signoff_spread_pct


def test_spread_equals_signoff_on_the_same_seeds(tmp_path, signoff_spread_pct):
    # Both print the 3-sigma spread to three decimals of a percent
    spread_pct = check_spread_pct(tmp_path, 1)
    assert spread_pct == pytest.approx(signoff_spread_pct, abs=0.0006)
