# ==============================================================================
# test_layout.py  Inputs, steps and drawing of tapsor layout
# ==============================================================================

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from tapsor import cli, layout

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "bg_por.toml"
CASES   = ROOT / "tests" / "cases"
KIT     = "sky130A"

MAKE_STUB = """#!/bin/sh
echo "make $*" >> "$STUB_LOG"
case " $* " in *" $STUB_FAIL "*) exit 2 ;; esac
exit 0
"""

SIGNOFF_STUB = """#!/bin/sh
echo "signoff $*" >> "$STUB_LOG"
echo "drc      pass"
printf '%s\\n' "$STUB_VERDICT"
exit "$STUB_STATUS"
"""


def run_folder(parent, design=DESIGN):
    folder = parent / "run"
    (folder / "designs").mkdir(parents=True)
    shutil.copy(design, folder / "designs" / "bg_por.toml")
    return folder


def listing(folder):
    """Every path under folder with its modification time and size."""
    return {str(path.relative_to(folder)): (path.stat().st_mtime_ns, path.stat().st_size)
            for path in folder.rglob("*")}


def refused(capsys, tmp_path, folder, *options):
    """Exit status and message of a layout that must stop before it writes."""
    before = listing(tmp_path)
    code = cli.main(["layout", str(folder), *options])
    out, err = capsys.readouterr()
    assert listing(tmp_path) == before
    return code, err


def signoff_config():
    with open(ROOT / "signoff" / "bg_por.toml", "rb") as handle:
        return tomllib.load(handle)


def signoff_cells():
    config = signoff_config()
    undrawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout") == ""}
    cells = []
    for name in config["library"]["cells"]:
        if name in undrawn:
            reason = f"signoff/bg_por.toml gives {name} no layout, so make build draws none"
            cells.append(pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=reason)))
        else:
            cells.append(name)
    return cells


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_run_folder(tmp_path, capsys):
    code, err = refused(capsys, tmp_path, tmp_path / "none")
    assert code == 2
    assert err.startswith("tapsor layout: ") and "no such run folder" in err
    assert len(err.splitlines()) == 1
    assert not (tmp_path / "none").exists()


def test_folder_without_design(tmp_path, capsys):
    folder = tmp_path / "run"
    (folder / "cells").mkdir(parents=True)
    code, err = refused(capsys, tmp_path, folder)
    assert code == 2
    assert err.startswith("tapsor layout: ") and "designs/bg_por.toml" in err
    assert len(err.splitlines()) == 1


def test_design_not_toml(tmp_path, capsys):
    folder = run_folder(tmp_path, CASES / "check" / "garbled_design.toml")
    code, err = refused(capsys, tmp_path, folder)
    assert code == 2
    assert err.startswith("tapsor layout: ") and "not valid TOML" in err
    assert len(err.splitlines()) == 1


def test_design_without_section(tmp_path, capsys):
    folder = run_folder(tmp_path, CASES / "layout" / "no_opamp_design.toml")
    code, err = refused(capsys, tmp_path, folder)
    assert code == 2
    assert err.startswith("tapsor layout: ") and "the design has no [opamp] section" in err
    assert len(err.splitlines()) == 1


def test_unknown_kit(tmp_path, capsys):
    code, err = refused(capsys, tmp_path, run_folder(tmp_path), "--kit", "nokit")
    assert code == 2
    assert err.startswith("tapsor layout: kit 'nokit': ") and "nokit.magicrc" in err
    assert len(err.splitlines()) == 1


def test_unknown_kit_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    code, err = refused(capsys, tmp_path, run_folder(tmp_path))
    assert code == 2
    assert err.startswith("tapsor layout: kit 'nokit': ")


def test_path_with_space(tmp_path, capsys):
    folder = run_folder(tmp_path / "two words")
    code, err = refused(capsys, tmp_path, folder)
    assert code == 2
    assert err.startswith("tapsor layout: ") and "spaces" in err


def test_tool_not_on_path(tmp_path, capsys, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("make", "magic"):
        (tools / name).write_text(MAKE_STUB)
        (tools / name).chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    code, err = refused(capsys, tmp_path, run_folder(tmp_path), "--kit", KIT)
    assert code == 2
    assert err == "tapsor layout: not on PATH: signoff\n"


# ------------------------------------------------------------------------------
# Steps and exit status, with make and signoff stubbed
# ------------------------------------------------------------------------------

@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    for name, text in (("make", MAKE_STUB), ("magic", MAKE_STUB), ("signoff", SIGNOFF_STUB)):
        (stubs / name).write_text(text)
        (stubs / name).chmod(0o755)
    log = tmp_path / "called.log"
    monkeypatch.setenv("PATH", f"{stubs}:{os.environ['PATH']}")
    monkeypatch.setenv("STUB_LOG", str(log))
    return log


def stub_run(tmp_path, monkeypatch, capfd, fail, verdict, status):
    monkeypatch.setenv("STUB_FAIL", fail or "none")
    monkeypatch.setenv("STUB_VERDICT", verdict)
    monkeypatch.setenv("STUB_STATUS", str(status))
    folder = run_folder(tmp_path)
    code = cli.main(["layout", str(folder), "--kit", KIT])
    out, err = capfd.readouterr()
    return folder, code, out, err


@pytest.mark.parametrize("fail, verdict, status, expected", [
    ("",      "SIGNOFF PASS",    0, 0),
    ("",      "SIGNOFF OPEN",    0, 0),
    ("",      "SIGNOFF PARTIAL", 0, 0),
    ("",      "SIGNOFF FAIL",    1, 1),
    ("",      "SIGNOFF ERROR",   2, 2),
    ("check", "SIGNOFF PASS",    0, 1),
    ("check", "SIGNOFF FAIL",    1, 1),
])
def test_exit_follows_signoff(tmp_path, monkeypatch, capfd, stubbed, fail, verdict, status, expected):
    folder, code, out, err = stub_run(tmp_path, monkeypatch, capfd, fail, verdict, status)
    assert code == expected
    assert out.splitlines()[-1] == verdict
    calls = stubbed.read_text().splitlines()
    assert [call.split()[:3] for call in calls] == [["make", "--no-print-directory", "build"],
                                                   ["make", "--no-print-directory", "check"],
                                                   ["signoff", "run", "signoff/bg_por.toml"]]
    for call in calls[:2]:
        assert f"DESIGN={folder.resolve()}/designs/bg_por.toml" in call.split()
        assert f"BUILD={folder.resolve()}" in call.split() and f"PDK={KIT}" in call.split()
    assert calls[2].split()[3:] == ["-D", f"build={folder.resolve()}"]
    assert ("make check failed" in err) == (fail == "check")


def test_failed_build_stops(tmp_path, monkeypatch, capfd, stubbed):
    folder, code, out, err = stub_run(tmp_path, monkeypatch, capfd, "build", "SIGNOFF PASS", 0)
    assert code == 1
    assert "make build failed" in err
    assert "signoff" not in stubbed.read_text()


def test_no_verdict_fails(tmp_path, monkeypatch, capfd, stubbed):
    folder, code, out, err = stub_run(tmp_path, monkeypatch, capfd, "", "", 0)
    assert code == 1
    assert "no verdict line" in err


def test_run_folder_inside_project_is_relative(tmp_path):
    assert layout.project_path(ROOT / "build" / "bg") == Path("build") / "bg"
    assert layout.project_path(tmp_path) == tmp_path.resolve()


# ------------------------------------------------------------------------------
# Drawing of the committed design
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = run_folder(tmp_path_factory.mktemp("draw"))
    return folder, layout.draw(folder, KIT)


def test_draw_exits_0(drawn):
    folder, code = drawn
    assert code == 0


def test_draw_keeps_design(drawn):
    folder, code = drawn
    assert (folder / "designs" / "bg_por.toml").read_bytes() == DESIGN.read_bytes()


@pytest.mark.parametrize("cell", signoff_cells())
def test_gds_of_every_cell(drawn, cell):
    folder, code = drawn
    pattern = signoff_config()["library"]["layout"]
    gds = Path(pattern.replace("$build", str(folder)).replace("{cell}", cell))
    assert gds.is_file() and gds.stat().st_size > 0
