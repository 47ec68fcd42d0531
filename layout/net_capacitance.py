# ==============================================================================
# net_capacitance.py  Extracted capacitance between pairs of nets
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from emitter_resistance import HERE, MeasureError, run_magic  # noqa: E402

SUBSTRATE_NODE = "VSUBS"
DEFAULT_PAIRS  = (("gate", "vss", "30f"), ("cz", "vss", "1p"))

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


@dataclass
class Pair:
    first: str
    second: str
    limit: float
    farads: float = 0.0

    @property
    def name(self):
        return f"{self.first}-{self.second}"

    @property
    def met(self):
        return self.farads < self.limit


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def spice_value(text):
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(f"'{text}' is not a SPICE value")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def farads(text):
    try:
        value = spice_value(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error))
    if value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive capacitance")
    return value


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def read_capacitors(spice_text, top):
    """C lines of the top subcircuit as (node, node, farads)."""
    lines = [(number, line, line.split()) for number, line in enumerate(spice_text.splitlines(), 1)]
    lines = [(number, line, fields) for number, line, fields in lines if fields and not fields[0].startswith("*")]

    # Caps inside other subcircuits would be left out of the sums.
    names = [" ".join(fields[1:2]) for _, _, fields in lines if fields[0].lower() == ".subckt"]
    if len(names) > 1:
        raise MeasureError(f"netlist is not flat (subcircuits {', '.join(names)})")

    capacitors = []
    inside = False
    found = False
    after_capacitor = False
    for number, line, fields in lines:
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if len(fields) < 2 or fields[1] != top:
                raise MeasureError(f"netlist line {number}: subcircuit '{' '.join(fields[1:2])}' is not {top}")
            inside = found = True
        elif keyword == ".ends":
            if not inside:
                raise MeasureError(f"netlist line {number}: .ends without .subckt")
            inside = False
        elif keyword == ".end":
            if inside:
                raise MeasureError(f"netlist line {number}: .end inside subcircuit {top}")
        elif not inside:
            raise MeasureError(f"netlist line {number}: '{line.strip()}' outside subcircuit {top}")
        elif not keyword[0].isalpha() and keyword[0] not in "+.":
            raise MeasureError(f"netlist line {number}: cannot read '{line.strip()}'")
        elif keyword.startswith("+"):
            if after_capacitor:
                raise MeasureError(f"netlist line {number}: continued capacitor line '{line.strip()}'")
        elif keyword.startswith("c"):
            # ext2spice marks a capacitor of a net with no other connection
            # with a trailing **FLOATING, and writes nothing else after the value.
            if len(fields) not in (4, 5) or (len(fields) == 5 and fields[4] != "**FLOATING"):
                raise MeasureError(f"netlist line {number}: cannot read the capacitor '{line.strip()}'")
            try:
                value = spice_value(fields[3])
            except ValueError as error:
                raise MeasureError(f"netlist line {number}: capacitor {fields[0]}, {error}")
            if value < 0:
                raise MeasureError(f"netlist line {number}: capacitor {fields[0]} of {fields[3]}")
            capacitors.append((fields[1], fields[2], value))
        after_capacitor = keyword.startswith("c")

    if not found:
        raise MeasureError(f"netlist has no subcircuit {top}")
    if inside:
        raise MeasureError(f"netlist ends inside subcircuit {top}, no .ends")
    return capacitors


def read_netlist(path, top):
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text netlist")
    return read_capacitors(text, top)


# ------------------------------------------------------------------------------
# Pair sums
# ------------------------------------------------------------------------------

def net_of(node, substrate):
    # Magic names the substrate VSUBS when no tap label reaches it. It is
    # counted as the substrate net, which can only add to that net's sum.
    name = node.lower()
    return substrate.lower() if name == SUBSTRATE_NODE.lower() else name


def measure(capacitors, pairs, substrate="vss"):
    nets = set()
    totals = {}
    for a, b, value in capacitors:
        a, b = net_of(a, substrate), net_of(b, substrate)
        nets.update((a, b))
        if a != b:
            key = frozenset((a, b))
            totals[key] = totals.get(key, 0.0) + value

    for pair in pairs:
        first, second = net_of(pair.first, substrate), net_of(pair.second, substrate)
        for net in (first, second):
            if net not in nets:
                raise MeasureError(f"no net {net} among the capacitors of the netlist")
        pair.farads = totals.get(frozenset((first, second)), 0.0)
    return pairs


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(pairs):
    width = max(len("pair"), *(len(pair.name) for pair in pairs))
    lines = [f"{'pair':<{width}} {'cap_fF':>10} {'limit_fF':>10} {'margin_fF':>10}"]
    for pair in pairs:
        lines.append(
            f"{pair.name:<{width}} {pair.farads * 1e15:10.3f} {pair.limit * 1e15:10.3f} "
            f"{(pair.limit - pair.farads) * 1e15:10.3f}"
        )
    return "\n".join(lines)


def summary(pairs):
    parts = []
    for pair in pairs:
        verdict = "below" if pair.met else "not below"
        parts.append(f"{pair.name} {pair.farads * 1e15:.3f} fF {verdict} {pair.limit * 1e15:.3f} fF")
    return ", ".join(parts)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitance between pairs of nets")
    parser.add_argument("gds", nargs="?", help="layout to flatten and extract")
    parser.add_argument("--netlist", help="netlist already extracted by Magic, read instead of a layout")
    parser.add_argument("--top", default="opamp")
    parser.add_argument("--work", help="folder for the extraction")
    parser.add_argument("--substrate", default="vss", help="net that the substrate node VSUBS belongs to")
    parser.add_argument("--pair", nargs=3, action="append", metavar=("NET", "NET", "LIMIT"),
                        help="two nets and the limit in farads with SPICE suffix (30f, 1p)")
    args = parser.parse_args(argv)

    if (args.gds is None) == (args.netlist is None):
        parser.error("give either a layout or --netlist")
    if args.gds is not None and args.work is None:
        parser.error("a layout needs --work")

    pairs = []
    seen = set()
    for first, second, limit in args.pair or DEFAULT_PAIRS:
        try:
            value = farads(limit)
        except argparse.ArgumentTypeError as error:
            parser.error(f"--pair {first} {second} {limit}: {error}")
        key = frozenset((net_of(first, args.substrate), net_of(second, args.substrate)))
        if len(key) != 2:
            parser.error(f"--pair {first} {second}: the two nets are the same")
        if key in seen:
            parser.error(f"--pair {first} {second}: given twice")
        seen.add(key)
        pairs.append(Pair(first, second, value))

    source = args.gds or args.netlist
    try:
        return check(args, pairs)
    except Exception as error:
        # Any other error still ends in one FAIL line, not a traceback
        message = (str(error).splitlines() or [""])[0]
        print(f"{source}: FAIL check crashed ({type(error).__name__}: {message})")
        return 1


def check(args, pairs):
    source = args.gds or args.netlist
    try:
        if args.netlist is not None:
            capacitors = read_netlist(args.netlist, args.top)
        else:
            outputs = (f"{args.top}.spice", f"{args.top}.ext")
            spice_text, _ = run_magic(HERE / "extract_capacitance.tcl", args.gds, args.top, args.work, outputs)
            capacitors = read_capacitors(spice_text, args.top)
        measure(capacitors, pairs, args.substrate)
    except MeasureError as error:
        print(f"{source}: FAIL {error}")
        return 1

    passed = all(pair.met for pair in pairs)
    report = table(pairs)
    line = f"{source}: {'PASS' if passed else 'FAIL'} {summary(pairs)}"
    if args.work is not None:
        Path(args.work).mkdir(parents=True, exist_ok=True)
        (Path(args.work) / "net_capacitance.txt").write_text(report + "\n" + line + "\n")
    print(report)
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
