# ==============================================================================
# matching_runs.py  Runs of the matching check for the tests
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_matching.py"


def run(*arguments):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert "Traceback" not in result.stderr, result.stderr
    return result


def verdicts(result):
    return [line for line in result.stdout.splitlines() if line]


def check_one(kind, path, *options):
    """Exit status and the one verdict line of a check of one file."""
    result = run(kind, *options, path)
    lines = verdicts(result)
    assert len(lines) == 1, result.stdout + result.stderr
    assert lines[0].startswith(f"{path}: ")
    return result.returncode, lines[0]
