# ==============================================================================
# spec.py  The specification as the user writes it
# ==============================================================================

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130": "sky130A"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "nom", "high")
PNP_DEVICES = ("sky130_fd_pr__pnp_05v5_W3p40L3p40",)
RESISTORS = ("res_high_po",)

REQUIRED = {
    "limits":         str,
    "n":              int,
    "vdd":            (int, float, str),
    "pnp":            str,
    "resistor":       str,
    "branch_current": (int, float, str),
    "trials":         int,
    "seed":           int,
}

MULTIPLIERS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumk]?)\s*([a-zA-Z]*)\s*$")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str


@dataclass(frozen=True)
class Row:
    name:      str
    bench:     str
    figure:    str
    min:       float
    max:       float
    unit:      str
    cell:      str
    stretch:   bool
    samples:   int
    statistic: str
    corners:   tuple
    at:        dict

    def margin(self, value):
        """Normalised margin of a figure against the row's limits, least of both."""
        margins = []
        if self.min is not None:
            margins.append((value - self.min) / abs(self.min))
        if self.max is not None:
            margins.append((self.max - value) / abs(self.max))
        if not margins:
            raise SpecError(f"row {self.name} has no limit")
        return min(margins)

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f">= {self.min:g}")
        if self.max is not None:
            parts.append(f"<= {self.max:g}")
        return " and ".join(parts) or "none"


@dataclass(frozen=True)
class Spec:
    path:           Path
    limits_path:    Path
    kit:            str
    pdk:            str
    n:              int
    vdd:            float
    pnp:            str
    resistor:       str
    branch_current: float
    trials:         int
    seed:           int
    corners:        tuple
    rows:           tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise SpecError(f"unknown corner '{name}' (the specification table has {known})")

    def select(self, names):
        if isinstance(names, str):
            names = [name.strip() for name in names.split(",")]
        if not names or any(not name for name in names):
            raise SpecError("empty corner name in the corner list")
        chosen = [self.corner(name) for name in names]
        if len(set(names)) != len(names):
            raise SpecError("a corner is named twice in the corner list")
        return tuple(chosen)


# ------------------------------------------------------------------------------
# Quantities
# ------------------------------------------------------------------------------

def quantity(value, unit, key):
    """A number, or a string with a SPICE multiplier and an optional unit."""
    if isinstance(value, bool):
        raise SpecError(f"{key}: expected a value in {unit}, got {value!r}")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str):
        match = QUANTITY.match(value.lower())
        if not match:
            raise SpecError(f"{key}: cannot read '{value}' as a value in {unit}")
        mantissa, multiplier, suffix = match.groups()
        if suffix and suffix != unit.lower():
            raise SpecError(f"{key}: '{value}' is not in {unit}")
        number = float(mantissa) * MULTIPLIERS[multiplier]
    else:
        raise SpecError(f"{key}: expected a value in {unit}, got {value!r}")
    if not math.isfinite(number) or number <= 0:
        raise SpecError(f"{key}: {value!r} must be a positive value in {unit}")
    return number


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such {what}")
    except IsADirectoryError:
        raise SpecError(f"{path}: is a folder, not a {what}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a valid TOML {what} ({error})")


def project_root(spec_path):
    # specs/NAME.toml sits one folder below the project root
    folder = spec_path.resolve().parent
    return folder.parent if folder.name == "specs" else folder


def read_corners(table, limits_path):
    corners = []
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{limits_path}: the specification table has no [[corner]]")
    for number, entry in enumerate(entries, 1):
        where = f"{limits_path}: corner {number}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SpecError(f"{where} has no name")
        name = entry["name"]
        process = entry.get("process")
        if process not in PROCESSES:
            raise SpecError(f"{where} ({name}): unknown process {process!r}")
        res = entry.get("res", "nom")
        cap = entry.get("cap", "nom")
        for key, level in (("res", res), ("cap", cap)):
            if level not in LEVELS:
                raise SpecError(f"{where} ({name}): {key} must be low or high, not {level!r}")
        vdd = quantity(entry.get("vdd", "missing"), "V", f"corner {name} vdd")
        temp = entry.get("temp", 27)
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise SpecError(f"{where} ({name}): temp must be a number in C")
        corners.append(Corner(name, process, vdd, float(temp), res, cap))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"{limits_path}: a corner name is used twice")
    return tuple(corners)


def read_rows(table, limits_path, corner_names):
    rows = []
    entries = table.get("spec", [])
    if not isinstance(entries, list):
        raise SpecError(f"{limits_path}: [[spec]] must be a list of rows")
    for number, entry in enumerate(entries, 1):
        where = f"{limits_path}: row {number}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SpecError(f"{where} has no name")
        name = entry["name"]
        figure = entry.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
            raise SpecError(f"{where} ({name}): figure must read BENCH.NAME, not {figure!r}")
        limits = {}
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise SpecError(f"{where} ({name}): {key} must be a number, not {value!r}")
            limits[key] = None if value is None else float(value)
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{where} ({name}): samples must be a whole number, not {samples!r}")
        corners = entry.get("corners", list(corner_names))
        if not isinstance(corners, list) or any(corner not in corner_names for corner in corners):
            raise SpecError(f"{where} ({name}): corners {corners!r} are not all in the specification table")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise SpecError(f"{where} ({name}): at must be a table")
        bench, figure_name = figure.split(".")
        rows.append(Row(
            name=name, bench=bench, figure=figure_name, min=limits["min"], max=limits["max"],
            unit=str(entry.get("unit", "")), cell=str(entry.get("cell", "")),
            stretch=entry.get("stretch") is True, samples=samples,
            statistic=str(entry.get("statistic", "")), corners=tuple(corners), at=dict(at),
        ))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise SpecError(f"{limits_path}: a row name is used twice")
    return tuple(rows)


def load(path, pdk_root=None):
    path = Path(path)
    data = read_toml(path, "specification")

    if "corner" in data or "corners" in data:
        raise SpecError(f"{path}: corners come from the specification table and are never redefined here")
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise SpecError(f"{path}: missing key {', '.join(missing)}")
    for key, kind in REQUIRED.items():
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise SpecError(f"{path}: {key} has the wrong type ({type(value).__name__})")

    # Limits and corners
    limits_path = Path(data["limits"])
    if not limits_path.is_absolute():
        limits_path = project_root(path) / limits_path
    table = read_toml(limits_path, "specification table")
    kit = table.get("kit")
    if kit not in KITS:
        raise SpecError(f"{limits_path}: kit {kit!r} is not one this tool knows ({', '.join(KITS)})")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = pdk_root / KITS[kit]
    if not (pdk / "libs.tech" / "combined" / "continuous").is_dir():
        raise SpecError(f"kit {kit}: {pdk} holds no continuous models (set PDK_ROOT)")
    corners = read_corners(table, limits_path)
    rows = read_rows(table, limits_path, [corner.name for corner in corners])
    if "tt" not in [corner.name for corner in corners]:
        raise SpecError(f"{limits_path}: the specification table has no tt corner")

    # Core
    n = data["n"]
    if not 2 <= n <= 8:
        raise SpecError(f"{path}: n = {n}, the PNP array holds 2 to 8 Q2 units")
    if data["pnp"] not in PNP_DEVICES:
        raise SpecError(f"{path}: pnp {data['pnp']!r} is not one this tool sizes ({', '.join(PNP_DEVICES)})")
    if data["resistor"] not in RESISTORS:
        raise SpecError(f"{path}: resistor {data['resistor']!r} is not one this tool sizes ({', '.join(RESISTORS)})")
    current = quantity(data["branch_current"], "A", "branch_current")
    if not 0.1e-6 <= current <= 50e-6:
        raise SpecError(f"{path}: branch_current {data['branch_current']!r} lies outside 0.1 uA to 50 uA")
    vdd = quantity(data["vdd"], "V", "vdd")
    for key in ("trials", "seed"):
        if data[key] < (1 if key == "trials" else 0):
            raise SpecError(f"{path}: {key} = {data[key]} is out of range")

    return Spec(
        path=path, limits_path=limits_path, kit=kit, pdk=str(pdk),
        n=n, vdd=vdd, pnp=data["pnp"], resistor=data["resistor"], branch_current=current,
        trials=data["trials"], seed=data["seed"], corners=corners, rows=rows,
    )


def temperatures(text):
    """A comma-separated list of temperatures in C."""
    values = []
    for word in str(text).split(","):
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpecError(f"temperature {word.strip()!r} is not a number")
        values.append(value)
    if len(set(values)) != len(values):
        raise SpecError("a temperature is named twice")
    return values


def design_spec_path(name):
    """A design's spec path; a relative one is taken from the project root."""
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(__file__).resolve().parents[2] / path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapsor.spec", description="Read and check a specification.")
    parser.add_argument("spec")
    parser.add_argument("--corners", default=None, help="corner names, comma separated")
    args = parser.parse_args(argv)
    try:
        spec = load(args.spec)
        corners = spec.select(args.corners) if args.corners is not None else spec.corners
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{spec.path}: n {spec.n}, vdd {spec.vdd:g} V, branch current {spec.branch_current * 1e6:g} uA, "
          f"{spec.pnp}, {spec.resistor}, limits {spec.limits_path}")
    for corner in corners:
        print(f"  {corner.name:4s} {corner.process}  vdd {corner.vdd:.2f} V  res {corner.res:4s}  cap {corner.cap}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
