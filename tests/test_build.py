# ==============================================================================
# test_build.py  make build renders and judges nothing
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
JUDGES = ("signoff", "klayout", "check_matching", "emitter_resistance")

STUB = """#!/bin/sh
echo "$0 $*" >> "{log}"
exit 1
"""


def copy_project(target):
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache"))


def test_dry_run_names_no_judge():
    result = subprocess.run(["make", "-n", "build", "VENV=" + str(ROOT / ".venv")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for judge in JUDGES:
        assert judge not in result.stdout


def test_build_calls_no_judge(tmp_path):
    project = tmp_path / "project"
    copy_project(project)
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    log = tmp_path / "called.log"
    for name in ("signoff", "klayout", "python_exe"):
        stub = stubs / name
        stub.write_text(STUB.format(log=log))
        stub.chmod(0o755)

    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}", PYTHON_EXE=str(stubs / "python_exe"))
    result = subprocess.run(
        ["make", "build", "VENV=" + str(ROOT / ".venv"), "KLAYOUT_PY=" + str(stubs / "python_exe")],
        cwd=project, env=env, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert not log.exists(), log.read_text()
    assert (project / "build" / "gds" / "pnp_array.gds").stat().st_size > 0
    assert (project / "build" / "cells" / "pnp_array.spice").read_text() == (ROOT / "cells" / "pnp_array.spice").read_text()
