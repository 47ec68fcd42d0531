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
    for name in ("cells/pnp_array.spice", "cells/res_array.spice", "cells/opamp.spice",
                 "cells/startup.spice", "cells/bandgap.spice",
                 "layout/pnp_array.params.tcl", "layout/res_array.params.tcl"):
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
