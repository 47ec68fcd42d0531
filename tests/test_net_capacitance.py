# ==============================================================================
# test_net_capacitance.py  Tests of the net capacitance check
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "net_capacitance.py"
CASES = ROOT / "tests" / "cases" / "capacitance"
PLATES_SCRIPT = CASES / "cap_plates.tcl"

sys.path.insert(0, str(ROOT / "layout"))
from emitter_resistance import MAGICRC  # noqa: E402

spec = importlib.util.spec_from_file_location("net_capacitance", SCRIPT)
net_capacitance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_capacitance)

MeasureError = net_capacitance.MeasureError

# ------------------------------------------------------------------------------
# Hand calculation of the test plates
# ------------------------------------------------------------------------------

# Area (aF/um2) and perimeter (aF/um) figures of metal1 and metal2 over the
# substrate, from the extraction section of the sky130A Magic technology file.
M1_AREA,  M1_FRINGE = 25.78, 40.57
M2_AREA,  M2_FRINGE = 17.50, 37.76
GATE_SIDE, CZ_SIDE  = 20.0, 30.0

GATE_HAND_FF = (GATE_SIDE**2 * M1_AREA + 4 * GATE_SIDE * M1_FRINGE) / 1000
CZ_HAND_FF   = (CZ_SIDE**2 * M2_AREA + 4 * CZ_SIDE * M2_FRINGE) / 1000


def run(*arguments, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT, env=env,
    )
    assert "Traceback" not in result.stderr, result.stderr
    return result


def case(name):
    return CASES / f"{name}.spice"


def measured(name, pairs=None, substrate="vss"):
    pairs = pairs or [net_capacitance.Pair("gate", "vss", 30e-15), net_capacitance.Pair("cz", "vss", 1e-12)]
    capacitors = net_capacitance.read_netlist(case(name), "opamp")
    return {pair.name: pair for pair in net_capacitance.measure(capacitors, pairs, substrate)}


def write_empty_top(path, top="cap_plates"):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell(top)
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, gate_ff, cz_ff", [
    ("opamp_inside",    29.99, 999.9),
    ("opamp_gate_past", 30.01, 999.9),
    ("opamp_cz_past",   29.99, 1000.1),
])
def test_pair_sums(name, gate_ff, cz_ff):
    pairs = measured(name)
    assert pairs["gate-vss"].farads == pytest.approx(gate_ff * 1e-15, rel=1e-9)
    assert pairs["cz-vss"].farads == pytest.approx(cz_ff * 1e-15, rel=1e-9)
    assert pairs["gate-vss"].met is (gate_ff < 30)
    assert pairs["cz-vss"].met is (cz_ff < 1000)


@pytest.mark.parametrize("name, code, verdicts", [
    ("opamp_inside",    0, ("29.990 fF below 30.000 fF", "999.900 fF below 1000.000 fF")),
    ("opamp_gate_past", 1, ("30.010 fF not below 30.000 fF", "999.900 fF below 1000.000 fF")),
    ("opamp_cz_past",   1, ("29.990 fF below 30.000 fF", "1000.100 fF not below 1000.000 fF")),
])
def test_default_pairs_on_command(name, code, verdicts):
    result = run("--netlist", case(name))
    lines = result.stdout.splitlines()
    assert result.returncode == code, result.stdout
    assert lines[-1] == (
        f"{case(name)}: {'PASS' if code == 0 else 'FAIL'} gate-vss {verdicts[0]}, cz-vss {verdicts[1]}"
    )
    assert lines[0].split() == ["pair", "cap_fF", "limit_fF", "margin_fF"]


def test_table():
    pairs = list(measured("opamp_gate_past").values())
    assert net_capacitance.table(pairs).splitlines() == [
        "pair         cap_fF   limit_fF  margin_fF",
        "gate-vss     30.010     30.000     -0.010",
        "cz-vss      999.900   1000.000      0.100",
    ]


@pytest.mark.parametrize("limit, code", [("30.02f", 0), ("30.00f", 1), ("3.0011e-14", 0), ("0.03p", 1)])
def test_pair_option_sets_limit(limit, code):
    result = run("--netlist", case("opamp_gate_past"), "--pair", "gate", "vss", limit)
    assert result.returncode == code, result.stdout
    assert result.stdout.splitlines()[1].split()[0] == "gate-vss"


def test_equal_to_limit_fails():
    pair = net_capacitance.Pair("gate", "vss", 30e-15)
    pair.farads = 30e-15
    assert not pair.met


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def test_pair_in_either_order():
    forward = measured("opamp_inside", [net_capacitance.Pair("gate", "vss", 30e-15)])["gate-vss"].farads
    backward = measured("opamp_inside", [net_capacitance.Pair("vss", "gate", 30e-15)])["vss-gate"].farads
    assert forward == backward == pytest.approx(29.99e-15, rel=1e-9)


def test_only_the_pair_is_summed():
    pairs = measured("opamp_inside", [
        net_capacitance.Pair("gate", "cz", 1e-9),
        net_capacitance.Pair("vdd", "gate", 1e-9),
        net_capacitance.Pair("vdd", "vss", 1e-9),
    ])
    assert pairs["gate-cz"].farads == pytest.approx(4.1e-12, rel=1e-9)
    assert pairs["vdd-gate"].farads == pytest.approx(8.2e-15, rel=1e-9)
    assert pairs["vdd-vss"].farads == pytest.approx(310e-15, rel=1e-9)


def test_substrate_named_vsubs():
    pairs = measured("opamp_vsubs")
    assert pairs["gate-vss"].farads == pytest.approx(30.01e-15, rel=1e-9)
    assert pairs["cz-vss"].farads == pytest.approx(999.9e-15, rel=1e-9)
    assert not pairs["gate-vss"].met


def test_vsubs_beside_vss_adds_to_it():
    pairs = measured("opamp_vss_and_vsubs")
    assert pairs["gate-vss"].farads == pytest.approx(30.01e-15, rel=1e-9)
    assert pairs["cz-vss"].farads == pytest.approx(999.9e-15, rel=1e-9)


def test_vsubs_belongs_to_named_substrate():
    pairs = measured("opamp_vsubs", [net_capacitance.Pair("gate", "gnd", 30e-15)], substrate="gnd")
    assert pairs["gate-gnd"].farads == pytest.approx(30.01e-15, rel=1e-9)
    with pytest.raises(MeasureError, match="no net vss"):
        measured("opamp_vsubs", substrate="gnd")


@pytest.mark.parametrize("pair, missing", [(("cz", "vss"), "cz"), (("gate", "vdd"), "vdd")])
def test_absent_net_fails(pair, missing):
    name = "opamp_no_cz" if missing == "cz" else "opamp_vsubs"
    with pytest.raises(MeasureError, match=f"no net {missing} "):
        measured(name, [net_capacitance.Pair(*pair, 1e-12)])


def test_absent_net_fails_the_command():
    result = run("--netlist", case("opamp_no_cz"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{case('opamp_no_cz')}: FAIL no net cz among the capacitors of the netlist"]


# ------------------------------------------------------------------------------
# Broken netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("opamp_bad_value",    "netlist line 4: capacitor C1, '17.49x' is not a SPICE value"),
    ("opamp_short_line",   "netlist line 4: cannot read the capacitor 'C1 vss gate'"),
    ("opamp_trailing",     "netlist line 3: cannot read the capacitor 'C0 gate vss 12.5f m=2'"),
    ("opamp_continued",    "netlist line 4: continued capacitor line '+ m=2'"),
    ("opamp_negative",     "netlist line 4: capacitor C1 of -2f"),
    ("opamp_stray_text",   "netlist line 4: cannot read '%% 12.5f gate vss'"),
    ("opamp_hierarchical", "netlist is not flat (subcircuits cap_array, opamp)"),
    ("opamp_truncated",    "netlist ends inside subcircuit opamp, no .ends"),
    ("garbled",            "netlist line 1: '%PDF-1.4 no netlist here' outside subcircuit opamp"),
    ("other_cell",         "netlist line 2: subcircuit 'res_array' is not opamp"),
    ("opamp_binary",       "not a text netlist"),
    ("absent",             "cannot read (No such file or directory)"),
])
def test_broken_netlist_fails(name, message):
    with pytest.raises(MeasureError) as caught:
        net_capacitance.read_netlist(case(name), "opamp")
    assert str(caught.value).endswith(message)

    result = run("--netlist", case(name))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{case(name)}: FAIL {caught.value}"]


def test_empty_netlist_fails():
    with pytest.raises(MeasureError, match="no subcircuit opamp"):
        net_capacitance.read_capacitors("", "opamp")


@pytest.mark.parametrize("text, farads", [
    ("12.5f", 12.5e-15), ("0.6p", 0.6e-12), ("1e-12", 1e-12), ("30fF", 30e-15), ("2.5E-15", 2.5e-15),
    ("1.2e-05f", 1.2e-20), ("3meg", 3e6), ("4m", 4e-3), (".5u", 0.5e-6),
])
def test_spice_value(text, farads):
    assert net_capacitance.spice_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1x", "1.2.3f", "nan", "inf", "1e", "1e400", "12.5 f", "1fx"])
def test_spice_value_refused(text):
    with pytest.raises(ValueError):
        net_capacitance.spice_value(text)


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([],                                                         "give either a layout or --netlist"),
    (["x.gds", "--netlist", "x.spice"],                          "give either a layout or --netlist"),
    (["x.gds"],                                                  "a layout needs --work"),
    (["--netlist", "x.spice", "--pair", "gate", "vss", "nan"],   "'nan' is not a SPICE value"),
    (["--netlist", "x.spice", "--pair", "gate", "vss", "0"],     "'0' is not a positive capacitance"),
    (["--netlist", "x.spice", "--pair", "gate", "vss", "-0.03"], "'-0.03' is not a positive capacitance"),
    (["--netlist", "x.spice", "--pair", "gate", "vss", "-30f"],  "expected 3 arguments"),
    (["--netlist", "x.spice", "--pair", "gate", "vss", "30q"],   "'30q' is not a SPICE value"),
    (["--netlist", "x.spice", "--pair", "gate", "gate", "30f"],  "the two nets are the same"),
    (["--netlist", "x.spice", "--pair", "vss", "VSUBS", "30f"],  "the two nets are the same"),
    (["--netlist", "x.spice", "--pair", "gate", "vss", "30f", "--pair", "vss", "gate", "40f"], "given twice"),
    (["--netlist", "x.spice", "--pair", "gate", "vss"],          "expected 3 arguments"),
])
def test_bad_arguments(arguments, message):
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr.splitlines()[-1]


def test_crash_gives_one_fail_line(monkeypatch, capsys):
    def crash(*arguments):
        raise RuntimeError("sum broke\nsecond line")

    monkeypatch.setattr(net_capacitance, "measure", crash)
    code = net_capacitance.main(["--netlist", str(case("opamp_inside"))])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out.splitlines() == [f"{case('opamp_inside')}: FAIL check crashed (RuntimeError: sum broke)"]


# ------------------------------------------------------------------------------
# Layout route failures
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "absent.gds"
    result = run(gds, "--top", "cap_plates", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: file not found"]


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    result = run(gds, "--top", "cap_plates", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert result.stdout.startswith(f"{gds}: FAIL {gds}: cannot read layout")


def test_gds_without_top_fails(tmp_path):
    gds = write_empty_top(tmp_path / "other.gds", top="other")
    result = run(gds, "--top", "opamp", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: no cell opamp"]


def test_magic_missing_fails(tmp_path):
    gds = write_empty_top(tmp_path / "in.gds")
    (tmp_path / "bin").mkdir()
    env = dict(os.environ, PATH=str(tmp_path / "bin"))
    result = run(gds, "--top", "cap_plates", "--work", tmp_path / "work", env=env)
    assert result.returncode == 1
    assert result.stdout.startswith(f"{gds}: FAIL cannot run Magic")


@pytest.mark.parametrize("body", ["exit 1", "echo 'EXTRACTION FINISHED'"], ids=["magic fails", "no netlist"])
def test_magic_failure_fails(tmp_path, body):
    gds = write_empty_top(tmp_path / "in.gds")
    magic = tmp_path / "bin" / "magic"
    magic.parent.mkdir()
    magic.write_text(f"#!/bin/sh\n{body}\n")
    magic.chmod(0o755)
    env = dict(os.environ, PATH=f"{magic.parent}{os.pathsep}{os.environ['PATH']}")
    result = run(gds, "--top", "cap_plates", "--work", tmp_path / "work", env=env)
    assert result.returncode == 1
    expected = "did not finish" if body == "exit 1" else "Magic wrote no"
    assert result.stdout.startswith(f"{gds}: FAIL ") and expected in result.stdout


# ------------------------------------------------------------------------------
# Magic on drawn plates
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap_plates")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(PLATES_SCRIPT)],
        cwd=folder, env=dict(os.environ, CAP_PLATES_DIR=str(folder)),
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = folder / "cap_plates.gds"
    assert gds.is_file(), result.stdout[-2000:]
    return gds


def test_plates_against_hand_calculation(plates, tmp_path):
    work = tmp_path / "work"
    result = run(plates, "--top", "cap_plates", "--work", work,
                 "--pair", "gate", "vss", "30f", "--pair", "cz", "vss", "19f")
    lines = result.stdout.splitlines()
    assert result.returncode == 1, result.stdout

    rows = {line.split()[0]: float(line.split()[1]) for line in lines[1:3]}
    assert rows["gate-vss"] == pytest.approx(GATE_HAND_FF, rel=0.2)
    assert rows["cz-vss"] == pytest.approx(CZ_HAND_FF, rel=0.2)
    assert lines[-1].startswith(f"{plates}: FAIL gate-vss ")
    assert "cz-vss" in lines[-1] and " not below 19.000 fF" in lines[-1]
    assert (work / "net_capacitance.txt").read_text().splitlines()[-1] == lines[-1]
