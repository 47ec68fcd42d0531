# ==============================================================================
# test_chain_resistance_top.py  Tests of the chain wiring check on the top cell
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "chain_resistance.py"
DESIGN = ROOT / "designs" / "bg_por.toml"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import chain_cases  # noqa: E402
import top_cases  # noqa: E402

spec = importlib.util.spec_from_file_location("chain_resistance", SCRIPT)
chain_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_resistance)

MeasureError = chain_resistance.MeasureError
COUNTS = top_cases.COUNTS
UNIT = top_cases.UNIT
Q2_UNITS = top_cases.Q2_UNITS
TOP = top_cases.TOP


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    assert "Traceback" not in result.stderr, result.stderr
    return result


def measure(array_text, top_text):
    return chain_resistance.measure_top(array_text, top_text, COUNTS, Q2_UNITS, TOP)


def errors_of(divider):
    measured, _, _ = measure(divider.array_text(), divider.top_text())
    return chain_resistance.top_errors(measured, UNIT)


@pytest.fixture
def design(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(top_cases.design_text())
    return path


def fake_extraction(monkeypatch, array_text, top_text):
    texts = {"res_array": array_text, TOP: top_text}
    monkeypatch.setattr(chain_resistance, "extract_even", lambda gds, top, work: (texts[top], "", ""))
    monkeypatch.setattr(chain_resistance, "reduce_top", lambda gds, top, out_gds: out_gds)


def command(tmp_path, design, *extra):
    return chain_resistance.main(["top.gds", "--top", TOP, "--work", str(tmp_path / "work"),
                                  "--design", str(design), *extra])


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

HAND_REPORT = [
    "extracted: bandgap flat with res_array, pnp_array and its own shapes, the other cells left out, "
    "and res_array flat on its own, every net of both",
    "ends: from the end unit to the array's pin in res_array and to vref's port or the emitters in bandgap, "
    "so e1 and e2 include the PNP array's own wiring",
    "end       array_ohm    top_ohm  added_ohm",
    "R1 vref       2.100      2.350     +0.250",
    "R1 e1         3.333     31.333    +28.000",
    "R2 vref       2.100      2.350     +0.250",
    "R2 y          1.333      1.333     +0.000",
    "R3 y          1.333      1.333     +0.000",
    "R3 e2         1.333      6.333     +5.000",
    "shared: 0.750 ohm of vref from the port to where R1a and R2a part carries both of their equal currents, "
    "so it is charged once more to each of R1 and R2",
    "resistor  units  array_ohm  added_ohm shared_ohm  total_ohm  share_pct",
    "R1            6     14.500    +28.250      0.750     43.500     0.7250",
    "R2            6     12.500     +0.250      0.750     13.500     0.2250",
    "R3            2      4.000     +5.000      0.000      9.000     0.4500",
    "inner wiring in bandgap's extraction less res_array's own (the totals take res_array's): "
    "R1 +0.000, R2 +0.000, R3 +0.000 ohm",
]


def test_hand_divider_figures():
    divider = top_cases.Divider()
    measured, shared, direct = measure(divider.array_text(), divider.top_text())
    assert [resistor.name for resistor in measured] == ["R1", "R2", "R3"]
    assert shared == pytest.approx(top_cases.HAND_SHARED, rel=1e-9)
    for resistor, path in zip(measured, direct):
        name = resistor.name
        assert resistor.array_ohm == pytest.approx(top_cases.HAND_ARRAY[name], rel=1e-9)
        assert resistor.added_ohm == pytest.approx(top_cases.HAND_ADDED[name], rel=1e-9)
        assert resistor.total_ohm == pytest.approx(top_cases.HAND_TOTAL[name], rel=1e-9)
        assert path.ohms == pytest.approx(top_cases.HAND_PATHS[name], rel=1e-9)
        for net, in_array, in_top in resistor.ends:
            assert (in_array, in_top) == pytest.approx(top_cases.HAND_ENDS[name, net], rel=1e-9)


def test_hand_divider_report():
    divider = top_cases.Divider()
    measured, shared, direct = measure(divider.array_text(), divider.top_text())
    errors = chain_resistance.top_errors(measured, UNIT)
    # R2/R3: (6013.5 / 2009) / 3 - 1, and R1/R2: 6043.5 / 6013.5 - 1
    assert errors["R2/R3"] == pytest.approx(100 * (6013.5 / 2009 / 3 - 1), rel=1e-9)
    assert errors["R1/R2"] == pytest.approx(100 * (6043.5 / 6013.5 - 1), rel=1e-9)
    passed, summary = chain_resistance.judge(errors)
    assert not passed
    assert summary == "R2/R3 error -0.2240 %, R1/R2 error +0.4989 %, limit 0.10 %"
    assert chain_resistance.top_table(measured, shared, direct, UNIT, TOP).splitlines() == HAND_REPORT


def test_netlist_order_does_not_matter():
    divider = top_cases.Divider()
    resistors, devices, emitters = divider.top_parts()
    forward, _, _ = measure(divider.array_text(), top_cases.top_spice(resistors, devices, emitters))
    backward, _, _ = measure(divider.array_text(), top_cases.top_spice(resistors[::-1], devices[::-1], emitters[::-1]))
    for first, second in zip(forward, backward):
        assert second.total_ohm == pytest.approx(first.total_ohm, rel=1e-12)


# R1a and R2a leave vref with unequal pieces, one way round and the other,
# and the shared part stays the port wire and the array's common piece.
@pytest.mark.parametrize("r1a, r2a", [(8.0, 20.0), (20.0, 8.0)])
def test_shared_part_with_unequal_branches(r1a, r2a):
    wiring = dict(chain_cases.GOOD_WIRING, R1a=r1a, R2a=r2a)
    divider = top_cases.Divider(wiring=wiring)
    measured, shared, _ = measure(divider.array_text(), divider.top_text())
    assert shared == pytest.approx(top_cases.HAND_SHARED, rel=1e-9)
    r1, r2, _ = measured
    assert r1.ends[0][1:] == pytest.approx((0.5 + r1a / 5, 0.75 + r1a / 5), rel=1e-9)
    assert r2.ends[0][1:] == pytest.approx((0.5 + r2a / 5, 0.75 + r2a / 5), rel=1e-9)
    assert r1.array_ohm - r2.array_ohm == pytest.approx(r1a - r2a + 2.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", ["R2/R3", "R1/R2"])
@pytest.mark.parametrize("error, expected", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_ratio_limit(ratio, error, expected):
    targets = {"R2/R3": 0.0, "R1/R2": 0.0, ratio: error}
    errors = errors_of(top_cases.limit_case(targets["R2/R3"], targets["R1/R2"]))
    for name, target in targets.items():
        assert errors[name] == pytest.approx(target, abs=1e-9)
    passed, summary = chain_resistance.judge(errors)
    assert passed is expected, summary


@pytest.mark.parametrize("r23, r12", [(0.30, 0.05), (0.05, 0.30), (-0.30, 0.05), (0.05, -0.30)])
def test_either_ratio_fails_alone(r23, r12):
    passed, summary = chain_resistance.judge(errors_of(top_cases.limit_case(r23, r12)))
    assert not passed
    assert summary == f"R2/R3 error {r23:+.4f} %, R1/R2 error {r12:+.4f} %, limit 0.10 %"


def test_command_passes_inside_the_limit(tmp_path, monkeypatch, capsys, design):
    divider = top_cases.limit_case(-0.099, 0.099)
    fake_extraction(monkeypatch, divider.array_text(), divider.top_text())
    code = command(tmp_path, design)
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[-1] == "top.gds: PASS R2/R3 error -0.0990 %, R1/R2 error +0.0990 %, limit 0.10 %"
    record = (tmp_path / "work" / "chain_resistance.txt").read_text().splitlines()
    assert record[1:] == lines[:-1] + ["R2/R3 error -0.0990 %, R1/R2 error +0.0990 %, limit 0.10 %"]


# ------------------------------------------------------------------------------
# Broken netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(top_cases.BROKEN))
def test_broken_divider_fails(name):
    with pytest.raises(MeasureError) as caught:
        measure(*top_cases.broken(name))
    assert top_cases.BROKEN[name] in str(caught.value)


def test_broken_divider_fails_the_command(tmp_path, monkeypatch, capsys, design):
    fake_extraction(monkeypatch, *top_cases.broken("e1 wire open"))
    code = command(tmp_path, design)
    assert code == 1
    assert capsys.readouterr().out.splitlines() == ["top.gds: FAIL 0 emitters on e1, expected exactly one (Q1)"]


def test_command_hand(tmp_path, monkeypatch, capsys, design):
    divider = top_cases.Divider()
    fake_extraction(monkeypatch, divider.array_text(), divider.top_text())
    code = command(tmp_path, design)
    assert code == 1
    assert capsys.readouterr().out.splitlines() == HAND_REPORT + [
        "top.gds: FAIL R2/R3 error -0.2240 %, R1/R2 error +0.4989 %, limit 0.10 %"]


@pytest.mark.parametrize("content, message", [
    (None,                                                   "cannot read (No such file or directory)"),
    ("[core\n",                                              "not TOML"),
    (top_cases.design_text().replace("n = 8\n", ""),          "has no n"),
    (top_cases.design_text().replace("n = 8\n", "n = 0\n"),   "n must be a positive whole number, not 0"),
])
def test_bad_design_fails(tmp_path, content, message):
    design = tmp_path / "design.toml"
    if content is not None:
        design.write_text(content)
    result = run(tmp_path / "any.gds", "--top", TOP, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 1
    assert result.stdout.startswith(f"{tmp_path / 'any.gds'}: FAIL design {design} {message}")


def test_crash_is_a_fail(tmp_path, monkeypatch, capsys, design):
    def crash(*arguments):
        raise ZeroDivisionError("shared part")

    divider = top_cases.Divider()
    fake_extraction(monkeypatch, divider.array_text(), divider.top_text())
    monkeypatch.setattr(chain_resistance, "measure_top", crash)
    assert command(tmp_path, design) == 1
    assert capsys.readouterr().out.splitlines() == ["top.gds: FAIL check crashed (ZeroDivisionError: shared part)"]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, design):
    gds = tmp_path / "absent.gds"
    result = run(gds, "--top", TOP, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: file not found"]


def test_garbled_gds_fails(tmp_path, design):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    result = run(gds, "--top", TOP, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.startswith(f"{gds}: FAIL {gds}: cannot read layout")


def test_gds_without_top_fails(tmp_path, design):
    gds = top_cases.write_top(tmp_path / "top.gds")
    result = run(gds, "--top", "other", "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: no cell other"]


def test_top_without_pnp_array_fails(tmp_path, design):
    gds = top_cases.write_top(tmp_path / "top.gds", pnp=False)
    result = run(gds, "--top", TOP, "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: 0 instances of pnp_array in bandgap, expected one"]


def test_reduced_top_keeps_the_arrays_and_the_array_labels(tmp_path):
    import klayout.db as db

    gds = top_cases.write_top(tmp_path / "top.gds")
    reduced = chain_resistance.reduce_top(gds, TOP, tmp_path / "reduced.gds")
    layout = db.Layout()
    layout.read(str(reduced))
    top = layout.cell(TOP)
    assert sorted(instance.cell.name for instance in top.each_inst()) == ["pnp_array", "res_array"]
    assert layout.cell("opamp") is None

    array = layout.cell("res_array")
    expected = {("vref", top_cases.VREF_AT)}
    for layer in layout.layer_indexes():
        for shape in array.shapes(layer).each(db.Shapes.STexts):
            if shape.text.string not in ("vref", "vss"):
                position = (shape.text.x + top_cases.ARRAY_AT[0], shape.text.y + top_cases.ARRAY_AT[1])
                expected.add((shape.text.string, position))
    found = {(shape.text.string, (shape.text.x, shape.text.y))
             for layer in layout.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert found == expected
    assert {name for name, _ in found} == {"vref", "tap1", "e1", "tap2", "y", "e2"}


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

@pytest.fixture
def hand_netlists(tmp_path):
    extracted = tmp_path / "bandgap.spice"
    schematic = tmp_path / "res_array.spice"
    extracted.write_text(top_cases.Divider().top_text())
    schematic.write_text(chain_cases.schematic_text())
    return extracted, schematic


def test_paths_netlist_brings_out_the_emitters():
    text = chain_resistance.paths_netlist(top_cases.Divider().top_text(), COUNTS, TOP)
    lines = text.splitlines()
    assert lines[1] == ".subckt divider_paths vref tap1 e1 tap2 y e2 vss q1 q2"
    assert "VXQ1_0 e1.t90 q1 0" in lines
    assert sum(line.startswith("VXQ2_") and line.endswith(" q2 0") for line in lines) == Q2_UNITS
    assert not any("vdd" in line for line in lines)
    assert not any("XQ" in line and "pnp" in line for line in lines)


def test_ngspice_matches_hand_paths(tmp_path, hand_netlists):
    wiring = chain_resistance.ngspice_paths(*hand_netlists, COUNTS, TOP, tmp_path)
    assert wiring.keys() == top_cases.HAND_PATHS.keys()
    for name, ohms in top_cases.HAND_PATHS.items():
        assert wiring[name] == pytest.approx(ohms, rel=1e-6, abs=0)


def test_command_cross_check(tmp_path, monkeypatch, capsys, design, hand_netlists):
    divider = top_cases.Divider()
    fake_extraction(monkeypatch, divider.array_text(), divider.top_text())
    extracted, schematic = hand_netlists
    code = command(tmp_path, design, "--cross-check", "--schematic", str(schematic), "--extracted", str(extracted))
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines[len(HAND_REPORT):] == [
        "ngspice: whole paths in bandgap's extraction, vref to Q1, vref to y and y to Q2, "
        "against the solver on the same paths",
        "ngspice R1: 42.750 ohm against 42.750 ohm",
        "ngspice R2: 12.750 ohm against 12.750 ohm",
        "ngspice R3: 9.000 ohm against 9.000 ohm",
        "top.gds: FAIL R2/R3 error -0.2240 %, R1/R2 error +0.4989 %, limit 0.10 %",
    ]


@pytest.mark.parametrize("factor, expected", [(1.101, 1), (1.099, 0), (0.899, 1), (0.901, 0)])
def test_cross_check_limit(tmp_path, monkeypatch, capsys, design, factor, expected):
    divider = top_cases.limit_case(0.0, 0.0)
    fake_extraction(monkeypatch, divider.array_text(), divider.top_text())
    _, _, direct = measure(divider.array_text(), divider.top_text())
    wiring = {path.name: path.ohms for path in direct}
    wiring["R3"] *= factor
    monkeypatch.setattr(chain_resistance, "ngspice_paths", lambda *arguments: wiring)
    code = command(tmp_path, design, "--cross-check", "--schematic", "schematic.spice")
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == expected, last
    summary = "R2/R3 error +0.0000 %, R1/R2 error +0.0000 %, limit 0.10 %"
    if expected:
        assert last == f"top.gds: FAIL ngspice gives {wiring['R3']:.3f} ohm for R3; {summary}"
    else:
        assert last == f"top.gds: PASS {summary}"


@pytest.mark.parametrize("which", ["extracted", "schematic"])
def test_cross_check_netlist_missing_fails(tmp_path, hand_netlists, which):
    extracted, schematic = hand_netlists
    {"extracted": extracted, "schematic": schematic}[which].unlink()
    with pytest.raises(MeasureError, match="file not found"):
        chain_resistance.ngspice_paths(extracted, schematic, COUNTS, TOP, tmp_path)


def test_cross_check_schematic_without_array_fails(tmp_path, hand_netlists):
    extracted, schematic = hand_netlists
    schematic.write_text(chain_cases.schematic_text().replace(".subckt res_array", ".subckt other"))
    with pytest.raises(MeasureError, match="netlist has no .subckt res_array"):
        chain_resistance.ngspice_paths(extracted, schematic, COUNTS, TOP, tmp_path)


def test_ngspice_missing_fails(tmp_path, monkeypatch, hand_netlists):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(MeasureError, match="cannot run ngspice"):
        chain_resistance.ngspice_paths(*hand_netlists, COUNTS, TOP, tmp_path)


# ------------------------------------------------------------------------------
# Built bandgap
# ------------------------------------------------------------------------------

def test_built_bandgap(tmp_path):
    venv = ROOT / ".venv"
    build = tmp_path / "build"
    made = subprocess.run(["make", "build", f"BUILD={build}", f"VENV={venv}", "-o", str(venv / "installed")],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]

    gds = build / "gds" / "bandgap.gds"
    result = run(gds, "--top", TOP, "--design", DESIGN, "--work", tmp_path / "work",
                 "--cross-check", "--schematic", build / "cells" / "res_array.spice")
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout
    assert lines[-1].startswith(f"{gds}: PASS R2/R3 error ")
    assert [line.split()[:2] for line in lines[3:9]] == [
        ["R1", "vref"], ["R1", "e1"], ["R2", "vref"], ["R2", "y"], ["R3", "y"], ["R3", "e2"]]
    assert [line.split()[:2] for line in lines[11:14]] == [["R1", "138"], ["R2", "138"], ["R3", "14"]]
    assert sum(line.startswith("ngspice R") for line in lines) == 3
