# ==============================================================================
# characterise.py  Figures and margins of a design over corners
# ==============================================================================

import importlib.util
import io
import math
import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stderr, redirect_stdout
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import netlist, simulate
from .spec import quantity

PACKAGE_ROOT = Path(__file__).resolve().parents[2]
MEASURE      = PACKAGE_ROOT / "benches" / "measure.py"
DC_BENCH     = PACKAGE_ROOT / "benches" / "dc.sp"
STARTUP_OFFSET_BENCH = PACKAGE_ROOT / "benches" / "startup_offset.sp"
CELLS        = ("pnp_array", "res_array", "bias", "opamp", "startup", "bandgap")
ROOM_C       = 27.0

# Mismatch copies of the study's spread estimate, drawn from one fixed seed
# at each corner, so that every trial sees the same samples.
STUDY_SAMPLES = 10
STUDY_SEED    = 1

# The study holds the offset start-up at the op-amp offset budget of the
# architecture, 3 sigma of 0.36 mV on either side, in place of the row's
# mismatch samples.
OFFSET_BUDGET_V = 0.36e-3
OFFSET_SIGMAS   = 3

# total_current is a row of the whole block. Until the POR is built, the
# bandgap's own current is scored with the budget of the POR divider (2 uA),
# comparator (1 uA) and ring (2 uA) added.
POR_BUDGET_UA = 5.0

# Time steps of the start-up, power-up and line runs. The start-up time
# moves by up to 1.5 us at 50 ns and 100 ns steps, so every start-up run steps
# as its bench does. Only the line run, whose figure is taken from still
# plateaus, steps coarser in the study.
STUDY_STEPS = {"start": "20n", "powerup": "50n", "line": "200n"}
BENCH_STEPS = {"start": "20n", "powerup": "50n", "line": "50n"}
SETTLE_SPAN  = 80e-6

MARGIN_FLOOR = -10.0
FAILED_SCORE = -100.0

SCORED = ("tc", "dc", "startup", "psrr", "line", "loop", "current")

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("tapsor", "templates"),
    keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined,
)
_measure = None


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    row:       str
    corner:    str
    condition: str
    value:     float
    margin:    float
    note:      str = ""


@dataclass
class Result:
    figures:  list = field(default_factory=list)
    failures: list = field(default_factory=list)
    skipped:  list = field(default_factory=list)

    def worst(self):
        if not self.figures:
            return None
        return min(self.figures, key=lambda figure: figure.margin)

    @property
    def score(self):
        if self.failures or not self.figures:
            return FAILED_SCORE
        return max(MARGIN_FLOOR, self.worst().margin)


# ------------------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------------------

def measure_module():
    global _measure
    if _measure is None:
        if not MEASURE.is_file():
            raise CharacteriseError(f"no bench measure at {MEASURE}")
        loader = importlib.util.spec_from_file_location("measure", MEASURE)
        module = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(module)
        _measure = module
    return _measure


def measure(bench, folder, *options):
    """Exit status, figures and message of benches/measure.py on a run folder."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = measure_module().main([bench, "--dir", str(folder), *options])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err.getvalue().strip()


def bench_deck(bench, corner, pdk, temp, params, cells, seed=1, mismatch=False):
    """A bench deck as sign-off runs it: the corner header, temperature,
    parameters and cell text ahead of the bench's body."""
    title, *body = Path(bench).read_text().splitlines()
    values = {"vdd": f"{corner.vdd:g}", **dict(params)}
    lines = [
        title,
        simulate.header(corner, pdk, seed=seed, mismatch=mismatch),
        f".temp {temp:g}",
        *(f".param {name}={value}" for name, value in values.items()),
        cells,
        *body,
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def temperature_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def seconds(text):
    return quantity(text, "s", "ramp")


@dataclass
class Plan:
    """What the run of one corner holds."""
    corner:   object
    tc:       bool = False
    spread:   bool = False
    startup:  list = field(default_factory=list)
    offset:   list = field(default_factory=list)
    psrr:     list = field(default_factory=list)
    loop:     list = field(default_factory=list)
    line:     list = field(default_factory=list)
    current:  list = field(default_factory=list)
    line_vdd: float = 1.45
    current_vdd: float = 1.8

    def temps(self):
        """Temperatures of the runs of the main circuit."""
        wanted = set(self.psrr) | set(self.line) | set(self.current)
        wanted |= {temp for temp, _ in self.startup}
        return sorted(wanted)


def scored_rows(spec):
    """The rows the study can score, and the others with their reasons."""
    rows, skipped = [], []
    for row in spec.rows:
        if row.min is None and row.max is None:
            skipped.append((row.name, "the row has no limit"))
        elif row.bench not in SCORED:
            skipped.append((row.name, f"no {row.bench} bench is built for the study"))
        elif row.bench != "current" and row.cell != "bandgap":
            skipped.append((row.name, f"the row holds {row.cell}, not the bandgap"))
        else:
            rows.append(row)
    return rows, skipped


def plans(spec, corners, temps, rows, stand_ins=True):
    """One plan a corner. Without stand_ins the spread and the offset start-up
    are left to the caller's own mismatch samples."""
    loads = sorted({str(load) for row in rows for load in row.at.get("cload", [])})
    if len(loads) > 1:
        raise CharacteriseError(f"the rows ask for loads {', '.join(loads)}, and the study holds one")
    found = {}
    for corner in corners:
        plan = Plan(corner)
        for row in rows:
            if corner.name not in row.corners:
                continue
            if row.bench == "tc":
                plan.tc = True
            elif row.bench == "dc":
                plan.spread = stand_ins
            elif row.bench == "startup" and row.samples:
                if not stand_ins:
                    continue
                for temp in row.at.get("temp", [ROOM_C]):
                    for ramp in row.at.get("ramp", []):
                        plan.offset.append((float(temp), ramp))
            elif row.bench == "startup":
                plan.startup += [(temp, ramp) for temp in temps for ramp in row.at.get("ramp", [])]
            elif row.bench == "psrr":
                plan.psrr = list(temps)
            elif row.bench == "loop":
                plan.loop = list(temps)
            elif row.bench == "line":
                plan.line = list(temps)
                plan.line_vdd = float(row.at.get("vdd", plan.line_vdd))
            elif row.bench == "current":
                plan.current = list(temps)
                plan.current_vdd = float(row.at.get("vdd", plan.current_vdd))
        found[corner.name] = plan
    return found, (loads[0] if loads else "2p")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def folder_name(kind, temp=None, ramp=None):
    parts = [kind]
    if temp is not None:
        parts.append(temperature_label(temp))
    if ramp is not None:
        parts.append(ramp)
    return "_".join(parts)


def control(plan, circuits=None, steps=STUDY_STEPS):
    """The control lines of one corner's run, and the folders its files go to.

    circuits holds the paths of the start-up, loop and mismatch circuits that
    the run sources after the runs of the main circuit.
    """
    circuits = circuits or {}
    for kind, wanted in (("startup", plan.startup or plan.offset), ("loop", plan.loop), ("mismatch", plan.spread)):
        if wanted and kind not in circuits:
            raise CharacteriseError(f"corner {plan.corner.name}: the plan holds {kind} runs and no {kind} circuit")
    vdd = plan.corner.vdd
    lines, folders = [], []

    def supply(*points):
        lines.append("alter @vdd[pwl] = [ " + " ".join(points) + " ]")

    def write(folder, name, vectors):
        folders.append(folder)
        lines.append(f"wrdata {folder}/{name} {vectors}")

    def reference(*names):
        # the started reference at full VDD, from the node set of the main circuit
        supply("0", f"{vdd:g}", "1", f"{vdd:g}")
        lines.append(f"tran {steps['start']} 100u")
        for name in names:
            write(name, "final.dat", "v(vref)")

    def from_zero(name, ramp):
        # a start-up from all nodes at 0 V, in the start-up circuit
        supply("0", "0", ramp, f"{vdd:g}")
        lines.append(f"tran {steps['start']} {(seconds(ramp) + SETTLE_SPAN) * 1e6:g}u uic")
        write(name, "startup.dat", "v(vdd) v(vref)")

    # Temperature sweep
    if plan.tc:
        lines += ["", "* tc", "dc temp -40 125 5"]
        write("tc", "tc.dat", "v(vref) i(vdd)")

    for temp in plan.temps():
        lines += ["", f"* {temp:g} C", f"option temp={temp:g}"]

        # Start-up: the started reference, from the node set; the ramps from
        # 0 V run later in the start-up circuit
        ramps = [ramp for at, ramp in plan.startup if at == temp]
        if ramps:
            reference(*(folder_name("startup", temp, ramp) for ramp in ramps))

        # Power-up, then the AC run from its operating point
        if temp in plan.psrr:
            supply("0", "0", "1u", f"{vdd:g}")
            lines.append(f"tran {steps['powerup']} 60u uic")
            write(folder_name("psrr", temp), "started.dat", "v(vref)")
            lines += ["op", "let vref_op = v(vref)", 'set opplot = "$curplot"']
            lines.append("alter @vdd[acmag] = 1")
            lines.append("ac dec 20 10 100meg")
            lines.append("alter @vdd[acmag] = 0")
            lines += ["let gain_re = real(v(vref))", "let gain_im = imag(v(vref))",
                      "let op_vref = gain_re * 0 + {$opplot}.vref_op"]
            write(folder_name("psrr", temp), "psrr.dat", "gain_re gain_im op_vref")
        # Line: 1.8 V, then the row's supply
        if temp in plan.line:
            supply("0", "0", "1u", "1.8", "60u", "1.8", "80u", f"{plan.line_vdd:g}",
                   "140u", f"{plan.line_vdd:g}")
            lines.append(f"tran {steps['line']} 140u uic")
            write(folder_name("line", temp), "line.dat", "v(vdd) v(vref)")

        # Supply current of the started reference at the row's supply
        if temp in plan.current:
            lines.append(f"alter @vdd[dc] = {plan.current_vdd:g}")
            lines += ["op", "let idd = -i(vdd) * 1e6", f'echo "idd_{temperature_label(temp)}_ua = $&idd"',
                      f"alter @vdd[dc] = {vdd:g}"]

    # Start-up with the offset budget on either side of the op-amp input: the
    # started references here, the ramps in the start-up circuit
    offsets = [(temp, ramp, sign * OFFSET_SIGMAS * OFFSET_BUDGET_V, folder_name(f"offset_{name}", temp, ramp))
               for temp, ramp in plan.offset for sign, name in ((1, "plus"), (-1, "minus"))]
    for temp, ramp, offset, folder in offsets:
        lines += ["", f"* offset {offset * 1e3:+g} mV, {temp:g} C, started reference", f"option temp={temp:g}",
                  f"alter @v.xdut.vos[dc] = {offset:g}"]
        reference(folder)
    if offsets:
        lines.append("alter @v.xdut.vos[dc] = 0")

    # Start-up runs from all nodes at 0 V. They use uic, under which ngspice
    # takes a node set for an initial voltage, so they run in a circuit of
    # their own that holds none.
    if plan.startup or offsets:
        lines += ["", "* start-up circuit", f"source {circuits['startup']}"]
    for temp in plan.temps():
        ramps = [ramp for at, ramp in plan.startup if at == temp]
        if ramps:
            lines += ["", f"* start-up, {temp:g} C", f"option temp={temp:g}"]
        for ramp in ramps:
            from_zero(folder_name("startup", temp, ramp), ramp)
    for temp, ramp, offset, folder in offsets:
        lines += ["", f"* offset {offset * 1e3:+g} mV, {temp:g} C, {ramp}", f"option temp={temp:g}",
                  f"alter @v.xdut.vos[dc] = {offset:g}"]
        from_zero(folder, ramp)

    # Loop gain: power-up, then both injections from its operating point
    if plan.loop:
        lines += ["", "* loop circuit", f"source {circuits['loop']}"]
    for temp in plan.loop:
        lines += ["", f"* loop, {temp:g} C", f"option temp={temp:g}", f"tran {steps['powerup']} 60u uic"]
        write(folder_name("loop", temp), "started.dat", "v(vref)")
        lines += ["op", "let vref_op = v(vref)", 'set opplot = "$curplot"', "alter @vprobe[acmag] = 1"]
        lines += ["ac dec 20 0.01 1g", 'set loopplot = "$curplot"',
                  "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 20 0.01 1g"]
        lines.append("alter @iprobe[acmag] = 0")
        lines += ["let v1_re = real({$loopplot}.v(vref))", "let v1_im = imag({$loopplot}.v(vref))",
                  "let i1_re = real({$loopplot}.i(vprobe))", "let i1_im = imag({$loopplot}.i(vprobe))",
                  "let v2_re = real(v(vref))", "let v2_im = imag(v(vref))",
                  "let i2_re = real(i(vprobe))", "let i2_im = imag(i(vprobe))",
                  "let op_vref = v1_re * 0 + {$opplot}.vref_op"]
        write(folder_name("loop", temp), "loop.dat",
              "v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im op_vref")

    # Spread: the mismatch copies at room temperature
    if plan.spread:
        lines += ["", "* mismatch copies", f"source {circuits['mismatch']}", f"option temp={ROOM_C:g}"]
        lines.append("op")
        lines += [f'echo "mc_vref_{index} = $&v(vref{index})"' for index in range(STUDY_SAMPLES)]
    return lines, folders


def cell_paths(cells_dir):
    cells_dir = Path(cells_dir).resolve()
    paths = [cells_dir / "cells" / f"{name}.spice" for name in CELLS]
    paths.append(cells_dir / "benches" / "bandgap_offset.spice")
    for path in paths:
        if not path.is_file():
            raise CharacteriseError(f"no netlist {path}")
    return paths


def side_circuits(plan, cload, paths, folder, header):
    """The start-up, loop and mismatch circuits a plan needs, written into folder.

    header(seed, mismatch) gives the model lines of the corner.
    """
    circuits = {}
    if plan.startup or plan.offset:
        circuits["startup"] = folder / "startup_runs.cir"
        circuits["startup"].write_text(_templates.get_template("startup_runs.sp.j2").render(
            corner=plan.corner, cells=paths, cload=cload, header=header(1, False)))
    if plan.loop:
        circuits["loop"] = folder / "loop.cir"
        circuits["loop"].write_text(_templates.get_template("loop.sp.j2").render(
            corner=plan.corner, cells=paths, cload=cload, header=header(1, False)))
    if plan.spread:
        circuits["mismatch"] = folder / "mismatch.cir"
        circuits["mismatch"].write_text(_templates.get_template("mismatch.sp.j2").render(
            corner=plan.corner, copies=STUDY_SAMPLES, cells=paths[:-1], header=header(STUDY_SEED, True)))
    return circuits


def corner_decks(spec, plan, cload, cells_dir, folder, steps=STUDY_STEPS):
    """The study deck of one corner and its side circuits, written into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = cell_paths(cells_dir)
    circuits = side_circuits(plan, cload, paths, folder,
                             lambda seed, mismatch: simulate.header(plan.corner, spec.pdk, seed, mismatch))
    lines, folders = control(plan, circuits, steps)
    for name in folders:
        (folder / name).mkdir(parents=True, exist_ok=True)
    deck = _templates.get_template("study.sp.j2").render(
        corner=plan.corner, header=simulate.header(plan.corner, spec.pdk), cells=paths, cload=cload,
        control=lines)
    return deck


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def condition_text(temp=None, ramp=None, extra=None):
    parts = []
    if temp is not None:
        parts.append(f"{temp:g} C")
    if ramp is not None:
        parts.append(f"ramp {ramp}")
    if extra:
        parts.append(extra)
    return ", ".join(parts) or "-"


def row_of(rows, bench, samples=None):
    for row in rows:
        if row.bench == bench and (samples is None or bool(row.samples) == samples):
            return row
    return None


def read_corner(plan, rows, folder, printed, result):
    """Figures of one corner's run into result."""
    corner = plan.corner.name
    folder = Path(folder)

    def add(row, value, condition, note=""):
        result.figures.append(Figure(row.name, corner, condition, value, row.margin(value), note))

    def bench(row, kind, subfolder, condition, figure, *options):
        code, figures, message = measure(kind, folder / subfolder, *options)
        where = f"{row.name} at {corner}, {condition}"
        if code != 0 or figure not in figures:
            result.failures.append(f"{where}: {message or 'no figure'}")
            return None
        if message:
            result.failures.append(f"{where}: {message.splitlines()[0]}")
        add(row, figures[figure], condition, message.splitlines()[0] if message else "")
        return figures

    if plan.tc:
        row = row_of(rows, "tc")
        figures = bench(row, "tc", "tc", condition_text(extra="-40 C to 125 C"), row.figure)
    for temp, ramp in plan.startup:
        bench(row_of(rows, "startup", samples=False), "startup", folder_name("startup", temp, ramp),
              condition_text(temp, ramp), "settle_us")
    for temp, ramp in plan.offset:
        for sign, name in ((1, "+"), (-1, "-")):
            subfolder = folder_name(f"offset_{'plus' if sign > 0 else 'minus'}", temp, ramp)
            offset = f"offset {name}{OFFSET_SIGMAS * OFFSET_BUDGET_V * 1e3:g} mV"
            bench(row_of(rows, "startup", samples=True), "startup", subfolder,
                  condition_text(temp, ramp, offset), "settle_us")
    for temp in plan.psrr:
        bench(row_of(rows, "psrr"), "psrr", folder_name("psrr", temp), condition_text(temp), "psrr_10k_db")
    for temp in plan.loop:
        bench(row_of(rows, "loop"), "loop", folder_name("loop", temp), condition_text(temp), "pm_deg")
    for temp in plan.line:
        bench(row_of(rows, "line"), "line", folder_name("line", temp),
              condition_text(temp, extra=f"{plan.line_vdd:g} V"), "vref_dev_pct")
    for temp in plan.current:
        row = row_of(rows, "current")
        name = f"idd_{temperature_label(temp)}_ua"
        if name not in printed:
            result.failures.append(f"{row.name} at {corner}, {temp:g} C: ngspice printed no {name}")
            continue
        add(row, printed[name] + POR_BUDGET_UA, condition_text(temp, extra=f"{plan.current_vdd:g} V"),
            f"bandgap {printed[name]:.3f} uA and {POR_BUDGET_UA:g} uA POR budget")
    if plan.spread:
        row = row_of(rows, "dc")
        try:
            values = simulate.series(printed, "mc_vref", STUDY_SAMPLES)
        except simulate.SimulationError as error:
            result.failures.append(f"{row.name} at {corner}: {error}")
            return
        spread_figure(row, corner, values, f"{STUDY_SAMPLES} copies of seed {STUDY_SEED}", result)


def spread_figure(row, corner, values, condition, result):
    low, high = measure_module().VALID_V
    dead = [value for value in values if not low <= value <= high]
    if dead:
        result.failures.append(f"{row.name} at {corner}: a sample has VREF at {dead[0]:.6f} V, "
                               f"outside {low} V to {high} V")
        return
    value = statistics.stdev(values) / statistics.fmean(values)
    result.figures.append(Figure(row.name, corner, condition, value, row.margin(value),
                                 f"3 sigma {3 * value * 100:.3f} %"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def workers(requested=None):
    if requested is not None:
        return max(1, int(requested))
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def parallel(jobs, count):
    """Run callables on count threads, each result or the exception it raised."""
    def guard(job):
        try:
            return job()
        except (simulate.SimulationError, CharacteriseError, OSError) as error:
            return error
    if count <= 1 or len(jobs) <= 1:
        return [guard(job) for job in jobs]
    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(guard, jobs))


def characterise(spec, corners, temps, cells_dir, folder, jobs=1, stand_ins=True, steps=STUDY_STEPS):
    """Every scored row of the design rendered in cells_dir, one ngspice run a corner."""
    rows, skipped = scored_rows(spec)
    found, cload = plans(spec, corners, temps, rows, stand_ins)
    folder = Path(folder)
    result = Result(skipped=skipped)

    def job(plan):
        where = folder / plan.corner.name
        deck = corner_decks(spec, plan, cload, cells_dir, where, steps)
        return simulate.run(deck, where, name="study")

    outcomes = parallel([lambda plan=plan: job(plan) for plan in found.values()], jobs)
    for plan, outcome in zip(found.values(), outcomes):
        if isinstance(outcome, Exception):
            result.failures.append(f"corner {plan.corner.name}: {outcome}")
            continue
        read_corner(plan, rows, folder / plan.corner.name, outcome, result)
    return result


def render(design_path, out_dir):
    try:
        netlist.render(design_path, out_dir)
    except netlist.DesignError as error:
        raise CharacteriseError(str(error))
