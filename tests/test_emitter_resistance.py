# ==============================================================================
# test_emitter_resistance.py  Tests of the emitter wiring resistance check
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "emitter_resistance.py"
LAYOUT_SCRIPT = ROOT / "layout" / "pnp_array.tcl"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import emitter_cases  # noqa: E402

spec = importlib.util.spec_from_file_location("emitter_resistance", SCRIPT)
emitter_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(emitter_resistance)

MeasureError = emitter_resistance.MeasureError
HAND_OHMS = emitter_cases.HAND_OHMS


DESIGN = ROOT / "designs" / "bg_por.toml"


def run(*arguments, cwd=ROOT, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=cwd, env=env,
    )
    assert "Traceback" not in result.stderr, result.stderr
    return result


def by_node(units):
    return {unit.node: unit for unit in units}


def write_empty_top(path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("pnp_array")
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_hand_network_resistance():
    units = by_node(emitter_resistance.measure(*emitter_cases.hand_texts()))
    assert units.keys() == HAND_OHMS.keys()
    for node, ohms in HAND_OHMS.items():
        assert units[node].ohms == pytest.approx(ohms, rel=1e-9, abs=0)
    assert units["e1.t0"].role == "Q1"
    assert {units[node].role for node in ("e2.t0", "e2.t1", "e2.t2")} == {"Q2"}


def test_hand_network_positions():
    units = by_node(emitter_resistance.measure(*emitter_cases.hand_texts()))
    assert (units["e1.t0"].x_um, units["e1.t0"].y_um) == (0.0, 0.0)
    assert units["e2.t0"].x_um == pytest.approx(-6.44, abs=1e-9)
    assert units["e2.t0"].y_um == pytest.approx(6.44, abs=1e-9)
    assert units["e2.t1"].x_um == pytest.approx(6.44, abs=1e-9)
    assert units["e2.t1"].y_um == pytest.approx(-6.44, abs=1e-9)


def test_hand_network_report():
    units = emitter_resistance.measure(*emitter_cases.hand_texts())
    passed, summary = emitter_resistance.judge(units, 3)
    assert not passed
    assert summary == (
        "Q1 20.000 ohm, Q2 17.000 to 22.000 ohm, worst 15.00 % at (+6.44, +6.44) um, limit 1.00 %, "
        "Q2 count 3 against n = 3"
    )
    assert emitter_resistance.table(units).splitlines() == [
        "unit      dx_um    dy_um       ohm  vs_q1_pct",
        "Q1         0.00     0.00    20.000      0.000",
        "Q2         6.44    -6.44    19.000     -5.000",
        "Q2        -6.44     6.44    22.000     10.000",
        "Q2         6.44     6.44    17.000    -15.000",
    ]


def test_floating_fragment_leaves_connected_emitter_alone():
    fragment = [("e1.n5", "e1.n6", 1.0), ("e1.n6", "e1.n7", 1.0), ("e1.n7", "e1.n5", 10.0)]
    resistors = list(emitter_cases.HAND_RESISTORS) + fragment
    units = by_node(emitter_resistance.measure(*emitter_cases.texts(resistors, emitter_cases.HAND_UNITS)))
    assert units["e1.t0"].ohms == pytest.approx(20.0, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("node", sorted(HAND_OHMS))
def test_ngspice_matches_hand_value(tmp_path, node):
    resistors, _ = emitter_resistance.read_network(emitter_cases.hand_texts()[0])
    port = node.split(".")[0]
    ohms = emitter_resistance.ngspice_resistance(resistors, port, node, tmp_path)
    assert ohms == pytest.approx(HAND_OHMS[node], rel=1e-6, abs=0)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    resistors, _ = emitter_resistance.read_network(emitter_cases.hand_texts()[0])
    with pytest.raises(MeasureError, match="ngspice"):
        emitter_resistance.ngspice_resistance(resistors, "e1", "e1.t0", tmp_path)


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q2_ohms, expected", [
    (101.01, False),
    (100.99, True),
    (98.99,  False),
    (99.01,  True),
])
def test_spread_limit(q2_ohms, expected):
    units = emitter_resistance.measure(*emitter_cases.star_texts(100.0, [(100.0, 1, 0), (q2_ohms, -1, 0)]))
    passed, summary = emitter_resistance.judge(units, 2)
    assert passed is expected, summary
    assert f"worst {abs(q2_ohms - 100.0):.2f} % at (-6.44, +0.00) um, limit 1.00 %" in summary


# ------------------------------------------------------------------------------
# Worst unit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("small, large", [(0.4, 1.2), (0.4, -1.2), (-0.4, 1.2)])
def test_worst_in_both_orders(small, large):
    q2 = [(100.0 + small, 1, -1), (100.0 + large, -1, 1)]
    summaries = []
    for order in (q2, q2[::-1]):
        units = emitter_resistance.measure(*emitter_cases.star_texts(100.0, order))
        passed, summary = emitter_resistance.judge(units, 2)
        assert not passed
        summaries.append(summary)
    assert summaries[0] == summaries[1]
    assert "worst 1.20 % at (-6.44, +6.44) um" in summaries[0]


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", emitter_cases.BROKEN)
def test_broken_input_fails(name):
    with pytest.raises(MeasureError):
        emitter_resistance.measure(*emitter_cases.broken(name))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        emitter_resistance.extract(tmp_path / "absent.gds", "pnp_array", ["e1", "e2"], tmp_path / "work")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(MeasureError, match="cannot read layout"):
        emitter_resistance.extract(path, "pnp_array", ["e1", "e2"], tmp_path / "work")


def test_magic_missing_fails(tmp_path, monkeypatch):
    gds = write_empty_top(tmp_path / "pnp_array_in.gds")
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(MeasureError, match="cannot run Magic"):
        emitter_resistance.extract(gds, "pnp_array", ["e1", "e2"], tmp_path / "work")


def test_magic_without_netlist_fails(tmp_path, monkeypatch):
    gds = write_empty_top(tmp_path / "pnp_array_in.gds")
    magic = tmp_path / "bin" / "magic"
    magic.parent.mkdir()
    magic.write_text("#!/bin/sh\necho 'EXTRACTION FINISHED'\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", f"{magic.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError, match="Magic wrote no"):
        emitter_resistance.extract(gds, "pnp_array", ["e1", "e2"], tmp_path / "work")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    result = run(gds, "--work", tmp_path / "work", "--q2-units", 8)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{gds}: FAIL {gds}: file not found"]
    assert result.stderr == ""


def fake_extraction(monkeypatch, spice, res_ext, ext=""):
    monkeypatch.setattr(emitter_resistance, "extract", lambda *arguments: (spice, res_ext, ext))


def test_command_reports_hand_network(tmp_path, monkeypatch, capsys):
    fake_extraction(monkeypatch, *emitter_cases.hand_texts())
    code = emitter_resistance.main(["hand.gds", "--work", str(tmp_path), "--cross-check", "--q2-units", "3"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert "ngspice Q1 e1.t0: 20.0000 ohm against 20.0000 ohm" in lines
    assert "ngspice Q2 e2.t2: 17.0000 ohm against 17.0000 ohm" in lines
    assert lines[-1] == (
        "hand.gds: FAIL Q1 20.000 ohm, Q2 17.000 to 22.000 ohm, worst 15.00 % at (+6.44, +6.44) um, limit 1.00 %, "
        "Q2 count 3 against n = 3"
    )
    assert (tmp_path / "emitter_resistance.txt").read_text().splitlines()[-1] == lines[-1].split("FAIL ")[1]


@pytest.mark.parametrize("error, expected", [(1.01e-4, 1), (0.99e-4, 0), (-1.01e-4, 1), (-0.99e-4, 0)])
def test_cross_check_limit(tmp_path, monkeypatch, capsys, error, expected):
    resistors, units = emitter_cases.star(100.0, [(100.0, 1, 0), (100.0, -1, 0)])
    fake_extraction(monkeypatch, *emitter_cases.texts(resistors, units))
    monkeypatch.setattr(emitter_resistance, "ngspice_resistance", lambda *arguments: 100.0 * (1 + error))
    code = emitter_resistance.main(["star.gds", "--work", str(tmp_path), "--cross-check", "--q2-units", "2"])
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == expected, last
    assert last.startswith("star.gds: FAIL" if expected else "star.gds: PASS")


# ------------------------------------------------------------------------------
# Floating emitter
# ------------------------------------------------------------------------------

def test_floating_emitter_fails_and_is_named():
    with pytest.raises(MeasureError) as caught:
        emitter_resistance.measure(*emitter_cases.floating({(-1, 1)}))
    assert str(caught.value) == "emitter on neither e1, e2 nor vss: X1 on a_n1628_948# at (-6.44, +6.44) um"


def test_two_floating_emitters_are_both_named():
    with pytest.raises(MeasureError) as caught:
        emitter_resistance.measure(*emitter_cases.floating({(-1, 1), (1, -1)}))
    assert "X1 on a_n1628_948# at (-6.44, +6.44) um" in str(caught.value)
    assert "X2 on a_948_n1628# at (+6.44, -6.44) um" in str(caught.value)


def test_floating_emitter_without_position_fails():
    with pytest.raises(MeasureError, match=r"X1 on a_n1628_948# \(no position in the extraction\)"):
        emitter_resistance.measure(*emitter_cases.floating({(-1, 1)}, placed=False))


def test_floating_emitter_fails_the_command(tmp_path, monkeypatch, capsys):
    fake_extraction(monkeypatch, *emitter_cases.floating({(1, -1)}))
    code = emitter_resistance.main(["float.gds", "--work", str(tmp_path), "--q2-units", "8"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert lines == ["float.gds: FAIL emitter on neither e1, e2 nor vss: X2 on a_948_n1628# at (+6.44, -6.44) um"]


# ------------------------------------------------------------------------------
# Q2 count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count, expected", [(7, False), (8, True), (9, False)])
def test_q2_count_against_design(count, expected):
    units = emitter_resistance.measure(*emitter_cases.ring_texts(count))
    passed, summary = emitter_resistance.judge(units, 8)
    assert passed is expected, summary
    assert summary.endswith(f", Q2 count {count} against n = 8")


@pytest.mark.parametrize("count, expected", [(7, 1), (8, 0), (9, 1)])
def test_q2_count_from_design_file(tmp_path, monkeypatch, capsys, count, expected):
    fake_extraction(monkeypatch, *emitter_cases.ring_texts(count))
    code = emitter_resistance.main(["ring.gds", "--work", str(tmp_path), "--design", str(DESIGN)])
    last = capsys.readouterr().out.splitlines()[-1]
    assert code == expected, last
    assert last.startswith("ring.gds: PASS Q1 " if expected == 0 else "ring.gds: FAIL Q1 ")
    assert last.endswith(f", Q2 count {count} against n = 8")


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("option", ["--limit-pct", "--q2-units"])
@pytest.mark.parametrize("value", ["nan", "inf", "0", "-1"])
def test_numeric_option_refused(tmp_path, capsys, option, value):
    arguments = ["any.gds", "--work", str(tmp_path), option, value]
    if option != "--q2-units":
        arguments += ["--q2-units", "8"]
    with pytest.raises(SystemExit) as caught:
        emitter_resistance.main(arguments)
    assert caught.value.code == 2
    assert f"argument {option}: '{value}'" in capsys.readouterr().err


@pytest.mark.parametrize("ratio", [[], ["--q2-units", "8", "--design", str(DESIGN)]], ids=["neither", "both"])
def test_ratio_source_exactly_one(tmp_path, ratio):
    result = run(tmp_path / "any.gds", "--work", tmp_path / "work", *ratio)
    assert result.returncode == 2
    assert "--design" in result.stderr and "--q2-units" in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, content, message", [
    ("missing",  None,                         "cannot read (No such file or directory)"),
    ("garbled",  "n = = 8\n[core\n",           "not TOML"),
    ("binary",   b"\xff\xfe n = 8",             "not TOML"),
    ("no n",     "vdd = 1.8\n[core]\nn = 8\n", "has no n"),
    ("n zero",   "n = 0\n",                    "n must be a positive whole number, not 0"),
    ("n true",   "n = true\n",                 "n must be a positive whole number, not True"),
    ("n float",  "n = 8.5\n",                  "n must be a positive whole number, not 8.5"),
    ("n string", 'n = "8"\n',                  "n must be a positive whole number, not '8'"),
])
def test_bad_design_is_usage_error(tmp_path, name, content, message):
    design = tmp_path / "design.toml"
    if isinstance(content, bytes):
        design.write_bytes(content)
    elif content is not None:
        design.write_text(content)
    result = run(tmp_path / "any.gds", "--work", tmp_path / "work", "--design", design)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith(f"emitter_resistance.py: error: --design {design} {message}")


# ------------------------------------------------------------------------------
# Failures of the command
# ------------------------------------------------------------------------------

def test_missing_klayout_fails(tmp_path):
    stub = tmp_path / "stub" / "klayout"
    stub.mkdir(parents=True)
    (stub / "__init__.py").write_text('raise ImportError("no klayout here")\n')
    gds = tmp_path / "pnp_array.gds"
    gds.write_bytes(b"")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(stub.parent), os.environ.get("PYTHONPATH")])))

    result = run(gds, "--work", tmp_path / "work", "--q2-units", 8, env=env)
    assert result.returncode != 0
    assert result.stdout.splitlines() == [f"{gds}: FAIL cannot import klayout.db (no klayout here)"]
    assert result.stderr == ""


def test_crash_gives_one_fail_line(tmp_path, monkeypatch, capsys):
    def crash(*arguments):
        raise RuntimeError("table broke\nsecond line")

    fake_extraction(monkeypatch, *emitter_cases.hand_texts())
    monkeypatch.setattr(emitter_resistance, "measure", crash)
    code = emitter_resistance.main(["hand.gds", "--work", str(tmp_path), "--q2-units", "3"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out.splitlines() == ["hand.gds: FAIL check crashed (RuntimeError: table broke)"]
    assert captured.err == ""


# ------------------------------------------------------------------------------
# Built array
# ------------------------------------------------------------------------------

def test_built_array(tmp_path):
    params = tmp_path / "pnp_array.params.tcl"
    params.write_text(f"set out_dir   {tmp_path}\nset active_q2 8\n")
    magic = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(emitter_resistance.MAGICRC), str(LAYOUT_SCRIPT)],
        cwd=tmp_path, env=dict(os.environ, PNP_ARRAY_PARAMS=str(params)),
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    gds = tmp_path / "pnp_array.gds"
    assert gds.is_file(), magic.stdout[-2000:]

    result = run(gds, "--work", tmp_path / "work", "--cross-check", "--design", DESIGN)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout
    assert lines[-1].startswith(f"{gds}: PASS Q1 ")
    assert lines[-1].endswith(", Q2 count 8 against n = 8")
    assert sum(line.startswith("Q1 ") for line in lines) == 1
    assert sum(line.startswith("Q2 ") for line in lines) == 8
    assert sum(line.startswith("ngspice Q") for line in lines) == 2
