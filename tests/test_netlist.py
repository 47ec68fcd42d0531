# ==============================================================================
# test_netlist.py  Rendering of the PNP array schematic
# ==============================================================================

import re
from pathlib import Path

import pytest

from tapsor import netlist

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
