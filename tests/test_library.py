"""The written Liberty of configs/sky130_hd.toml (fixture `built`): charge of the CCS vectors, the Miller
bump of design review L1, the size of build/ (B5), a rebuild at another root (B4), table shapes and indices."""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from snapccs import ccs, cli
from snapccs.kit import Kit
from snapccs.liberty import read_back
from snapccs.measure import MeasureError

LIB = Path("build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib")
CONFIG = Path("configs/sky130_hd.toml")
TOL_PC = 0.0005           # 0.5 fC in the library's units (mA * ns = pC)
LIMIT_BYTES = 100_000     # B5: no file under build/ other than Liberty exceeds 100 kB


@pytest.fixture(scope="module")
def lib(built):
    return read_back(built / LIB)


def arr(group, name):
    return np.asarray(group.get_array(name), dtype=float)


def timings(lib):
    """(cell name, timing group) of every timing group of every output pin."""
    for c in lib.get_groups("cell"):
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                yield str(c.args[0]).strip('"'), t


def vectors(timing, direction):
    """{(slew, load): vector group} of output_current_<direction>."""
    out = {}
    for v in timing.get_group(f"output_current_{direction}").get_groups("vector"):
        key = (float(arr(v, "index_1")[0][0]), float(arr(v, "index_2")[0][0]))
        assert key not in out, f"two vectors at {key}"
        out[key] = v
    return out


def corner_vector(timing, direction):
    """The vector at the slowest slew and the largest load, with its load."""
    vs = vectors(timing, direction)
    slew, load = max(s for s, _ in vs), max(c for _, c in vs)
    return vs[(slew, load)], load


SIGN = {"rise": 1.0, "fall": -1.0}


# ---------------------------------------------------------------- charge of the vectors


def test_vectors_at_the_corner_integrate_to_c_vdd(lib):
    vdd = float(lib["nom_voltage"])
    assert vdd == 1.8
    checked = 0
    for cell, t in timings(lib):
        for d in ("rise", "fall"):
            v, load = corner_vector(t, d)
            q = ccs.integral(arr(v, "index_3")[0], arr(v, "values")[0])
            assert abs(q - SIGN[d] * load * vdd) <= TOL_PC, (cell, d, load, q)
            checked += 1
    assert checked


@pytest.mark.parametrize("off_pc, passes", [(0.00049, True), (-0.00049, True), (0.00051, False), (-0.00051, False)])
def test_vector_charge_check_just_past_the_limit(lib, off_pc, passes):
    vdd = float(lib["nom_voltage"])
    for cell, t in timings(lib):
        for d in ("rise", "fall"):
            v, load = corner_vector(t, d)
            times, cur = arr(v, "index_3")[0], arr(v, "values")[0]
            target = SIGN[d] * load * vdd
            # A constant added to every value moves the integral by that constant times the span.
            changed = cur + (target + off_pc - ccs.integral(times, cur)) / (times[-1] - times[0])
            assert ccs.integral(times, changed) - target == pytest.approx(off_pc, abs=1e-9)
            if passes:
                ccs.check_vector_charge(times, changed, load, vdd, d)
            else:
                with pytest.raises(MeasureError):
                    ccs.check_vector_charge(times, changed, load, vdd, d)


# ---------------------------------------------------------------- design review L1


def test_clkinv_4_fast_slew_small_loads_reach_the_rail(lib):
    vdd = float(lib["nom_voltage"])
    (t,) = [t for cell, t in timings(lib) if cell == "sky130_fd_sc_hd__clkinv_4"]
    for d, v0 in (("rise", 0.0), ("fall", vdd)):
        vs = vectors(t, d)
        loads = sorted(c for s, c in vs if s == 0.01 and 0.0005 <= c <= 0.00580578)
        assert loads[0] == 0.0005 and loads[-1] == 0.00580578 and len(loads) >= 3, loads
        for c in loads:
            v = vs[(0.01, c)]
            v_end, ok = ccs.reaches_rail(arr(v, "index_3")[0], arr(v, "values")[0], c, vdd, d, v0)
            assert ok, (d, c, v_end)
    # The Miller bump: at 0.5 fF the falling output first rises above the rail, so current flows into
    # the load (positive) before the fall.
    bump = arr(vectors(t, "fall")[(0.01, 0.0005)], "values")[0]
    assert (bump > 0).any()


# ---------------------------------------------------------------- design review B5


def test_build_holds_no_large_file_but_liberty(built):
    big = sorted(f"{p.relative_to(built)} ({p.stat().st_size} bytes)" for p in (built / "build").rglob("*")
                 if p.is_file() and p.suffix != ".lib" and p.stat().st_size > LIMIT_BYTES)
    assert not big, "files over 100 kB under build/: " + ", ".join(big)


# ---------------------------------------------------------------- design review B4


def strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", "", text, flags=re.S)


def test_copy_at_another_root_rebuilds_from_the_cache(built, tmp_path):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=built, capture_output=True, text=True, check=True)
    copy = tmp_path / "elsewhere"
    for name in filter(None, files.stdout.split("\0")):
        src = built / name
        if src.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, copy / name)
    shutil.copytree(built / "build" / "cache", copy / "build" / "cache")
    env = {**os.environ, "PYTHONPATH": str(copy)}
    where = subprocess.run([sys.executable, "-c", "import snapccs; print(snapccs.__file__)"], cwd=copy, env=env,
                           capture_output=True, text=True, check=True)
    assert Path(where.stdout.strip()).is_relative_to(copy), where.stdout
    r = subprocess.run([sys.executable, "-m", "snapccs.cli", "characterise", "--config", str(CONFIG)], cwd=copy,
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    summary = json.loads((copy / "build" / "summary.json").read_text())
    assert summary["transients"] == 0 and summary["sessions"] == 0, summary
    assert strip_comments((copy / LIB).read_text()) == strip_comments((built / LIB).read_text())


# ---------------------------------------------------------------- shapes and indices


@pytest.fixture(scope="module")
def kit_arcs(built):
    cfg = cli.load_config(built / CONFIG)
    kit = Kit(cfg["kit"])
    return {(name, a.related_pin, a.pin): a for name in cfg["library"]["cells"]
            for a in kit.cell(cfg["kit"]["header_corner"], name).arcs}


def widened_by_midpoints(index, kit_index):
    """Every point not in the kit's index is the geometric midpoint of two other points of the index."""
    extra = [x for x in index if not any(math.isclose(x, k, rel_tol=1e-12) for k in kit_index)]
    return all(any(math.isclose(math.sqrt(p * q), x, rel_tol=1e-9) for p in index if p < x for q in index if q > x)
               for x in extra)


def test_tables_have_the_kit_index_widened_by_midpoints(lib, kit_arcs):
    seen = set()
    for c in lib.get_groups("cell"):
        cell = str(c.args[0]).strip('"')
        rcv_pins = {str(p.args[0]).strip('"'): p for p in c.get_groups("pin")}
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                related = str(t["related_pin"]).strip('"')
                key = (cell, related, str(p.args[0]).strip('"'))
                arc = kit_arcs[key]
                seen.add(key)
                i1 = list(arr(t.get_group("cell_rise"), "index_1")[0])
                i2 = list(arr(t.get_group("cell_rise"), "index_2")[0])
                for kit_index, index in ((arc.index_1, i1), (arc.index_2, i2)):
                    assert len(kit_index) == 7
                    assert all(any(math.isclose(x, k, rel_tol=1e-12) for x in index) for k in kit_index), \
                        (key, kit_index, index)
                    assert len(index) <= 13 and index == sorted(set(index))
                    assert widened_by_midpoints(index, kit_index), (key, index)
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    g = t.get_group(name)
                    assert str(g.args[0]).strip('"') == f"del_1_{len(i1)}_{len(i2)}"
                    assert list(arr(g, "index_1")[0]) == i1 and list(arr(g, "index_2")[0]) == i2
                    assert arr(g, "values").shape == (len(i1), len(i2)), (key, name)
                for d in ("rise", "fall"):
                    vs = vectors(t, d)
                    assert set(vs) == {(s, ld) for s in i1 for ld in i2}, (key, d)
                    for v in vs.values():
                        assert arr(v, "index_3").shape == arr(v, "values").shape
                for holder in (t, rcv_pins[related].get_group("receiver_capacitance")):
                    for n in (1, 2):
                        for d in ("rise", "fall"):
                            g = holder.get_group(f"receiver_capacitance{n}_{d}")
                            assert list(arr(g, "index_1")[0]) == i1
                            assert arr(g, "values").shape == (1, len(i1))
    assert seen == set(kit_arcs)
