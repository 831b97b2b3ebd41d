"""Shared fixtures: `built` characterises the configured cells once a session (from the cache when it is full)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISE = ["-m", "snapccs.cli", "characterise", "--config", "configs/sky130_hd.toml"]


@pytest.fixture(scope="session")
def built() -> Path:
    """Runs `python -m snapccs.cli characterise --config configs/sky130_hd.toml` at the project root and
    returns the root; a failing run fails every test that uses it."""
    r = subprocess.run([sys.executable, *CHARACTERISE], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"snapccs characterise exited {r.returncode}\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}",
                    pytrace=False)
    return ROOT
