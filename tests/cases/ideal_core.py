# ==============================================================================
# ideal_core.py  Bandgap core of kit devices with an ideal amplifier
# ==============================================================================

# A test bench only: the amplifier is a controlled source, which no signed-off
# cell may hold.

import numpy

from tapsor import devices, simulate

TEMPS = devices.TEMPS
SETTLE_V = 1e-6
VALID_V = (1.0, 1.4)


def core_lines(tag, pnp, n, resistor, length, a, b, tap, offset=0.0, start=1.25):
    """One core: Q1, n Q2 units, R1 = R2 = b units tapped t from the emitter, R3 = a units."""
    lines = [f"xq1_{tag} 0 0 x_{tag} {pnp}"]
    lines += [f"xq2_{tag}_{unit} 0 0 e2_{tag} {pnp}" for unit in range(1, n + 1)]

    def chain(name, count, start, end):
        nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
        return [f"x{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {resistor} l={length:g}"
                for index in range(count)]

    lines += chain(f"r1a_{tag}", b - tap, f"vref_{tag}", f"tx_{tag}")
    lines += chain(f"r1b_{tag}", tap, f"tx_{tag}", f"x_{tag}")
    lines += chain(f"r2a_{tag}", b - tap, f"vref_{tag}", f"ty_{tag}")
    lines += chain(f"r2b_{tag}", tap, f"ty_{tag}", f"y_{tag}")
    lines += chain(f"r3_{tag}", a, f"y_{tag}", f"e2_{tag}")

    # Amplifier: gain 1e6 with one pole at 0.16 Hz, buffered onto VREF. The
    # offset source sits in series with the X input.
    lines += [
        f"vos_{tag} txo_{tag} tx_{tag} {offset:.6e}",
        f"eamp_{tag} p1_{tag} 0 txo_{tag} ty_{tag} 1e6",
        f"rpole_{tag} p1_{tag} p2_{tag} 1e9",
        f"cpole_{tag} p2_{tag} 0 1n",
        f"ebuf_{tag} vref_{tag} 0 p2_{tag} 0 1",
        f".ic v(p2_{tag})={start:g}",
    ]
    return lines


def deck(corner, pdk, cores, temps=TEMPS):
    """Every core started from a running reference at each temperature.

    The initial operating point holds the amplifier output at 1.25 V, so the
    transient starts from the running state and never from the dead one.
    """
    lines = ["* ideal-amplifier bandgap cores", simulate.header(corner, pdk)]
    for tag, core in cores.items():
        lines += core_lines(tag, **core)
    lines.append(".control")
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}", "tran 1u 200u"]
        for tag in cores:
            lines += [
                f"let last = length(v(vref_{tag})) - 1",
                f"let value = v(vref_{tag})[last]",
                f"let drift = v(vref_{tag})[last] - v(vref_{tag})[last - 20]",
                f'echo "vref_{tag}_{index} = $&value"',
                f'echo "drift_{tag}_{index} = $&drift"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, pdk, folder, cores, temps=TEMPS):
    """VREF against temperature of each core, refusing a dead or unsettled point."""
    text = deck(corner, pdk, cores, temps)
    count = len(temps)
    figures = simulate.run(text, folder, f"core_{corner.name}",
                           expect=[f"vref_{tag}_{count - 1}" for tag in cores])
    result = {}
    for tag in cores:
        vref = numpy.array(simulate.series(figures, f"vref_{tag}", count))
        drift = numpy.array(simulate.series(figures, f"drift_{tag}", count))
        if vref.min() < VALID_V[0] or vref.max() > VALID_V[1]:
            raise simulate.SimulationError(f"core {tag}: VREF {vref.min():.3f} V to {vref.max():.3f} V "
                                           f"leaves {VALID_V[0]} V to {VALID_V[1]} V")
        if numpy.abs(drift).max() > SETTLE_V:
            raise simulate.SimulationError(f"core {tag}: VREF still moves by {numpy.abs(drift).max():.2e} V")
        result[tag] = vref
    return result
