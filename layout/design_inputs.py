# ==============================================================================
# design_inputs.py  Shared tables and readers of the layout checks
# ==============================================================================

import argparse
import math
import os
import sys
import tomllib

# The pattern is taken from the project's own sources next to this folder,
# so a copy of the project is judged by its own pattern.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "src"))
from tapsor import res_pattern  # noqa: E402


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# Resistors of res_array as (name, from port, to port)
RESISTORS = (
    ("R1a", "vref", "tap1"),
    ("R1b", "tap1", "e1"),
    ("R2a", "vref", "tap2"),
    ("R2b", "tap2", "y"),
    ("R3",  "y",    "e2"),
)
PORTS = ("vref", "tap1", "e1", "tap2", "y", "e2")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def read_table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read ({error.strerror or first_line(error)})")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"not TOML ({first_line(error)})")


def whole_number(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return value


def emitter_ratio(path):
    """Number of Q2 units, the design's n."""
    table = read_table(path)
    if "n" not in table:
        raise ValueError("has no n")
    return whole_number(table["n"], "n")


def resistor_counts(path):
    """Unit counts of the resistors from [core] a, b and tap_units."""
    core = read_table(path).get("core")
    if not isinstance(core, dict):
        raise ValueError("has no [core] table")
    a, b, tap = (whole_number(core.get(key), f"[core] {key}") for key in ("a", "b", "tap_units"))
    if b <= tap:
        raise ValueError(f"[core] b ({b}) must exceed tap_units ({tap})")
    return {"R1a": b - tap, "R1b": tap, "R2a": b - tap, "R2b": tap, "R3": a}


def resistor_pattern(path):
    """Rows of the drawn pattern, dummies included, as the build lays them out."""
    try:
        return res_pattern.pattern_for(res_pattern.resistor_design(read_table(path)))
    except res_pattern.PatternError as error:
        raise ValueError(str(error))


def unit_resistance(path):
    """Resistance of one unit segment, [resistor] unit_ohm."""
    resistor = read_table(path).get("resistor")
    if not isinstance(resistor, dict):
        raise ValueError("has no [resistor] table")
    value = resistor.get("unit_ohm")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"[resistor] unit_ohm must be a finite positive number, not {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Option types
# ------------------------------------------------------------------------------

def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite positive number")
    return value


def positive_whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole number")
    return value
