# ==============================================================================
# chain_resistance.py  Wiring resistance of the resistor chains
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from design_inputs import PORTS, RESISTORS, plural, resistor_counts, unit_resistance  # noqa: E402
from emitter_resistance import MeasureError, extract, reached_from, read_network, solve_resistance  # noqa: E402

LIMIT_PCT      = 0.1
AGREEMENT      = 0.10
DRIVE_AMPS     = 1e-6
CROSS_TEMP     = 27
CROSS_CORNER   = "tt"
GROUND         = "vss"
PDK_ROOT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY        = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

CHAINS = {name: (start, end) for name, start, end in RESISTORS}


@dataclass
class Chain:
    start: str
    end: str
    devices: list = field(default_factory=list)
    name: str = ""
    ohms: float = 0.0

    @property
    def count(self):
        return len(self.devices)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def net_of(node):
    return node.split(".")[0]


def subckt_ports(spice_text, top):
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == top:
            return fields[2:]
    raise MeasureError(f"netlist has no .subckt {top}")


def check_ports(spice_text, top):
    ports = subckt_ports(spice_text, top)
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise MeasureError(f"port {', '.join(missing)} not found in the extraction of {top}")
    return ports


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def trace_chains(devices, ports=PORTS, ground=GROUND):
    terminals = {}
    units = []
    for device in devices:
        name, first, second, _ = device
        nets = (net_of(first), net_of(second))
        if nets == (ground, ground):
            continue
        if ground in nets:
            raise MeasureError(f"{name} joins {first if nets[1] == ground else second} to {ground}")
        for node, net in zip((first, second), nets):
            if node == net:
                raise MeasureError(f"{name}: terminal on the node {net}, the net was not split into resistors")
        units.append(device)
        for side, net in enumerate(nets):
            terminals.setdefault(net, []).append((device, side))

    # Walk from every port through nets of exactly two unit terminals to the
    # next port. Each chain is found once from either end.
    chains = {}
    for port in ports:
        for device, side in terminals.get(port, []):
            path = [device]
            arrived = (device, 1 - side)
            net = net_of(device[2 - side])
            while net not in ports:
                here = terminals[net]
                if len(here) != 2:
                    shape = "ends open" if len(here) == 1 else f"branches into {len(here)} unit terminals"
                    raise MeasureError(f"the chain from {port} {shape} at {net}, after {path[-1][0]}")
                following, entry = here[1] if here[0] == arrived else here[0]
                path.append(following)
                arrived = (following, 1 - entry)
                net = net_of(following[2 - entry])
            key = frozenset(unit[0] for unit in path)
            if key not in chains:
                chains[key] = Chain(port, net, path)

    chained = set().union(*chains) if chains else set()
    loose = [device[0] for device in units if device[0] not in chained]
    if loose:
        raise MeasureError(f"units on no chain between two ports: {', '.join(sorted(loose))}")
    return list(chains.values())


def name_chains(chains, counts):
    by_ends = {frozenset(ends): name for name, ends in CHAINS.items()}
    named = {}
    for chain in chains:
        name = by_ends.get(frozenset((chain.start, chain.end)))
        if name is None:
            raise MeasureError(f"a chain of {plural(chain.count, 'unit')} joins {chain.start} and {chain.end}, "
                               f"which no resistor of the design does")
        if name in named:
            raise MeasureError(f"two chains join {chain.start} and {chain.end} ({name})")
        chain.name = name
        named[name] = chain

    for name, (start, end) in CHAINS.items():
        if name not in named:
            raise MeasureError(f"no chain joins {start} and {end} ({name})")
        if named[name].count != counts[name]:
            raise MeasureError(f"{name}: {plural(named[name].count, 'unit')} in the layout against {counts[name]} in the design")
    return [named[name] for name in CHAINS]


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def chain_wiring(resistors, chain):
    # Short this chain's units by merging their terminal nodes. Every other
    # unit is left out, so only the wiring between the two ports remains.
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for _, first, second, _ in chain.devices:
        low, high = sorted((root(first), root(second)))
        if low != high:
            parent[high] = low

    merged = [(root(a), root(b), ohms) for a, b, ohms in resistors]
    merged = [(a, b, ohms) for a, b, ohms in merged if a != b]
    start, end = root(chain.start), root(chain.end)

    reached = reached_from(merged, start)
    if end not in reached:
        raise MeasureError(f"{chain.name}: no wiring joins {chain.start} to {chain.end}")
    return solve_resistance(merged, reached, start, end)


def measure(spice_text, counts, top="res_array"):
    check_ports(spice_text, top)
    resistors, devices = read_network(spice_text)
    chains = name_chains(trace_chains(devices), counts)
    for chain in chains:
        chain.ohms = chain_wiring(resistors, chain)
    return chains


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def ratio_errors(chains, unit_ohm):
    units = {chain.name: chain.count * unit_ohm for chain in chains}
    wiring = {chain.name: chain.ohms for chain in chains}
    r1, w1 = units["R1a"] + units["R1b"], wiring["R1a"] + wiring["R1b"]
    r2, w2 = units["R2a"] + units["R2b"], wiring["R2a"] + wiring["R2b"]
    r3, w3 = units["R3"], wiring["R3"]
    return {
        "R2/R3": 100 * (((r2 + w2) / (r3 + w3)) / (r2 / r3) - 1),
        "R1/R2": 100 * (((r1 + w1) / (r2 + w2)) / (r1 / r2) - 1),
    }


def judge(errors, limit_pct=LIMIT_PCT):
    passed = all(abs(error) <= limit_pct for error in errors.values())
    summary = ", ".join(f"{ratio} error {error:+.4f} %" for ratio, error in errors.items())
    return passed, f"{summary}, limit {limit_pct:.2f} %"


def table(chains, unit_ohm):
    lines = [f"{'chain':<6} {'units':>6} {'wiring_ohm':>11} {'share_pct':>10}"]
    for chain in chains:
        share = 100 * chain.ohms / (chain.count * unit_ohm)
        lines.append(f"{chain.name:<6} {chain.count:6d} {chain.ohms:11.3f} {share:10.4f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def chain_deck(netlist, top, ports, title):
    lines = [
        f"* {title}",
        f".lib {LIBRARY} {CROSS_CORNER}",
        f".include {Path(netlist).resolve()}",
        f".temp {CROSS_TEMP}",
        ".option reltol=1e-9 vntol=1e-12 abstol=1e-15",
    ]

    # One copy of the array for each chain, its start grounded and a current
    # forced into its end. The chains form a tree, so no other path is open.
    for name, (start, end) in CHAINS.items():
        tag = name.lower()
        nodes = ["0" if port == GROUND else f"{tag}_{port}" for port in ports]
        lines.append(f"X{tag} {' '.join(nodes)} {top}")
        lines.append(f"V{tag} {tag}_{start} 0 0")
        lines.append(f"I{tag} 0 {tag}_{end} {DRIVE_AMPS!r}")
    lines += [".control", "set numdgt=12", "op"]
    for name, (_, end) in CHAINS.items():
        tag = name.lower()
        lines.append(f"let r_{tag} = v({tag}_{end})/{DRIVE_AMPS!r}")
        lines.append(f"print r_{tag}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_chain_deck(netlist, top, folder, label):
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{netlist}: file not found")
    ports = subckt_ports(path.read_text(errors="replace"), top)
    missing = [port for port in (*PORTS, GROUND) if port not in ports]
    if missing:
        raise MeasureError(f"{netlist}: port {', '.join(missing)} not on .subckt {top}")
    if not LIBRARY.is_file():
        raise MeasureError(f"the kit has no {LIBRARY}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / f"{label}.sp"
    deck.write_text(chain_deck(path, top, ports, f"Chain resistance of {top}, {label}, written by chain_resistance.py"))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice ({error})")
    output = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck} ({errors[0] if errors else f'exit {result.returncode}'})")

    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*r_(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"ngspice printed '{line.strip()}' for {deck}")
    ohms = {}
    for name in CHAINS:
        if name.lower() not in values:
            raise MeasureError(f"ngspice printed no resistance of {name} for {deck}")
        ohms[name] = values[name.lower()]
    return ohms


def ngspice_wiring(extracted, schematic, top, work):
    folder = Path(work) / "cross_check"
    layout = run_chain_deck(extracted, top, folder, "extracted")
    drawn = run_chain_deck(schematic, top, folder, "schematic")
    return {name: layout[name] - drawn[name] for name in CHAINS}


def cross_check(chains, wiring):
    lines = []
    disagree = []
    for chain in chains:
        second = wiring[chain.name]
        lines.append(f"ngspice {chain.name}: {second:.3f} ohm against {chain.ohms:.3f} ohm")
        if abs(second - chain.ohms) > AGREEMENT * chain.ohms:
            disagree.append(f"ngspice gives {second:.3f} ohm for {chain.name}")
    return lines, disagree


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance of the resistor chains")
    parser.add_argument("gds")
    parser.add_argument("--top", default="res_array")
    parser.add_argument("--work", required=True, help="folder for the extraction")
    parser.add_argument("--design", required=True, help="design TOML with [core] a, b, tap_units and [resistor] unit_ohm")
    parser.add_argument("--cross-check", action="store_true",
                        help="repeat every chain in ngspice, extraction against schematic")
    parser.add_argument("--schematic", help="schematic of the array, for --cross-check")
    parser.add_argument("--extracted", help="R and C extraction for --cross-check (default: this check's own)")
    args = parser.parse_args(argv)
    if args.cross_check and args.schematic is None:
        parser.error("--cross-check needs --schematic")
    if not args.cross_check and (args.schematic or args.extracted):
        parser.error("--schematic and --extracted belong to --cross-check")

    try:
        return check(args)
    except Exception as error:
        # Any other error still ends in one FAIL line, not a traceback
        message = (str(error).splitlines() or [""])[0]
        print(f"{args.gds}: FAIL check crashed ({type(error).__name__}: {message})")
        return 1


def check(args):
    try:
        counts = resistor_counts(args.design)
        unit_ohm = unit_resistance(args.design)
    except ValueError as error:
        print(f"{args.gds}: FAIL design {args.design} {error}")
        return 1

    try:
        # Every net is extracted, vss too, because the links between units
        # carry names that Magic makes up.
        spice_text, _, _ = extract(args.gds, args.top, [], args.work)
        chains = measure(spice_text, counts, args.top)
        passed, summary = judge(ratio_errors(chains, unit_ohm))
        report = table(chains, unit_ohm)
        if args.cross_check:
            extracted = args.extracted or Path(args.work) / f"{args.top}.spice"
            lines, disagree = cross_check(chains, ngspice_wiring(extracted, args.schematic, args.top, args.work))
            report += "\n" + "\n".join(lines)
            if disagree:
                passed = False
                summary += "; " + ", ".join(disagree)
    except MeasureError as error:
        print(f"{args.gds}: FAIL {error}")
        return 1

    written = f"Written by chain_resistance.py from {args.gds} and {args.design}"
    (Path(args.work) / "chain_resistance.txt").write_text(f"{written}\n{report}\n{summary}\n")
    print(report)
    print(f"{args.gds}: {'PASS' if passed else 'FAIL'} {summary}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
