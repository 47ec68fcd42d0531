# ==============================================================================
# test_noise.py  VREF noise at 1 kHz against a hand calculation
# ==============================================================================

import math
import re
import shutil
from pathlib import Path

import pytest

import bench_runs
from tapsor import simulate, theory

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT   = Path(bench_runs.SPEC.pdk) / simulate.CONTINUOUS
TT    = bench_runs.SPEC.corner("tt")

FREQUENCY_HZ   = 1e3
CELSIUS        = 27.0
TOLERANCE      = 0.30
TIGHT          = 0.10
LOAD           = {"cload": "2p"}
PNP            = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
OP_MATCH_V     = 1e-3
BIAS_MATCH     = 0.01
PNP_MATCH      = 0.02
FET_QUANTITIES = ("gm", "id", "vgs", "vds", "vbs")
PNP_QUANTITIES = ("ic", "ib", "ie", "gm", "gpi", "gx")
CORE_NODES     = ("tap1", "tap2", "e1", "e2", "y")

# Op-amp branches whose drain current noise reaches the output, each a series
# stack listed from its drain end. Every other op-amp device is left out: the
# cascodes sit on the high resistance of the fold and mirror, the tail current
# divides equally between the pair, and the bias, driver and start-up sit
# inside the loop or at its common mode.
BRANCHES = {
    "input pair":   (("XN1",), ("XN2",)),
    "mirror":       (("XN3",), ("XN4",)),
    "PMOS sources": (("XP1_1_1", "XP1_1_2"), ("XP1_2_1", "XP1_2_2"),
                     ("XP2_1_1", "XP2_1_2"), ("XP2_2_1", "XP2_2_2")),
}
RESISTORS = ("R1a", "R1b", "R2a", "R2b", "R3")


class KitError(Exception):
    pass


def kelvin():
    return CELSIUS + theory.KELVIN


# ------------------------------------------------------------------------------
# Kit noise parameters
# ------------------------------------------------------------------------------

def read_kit(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}")


def subckt_lines(text, cell):
    lines = text.splitlines()
    opening = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.I)
    starts = [index for index, line in enumerate(lines) if opening.match(line + " ")]
    if len(starts) != 1:
        raise KitError(f"{cell} is defined {len(starts)} times, expected once")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"^\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
    raise KitError(f"{cell} has no .ends")


def model_cards(lines, name_pattern):
    """Text of every .model card whose name matches, continuation lines joined."""
    cards = {}
    current = None
    for line in lines:
        match = re.match(rf"^\.model\s+({name_pattern})\s", line, re.I)
        if match:
            current = match.group(1).lower()
            if current in cards:
                raise KitError(f"model {match.group(1)} is defined twice")
            cards[current] = line
        elif current and line.startswith("+"):
            cards[current] += " " + line[1:]
        elif current and not line.startswith("*"):
            current = None
    return cards


def card_number(card, key, where):
    found = re.findall(rf"(?<![\w.]){key}\s*=\s*(\S+)", card, re.I)
    if len(found) != 1:
        raise KitError(f"{where}: {key} is set {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise KitError(f"{where}: {key} = {found[0]} is no plain number")
    if not math.isfinite(value):
        raise KitError(f"{where}: {key} = {found[0]} is no finite number")
    return value


def pnp_flicker(path, cell=PNP):
    """KF and AF of the model card that the PNP cell instantiates."""
    text = read_kit(path)
    devices = [line.split() for line in subckt_lines(text, cell) if line[:1].lower() == "q"]
    if len(devices) != 1:
        raise KitError(f"{cell} holds {len(devices)} bipolar devices, expected one")
    model = devices[0][-1]
    cards = model_cards(text.splitlines(), re.escape(model))
    if model.lower() not in cards:
        raise KitError(f"{cell} uses model {model}, which {path} does not define")
    card = cards[model.lower()]
    return card_number(card, "kf", model), card_number(card, "af", model)


def fet_noise_modes(path, cell):
    """fnoimod and tnoimod, which every bin of the cell must share."""
    cards = model_cards(subckt_lines(read_kit(path), cell), r"\S+")
    if not cards:
        raise KitError(f"{cell} holds no model card")
    modes = {(card_number(card, "fnoimod", name), card_number(card, "tnoimod", name))
             for name, card in cards.items()}
    if len(modes) != 1:
        raise KitError(f"the bins of {cell} disagree on fnoimod and tnoimod: {sorted(modes)}")
    return modes.pop()


# ------------------------------------------------------------------------------
# Operating point of the bandgap
# ------------------------------------------------------------------------------

def cell_instances(name):
    """Instance lines of a committed cell, split, keyed by lower-case name."""
    lines = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    return {line.split()[0].lower(): line.split() for line in lines if line[:1].lower() == "x"}


def q_units(node):
    return sorted(name for name, tokens in cell_instances("pnp_array").items() if tokens[3] == node)


def fet_path(name, tokens):
    return f"@m.xdut.xamp.{name}.m{tokens[5].lower()}"


def echo(label, vector):
    return [f"let {label} = {vector}", f'echo "{label} = $&{label}"']


def op_lines():
    amp = cell_instances("opamp")
    lines, labels = ["op"], []
    for name in sorted({device.lower() for branches in BRANCHES.values() for branch in branches
                        for device in branch}):
        for quantity in FET_QUANTITIES:
            lines += echo(f"{name}_{quantity}", f"{fet_path(name, amp[name])}[{quantity}]")
            labels.append(f"{name}_{quantity}")
    for name in q_units("e1") + q_units("e2"):
        for quantity in PNP_QUANTITIES:
            lines += echo(f"{name}_{quantity}", f"@q.xdut.xpnp.{name}.q{PNP.lower()}[{quantity}]")
            labels.append(f"{name}_{quantity}")
    for node in CORE_NODES:
        lines += echo(f"v_{node}", f"v(xdut.{node})")
        labels.append(f"v_{node}")
    lines += echo("v_vref", "v(vref)")
    labels.append("v_vref")
    return lines, labels


def op_deck(cells=None):
    """The noise bench with an operating point and its device figures in place of its control block."""
    deck = bench_runs.deck_text("noise", params=LOAD, cells=cells)
    lines, labels = op_lines()
    control = "\n".join([".control", *lines, ".endc"])
    deck, found = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, deck, flags=re.M | re.S)
    assert found == 1, "the noise bench has no single .control block"
    return deck, labels


def operating_point(folder, cells=None):
    deck, labels = op_deck(cells)
    return simulate.run(deck, folder, name="op", expect=labels)


# ------------------------------------------------------------------------------
# One branch alone
# ------------------------------------------------------------------------------

def branch_deck(branch, point):
    """One op-amp branch alone at its bandgap bias, its drain current noise at v(out).

    The operating point gives vgs, vds and vbs with the PMOS signs turned, so
    they are turned back here. A stack takes the gate and bulk voltages of its
    source-end device and the sum of the drain-source voltages.
    """
    amp = cell_instances("opamp")
    rows = [amp[name.lower()] for name in branch]
    first, last = rows[0], rows[-1]
    sign = -1 if "pfet" in first[5].lower() else 1
    drain, gate, source, bulk = first[1], first[2], last[3], last[4]
    nodes = {drain: "d", gate: "g", source: "0", bulk: "0" if bulk == source else "b"}
    bottom = branch[-1].lower()
    vgs = sign * point[f"{bottom}_vgs"]
    vds = sign * sum(point[f"{name.lower()}_vds"] for name in branch)
    vbs = sign * point[f"{bottom}_vbs"]
    lines = [
        f"* {' '.join(branch)} alone at the bandgap operating point",
        simulate.header(TT, bench_runs.SPEC.pdk),
        f".temp {CELSIUS:g}",
        *(" ".join([row[0], *(nodes.get(node, node) for node in row[1:5]), *row[5:]]) for row in rows),
        f"vg g 0 dc {vgs:.9g} ac 1",
        f"vd bias 0 dc {vds:.9g}",
        "vsense bias d 0",
        "hsense out 0 vsense 1",
        *([f"vb b 0 dc {vbs:.9g}"] if nodes[bulk] == "b" else []),
        ".control",
        "op",
        *echo("drain_current", f"@m.{first[0].lower()}.m{first[5].lower()}[id]"),
        f"noise v(out) vg lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        *echo("frequency_hz", "frequency"),
        *echo("density", "onoise_spectrum"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def branch_density(folder, branch, point):
    """Drain current noise of a branch at FREQUENCY_HZ, in A/rtHz."""
    figures = simulate.run(branch_deck(branch, point), folder, name="branch",
                           expect=("drain_current", "frequency_hz", "density"))
    assert figures["frequency_hz"] == pytest.approx(FREQUENCY_HZ, rel=1e-9)
    expected = point[f"{branch[0].lower()}_id"]
    assert figures["drain_current"] == pytest.approx(expected, rel=BIAS_MATCH), \
        f"{branch[0]} alone carries {figures['drain_current']:.6g} A, in the bandgap {expected:.6g} A"
    return figures["density"]


def pnp_deck(current):
    """Q1 alone, its emitter fed with its bandgap current, base and collector grounded."""
    tokens = cell_instances("pnp_array")[q_units("e1")[0]]
    lines = [
        "* Q1 alone fed with its emitter current",
        simulate.header(TT, bench_runs.SPEC.pdk),
        f".temp {CELSIUS:g}",
        f"{tokens[0]} 0 0 e {tokens[4]}",
        f"ie 0 e dc {current:.9g} ac 1",
        ".control",
        f"noise v(e) ie lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        *echo("density", "onoise_spectrum"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def unit_figures(point, name):
    return {quantity: point[f"{name}_{quantity}"] for quantity in PNP_QUANTITIES}


def vbe_density(units, kf, af, frequency=FREQUENCY_HZ):
    """Equivalent series VBE noise of parallel PNP units, in V²/Hz.

    The base flicker current KF IB^AF / f and the shot noise of both
    junctions are currents across the emitter, which turn into a voltage
    through the emitter conductance gm + gpi. The thermal noise of the base
    resistance 1/gx adds in series. The drop of the noise currents on the
    base resistance is left out (gm rb is 0.5 % for Q1).
    """
    currents = sum(kf * abs(unit["ib"]) ** af / frequency
                   + 2 * theory.CHARGE * (abs(unit["ib"]) + abs(unit["ic"])) for unit in units)
    conductance = sum(unit["gm"] + unit["gpi"] for unit in units)
    base = 4 * theory.BOLTZMANN * kelvin() / sum(unit["gx"] for unit in units)
    return currents / conductance ** 2 + base


def core(point):
    """Core resistances from the node voltages and emitter currents, and the gains to VREF."""
    current1 = sum(point[f"{name}_ie"] for name in q_units("e1"))
    current2 = sum(point[f"{name}_ie"] for name in q_units("e2"))
    ohms = {
        "R1a": (point["v_vref"] - point["v_tap1"]) / current1,
        "R1b": (point["v_tap1"] - point["v_e1"]) / current1,
        "R2a": (point["v_vref"] - point["v_tap2"]) / current2,
        "R2b": (point["v_tap2"] - point["v_y"]) / current2,
        "R3":  (point["v_y"] - point["v_e2"]) / current2,
    }
    r1 = ohms["R1a"] + ohms["R1b"]
    offset = theory.offset_gain(r1, ohms["R3"], current1, CELSIUS, ohms["R1b"] / r1)

    # The loop nulls tap2 - tap1, which VREF moves by (1 - f) β = 1 / offset.
    # A source v in series in a chain moves its tap by k v with VREF held, so
    # it reaches VREF with k times the offset gain. With the emitters as VT/IE,
    # k is the resistance between the tap and the chain end away from the
    # source, over the whole chain:
    #   below tap1 (VBE1, R1b)      R1a / (R1 + re1)
    #   above tap1 (R1a)            (R1b + re1) / (R1 + re1)
    #   below tap2 (VBE2, R2b, R3)  R2a / (R2 + R3 + re2)
    #   above tap2 (R2a)            (R2b + R3 + re2) / (R2 + R3 + re2)
    vt = float(theory.thermal_voltage(CELSIUS))
    chain1 = r1 + vt / current1
    chain2 = ohms["R2a"] + ohms["R2b"] + ohms["R3"] + vt / current2
    below1, below2 = ohms["R1a"] / chain1, ohms["R2a"] / chain2
    gains = {
        "op-amp input": offset,
        "Q1":  below1 * offset,
        "R1b": below1 * offset,
        "R1a": (1 - below1) * offset,
        "Q2":  below2 * offset,
        "R2b": below2 * offset,
        "R3":  below2 * offset,
        "R2a": (1 - below2) * offset,
    }
    return ohms, gains, 1 / (below1 - below2)


def hand_parts(point, densities, kf, af):
    """Every hand term as its density at VREF, in V/rtHz."""
    ohms, gains, _ = core(point)
    gm_pair = (point["xn1_gm"] + point["xn2_gm"]) / 2

    # Each branch current reaches the first-stage output with unit gain, so
    # it is referred to the input by the gm of one pair device.
    parts = {}
    for group, branches in BRANCHES.items():
        power = sum(densities[branch] ** 2 for branch in branches)
        parts[group] = gains["op-amp input"] * math.sqrt(power) / gm_pair

    parts["Q1"] = gains["Q1"] * math.sqrt(vbe_density([unit_figures(point, name) for name in q_units("e1")], kf, af))
    parts["Q2"] = gains["Q2"] * math.sqrt(vbe_density([unit_figures(point, name) for name in q_units("e2")], kf, af))
    for name in RESISTORS:
        parts[name] = gains[name] * math.sqrt(4 * theory.BOLTZMANN * kelvin() * ohms[name])
    return parts


def total(parts, leave=()):
    return math.sqrt(sum(value ** 2 for name, value in parts.items() if name not in leave))


def within(hand, bench, tolerance=TOLERANCE):
    for name, value in (("hand", hand), ("bench", bench)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the {name} figure is {value!r}, not a positive number")
    return abs(hand - bench) <= tolerance * bench


def deviation(hand, bench):
    return f"hand {hand:.1f} nV/rtHz against bench {bench:.1f} nV/rtHz ({(hand / bench - 1) * 100:+.1f} %)"


# ------------------------------------------------------------------------------
# Runs at tt, 27 C
# ------------------------------------------------------------------------------

def test_ngspice_is_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    code, figures, err = bench_runs.run_bench(tmp_path_factory.mktemp("noise_bench"), "noise", params=LOAD)
    assert code == 0, err
    assert err == ""
    return figures


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    return operating_point(tmp_path_factory.mktemp("noise_op"))


@pytest.fixture(scope="module")
def densities(tmp_path_factory, point):
    folder = tmp_path_factory.mktemp("noise_branches")
    return {branch: branch_density(folder / branch[0].lower(), branch, point)
            for branches in BRANCHES.values() for branch in branches}


@pytest.fixture(scope="module")
def flicker():
    return pnp_flicker(KIT / "models_bjt.spice")


@pytest.fixture(scope="module")
def parts(point, densities, flicker):
    return hand_parts(point, densities, *flicker)


def test_operating_point_is_the_bench_one(bench, point):
    assert abs(point["v_vref"] - bench["vref_op"]) <= OP_MATCH_V


def test_hand_figure_within_30_percent_of_bench(bench, parts):
    measured = bench["vn_1k_nv"]
    hand = total(parts) * 1e9
    pair = parts["input pair"] * 1e9
    print(f"\nVREF noise at {FREQUENCY_HZ:g} Hz, tt, {CELSIUS:g} C")
    for name, value in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"  {name:14s} {value * 1e9:8.1f} nV/rtHz  {(value / total(parts)) ** 2 * 100:5.1f} % of power")
    print(f"  {'hand':14s} {hand:8.1f} nV/rtHz")
    print(f"  {'bench':14s} {measured:8.1f} nV/rtHz")
    print(f"  pair alone is {pair:.1f} nV/rtHz, {pair / measured * 100:.1f} % of the bench figure")
    assert within(hand, measured), deviation(hand, measured)


def test_offset_gain_matches_the_chain_derivation(point):
    _, gains, chains = core(point)
    assert gains["op-amp input"] == pytest.approx(chains, rel=1e-3)


def test_vbe_noise_matches_q1_alone(tmp_path, point, flicker):
    """The hand VBE noise of Q1 against ngspice's noise of Q1 alone at the same current."""
    units = [unit_figures(point, name) for name in q_units("e1")]
    figures = simulate.run(pnp_deck(sum(unit["ie"] for unit in units)), tmp_path, name="q1", expect=("density",))
    hand = math.sqrt(vbe_density(units, *flicker))
    assert hand == pytest.approx(figures["density"], rel=PNP_MATCH)


# ------------------------------------------------------------------------------
# Comparisons that must fail
# ------------------------------------------------------------------------------

def test_pair_alone_is_outside_30_percent(bench, parts):
    # About 1081 nV/rtHz against 1985 nV/rtHz (-46 %): Q1, Q2, the mirror, the
    # sources and the core resistors carry the rest
    pair = parts["input pair"] * 1e9
    assert not within(pair, bench["vn_1k_nv"]), deviation(pair, bench["vn_1k_nv"])


def test_opamp_alone_is_outside_30_percent(bench, parts):
    # About 1353 nV/rtHz (-32 %) with the PNPs and the core resistors left out
    opamp = total(parts, leave=("Q1", "Q2", *RESISTORS)) * 1e9
    assert not within(opamp, bench["vn_1k_nv"]), deviation(opamp, bench["vn_1k_nv"])


def test_sum_without_core_gains_is_outside_30_percent(bench, point, parts):
    # About 181 nV/rtHz with every source taken at its own node
    _, gains, _ = core(point)
    bare = {name: value / gains["op-amp input" if name in BRANCHES else name] for name, value in parts.items()}
    figure = total(bare) * 1e9
    assert not within(figure, bench["vn_1k_nv"]), deviation(figure, bench["vn_1k_nv"])


# ------------------------------------------------------------------------------
# Tighter band
# ------------------------------------------------------------------------------

# A 30 % band on the amplitude holds 0.49 to 1.69 of the noise power, so it
# cannot see a missing source group of less than half the power. The hand sum
# lands within 1 %, so it is also held within 10 %, which sees both below.
def test_hand_figure_within_10_percent_of_bench(bench, parts):
    hand = total(parts) * 1e9
    assert within(hand, bench["vn_1k_nv"], TIGHT), deviation(hand, bench["vn_1k_nv"])


@pytest.mark.xfail(strict=True, reason="with the op-amp's currents doubled its share of the noise fell, so the sum "
                   "without the PNPs (1297 nV/rtHz) lies 30.3 % below the bench's 1860 nV/rtHz and leaves the 30 % "
                   "band too")
def test_sum_without_the_pnps_passes_30_but_not_10_percent(bench, parts):
    # About 1468 nV/rtHz (-26 %) before the op-amp was rescaled
    figure = total(parts, leave=("Q1", "Q2")) * 1e9
    assert within(figure, bench["vn_1k_nv"])
    assert not within(figure, bench["vn_1k_nv"], TIGHT), deviation(figure, bench["vn_1k_nv"])


def test_opamp_without_its_gain_passes_30_but_not_10_percent(bench, point, parts):
    # About 1450 nV/rtHz (-27 %) with the op-amp noise taken at VREF without the offset gain
    _, gains, _ = core(point)
    reduced = {name: value / gains["op-amp input"] if name in BRANCHES else value for name, value in parts.items()}
    figure = total(reduced) * 1e9
    assert within(figure, bench["vn_1k_nv"])
    assert not within(figure, bench["vn_1k_nv"], TIGHT), deviation(figure, bench["vn_1k_nv"])


# ------------------------------------------------------------------------------
# Comparison limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, inside", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False),
                                           (1.0, True)])
def test_band_edges(ratio, inside):
    assert within(1985.0 * ratio, 1985.0) is inside


@pytest.mark.parametrize("hand, bench", [(1985.0, 0.0), (1985.0, -1985.0), (1985.0, float("nan")),
                                         (0.0, 1985.0), (float("inf"), 1985.0), (float("nan"), 1985.0)])
def test_band_refuses_a_figure_that_is_no_density(hand, bench):
    with pytest.raises(ValueError):
        within(hand, bench)


def test_band_is_relative_to_the_bench():
    # 1300 is 30 % above 1000, but 1000 is 23 % below 1300
    assert not within(1301.0, 1000.0)
    assert within(1000.0, 1301.0)


# ------------------------------------------------------------------------------
# Kit reader
# ------------------------------------------------------------------------------

def test_kit_pnp_flicker_parameters():
    kf, af = pnp_flicker(KIT / "models_bjt.spice")
    assert kf == pytest.approx(4.9435066e-11)
    assert af == pytest.approx(1.30180)


@pytest.mark.parametrize("cell", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"])
def test_kit_fets_use_the_unified_flicker_model(cell):
    # fnoimod = 1 takes the flicker noise from noia, noib, noic, em and ef, not
    # from KF and AF, and tnoimod = 1 is the holistic thermal model. Neither has
    # a short hand form, so the branches are run alone in ngspice.
    assert fet_noise_modes(KIT / "models_fet.spice", cell) == (1, 1)


def test_pnp_reader_takes_the_card_the_cell_uses():
    assert pnp_flicker(CASES / "noise_pnp_card.spice") == (3.5e-11, 1.25)


@pytest.mark.parametrize("case", ["noise_pnp_no_kf", "noise_pnp_af_expression", "noise_pnp_two_af",
                                  "noise_pnp_no_model", "noise_pnp_two_cards", "noise_pnp_missing"])
def test_pnp_reader_refuses_a_bad_card(case):
    with pytest.raises(KitError):
        pnp_flicker(CASES / f"{case}.spice")


def test_fet_reader_reads_the_shared_modes():
    assert fet_noise_modes(CASES / "noise_fet_bins.spice", "sky130_fd_pr__nfet_01v8") == (1, 1)


@pytest.mark.parametrize("case, cell", [("noise_fet_spice2_bin", "sky130_fd_pr__nfet_01v8"),
                                        ("noise_fet_no_fnoimod", "sky130_fd_pr__nfet_01v8"),
                                        ("noise_fet_bins", "sky130_fd_pr__pfet_01v8")])
def test_fet_reader_refuses_mixed_or_missing_modes(case, cell):
    with pytest.raises(KitError):
        fet_noise_modes(CASES / f"{case}.spice", cell)


def test_operating_point_fails_on_a_missing_device(tmp_path):
    cells = bench_runs.cell_text().replace("\nXN1 ", "\nXN9 ")
    with pytest.raises(simulate.SimulationError):
        operating_point(tmp_path, cells=cells)
