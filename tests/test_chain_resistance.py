# ==============================================================================
# test_chain_resistance.py  Tests of the chain wiring resistance check
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "chain_resistance.py"
LAYOUT_SCRIPT = ROOT / "layout" / "res_array.tcl"
DESIGN = ROOT / "designs" / "bg_por.toml"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import chain_cases  # noqa: E402
import matching_runs  # noqa: E402
import res_cases  # noqa: E402
import res_patches  # noqa: E402
from sky130_layers import POLY, POLY_RES  # noqa: E402

spec = importlib.util.spec_from_file_location("chain_resistance", SCRIPT)
chain_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_resistance)

MeasureError = chain_resistance.MeasureError
CHAIN_NAMES = ("R1a", "R1b", "R2a", "R2b", "R3")
COUNTS = chain_cases.COUNTS
UNIT = chain_cases.UNIT


def run(*arguments, cwd=ROOT, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=cwd, env=env,
    )
    assert "Traceback" not in result.stderr, result.stderr
    return result


def by_name(chains):
    return {chain.name: chain for chain in chains}


def errors_of(text):
    return chain_resistance.ratio_errors(chain_resistance.measure(text, COUNTS), UNIT)


@pytest.fixture
def design(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(chain_cases.design_text())
    return path


def fake_extraction(monkeypatch, spice):
    monkeypatch.setattr(chain_resistance, "extract_even", lambda *arguments: (spice, "", ""))


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_hand_network_wiring():
    chains = by_name(chain_resistance.measure(chain_cases.hand_text(), COUNTS))
    assert list(chains) == ["R1a", "R1b", "R2a", "R2b", "R3"]
    for name, ohms in chain_cases.HAND_OHMS.items():
        assert chains[name].ohms == pytest.approx(ohms, rel=1e-9, abs=0)
        assert chains[name].count == COUNTS[name]


def test_hand_network_report():
    chains = chain_resistance.measure(chain_cases.hand_text(), COUNTS)
    errors = chain_resistance.ratio_errors(chains, UNIT)
    # R2/R3: (6020 / 2009) / 3 - 1, and R1/R2: 6016 / 6020 - 1
    assert errors["R2/R3"] == pytest.approx(100 * (6020 / 2009 / 3 - 1), rel=1e-9)
    assert errors["R1/R2"] == pytest.approx(100 * (6016 / 6020 - 1), rel=1e-9)
    passed, summary = chain_resistance.judge(errors)
    assert not passed
    assert summary == "R2/R3 error -0.1161 %, R1/R2 error -0.0664 %, limit 0.10 %"
    assert chain_resistance.table(chains, UNIT).splitlines() == [
        "chain   units  wiring_ohm  share_pct",
        "R1a         4      10.000     0.2500",
        "R1b         2       6.000     0.3000",
        "R2a         4      12.500     0.3125",
        "R2b         2       7.500     0.3750",
        "R3          2       9.000     0.4500",
    ]


def test_netlist_order_does_not_matter():
    builder = chain_cases.hand()
    forward = by_name(chain_resistance.measure(builder.text(), COUNTS))
    builder.devices.reverse()
    builder.resistors.reverse()
    backward = by_name(chain_resistance.measure(builder.text(), COUNTS))
    for name in forward:
        assert backward[name].ohms == pytest.approx(forward[name].ohms, rel=1e-12)
        assert {device[1:3] for device in backward[name].devices} == {device[1:3] for device in forward[name].devices}


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", ["R2/R3", "R1/R2"])
@pytest.mark.parametrize("error, expected", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_ratio_limit(ratio, error, expected):
    targets = {"R2/R3": 0.0, "R1/R2": 0.0, ratio: error}
    errors = errors_of(chain_cases.uniform_text(chain_cases.wiring_for(targets["R2/R3"], targets["R1/R2"])))
    for name, target in targets.items():
        assert errors[name] == pytest.approx(target, abs=1e-9)
    passed, summary = chain_resistance.judge(errors)
    assert passed is expected, summary


# Each ratio fails on its own, whichever of the two is the larger.
@pytest.mark.parametrize("r23, r12", [(0.30, 0.05), (0.05, 0.30), (-0.30, 0.05), (0.05, -0.30)])
def test_either_ratio_fails_alone(r23, r12):
    errors = errors_of(chain_cases.uniform_text(chain_cases.wiring_for(r23, r12, w3=20.0)))
    passed, summary = chain_resistance.judge(errors)
    assert not passed
    assert summary == f"R2/R3 error {r23:+.4f} %, R1/R2 error {r12:+.4f} %, limit 0.10 %"


# ------------------------------------------------------------------------------
# Broken netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(chain_cases.BROKEN))
def test_broken_netlist_fails(name):
    with pytest.raises(MeasureError) as caught:
        chain_resistance.measure(chain_cases.broken(name), COUNTS)
    assert chain_cases.BROKEN[name] in str(caught.value)


def test_broken_netlist_fails_the_command(tmp_path, monkeypatch, capsys, design):
    fake_extraction(monkeypatch, chain_cases.broken("open chain"))
    code = chain_resistance.main(["open.gds", "--work", str(tmp_path), "--design", str(design)])
    assert code == 1
    assert capsys.readouterr().out.splitlines() == [
        "open.gds: FAIL the chain from vref ends open at a_r1a_1, after X1"]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, design):
    gds = tmp_path / "absent.gds"
    result = run(gds, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: file not found"]


def test_garbled_gds_fails(tmp_path, design):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    result = run(gds, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.startswith(f"{gds}: FAIL {gds}: cannot read layout")


def test_gds_without_array_fails(tmp_path, design):
    gds = res_cases.write_res_array(tmp_path / "other.gds")
    result = run(gds, "--work", tmp_path / "work", "--design", design, "--top", "pnp_array")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: no cell pnp_array"]


def test_magic_missing_fails(tmp_path, design):
    gds = res_cases.write_res_array(tmp_path / "res_array.gds")
    (tmp_path / "bin").mkdir()
    env = dict(os.environ, PATH=str(tmp_path / "bin"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--work", str(tmp_path / "work"),
                             "--design", str(design)], capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "FAIL cannot run Magic" in result.stdout


def test_magic_without_netlist_fails(tmp_path, design):
    gds = res_cases.write_res_array(tmp_path / "res_array.gds")
    magic = tmp_path / "bin" / "magic"
    magic.parent.mkdir()
    magic.write_text("#!/bin/sh\necho 'EXTRACTION FINISHED'\n")
    magic.chmod(0o755)
    env = dict(os.environ, PATH=f"{magic.parent}{os.pathsep}{os.environ['PATH']}")
    result = run(gds, "--work", tmp_path / "work", "--design", design, env=env)
    assert result.returncode == 1
    assert "FAIL Magic wrote no" in result.stdout


# Magic extracts the stand-in array of the matching tests, whose thin tracks
# put far more wiring on the chains than the kit's units allow.
def test_drawn_open_chain_fails(tmp_path, design):
    gds = res_cases.write_res_array(tmp_path / "res_array.gds", cuts=[("3", 0)])
    result = run(gds, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith(f"{gds}: FAIL the chain from y ends open at ")


def test_drawn_thin_tracks_fail(tmp_path, design):
    gds = res_cases.write_res_array(tmp_path / "res_array.gds")
    result = run(gds, "--work", tmp_path / "work", "--design", design)
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert [line.split()[:2] for line in lines[1:6]] == [[name, str(COUNTS[name])] for name in COUNTS]
    assert lines[-1].startswith(f"{gds}: FAIL R2/R3 error ")


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, content, message", [
    ("missing",        None,                                       "cannot read (No such file or directory)"),
    ("garbled",        "[core\na = = 2\n",                          "not TOML"),
    ("binary",         b"\xff\xfe [core]",                         "not TOML"),
    ("no core",        "[resistor]\nunit_ohm = 1000\n",            "has no [core] table"),
    ("no resistor",    "[core]\na = 2\nb = 6\ntap_units = 2\n",    "has no [resistor] table"),
    ("unit zero",      chain_cases.design_text(unit_ohm=0),        "[resistor] unit_ohm must be a finite positive number, not 0"),
    ("unit nan",       chain_cases.design_text(unit_ohm="nan"),    "[resistor] unit_ohm must be a finite positive number, not nan"),
    ("unit string",    chain_cases.design_text(unit_ohm='"1k"'),   "[resistor] unit_ohm must be a finite positive number, not '1k'"),
    ("unit true",      chain_cases.design_text(unit_ohm="true"),   "[resistor] unit_ohm must be a finite positive number, not True"),
    ("tap too long",   chain_cases.design_text(b=6, tap_units=6),  "[core] b (6) must exceed tap_units (6)"),
])
def test_bad_design_fails(tmp_path, name, content, message):
    design = tmp_path / "design.toml"
    if isinstance(content, bytes):
        design.write_bytes(content)
    elif content is not None:
        design.write_text(content)
    result = run(tmp_path / "any.gds", "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith(f"{tmp_path / 'any.gds'}: FAIL design {design} {message}")
    assert result.stderr == ""


def test_design_counts_are_used(tmp_path, monkeypatch, capsys):
    design = tmp_path / "design.toml"
    design.write_text(chain_cases.design_text(a=4))
    fake_extraction(monkeypatch, chain_cases.uniform_text(chain_cases.GOOD_WIRING))
    code = chain_resistance.main(["good.gds", "--work", str(tmp_path), "--design", str(design)])
    assert code == 1
    assert capsys.readouterr().out.splitlines() == [
        "good.gds: FAIL R3: 2 units in the layout against 4 in the design"]


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    [],
    ["--cross-check"],
    ["--schematic", "cells/res_array.spice"],
    ["--extracted", "build/extracted/res_array.spice"],
], ids=["no design", "cross-check alone", "schematic alone", "extracted alone"])
def test_bad_arguments(tmp_path, design, arguments):
    if arguments:
        arguments = ["--design", design, *arguments]
    result = run(tmp_path / "any.gds", "--work", tmp_path / "work", *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "chain_resistance.py: error:" in result.stderr


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_reports_good_network(tmp_path, monkeypatch, capsys, design):
    fake_extraction(monkeypatch, chain_cases.uniform_text(chain_cases.GOOD_WIRING))
    code = chain_resistance.main(["good.gds", "--work", str(tmp_path), "--design", str(design)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, lines
    assert lines[0] == "chain   units  wiring_ohm  share_pct"
    assert lines[5] == "R3          2       4.000     0.2000"
    assert lines[-1] == "good.gds: PASS R2/R3 error +0.0000 %, R1/R2 error +0.0000 %, limit 0.10 %"
    assert (tmp_path / "chain_resistance.txt").read_text().splitlines()[-1] == lines[-1].split("PASS ")[1]


def test_crash_gives_one_fail_line(tmp_path, monkeypatch, capsys, design):
    def crash(*arguments):
        raise RuntimeError("table broke\nsecond line")

    fake_extraction(monkeypatch, chain_cases.hand_text())
    monkeypatch.setattr(chain_resistance, "measure", crash)
    code = chain_resistance.main(["hand.gds", "--work", str(tmp_path), "--design", str(design)])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out.splitlines() == ["hand.gds: FAIL check crashed (RuntimeError: table broke)"]
    assert captured.err == ""


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

@pytest.fixture
def hand_netlists(tmp_path):
    extracted = tmp_path / "extracted.spice"
    schematic = tmp_path / "schematic.spice"
    extracted.write_text(chain_cases.hand_text())
    schematic.write_text(chain_cases.schematic_text())
    return extracted, schematic


def test_ngspice_matches_hand_values(tmp_path, hand_netlists):
    wiring = chain_resistance.ngspice_wiring(*hand_netlists, "res_array", tmp_path)
    assert wiring.keys() == chain_cases.HAND_OHMS.keys()
    for name, ohms in chain_cases.HAND_OHMS.items():
        assert wiring[name] == pytest.approx(ohms, rel=1e-6, abs=0)
    assert (tmp_path / "cross_check" / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"


def test_command_cross_check(tmp_path, monkeypatch, capsys, design, hand_netlists):
    fake_extraction(monkeypatch, chain_cases.hand_text())
    extracted, schematic = hand_netlists
    code = chain_resistance.main(["hand.gds", "--work", str(tmp_path / "work"), "--design", str(design),
                                  "--cross-check", "--schematic", str(schematic), "--extracted", str(extracted)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert "ngspice R3: 9.000 ohm against 9.000 ohm" in lines
    assert sum(line.startswith("ngspice R") for line in lines) == 5
    assert lines[-1] == "hand.gds: FAIL R2/R3 error -0.1161 %, R1/R2 error -0.0664 %, limit 0.10 %"


@pytest.mark.parametrize("factor, expected", [(1.101, 1), (1.099, 0), (0.899, 1), (0.901, 0)])
def test_cross_check_limit(tmp_path, monkeypatch, capsys, design, factor, expected):
    fake_extraction(monkeypatch, chain_cases.uniform_text(chain_cases.GOOD_WIRING))
    wiring = dict(chain_cases.GOOD_WIRING, R2b=chain_cases.GOOD_WIRING["R2b"] * factor)
    monkeypatch.setattr(chain_resistance, "ngspice_wiring", lambda *arguments: wiring)
    code = chain_resistance.main(["good.gds", "--work", str(tmp_path), "--design", str(design),
                                  "--cross-check", "--schematic", "schematic.spice"])
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == expected, last
    summary = "R2/R3 error +0.0000 %, R1/R2 error +0.0000 %, limit 0.10 %"
    if expected:
        assert last == f"good.gds: FAIL ngspice gives {4.0 * factor:.3f} ohm for R2b; {summary}"
    else:
        assert last == f"good.gds: PASS {summary}"


def test_ngspice_missing_fails(tmp_path, monkeypatch, hand_netlists):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(MeasureError, match="cannot run ngspice"):
        chain_resistance.ngspice_wiring(*hand_netlists, "res_array", tmp_path)


def test_ngspice_error_fails(tmp_path, hand_netlists):
    extracted, schematic = hand_netlists
    extracted.write_text(chain_cases.hand_text().replace(".ends", "Xbad vref tap1 vss nokit_res l=1\n.ends"))
    with pytest.raises(MeasureError, match="ngspice failed on"):
        chain_resistance.ngspice_wiring(extracted, schematic, "res_array", tmp_path)


@pytest.mark.parametrize("which", ["extracted", "schematic"])
def test_cross_check_netlist_missing_fails(tmp_path, hand_netlists, which):
    extracted, schematic = hand_netlists
    {"extracted": extracted, "schematic": schematic}[which].unlink()
    with pytest.raises(MeasureError, match="file not found"):
        chain_resistance.ngspice_wiring(extracted, schematic, "res_array", tmp_path)


def test_cross_check_without_ground_port_fails(tmp_path, hand_netlists):
    extracted, schematic = hand_netlists
    schematic.write_text(chain_cases.schematic_text().replace("e2 vss\n", "e2 gnd\n", 1))
    with pytest.raises(MeasureError, match="port vss not on .subckt res_array"):
        chain_resistance.ngspice_wiring(extracted, schematic, "res_array", tmp_path)


# ------------------------------------------------------------------------------
# Unit bodies
# ------------------------------------------------------------------------------

def evened(tmp_path, **unit):
    source = res_patches.write_unit(tmp_path / "unit.gds", **unit)
    return chain_resistance.even_bodies(source, "unit", tmp_path / "even.gds")


@pytest.mark.parametrize("body_half", [1395, 1425, 1455], ids=["narrower", "equal", "wider"])
@pytest.mark.parametrize("horizontal", [False, True], ids=["vertical", "horizontal"])
def test_body_takes_the_width_of_its_heads(tmp_path, body_half, horizontal):
    gds = evened(tmp_path, body_half=body_half, horizontal=horizontal)
    body = "(-7905,-1425;7905,1425)" if horizontal else "(-1425,-7905;1425,7905)"
    poly = "(-9985,-1425;9985,1425)" if horizontal else "(-1425,-9985;1425,9985)"
    assert res_patches.boxes_of(gds, POLY_RES) == [body]
    assert res_patches.boxes_of(gds, POLY) == [poly]
    assert not (tmp_path / "unit_flat.gds").exists()


# The body is cut to the narrower head, whichever end that is.
@pytest.mark.parametrize("head_halves", [(1425, 1400), (1400, 1425)])
def test_unequal_heads_give_the_narrower_width(tmp_path, head_halves):
    gds = evened(tmp_path, head_halves=head_halves)
    assert res_patches.boxes_of(gds, POLY_RES) == ["(-1400,-7905;1400,7905)"]


@pytest.mark.parametrize("unit, message", [
    ({"heads": 1},      "unit: unit body at (0.000, 0.000) um does not sit between two poly heads"),
    ({"heads": 0},      "unit: unit body at (0.000, 0.000) um does not sit between two poly heads"),
    ({"notch": True},   "unit: unit body at (0.150, 0.000) um is not a rectangle"),
], ids=["one head", "no head", "notched body"])
def test_bad_unit_body_fails(tmp_path, unit, message):
    with pytest.raises(MeasureError) as caught:
        evened(tmp_path, **unit)
    assert str(caught.value) == message


@pytest.mark.parametrize("unit", [{"marked": False}, {"heads": 0, "marked": False}], ids=["heads only", "empty"])
def test_layout_without_bodies_fails(tmp_path, unit):
    with pytest.raises(MeasureError, match=r"no unit bodies in unit \(no 66/13"):
        evened(tmp_path, **unit)


# ------------------------------------------------------------------------------
# Built array
# ------------------------------------------------------------------------------

def wiring_of(lines):
    return {fields[0]: float(fields[2]) for fields in map(str.split, lines) if fields and fields[0] in CHAIN_NAMES}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("res_built")
    render = subprocess.run([sys.executable, "-m", "tapsor.netlist", str(DESIGN), str(folder)],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert render.returncode == 0, render.stderr
    magic = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(LAYOUT_SCRIPT)],
        cwd=ROOT, env=dict(os.environ, RES_ARRAY_PARAMS=str(folder / "layout" / "res_array.params.tcl")),
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = folder / "gds" / "res_array.gds"
    assert gds.is_file(), magic.stdout[-2000:]
    result = run(gds, "--work", folder / "work", "--design", DESIGN,
                 "--cross-check", "--schematic", folder / "cells" / "res_array.spice")
    return gds, result


def test_built_array(built):
    gds, result = built
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout
    assert lines[-1].startswith(f"{gds}: PASS R2/R3 error ")
    assert wiring_of(lines).keys() == set(CHAIN_NAMES)
    assert sum(line.startswith("ngspice R") for line in lines) == 5


# Deliberate test bugs: one R2a body 2 % narrower or 2 % longer. The wiring
# stays put, and the matching check judges the unit size.
@pytest.mark.parametrize("name, size", [
    ("body_narrower", "2.790 x 15.810 um (1)"),
    ("body_longer",   "2.850 x 16.130 um (1)"),
])
def test_body_size_leaves_the_wiring(built, tmp_path, name, size):
    gds = res_patches.write_patched(built[0], tmp_path / f"{name}.gds", name)
    result = run(gds, "--work", tmp_path / "work", "--design", DESIGN)
    assert result.returncode == 0, result.stdout
    drawn = wiring_of(built[1].stdout.splitlines())
    patched = wiring_of(result.stdout.splitlines())
    assert patched.keys() == drawn.keys() and len(drawn) == 5
    for chain, ohms in drawn.items():
        assert abs(patched[chain] - ohms) < 1.0, (chain, patched[chain], ohms)

    code, line = matching_runs.check_one("res", gds, "--design", DESIGN)
    assert code == 1
    assert f"FAIL units differ in size: 2.850 x 15.810 um (307), {size}" in line


# Magic's own extraction of the narrower body, without the evened copy,
# takes several ohms off the wiring of R2a.
def test_raw_extraction_moves_with_the_body(built, tmp_path):
    gds = res_patches.write_patched(built[0], tmp_path / "body_narrower.gds", "body_narrower")
    spice_text, _, _ = chain_resistance.extract(gds, "res_array", [], tmp_path / "raw")
    counts = chain_resistance.resistor_counts(DESIGN)
    chains = {chain.name: chain.ohms for chain in chain_resistance.measure(spice_text, counts)}
    drawn = wiring_of(built[1].stdout.splitlines())
    assert drawn["R2a"] - chains["R2a"] > 5.0
