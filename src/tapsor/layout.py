# ==============================================================================
# layout.py  Layouts, own checks and sign-off of a run folder
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import netlist

ROOT        = Path(__file__).resolve().parents[2]
DESIGN      = Path("designs") / "bg_por.toml"
SIGNOFF     = Path("signoff") / "bg_por.toml"
TOOLS       = ("make", "magic", "signoff")
DEFAULT_KIT = "sky130A"
BAD_INPUT   = 2
FAILED      = 1
VERDICT     = "SIGNOFF "


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def default_kit():
    return os.environ.get("PDK") or DEFAULT_KIT


def magicrc(kit, root):
    return root / kit / "libs.tech" / "magic" / f"{kit}.magicrc"


def read_kit(kit):
    root = pdk_root()
    if kit and Path(kit).name == kit and magicrc(kit, root).is_file():
        return kit
    found = sorted(folder.name for folder in root.glob("*") if magicrc(folder.name, root).is_file())
    kits = ", ".join(found) if found else "none"
    raise LayoutError(f"kit {kit!r}: {root} holds no {kit}/libs.tech/magic/{kit}.magicrc "
                      f"(kits with a Magic rc file: {kits})")


def read_run(run_dir):
    """The run folder, once its design reads as the netlist renderer reads it."""
    run = Path(run_dir)
    if not run.is_dir():
        raise LayoutError(f"{run}: no such run folder")
    if any(character.isspace() for character in str(run.resolve())):
        raise LayoutError(f"{run}: make cannot take a path with spaces")
    design_path = run / DESIGN
    if not design_path.is_file():
        raise LayoutError(f"{run}: the run folder holds no design {DESIGN}")
    try:
        netlist.read_inputs(design_path)
    except (ValueError, OSError) as error:
        raise LayoutError(str(error))
    return run


def read_project():
    for path in (ROOT / "Makefile", ROOT / SIGNOFF):
        if not path.is_file():
            raise LayoutError(f"{path} is missing, and tapsor layout runs from the project's source tree")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LayoutError(f"not on PATH: {', '.join(missing)}")


# Make and signoff run from the project's root. A run folder inside it is
# named relative to the root, because signoff plants its faults in a copy of
# the project, where an absolute path would reach the real folder.
def project_path(run):
    run = Path(run).resolve()
    try:
        return run.relative_to(ROOT)
    except ValueError:
        return run


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def make(target, run, kit):
    where = project_path(run)
    command = ["make", "--no-print-directory", target, f"DESIGN={where / DESIGN}", f"BUILD={where}",
               f"PDK={kit}", f"PDK_ROOT={pdk_root()}"]
    sys.stdout.flush()
    return subprocess.run(command, cwd=ROOT).returncode


def draw(run, kit):
    """Renders the netlists of the run folder's design and draws every layout."""
    return make("build", run, kit)


def check(run, kit):
    return make("check", run, kit)


def sign_off(run):
    """Signoff's exit status and its last line, its output passed on as printed."""
    command = ["signoff", "run", str(SIGNOFF), "-D", f"build={project_path(run)}"]
    sys.stdout.flush()
    last = ""
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            if line.strip():
                last = line.rstrip("\n")
    return process.returncode, last


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def say(message):
    print(f"tapsor layout: {message}", file=sys.stderr)


def command(args):
    try:
        run = read_run(args.run_dir)
        kit = read_kit(args.kit if args.kit is not None else default_kit())
        read_project()
    except LayoutError as error:
        say(error)
        return BAD_INPUT

    if draw(run, kit) != 0:
        say("make build failed, so sign-off is not run")
        return FAILED

    checked = check(run, kit) == 0
    if not checked:
        say("make check failed, so the exit will be 1 whatever the verdict of the sign-off below")

    status, last = sign_off(run)
    if not last.startswith(VERDICT):
        say(f"signoff ended with exit {status} and printed no verdict line")
        return status or FAILED
    if not checked:
        say("make check failed (see its output above the sign-off)")
        return status or FAILED
    return status
