# ==============================================================================
# test_size.py  The study of tapsor size
# ==============================================================================

import os
import re
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

import optuna
import pytest

from tapsor import characterise, circuit, design, netlist, optimise, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "bg_por.toml"
START = ROOT / "tests" / "cases" / "size" / "start.toml"
PROGRESS = re.compile(r"^trial (\d+): score (-?\d+\.\d{4}), worst (.+); best so far (-?\d+\.\d{4})$")


def tapsor(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "tapsor.cli", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def progress(stdout):
    return [PROGRESS.match(line) for line in stdout.splitlines() if line.startswith("trial ")]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,nokit"], "unknown corner 'nokit'"),
    (["--corners", "tt,tt"], "named twice"),
    (["--temps", "-40,warm"], "temperature 'warm' is not a number"),
    (["--temps", "27,nan"], "temperature 'nan' is not a number"),
    (["--trials", "0"], "--trials 0 must be at least 1"),
])
def test_bad_option_leaves_no_run_folder(tmp_path, arguments, message):
    out = tmp_path / "bg"
    result = tapsor("size", SPEC, "-o", out, *arguments)
    assert result.returncode == 2
    assert message in result.stderr
    assert not out.exists()


def test_missing_spec_fails(tmp_path):
    result = tapsor("size", tmp_path / "absent.toml", "-o", tmp_path / "bg")
    assert result.returncode == 2
    assert "no such specification" in result.stderr
    assert not (tmp_path / "bg").exists()


def test_garbled_spec_fails(tmp_path):
    garbled = tmp_path / "specs" / "bg_por.toml"
    garbled.parent.mkdir()
    garbled.write_text(SPEC.read_text().replace("n              = 8", "n = = 8"))
    result = tapsor("size", garbled, "-o", tmp_path / "bg")
    assert result.returncode == 2
    assert "not a valid TOML specification" in result.stderr
    assert not (tmp_path / "bg").exists()


def test_garbled_start_design_fails(tmp_path):
    start = tmp_path / "start.toml"
    start.write_text(START.read_text().replace("n    = 8", "n    = eight"))
    result = tapsor("size", SPEC, "--start", start, "-o", tmp_path / "bg")
    assert result.returncode == 2
    assert "not valid TOML" in result.stderr
    assert not (tmp_path / "bg").exists()


def test_ngspice_missing_from_path_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = tapsor("size", SPEC, "-o", tmp_path / "bg", env=env)
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "bg").exists()


# ------------------------------------------------------------------------------
# Temperatures and search space
# ------------------------------------------------------------------------------

def test_temperature_list():
    assert spec.temperatures("-40,27,125") == [-40.0, 27.0, 125.0]
    for text in ("", "27,", "27,27", "inf", "27;125"):
        with pytest.raises(spec.SpecError):
            spec.temperatures(text)


def test_start_point_gives_the_start_design():
    start = optimise.file_start(START)
    tables = optimise.apply(start, optimise.start_parameters())
    for name in ("resistor", *circuit.SECTIONS):
        assert tables[name] == start[name], name
    assert tables["core"] == pytest.approx(start["core"], rel=1e-3)


def test_core_steps_keep_r3_and_the_ratio():
    start = optimise.file_start(START)
    parameters = dict(optimise.start_parameters(), **{"core.a": 1, "core.ratio": 1.0})
    tables = optimise.apply(start, parameters)
    core, resistor = tables["core"], tables["resistor"]
    assert core["a"] == 16
    assert core["b"] == 158
    assert resistor["length_um"] == pytest.approx(15.81 * 14 / 16, abs=0.005)
    assert core["tap_fraction"] == pytest.approx(24 / 158)


def test_tap_past_b_is_refused():
    start = optimise.file_start(START)
    start["core"]["tap_units"] = start["core"]["b"] - 2
    with pytest.raises(optimise.StudyError, match="does not fit"):
        optimise.apply(start, dict(optimise.start_parameters(), **{"core.tap_units": 6}))


def test_sizes_stay_inside_the_kit():
    start = optimise.file_start(START)
    wide = {parameter: (item.high if isinstance(item, optimise.Scale) else 0)
            for parameter, item in zip(optimise.start_parameters(), optimise.SPACE)}
    tables = optimise.apply(start, wide)
    assert tables["startup"]["start_l_um"] == circuit.LENGTH_RANGE_UM[1]
    assert tables["opamp"]["pair_w_um"] == pytest.approx(160.0)
    assert optimise.kit_limits("start_w_um", 0.3) == circuit.WIDTH_MIN_UM
    assert optimise.kit_limits("driver_l_um", 0.1) == circuit.LENGTH_RANGE_UM[0]
    assert optimise.kit_limits("zero_l_um", 40.0) == 40.0


# ------------------------------------------------------------------------------
# Scores
# ------------------------------------------------------------------------------

def test_trial_that_cannot_be_drawn_scores_worst(tmp_path):
    loaded = spec.load(SPEC)
    tables = optimise.file_start(START)
    tables["core"]["tap_units"] = 23
    result = optimise.evaluate(loaded, loaded.select("tt"), [27.0], tables, tmp_path / "trial", 1)
    assert result.failures and result.failures[0].startswith("netlists:")
    assert result.score == characterise.FAILED_SCORE


def test_resuming_with_other_settings_is_refused(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    optimise.open_study(storage, 7, {"corners": ["tt"], "temps": [27.0]})
    with pytest.raises(optimise.StudyError, match="corners"):
        optimise.open_study(storage, 7, {"corners": ["tt", "ss"], "temps": [27.0]})


# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

def test_study_of_three_trials_over_two_corners(tmp_path):
    out = tmp_path / "bg"
    result = tapsor("size", SPEC, "--corners", "tt,ss", "--temps", "27", "--trials", "3", "--jobs", "2", "-o", out)
    assert result.returncode == 0, result.stderr

    lines = progress(result.stdout)
    assert all(lines), result.stdout
    assert [int(line.group(1)) for line in lines] == [0, 1, 2]
    scores = [float(line.group(2)) for line in lines]
    assert [float(line.group(4)) for line in lines] == [max(scores[:k + 1]) for k in range(3)]
    failed = sum(score == characterise.FAILED_SCORE for score in scores)
    assert f"3 trials, {failed} failed" in result.stdout

    written = out / "designs" / "bg_por.toml"
    text = written.read_text()
    assert "# Written by tapsor size from specs/bg_por.toml; do not edit by hand." in text
    sized = tomllib.loads(text)
    assert sized["study"]["trials"] == 3
    assert sized["study"]["score"] == pytest.approx(max(scores), abs=1e-4)
    assert sized["study"]["corners"] == "tt,ss"
    netlist.read_design(written)
    for cell in characterise.CELLS:
        assert (out / "cells" / f"{cell}.spice").is_file()
    assert (out / "study.db").is_file()


def test_interrupted_study_resumes(tmp_path):
    out = tmp_path / "bg"
    storage = f"sqlite:///{tmp_path / 'shared.db'}"
    arguments = [sys.executable, "-m", "tapsor.cli", "size", str(SPEC), "--corners", "tt", "--temps", "27",
                 "--trials", "3", "--jobs", "1", "--storage", storage, "-o", str(out)]

    # Stop the first run once its first trial is reported
    first = subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT,
                             start_new_session=True)
    for line in first.stdout:
        if line.startswith("trial 0:"):
            break
    os.killpg(first.pid, signal.SIGKILL)
    first.wait()
    assert not (out / "designs" / "bg_por.toml").exists()

    second = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    assert second.returncode == 0, second.stderr
    assert "resuming the study" in second.stdout
    numbers = [int(line.group(1)) for line in progress(second.stdout)]
    assert 0 not in numbers and len(numbers) == 2

    study = optuna.load_study(study_name=optimise.STUDY_NAME, storage=storage)
    states = [trial.state for trial in study.trials]
    assert states.count(optuna.trial.TrialState.COMPLETE) == 3
    assert set(states) <= {optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL}
    assert (out / "designs" / "bg_por.toml").is_file()
    assert not (out / "study.db").exists()


def test_resume_leaves_other_workers_trials_running(tmp_path):
    storage = f"sqlite:///{tmp_path / 'shared.db'}"
    settings = {"corners": ["tt"], "temps": [27.0]}
    study = optimise.open_study(storage, 7, settings, "host:/runs/one")
    for run in ("host:/runs/one", "host:/runs/two"):
        trial = study.ask()
        trial.set_user_attr("run", run)
    study = optimise.open_study(storage, 7, settings, "host:/runs/one")
    states = {trial.user_attrs["run"]: trial.state for trial in study.trials}
    assert states == {"host:/runs/one": optuna.trial.TrialState.FAIL,
                      "host:/runs/two": optuna.trial.TrialState.RUNNING}
