# ==============================================================================
# devices.py  Device curves of the kit from ngspice
# ==============================================================================

from dataclasses import dataclass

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
