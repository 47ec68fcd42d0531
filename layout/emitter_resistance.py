# ==============================================================================
# emitter_resistance.py  Emitter wiring resistance of the PNP array
# ==============================================================================

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from design_inputs import emitter_ratio, positive_number, positive_whole  # noqa: E402

HERE = Path(__file__).resolve().parent
LIMIT_PCT = 1.0
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


class MeasureError(Exception):
    pass


@dataclass
class Unit:
    name: str
    role: str
    node: str
    x_um: float
    y_um: float
    ohms: float = 0.0


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def read_layout(gds, top):
    """The klayout.db module, the layout of gds and its cell top."""
    if not Path(gds).is_file():
        raise MeasureError(f"{gds}: file not found")

    try:
        import klayout.db as db
    except ImportError as error:
        raise MeasureError(f"cannot import klayout.db ({error})")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise MeasureError(f"{gds}: cannot read layout ({str(error).splitlines()[0]})")
    cell = layout.cell(top)
    if cell is None:
        raise MeasureError(f"{gds}: no cell {top}")
    return db, layout, cell


def flatten(gds, top, out_gds):
    db, layout, cell = read_layout(gds, top)

    # Labels of the kit's unit cell would become ports of the flat cell.
    for other in layout.each_cell():
        if other.cell_index() != cell.cell_index():
            for layer in layout.layer_indexes():
                for shape in list(other.shapes(layer).each(db.Shapes.STexts)):
                    other.shapes(layer).erase(shape)
    cell.flatten(-1, True)
    layout.write(str(out_gds))


def extract(gds, top, nets, work):
    outputs = (f"{top}.spice", f"{top}.res.ext", f"{top}.ext")
    return run_magic(HERE / "extract_emitters.tcl", gds, top, work, outputs, {"NETS": " ".join(nets)})


def run_magic(script, gds, top, work, outputs, settings=None):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for stale in outputs:
        (work / stale).unlink(missing_ok=True)
    flatten(gds, top, work / f"{top}.gds")

    env = dict(os.environ, CELL=top, **(settings or {}))
    with open(work / "extract.log", "w") as log:
        try:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                cwd=work, env=env, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
            )
        except OSError as error:
            raise MeasureError(f"cannot run Magic ({error})")
    finished = "EXTRACTION FINISHED" in (work / "extract.log").read_text(errors="replace")
    if result.returncode != 0 or not finished:
        raise MeasureError(f"Magic extraction did not finish (see {work / 'extract.log'})")

    texts = []
    for name in outputs:
        if not (work / name).is_file():
            raise MeasureError(f"Magic wrote no {work / name} (see {work / 'extract.log'})")
        texts.append((work / name).read_text(errors="replace"))
    return tuple(texts)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def read_network(spice_text):
    resistors = []
    devices = []
    for number, line in enumerate(spice_text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            try:
                ohms = float(fields[3])
            except (IndexError, ValueError):
                raise MeasureError(f"netlist line {number}: cannot read the resistor '{line.strip()}'")
            if not numpy.isfinite(ohms) or ohms <= 0:
                raise MeasureError(f"netlist line {number}: resistor of {fields[3]} ohm")
            resistors.append((fields[1], fields[2], ohms))
        elif kind == "X":
            if len(fields) < 5:
                raise MeasureError(f"netlist line {number}: cannot read the device '{line.strip()}'")
            devices.append((fields[0], fields[1], fields[2], fields[3]))
        elif kind == "C":
            continue
        else:
            raise MeasureError(f"netlist line {number}: unexpected element '{line.strip()}'")
    return resistors, devices


def read_devices(text, source="res.ext"):
    scale_um = None
    placed = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale":
            try:
                scale_um = float(fields[3]) * 1e-8
            except (IndexError, ValueError):
                raise MeasureError(f"{source} line {number}: cannot read the scale")
        elif fields[0] == "device":
            # device TYPE MODEL x0 y0 x1 y1 SUBSTRATE, then name, length and
            # attributes of the base, the emitter and the collector
            if scale_um is None:
                raise MeasureError(f"{source} line {number}: device before the scale line")
            try:
                x0, y0 = float(fields[3]), float(fields[4])
                emitter = fields[11].strip('"')
            except (IndexError, ValueError):
                raise MeasureError(f"{source} line {number}: cannot read the device")
            placed.append((emitter, x0 * scale_um, y0 * scale_um))
    return placed


def read_positions(res_ext_text):
    positions = {}
    for emitter, x_um, y_um in read_devices(res_ext_text):
        positions.setdefault(emitter, (x_um, y_um))
    return positions


# ------------------------------------------------------------------------------
# Effective resistance
# ------------------------------------------------------------------------------

def on_net(node, net):
    return node == net or node.startswith(net + ".")


def reached_from(resistors, start):
    """Nodes joined to start through the resistors."""
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached = {start}
    pending = [start]
    while pending:
        for other in neighbours.get(pending.pop(), ()):
            if other not in reached:
                reached.add(other)
                pending.append(other)
    return reached


def port_network(resistors, port):
    return reached_from([r for r in resistors if on_net(r[0], port) or on_net(r[1], port)], port)


def effective_resistance(resistors, port, node):
    if node == port:
        return 0.0

    # Only the part joined to the port is solved. A floating fragment makes the
    # matrix singular, and a looped one can leave a tiny pivot that solves to a
    # huge but finite voltage instead of raising.
    reached = port_network(resistors, port)
    if node not in reached:
        raise MeasureError(f"{node} has no resistive path to the port {port}")
    return solve_resistance(resistors, reached, port, node)


def solve_resistance(resistors, reached, port, node):
    index = {name: k for k, name in enumerate(sorted(reached - {port}))}
    conductance = numpy.zeros((len(index), len(index)))
    for a, b, ohms in resistors:
        if a in reached and b in reached:
            for here, there in ((a, b), (b, a)):
                if here != port:
                    conductance[index[here], index[here]] += 1 / ohms
                    if there != port:
                        conductance[index[here], index[there]] -= 1 / ohms

    # Ground the port and drive 1 A into the node.
    drive = numpy.zeros(len(index))
    drive[index[node]] = 1.0
    try:
        volts = numpy.linalg.solve(conductance, drive)
    except numpy.linalg.LinAlgError:
        raise MeasureError(f"{node}: the wiring to the port {port} cannot be solved")
    ohms = float(volts[index[node]])
    if not numpy.isfinite(ohms) or ohms <= 0:
        raise MeasureError(f"{node}: the wiring to the port {port} solves to {ohms} ohm")
    return ohms


def floating_report(floating, ext_text, origin, nets):
    offset = origin or (0.0, 0.0)
    placed = {}
    for emitter, x_um, y_um in read_devices(ext_text, "ext"):
        placed.setdefault(emitter, []).append((x_um - offset[0], y_um - offset[1]))

    entries = []
    for name, emitter in floating:
        spots = [f"({x_um:+.2f}, {y_um:+.2f}) um" for x_um, y_um in placed.get(emitter, [])]
        if not spots:
            entries.append(f"{name} on {emitter} (no position in the extraction)")
        elif origin is None:
            entries.append(f"{name} on {emitter} at {' or '.join(spots)} in layout coordinates")
        else:
            entries.append(f"{name} on {emitter} at {' or '.join(spots)}")
    return f"emitter on neither {nets[0]}, {nets[1]} nor {nets[2]}: " + ", ".join(entries)


def measure(spice_text, res_ext_text, ext_text="", q1_net="e1", q2_net="e2", vss_net="vss"):
    resistors, devices = read_network(spice_text)
    positions = read_positions(res_ext_text)

    # Sort devices
    active = []
    floating = []
    for name, _, _, emitter in devices:
        net = emitter.split(".")[0]
        if net == vss_net:
            continue
        if net in (q1_net, q2_net):
            active.append((name, net, emitter))
        else:
            floating.append((name, emitter))

    # Floating emitters
    # A unit cut off from its port, for example by a missing via, is a net of
    # its own that Magic names from a corner (a_n1628_948#). Only the plain
    # extraction places it, because res.ext lists the devices of e1 and e2.
    if floating:
        q1_nodes = [emitter for _, net, emitter in active if net == q1_net]
        origin = positions.get(q1_nodes[0]) if len(q1_nodes) == 1 else None
        raise MeasureError(floating_report(floating, ext_text, origin, (q1_net, q2_net, vss_net)))

    # Active units
    units = []
    for name, net, emitter in active:
        if emitter not in positions:
            raise MeasureError(f"{name}: emitter node {emitter} has no device position")
        if emitter == net:
            raise MeasureError(f"{name}: emitter on the port node {net}, the net was not split into resistors")
        role = "Q1" if net == q1_net else "Q2"
        x_um, y_um = positions[emitter]
        ohms = effective_resistance(resistors, net, emitter)
        units.append(Unit(name, role, emitter, x_um, y_um, ohms))

    q1 = [unit for unit in units if unit.role == "Q1"]
    if len(q1) != 1:
        raise MeasureError(f"{len(q1)} emitters on {q1_net}, expected exactly one")
    if not any(unit.role == "Q2" for unit in units):
        raise MeasureError(f"no emitter on {q2_net}")
    origin = (q1[0].x_um, q1[0].y_um)
    for unit in units:
        unit.x_um -= origin[0]
        unit.y_um -= origin[1]
    return units


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(units, q2_units, limit_pct=LIMIT_PCT):
    q1 = next(unit for unit in units if unit.role == "Q1")
    q2 = [unit for unit in units if unit.role == "Q2"]
    worst = max(q2, key=lambda unit: abs(unit.ohms - q1.ohms))
    worst_pct = 100 * abs(worst.ohms - q1.ohms) / q1.ohms
    summary = (
        f"Q1 {q1.ohms:.3f} ohm, Q2 {min(u.ohms for u in q2):.3f} to {max(u.ohms for u in q2):.3f} ohm, "
        f"worst {worst_pct:.2f} % at ({worst.x_um:+.2f}, {worst.y_um:+.2f}) um, limit {limit_pct:.2f} %, "
        f"Q2 count {len(q2)} against n = {q2_units}"
    )
    return worst_pct <= limit_pct and len(q2) == q2_units, summary


def table(units):
    q1 = next(unit for unit in units if unit.role == "Q1")
    lines = [f"{'unit':<6} {'dx_um':>8} {'dy_um':>8} {'ohm':>9} {'vs_q1_pct':>10}"]
    for unit in sorted(units, key=lambda u: (u.role, u.y_um, u.x_um)):
        deviation = 100 * (unit.ohms - q1.ohms) / q1.ohms
        lines.append(f"{unit.role:<6} {unit.x_um:8.2f} {unit.y_um:8.2f} {unit.ohms:9.3f} {deviation:10.3f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def ngspice_resistance(resistors, port, node, work):
    deck = [f"* emitter wiring of {node}"]
    for k, (a, b, ohms) in enumerate(resistors):
        if on_net(a, port) or on_net(b, port):
            deck.append(f"R{k} {a} {b} {ohms!r}")
    deck += [
        f"Vport {port} 0 0",
        f"Idrive 0 {node} 1",
        ".control",
        "set num_threads=1",
        "op",
        f"print v({node})",
        ".endc",
        ".end",
    ]
    path = Path(work) / "cross_check.sp"
    path.write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice ({error})")
    for line in result.stdout.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].lower() == f"v({node.lower()})":
            return float(fields[1])
    raise MeasureError(f"ngspice printed no voltage for {node} (exit {result.returncode})")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Emitter wiring resistance of the PNP array")
    parser.add_argument("gds")
    parser.add_argument("--top", default="pnp_array")
    parser.add_argument("--work", required=True, help="folder for the extraction")
    parser.add_argument("--q1-net", default="e1")
    parser.add_argument("--q2-net", default="e2")
    parser.add_argument("--limit-pct", type=positive_number, default=LIMIT_PCT)
    parser.add_argument("--cross-check", action="store_true", help="repeat Q1 and the worst Q2 unit in ngspice")
    ratio = parser.add_mutually_exclusive_group(required=True)
    ratio.add_argument("--design", help="design TOML whose top-level n is the number of Q2 units")
    ratio.add_argument("--q2-units", type=positive_whole, help="number of Q2 units")
    args = parser.parse_args(argv)

    if args.design is None:
        q2_units = args.q2_units
    else:
        try:
            q2_units = emitter_ratio(args.design)
        except ValueError as error:
            parser.error(f"--design {args.design} {error}")

    try:
        return check(args, q2_units)
    except Exception as error:
        # Any other error still ends in one FAIL line, not a traceback
        message = (str(error).splitlines() or [""])[0]
        print(f"{args.gds}: FAIL check crashed ({type(error).__name__}: {message})")
        return 1


def check(args, q2_units):
    try:
        spice_text, res_ext_text, ext_text = extract(args.gds, args.top, [args.q1_net, args.q2_net], args.work)
        units = measure(spice_text, res_ext_text, ext_text, args.q1_net, args.q2_net)
        passed, summary = judge(units, q2_units, args.limit_pct)
        report = table(units)
        if args.cross_check:
            resistors, _ = read_network(spice_text)
            q1 = next(u for u in units if u.role == "Q1")
            worst = max((u for u in units if u.role == "Q2"), key=lambda u: abs(u.ohms - q1.ohms))
            for unit in (q1, worst):
                port = args.q1_net if unit.role == "Q1" else args.q2_net
                second = ngspice_resistance(resistors, port, unit.node, args.work)
                agree = abs(second - unit.ohms) <= 1e-4 * unit.ohms
                report += f"\nngspice {unit.role} {unit.node}: {second:.4f} ohm against {unit.ohms:.4f} ohm"
                if not agree:
                    passed = False
                    summary += f"; ngspice gives {second:.4f} ohm for {unit.node}"
    except MeasureError as error:
        print(f"{args.gds}: FAIL {error}")
        return 1

    (Path(args.work) / "emitter_resistance.txt").write_text(report + "\n" + summary + "\n")
    print(report)
    print(f"{args.gds}: {'PASS' if passed else 'FAIL'} {summary}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
