# ==============================================================================
# optimise.py  The optuna study over corners and temperatures
# ==============================================================================

import shutil
import socket
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import characterise, circuit, design as core_design, devices, netlist, opamp
from .netlist import read_design

STUDY_NAME  = "bg_por"
DESIGN_FILE = Path("designs") / "bg_por.toml"
START_FILE  = "start.toml"
GRID_UM     = 0.01
LENGTH_GRID_UM = 0.005

# The sampler's random start is 8 trials, short of optuna's 10, because a
# trial costs minutes of simulation.
STARTUP_TRIALS = 8


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Search space
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Scale:
    """A size scaled from the start design by a factor, on a grid."""
    section: str
    key:     str
    low:     float = 0.5
    high:    float = 2.0
    grid:    float = GRID_UM


@dataclass(frozen=True)
class Step:
    """A count moved from the start design by whole steps."""
    section: str
    key:     str
    low:     int
    high:    int
    step:    int = 1


SPACE = (
    Step("core", "a", -1, 2, 2),
    Scale("core", "ratio", 0.98, 1.02, 0.0),
    Step("core", "tap_units", -3, 6, 2),
    Scale("opamp", "pair_w_um"),
    Scale("opamp", "pair_l_um"),
    Step("opamp", "tail_units", -1, 1),
    Scale("opamp", "source_w_um"),
    Scale("opamp", "source_l_um"),
    Scale("opamp", "mirror_w_um"),
    Scale("opamp", "mirror_l_um"),
    Scale("opamp", "driver_w_um"),
    Scale("opamp", "driver_l_um"),
    Step("opamp", "cap_units", -4, 4),
    Step("opamp", "zero_units", -1, 2),
    Step("bias", "resistor_units", -10, 10, 2),
    Scale("startup", "start_w_um"),
    Scale("startup", "start_l_um"),
    Scale("startup", "kick_w_um"),
    Scale("startup", "kick_l_um"),
    Step("startup", "pullup_units", -4, 4),
)


def parameter_name(item):
    return f"{item.section}.{item.key}"


def suggest(trial, item):
    name = parameter_name(item)
    if isinstance(item, Step):
        return trial.suggest_int(name, item.low, item.high)
    return trial.suggest_float(name, item.low, item.high, log=True)


def start_parameters():
    return {parameter_name(item): (0 if isinstance(item, Step) else 1.0) for item in SPACE}


def on_grid(value, grid):
    return round(round(value / grid) * grid, 6)


def kit_limits(key, value):
    if circuit.mos_length(key):
        return min(max(value, circuit.LENGTH_RANGE_UM[0]), circuit.LENGTH_RANGE_UM[1])
    if circuit.mos_width(key):
        return max(value, circuit.WIDTH_MIN_UM)
    return value


def apply(start, parameters):
    """The design tables of a point of the search space."""
    tables = {name: (dict(value) if isinstance(value, dict) else value) for name, value in start.items()}
    core, resistor = tables["core"], tables["resistor"]
    a0, b0 = start["core"]["a"], start["core"]["b"]

    # Core: a in even steps with the unit length scaled to keep R3, b from the ratio
    a = a0 + 2 * parameters["core.a"]
    ratio = b0 / a0 * parameters["core.ratio"]
    b = 2 * max(1, round(ratio * a / 2))
    tap = start["core"]["tap_units"] + 2 * parameters["core.tap_units"]
    if not 2 <= tap < b:
        raise StudyError(f"tap_units {tap} does not fit b = {b}")
    core.update(a=a, b=b, tap_units=tap, quantised_ratio=b / a,
                quantisation_pct=(b / a / core["r_ratio"] - 1) * 100, tap_fraction=tap / b)
    resistor["length_um"] = on_grid(start["resistor"]["length_um"] * a0 / a, LENGTH_GRID_UM)

    # Circuit sizes
    for item in SPACE:
        if item.section == "core":
            continue
        section = tables[item.section]
        base = start[item.section][item.key]
        value = parameters[parameter_name(item)]
        if isinstance(item, Step):
            section[item.key] = max(1, base + item.step * value)
        elif item.key in ("pair_w_um", "driver_w_um"):
            fingers = section[item.key.replace("_w_um", "_fingers")]
            section[item.key] = on_grid(base * value / fingers, GRID_UM) * fingers
        else:
            section[item.key] = kit_limits(item.key, on_grid(base * value, item.grid))
    for name in circuit.SECTIONS:
        circuit.read_section(name, tables[name])
    return tables


# ------------------------------------------------------------------------------
# Start design
# ------------------------------------------------------------------------------

def analysis_start(spec, folder, jobs=1):
    """Core from the analysis, op-amp from tapsor.opamp, bias and start-up as drawn."""
    solved = core_design.size_bandgap(n=spec.n, vdd=spec.vdd, spec=spec.path, workdir=Path(folder) / "core")
    tables = core_design.tables_of(solved)
    core = opamp.Core(vref=solved.vref_pred, current=solved.current_27c, unit_ohm=solved.unit_ohm,
                      unit_width_um=solved.width_um, unit_length_um=solved.length_um,
                      a=solved.a, b=solved.b, tap_units=solved.tap_units)
    bias = opamp.read_bias(tables["bias"])
    tables["opamp"] = opamp.propose(spec, core, bias, tables["opamp"], Path(folder) / "opamp", workers=jobs)
    return tables


def file_start(path):
    """The tables of a design file, as the start of a study."""
    design = read_design(path)
    try:
        tables = {key: design[key] for key in ("spec", "n", "vdd", "pnp")}
        tables["corner"] = "tt"
        tables["core"] = {key: design["core"][key] for key in core_design.CORE_KEYS}
        tables["resistor"] = {key: design["resistor"][key] for key in core_design.RESISTOR_KEYS}
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path}: the design has no {error}")
    for name in circuit.SECTIONS:
        tables[name] = circuit.read_section(name, design.get(name))
    return tables


# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

def describe(figure, rows):
    unit = next((row.unit for row in rows if row.name == figure.row), "")
    return f"{figure.row} at {figure.corner}, {figure.condition}: {figure.value:.6g} {unit}".rstrip()


def evaluate(spec, corners, temps, tables, folder, jobs):
    """Result of one design; a design that cannot be drawn or run fails."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    design_path = folder / "design.toml"
    core_design.write_text(core_design.design_text(tables, "tapsor size (one trial)"), design_path)
    try:
        characterise.render(design_path, folder)
    except characterise.CharacteriseError as error:
        return characterise.Result(failures=[f"netlists: {error}"])
    return characterise.characterise(spec, corners, temps, folder, folder / "runs", jobs)


def run_name(out):
    return f"{socket.gethostname()}:{Path(out).resolve()}"


def objective(spec, corners, temps, start, out, jobs):
    rows = list(spec.rows)

    def run(trial):
        trial.set_user_attr("run", run_name(out))
        try:
            tables = apply(start, {parameter_name(item): suggest(trial, item) for item in SPACE})
        except (StudyError, circuit.CircuitError) as error:
            result = characterise.Result(failures=[f"sizes: {error}"])
        else:
            result = evaluate(spec, corners, temps, tables, out / "trials" / f"{trial.number:04d}", jobs)
        worst = result.worst()
        trial.set_user_attr("failures", result.failures[:20])
        trial.set_user_attr("failed", len(result.failures))
        trial.set_user_attr("worst", describe(worst, rows) if worst else "")
        trial.set_user_attr("figures", [[f.row, f.corner, f.condition, f.value, f.margin] for f in result.figures])
        return result.score
    return run


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def open_study(storage, seed, settings, run=None):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP_TRIALS)
    study = optuna.create_study(study_name=STUDY_NAME, storage=storage, direction="maximize",
                                sampler=sampler, load_if_exists=True)
    stored = study.user_attrs.get("settings")
    if stored is None:
        study.set_user_attr("settings", settings)
        study.enqueue_trial(start_parameters())
    elif stored != settings:
        changed = ", ".join(key for key in settings if stored.get(key) != settings[key])
        raise StudyError(f"the study in {storage} was run with other settings ({changed}); "
                         "give another run folder or storage")

    # A trial of this run folder that was running when the last run stopped
    # is closed as failed, and a new trial takes its place. Trials of other
    # workers on a shared storage are left running.
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        if trial.user_attrs.get("run") == run:
            study._storage.set_trial_state_values(trial._trial_id, optuna.trial.TrialState.FAIL)
    return study


def completed(study):
    import optuna
    return study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))


def size(spec, corners, temps, out, trials, seed, jobs=None, storage=None, start=None, echo=print):
    """Run the study and write the best design and its netlists into out."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = characterise.workers(jobs)
    storage = storage or f"sqlite:///{out / 'study.db'}"
    settings = {"spec": str(Path(spec.path).resolve()), "corners": [c.name for c in corners],
                "temps": list(temps), "seed": seed, "start": str(Path(start).resolve()) if start else "analysis"}

    # Start design, kept in the run folder so that a resumed run starts alike
    start_path = out / START_FILE
    if not start_path.is_file():
        tables = file_start(start) if start else analysis_start(spec, out / "start", jobs)
        core_design.write_text(core_design.design_text(tables, "tapsor size (start design)"), start_path)
    start_tables = file_start(start_path)

    study = open_study(storage, seed, settings, run_name(out))
    done = len(completed(study))
    if done:
        echo(f"tapsor size: resuming the study in {storage} after {done} trials")

    # Printed once optuna has stored the trial, so that a run stopped after
    # a line resumes after that trial
    def report(study, trial):
        if trial.user_attrs.get("failed"):
            what = f"failed ({trial.user_attrs['failures'][0]})"
        else:
            what = trial.user_attrs.get("worst", "")
        echo(f"trial {trial.number}: score {trial.value:.4f}, worst {what}; best so far {study.best_value:.4f}",
             flush=True)

    remaining = max(0, trials - done)
    if remaining:
        study.optimize(objective(spec, corners, temps, start_tables, out, jobs), n_trials=remaining,
                       callbacks=[report])
    return summary(study, spec, corners, temps, start_tables, out, echo)


def summary(study, spec, corners, temps, start, out, echo):
    finished = completed(study)
    failed = [trial for trial in finished if trial.value is None or trial.value <= characterise.FAILED_SCORE]
    echo(f"tapsor size: {len(finished)} trials, {len(failed)} failed to draw, simulate, converge or start up")
    for name, reason in characterise.scored_rows(spec)[1]:
        echo(f"  not scored: {name} ({reason})")
    good = [trial for trial in finished if trial not in failed]
    if not good:
        raise StudyError("every trial failed, so no design is written")
    best = max(good, key=lambda trial: trial.value)
    echo(f"tapsor size: best trial {best.number}, worst margin {best.value:.4f} ({best.user_attrs['worst']})")

    tables = apply(start, best.params)
    tables["resistor"].update(resistor_ohms(spec, tables, out / "resistor"))
    tables["study"] = {
        "trial": best.number, "trials": len(finished), "failed": len(failed), "seed": study.user_attrs["settings"]["seed"],
        "score": round(best.value, 6), "worst": best.user_attrs["worst"],
        "corners": ",".join(corner.name for corner in corners), "temps": ",".join(f"{t:g}" for t in temps),
    }
    notes = ["The [core] figures r_ratio, tap_fraction_need, current_27c, vref_pred, tc_pred_ppm,",
             "tc_least_ppm and offset_gain are the analysis figures of the start design."]
    text = core_design.design_text(tables, "tapsor size", notes)
    path = out / DESIGN_FILE
    core_design.write_text(text, path)
    netlist.render(path, out)
    echo(f"tapsor size: wrote {path} and its netlists in {out / 'cells'}")
    return best


def resistor_ohms(spec, tables, folder):
    """Unit, R3 and R1 resistance at 27 C, tt, of the drawn unit."""
    resistor, core = tables["resistor"], tables["core"]
    curve = devices.resistor_curve(spec.corner("tt"), spec.pdk, folder, resistor["width_um"],
                                   resistor["length_um"])
    unit = float(numpy.interp(core_design.NOMINAL_C, devices.TEMPS, curve))
    return {"unit_ohm": unit, "r3_ohm": core["a"] * unit, "r1_ohm": core["b"] * unit}
