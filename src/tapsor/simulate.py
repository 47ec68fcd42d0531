# ==============================================================================
# simulate.py  Batch ngspice runs of the kit's continuous models
# ==============================================================================

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

CONTINUOUS = "libs.tech/combined/continuous"
RESCAP = "libs.tech/combined/rescap"
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
RESCAP_NAMES = {"low": "low", "nom": "typical", "high": "high"}

# The kit's own ngspice set-up: HSPICE behaviour, so that a multi-finger
# device means the same here as in sign-off, and one solver thread a run.
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURES = (
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\bTimestep too small\b", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
)


class SimulationError(Exception):
    pass


class KitNgspice(NGspiceSimulator):
    _compatibility_mode = "hsa"


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

def header(corner, pdk, seed=1, mismatch=False):
    """Model header of one corner from the kit's continuous parameter files."""
    pdk = Path(pdk)
    continuous = pdk / CONTINUOUS
    rescap = pdk / RESCAP / f"res_{RESCAP_NAMES[corner.res]}__cap_{RESCAP_NAMES[corner.cap]}.spice"
    files = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{corner.res}.spice",
        continuous / f"parameters_cap_{corner.cap}.spice",
        *(continuous / f"models_{name}.spice" for name in MODELS),
        rescap,
    ]
    for path in files:
        if not path.is_file():
            raise SimulationError(f"corner {corner.name}: the kit has no {path}")
    lines = [
        f"* corner {corner.name}: {corner.process}, res {corner.res}, cap {corner.cap}, {corner.vdd:g} V",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {path}" for path in files),
        f".option seed={int(seed)}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_figures(text):
    """Every 'name = number' line of an ngspice log; a later line wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is {value}")
        figures[name] = number
    return figures


def failure(text):
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                return line.strip()
    return None


def run(deck, folder, name="run", expect=()):
    """Run one deck in batch in its own folder and return its figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist = folder / f"{name}.sp"
    netlist.write_text(deck)
    log = netlist.with_suffix(".log")
    log.unlink(missing_ok=True)

    # spicelib writes the console log beside the netlist path it is given, so
    # the path must be absolute to keep the log in the run folder.
    status = KitNgspice.run(netlist.resolve(), cwd=folder, exe_log=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    console = netlist.with_suffix(".exe.log")
    if console.is_file():
        text += console.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{netlist}: ngspice exited with {status} ({failure(text) or 'no message'})")
    problem = failure(text)
    if problem:
        raise SimulationError(f"{netlist}: {problem}")
    figures = read_figures(text)
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimulationError(f"{netlist}: ngspice printed no {', '.join(missing)}")
    return figures


def run_many(jobs, workers=1):
    """Run (deck, folder, name, expect) jobs, one ngspice process a worker."""
    jobs = list(jobs)
    if workers <= 1 or len(jobs) <= 1:
        return [run(*job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def series(figures, name, count):
    """The vector name_0 .. name_{count-1} printed by a deck's loop."""
    try:
        return [figures[f"{name}_{index}"] for index in range(count)]
    except KeyError as error:
        raise SimulationError(f"ngspice printed no {error.args[0]}")
