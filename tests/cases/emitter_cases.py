# ==============================================================================
# emitter_cases.py  Magic netlists for the emitter resistance tests
# ==============================================================================

# ------------------------------------------------------------------------------
# Format (Magic internal unit 5 nm, pitch 6.44 um)
# ------------------------------------------------------------------------------

MODEL    = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
SCALE    = "scale 1000 1 500000"
PITCH    = 1288
CORNER_X = -517
CORNER_Y = -1805

DUMMIES = (("vss", 0, 1), ("vss", -1, -1))


def spice_text(resistors, units):
    """Netlist as written by ext2spice, devices first, then R and C lines."""
    lines = [
        "* NGSPICE file created from pnp_array.ext - technology: sky130A",
        "",
        ".subckt pnp_array e1 e2 vss",
    ]
    for k, (emitter, _, _) in enumerate(units):
        lines.append(f"X{k} vss vss {emitter} {MODEL}")
        lines.append("**devattr s=462400,2720")
    for k, (a, b, ohms) in enumerate(resistors):
        lines.append(f"R{k} {a} {b} {ohms}")
    lines += ["C0 e1 vss 1.06314f", "C1 e2 vss 12.3487f"]
    lines += [".ends", ""]
    return "\n".join(lines)


def device_line(emitter, column, row):
    x0 = CORNER_X + column * PITCH
    y0 = CORNER_Y + row * PITCH
    return (
        f"device msubckt {MODEL} {x0} {y0} {x0 + 1} {y0 + 1}  "
        f'"None" "vss" 2068 0 "{emitter}" 1034 462400,2720 "vss" 1034 0'
    )


def res_ext_text(resistors, units, scale_first=True):
    """Resistance extraction file with the device lines at the end."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    body = [f'rnode "{node}" 0 0 0 0 0' for node in nodes]
    body += [f'resist "{a}" "{b}" {ohms}' for a, b, ohms in resistors]
    body += [device_line(*unit) for unit in units]
    lines = [SCALE] + body if scale_first else body + [SCALE]
    return "\n".join(lines) + "\n"


def ext_text(units):
    """Plain extraction file, which places every device by its net."""
    lines = ["tech sky130A", SCALE]
    lines += [device_line(emitter.split(".")[0], column, row) for emitter, column, row in units]
    return "\n".join(lines) + "\n"


def texts(resistors, units):
    return spice_text(resistors, units), res_ext_text(resistors, units)


# ------------------------------------------------------------------------------
# Hand-calculated network
# ------------------------------------------------------------------------------

# Q1: 10 ohm, then 20 ohm in parallel with 12 + 8 ohm = 20 ohm.
# Q2: the port feeds e2.n0 through two 20 ohm (10 ohm). e2.t0 hangs on e2.n0
# by 12 ohm (22 ohm). e2.n1 joins e2.n0 through 6 ohm in parallel with 3 + 3 ohm
# (3 ohm), and carries e2.t1 by 6 ohm (19 ohm) and e2.t2 by 4 ohm (17 ohm).
HAND_OHMS = {"e1.t0": 20.0, "e2.t0": 22.0, "e2.t1": 19.0, "e2.t2": 17.0}

HAND_RESISTORS = (
    ("e1.t0", "e1.n0", 10.0),
    ("e1.n0", "e1", 20.0),
    ("e1.n0", "e1.n1", 12.0),
    ("e1.n1", "e1", 8.0),
    ("e2", "e2.n0", 20.0),
    ("e2.n0", "e2", 20.0),
    ("e2.t0", "e2.n0", 12.0),
    ("e2.n1", "e2.n0", 6.0),
    ("e2.n1", "e2.n2", 3.0),
    ("e2.n2", "e2.n0", 3.0),
    ("e2.t1", "e2.n1", 6.0),
    ("e2.n1", "e2.t2", 4.0),
)

HAND_UNITS = (
    ("e2.t0", -1, 1),
    ("e1.t0", 0, 0),
    ("e2.t1", 1, -1),
    ("e2.t2", 1, 1),
) + DUMMIES


def hand_texts():
    return texts(HAND_RESISTORS, HAND_UNITS)


# ------------------------------------------------------------------------------
# Star network (one resistor per emitter)
# ------------------------------------------------------------------------------

def star(q1_ohms, q2_units):
    """q2_units holds (ohms, column, row); Q1 sits at column 0, row 0."""
    resistors = [("e1.t0", "e1", q1_ohms)]
    units = [("e1.t0", 0, 0)]
    for k, (ohms, column, row) in enumerate(q2_units):
        resistors.append((f"e2.t{k}", "e2", ohms))
        units.append((f"e2.t{k}", column, row))
    return resistors, units + list(DUMMIES)


def star_texts(q1_ohms, q2_units):
    return texts(*star(q1_ohms, q2_units))


# ------------------------------------------------------------------------------
# Q2 count
# ------------------------------------------------------------------------------

# Ring order of pnp_array.tcl, then one place outside the 3 x 3 centre
RING = ((-1, 1), (1, -1), (1, 1), (-1, -1), (0, 1), (0, -1), (-1, 0), (1, 0), (2, 0))


def ring_texts(count, ohms=100.0):
    return star_texts(ohms, [(ohms, column, row) for column, row in RING[:count]])


# ------------------------------------------------------------------------------
# Floating emitter
# ------------------------------------------------------------------------------

# Names as Magic gives them to a Q2 emitter cut off by a missing via1, from
# the lower left corner of the emitter in internal units.
FLOATING_NODES = {(-1, 1): "a_n1628_948#", (1, -1): "a_948_n1628#"}


def floating(places, placed=True):
    """Q1 and eight Q2 units, of which those at places float."""
    resistors, units = star(100.0, [(100.0, column, row) for column, row in RING[:8]])
    connected = []
    everything = []
    for emitter, column, row in units:
        if (column, row) in places and emitter.startswith("e2"):
            everything.append((FLOATING_NODES[column, row], column, row))
        else:
            connected.append((emitter, column, row))
            everything.append((emitter, column, row))
    resistors = [resistor for resistor in resistors if any(resistor[0] == unit[0] for unit in connected)]
    spice = spice_text(resistors, everything)
    res_ext = res_ext_text(resistors, connected)
    ext = ext_text(everything if placed else connected)
    return spice, res_ext, ext


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

def replaced(resistors, old, new):
    return [new if resistor == old else resistor for resistor in resistors]


def renamed(units, old, new):
    return [(new, column, row) if emitter == old else (emitter, column, row) for emitter, column, row in units]


def broken(name):
    resistors = list(HAND_RESISTORS)
    units = list(HAND_UNITS)
    spice, res_ext = texts(resistors, units)

    if name == "resistor not a number":
        spice = spice.replace("R1 e1.n0 e1 20.0", "R1 e1.n0 e1 twenty")
    elif name == "resistor infinite":
        spice = spice.replace("R1 e1.n0 e1 20.0", "R1 e1.n0 e1 inf")
    elif name == "resistor nan":
        spice = spice.replace("R1 e1.n0 e1 20.0", "R1 e1.n0 e1 nan")
    elif name == "resistor zero":
        spice = spice.replace("R1 e1.n0 e1 20.0", "R1 e1.n0 e1 0")
    elif name == "resistor value missing":
        spice = spice.replace("R1 e1.n0 e1 20.0", "R1 e1.n0 e1")
    elif name == "unknown element":
        spice = spice.replace(".ends", "M0 e1.n0 vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n.ends")
    elif name == "short device line":
        spice = spice.replace(f"X1 vss vss e1.t0 {MODEL}", "X1 vss e1.t0")
    elif name == "no device position":
        res_ext = res_ext.replace(device_line("e2.t1", 1, -1) + "\n", "")
    elif name == "garbled device position":
        res_ext = res_ext.replace(device_line("e2.t1", 1, -1), device_line("e2.t1", 1, -1).replace(" 771 ", " x "))
    elif name == "device before scale":
        res_ext = res_ext_text(resistors, units, scale_first=False)
    elif name == "garbled scale":
        res_ext = res_ext.replace(SCALE, "scale 1000 1")
    elif name == "island":
        spice, res_ext = texts([r for r in resistors if "e2.t2" not in r[:2]], units)
    elif name == "looped island":
        # This floating loop leaves a tiny pivot instead of a singular matrix,
        # and a plain solve of the whole net gives about 4.5e15 ohm.
        looped = [r for r in resistors if "e2.t2" not in r[:2]]
        looped += [("e2.t2", "e2.n7", 1.0), ("e2.n7", "e2.n8", 1.0), ("e2.n8", "e2.t2", 10.0)]
        spice, res_ext = texts(looped, units)
    elif name == "emitter on port node":
        spice, res_ext = texts(replaced(resistors, ("e1.t0", "e1.n0", 10.0), ("e1", "e1.n0", 10.0)),
                               renamed(units, "e1.t0", "e1"))
    elif name == "no Q1":
        spice, res_ext = texts(resistors, renamed(units, "e1.t0", "vss"))
    elif name == "two Q1":
        spice, res_ext = texts(resistors + [("e1.t1", "e1.n1", 5.0)], units + [("e1.t1", -1, 0)])
    elif name == "no Q2":
        spice, res_ext = texts(resistors, [unit for unit in units if not unit[0].startswith("e2")])
    elif name == "empty":
        spice, res_ext = "", ""
    else:
        raise KeyError(name)
    return spice, res_ext


BROKEN = (
    "resistor not a number",
    "resistor infinite",
    "resistor nan",
    "resistor zero",
    "resistor value missing",
    "unknown element",
    "short device line",
    "no device position",
    "garbled device position",
    "device before scale",
    "garbled scale",
    "island",
    "looped island",
    "emitter on port node",
    "no Q1",
    "two Q1",
    "no Q2",
    "empty",
)
