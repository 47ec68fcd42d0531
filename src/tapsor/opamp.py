# ==============================================================================
# opamp.py  Hand analysis and starting sizes of the op-amp
# ==============================================================================

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy
from scipy.optimize import brentq

from . import circuit, devices, netlist, simulate, spec as specification, theory

LOAD        = 2e-12
NOMINAL_C   = 27.0
EPSILON_OX  = 3.9 * 8.854e-12
PASSES      = 6
SETTLED_V   = 0.01
VOLTAGE_LSB = 0.01
DRAIN_STEP  = 0.005
BODY_STEP   = 0.01

# The kit's poly resistor model places its substrate capacitance over the
# body and both heads, 2.08 um longer than drawn.
POLY_HEAD_UM = 2.08


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    pair_w_um:           float
    pair_l_um:           float
    pair_fingers:        int
    tail_units:          int
    bias_w_um:           float
    bias_l_um:           float
    source_w_um:         float
    source_l_um:         float
    source_series:       int
    source_units:        int
    cascode_p_w_um:      float
    cascode_p_l_um:      float
    cascode_n_w_um:      float
    cascode_n_l_um:      float
    mirror_w_um:         float
    mirror_l_um:         float
    bias_cascode_n_w_um: float
    bias_cascode_n_l_um: float
    bias_cascode_p_w_um: float
    bias_cascode_p_l_um: float
    driver_w_um:         float
    driver_l_um:         float
    driver_fingers:      int
    cap_units:           int
    cap_w_um:            float
    cap_l_um:            float
    zero_units:          int
    zero_l_um:           float


@dataclass(frozen=True)
class Bias:
    resistor_units: int
    resistor_l_um:  float


SIZE_KEYS = {item.name: item.type for item in fields(Sizes)}


@dataclass(frozen=True)
class Core:
    """The core at the analysis temperature; unit_* is one core resistor segment."""
    vref:           float
    current:        float
    unit_ohm:       float
    unit_width_um:  float
    unit_length_um: float
    a:              int
    b:              int
    tap_units:      int

    @property
    def r1(self):
        return self.b * self.unit_ohm

    @property
    def r3(self):
        return self.a * self.unit_ohm

    @property
    def tap_fraction(self):
        return self.tap_units / self.b


def positive_values(table, keys, where):
    """Every key of a table, present, of its type and positive."""
    if not isinstance(table, dict):
        raise ValueError(f"{where} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ValueError(f"{where} has no {', '.join(missing)}")
    values = {}
    for key, kind in keys.items():
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{where}: {key} must be a number, not {value!r}")
        if kind is int and value != int(value):
            raise ValueError(f"{where}: {key} must be a whole number, not {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{where}: {key} must be positive, not {value!r}")
        values[key] = kind(value)
    return values


def read_sizes(table):
    return Sizes(**circuit.read_section("opamp", table))


def read_bias(table):
    return Bias(**circuit.read_section("bias", table))


def read_core(design):
    """Core at 27 C, tt, from the design's [core] and [resistor] tables."""
    core = positive_values(design.get("core"), {"a": int, "b": int, "tap_units": int, "current_27c": float,
                                                "vref_pred": float}, "[core]")
    resistor = positive_values(design.get("resistor"), {"unit_ohm": float, "width_um": float, "length_um": float},
                               "[resistor]")
    if core["tap_units"] >= core["b"]:
        raise ValueError(f"[core]: tap_units {core['tap_units']} must be below b {core['b']}")
    return Core(vref=core["vref_pred"], current=core["current_27c"], unit_ohm=resistor["unit_ohm"],
                unit_width_um=resistor["width_um"], unit_length_um=resistor["length_um"],
                a=core["a"], b=core["b"], tap_units=core["tap_units"])


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    """Per-area figures in F/um2, matching constants in V um, MIM edge in um."""
    avt_n:    float
    avt_p:    float
    cox:      float
    mim_ca:   float
    mim_dw:   float
    poly_cap: float
    cj_p:     float

    def mim(self, width_um, length_um):
        return self.mim_ca * (width_um + self.mim_dw) * (length_um + self.mim_dw)

    def gate(self, width_um, length_um):
        # Saturation estimate; moderate inversion falls below it
        return 2.0 / 3.0 * self.cox * width_um * length_um

    def segment(self, width_um, length_um):
        return self.poly_cap * width_um * (length_um + POLY_HEAD_UM)


def kit_number(path, name):
    """A .param value of a kit file, with corner_factor = 1 as the header sets it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise simulate.SimulationError(f"{path}: cannot read ({error})")
    found = re.findall(rf"(?<![\w]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", text)
    if len(found) != 1:
        raise simulate.SimulationError(f"{path}: {name} is set {len(found)} times, expected once")
    value = found[0]
    if value.startswith("{"):
        match = re.fullmatch(r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", value)
        if not match:
            raise simulate.SimulationError(f"{path}: cannot read {name} = {value}")
        return float(match.group(1)) + float(match.group(2))
    try:
        return float(value)
    except ValueError:
        raise simulate.SimulationError(f"{path}: cannot read {name} = {value}")


def kit_figures(corner, pdk):
    folder = Path(pdk) / simulate.CONTINUOUS
    fets = folder / f"parameters_fet_{corner.process}.spice"
    caps = folder / f"parameters_cap_{corner.cap}.spice"
    models = folder / "models_global.spice"
    return Kit(
        avt_n=kit_number(models, "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
        avt_p=kit_number(models, "sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
        cox=EPSILON_OX / kit_number(fets, "sw_tox_lv_corner") * 1e-12,
        mim_ca=kit_number(caps, "sw_cap_mim_ca"),
        mim_dw=kit_number(caps, "sw_cap_mim_dw") * 1e6,
        poly_cap=kit_number(folder / "models_capacitors.spice", "crpf_precision") * 1e-12
                 * kit_number(caps, "sw_fox_poly_cap"),
        cj_p=kit_number(fets, "sw_psd_nw_cj") * 1e-12,
    )


def nfet_mismatch_scale(width_um, length_um):
    """Geometry factor the kit's nfet_01v8 applies to its VT mismatch term."""
    return ((0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965)
            * (0.001 * 56 / (width_um * length_um) + 0.999))


def segment_ohms(corner, pdk, folder, lengths_um, temp):
    """Resistance of the bias and zero resistor segments by length, from one operating point."""
    lengths = sorted(set(lengths_um))
    device = circuit.BIAS_RESISTOR
    lines = [f"* {device} segments at {temp:g} C", simulate.header(corner, pdk)]
    for index, length in enumerate(lengths):
        lines += [f"xr{index} r{index} 0 0 {device} l={length:g}", f"ir{index} 0 r{index} 1e-6"]
    lines += [".control", f"option temp={temp:g}", "op"]
    lines += [f'echo "ohm_{index} = $&v(r{index})"' for index in range(len(lengths))]
    lines += [".endc", ".end"]
    expect = [f"ohm_{index}" for index in range(len(lengths))]
    figures = simulate.run("\n".join(lines) + "\n", folder, "segments", expect=expect)
    return {length: figures[name] * 1e6 for length, name in zip(lengths, expect)}


# ------------------------------------------------------------------------------
# Device benches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    """A fet, or a stack of series fets on one gate, at a drain and source bias."""
    kind:   str
    width:  float
    length: float
    series: int   = 1
    vds:    float = 0.6
    vsb:    float = 0.0

    def rounded(self):
        vds = max(VOLTAGE_LSB, round(self.vds / VOLTAGE_LSB) * VOLTAGE_LSB)
        vsb = max(0.0, round(self.vsb / VOLTAGE_LSB) * VOLTAGE_LSB)
        return Bench(self.kind, self.width, self.length, self.series, round(vds, 6), round(vsb, 6))

    def label(self):
        return (f"{self.kind} {self.width:g}/{self.length:g}" + (f" x{self.series}" if self.series > 1 else "")
                + f" at |VDS| {self.vds:g} V, |VSB| {self.vsb:g} V")


@dataclass(frozen=True)
class Point:
    vgs:    float
    id_w:   float
    gm_id:  float
    gds_id: float
    gmb_id: float


@dataclass(frozen=True)
class Curve:
    """Per-um drain current and gm/ID, gds/ID, gmb/ID against |VGS|."""
    bench:  Bench
    vgs:    numpy.ndarray
    id_w:   numpy.ndarray
    gm_id:  numpy.ndarray
    gds_id: numpy.ndarray
    gmb_id: numpy.ndarray

    def at(self, density=None, vgs=None):
        if (density is None) == (vgs is None):
            raise ValueError("give exactly one of density and vgs")

        # Leakage makes the current flat at the bottom of the sweep, so a
        # current density is only looked up where the current rises.
        if density is not None:
            rising = numpy.flatnonzero(numpy.diff(self.id_w) <= 0)
            start = int(rising[-1]) + 1 if len(rising) else 0
            low, high = self.id_w[start], self.id_w[-1]
            if not low <= density <= high:
                raise ValueError(f"{density:.4g} A/um lies outside {low:.4g} to {high:.4g} A/um "
                                 f"of the {self.bench.label()}")
            vgs = float(numpy.interp(math.log(density), numpy.log(self.id_w[start:]), self.vgs[start:]))
        elif not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ValueError(f"|VGS| {vgs!r} V lies outside the sweep of the {self.bench.label()}")
        return Point(
            vgs=float(vgs),
            id_w=float(numpy.exp(numpy.interp(vgs, self.vgs, numpy.log(self.id_w)))),
            gm_id=float(numpy.interp(vgs, self.vgs, self.gm_id)),
            gds_id=float(numpy.interp(vgs, self.vgs, self.gds_id)),
            gmb_id=float(numpy.interp(vgs, self.vgs, self.gmb_id)),
        )


# Copies of each bench: centre, drain up and down, body forward and reverse
COPIES = (("c", 0, 0), ("dp", 1, 0), ("dm", -1, 0), ("bf", 0, 1), ("br", 0, -1))


def bench_lines(index, bench):
    device = devices.fet_device(bench.kind)
    sign = 1 if bench.kind == "nfet" else -1
    ad, as_, pd, ps = devices.junctions(bench.width)
    junction = f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"

    # The pfet bench is the nfet bench mirrored about ground, so every
    # magnitude keeps its sign convention.
    lines = [f"vs{index} s{index} 0 {sign * bench.vsb:.6g}", f"eg{index} g{index} s{index} sweep 0 {sign}"]
    for copy, drain, body in COPIES:
        top = f"d{index}{copy}"
        lines.append(f"vd{index}{copy} {top} s{index} {sign * (bench.vds + drain * DRAIN_STEP):.6g}")
        bulk = "0"
        if body:
            bulk = f"b{index}{copy}"
            lines.append(f"vb{index}{copy} {bulk} 0 {sign * body * BODY_STEP:.6g}")
        nodes = [top] + [f"n{index}{copy}_{step}" for step in range(1, bench.series)] + [f"s{index}"]
        for step in range(bench.series):
            lines.append(f"x{index}{copy}_{step} {nodes[step]} g{index} {nodes[step + 1]} {bulk} {device} "
                         f"w={bench.width:.6g} l={bench.length:.6g} nf=1 {junction}")
    return lines


def bench_deck(corner, pdk, benches, temp, name):
    """Every bench on one swept |VGS|, drain currents written as a table."""
    lines = [f"* Drain currents of {len(benches)} fet benches at {temp:g} C", simulate.header(corner, pdk),
             "vsweep sweep 0 0"]
    vectors = []
    for index, bench in enumerate(benches):
        lines += bench_lines(index, bench)
        vectors += [f"i(vd{index}{copy})" for copy, _, _ in COPIES]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"option temp={temp:g}",
        f"dc vsweep 0 {devices.GMID_TOP:g} {devices.GMID_STEP:g}",
        f"wrdata {name}.txt {' '.join(vectors)}",
        f'echo "benches = {len(benches)}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_benches(path, benches):
    data = devices.read_sweep(path, 1 + len(COPIES) * len(benches))
    vgs = devices.sweep_vgs()

    curves = {}
    for index, bench in enumerate(benches):
        current = dict(zip((copy for copy, _, _ in COPIES),
                           numpy.abs(data[:, 1 + index * len(COPIES): 1 + (index + 1) * len(COPIES)].T)))
        centre = current["c"]
        if numpy.any(centre <= 0):
            raise simulate.SimulationError(f"{path}: no drain current in the {bench.label()}")
        arrays = {
            "vgs":    vgs,
            "id_w":   centre / bench.width,
            "gm_id":  numpy.gradient(centre, vgs) / centre,
            "gds_id": (current["dp"] - current["dm"]) / (2 * DRAIN_STEP) / centre,
            "gmb_id": (current["bf"] - current["br"]) / (2 * BODY_STEP) / centre,
        }
        for array in arrays.values():
            array.flags.writeable = False
        curves[bench] = Curve(bench=bench, **arrays)
    return curves


class Tables:
    """Bench curves of one corner and temperature, run in batches and kept."""

    def __init__(self, corner, pdk, folder, temp, workers=2):
        self.corner = corner
        self.pdk = pdk
        self.folder = Path(folder)
        self.temp = float(temp)
        self.workers = workers
        self.curves = {}
        self.batches = 0

    def prepare(self, benches):
        wanted = sorted({bench.rounded() for bench in benches} - set(self.curves), key=repr)
        if not wanted:
            return
        shares = [wanted[start::self.workers] for start in range(min(self.workers, len(wanted)))]
        jobs = []
        for share in shares:
            name = f"benches_{self.batches}"
            folder = self.folder / name
            (folder / f"{name}.txt").unlink(missing_ok=True)
            jobs.append((bench_deck(self.corner, self.pdk, share, self.temp, name), folder, name, ["benches"]))
            self.batches += 1
        for share, job, figures in zip(shares, jobs, simulate.run_many(jobs, self.workers)):
            _, folder, name, _ = job
            if figures["benches"] != len(share):
                raise simulate.SimulationError(f"{folder}: ngspice ran {figures['benches']:g} benches of {len(share)}")
            self.curves.update(read_benches(folder / f"{name}.txt", share))

    def curve(self, bench):
        key = bench.rounded()
        if key not in self.curves:
            self.prepare([key])
        return self.curves[key]


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingPoint:
    """Branch currents in A and node voltages in V, from the curves."""
    ib:        float
    tail:      float
    source:    float
    fold:      float
    driver:    float
    bias_p:    float
    bias_c:    float
    bias_n:    float
    nodes:     dict
    points:    dict = field(repr=False)

    @property
    def opamp_supply(self):
        return self.bias_p + self.bias_c + self.bias_n + 2 * self.source


def benches(sizes, nodes, vdd, vref):
    """The bench of every device role at the node voltages."""
    source = ("pfet", sizes.source_w_um, sizes.source_l_um, sizes.source_series)
    bias = ("nfet", sizes.bias_w_um, sizes.bias_l_um)
    cascode_p = ("pfet", sizes.cascode_p_w_um, sizes.cascode_p_l_um)
    cascode_n = ("nfet", sizes.cascode_n_w_um, sizes.cascode_n_l_um)
    mirror = ("nfet", sizes.mirror_w_um, sizes.mirror_l_um)
    return {
        "bias":            Bench(*bias, vds=nodes["ibias"]),
        "tail":            Bench(*bias, vds=nodes["tail"]),
        "bias_p":          Bench(*bias, vds=nodes["pbias"]),
        "bias_c":          Bench(*bias, vds=nodes["bpc"]),
        "source_diode":    Bench(*source, vds=vdd - nodes["pbias"]),
        "source":          Bench(*source, vds=vdd - nodes["a1"]),
        "source_n":        Bench(*source, vds=vdd - nodes["bnc"]),
        "cascode_p_bias":  Bench("pfet", sizes.bias_cascode_p_w_um, sizes.bias_cascode_p_l_um, vds=vdd - nodes["bpc"]),
        "cascode_n_bias":  Bench("nfet", sizes.bias_cascode_n_w_um, sizes.bias_cascode_n_l_um, vds=nodes["bnc"]),
        "pair":            Bench("nfet", sizes.pair_w_um / sizes.pair_fingers, sizes.pair_l_um,
                                 vds=nodes["a1"] - nodes["tail"], vsb=nodes["tail"]),
        "cascode_p":       Bench(*cascode_p, vds=nodes["a1"] - nodes["gate"], vsb=vdd - nodes["a1"]),
        "cascode_n":       Bench(*cascode_n, vds=nodes["gate"] - nodes["c1"], vsb=nodes["c1"]),
        "cascode_n_diode": Bench(*cascode_n, vds=nodes["m2"] - nodes["c2"], vsb=nodes["c2"]),
        "mirror":          Bench(*mirror, vds=nodes["c1"]),
        "mirror_diode":    Bench(*mirror, vds=nodes["c2"]),
        "driver":          Bench("pfet", sizes.driver_w_um / sizes.driver_fingers, sizes.driver_l_um, vds=vdd - vref),
    }


# A first guess of the nodes at 1.8 V, so that the first batch is near
DEFAULT_NODES = {"ibias": 0.65, "tail": 0.25, "pbias": 0.45, "bpc": 0.4, "bnc": 0.8, "a1": 1.5,
                 "gate": 0.75, "m2": 0.6, "c1": 0.2, "c2": 0.2, "tap": 0.8}


def bias_current(curve, resistance, width, vref):
    """Ib with VREF across the bias resistor and the diode."""
    def error(current):
        return current * resistance + curve.at(density=current / width).vgs - vref
    flat = numpy.flatnonzero(numpy.diff(curve.id_w) <= 0)
    low = curve.id_w[int(flat[-1]) + 1 if len(flat) else 0] * width * (1 + 1e-9)
    high = min(vref / resistance, curve.id_w[-1] * width)
    if error(low) >= 0 or error(high) <= 0:
        raise ValueError(f"no bias current between {low:.3g} and {high:.3g} A")
    return brentq(error, low, high, xtol=1e-15, rtol=1e-10)


def headroom(name, value):
    if value <= 0:
        raise ValueError(f"{name} has no headroom ({value * 1e3:.0f} mV)")
    return value


def settle(sizes, core, bias_ohm, vdd, curves):
    """Currents and nodes from the curves of each role."""
    point = {}
    ib = bias_current(curves["bias"], bias_ohm, sizes.bias_w_um, core.vref)
    point["bias"] = curves["bias"].at(density=ib / sizes.bias_w_um)
    vgs_bias = point["bias"].vgs
    tail = sizes.tail_units * sizes.bias_w_um * curves["tail"].at(vgs=vgs_bias).id_w
    bias_p = sizes.bias_w_um * curves["bias_p"].at(vgs=vgs_bias).id_w
    bias_c = sizes.bias_w_um * curves["bias_c"].at(vgs=vgs_bias).id_w

    # PMOS sources and cascode bias
    point["source_diode"] = curves["source_diode"].at(density=bias_p / sizes.source_w_um)
    vsg_source = point["source_diode"].vgs
    point["source"] = curves["source"].at(vgs=vsg_source)
    source = sizes.source_units * sizes.source_w_um * point["source"].id_w
    bias_n = sizes.source_w_um * curves["source_n"].at(vgs=vsg_source).id_w
    bpc = vdd - curves["cascode_p_bias"].at(density=bias_c / sizes.bias_cascode_p_w_um).vgs
    bnc = curves["cascode_n_bias"].at(density=bias_n / sizes.bias_cascode_n_w_um).vgs

    # Pair and fold
    tap = core.vref - core.current * (core.b - core.tap_units) * core.unit_ohm
    point["pair"] = curves["pair"].at(density=tail / 2 / sizes.pair_w_um)
    fold = source - tail / 2
    if fold <= 0:
        raise ValueError(f"the sources ({source * 1e6:.3g} uA) do not cover half the tail ({tail * 0.5e6:.3g} uA)")
    point["cascode_p"] = curves["cascode_p"].at(density=fold / sizes.cascode_p_w_um)
    point["cascode_n"] = curves["cascode_n"].at(density=fold / sizes.cascode_n_w_um)
    point["mirror_diode"] = curves["mirror_diode"].at(density=fold / sizes.mirror_w_um)
    point["mirror"] = curves["mirror"].at(vgs=point["mirror_diode"].vgs)
    c2 = bnc - curves["cascode_n_diode"].at(density=fold / sizes.cascode_n_w_um).vgs

    # Driver
    driver = 2 * core.current + ib
    point["driver"] = curves["driver"].at(density=driver / sizes.driver_w_um)

    nodes = {
        "ibias": vgs_bias,
        "tail":  tap - point["pair"].vgs,
        "pbias": vdd - vsg_source,
        "bpc":   bpc,
        "bnc":   bnc,
        "a1":    bpc + point["cascode_p"].vgs,
        "gate":  vdd - point["driver"].vgs,
        "m2":    point["mirror_diode"].vgs,
        "c1":    bnc - point["cascode_n"].vgs,
        "c2":    c2,
        "tap":   tap,
    }
    headroom("the tail", nodes["tail"])
    headroom("the pair", nodes["a1"] - nodes["tail"])
    headroom("the source", vdd - nodes["a1"])
    headroom("the PMOS cascode", nodes["a1"] - nodes["gate"])
    headroom("the NMOS cascode", nodes["gate"] - nodes["c1"])
    headroom("the mirror", nodes["c2"])
    headroom("the mirror output", nodes["c1"])
    headroom("the driver", vdd - core.vref)
    return OperatingPoint(ib=ib, tail=tail, source=source, fold=fold, driver=driver, bias_p=bias_p,
                          bias_c=bias_c, bias_n=bias_n, nodes=nodes, points=point)


def operating_point(sizes, core, bias_ohm, vdd, tables):
    """Settle the nodes and the bench biases together, a batch of benches a pass."""
    nodes = dict(DEFAULT_NODES)
    for _ in range(PASSES):
        roles = benches(sizes, nodes, vdd, core.vref)
        tables.prepare(roles.values())
        point = settle(sizes, core, bias_ohm, vdd, {role: tables.curve(bench) for role, bench in roles.items()})
        moved = max(abs(point.nodes[name] - nodes[name]) for name in nodes)
        nodes = point.nodes
        if moved <= SETTLED_V:
            return point
    raise ValueError(f"the operating point still moved {moved * 1e3:.0f} mV after {PASSES} passes")


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def parallel(*resistances):
    return 1.0 / sum(1.0 / value for value in resistances)


def cascode_resistance(ro, gm, gmb, degeneration):
    """Resistance into the drain of a cascode over a source resistance."""
    return ro + degeneration * (1 + (gm + gmb) * ro)


def ladder(units, s, ohm, cap):
    """ABCD matrices of a chain of resistor segments, half the capacitance at each end."""
    y = s * cap / 2
    one = numpy.ones_like(y)
    segment = numpy.stack([numpy.stack([1 + ohm * y, ohm * one], -1),
                           numpy.stack([y * (2 + ohm * y), 1 + ohm * y], -1)], -2)
    return numpy.linalg.matrix_power(segment, units)


def tap_divider(core, kit, celsius, input_cap, frequency):
    """(v(tap2) - v(tap1)) / v(vref) of the resistor chains with their substrate
    capacitance, the emitters as VT/I, and half the pair gate capacitance
    across the taps."""
    s = 2j * math.pi * numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    cap = kit.segment(core.unit_width_um, core.unit_length_um)
    emitter = core.current / float(theory.thermal_voltage(celsius))
    upper = ladder(core.b - core.tap_units, s, core.unit_ohm, cap)
    lowers = (ladder(core.tap_units, s, core.unit_ohm, cap),
              ladder(core.tap_units, s, core.unit_ohm, cap) @ ladder(core.a, s, core.unit_ohm, cap))

    # Open-circuit tap voltage and the impedance at the tap, each chain
    opens, impedances = [], []
    for lower in lowers:
        below = (lower[..., 1, 0] + lower[..., 1, 1] * emitter) / (lower[..., 0, 0] + lower[..., 0, 1] * emitter)
        opens.append(1.0 / (upper[..., 0, 0] + upper[..., 0, 1] * below))
        impedances.append(1.0 / (below + upper[..., 0, 0] / upper[..., 0, 1]))
    return (opens[1] - opens[0]) / (1 + (impedances[0] + impedances[1]) * s * input_cap / 2)


@dataclass(frozen=True)
class Prediction:
    corner:          str
    temp:            float
    point:           OperatingPoint = field(repr=False)
    supply_opamp:    float
    supply_core:     float
    supply_cell:     float
    gm_pair:         float
    r_fold:          float
    r_up:            float
    r_down:          float
    r_out:           float
    gain_first:      float
    gm_driver:       float
    r_load:          float
    gain_driver:     float
    beta_tap:        float
    loop_gain:       float
    cc:              float
    rz:              float
    c_out:           float
    pole_dominant:   float
    pole_output:     float
    pole_mirror:     float
    pole_pbias:      float
    zero:            float
    crossover:       float
    crossover_model: float
    phase_margin:    float
    phase_parts:     dict
    sigma_pair:      float
    sigma_source:    float
    sigma_mirror:    float
    sigma_input:     float
    offset_gain:     float
    sigma_vref:      float

    @property
    def loop_gain_db(self):
        return 20 * math.log10(self.loop_gain)

    @property
    def opamp_gain(self):
        return self.gain_first * self.gain_driver


class Loop:
    """Return ratio of the bandgap loop broken at VREF.

    Two paths reach the driver gate: the pair through the taps, and VREF
    through the bias resistor, which moves the tail and, behind the pbias
    pole, the sources. The mirror cancels the second path at low frequency
    only. The poles of the fold nodes are left out.
    """

    def __init__(self, core, kit, celsius, parts, source_units, tail_units):
        self.core = core
        self.kit = kit
        self.celsius = celsius
        self.parts = dict(parts)
        self.source_units = source_units
        self.tail_units = tail_units

    def terms(self, frequency):
        s = 2j * math.pi * numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        part = self.parts
        gate = 1.0 / (1.0 / part["r_out"] + 1.0 / (part["rz"] + 1.0 / (s * part["cc"])) + s * part["c_gate"])
        load = part["gm_driver"] / (1.0 / part["r_load"] + s * part["c_out"])
        mirror = 1.0 / (1.0 + s / (2 * math.pi * part["pole_mirror"]))
        pbias = 1.0 / (1.0 + s / (2 * math.pi * part["pole_pbias"]))
        bias = 1.0 / (part["r_bias"] + 1.0 / (part["gm_bias"] + s * part["c_ibias"]))
        common = bias * (self.source_units * part["copy"] * pbias - self.tail_units / 2) * (1 - mirror)
        divider = tap_divider(self.core, self.kit, self.celsius, part["c_in"], frequency)
        pair = part["gm_pair"] * divider * (1 + mirror) / 2
        return {"gate": gate, "load": load, "pair": pair, "common": common, "divider": divider,
                "mirror": (1 + mirror) / 2}

    def __call__(self, frequency):
        term = self.terms(frequency)
        return term["load"] * term["gate"] * (term["pair"] + term["common"])

    def crossover(self, low=1.0, high=1e9):
        """First frequency where the loop gain falls to 1."""
        grid = numpy.logspace(math.log10(low), math.log10(high), 401)
        magnitude = numpy.abs(self(grid))
        if magnitude[0] <= 1:
            raise ValueError(f"the loop gain is not above 1 at {low:g} Hz")
        below = numpy.flatnonzero(magnitude <= 1)
        if not len(below):
            raise ValueError(f"the loop gain stays above 1 up to {high:g} Hz")
        index = int(below[0])
        edge = brentq(lambda exponent: abs(self(10 ** exponent)[0]) - 1,
                      math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-9)
        return 10 ** edge

    def phase(self, frequency, low=1e-3):
        """Phase in degrees, unwrapped from low frequency."""
        grid = numpy.logspace(math.log10(low), math.log10(frequency), 600)
        return float(numpy.degrees(numpy.unwrap(numpy.angle(self(grid))))[-1])

    def phase_parts(self, frequency):
        term = self.terms(frequency)
        return {
            "gate node":   math.degrees(numpy.angle(term["gate"][0])) + 90.0,
            "VREF node":   math.degrees(numpy.angle(term["load"][0])),
            "tap divider": math.degrees(numpy.angle(term["divider"][0])),
            "mirror":      math.degrees(numpy.angle(term["mirror"][0])),
            "bias path":   math.degrees(numpy.angle((term["pair"] + term["common"])[0] / term["pair"][0])),
        }


def pole(resistance, capacitance):
    return 1.0 / (2 * math.pi * resistance * capacitance)


def gbw_crossover(gm_pair, gain_driver, beta_tap, cc):
    """Crossover with the gate node as Cc alone: gm1 A2 (1 - f) β / (2π Cc)."""
    return gm_pair * gain_driver * beta_tap / (2 * math.pi * cc)


def load_resistance(core, celsius, bias_path, driver_ro):
    """VREF to ground: R1 and R2 + R3 over their emitters, the bias branch and the driver."""
    emitter = float(theory.thermal_voltage(celsius)) / core.current
    return parallel(core.r1 + emitter, core.r1 + core.r3 + emitter, bias_path, driver_ro)


def analyse(sizes, core, bias, tables, kit, *, vdd, celsius, bias_ohm, zero_ohm, load=LOAD):
    """Every predicted figure at one corner and temperature."""
    point = operating_point(sizes, core, bias.resistor_units * bias_ohm, vdd, tables)
    p = point.points

    # First stage, each cascode over its own source resistance
    gm_pair = p["pair"].gm_id * point.tail / 2
    r_fold = 1.0 / (p["source"].gds_id * point.source + p["pair"].gds_id * point.tail / 2)
    cascode_p, cascode_n = p["cascode_p"], p["cascode_n"]
    r_up = cascode_resistance(1.0 / (cascode_p.gds_id * point.fold), cascode_p.gm_id * point.fold,
                              cascode_p.gmb_id * point.fold, r_fold)
    r_down = cascode_resistance(1.0 / (cascode_n.gds_id * point.fold), cascode_n.gm_id * point.fold,
                                cascode_n.gmb_id * point.fold, 1.0 / (p["mirror"].gds_id * point.fold))
    r_out = parallel(r_up, r_down)
    gain_first = gm_pair * r_out

    # Driver
    gm_driver = p["driver"].gm_id * point.driver
    r_bias = bias.resistor_units * bias_ohm
    gm_bias = p["bias"].gm_id * point.ib
    r_load = load_resistance(core, celsius, r_bias + 1.0 / gm_bias, 1.0 / (p["driver"].gds_id * point.driver))
    gain_driver = gm_driver * r_load

    # Loop
    beta_tap = (1 - core.tap_fraction) * theory.feedback_factor(core.r1, core.r3, core.current, celsius)
    cc = sizes.cap_units * kit.mim(sizes.cap_w_um, sizes.cap_l_um)
    rz = sizes.zero_units * zero_ohm
    c_out = load + kit.cj_p * devices.junctions(sizes.driver_w_um, sizes.driver_fingers)[0]
    source_gates = (2 + 2 * sizes.source_units) * sizes.source_series
    parts = {
        "r_out":       r_out,
        "rz":          rz,
        "cc":          cc,
        "c_gate":      kit.gate(sizes.driver_w_um, sizes.driver_l_um),
        "r_load":      r_load,
        "c_out":       c_out,
        "gm_driver":   gm_driver,
        "gm_pair":     gm_pair,
        "c_in":        kit.gate(sizes.pair_w_um, sizes.pair_l_um),
        "pole_mirror": pole(1.0 / (p["mirror_diode"].gm_id * point.fold),
                            2 * kit.gate(sizes.mirror_w_um, sizes.mirror_l_um)),
        "pole_pbias":  pole(1.0 / (p["source_diode"].gm_id * point.bias_p),
                            source_gates * kit.gate(sizes.source_w_um, sizes.source_l_um)),
        "r_bias":      r_bias,
        "gm_bias":     gm_bias,
        "c_ibias":     (3 + sizes.tail_units) * kit.gate(sizes.bias_w_um, sizes.bias_l_um),
        "copy":        point.bias_p / point.ib,
    }
    loop = Loop(core, kit, celsius, parts, sizes.source_units, sizes.tail_units)
    crossover_model = loop.crossover()

    sigma = offset_sigma(sizes, point, kit)
    gain = theory.offset_gain(core.r1, core.r3, core.current, celsius, core.tap_fraction)
    return Prediction(
        corner=tables.corner.name, temp=celsius, point=point,
        supply_opamp=point.opamp_supply, supply_core=2 * core.current,
        supply_cell=point.opamp_supply + point.driver,
        gm_pair=gm_pair, r_fold=r_fold, r_up=r_up, r_down=r_down, r_out=r_out, gain_first=gain_first,
        gm_driver=gm_driver, r_load=r_load, gain_driver=gain_driver, beta_tap=beta_tap,
        loop_gain=gain_first * gain_driver * beta_tap, cc=cc, rz=rz, c_out=c_out,
        pole_dominant=pole(r_out + rz, cc), pole_output=pole(r_load, c_out), pole_mirror=parts["pole_mirror"],
        pole_pbias=parts["pole_pbias"], zero=pole(rz, cc),
        crossover=gbw_crossover(gm_pair, gain_driver, beta_tap, cc), crossover_model=crossover_model,
        phase_margin=180.0 + loop.phase(crossover_model), phase_parts=loop.phase_parts(crossover_model),
        sigma_pair=sigma["pair"], sigma_source=sigma["source"], sigma_mirror=sigma["mirror"],
        sigma_input=sigma["input"], offset_gain=gain, sigma_vref=sigma["input"] * gain,
    )


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def offset_sigma(sizes, point, kit):
    """Input-referred offset sigma in V and its parts.

    The matching constants come from the kit's models (the VT terms that
    MC_MM_SWITCH turns on); each device shifts by Avt/sqrt(W L), a pair of
    them by sqrt(2) times that. A stack of sources counts as its whole gate
    area. The cascodes are left out, because their own gain divides their
    mismatch.
    """
    p = point.points
    gm_pair = p["pair"].gm_id * point.tail / 2
    gm_source = p["source"].gm_id * point.source
    gm_mirror = p["mirror_diode"].gm_id * point.fold
    pair = (math.sqrt(2) * kit.avt_n * nfet_mismatch_scale(sizes.pair_w_um, sizes.pair_l_um)
            / math.sqrt(sizes.pair_w_um * sizes.pair_l_um))
    source_area = sizes.source_units * sizes.source_series * sizes.source_w_um * sizes.source_l_um
    source = math.sqrt(2) * kit.avt_p / math.sqrt(source_area)
    mirror = (math.sqrt(2) * kit.avt_n * nfet_mismatch_scale(sizes.mirror_w_um, sizes.mirror_l_um)
              / math.sqrt(sizes.mirror_w_um * sizes.mirror_l_um))
    return {
        "pair":   pair,
        "source": source * gm_source / gm_pair,
        "mirror": mirror * gm_mirror / gm_pair,
        "input":  combined_sigma(pair, source, gm_source, mirror, gm_mirror, gm_pair),
    }


def combined_sigma(pair, source, gm_source, mirror, gm_mirror, gm_pair):
    """σ_in² = σ_pair² + (gm_source/gm_pair)² σ_source² + (gm_mirror/gm_pair)² σ_mirror²."""
    for name, value in (("gm_pair", gm_pair), ("gm_source", gm_source), ("gm_mirror", gm_mirror)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    return math.sqrt(pair ** 2 + (gm_source / gm_pair * source) ** 2 + (gm_mirror / gm_pair * mirror) ** 2)


# ------------------------------------------------------------------------------
# Starting sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    pair_gm_id:       float = 22.0
    pair_finger_um:   float = 5.0
    pbias_min:        float = 0.25
    slow_corner:      str   = "sf"
    slow_temp:        float = -40.0
    driver_vsg:       float = 1.05
    driver_finger_um: float = 5.0
    crossover_hz:     float = 120e3
    width_step_um:    float = 0.5


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def fingered(width, finger_max, step):
    """Total width and an even finger count (or one) at most finger_max wide."""
    fingers = max(1, math.ceil(width / finger_max - 1e-9))
    if fingers > 1 and fingers % 2:
        fingers += 1
    return round_up(width / fingers, step) * fingers, fingers


def bias_current_at(spec, corner, temp, sizes, bias, core, folder, workers=2):
    """Ib and the diode point at a corner and temperature, VREF taken as the design's."""
    ohm = segment_ohms(corner, spec.pdk, folder, {bias.resistor_l_um}, temp)[bias.resistor_l_um]
    tables = Tables(corner, spec.pdk, folder, temp, workers)
    vds = DEFAULT_NODES["ibias"]
    for _ in range(PASSES):
        curve = tables.curve(Bench("nfet", sizes.bias_w_um, sizes.bias_l_um, vds=vds))
        ib = bias_current(curve, bias.resistor_units * ohm, sizes.bias_w_um, core.vref)
        diode = curve.at(density=ib / sizes.bias_w_um)
        if abs(diode.vgs - vds) <= SETTLED_V:
            return ib, diode
        vds = diode.vgs
    raise ValueError(f"the bias diode still moved after {PASSES} passes")


def source_width(spec, corner, temp, sizes, current, vsg_max, folder, step, workers=2):
    """Narrowest source stack on the width grid whose diode carries current within vsg_max."""
    tables = Tables(corner, spec.pdk, folder, temp, workers)
    bench = Bench("pfet", sizes.source_w_um, sizes.source_l_um, sizes.source_series, vds=vsg_max)
    return round_up(current / tables.curve(bench).at(vgs=vsg_max).id_w, step)


def propose(spec, core, bias, keep, folder, targets=Targets(), workers=2):
    """Starting [opamp] sizes from the tables; keys not sized here come from keep.

    The pair is sized for its gm/ID at half the tail, the PMOS source stack
    for pbias to stay above pbias_min at the slow PMOS corner and cold, the
    driver for its current at a source-gate voltage, Cc for the crossover,
    and Rz to put the zero on the output pole.
    """
    folder = Path(folder)
    keep = dict(keep)
    sizes = read_sizes(keep)
    typical = spec.corner("tt")
    slow = spec.corner(targets.slow_corner)
    vsg_max = slow.vdd - targets.pbias_min
    if vsg_max <= 0:
        raise ValueError(f"pbias_min {targets.pbias_min} V leaves no source-gate voltage at {slow.vdd:g} V")
    ib, diode = bias_current_at(spec, typical, NOMINAL_C, sizes, bias, core, folder / "tt_bias", workers)
    ib_slow, _ = bias_current_at(spec, slow, targets.slow_temp, sizes, bias, core, folder / "slow_bias", workers)

    # Input pair at its gm/ID; nfet gm/ID is monotonic in |VGS|
    pair_table = devices.gmid_table(typical, spec.pdk, folder / "pair", "nfet", (sizes.pair_l_um,),
                                    temps=(NOMINAL_C,), width_um=targets.pair_finger_um, vds=0.6)
    pair_point = pair_table.at(NOMINAL_C, sizes.pair_l_um, gm_id=targets.pair_gm_id)
    pair_current = sizes.tail_units / 2 * ib
    pair_w, pair_fingers = fingered(pair_current / pair_point.id_w, targets.pair_finger_um, targets.width_step_um)

    # Source stack; one unit mirrors Ib
    source_w = source_width(spec, slow, targets.slow_temp, sizes, ib_slow, vsg_max, folder / "slow_source",
                            targets.width_step_um, workers)

    # Driver by |VGS|, where the pfet hump makes gm/ID ambiguous
    driver_current = 2 * core.current + ib
    driver_table = devices.gmid_table(typical, spec.pdk, folder / "driver", "pfet", (sizes.driver_l_um,),
                                      temps=(NOMINAL_C,), width_um=targets.driver_finger_um,
                                      vds=typical.vdd - core.vref)
    driver_point = driver_table.at(NOMINAL_C, sizes.driver_l_um, vgs=targets.driver_vsg)
    driver_w, driver_fingers = fingered(driver_current / driver_point.id_w, targets.driver_finger_um,
                                        targets.width_step_um)

    # Compensation
    kit = kit_figures(typical, spec.pdk)
    ohms = segment_ohms(typical, spec.pdk, folder / "segments", {bias.resistor_l_um, sizes.zero_l_um}, NOMINAL_C)
    r_load = load_resistance(core, NOMINAL_C,
                             bias.resistor_units * ohms[bias.resistor_l_um] + 1.0 / (diode.gm_id * ib),
                             1.0 / (driver_point.gds_id * driver_current))
    gain_driver = driver_point.gm_id * driver_current * r_load
    beta_tap = (1 - core.tap_fraction) * theory.feedback_factor(core.r1, core.r3, core.current, NOMINAL_C)
    unit = kit.mim(sizes.cap_w_um, sizes.cap_l_um)
    cc = targets.pair_gm_id * pair_current * gain_driver * beta_tap / (2 * math.pi * targets.crossover_hz)
    cap_units = max(1, math.ceil(cc / unit - 1e-9))
    c_out = LOAD + kit.cj_p * devices.junctions(driver_w, driver_fingers)[0]
    zero_units = max(1, round(r_load * c_out / (cap_units * unit) / ohms[sizes.zero_l_um]))

    keep.update(
        pair_w_um=round(pair_w, 6), pair_fingers=pair_fingers,
        source_w_um=round(source_w, 6),
        driver_w_um=round(driver_w, 6), driver_fingers=driver_fingers,
        cap_units=cap_units, zero_units=zero_units,
    )
    proposal = {key: keep[key] for key in SIZE_KEYS}
    read_sizes(proposal)
    return proposal


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def load_design(path):
    return netlist.read_design(path)


def design_spec(design, path):
    name = design.get("spec")
    if not isinstance(name, str):
        raise ValueError(f"{path}: the design names no spec")
    return specification.load(specification.design_spec_path(name))


def predict(design, spec, folder, corner="tt", load=LOAD, workers=2):
    """Predictions of a design table at 27 C, where the design holds its core."""
    corner = spec.corner(corner)
    sizes = read_sizes(design.get("opamp"))
    bias = read_bias(design.get("bias"))
    core = read_core(design)
    if corner.name != "tt":
        raise ValueError("the design holds its core at tt, 27 C only")
    folder = Path(folder)
    ohms = segment_ohms(corner, spec.pdk, folder, {bias.resistor_l_um, sizes.zero_l_um}, NOMINAL_C)
    tables = Tables(corner, spec.pdk, folder / "benches", NOMINAL_C, workers)
    return analyse(sizes, core, bias, tables, kit_figures(corner, spec.pdk), vdd=corner.vdd, celsius=NOMINAL_C,
                   bias_ohm=ohms[bias.resistor_l_um], zero_ohm=ohms[sizes.zero_l_um], load=load)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(prediction):
    p = prediction
    point = p.point
    rows = [
        ("Bias current Ib",                f"{point.ib * 1e6:.3f}", "uA"),
        ("Tail current",                   f"{point.tail * 1e6:.3f}", "uA"),
        ("Source current, each side",      f"{point.source * 1e6:.3f}", "uA"),
        ("Folded branch current",          f"{point.fold * 1e6:.3f}", "uA"),
        ("Driver current",                 f"{point.driver * 1e6:.3f}", "uA"),
        ("Op-amp supply, without driver",  f"{p.supply_opamp * 1e6:.3f}", "uA"),
        ("Core branches",                  f"{p.supply_core * 1e6:.3f}", "uA"),
        ("Cell supply, without start-up",  f"{p.supply_cell * 1e6:.3f}", "uA"),
        ("Pair gm",                        f"{p.gm_pair * 1e6:.3f}", "uS"),
        ("First-stage output resistance",  f"{p.r_out / 1e6:.1f}", "Mohm"),
        ("First-stage gain",               f"{20 * math.log10(p.gain_first):.1f}", "dB"),
        ("Driver gm",                      f"{p.gm_driver * 1e6:.2f}", "uS"),
        ("Load at VREF",                   f"{p.r_load / 1e3:.1f}", "kohm"),
        ("Driver gain",                    f"{20 * math.log10(p.gain_driver):.1f}", "dB"),
        ("Feedback at the taps (1 - f) β", f"{p.beta_tap:.4f}", ""),
        ("Loop DC gain",                   f"{p.loop_gain_db:.1f}", "dB"),
        ("Cc",                             f"{p.cc * 1e12:.2f}", "pF"),
        ("Rz",                             f"{p.rz / 1e3:.1f}", "kohm"),
        ("Dominant pole",                  f"{p.pole_dominant:.1f}", "Hz"),
        ("Output pole",                    f"{p.pole_output / 1e3:.0f}", "kHz"),
        ("Zero",                           f"{p.zero / 1e3:.0f}", "kHz"),
        ("Mirror pole",                    f"{p.pole_mirror / 1e3:.0f}", "kHz"),
        ("pbias pole",                     f"{p.pole_pbias / 1e3:.0f}", "kHz"),
        ("Crossover, gm Cc estimate",      f"{p.crossover / 1e3:.1f}", "kHz"),
        ("Crossover, loop model",          f"{p.crossover_model / 1e3:.1f}", "kHz"),
        ("Phase margin, loop model",       f"{p.phase_margin:.1f}", "deg"),
        ("Offset sigma, pair",             f"{p.sigma_pair * 1e3:.3f}", "mV"),
        ("Offset sigma, sources",          f"{p.sigma_source * 1e3:.3f}", "mV"),
        ("Offset sigma, mirror",           f"{p.sigma_mirror * 1e3:.3f}", "mV"),
        ("Offset sigma at the input",      f"{p.sigma_input * 1e3:.3f}", "mV"),
        ("Offset gain",                    f"{p.offset_gain:.2f}", ""),
        ("Offset sigma at VREF",           f"{p.sigma_vref * 1e3:.2f}", "mV"),
    ]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"Op-amp predictions at {p.corner}, {p.temp:g} C", ""]
    lines += [f"  {name:<{width}}  {value:>9}  {unit}" for name, value, unit in rows]
    lines += ["", "  Phase beyond the dominant pole at the model crossover, deg"]
    lines += [f"    {name:<14} {value:7.1f}" for name, value in p.phase_parts.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapsor.opamp", description="Predict the op-amp of a design.")
    parser.add_argument("design")
    parser.add_argument("--folder", default=None, help="run folder (a temporary one if not given)")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        spec = design_spec(design, args.design)
        with tempfile.TemporaryDirectory(prefix="tapsor_opamp_") as scratch:
            prediction = predict(design, spec, args.folder or scratch)
    except (ValueError, specification.SpecError, simulate.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(prediction), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
