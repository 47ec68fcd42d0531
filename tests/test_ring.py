# ==============================================================================
# test_ring.py  Sizes, schematic and frequency of the deglitch ring
# ==============================================================================

import re
from pathlib import Path

import pytest

import bench_runs
from tapsor import circuit, devices, netlist, ring

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "bg_por.toml"
SPEC = bench_runs.SPEC

# The simulated frequency must lie within this share of the hand estimate,
# so that a factor of 2 in either is caught.
ESTIMATE_SHARE = 0.35


def design_sizes():
    return netlist.read_circuit(DESIGN, netlist.read_design(DESIGN))["ring"]


def close_to_estimate(simulated, estimated):
    return abs(simulated / estimated - 1) <= ESTIMATE_SHARE


# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------

def test_frequency_by_hand():
    # 0.5 uA into 10 fF over 2 V, 5 stages: 0.5e-6 / (5 * 10e-15 * 2) = 5 MHz
    assert ring.frequency(0.5e-6, 5, 10e-15, 2.0) == pytest.approx(5e6)


def test_stage_capacitance_by_hand():
    sizes = dict(ring.SIZES, stage_n_w_um=1.0, stage_p_w_um=2.0, stage_l_um=0.5)
    assert ring.stage_capacitance(sizes) == pytest.approx(1.5 * ring.COX_F_PER_UM2)


@pytest.mark.parametrize("current, stages, capacitance, swing", [
    (0.0, 5, 10e-15, 1.8), (-1e-6, 5, 10e-15, 1.8), (1e-6, 0, 10e-15, 1.8),
    (1e-6, 5, 0.0, 1.8), (1e-6, 5, 10e-15, 0.0),
])
def test_frequency_needs_positive_inputs(current, stages, capacitance, swing):
    with pytest.raises(ring.RingError):
        ring.frequency(current, stages, capacitance, swing)


def test_estimate_of_the_design():
    sizes = design_sizes()
    current = ring.bias_current(sizes["resistor_segments"])
    assert current == pytest.approx(ring.BIAS_CURRENT, rel=0.5 / sizes["resistor_segments"])
    assert ring.estimate(sizes) == pytest.approx(current / (5 * 16.64e-15 * 1.8), rel=1e-6)
    assert 3e6 < ring.estimate(sizes) < 5e6


@pytest.mark.parametrize("simulated, inside", [(3.34e6 * 1.34, True), (3.34e6 * 1.36, False),
                                                (3.34e6 * 0.66, True), (3.34e6 * 0.64, False),
                                                (3.34e6 * 2, False), (3.34e6 / 2, False)])
def test_estimate_bound_catches_a_factor_of_two(simulated, inside):
    assert close_to_estimate(simulated, 3.34e6) is inside


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def test_resistor_segments_by_hand():
    # (1.2345 - 0.685) V at 0.5 uA is 1.099 Mohm, 48.09 units of 22852 ohm
    assert ring.resistor_segments() == 48
    assert ring.resistor_segments(unit_ohm=2 * 22852.0) == 24
    assert ring.resistor_segments(unit_ohm=1944.0) == 565


# Kit figures of res_high_po in the continuous models: body sheet 325 ohm,
# head 345.83 ohm a square, width offsets of the narrow unit, and the body's
# temperature coefficients from 30 C.
SHEET_OHM   = 325.0
HEAD_OHM    = 345.8312
BODY_TC1    = 0.514e-3
BODY_TC2    = 0.122e-5


def unit_ohm_by_hand(length_um, width_um=0.35, temp=27.0):
    width = width_um - 0.001 - 0.0672 * max(0.69 - width_um, 0.0)
    body = SHEET_OHM * (length_um + 0.247) / width
    drift = 1 + BODY_TC1 * (temp - 30) + BODY_TC2 * (temp - 30) ** 2
    return body * drift + HEAD_OHM / (width + 0.1558)


def test_unit_resistance_by_hand():
    # 325 * 22.247 / 0.326 = 22168 ohm of body, 0.998 of it at 27 C, and 718 ohm of heads
    assert ring.UNIT_OHM == pytest.approx(unit_ohm_by_hand(ring.RESISTOR_L_UM), rel=0.01)
    assert ring.UNIT_OHM == pytest.approx(22852.0, rel=0.01)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_unit_resistance_bound_catches_a_factor_of_two(factor):
    assert ring.UNIT_OHM * factor != pytest.approx(unit_ohm_by_hand(ring.RESISTOR_L_UM), rel=0.01)


def test_unit_resistance_against_ngspice(tmp_path):
    curve = devices.resistor_curve(SPEC.corner("tt"), SPEC.pdk, tmp_path / "unit", ring.RESISTOR_W_UM,
                                   ring.RESISTOR_L_UM, temps=(27, 30))
    assert curve[0] == pytest.approx(ring.UNIT_OHM, rel=1e-3)
    assert devices.resistor_device(ring.RESISTOR_W_UM) == ring.RESISTOR_DEVICE


def test_resistor_area_by_hand():
    # 48 bodies of 0.35 um by 22 um
    assert ring.resistor_area(design_sizes()) == pytest.approx(369.6)
    assert ring.resistor_area(design_sizes()) < 2000.0


def test_device_area_by_hand():
    # 7 NMOS of 1 by 4, 6 PMOS of 2 by 4, 10 inverter devices of 1 by 1, 4 buffer devices of 0.42 by 1
    assert ring.gate_area(design_sizes()) == pytest.approx(28.0 + 48.0 + 10.0 + 1.68)
    assert ring.device_area(design_sizes()) == pytest.approx(369.6 + 87.68)
    three = dict(design_sizes(), stages=3)
    assert ring.gate_area(three) == pytest.approx(20.0 + 32.0 + 6.0 + 1.68)


@pytest.mark.parametrize("unit_ohm, vref, vgs", [(0.0, 1.2345, 0.685), (1944.0, 0.6, 0.685),
                                                 (1944.0, 0.685, 0.685)])
def test_resistor_segments_need_a_drop(unit_ohm, vref, vgs):
    with pytest.raises(ring.RingError):
        ring.resistor_segments(unit_ohm=unit_ohm, vref=vref, vgs=vgs)


def test_design_holds_the_sizing_of_the_package():
    assert design_sizes() == ring.size() == circuit.RING


def test_bias_vgs_against_ngspice(tmp_path):
    vgs = devices.nfet_vgs(SPEC.corner("tt"), SPEC.pdk, tmp_path / "vgs", ring.SIZES["mirror_n_w_um"],
                           ring.SIZES["mirror_n_l_um"], ring.BIAS_CURRENT, 27.0)
    assert vgs == pytest.approx(ring.BIAS_VGS_V, abs=0.01)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_committed_schematic_is_the_rendered_one(tmp_path):
    netlist.render(DESIGN, tmp_path)
    assert (tmp_path / "cells" / "ring.spice").read_text() == (ROOT / "cells" / "ring.spice").read_text()


def test_ring_ports_stages_and_devices():
    text = (ROOT / "cells" / "ring.spice").read_text()
    assert re.search(r"^\.subckt ring vdd vss vref clk$", text, re.M)
    sizes = design_sizes()
    assert len(re.findall(r"^XRB_\d+ .* sky130_fd_pr__res_high_po_0p35 l=22$", text, re.M)) == \
        sizes["resistor_segments"]
    for name in ("XPS", "XPI", "XNI", "XNS"):
        assert len(re.findall(rf"^{name}_\d+ ", text, re.M)) == sizes["stages"]
    models = {line.split()[5] if line.startswith(("XN", "XP")) else line.split()[4]
              for line in text.splitlines() if line.startswith("X")}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_0p35"}
    assert " m=" not in text


def test_ring_dummies_are_on_vss_only():
    rows = [line.split() for line in (ROOT / "cells" / "ring.spice").read_text().splitlines()
            if line.startswith("XD_")]
    assert len(rows) == 2 * netlist.bias_rows(48, 22.0) == 2
    assert all(row[1:] == ["vss", "vss", "vss", "sky130_fd_pr__res_high_po_0p35", "l=22"] for row in rows)


def test_ring_closes_on_itself():
    text = (ROOT / "cells" / "ring.spice").read_text()
    last = re.search(r"^XPI_5 (\S+) (\S+) ", text, re.M)
    assert last.groups() == ("s_1", "s_5")


@pytest.mark.parametrize("stages", [4, 1])
def test_even_or_short_ring_fails(stages):
    with pytest.raises(netlist.DesignError, match="must be odd and at least 3"):
        netlist.render_ring(dict(design_sizes(), stages=stages))


def test_resistor_unit_below_the_kit_length_fails():
    with pytest.raises(netlist.DesignError, match="below the kit's 0.51 um"):
        netlist.render_ring(dict(design_sizes(), resistor_l_um=0.50))
    assert "l=0.51\n" in netlist.render_ring(dict(design_sizes(), resistor_l_um=0.51))


# ------------------------------------------------------------------------------
# Bench against the estimate
# ------------------------------------------------------------------------------

def test_simulated_frequency_within_35_percent_of_the_estimate(tmp_path):
    cells = bench_runs.cell_text() + (ROOT / "cells" / "ring.spice").read_text()
    code, figures, message = bench_runs.run_bench(tmp_path, "ring", cells=cells)
    assert code == 0, message
    simulated = figures["freq_mhz"] * 1e6
    estimated = ring.estimate(design_sizes())
    assert close_to_estimate(simulated, estimated), f"{simulated:.4g} Hz against {estimated:.4g} Hz"
    assert figures["idd_ua"] < 2.0
