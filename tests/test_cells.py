# ==============================================================================
# test_cells.py  Op-amp, start-up and bandgap schematics
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from tapsor import circuit, netlist, simulate, spec

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "bg_por.toml"
CELLS = ("pnp_array", "res_array", "bias", "opamp", "startup", "bandgap")
OWN = set(CELLS)
KIT = re.compile(r"^sky130_fd_pr__(nfet_01v8|pfet_01v8|pnp_05v5_W3p40L3p40|res_high_po_\w+|res_xhigh_po_\w+|cap_mim_m3_1)$")
SPEC = spec.load(ROOT / "specs" / "bg_por.toml")


def design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def rendered(tmp_path, text=None):
    path = DESIGN
    if text is not None:
        path = tmp_path / "design.toml"
        path.write_text(text)
    netlist.render(path, tmp_path / "build")
    return {cell: (tmp_path / "build" / "cells" / f"{cell}.spice").read_text() for cell in CELLS}


def instances(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith(("*", ".", "+"))]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return rendered(tmp_path_factory.mktemp("cells"))


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["bias", "opamp", "startup", "bandgap"])
def test_committed_schematic_is_the_rendered_one(cells, cell):
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == cells[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices_and_own_cells(cells, cell):
    for row in instances(cells[cell]):
        assert row[0][0] == "X", f"{cell}: {row[0]} is not a subcircuit instance"
        model = next(field for field in reversed(row) if "=" not in field)
        assert KIT.match(model) or model in OWN, f"{cell}: {row[0]} uses {model}"


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier(cells, cell):
    assert not re.search(r"\b(m|mult)\s*=", cells[cell], re.IGNORECASE)


@pytest.mark.parametrize("cell", ["opamp", "startup"])
def test_every_mos_has_junctions(cells, cell):
    fets = [row for row in instances(cells[cell]) if "_01v8" in " ".join(row)]
    assert fets
    for row in fets:
        keys = {field.split("=")[0] for field in row if "=" in field}
        assert {"w", "l", "nf", "ad", "as", "pd", "ps"} <= keys, row[0]


def test_no_device_longer_than_the_kit_bins(cells):
    for cell in ("opamp", "startup"):
        for row in instances(cells[cell]):
            values = dict(field.split("=") for field in row if "=" in field)
            if "_01v8" in " ".join(row):
                assert float(values["l"]) <= 20.0 and float(values["w"]) / int(values["nf"]) >= 0.42


def test_bandgap_pins_and_taps(cells):
    text = cells["bandgap"]
    assert ".subckt bandgap vdd vss vref vdrv bg_ready" in text
    assert "Xres vref tap1 e1 tap2 y e2 vss res_array" in text
    assert "Xbias vref ibias vss bias" in text
    assert not re.search(r"^XRB", text, re.M)
    assert "Xamp vdd vss tap1 tap2 ibias gate pbias vdrv opamp" in text
    assert "Xstart vdd vss vref gate pbias bg_ready startup" in text


def test_series_stack_names_and_nodes():
    lines = circuit.fet_series("XP1_2", "a1", "pbias", "vdd", "vdd", "pfet", 6, 20, 2).splitlines()
    assert [line.split()[:5] for line in lines] == [
        ["XP1_2_1", "a1", "pbias", "p1_2_1", "vdd"],
        ["XP1_2_2", "p1_2_1", "pbias", "vdd", "vdd"],
    ]


def test_repeated_units_follow_the_design(cells):
    sizes = circuit.read(design())
    text = cells["opamp"]
    assert len(re.findall(r"^XNT_\d+ ", text, re.M)) == sizes["opamp"]["tail_units"]
    assert len(re.findall(r"^XC_\d+ ", text, re.M)) == sizes["opamp"]["cap_units"]
    assert len(re.findall(r"^XRB_\d+ ", cells["bias"], re.M)) == sizes["bias"]["resistor_units"]
    assert len(re.findall(r"^XND_\d+ ", cells["startup"], re.M)) == sizes["startup"]["detector_series"]


# ------------------------------------------------------------------------------
# Design sections
# ------------------------------------------------------------------------------

def test_design_file_holds_the_sizes_of_the_writer():
    assert circuit.read(design()) == {name: {key: (float(value) if isinstance(value, float) else value)
                                             for key, value in values.items()}
                                      for name, values in circuit.SECTIONS.items()}
    assert circuit.toml_text() in DESIGN.read_text()


def with_value(text, key, value):
    """The design text with one key's value replaced, or its line removed."""
    pattern = re.compile(rf"^{key}\s*=.*$\n", re.M)
    assert pattern.search(text), key
    return pattern.sub("" if value is None else f"{key} = {value}\n", text, count=1)


@pytest.mark.parametrize("key, value, message", [
    ("pair_w_um", "0", "positive"),
    ("pair_w_um", "-40", "positive"),
    ("pair_w_um", '"40"', "positive"),
    ("tail_units", "2.5", "whole number"),
    ("tail_units", "0", "whole number"),
    ("tail_units", "true", "not a number"),
    ("source_l_um", "20.5", "outside the kit"),
    ("inverter_w_um", "0.41", "below the kit"),
    ("kick_l_um", "20\nkick_fingers = 2", "unknown keys"),
    ("start_w_um", None, "has no start_w_um"),
    ("resistor_units", "0", "whole number"),
    ("resistor_units", '"sixty"', "whole number"),
])
def test_bad_section_fails(tmp_path, key, value, message):
    with pytest.raises(netlist.DesignError, match=message):
        rendered(tmp_path, with_value(DESIGN.read_text(), key, value))


def test_missing_section_fails(tmp_path):
    text = DESIGN.read_text().replace("[startup]", "[start_up]", 1)
    with pytest.raises(netlist.DesignError, match=r"no \[startup\] section"):
        rendered(tmp_path, text)


def test_one_q2_unit_renders(tmp_path):
    text = DESIGN.read_text().replace("n    = 8", "n    = 1", 1)
    cells = rendered(tmp_path, text)
    assert "(1 Q2 units" in cells["bandgap"]


# ------------------------------------------------------------------------------
# Mismatch seed
# ------------------------------------------------------------------------------

def started_vref(tmp_path, seed, name):
    lines = [
        "* VREF of one mismatch sample",
        simulate.header(SPEC.corner("tt"), SPEC.pdk, seed=seed, mismatch=True),
        *((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS),
        "Vdd vdd 0 {vdd}",
        "Xdut vdd 0 vref vref bg_ready bandgap",
        ".nodeset v(vref)=1.23",
        ".control",
        "tran 50n 40u",
        "let last = v(vref)[length(v(vref)) - 1]",
        'echo "vref = $&last"',
        ".endc",
        ".end",
    ]
    return simulate.run("\n".join(lines) + "\n", tmp_path / name, "seed", expect=["vref"])["vref"]


def test_option_seed_sets_the_mismatch_draw(tmp_path):
    first = started_vref(tmp_path, 7, "first")
    again = started_vref(tmp_path, 7, "again")
    other = started_vref(tmp_path, 8, "other")
    assert 1.0 < first < 1.4
    assert again == first
    assert abs(other - first) > 1e-5
