# ==============================================================================
# test_netlist.py  Rendering of the array schematics
# ==============================================================================

import re
from pathlib import Path

import pytest

from tapsor import circuit, netlist, res_pattern

ROOT = Path(__file__).resolve().parents[1]
DEVICE = netlist.PNP_DEVICE


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_committed_schematic_is_the_rendered_one():
    rendered = netlist.render_pnp_array(8)
    assert (ROOT / "cells" / "pnp_array.spice").read_text() == rendered


@pytest.mark.parametrize("q2_units", [1, 8])
def test_units_are_repeated_instances(q2_units):
    rows = instances(netlist.render_pnp_array(q2_units))
    assert len(rows) == 25
    assert all(row[-1] == DEVICE and len(row) == 5 for row in rows)
    assert [row[3] for row in rows].count("e1") == 1
    assert [row[3] for row in rows].count("e2") == q2_units
    assert all(row[1:3] == ["vss", "vss"] for row in rows)


def test_no_multiplier():
    text = netlist.render_pnp_array(8)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def test_header_names_the_generator():
    assert "Written by tapsor.netlist" in netlist.render_pnp_array(8).splitlines()[1]


@pytest.mark.parametrize("body, message", [
    ("n = 0\n", "does not fit"),
    ("n = 9\n", "does not fit"),
    ("n = 8.0\n", "must be an integer"),
    ("n = true\n", "must be an integer"),
    ("vdd = 1.8\n", "must be an integer"),
    ('n = 8\npnp = "sky130_fd_pr__pnp_05v5_W0p68L0p68"\n', "drawn for"),
    ("n = [8\n", "not valid TOML"),
])
def test_bad_design_fails(tmp_path, body, message):
    path = tmp_path / "design.toml"
    path.write_text(body)
    with pytest.raises(netlist.DesignError, match=message):
        netlist.read_design(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(netlist.DesignError, match="no such file"):
        netlist.read_design(tmp_path / "absent.toml")
    assert netlist.main([str(tmp_path / "absent.toml"), str(tmp_path / "out")]) == 1


# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

DESIGN = ROOT / "designs" / "bg_por.toml"
RESISTOR_NETS = {
    "R1a": {"vref", "tap1"},
    "R1b": {"tap1", "e1"},
    "R2a": {"vref", "tap2"},
    "R2b": {"tap2", "y"},
    "R3":  {"y", "e2"},
}


def resistor_schematic(path=DESIGN):
    design = netlist.read_design(path)
    resistors = netlist.read_resistors(path, design)
    pattern = res_pattern.pattern_for(resistors)
    return resistors, pattern, netlist.render_res_array(resistors, pattern)


def write_design(path, core="a = 14\nb = 138\ntap_units = 34\n", resistor=None):
    if resistor is None:
        resistor = 'device = "sky130_fd_pr__res_high_po_2p85"\nwidth_um = 2.85\nlength_um = 16.0\n'
    path.write_text(f"n = 8\n[core]\n{core}[resistor]\n{resistor}\n" + circuit.toml_text())
    return path


def test_committed_resistor_schematic_is_the_rendered_one():
    _, _, text = resistor_schematic()
    assert (ROOT / "cells" / "res_array.spice").read_text() == text


def test_resistor_units_are_repeated_instances():
    resistors, pattern, text = resistor_schematic()
    rows = instances(text)
    assert len(rows) == sum(len(row) for row in pattern)
    for row in rows:
        assert len(row) == 6
        assert row[3:] == ["vss", resistors.device, f"l={resistors.length_um:g}"]
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert ".subckt res_array vref tap1 e1 tap2 y e2 vss" in text.splitlines()


def test_resistor_chains_have_the_design_counts():
    resistors, _, text = resistor_schematic()
    rows = instances(text)
    for name, count in resistors.counts.items():
        chain = [row for row in rows if re.fullmatch(f"X{name}_\\d+", row[0])]
        assert len(chain) == count, name

        # the units form one series chain between the resistor's two ports
        degree = {}
        for row in chain:
            for node in row[1:3]:
                degree[node] = degree.get(node, 0) + 1
        ends = {node for node, seen in degree.items() if seen == 1}
        assert ends == RESISTOR_NETS[name], name
        assert all(seen == 2 for node, seen in degree.items() if node not in ends), name
        assert "vss" not in degree


def test_dummies_are_on_vss_only():
    _, pattern, text = resistor_schematic()
    rows = instances(text)
    dummies = [row for row in rows if re.fullmatch(r"XD\d+", row[0])]
    assert len(dummies) == sum(row.count(res_pattern.DUMMY) for row in pattern)
    assert all(row[1:4] == ["vss", "vss", "vss"] for row in dummies)
    assert all(row[1:3] != ["vss", "vss"] for row in rows if row not in dummies)


def test_resistor_header_names_the_generator():
    _, _, text = resistor_schematic()
    assert "Written by tapsor.netlist" in text.splitlines()[1]


def test_layout_parameters_carry_the_pattern(tmp_path):
    resistors, pattern, _ = resistor_schematic()
    text = netlist.render_res_params(resistors, pattern, tmp_path / "gds")
    assert text.startswith("# Written by tapsor.netlist")
    assert f"set device       {resistors.device}\n" in text
    assert f"set length       {resistors.length_um:g}\n" in text
    rows = re.search(r"set pattern \{\n(.*)\n\}", text, re.DOTALL).group(1).splitlines()
    assert [row.strip()[1:-1].split() for row in rows] == pattern


def test_layout_parameters_carry_the_tracks(tmp_path):
    resistors, pattern, _ = resistor_schematic()
    text = netlist.render_res_params(resistors, pattern, tmp_path / "gds")
    assert "set track_order  {R1b R2b R1a R2a R3}\n" in text
    assert "set track_widths {R1a 0.4 R1b 0.4 R2a 0.4 R2b 0.4 R3 0.6}\n" in text
    assert "set metal4_cover {R1b {R1b} R2b {R2b} R3 {R1a R2a R3}}\n" in text
    assert "set lane_widths  {R1a 0.4 R1b 0.8 R2a 0.4 R2b 0.8 R3 1.2}\n" in text
    assert "set outer_lane   R3\n" in text
    assert "set track_space  0.3\n" in text
    assert "set body_clear   0.2\n" in text


def test_render_writes_every_cell(tmp_path):
    assert netlist.main([str(write_design(tmp_path / "design.toml")), str(tmp_path / "out")]) == 0
    for name in ("cells/pnp_array.spice", "cells/res_array.spice", "cells/bias.spice", "cells/opamp.spice",
                 "cells/startup.spice", "cells/ring.spice", "cells/bandgap.spice",
                 "layout/pnp_array.params.tcl", "layout/res_array.params.tcl",
                 "layout/bias.params.tcl", "layout/startup.params.tcl", "layout/ring.params.tcl"):
        assert (tmp_path / "out" / name).stat().st_size > 0


@pytest.mark.parametrize("core, resistor, message", [
    ("a = 13\nb = 138\ntap_units = 34\n", None, "odd"),
    ("a = 14\nb = 138\ntap_units = 138\n", None, "less than b"),
    ("a = 14\nb = 138\n", None, "tap_units"),
    (None, 'device = "sky130_fd_pr__res_high_po_2p85"\nwidth_um = 2.0\nlength_um = 16.0\n', "not a width"),
    (None, 'device = "sky130_fd_pr__res_high_po_2p85"\nwidth_um = 2.85\nlength_um = 0.0\n', "below"),
    (None, 'device = "sky130_fd_pr__res_high_po_2p85"\nwidth_um = 2.85\n', "length_um"),
])
def test_bad_resistor_design_fails(tmp_path, capsys, core, resistor, message):
    path = write_design(tmp_path / "design.toml", **({"core": core} if core else {}), resistor=resistor)
    with pytest.raises(netlist.DesignError, match=message):
        netlist.read_resistors(path, netlist.read_design(path))
    assert netlist.main([str(path), str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out" / "cells" / "res_array.spice").exists()


def test_design_without_resistor_tables_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("n = 8\n")
    assert netlist.main([str(path), str(tmp_path / "out")]) == 1


# ------------------------------------------------------------------------------
# Bias string and start-up layout parameters
# ------------------------------------------------------------------------------

def sections(path=DESIGN):
    return netlist.read_circuit(path, netlist.read_design(path))


def tcl_values(text):
    """The set commands of a parameter file, each value as written."""
    values = {}
    for line in text.splitlines():
        if line.startswith("set "):
            _, key, value = line.split(maxsplit=2)
            values[key] = value
    return values


def resized(tmp_path, section=None, **changes):
    """The design with changed keys, looked up in one section when it is named,
    because [bias] and [ring] share resistor_l_um."""
    text = DESIGN.read_text()
    start, end = 0, len(text)
    if section:
        start = text.index(f"\n[{section}]\n")
        end = text.find("\n[", start + 1)
        if end < 0:
            end = len(text)
    block = text[start:end]
    for key, value in changes.items():
        block, count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", block, flags=re.M)
        assert count == 1, key
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + block + text[end:])
    return path


def test_startup_parameters_carry_every_size(tmp_path):
    sizes = sections()["startup"]
    values = tcl_values(netlist.render_startup_params(sizes, tmp_path / "gds"))
    assert values["out_dir"] == str(tmp_path / "gds")
    assert values["pullup_device"] == circuit.PULLUP_RESISTOR
    assert set(sizes) <= set(values)
    for key, value in sizes.items():
        assert float(values[key]) == value, key
    assert values["pullup_units"] == "8" and values["pullup_l_um"] == "80"


def test_resized_startup_changes_the_parameters(tmp_path):
    path = resized(tmp_path, pullup_units=7, detector_l_um=6, inverter_w_um=0.84)
    assert netlist.main([str(path), str(tmp_path / "out")]) == 0
    values = tcl_values((tmp_path / "out" / "layout" / "startup.params.tcl").read_text())
    assert (values["pullup_units"], values["detector_l_um"], values["inverter_w_um"]) == ("7", "6", "0.84")
    assert values["start_l_um"] == "20"


def test_bias_schematic_has_the_design_count():
    sizes = sections()["bias"]
    text = netlist.render_bias(sizes)
    rows = instances(text)
    chain = [row for row in rows if re.fullmatch(r"XRB_\d+", row[0])]
    dummies = [row for row in rows if re.fullmatch(r"XD_\d+", row[0])]
    assert len(chain) == sizes["resistor_units"] == 30
    assert len(dummies) == 2 * netlist.bias_rows(30, 20.0) == 2
    assert all(row[3:] == ["vss", circuit.BIAS_RESISTOR, "l=20"] for row in rows)
    assert all(row[1:3] == ["vss", "vss"] for row in dummies)
    assert chain[0][1] == "vref" and chain[-1][2] == "ibias"
    assert all(chain[k][2] == chain[k + 1][1] for k in range(len(chain) - 1))
    assert ".subckt bias vref ibias vss" in text.splitlines()
    assert "Written by tapsor.netlist" in text.splitlines()[1]
    assert (ROOT / "cells" / "bias.spice").read_text() == text


def test_resized_bias_redraws(tmp_path):
    path = resized(tmp_path, "bias", resistor_units=62, resistor_l_um=15)
    assert netlist.main([str(path), str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "cells" / "bias.spice").read_text()
    assert len(re.findall(r"^XRB_\d+ ", text, re.M)) == 62
    assert len(re.findall(r"^XD_\d+ vss vss vss ", text, re.M)) == 4
    values = tcl_values((tmp_path / "out" / "layout" / "bias.params.tcl").read_text())
    assert (values["units"], values["rows"], values["length"]) == ("62", "2", "15")
    assert values["device"] == circuit.BIAS_RESISTOR


# Rows are the divisor of the count whose block is nearest to square, so
# the best may be the first divisor, a later one, or the only one.
@pytest.mark.parametrize("units, length, rows", [
    (4, 20.0, 1),
    (60, 20.0, 2),
    (60, 1.0, 3),
    (61, 20.0, 1),
    (2, 20.0, 1),
])
def test_bias_rows_nearest_square(units, length, rows):
    assert netlist.bias_rows(units, length) == rows


def test_bias_rows_keep_two_units_a_row():
    for units in range(2, 40):
        rows = netlist.bias_rows(units, 0.5)
        assert units % rows == 0 and units // rows >= 2


def test_ring_parameters_carry_every_size(tmp_path):
    sizes = sections()["ring"]
    values = tcl_values(netlist.render_ring_params(sizes, tmp_path / "gds"))
    assert values["out_dir"] == str(tmp_path / "gds")
    assert values["device"] == "sky130_fd_pr__res_high_po_0p35"
    assert (values["rows"], values["pitch"], values["channel"]) == ("1", "0.83", "2")
    assert set(sizes) <= set(values)
    for key, value in sizes.items():
        assert float(values[key]) == value, key


# Shorter units fold the string into two rows, with a dummy at each end of
# both in the schematic.
@pytest.mark.parametrize("length, rows", [(22, 1), (10, 2)])
def test_resized_ring_folds_its_string(tmp_path, length, rows):
    path = resized(tmp_path, "ring", resistor_l_um=length)
    assert netlist.main([str(path), str(tmp_path / "out")]) == 0
    values = tcl_values((tmp_path / "out" / "layout" / "ring.params.tcl").read_text())
    assert (values["rows"], values["resistor_l_um"]) == (str(rows), str(length))
    text = (tmp_path / "out" / "cells" / "ring.spice").read_text()
    assert len(re.findall(rf"^XD_\d+ vss vss vss sky130_fd_pr__res_high_po_0p35 l={length}$", text, re.M)) == 2 * rows
    assert len(re.findall(r"^XD_\d+ ", text, re.M)) == 2 * rows


@pytest.mark.parametrize("stages", [4, 1])
def test_ring_parameters_of_a_bad_ring_fail(tmp_path, stages):
    with pytest.raises(netlist.DesignError, match="must be odd"):
        netlist.render_ring_params(dict(sections()["ring"], stages=stages), tmp_path)


def test_missing_bias_section_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace("[bias]", "[bias_string]", 1))
    assert netlist.main([str(path), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "layout" / "bias.params.tcl").exists()
# Op-amp layout parameters
# ------------------------------------------------------------------------------

def opamp_sizes(**changes):
    sizes = dict(circuit.OPAMP)
    sizes.update(changes)
    return sizes


def slots(rows, name):
    return [slot for region in rows.values() for row in region for slot in row if slot[0] == name]


def centroid(rows, name):
    """Mean row and slot index of a device's fingers over the matched rows."""
    points = []
    for region in rows.values():
        for row_index, row in enumerate(region):
            for slot_index, slot in enumerate(row):
                if slot[0] == name:
                    points += [(row_index, slot_index)] * slot[4]
    return tuple(sum(axis) / len(points) for axis in zip(*points))


def test_params_hold_the_design_sizes():
    rows = netlist.opamp_rows(opamp_sizes())
    pair = slots(rows, "XN1")
    assert sum(slot[4] for slot in pair) == 16 and {slot[2:4] for slot in pair} == {(5.0, 9.0)}
    assert sum(slot[2] for slot in slots(rows, "XN3")) == 8.0
    assert [slot[5] for slot in slots(rows, "XP1")] == [("a1", "-", "vdd"), ("vdd", "-", "a1")]
    driver = slots(rows, "XPD")
    assert driver[0][2:5] == (5.0, 2.0, 8)

    text = netlist.render_opamp_params(opamp_sizes(), "build/gds")
    assert "Written by tapsor.netlist" in text.splitlines()[0]
    assert "set mim          {sky130_fd_pr__cap_mim_m3_1 30 30 4 3}" in text
    assert "set zero         {sky130_fd_pr__res_high_po_0p35 20 2}" in text
    assert text.count("{XN1 nfet 5 9 2 {tail a1 tail} inp}") == 8


def test_resized_design_changes_the_params():
    before = netlist.render_opamp_params(opamp_sizes(), "gds")
    after = netlist.render_opamp_params(
        opamp_sizes(pair_w_um=96.0, pair_fingers=12, source_units=3, cap_units=6, zero_units=3), "gds")
    assert after != before
    assert after.count("{XN1 nfet 8 9 2 {tail a1 tail} inp}") == 6
    assert "sky130_fd_pr__cap_mim_m3_1 30 30 3 2}" in after
    assert "sky130_fd_pr__res_high_po_0p35 20 3}" in after
    assert after.count("XP2 pfet 10 12 2") == 3


@pytest.mark.parametrize("changes", [
    {},
    {"pair_fingers": 12},
    pytest.param({"source_units": 3}, marks=pytest.mark.xfail(
        strict=True, reason="three source units a side cannot share a centroid in one row")),
])
def test_matched_devices_share_a_centroid(changes):
    rows = netlist.opamp_rows(opamp_sizes(**changes))
    for first, second in (("XN1", "XN2"), ("XN3", "XN4")):
        assert centroid(rows, first) == pytest.approx(centroid(rows, second))
    assert centroid(rows, "XP1")[1] == pytest.approx(centroid(rows, "XP2")[1])


def test_matched_devices_lie_between_dummies():
    rows = netlist.opamp_rows(opamp_sizes())
    matched_rows = 0
    for row in rows["nmos"] + rows["pmos"]:
        places = [k for k, slot in enumerate(row) if slot[0] in ("XN1", "XN2", "XN3", "XN4", "XP1", "XP2")]
        if not places:
            continue
        matched_rows += 1
        for end in (row[places[0] - 1], row[places[-1] + 1]):
            rail = end[5][0]
            assert end[0] == "D" and set(end[5]) | {end[6]} == {rail}
    assert matched_rows == 6


def test_schematic_dummies_follow_the_rows():
    sizes = opamp_sizes()
    text = netlist.render_opamp(sizes)
    dummies = [row for row in instances(text) if re.fullmatch(r"XD[NP]_\d+", row[0])]
    assert len(dummies) == len(slots(netlist.opamp_rows(sizes), "D")) == 12
    for row in dummies:
        rail = "vss" if row[0].startswith("XDN") else "vdd"
        assert row[1:5] == [rail] * 4


@pytest.mark.parametrize("changes, message", [
    ({"pair_fingers": 15}, "must be even"),
    ({"pair_w_um": 0.41 * 16}, "below the kit"),
    ({"driver_w_um": 0.41 * 8}, "below the kit"),
])
def test_unbuildable_rows_fail(changes, message):
    with pytest.raises(netlist.DesignError, match=message):
        netlist.opamp_rows(opamp_sizes(**changes))


def test_fingers_at_the_kit_width_pass():
    rows = netlist.opamp_rows(opamp_sizes(pair_w_um=0.42 * 16, driver_w_um=0.42 * 8))
    assert [slot[2] for slot in slots(rows, "XN1")] == pytest.approx([0.42] * 8)


@pytest.mark.parametrize("units, grid", [(8, (4, 2)), (6, (3, 2)), (7, (1, 7)), (4, (4, 1))])
def test_mim_grid(units, grid):
    assert netlist.mim_grid(units) == grid
