from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# The run of the tests keeps its summary apart, so build/summary.json stays the one of make lib.
CHARACTERISE = ["-m", "snapccs.cli", "characterise", "--config", "configs/sky130_hd.toml",
                "--summary", "build/summary-tests.json"]


@pytest.fixture(scope="session")
def built() -> Path:
    """The configured cells characterised at the project root, once a session and from the cache when it
    is full; a failing run fails every test that uses it."""
    r = subprocess.run([sys.executable, *CHARACTERISE], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"snapccs characterise exited {r.returncode}\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}",
                    pytrace=False)
    return ROOT
