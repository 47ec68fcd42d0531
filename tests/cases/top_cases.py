# ==============================================================================
# top_cases.py  Magic netlists of the divider in the bandgap top cell
# ==============================================================================

from dataclasses import dataclass, field

import chain_cases
from chain_cases import COUNTS, MODEL, UNIT

PNP       = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
TOP       = "bandgap"
TOP_PORTS = ("vdd", "vref", "vdrv", "bg_ready", "tap1", "e1", "tap2", "y", "e2", "vss")
Q2_UNITS  = 8


def design_text(**values):
    return chain_cases.design_text(**values)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

@dataclass
class Divider:
    """The chains of chain_cases with the wiring that the top cell adds.

    In the array, vref runs shared_ohm from its pin to where R1a and R2a
    part, and e1 runs e1_spur_ohm past the point where the top wire leaves
    to the array's pin. The top cell adds vref_ohm from its port to the
    array's pin, e1_ohm from that point to Q1's emitter, and e2_ohm of plate
    with one spoke_ohm to each Q2 emitter.
    """

    wiring: dict = field(default_factory=lambda: dict(chain_cases.GOOD_WIRING))
    shared_ohm: float = 0.5
    vref_ohm: float = 0.25
    e1_spur_ohm: float = 2.0
    e1_ohm: float = 30.0
    e2_ohm: float = 3.0
    spoke_ohm: float = 16.0
    q1_count: int = 1
    q2_count: int = Q2_UNITS
    counts: dict = field(default_factory=lambda: dict(COUNTS))

    def array_resistors(self):
        builder = chain_cases.uniform(self.wiring, self.counts)
        resistors = []
        for a, b, ohms in builder.resistors:
            if "vref" in (a, b):
                a, b = ("vref.n90" if node == "vref" else node for node in (a, b))
            if "e1" in (a, b) and self.e1_spur_ohm:
                a, b = ("e1.n90" if node == "e1" else node for node in (a, b))
            resistors.append((a, b, ohms))
        resistors.append(("vref", "vref.n90", self.shared_ohm))
        if self.e1_spur_ohm:
            resistors.append(("e1.n90", "e1", self.e1_spur_ohm))
        return resistors, builder.devices

    def array_text(self):
        resistors, devices = self.array_resistors()
        return chain_cases.spice_text(resistors, devices)

    def top_parts(self):
        resistors, devices = self.array_resistors()

        # The array's vref label is gone, so its pin is an inner node.
        resistors = [tuple("vref.n91" if node == "vref" else node for node in resistor[:2]) + resistor[2:]
                     for resistor in resistors]
        resistors.append(("vref", "vref.n91", self.vref_ohm))

        # e1 and e2 out to the emitters, and a wire left loose without its cell
        split = "e1.n90" if self.e1_spur_ohm else "e1"
        emitters = [(f"XQ1_{k}", f"e1.t{90 + k}") for k in range(self.q1_count)]
        resistors += [(split, node, self.e1_ohm) for _, node in emitters]
        resistors.append(("e2", "e2.n91", self.e2_ohm))
        for k in range(self.q2_count):
            emitters.append((f"XQ2_{k}", f"e2.t{90 + k}"))
            resistors.append(("e2.n91", f"e2.t{90 + k}", self.spoke_ohm))
        resistors.append(("vdd", "vdd.n0", 5.0))
        return resistors, devices, emitters

    def top_text(self):
        resistors, devices, emitters = self.top_parts()
        return top_spice(resistors, devices, emitters)


def top_spice(resistors, devices, emitters, ports=TOP_PORTS, top=TOP):
    lines = [f"* NGSPICE file created from {top}.ext - technology: sky130A", "", f".subckt {top} {' '.join(ports)}"]
    for k, (first, second) in enumerate(devices):
        lines.append(f"X{k} {first} {second} vss {MODEL} l=15.81")
    for name, emitter in emitters:
        lines.append(f"{name} vss vss {emitter} {PNP}")
    lines.append(f"XD{len(devices)} vss vss vss {PNP}")
    for k, (a, b, ohms) in enumerate(resistors):
        lines.append(f"R{k} {a} {b} {ohms!r}")
    lines += ["C0 vref vss 1.2f", "C1 vdd.n0 vss 2.0f", ".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# With the default Divider every chain carries 2 ohm a unit, 12 ohm on R1 and
# R2 through their taps and 4 ohm on R3. In the array R1 also holds the
# shared 0.5 ohm and the 2 ohm spur of e1, and R2 the shared 0.5 ohm. The top
# cell adds 0.25 ohm of vref to both, 30 - 2 ohm on e1 and 3 + 16 / 8 ohm on
# e2, and the shared part of 0.25 + 0.5 ohm is charged once more to R1 and R2.
HAND_ENDS = {
    ("R1", "vref"): (0.5 + 1.6,     0.25 + 0.5 + 1.6),
    ("R1", "e1"):   (4 / 3 + 2.0,   4 / 3 + 30.0),
    ("R2", "vref"): (0.5 + 1.6,     0.25 + 0.5 + 1.6),
    ("R2", "y"):    (4 / 3,         4 / 3),
    ("R3", "y"):    (4 / 3,         4 / 3),
    ("R3", "e2"):   (4 / 3,         4 / 3 + 3.0 + 2.0),
}
HAND_ARRAY  = {"R1": 14.5, "R2": 12.5, "R3": 4.0}
HAND_ADDED  = {"R1": 28.25, "R2": 0.25, "R3": 5.0}
HAND_SHARED = 0.75
HAND_TOTAL  = {"R1": 43.5, "R2": 13.5, "R3": 9.0}
HAND_PATHS  = {"R1": 42.75, "R2": 12.75, "R3": 9.0}


# ------------------------------------------------------------------------------
# Limit cases
# ------------------------------------------------------------------------------

# R1 is drawn light and R2 heavy, so that e1 alone can set R1/R2 either way
# and e2 alone R2/R3, each with positive wiring.
LIMIT_WIRING = {"R1a": 2.0, "R1b": 1.0, "R2a": 30.0, "R2b": 15.0, "R3": 4.0}


def limit_case(r23_pct, r12_pct):
    """A divider whose top wiring puts the given errors on R2/R3 and R1/R2."""
    divider = Divider(wiring=dict(LIMIT_WIRING), shared_ohm=0.5, vref_ohm=1.0, e1_spur_ohm=0.0, spoke_ohm=8.0)
    shared = divider.shared_ohm + divider.vref_ohm
    r1 = (COUNTS["R1a"] + COUNTS["R1b"]) * UNIT
    r2 = (COUNTS["R2a"] + COUNTS["R2b"]) * UNIT
    r3 = COUNTS["R3"] * UNIT
    w2 = LIMIT_WIRING["R2a"] + LIMIT_WIRING["R2b"] + divider.shared_ohm + divider.vref_ohm + shared
    w3 = (r2 + w2) * r3 / (r2 * (1 + r23_pct / 100)) - r3
    w1 = (1 + r12_pct / 100) * r1 * (r2 + w2) / r2 - r1
    divider.e2_ohm = w3 - LIMIT_WIRING["R3"] - divider.spoke_ohm / Q2_UNITS
    divider.e1_ohm = w1 - LIMIT_WIRING["R1a"] - LIMIT_WIRING["R1b"] - divider.shared_ohm - divider.vref_ohm - shared
    assert divider.e1_ohm > 0 and divider.e2_ohm > 0, (r23_pct, r12_pct)
    return divider


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def broken(name):
    """Array and top netlists, one of them broken."""
    divider = Divider()
    if name == "e1 wire open":
        divider.q1_count = 0
        resistors, devices, emitters = divider.top_parts()
        emitters.append(("XQ1_0", "a_500_600.t0"))
        resistors.append(("a_500_600.t0", "a_500_600", 9.0))
        return divider.array_text(), top_spice(resistors, devices, emitters)
    if name == "two emitters on e1":
        divider.q1_count = 2
    elif name == "Q2 count off":
        divider.q2_count = 7
    elif name == "e2 plate open":
        resistors, devices, emitters = divider.top_parts()
        resistors = [resistor for resistor in resistors if resistor[:2] != ("e2", "e2.n91")]
        return divider.array_text(), top_spice(resistors, devices, emitters)
    elif name == "vref open":
        resistors, devices, emitters = divider.top_parts()
        resistors = [resistor for resistor in resistors if resistor[:2] != ("vref", "vref.n91")]
        return divider.array_text(), top_spice(resistors, devices, emitters)
    elif name == "emitter not split":
        resistors, devices, emitters = divider.top_parts()
        emitters[0] = ("XQ1_0", "e1")
        return divider.array_text(), top_spice(resistors, devices, emitters)
    elif name == "vref not a port":
        resistors, devices, emitters = divider.top_parts()
        ports = tuple(port for port in TOP_PORTS if port != "vref")
        return divider.array_text(), top_spice(resistors, devices, emitters, ports)
    elif name == "unit count off in the top":
        return divider.array_text(), Divider(counts=dict(COUNTS, R3=3)).top_text()
    elif name == "array open":
        return chain_cases.broken("open chain"), divider.top_text()
    elif name == "top resistor garbled":
        return divider.array_text(), divider.top_text().replace(" 30.0\n", " thirty\n", 1)
    elif name == "top empty":
        return divider.array_text(), ""
    else:
        raise KeyError(name)
    return divider.array_text(), divider.top_text()


BROKEN = {
    "e1 wire open":              "0 emitters on e1, expected exactly one (Q1)",
    "two emitters on e1":        "2 emitters on e1, expected exactly one (Q1)",
    "Q2 count off":              "7 emitters on e2 against n = 8 in the design",
    "e2 plate open":             "e2: no wiring joins e2.t0 to 8 emitters",
    "vref open":                 "vref: no wiring joins vref.t0 to vref",
    "emitter not split":         "XQ1_0: emitter on the node e1, the net was not split into resistors",
    "vref not a port":           "port vref not found in the extraction of bandgap",
    "unit count off in the top": "R3: 3 units in the layout against 2 in the design",
    "array open":                "the chain from vref ends open at a_r1a_1, after X1",
    "top resistor garbled":      "cannot read the resistor",
    "top empty":                 "netlist has no .subckt bandgap",
}



# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

ARRAY_AT = (5000, 7000)
PNP_AT   = (90000, 20000)
VREF_AT  = (4000, 3000)


def write_top(path, pnp=True):
    """A top cell over the stand-in array, a small PNP cell and a cell to drop."""
    import klayout.db as db
    import res_cases
    from sky130_layers import MET2, MET2_LABEL

    res_cases.write_res_array(path)
    layout = db.Layout()
    layout.read(str(path))
    array = layout.cell("res_array")
    top = layout.create_cell(TOP)
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(*ARRAY_AT)))
    top.shapes(layout.layer(*MET2)).insert(db.Box(VREF_AT[0] - 250, VREF_AT[1] - 600, VREF_AT[0] + 250, VREF_AT[1] + 600))
    top.shapes(layout.layer(*MET2_LABEL)).insert(db.Text("vref", db.Trans(*VREF_AT)))

    parts = [("opamp", ("out", "inp"))]
    if pnp:
        parts.append(("pnp_array", ("e1", "e2")))
    for name, labels in parts:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*MET2)).insert(db.Box(0, 0, 4000, 4000))
        for k, label in enumerate(labels):
            cell.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(label, db.Trans(1000 + 2000 * k, 2000)))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*(PNP_AT if name == "pnp_array" else (0, 90000)))))
    layout.write(str(path))
    return path
