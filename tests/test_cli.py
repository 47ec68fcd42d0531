# ==============================================================================
# test_cli.py  Commands that are not built yet
# ==============================================================================

import subprocess
import sys

import pytest


@pytest.mark.parametrize("arguments", [
    ["layout", "build/bg"],
    ["views", "build/bg"],
])
def test_unbuilt_command_exits_2(arguments):
    result = subprocess.run([sys.executable, "-m", "tapsor.cli", *arguments], capture_output=True, text=True)
    assert result.returncode == 2
    assert "not built yet" in result.stderr


def test_unknown_command_fails():
    result = subprocess.run([sys.executable, "-m", "tapsor.cli", "simulate"], capture_output=True, text=True)
    assert result.returncode != 0
