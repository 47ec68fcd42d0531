# ==============================================================================
# bench_size.py  Time of a study trial against per-condition runs
# ==============================================================================

import argparse
import re
import shutil
import statistics
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from tapsor import characterise, simulate, spec as specification

TEMPS         = (-40.0, 27.0, 125.0)
HEADER_RUNS   = 5
HEADER_CORNER = "tt"
LIBRARY       = "libs.tech/combined/sky130.lib.spice"
ECHO          = re.compile(r'^echo "(\w+) = ')


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    plan: characterise.Plan
    sign: int = 0


# ------------------------------------------------------------------------------
# Combined library header
# ------------------------------------------------------------------------------

# The library's corner sections carry the kit's own res and cap corners, not
# the levels of the specification table. Its ss section loads
# parameters_res_nom and parameters_cap_nom where the table holds ss at res
# high and cap high, so only the run time of these decks is used, never their
# figures.

def library_path(pdk):
    path = Path(pdk) / LIBRARY
    if not path.is_file():
        raise BenchError(f"the kit has no combined library at {path}")
    return path


def section(corner, mismatch=False):
    return f"{corner.process}_mm" if mismatch else corner.process


def combined_header(corner, pdk, seed=1, mismatch=False):
    """Model header of one corner from a section of the combined library."""
    path = library_path(pdk)
    name = section(corner, mismatch)
    if not re.search(rf"^\.lib\s+{re.escape(name)}\s*$", path.read_text(errors="replace"), re.MULTILINE):
        raise BenchError(f"corner {corner.name}: {path} has no section {name}")
    lines = [
        f"* corner {corner.name}: section {name} of the combined library, {corner.vdd:g} V",
        f".lib {path} {name}",
        f".option seed={int(seed)}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def split(plan):
    """One plan a condition of a corner's plan."""
    corner = plan.corner
    supplies = {"line_vdd": plan.line_vdd, "current_vdd": plan.current_vdd}
    found = []
    if plan.tc:
        found.append(Condition("tc", characterise.Plan(corner, tc=True)))
    for temp, ramp in plan.startup:
        found.append(Condition(characterise.folder_name("startup", temp, ramp),
                               characterise.Plan(corner, startup=[(temp, ramp)])))
    for kind in ("psrr", "loop", "line", "current"):
        for temp in getattr(plan, kind):
            found.append(Condition(characterise.folder_name(kind, temp),
                                   characterise.Plan(corner, **{kind: [temp]}, **supplies)))
    for temp, ramp in plan.offset:
        for sign, side in ((1, "plus"), (-1, "minus")):
            found.append(Condition(characterise.folder_name(f"offset_{side}", temp, ramp),
                                   characterise.Plan(corner, offset=[(temp, ramp)]), sign))
    if plan.spread:
        found.append(Condition("mismatch", characterise.Plan(corner, spread=True)))
    return found


def condition_control(condition, circuits=None):
    """Control lines of one condition and the files it writes."""
    lines, _ = characterise.control(condition.plan, circuits)

    # control() runs both sides of an offset in one deck, so the other side's
    # blocks are cut out here, each up to the blank line that starts it. A
    # side keeps its started reference, the line that sources the start-up
    # circuit and its start-up run.
    if condition.sign:
        mark = "* offset +" if condition.sign > 0 else "* offset -"
        blocks, block = [], []
        for line in lines:
            if line == "" and block:
                blocks.append(block)
                block = []
            block.append(line)
        blocks.append(block)
        kept = [block for block in blocks if len(block) > 1 and block[1].startswith(mark)]
        if len(kept) != 2:
            raise BenchError(f"{condition.plan.corner.name}/{condition.name}: "
                             f"the control lines hold {len(kept)} blocks for the offset side {mark[-1]}, not 2")
        source = [block for block in blocks if len(block) > 1 and block[1] == "* start-up circuit"]
        if len(source) != 1:
            raise BenchError(f"{condition.plan.corner.name}/{condition.name}: "
                             f"the control lines source the start-up circuit {len(source)} times")
        lines = kept[0] + source[0] + kept[1]

    written = [line.split()[1] for line in lines if line.startswith("wrdata ")]
    printed = [match.group(1) for match in map(ECHO.match, lines) if match]
    return lines, written, printed


def condition_deck(spec, condition, cload, cells_dir, folder):
    """Deck of one condition on the combined library, written into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = characterise.cell_paths(cells_dir)
    corner = condition.plan.corner
    circuits = characterise.side_circuits(condition.plan, cload, paths, folder,
                                          lambda seed, mismatch: combined_header(corner, spec.pdk, seed, mismatch))
    lines, written, printed = condition_control(condition, circuits)
    for name in written:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
    deck = characterise._templates.get_template("study.sp.j2").render(
        corner=corner, header=combined_header(corner, spec.pdk), cells=paths, cload=cload, control=lines)
    return deck, written, printed


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

@dataclass
class Tally:
    runs:    int = 0
    seconds: float = 0.0


# characterise returns figures only, so its ngspice runs are counted by
# wrapping simulate.run for the length of the timed side.
@contextmanager
def counted():
    tally = Tally()
    original = simulate.run

    def run(*args, **kwargs):
        start = time.perf_counter()
        try:
            return original(*args, **kwargs)
        finally:
            tally.runs += 1
            tally.seconds += time.perf_counter() - start

    simulate.run = run
    try:
        yield tally
    finally:
        simulate.run = original


def header_times(spec, out):
    """Median load time of each header kind, runs taken in pairs."""
    corner = spec.corner(HEADER_CORNER)
    kinds = {"continuous": simulate.header(corner, spec.pdk), "combined": combined_header(corner, spec.pdk)}
    times = {kind: [] for kind in kinds}
    for index in range(HEADER_RUNS):
        for kind, header in kinds.items():
            deck = "\n".join([f"* header load time, {kind}", header, "Vdd vdd 0 {vdd}", "Rload vdd 0 1k",
                              ".control", "op", 'echo "idd = $&i(vdd)"', ".endc", ".end"]) + "\n"
            start = time.perf_counter()
            simulate.run(deck, out / f"{kind}_{index}", name="header", expect=["idd"])
            times[kind].append(time.perf_counter() - start)
    return {kind: statistics.median(values) for kind, values in times.items()}


def study_trial(spec, cells_dir, out):
    with counted() as tally:
        start = time.perf_counter()
        result = characterise.characterise(spec, spec.corners, list(TEMPS), cells_dir, out, jobs=1)
        seconds = time.perf_counter() - start
    if result.failures:
        raise BenchError("the study trial failed:\n  " + "\n  ".join(result.failures))
    if not result.figures:
        raise BenchError("the study trial gave no figure")
    return seconds, tally


def per_condition(spec, cells_dir, out):
    rows, _ = characterise.scored_rows(spec)
    found, cload = characterise.plans(spec, spec.corners, list(TEMPS), rows)
    with counted() as tally:
        start = time.perf_counter()
        for plan in found.values():
            for condition in split(plan):
                folder = out / plan.corner.name / condition.name
                deck, written, printed = condition_deck(spec, condition, cload, cells_dir, folder)
                try:
                    simulate.run(deck, folder, name="condition", expect=printed)
                except simulate.SimulationError as error:
                    raise BenchError(f"{plan.corner.name}/{condition.name}: {error}")
                empty = [name for name in written if not (folder / name).is_file()
                         or (folder / name).stat().st_size == 0]
                if empty:
                    raise BenchError(f"{plan.corner.name}/{condition.name}: ngspice wrote no {', '.join(empty)}")
        seconds = time.perf_counter() - start
    return seconds, tally


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_size.py",
                                     description="Time of a study trial against per-condition runs.")
    parser.add_argument("--spec", default="specs/bg_por.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/bench_size")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        spec = specification.load(args.spec)
        library_path(spec.pdk)
        characterise.cell_paths(args.build)
        if shutil.which("ngspice") is None:
            raise BenchError("ngspice is not on PATH")

        # Stale outputs would hide a run that wrote nothing, so each side's own
        # folder is cleared, never the whole of --out.
        for name in ("headers", "study", "conditions"):
            shutil.rmtree(out / name, ignore_errors=True)

        # Header runs first, which also bring both sets of model files into
        # the page cache ahead of the timed sides
        headers = header_times(spec, out / "headers")
        study_seconds, study = study_trial(spec, args.build, out / "study")
        conditions_seconds, conditions = per_condition(spec, args.build, out / "conditions")
    except (BenchError, specification.SpecError, characterise.CharacteriseError, simulate.SimulationError) as error:
        print(f"bench_size: {error}", file=sys.stderr)
        return 1

    ratio = conditions_seconds / study_seconds
    figures = [
        ("study_s",                 study_seconds),
        ("study_processes",         study.runs),
        ("study_ngspice_s",         study.seconds),
        ("conditions_s",            conditions_seconds),
        ("conditions_processes",    conditions.runs),
        ("conditions_ngspice_s",    conditions.seconds),
        ("continuous_header_s",     headers["continuous"]),
        ("combined_header_s",       headers["combined"]),
        ("ratio",                   ratio),
    ]
    for name, value in figures:
        print(f"{name:24s}= {value:.6g}" if isinstance(value, float) else f"{name:24s}= {value}")
    print(f"One study trial of {len(spec.corners)} corners at {', '.join(f'{t:g}' for t in TEMPS)} C ran "
          f"{study.runs} ngspice processes on the continuous headers in {study_seconds:.1f} s, and the same "
          f"conditions took {conditions_seconds:.1f} s as {conditions.runs} processes on the combined library "
          f"({ratio:.2f} times as long). Only the times are compared, because the library's corner sections "
          f"hold the kit's own res and cap corners rather than the levels of the specification table.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
