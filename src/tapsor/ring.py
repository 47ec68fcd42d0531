# ==============================================================================
# ring.py  Sizes and frequency estimate of the deglitch ring
# ==============================================================================

from .res_pattern import MIN_LENGTH_UM

# ------------------------------------------------------------------------------
# Targets and kit figures
# ------------------------------------------------------------------------------

VREF_V        = 1.2345
BIAS_CURRENT  = 0.5e-6
SWING_V       = 1.8
COX_F_PER_UM2 = 8.32e-15

# Bias resistor unit, the narrow res_high_po at 27 C and tt from an ngspice
# run of one unit. The length gives a whole count of 48 that folds into rows
# of 6, 8, 12 or 16.
RESISTOR_DEVICE  = "sky130_fd_pr__res_high_po_0p35"
RESISTOR_W_UM    = 0.35
RESISTOR_L_UM    = 22.0
UNIT_OHM         = 22852.0

# Gate-source voltage of the nfet_01v8 bias diode (1 um by 4 um) at 0.5 uA,
# tt and 27 C, drain on gate, from devices.nfet_vgs with a 0.6 V drain. The
# resistor takes VREF less this voltage.
BIAS_VGS_V = 0.685

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# The starve devices are long copies of the bias diodes, so every stage sinks
# and sources the resistor current. The inverters set the load of the stage
# before, and the buffer is long to keep its crowbar current small on the
# slow edges of the ring.
SIZES = {
    "stages":          5,
    "mirror_n_w_um":     1.0,
    "mirror_n_l_um":     4.0,
    "mirror_p_w_um":     2.0,
    "mirror_p_l_um":     4.0,
    "stage_n_w_um": 1.0,
    "stage_p_w_um": 1.0,
    "stage_l_um":   1.0,
    "buffer_w_um":     0.42,
    "buffer_l_um":     1.0,
}


class RingError(ValueError):
    pass


def resistor_segments(unit_ohm=UNIT_OHM, vref=VREF_V, vgs=BIAS_VGS_V, current=BIAS_CURRENT):
    """Whole unit segments that carry current from vref to the bias diode."""
    if not unit_ohm > 0 or not current > 0:
        raise RingError(f"unit of {unit_ohm} ohm at {current} A gives no resistor")
    if not vref > vgs:
        raise RingError(f"VREF of {vref} V leaves nothing across the resistor above {vgs} V")
    return max(1, round((vref - vgs) / (current * unit_ohm)))


def size(unit_ohm=UNIT_OHM):
    """The design file's [ring] table for a resistor unit."""
    return {"stages": SIZES["stages"], "resistor_segments": resistor_segments(unit_ohm),
            "resistor_l_um": RESISTOR_L_UM, **{key: value for key, value in SIZES.items() if key != "stages"}}


def check(sizes):
    stages = sizes["stages"]
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"stages = {stages} must be odd and at least 3")
    length = sizes["resistor_l_um"]
    if length < MIN_LENGTH_UM:
        raise RingError(f"resistor_l_um = {length:g} is below the kit's {MIN_LENGTH_UM:g} um")


def resistor_area(sizes):
    """Body area of the bias resistor in um2, width by drawn l of every unit."""
    return sizes["resistor_segments"] * RESISTOR_W_UM * sizes["resistor_l_um"]


def gate_area(sizes):
    """Gate area of every MOS device of the ring in um2."""
    stages = sizes["stages"]
    mirror_n = (2 + stages) * sizes["mirror_n_w_um"] * sizes["mirror_n_l_um"]
    mirror_p = (1 + stages) * sizes["mirror_p_w_um"] * sizes["mirror_p_l_um"]
    inverters = stages * (sizes["stage_n_w_um"] + sizes["stage_p_w_um"]) * sizes["stage_l_um"]
    buffer = 4 * sizes["buffer_w_um"] * sizes["buffer_l_um"]
    return mirror_n + mirror_p + inverters + buffer


def device_area(sizes):
    """Resistor bodies and MOS gates together, in um2, without heads or spacing."""
    return resistor_area(sizes) + gate_area(sizes)


# ------------------------------------------------------------------------------
# Frequency estimate
# ------------------------------------------------------------------------------

def stage_capacitance(sizes):
    """Gate load of one stage on the one before, in farads.

    The drain junctions are left out. In the simulated ring they are offset
    by the charge of the starved source node, which is dumped on the output
    as each inverter turns on.
    """
    area = (sizes["stage_n_w_um"] + sizes["stage_p_w_um"]) * sizes["stage_l_um"]
    return COX_F_PER_UM2 * area


def bias_current(units, unit_ohm=UNIT_OHM, vref=VREF_V, vgs=BIAS_VGS_V):
    return (vref - vgs) / (units * unit_ohm)


def frequency(current, stages, capacitance, swing=SWING_V):
    """Each of the 2 N edges of a period slews C over half the swing at I,
    so f = I / (N C V)."""
    if not (current > 0 and capacitance > 0 and swing > 0) or stages < 1:
        raise RingError("the estimate needs a positive current, capacitance, swing and stage count")
    return current / (stages * capacitance * swing)


def estimate(sizes, unit_ohm=UNIT_OHM):
    """Hand estimate of the frequency in Hz at tt, 27 C and 1.8 V."""
    current = bias_current(sizes["resistor_segments"], unit_ohm)
    return frequency(current, sizes["stages"], stage_capacitance(sizes))
