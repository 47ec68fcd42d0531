# ==============================================================================
# check.py  Characterisation of a sized design with mismatch
# ==============================================================================

import itertools
import math
import shutil
import statistics
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

from . import characterise, netlist, simulate
from . import spec as specification
from .characterise import CharacteriseError, Figure, Result

DESIGN        = Path("designs") / "bg_por.toml"
BENCHES       = characterise.PACKAGE_ROOT / "benches"
MIN_SAMPLES   = 2
SPREAD        = "sigma/mean"
EVERY_SAMPLE  = ""
BAD_INPUT     = 2
UNMET         = 1
FOOTER        = "These are design-time figures of the schematic, not a sign-off."


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def temperatures(text):
    try:
        return specification.temperatures(text)
    except specification.SpecError as error:
        raise CheckError(f"--temps: {error}")


def read_run(run_dir):
    """The design file of a run folder and the specification it names."""
    run = Path(run_dir)
    if not run.is_dir():
        raise CheckError(f"{run}: no such run folder")
    design_path = run / DESIGN
    if not design_path.is_file():
        raise CheckError(f"{run}: the run folder holds no design {DESIGN}")
    try:
        design = netlist.read_design(design_path)
    except (ValueError, OSError) as error:
        raise CheckError(str(error))
    name = design.get("spec")
    if not isinstance(name, str) or not name:
        raise CheckError(f"{design_path}: no spec key naming the specification")
    try:
        spec = specification.load(specification.design_spec_path(name))
    except specification.SpecError as error:
        raise CheckError(str(error))
    return design_path, spec


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    seed:   int
    folder: Path
    error:  str = ""


@dataclass(frozen=True)
class Batch:
    """The samples of one mismatch row at one corner and condition."""
    row:    object
    corner: object
    temp:   float
    params: tuple
    seeds:  tuple
    folder: Path

    @property
    def condition(self):
        parts = [f"{self.temp:g} C"]
        parts += [f"{name} {value}" for name, value in self.params]
        parts.append(f"{len(self.seeds)} samples")
        return ", ".join(parts)

    def sample_folder(self, seed):
        return self.folder / f"sample_{seed}"


def text_of(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def conditions(row, corner):
    """Every combination of the row's conditions: a temperature and its parameters."""
    temps = row.at.get("temp", [corner.temp])
    names = sorted(name for name in row.at if name != "temp")
    choices = [row.at[name] if isinstance(row.at[name], list) else [row.at[name]] for name in names]
    found = []
    for temp in (temps if isinstance(temps, list) else [temps]):
        for values in itertools.product(*choices):
            found.append((float(temp), tuple((name, text_of(value)) for name, value in zip(names, values))))
    return found


def area(row):
    return "spread" if row.bench == "dc" else row.name


def batches(rows, corners, count, seed, folder):
    seeds = tuple(range(seed, seed + count))
    found = []
    for row in rows:
        for corner in corners:
            if corner.name not in row.corners:
                continue
            for temp, params in conditions(row, corner):
                where = Path(folder) / area(row) / corner.name
                if row.at:
                    label = [characterise.temperature_label(temp), *(value for _, value in params)]
                    where = where / "_".join(label)
                found.append(Batch(row, corner, temp, params, seeds, where))
    return found


def sample_deck(bench, corner, pdk, temp, params, cells, seed):
    """The bench as sign-off runs one mismatch sample of it."""
    includes = "\n".join(f".include {path}" for path in cells)
    return characterise.bench_deck(bench, corner, pdk, temp, params, includes, seed=seed, mismatch=True)


def sample_values(batch, samples, result):
    """The row's figure of every sample, or None when any sample failed."""
    row, corner = batch.row, batch.corner.name
    values, failed = [], False
    for sample in samples:
        where = f"{row.name} at {corner}, {batch.condition}, seed {sample.seed}"
        if sample.error:
            result.failures.append(f"{where}: {sample.error}")
            failed = True
            continue
        try:
            code, figures, message = characterise.measure(row.bench, sample.folder)
        except (CharacteriseError, OSError, ValueError) as error:
            code, figures, message = 1, {}, f"the measure crashed ({error})"
        value = figures.get(row.figure)
        if code != 0 or value is None or message:
            reason = message.splitlines()[0] if message else f"the measure printed no {row.figure}"
            result.failures.append(f"{where}: {reason}")
            failed = True
        elif not math.isfinite(value):
            result.failures.append(f"{where}: {row.figure} is {value}")
            failed = True
        else:
            values.append(value)
    return None if failed else values


def judge(batch, samples, result):
    """The row's figure over the samples of one batch, into result."""
    row, corner = batch.row, batch.corner.name
    values = sample_values(batch, samples, result)
    if values is None:
        return
    seeds = [sample.seed for sample in samples]
    if row.statistic == SPREAD:
        if len(values) < MIN_SAMPLES:
            result.failures.append(f"{row.name} at {corner}: {len(values)} sample, a spread needs {MIN_SAMPLES}")
            return
        value = statistics.stdev(values) / statistics.fmean(values)
        note = f"3 sigma {3 * value * 100:.3f} % of the mean, seeds {seeds[0]} to {seeds[-1]}"
    else:
        margins = [row.margin(value) for value in values]
        worst = margins.index(min(margins))
        value = values[worst]
        note = f"worst of seeds {seeds[0]} to {seeds[-1]} at seed {seeds[worst]}"
    result.figures.append(Figure(row.name, corner, batch.condition, value, row.margin(value), note))


def run_sample(batch, seed, pdk, cells):
    folder = batch.sample_folder(seed)
    deck = sample_deck(BENCHES / f"{batch.row.bench}.sp", batch.corner, pdk, batch.temp, batch.params,
                       cells, seed)
    simulate.run(deck, folder, name=batch.row.bench)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def split_rows(spec, corners):
    """Nominal rows, mismatch rows, and the rows left out with their reasons."""
    scored, skipped = characterise.scored_rows(spec)
    names = [corner.name for corner in corners]
    nominal, mismatch = [], []
    for row in scored:
        if not any(name in row.corners for name in names):
            skipped.append((row.name, f"none of its corners ({', '.join(row.corners)}) is selected"))
        elif row.samples and row.statistic not in (SPREAD, EVERY_SAMPLE):
            skipped.append((row.name, f"the statistic {row.statistic} is not computed here"))
        elif row.samples:
            mismatch.append(row)
        else:
            nominal.append(row)
    return nominal, mismatch, skipped


def cell_files(netlists):
    paths = [Path(netlists).resolve() / "cells" / f"{name}.spice" for name in characterise.CELLS]
    for path in paths:
        if not path.is_file():
            raise CheckError(f"no netlist {path}")
    return paths


def run_all(spec, corners, temps, netlists, folder, mismatch, count, seed, jobs):
    """The nominal runs and every mismatch sample, at most jobs ngspice runs at once."""
    cells = cell_files(netlists)
    planned = batches(mismatch, corners, count, seed, folder)

    # The nominal study runs on its own threads, so it holds its share of the
    # slots until it returns and the samples wait for free ones.
    slots = threading.Semaphore(jobs)
    share = max(1, min(jobs, len(corners)))
    for _ in range(share):
        slots.acquire()
    nominal = {}

    def study():
        try:
            nominal["result"] = characterise.characterise(spec, corners, temps, netlists, folder / "nominal",
                                                          share, stand_ins=False, steps=characterise.BENCH_STEPS)
        except BaseException as error:
            nominal["error"] = error
        finally:
            for _ in range(share):
                slots.release()

    thread = threading.Thread(target=study)
    thread.start()

    def sample(batch, seed):
        with slots:
            run_sample(batch, seed, spec.pdk, cells)

    jobs_of = [(batch, seed) for batch in planned for seed in batch.seeds]
    outcomes = characterise.parallel([lambda batch=batch, seed=seed: sample(batch, seed)
                                      for batch, seed in jobs_of], jobs)
    thread.join()

    error = nominal.get("error")
    if isinstance(error, CharacteriseError):
        result = Result(failures=[f"nominal runs: {error}"])
    elif error is not None:
        raise error
    else:
        result = nominal["result"]

    errors = {(id(batch), seed): outcome for (batch, seed), outcome in zip(jobs_of, outcomes)}
    for batch in planned:
        samples = []
        for seed in batch.seeds:
            outcome = errors[(id(batch), seed)]
            message = str(outcome) if isinstance(outcome, Exception) else ""
            samples.append(Sample(seed, batch.sample_folder(seed), message))
        judge(batch, samples, result)
    return result


def uncovered(rows, corners, result):
    """A failure for each row and corner that gave neither a figure nor a failure."""
    for row in rows:
        for corner in corners:
            if corner.name not in row.corners:
                continue
            if any(figure.row == row.name and figure.corner == corner.name for figure in result.figures):
                continue
            mentioned = (f"{row.name} at {corner.name}", f"corner {corner.name}:", "nominal runs:")
            if not any(failure.startswith(mentioned) for failure in result.failures):
                result.failures.append(f"{row.name} at {corner.name}: no figure was characterised")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def met(figure):
    return math.isfinite(figure.margin) and figure.margin >= 0


def severity(figure):
    return figure.margin if math.isfinite(figure.margin) else -math.inf


def ordered(rows, corners, figures):
    row_index = {row.name: number for number, row in enumerate(rows)}
    corner_index = {corner.name: number for number, corner in enumerate(corners)}
    return sorted(figures, key=lambda figure: (row_index.get(figure.row, len(row_index)),
                                               corner_index.get(figure.corner, len(corner_index))))


def columns(lines):
    widths = [max(len(line[number]) for line in lines) for number in range(len(lines[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def table(rows, corners, result):
    units = {row.name: row.unit or "-" for row in rows}
    limits = {row.name: row.limit_text() for row in rows}
    figures = ordered(rows, corners, result.figures)
    lines = []

    # Figures
    body = [("row", "corner", "condition", "figure", "unit", "limit", "margin", "note")]
    for figure in figures:
        body.append((figure.row, figure.corner, figure.condition, f"{figure.value:.6g}",
                     units.get(figure.row, "-"), limits.get(figure.row, "-"), f"{figure.margin:+.3f}",
                     figure.note))
    lines += columns(body) if figures else ["no figure was characterised"]

    # Worst margin of each row
    worst = {}
    for figure in figures:
        if figure.row not in worst or severity(figure) < severity(worst[figure.row]):
            worst[figure.row] = figure
    if worst:
        lines += ["", "worst margin of each row"]
        lines += columns([(figure.row, f"{figure.margin:+.3f}", "met" if met(figure) else "UNMET",
                           f"{figure.corner}, {figure.condition}") for figure in worst.values()])

    if result.skipped:
        lines += ["", "rows not characterised"]
        lines += columns([(name, reason) for name, reason in result.skipped])

    if result.failures:
        lines += ["", "failures"]
        lines += [f"  {failure}" for failure in result.failures]

    lines += ["", FOOTER]
    return lines


def status(result):
    if result.failures or not result.figures:
        return UNMET
    return 0 if all(met(figure) for figure in result.figures) else UNMET


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def prepare(args):
    """Every input of the command, checked before the run folder is written."""
    if args.mc < MIN_SAMPLES:
        raise CheckError(f"--mc {args.mc}: a spread needs at least {MIN_SAMPLES} samples")
    if args.seed < 1:
        raise CheckError(f"--seed {args.seed}: the first seed must be 1 or more")
    if args.jobs is not None and args.jobs < 1:
        raise CheckError(f"--jobs {args.jobs} must be at least 1")
    temps = temperatures(args.temps)
    design_path, spec = read_run(args.run_dir)
    try:
        corners = spec.corners if args.corners is None else spec.select(args.corners)
    except specification.SpecError as error:
        raise CheckError(str(error))
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    return design_path, spec, corners, temps


def command(args):
    try:
        design_path, spec, corners, temps = prepare(args)
    except CheckError as error:
        print(f"tapsor check: {error}", file=sys.stderr)
        return BAD_INPUT

    folder = Path(args.run_dir) / "check"
    netlists = folder / "netlists"
    try:
        characterise.render(design_path, netlists)
    except CharacteriseError as error:
        print(f"tapsor check: {error}", file=sys.stderr)
        return BAD_INPUT

    nominal, mismatch, skipped = split_rows(spec, corners)
    jobs = characterise.workers(args.jobs)

    # Old samples would be read as new ones where a run writes nothing
    for name in ("nominal", *(area(row) for row in mismatch)):
        shutil.rmtree(folder / name, ignore_errors=True)

    names = ", ".join(corner.name for corner in corners)
    print(f"{design_path}: corners {names}, {args.mc} mismatch samples of seeds {args.seed} to "
          f"{args.seed + args.mc - 1}, {jobs} ngspice runs at once", flush=True)
    try:
        result = run_all(spec, corners, temps, netlists, folder, mismatch, args.mc, args.seed, jobs)
    except CheckError as error:
        result = Result(failures=[str(error)])
    result.skipped = [(name, reason) for name, reason in skipped]
    uncovered(nominal + mismatch, corners, result)
    if not result.figures and not result.failures:
        result.failures.append("no row was characterised")

    print()
    for line in table(spec.rows, corners, result):
        print(line)
    return status(result)
