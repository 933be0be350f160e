"""Known-answer decks in tests/cases, run in ngspice batch mode."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.][-+0-9.eE]*)\s*$", re.MULTILINE)


def run_deck(name):
    """Run one case deck in batch and return its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    print(f"running {name}")
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return {key: float(value) for key, value in FIGURE.findall(result.stdout)}
