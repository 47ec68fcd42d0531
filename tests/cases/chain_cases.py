# ==============================================================================
# chain_cases.py  Magic netlists for the chain resistance tests
# ==============================================================================

MODEL  = "sky130_fd_pr__res_high_po_2p85"
PORTS  = ("vref", "tap1", "e1", "tap2", "y", "e2", "vss")
DESIGN = {"a": 2, "b": 6, "tap_units": 2}
UNIT   = 1000.0

CHAINS = (
    ("R1a", "vref", "tap1"),
    ("R1b", "tap1", "e1"),
    ("R2a", "vref", "tap2"),
    ("R2b", "tap2", "y"),
    ("R3",  "y",    "e2"),
)
COUNTS = {"R1a": 4, "R1b": 2, "R2a": 4, "R2b": 2, "R3": 2}


def design_text(a=DESIGN["a"], b=DESIGN["b"], tap_units=DESIGN["tap_units"], unit_ohm=UNIT):
    return (
        "n = 8\n\n[core]\n"
        f"a         = {a}\nb         = {b}\ntap_units = {tap_units}\n\n"
        f'[resistor]\ndevice   = "{MODEL}"\nunit_ohm = {unit_ohm}\n'
    )


def spice_text(resistors, devices, ports=PORTS):
    """Netlist as written by ext2spice, devices first, then R and C lines."""
    lines = [
        "* NGSPICE file created from res_array.ext - technology: sky130A",
        "",
        f".subckt res_array {' '.join(ports)}",
    ]
    for k, (first, second) in enumerate(devices):
        lines.append(f"X{k} {first} {second} vss {MODEL} l=15.81")
    for k, (a, b, ohms) in enumerate(resistors):
        lines.append(f"R{k} {a} {b} {ohms!r}")
    lines += ["C0 vref vss 1.2f", "C1 a_r1a_1.t0 vss 0.8f", ".ends", ""]
    return "\n".join(lines)


def schematic_text():
    """The drawn array without wiring, for the second simulation."""
    lines = [".subckt res_array " + " ".join(PORTS)]
    for name, start, end in CHAINS:
        count = COUNTS[name]
        nodes = [start] + [f"{name.lower()}_{k}" for k in range(1, count)] + [end]
        for k in range(count):
            lines.append(f"X{name}_{k + 1} {nodes[k]} {nodes[k + 1]} vss {MODEL} l=15.81")
    lines += ["XD1 vss vss vss " + MODEL + " l=15.81", ".ends res_array", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Uniform chains
# ------------------------------------------------------------------------------

class Builder:
    """Chains whose wiring is split evenly over the port pieces and links."""

    def __init__(self):
        self.resistors = [("vss", "vss.t0", 0.5), ("vss.t1", "vss", 0.5)]
        self.devices = [("vss.t0", "vss.t1")]
        self.taken = {}

    def node(self, net):
        index = self.taken.get(net, 0)
        self.taken[net] = index + 1
        return f"{net}.t{index}"

    def chain(self, name, start, end, count, ohms):
        piece = ohms / (count + 1)
        nets = [start] + [f"a_{name.lower()}_{k}" for k in range(1, count)] + [end]
        ends = []
        for k in range(count):
            ends.append((self.node(nets[k]), self.node(nets[k + 1])))
        self.devices += ends
        self.resistors.append((start, ends[0][0], piece))
        for k in range(count - 1):
            self.resistors.append((ends[k][1], ends[k + 1][0], piece))
        self.resistors.append((ends[-1][1], end, piece))

    def text(self, ports=PORTS):
        return spice_text(self.resistors, self.devices, ports)


def uniform(wiring, counts=COUNTS):
    builder = Builder()
    for name, start, end in CHAINS:
        builder.chain(name, start, end, counts[name], wiring[name])
    return builder


def uniform_text(wiring, counts=COUNTS):
    return uniform(wiring, counts).text()


def wiring_for(r23_pct, r12_pct, w3=4.0):
    """Wiring that puts the given errors on R2/R3 and R1/R2."""
    r1 = (COUNTS["R1a"] + COUNTS["R1b"]) * UNIT
    r2 = (COUNTS["R2a"] + COUNTS["R2b"]) * UNIT
    r3 = COUNTS["R3"] * UNIT
    w2 = (1 + r23_pct / 100) * r2 * (r3 + w3) / r3 - r2
    w1 = (1 + r12_pct / 100) * r1 * (r2 + w2) / r2 - r1
    return {"R1a": w1 * 2 / 3, "R1b": w1 / 3, "R2a": w2 * 2 / 3, "R2b": w2 / 3, "R3": w3}


# ------------------------------------------------------------------------------
# Hand-calculated network
# ------------------------------------------------------------------------------

# R3 enters through two 4 ohm pieces in parallel (2 ohm). Its link net runs
# 3 ohm to a_r3_1.n0, then 6 ohm in parallel with 2 + 4 ohm (3 ohm), and it
# leaves to e2 by 1 ohm, 9 ohm in all. The 7 ohm spur on the link net and
# the pieces of y that lead to R2b carry no current of R3.
HAND_OHMS = {"R1a": 10.0, "R1b": 6.0, "R2a": 12.5, "R2b": 7.5, "R3": 9.0}


def hand():
    builder = Builder()
    for name, start, end in CHAINS[:4]:
        builder.chain(name, start, end, COUNTS[name], HAND_OHMS[name])
    builder.devices += [("y.t5", "a_r3_1.t0"), ("a_r3_1.t1", "e2.t0")]
    builder.resistors += [
        ("y", "y.t5", 4.0),
        ("y.t5", "y", 4.0),
        ("a_r3_1.t0", "a_r3_1.n0", 3.0),
        ("a_r3_1.n0", "a_r3_1.t1", 6.0),
        ("a_r3_1.n0", "a_r3_1.n1", 2.0),
        ("a_r3_1.n1", "a_r3_1.t1", 4.0),
        ("a_r3_1.n1", "a_r3_1.n2", 7.0),
        ("e2.t0", "e2", 1.0),
    ]
    return builder


def hand_text():
    return hand().text()


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

# Two ohm a unit on every chain, which leaves both ratios as drawn
GOOD_WIRING = {"R1a": 8.0, "R1b": 4.0, "R2a": 8.0, "R2b": 4.0, "R3": 4.0}


def broken(name):
    builder = uniform(GOOD_WIRING)
    devices = builder.devices
    resistors = builder.resistors
    ports = PORTS

    if name == "open chain":
        # the second unit of R1a is missing
        devices = [device for device in devices if device != ("a_r1a_1.t1", "a_r1a_2.t0")]
    elif name == "open wiring":
        resistors = [resistor for resistor in resistors if resistor[:2] != ("a_r3_1.t0", "a_r3_1.t1")]
    elif name == "port not on subckt":
        ports = tuple(port for port in PORTS if port != "tap2")
    elif name == "port unlabelled":
        text = builder.text()
        return text.replace(" e2.", " a_77_88.").replace(" e2 ", " a_77_88 ")
    elif name == "unit to vss":
        devices = [("vss.t9", second) if first == "a_r1b_1.t1" else (first, second) for first, second in devices]
    elif name == "unit shorted":
        devices = [(first, "a_r2a_1.t2") if first == "a_r2a_1.t1" else (first, second) for first, second in devices]
    elif name == "unit on two ports":
        devices = devices + [("vref.t9", "e2.t9")]
    elif name == "chain between wrong ports":
        devices = [(first, "e2.t9") if first == "a_r1b_1.t1" else (first, second) for first, second in devices]
    elif name == "two chains":
        devices = devices + [("vref.t9", "tap1.t9")]
        resistors = resistors + [("vref", "vref.t9", 1.0), ("tap1.t9", "tap1", 1.0)]
    elif name == "unit count off":
        return uniform_text(GOOD_WIRING, dict(COUNTS, R3=3))
    elif name == "loose loop":
        devices = devices + [("a_x_1.t0", "a_x_2.t0"), ("a_x_2.t1", "a_x_1.t1")]
    elif name == "chain missing":
        devices = [device for device in devices if not any(node.startswith(("a_r3", "e2")) for node in device)]
    elif name == "terminal not split":
        devices = [("a_r3_1", second) if first == "a_r3_1.t1" else (first, second) for first, second in devices]
    elif name == "resistor not a number":
        return builder.text().replace(f" {resistors[0][2]!r}\n", " twenty\n", 1)
    elif name == "resistor zero":
        return builder.text().replace(f" {resistors[0][2]!r}\n", " 0\n", 1)
    elif name == "unknown element":
        return builder.text().replace(".ends", "M0 vref vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends")
    elif name == "no subckt":
        return builder.text().replace(".subckt res_array", ".subckt other")
    elif name == "empty":
        return ""
    else:
        raise KeyError(name)
    return spice_text(resistors, devices, ports)


BROKEN = {
    "open chain":                "the chain from vref ends open at a_r1a_1, after X1",
    "open wiring":               "R3: no wiring joins y to e2",
    "port not on subckt":        "port tap2 not found in the extraction of res_array",
    "port unlabelled":           "port e2 not found in the extraction of res_array",
    "unit to vss":               "X6 joins e1.t0 to vss",
    "unit shorted":              "the chain from vref branches into 3 unit terminals at a_r2a_1, after X7",
    "unit on two ports":         "a chain of 1 unit joins vref and e2, which no resistor of the design does",
    "chain between wrong ports": "a chain of 2 units joins tap1 and e2, which no resistor of the design does",
    "two chains":                "two chains join vref and tap1 (R1a)",
    "unit count off":            "R3: 3 units in the layout against 2 in the design",
    "loose loop":                "units on no chain between two ports: X15, X16",
    "chain missing":             "no chain joins y and e2 (R3)",
    "terminal not split":        "X14: terminal on the node a_r3_1, the net was not split into resistors",
    "resistor not a number":     "cannot read the resistor",
    "resistor zero":             "resistor of 0 ohm",
    "unknown element":           "unexpected element",
    "no subckt":                 "netlist has no .subckt res_array",
    "empty":                     "netlist has no .subckt res_array",
}
