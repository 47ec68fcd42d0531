# ==============================================================================
# devices.py  Device curves of the kit from ngspice
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy

from . import simulate
from .res_pattern import KIT_WIDTHS

TEMPS = tuple(range(-40, 130, 5))


@dataclass(frozen=True)
class PnpCurves:
    """VBE of one unit and ΔVBE of one unit against n, at equal currents."""
    corner:  str
    current: float
    n:       int
    temps:   numpy.ndarray
    vbe1:    numpy.ndarray
    dvbe:    numpy.ndarray


def resistor_device(width_um):
    for width, device in KIT_WIDTHS.items():
        if abs(width - width_um) < 1e-9:
            return device
    raise ValueError(f"res_high_po has no unit of width {width_um} um")


def temperature_loop(count, vectors):
    """Control lines that echo each vector as name_k = value."""
    lines = [f"let sweep_{name} = {expression}" for name, expression in vectors]
    lines += ["let k = 0", f"while k < {count}"]
    for name, _ in vectors:
        lines += [f"  let value = sweep_{name}[k]", f'  echo "{name}_$&k = $&value"']
    lines += ["  let k = k + 1", "end"]
    return lines


def sweep_deck(title, corner, pdk, body, vectors, temps):
    low, high = temps[0], temps[-1]
    step = temps[1] - temps[0] if len(temps) > 1 else 1
    if list(temps) != list(numpy.arange(low, high + step / 2, step)):
        raise ValueError("temperatures must be evenly spaced")
    lines = [
        f"* {title}",
        simulate.header(corner, pdk),
        *body,
        ".control",
        f"dc temp {low} {high} {step}",
        *temperature_loop(len(temps), vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# PNP
# ------------------------------------------------------------------------------

def pnp_deck(corner, pdk, device, current, n, temps=TEMPS):
    body = [f"xq1 0 0 e1 {device}"]
    body += [f"xq2_{unit} 0 0 e2 {device}" for unit in range(1, n + 1)]
    body += [f"i1 0 e1 {current:.6e}", f"i2 0 e2 {current:.6e}"]
    vectors = [("t", '"temp-sweep"'), ("vbe1", "v(e1)"), ("dvbe", "v(e1)-v(e2)")]
    return sweep_deck(f"VBE of one {device} unit and of {n} units at {current:g} A",
                      corner, pdk, body, vectors, temps)


def pnp_curves(corner, pdk, folder, device, current, n, temps=TEMPS):
    """One ngspice process for the corner, every temperature in one sweep."""
    deck = pnp_deck(corner, pdk, device, current, n, temps)
    count = len(temps)
    figures = simulate.run(deck, folder, f"pnp_{corner.name}", expect=[f"dvbe_{count - 1}"])
    measured = numpy.array(simulate.series(figures, "t", count))
    if numpy.max(numpy.abs(measured - numpy.array(temps))) > 1e-6:
        raise simulate.SimulationError(f"{folder}: temperature sweep printed {measured}")
    return PnpCurves(
        corner=corner.name, current=current, n=n, temps=numpy.array(temps, dtype=float),
        vbe1=numpy.array(simulate.series(figures, "vbe1", count)),
        dvbe=numpy.array(simulate.series(figures, "dvbe", count)),
    )


# ------------------------------------------------------------------------------
# Resistor unit
# ------------------------------------------------------------------------------

def resistor_deck(corner, pdk, width_um, length_um, temps=TEMPS):
    device = resistor_device(width_um)
    body = [f"xr a 0 0 {device} l={length_um:g}", "ir 0 a 1e-6"]
    vectors = [("t", '"temp-sweep"'), ("ohm", "v(a)/1e-6")]
    return sweep_deck(f"{device} of {length_um:g} um", corner, pdk, body, vectors, temps)


def resistor_curve(corner, pdk, folder, width_um, length_um, temps=TEMPS):
    """Resistance of one unit segment against temperature."""
    deck = resistor_deck(corner, pdk, width_um, length_um, temps)
    count = len(temps)
    figures = simulate.run(deck, folder, f"res_{corner.name}", expect=[f"ohm_{count - 1}"])
    return numpy.array(simulate.series(figures, "ohm", count))


# ------------------------------------------------------------------------------
# Input pair headroom
# ------------------------------------------------------------------------------

def nfet_vgs(corner, pdk, folder, width_um, length_um, current, temp):
    """Gate-source voltage of an nfet_01v8 at a drain current, drain at 0.6 V."""
    lines = [
        f"* nfet_01v8 W/L {width_um:g}/{length_um:g} at {current:g} A",
        simulate.header(corner, pdk),
        f"xm d g 0 0 sky130_fd_pr__nfet_01v8 w={width_um:g} l={length_um:g}",
        "vd d 0 0.6",
        "vg g 0 0.5",
        ".control",
        f"option temp={temp:g}",
        "dc vg 0.1 1.2 0.0005",
        f"meas dc vgs find v(g) when i(vd)=-{current:.6e}",
        ".endc",
        ".end",
    ]
    figures = simulate.run("\n".join(lines) + "\n", folder, f"vgs_{corner.name}", expect=["vgs"])
    return figures["vgs"]


# ------------------------------------------------------------------------------
# gm/ID tables of the 1.8 V fets
# ------------------------------------------------------------------------------

FETS         = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
GMID_TEMPS   = (-40, 27, 125)
GMID_TOP     = 1.8
GMID_STEP    = 0.005
GMID_POINTS  = round(GMID_TOP / GMID_STEP) + 1
DIFFUSION_UM = 0.29
QUANTITIES   = ("id", "gm", "gds")


@dataclass(frozen=True)
class GmidPoint:
    vgs:    float
    gm_id:  float
    id_w:   float
    gds_id: float


@dataclass(frozen=True)
class GmidTable:
    """gm/ID, ID/W and gds/ID against |VGS|, each shaped [temp][length][point]."""
    kind:    str
    corner:  str
    width:   float
    vds:     float
    temps:   numpy.ndarray
    lengths: numpy.ndarray
    vgs:     numpy.ndarray
    gm_id:   numpy.ndarray
    id_w:    numpy.ndarray
    gds_id:  numpy.ndarray

    def row(self, temp, length):
        found = []
        for values, wanted, what in ((self.temps, temp, "temperature"), (self.lengths, length, "length")):
            matches = numpy.flatnonzero(numpy.abs(values - wanted) < 1e-9)
            if len(matches) != 1:
                raise ValueError(f"{self.kind} table of {self.corner} has no {what} {wanted!r} "
                                 f"(it holds {', '.join(f'{value:g}' for value in values)})")
            found.append(int(matches[0]))
        return tuple(found)

    def crossings(self, temp, length, gm_id):
        """|VGS| of every point where the sweep passes through a gm/ID."""
        ratio = self.gm_id[self.row(temp, length)]
        offset = ratio - gm_id
        found = list(self.vgs[offset == 0])
        for index in numpy.flatnonzero(offset[:-1] * offset[1:] < 0):
            share = offset[index] / (offset[index] - offset[index + 1])
            found.append(self.vgs[index] + share * (self.vgs[index + 1] - self.vgs[index]))
        return sorted(float(value) for value in found)

    def at(self, temp, length, gm_id=None, vgs=None):
        """Interpolated point at a wanted gm/ID or |VGS|."""
        if (gm_id is None) == (vgs is None):
            raise ValueError("give exactly one of gm_id and vgs")
        row = self.row(temp, length)
        ratio = self.gm_id[row]
        where = f"{self.kind} of L {length:g} um at {temp:g} C, {self.corner}"

        # The pfet has a gm/ID hump in moderate inversion, so a gm/ID is only
        # looked up where the sweep passes through it exactly once.
        if gm_id is not None:
            found = self.crossings(temp, length, gm_id)
            if not found:
                raise ValueError(f"gm/ID {gm_id!r} 1/V lies outside {ratio.min():.4g} to {ratio.max():.4g} 1/V "
                                 f"of the {where}")
            if len(found) > 1:
                raise ValueError(f"gm/ID {gm_id!r} 1/V is not monotonic in |VGS| for the {where} "
                                 f"(reached at {', '.join(f'{value:.3f}' for value in found)} V)")
            vgs = found[0]
        elif not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"|VGS| {vgs!r} V lies outside the sweep {self.vgs[0]:g} to {self.vgs[-1]:g} V")

        # ID/W is interpolated in log, because it is exponential in weak inversion
        return GmidPoint(
            vgs=vgs,
            gm_id=float(numpy.interp(vgs, self.vgs, ratio)),
            id_w=float(numpy.exp(numpy.interp(vgs, self.vgs, numpy.log(self.id_w[row])))),
            gds_id=float(numpy.interp(vgs, self.vgs, self.gds_id[row])),
        )


def junctions(width_um, fingers=1):
    """ad, as, pd, ps in um2 and um, with the drain shared between finger pairs."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if not numpy.isfinite(width_um) or width_um <= 0:
        raise ValueError(f"width must be positive, not {width_um!r} um")
    finger = width_um / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (
        drains * finger * DIFFUSION_UM,
        sources * finger * DIFFUSION_UM,
        2 * drains * (finger + DIFFUSION_UM),
        2 * sources * (finger + DIFFUSION_UM),
    )


def fet_device(kind):
    if kind not in FETS:
        raise ValueError(f"kind must be one of {', '.join(FETS)}, not {kind!r}")
    return FETS[kind]


def gmid_values(values, what, positive=False):
    values = tuple(float(value) for value in values)
    if not values:
        raise ValueError(f"no {what} given")
    if not all(numpy.isfinite(values)) or len(set(values)) != len(values):
        raise ValueError(f"{what} must be finite and distinct, not {values}")
    if positive and min(values) <= 0:
        raise ValueError(f"{what} must be positive, not {values}")
    return values


def gmid_deck(corner, pdk, kind, lengths, temps=GMID_TEMPS, width_um=10.0, vds=0.6, name="gmid"):
    """One instance per length on a shared swept gate, every temperature in turn."""
    device = fet_device(kind)
    lengths = gmid_values(lengths, "lengths", positive=True)
    temps = gmid_values(temps, "temperatures")
    if not 0 < vds <= GMID_TOP:
        raise ValueError(f"|VDS| must lie in (0, {GMID_TOP:g}] V, not {vds!r}")
    ad, as_, pd, ps = junctions(width_um)

    # The pfet keeps its source and body at ground, so gate and drain go negative
    # and the sweep value is |VGS|.
    lines = [f"* gm/ID of {device} at |VDS| {vds:g} V, W {width_um:g} um", simulate.header(corner, pdk)]
    lines += ["vgs g 0 0" if kind == "nfet" else "vgs 0 g 0", "bt t 0 v=temper"]
    for index, length in enumerate(lengths):
        lines += [
            f"xm{index} d{index} g 0 0 {device} w={width_um:.6g} l={length:.6g} nf=1 "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}",
            f"vd{index} d{index} 0 {vds:.6g}" if kind == "nfet" else f"vd{index} 0 d{index} {vds:.6g}",
        ]

    vectors = " ".join(["v(t)"] + [f"@m.xm{index}.m{device}[{quantity}]"
                                   for index in range(len(lengths)) for quantity in QUANTITIES])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {vectors}"]
    for index, temp in enumerate(temps):
        lines += [
            f"option temp={temp:g}",
            f"dc vgs 0 {GMID_TOP:g} {GMID_STEP:g}",
            f"wrdata {name}_t{index}.txt {vectors}",
        ]
    lines += [f'echo "tables = {len(temps)}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, columns):
    """Rows of a wrdata table over the |VGS| sweep, checked for shape and grid."""
    try:
        lines = Path(path).read_text().splitlines()
        if len(lines) != GMID_POINTS + 1 or len(lines[0].split()) != columns:
            raise ValueError(f"{len(lines)} lines, expected a header and {GMID_POINTS} rows of {columns}")
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise simulate.SimulationError(f"{path}: no readable table ({error})")
    if data.shape != (GMID_POINTS, columns):
        raise simulate.SimulationError(f"{path}: table of shape {data.shape}, expected ({GMID_POINTS}, {columns})")
    if not numpy.all(numpy.isfinite(data)):
        raise simulate.SimulationError(f"{path}: table holds a value that is not finite")
    if numpy.max(numpy.abs(data[:, 0] - sweep_vgs())) > 1e-9:
        raise simulate.SimulationError(f"{path}: the sweep is not 0 to {GMID_TOP:g} V in {GMID_STEP:g} V steps")
    return data


def sweep_vgs():
    return numpy.linspace(0, GMID_TOP, GMID_POINTS)


def read_gmid(path, temp, count):
    """Columns |VGS|, temper, then id, gm, gds of each length, checked."""
    data = read_sweep(path, 2 + len(QUANTITIES) * count)
    if numpy.max(numpy.abs(data[:, 1] - temp)) > 1e-9:
        raise simulate.SimulationError(f"{path}: ran at {data[0, 1]:g} C instead of {temp:g} C")
    drain, gm, gds = (data[:, 2 + offset::len(QUANTITIES)].T for offset in range(len(QUANTITIES)))
    if numpy.any(drain <= 0) or numpy.any(gm <= 0):
        raise simulate.SimulationError(f"{path}: drain current or gm not positive over the sweep")
    return drain, gm, gds


def gmid_job(corner, pdk, folder, kind, lengths, temps, width_um, vds):
    name = f"gmid_{kind}_{corner.name}"
    deck = gmid_deck(corner, pdk, kind, lengths, temps, width_um, vds, name)

    # A table left by an earlier run must never stand in for one not written
    for index in range(len(temps)):
        (Path(folder) / f"{name}_t{index}.txt").unlink(missing_ok=True)
    return deck, folder, name, ["tables"]


def gmid_collect(job, figures, corner, kind, lengths, temps, width_um, vds):
    _, folder, name, _ = job
    if figures["tables"] != len(temps):
        raise simulate.SimulationError(f"{folder}: ngspice wrote {figures['tables']:g} tables of {len(temps)}")
    tables = [read_gmid(Path(folder) / f"{name}_t{index}.txt", temp, len(lengths))
              for index, temp in enumerate(temps)]
    drain, gm, gds = (numpy.array([table[part] for table in tables]) for part in range(3))
    arrays = {
        "temps":   numpy.array(temps, dtype=float),
        "lengths": numpy.array(lengths, dtype=float),
        "vgs":     sweep_vgs(),
        "gm_id":   gm / drain,
        "id_w":    drain / width_um,
        "gds_id":  gds / drain,
    }
    for array in arrays.values():
        array.flags.writeable = False
    return GmidTable(kind=kind, corner=corner.name, width=float(width_um), vds=float(vds), **arrays)


def gmid_tables(corners, pdk, folder, kind, lengths, temps=GMID_TEMPS, width_um=10.0, vds=0.6, workers=1):
    """One ngspice process a corner, each in its own folder; tables by corner name."""
    corners = tuple(corners)
    if len({corner.name for corner in corners}) != len(corners):
        raise ValueError("a corner is named twice")
    fet_device(kind)
    lengths = gmid_values(lengths, "lengths", positive=True)
    temps = gmid_values(temps, "temperatures")
    jobs = [gmid_job(corner, pdk, Path(folder) / f"{kind}_{corner.name}", kind, lengths, temps, width_um, vds)
            for corner in corners]
    results = simulate.run_many(jobs, workers)
    return {corner.name: gmid_collect(job, figures, corner, kind, lengths, temps, width_um, vds)
            for corner, job, figures in zip(corners, jobs, results)}


def gmid_table(corner, pdk, folder, kind, lengths, temps=GMID_TEMPS, width_um=10.0, vds=0.6):
    """gm/ID table of one corner, run in folder/<kind>_<corner>."""
    return gmid_tables((corner,), pdk, folder, kind, lengths, temps, width_um, vds)[corner.name]
