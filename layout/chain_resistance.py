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
from design_inputs import PORTS, RESISTORS, emitter_ratio, plural, resistor_counts, unit_resistance  # noqa: E402
from emitter_resistance import (MeasureError, extract, flatten, on_net, reached_from, read_layout,  # noqa: E402
                                read_network, solve_resistance)

LIMIT_PCT      = 0.1
AGREEMENT      = 0.10
DRIVE_AMPS     = 1e-6
CROSS_TEMP     = 27
CROSS_CORNER   = "tt"
GROUND         = "vss"
PDK_ROOT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY        = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

CHAINS = {name: (start, end) for name, start, end in RESISTORS}
PATHS  = {"R1": ("R1a", "R1b"), "R2": ("R2a", "R2b"), "R3": ("R3",)}

# Top cell
ARRAY     = "res_array"
PNP       = "pnp_array"
DRIVE     = "vref"
EMITTERS  = {"e1": "q1", "e2": "q2"}
PATH_CELL = "divider_paths"
PATH_ENDS = {"R1": ("vref", "q1"), "R2": ("vref", "y"), "R3": ("y", "q2")}

# Unit bodies
POLY     = (66, 20)
POLY_RES = (66, 13)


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
# Unit bodies
# ------------------------------------------------------------------------------

def facing_span(db, heads, body, vertical):
    """Extent across the body of the two heads where they meet it."""
    spans = []
    for edge in ((body.bottom - 1, body.bottom), (body.top, body.top + 1)) if vertical else \
            ((body.left - 1, body.left), (body.right, body.right + 1)):
        if vertical:
            probe = db.Box(body.left - body.width(), edge[0], body.right + body.width(), edge[1])
        else:
            probe = db.Box(edge[0], body.bottom - body.height(), edge[1], body.top + body.height())
        touch = (heads & db.Region(probe)).bbox()
        if touch.empty():
            return None
        spans.append((touch.left, touch.right) if vertical else (touch.bottom, touch.top))
    low, high = max(span[0] for span in spans), min(span[1] for span in spans)
    return (low, high) if low < high else None


# Magic puts a unit's terminal node at the middle of the body's end only
# where the body meets a head of its own width. A body narrower than its
# heads moves the node into the head and takes a few ohms of head off the
# links, so the extraction sees every body as wide as its heads. The unit's
# own size is judged by the matching check.
def even_bodies(gds, top, out_gds):
    """Flat copy of gds with every unit body as wide as its heads."""
    flat = Path(out_gds).with_name(f"{top}_flat.gds")
    flatten(gds, top, flat)
    db, layout, cell = read_layout(flat, top)
    poly_index = layout.layer(*POLY)
    body_index = layout.layer(*POLY_RES)
    poly = db.Region(cell.shapes(poly_index)).merged()
    bodies = db.Region(cell.shapes(body_index)).merged()
    if bodies.is_empty():
        raise MeasureError(f"{gds}: no unit bodies in {top} (no {POLY_RES[0]}/{POLY_RES[1]} shapes)")
    heads = poly - bodies
    scale = layout.dbu
    evened = []
    for polygon in bodies.each():
        body = polygon.bbox()
        where = f"{top}: unit body at ({body.center().x * scale:.3f}, {body.center().y * scale:.3f}) um"
        if not polygon.is_box():
            raise MeasureError(f"{where} is not a rectangle")
        near = heads.interacting(db.Region(body.enlarged(1, 1)))
        vertical = body.height() >= body.width()
        span = facing_span(db, near, body, vertical)
        if near.count() != 2 or span is None:
            raise MeasureError(f"{where} does not sit between two poly heads")
        if vertical:
            evened.append(db.Box(span[0], body.bottom, span[1], body.top))
        else:
            evened.append(db.Box(body.left, span[0], body.right, span[1]))

    wide = db.Region()
    for box in evened:
        wide.insert(box)
    cell.shapes(poly_index).clear()
    cell.shapes(poly_index).insert((poly - bodies + wide).merged())
    cell.shapes(body_index).clear()
    cell.shapes(body_index).insert(wide)
    layout.write(str(out_gds))
    flat.unlink()
    return out_gds


def extract_even(gds, top, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    return extract(even_bodies(gds, top, work / f"{top}_even.gds"), top, [], work)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def joined(resistors, groups):
    """The resistors with the nodes of each group merged into one."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for group in groups:
        for node in group[1:]:
            low, high = sorted((root(group[0]), root(node)))
            if low != high:
                parent[high] = low

    merged = [(root(a), root(b), ohms) for a, b, ohms in resistors]
    return [(a, b, ohms) for a, b, ohms in merged if a != b], root


def chain_wiring(resistors, chain, tied=()):
    # Short this chain's units by merging their terminal nodes. Every other
    # unit is left out, so only the wiring between the two ports remains.
    merged, root = joined(resistors, [device[1:3] for device in chain.devices] + list(tied))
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

def resistor_errors(units, wiring):
    r1, r2, r3 = units["R1"], units["R2"], units["R3"]
    w1, w2, w3 = wiring["R1"], wiring["R2"], wiring["R3"]
    return {
        "R2/R3": 100 * (((r2 + w2) / (r3 + w3)) / (r2 / r3) - 1),
        "R1/R2": 100 * (((r1 + w1) / (r2 + w2)) / (r1 / r2) - 1),
    }


def ratio_errors(chains, unit_ohm):
    by_name = {chain.name: chain for chain in chains}
    units = {name: sum(by_name[part].count for part in parts) * unit_ohm for name, parts in PATHS.items()}
    wiring = {name: sum(by_name[part].ohms for part in parts) for name, parts in PATHS.items()}
    return resistor_errors(units, wiring)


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

def chain_deck(netlist, top, ports, title, paths=CHAINS):
    lines = [
        f"* {title}",
        f".lib {LIBRARY} {CROSS_CORNER}",
        f".include {Path(netlist).resolve()}",
        f".temp {CROSS_TEMP}",
        ".option reltol=1e-9 vntol=1e-12 abstol=1e-15",
    ]

    # One copy of the array for each chain, its start grounded and a current
    # forced into its end. The chains form a tree, so no other path is open.
    for name, (start, end) in paths.items():
        tag = name.lower()
        nodes = ["0" if port == GROUND else f"{tag}_{port}" for port in ports]
        lines.append(f"X{tag} {' '.join(nodes)} {top}")
        lines.append(f"V{tag} {tag}_{start} 0 0")
        lines.append(f"I{tag} 0 {tag}_{end} {DRIVE_AMPS!r}")
    lines += [".control", "set numdgt=12", "op"]
    for name, (_, end) in paths.items():
        tag = name.lower()
        lines.append(f"let r_{tag} = v({tag}_{end})/{DRIVE_AMPS!r}")
        lines.append(f"print r_{tag}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_chain_deck(netlist, top, folder, label, paths=CHAINS):
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{netlist}: file not found")
    ports = subckt_ports(path.read_text(errors="replace"), top)
    needed = dict.fromkeys(port for ends in paths.values() for port in ends)
    missing = [port for port in (*needed, GROUND) if port not in ports]
    if missing:
        raise MeasureError(f"{netlist}: port {', '.join(missing)} not on .subckt {top}")
    if not LIBRARY.is_file():
        raise MeasureError(f"the kit has no {LIBRARY}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / f"{label}.sp"
    deck.write_text(chain_deck(path, top, ports, f"Chain resistance of {top}, {label}, written by chain_resistance.py",
                               paths))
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
    for name in paths:
        if name.lower() not in values:
            raise MeasureError(f"ngspice printed no resistance of {name} for {deck}")
        ohms[name] = values[name.lower()]
    return ohms


def ngspice_wiring(extracted, schematic, top, work, paths=CHAINS):
    folder = Path(work) / "cross_check"
    layout = run_chain_deck(extracted, top, folder, "extracted", paths)
    drawn = run_chain_deck(schematic, top, folder, "schematic", paths)
    return {name: layout[name] - drawn[name] for name in paths}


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
# Top cell
# ------------------------------------------------------------------------------

@dataclass
class Resistor:
    name: str
    count: int
    array_ohm: float
    added_ohm: float
    shared_ohm: float
    ends: list

    @property
    def total_ohm(self):
        return self.array_ohm + self.added_ohm + self.shared_ohm


def reduce_top(gds, top, out_gds):
    db, layout, cell = read_layout(gds, top)

    # Only the two arrays stay under the top cell's own shapes. The other
    # cells hold no wiring of the divider, and they would add nets that
    # Magic must split for nothing.
    kept = {ARRAY: [], PNP: []}
    for instance in list(cell.each_inst()):
        if instance.cell.name in kept:
            kept[instance.cell.name].append(instance)
        else:
            instance.delete()
    for name, instances in kept.items():
        if len(instances) != 1:
            raise MeasureError(f"{gds}: {plural(len(instances), 'instance')} of {name} in {top}, expected one")
    for other in layout.top_cells():
        if other.cell_index() != cell.cell_index():
            layout.prune_cell(other.cell_index(), -1)

    # The array's labels name the inner nets of the divider once the cell is
    # flat. Its vref label is left behind, so the top cell's port is the
    # only vref node and the drive point of both chains, and the PNP array's
    # e1 and e2 labels are dropped by the flattening, so a break in a top
    # wire leaves the emitters on a net of their own.
    array = kept[ARRAY][0]
    for layer in layout.layer_indexes():
        for shape in array.cell.shapes(layer).each(db.Shapes.STexts):
            if shape.text.string in PORTS and shape.text.string != DRIVE:
                for trans in array.cell_inst.each_cplx_trans():
                    cell.shapes(layer).insert(shape.text.transformed(trans))
    layout.write(str(out_gds))
    return out_gds


def resistor_paths(spice_text, counts, top):
    check_ports(spice_text, top)
    resistors, devices = read_network(spice_text)
    chains = {chain.name: chain for chain in name_chains(trace_chains(devices), counts)}
    paths = {}
    for name, parts in PATHS.items():
        units = [device for part in parts for device in chains[part].devices]
        paths[name] = Chain(CHAINS[parts[0]][0], CHAINS[parts[-1]][1], units, name)
    return resistors, devices, paths


def terminal_on(chain, net):
    nodes = [node for device in chain.devices for node in device[1:3] if net_of(node) == net]
    if len(nodes) != 1:
        raise MeasureError(f"{chain.name}: {plural(len(nodes), 'unit terminal')} on {net}, expected one")
    return nodes[0]


def emitter_nodes(devices, net):
    nodes = []
    for name, _, _, emitter in devices:
        if net_of(emitter) == net:
            if emitter == net:
                raise MeasureError(f"{name}: emitter on the node {net}, the net was not split into resistors")
            nodes.append(emitter)
    return nodes


def net_wiring(resistors, net, start, ends):
    """Resistance on one net from start to the ends taken together."""
    own = [resistor for resistor in resistors if on_net(resistor[0], net) and on_net(resistor[1], net)]
    merged, root = joined(own, [ends])
    first, last = root(start), root(ends[0])
    reached = reached_from(merged, first)
    if last not in reached:
        target = ends[0] if len(ends) == 1 else f"{len(ends)} emitters"
        raise MeasureError(f"{net}: no wiring joins {start} to {target}")
    return solve_resistance(merged, reached, first, last)


def measure_top(array_text, top_text, counts, q2_units, top):
    array_resistors, _, array_paths = resistor_paths(array_text, counts, ARRAY)
    resistors, devices, paths = resistor_paths(top_text, counts, top)

    # Ends on the emitters
    points = {net: emitter_nodes(devices, net) for net in EMITTERS}
    if len(points["e1"]) != 1:
        raise MeasureError(f"{plural(len(points['e1']), 'emitter')} on e1, expected exactly one (Q1)")
    if len(points["e2"]) != q2_units:
        raise MeasureError(f"{plural(len(points['e2']), 'emitter')} on e2 against n = {q2_units} in the design")

    # Each end of a path is measured from its end unit, in the array alone to
    # the array's pin and in the top cell to the drive point or the emitters.
    # The difference is the top cell's part. The inner wiring comes from the
    # array's own extraction, because Magic puts a few ohms more on some of
    # its links in the flat top cell, where nothing is drawn over them.
    measured = []
    direct = []
    for name, chain in paths.items():
        base = array_paths[name]
        ends = []
        for net in (chain.start, chain.end):
            in_array = net_wiring(array_resistors, net, terminal_on(base, net), [net])
            in_top = net_wiring(resistors, net, terminal_on(chain, net), points.get(net, [net]))
            ends.append((net, in_array, in_top))
        added = sum(in_top - in_array for _, in_array, in_top in ends)
        measured.append(Resistor(name, chain.count, chain_wiring(array_resistors, base), added, 0.0, ends))

        # Whole path in the top cell, for the second simulation
        finish = points.get(chain.end, [chain.end])
        whole = Chain(chain.start, finish[0], chain.devices, name)
        whole.ohms = chain_wiring(resistors, whole, [finish])
        direct.append(whole)

    # The part of vref from the port to where R1a and R2a part carries the
    # currents of both, which the op-amp holds equal. Each path from the port
    # holds it once, so it is charged once more to each of R1 and R2. It is
    # the transfer resistance between the two first units with the port
    # grounded, the common part of their paths on a tree.
    first = terminal_on(paths["R1"], DRIVE)
    second = terminal_on(paths["R2"], DRIVE)
    shared = (net_wiring(resistors, DRIVE, first, [DRIVE]) + net_wiring(resistors, DRIVE, second, [DRIVE])
              - net_wiring(resistors, DRIVE, first, [second])) / 2
    for resistor in measured:
        if resistor.name in ("R1", "R2"):
            resistor.shared_ohm = shared
    return measured, shared, direct


def top_errors(measured, unit_ohm):
    units = {resistor.name: resistor.count * unit_ohm for resistor in measured}
    wiring = {resistor.name: resistor.total_ohm for resistor in measured}
    return resistor_errors(units, wiring)


def top_table(measured, shared, direct, unit_ohm, top):
    lines = [
        f"extracted: {top} flat with {ARRAY}, {PNP} and its own shapes, the other cells left out, "
        f"and {ARRAY} flat on its own, every net of both",
        f"ends: from the end unit to the array's pin in {ARRAY} and to vref's port or the emitters in {top}, "
        "so e1 and e2 include the PNP array's own wiring",
        f"{'end':<8} {'array_ohm':>10} {'top_ohm':>10} {'added_ohm':>10}",
    ]
    for resistor in measured:
        for net, in_array, in_top in resistor.ends:
            added = round(in_top - in_array, 3) + 0.0
            lines.append(f"{resistor.name + ' ' + net:<8} {in_array:10.3f} {in_top:10.3f} {added:+10.3f}")
    lines += [
        f"shared: {shared:.3f} ohm of vref from the port to where R1a and R2a part carries both of their "
        "equal currents, so it is charged once more to each of R1 and R2",
        f"{'resistor':<8} {'units':>6} {'array_ohm':>10} {'added_ohm':>10} {'shared_ohm':>10} "
        f"{'total_ohm':>10} {'share_pct':>10}",
    ]
    for resistor in measured:
        share = 100 * resistor.total_ohm / (resistor.count * unit_ohm)
        lines.append(f"{resistor.name:<8} {resistor.count:6d} {resistor.array_ohm:10.3f} {resistor.added_ohm:+10.3f} "
                     f"{resistor.shared_ohm:10.3f} {resistor.total_ohm:10.3f} {share:10.4f}")
    inner = ", ".join(f"{resistor.name} {round(path.ohms - resistor.array_ohm - resistor.added_ohm, 3) + 0.0:+.3f}"
                      for resistor, path in zip(measured, direct))
    lines.append(f"inner wiring in {top}'s extraction less {ARRAY}'s own (the totals take {ARRAY}'s): {inner} ohm")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Second simulation of the top cell
# ------------------------------------------------------------------------------

def paths_netlist(spice_text, counts, top):
    """The divider's nets of the top cell's extraction, its emitters on q1 and q2."""
    _, devices, paths = resistor_paths(spice_text, counts, top)
    kept = {GROUND} | {net_of(node) for chain in paths.values() for device in chain.devices for node in device[1:3]}
    emitters = {device[0]: EMITTERS[net_of(device[3])] for device in devices if net_of(device[3]) in EMITTERS}
    ports = [port for port in subckt_ports(spice_text, top) if port in kept]

    # Nets of the other cells' wires hang loose without their cells, and a
    # net with no path to ground leaves ngspice no operating point.
    lines = [f"* {PATH_CELL}  Divider of {top} from its extraction, written by chain_resistance.py",
             f".subckt {PATH_CELL} {' '.join(ports)} q1 q2"]
    for line in spice_text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() not in "RCX":
            continue
        if fields[0] in emitters:
            lines.append(f"V{fields[0]} {fields[3]} {emitters[fields[0]]} 0")
            continue
        nodes = fields[1:4] if fields[0][0].upper() == "X" else fields[1:3]
        if all(net_of(node) in kept for node in nodes):
            lines.append(line)
    lines += [f".ends {PATH_CELL}", ""]
    return "\n".join(lines)


def paths_schematic(schematic):
    path = Path(schematic)
    if not path.is_file():
        raise MeasureError(f"{schematic}: file not found")
    ports = subckt_ports(path.read_text(errors="replace"), ARRAY)
    return "\n".join([
        f"* {PATH_CELL}  Divider of the schematic, written by chain_resistance.py",
        f".include {path.resolve()}",
        f".subckt {PATH_CELL} {' '.join(ports)} q1 q2",
        f"Xarray {' '.join(ports)} {ARRAY}",
        "Vq1 e1 q1 0",
        "Vq2 e2 q2 0",
        f".ends {PATH_CELL}",
        "",
    ])


def ngspice_paths(extracted, schematic, counts, top, work):
    path = Path(extracted)
    if not path.is_file():
        raise MeasureError(f"{extracted}: file not found")
    folder = Path(work) / "cross_check"
    folder.mkdir(parents=True, exist_ok=True)
    layout = folder / "extracted_paths.spice"
    drawn = folder / "schematic_paths.spice"
    layout.write_text(paths_netlist(path.read_text(errors="replace"), counts, top))
    drawn.write_text(paths_schematic(schematic))
    return ngspice_wiring(layout, drawn, PATH_CELL, work, PATH_ENDS)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance of the resistor chains")
    parser.add_argument("gds")
    parser.add_argument("--top", default="res_array",
                        help="res_array alone, or a top cell that holds res_array and pnp_array")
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


def report_verdict(args, report, summary, passed, disagree=()):
    # A miss of the cross-check is printed ahead of the ratios that passed
    if disagree:
        passed = False
        summary = ", ".join(disagree) + "; " + summary
    written = f"Written by chain_resistance.py from {args.gds} and {args.design}"
    (Path(args.work) / "chain_resistance.txt").write_text(f"{written}\n{report}\n{summary}\n")
    print(report)
    print(f"{args.gds}: {'PASS' if passed else 'FAIL'} {summary}")
    return 0 if passed else 1


def check(args):
    try:
        counts = resistor_counts(args.design)
        unit_ohm = unit_resistance(args.design)
        q2_units = emitter_ratio(args.design) if args.top != ARRAY else None
    except ValueError as error:
        print(f"{args.gds}: FAIL design {args.design} {error}")
        return 1
    if args.top != ARRAY:
        return check_top(args, counts, unit_ohm, q2_units)

    try:
        # Every net is extracted, vss too, because the links between units
        # carry names that Magic makes up.
        spice_text, _, _ = extract_even(args.gds, args.top, args.work)
        chains = measure(spice_text, counts, args.top)
        passed, summary = judge(ratio_errors(chains, unit_ohm))
        report = table(chains, unit_ohm)
        disagree = []
        if args.cross_check:
            extracted = args.extracted or Path(args.work) / f"{args.top}.spice"
            lines, disagree = cross_check(chains, ngspice_wiring(extracted, args.schematic, args.top, args.work))
            report += "\n" + "\n".join(lines)
    except MeasureError as error:
        print(f"{args.gds}: FAIL {error}")
        return 1

    return report_verdict(args, report, summary, passed, disagree)


def check_top(args, counts, unit_ohm, q2_units):
    work = Path(args.work)
    try:
        work.mkdir(parents=True, exist_ok=True)
        core = reduce_top(args.gds, args.top, work / f"{args.top}_core.gds")
        array_text, _, _ = extract_even(args.gds, ARRAY, work / ARRAY)
        top_text, _, _ = extract_even(core, args.top, work)
        measured, shared, direct = measure_top(array_text, top_text, counts, q2_units, args.top)
        passed, summary = judge(top_errors(measured, unit_ohm))
        report = top_table(measured, shared, direct, unit_ohm, args.top)
        disagree = []
        if args.cross_check:
            extracted = args.extracted or work / f"{args.top}.spice"
            wiring = ngspice_paths(extracted, args.schematic, counts, args.top, work)
            lines, disagree = cross_check(direct, wiring)
            report += (f"\nngspice: whole paths in {args.top}'s extraction, vref to Q1, vref to y and y to Q2, "
                       "against the solver on the same paths\n" + "\n".join(lines))
    except MeasureError as error:
        print(f"{args.gds}: FAIL {error}")
        return 1

    return report_verdict(args, report, summary, passed, disagree)


if __name__ == "__main__":
    sys.exit(main())
