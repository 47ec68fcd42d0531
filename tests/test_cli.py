# ==============================================================================
# test_cli.py  Commands that are not built yet
# ==============================================================================

import subprocess
import sys

import pytest


@pytest.mark.parametrize("arguments", [
    ["views", "build/bg"],
])
def test_unbuilt_command_exits_2(arguments):
    result = subprocess.run([sys.executable, "-m", "tapsor.cli", *arguments], capture_output=True, text=True)
    assert result.returncode == 2
    assert "not built yet" in result.stderr


def test_layout_is_built(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tapsor.cli", "layout", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "not built yet" not in result.stderr
    assert result.stderr.startswith("tapsor layout: ")


def test_unknown_command_fails():
    result = subprocess.run([sys.executable, "-m", "tapsor.cli", "simulate"], capture_output=True, text=True)
    assert result.returncode != 0
