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

from snapccs import ccs, characterise, unseen
from snapccs.cache import Cache
from snapccs.grid import bilinear, bound_used
from snapccs.kit import Kit
from snapccs.liberty import read_back
from snapccs.project import load_config
from snapccs.runner import Runner
from snapccs.tables import quantities

LIB = Path("build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib")
EXTRACTED_LIB = Path("build/lib/extracted/sky130_fd_sc_hd__tt_025C_1v80.lib")
CONFIG = Path("configs/sky130_hd.toml")
BUMP_END_NS = 0.0334      # ns after the ramp start
LIMIT_BYTES = 100_000     # no file under build/ other than Liberty exceeds 100 kB


@pytest.fixture(scope="module")
def lib(built):
    return read_back(built / LIB)


@pytest.fixture(scope="module", params=[LIB, EXTRACTED_LIB], ids=["plain", "extracted"])
def any_lib(built, request):
    return read_back(built / request.param)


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


# CHARGE AND TIME AXIS OF THE VECTORS

def all_vectors(lib):
    """(cell, timing, direction, slew, load, vector group) of every written vector."""
    for cell, t in timings(lib):
        for d in ("rise", "fall"):
            for (slew, load), v in vectors(t, d).items():
                yield cell, t, d, slew, load, v


def half_charge_time(times, currents):
    """Time at which the vector's trapezoidal integral reaches half of its total."""
    q = np.concatenate(([0.0], np.cumsum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))))
    s = q / q[-1]
    k = int(np.argmax(s >= 0.5))
    return float(times[k - 1] + (0.5 - s[k - 1]) * (times[k] - times[k - 1]) / (s[k] - s[k - 1]))


def test_every_written_vector_holds_its_charge(any_lib):
    vdd = float(any_lib["nom_voltage"])
    assert vdd == 1.8
    checked = 0
    for cell, t, d, slew, load, v in all_vectors(any_lib):
        ccs.check_vector_charge(arr(v, "index_3")[0], arr(v, "values")[0], load, vdd, d)
        checked += 1
    assert checked > 500


def test_every_written_current_has_the_sign_of_its_edge(any_lib):
    # a vector ends before an output that rings past its rail turns back
    for cell, t, d, slew, load, v in all_vectors(any_lib):
        sign = 1.0 if d == "rise" else -1.0
        assert np.all(sign * arr(v, "values")[0] >= 0), (cell, d, slew, load)


def test_every_written_index_3_increases_strictly(any_lib):
    for cell, t, d, slew, load, v in all_vectors(any_lib):
        times = arr(v, "index_3")[0]
        assert times.size >= len(ccs.FRACTIONS) and np.all(np.diff(times) > 0), (cell, d, slew, load)


def test_every_written_vector_ends_on_a_step_clear_of_zero(any_lib):
    # OpenSTA 3.1 pins the last voltage to vdd and divides by the last step: it must not vanish.
    for cell, t, d, slew, load, v in all_vectors(any_lib):
        times, cur = arr(v, "index_3")[0], arr(v, "values")[0]
        share = ccs.integral(times[-2:], cur[-2:]) / ccs.integral(times, cur)
        assert share >= 0.999 * ccs.TAIL_MIN, (cell, d, slew, load, share)


def test_vector_half_charge_time_matches_the_delay_table(any_lib):
    # Into a lumped load the output crosses 50 % when half the charge is in: the vector's half-charge
    # time after reference_time is the delay, on the edge of the same name.
    worst = 0.0
    for cell, t, d, slew, load, v in all_vectors(any_lib):
        table = t.get_group(f"cell_{d}")
        i = list(arr(table, "index_1")[0]).index(slew)
        j = list(arr(table, "index_2")[0]).index(load)
        delay = arr(table, "values")[i][j]
        got = half_charge_time(arr(v, "index_3")[0], arr(v, "values")[0]) - float(v["reference_time"])
        bound = max(0.05 * abs(delay), 0.002)
        assert abs(got - delay) <= bound, (cell, d, slew, load, got, delay)
        worst = max(worst, abs(got - delay) / bound)
    assert worst > 0.0


def test_clkbuf_1_rising_into_the_smallest_load_starts_at_the_charge_zero(lib):
    # clkbuf_1 rising at 10 ps into 0.5 fF dips below 0 V before it rises; the vector starts where the
    # charge is zero again, at about 84 % of the peak current.
    (t,) = [t for cell, t in timings(lib) if cell == "sky130_fd_sc_hd__clkbuf_1"]
    v = vectors(t, "rise")[(0.01, 0.0005)]
    times, cur = arr(v, "index_3")[0], arr(v, "values")[0]
    assert times[0] == pytest.approx(BUMP_END_NS, abs=0.001)
    assert 0.7 <= cur[0] / cur.max() <= 0.95
    assert np.all(cur > 0)
    ccs.check_vector_charge(times, cur, 0.0005, 1.8, "rise")


def test_clkinv_4_fast_slew_small_loads_reach_the_rail(any_lib):
    vdd = float(any_lib["nom_voltage"])
    (t,) = [t for cell, t in timings(any_lib) if cell == "sky130_fd_sc_hd__clkinv_4"]
    for d, v0 in (("rise", 0.0), ("fall", vdd)):
        vs = vectors(t, d)
        loads = sorted(c for s, c in vs if s == 0.01 and 0.0005 <= c <= 0.00580578)
        assert loads[0] == 0.0005 and loads[-1] == 0.00580578 and len(loads) >= 3, loads
        for c in loads:
            v = vs[(0.01, c)]
            v_end, ok = ccs.reaches_rail(arr(v, "index_3")[0], arr(v, "values")[0], c, vdd, d, v0)
            assert ok, (d, c, v_end)
    # The falling output first rises above the rail; the written vector starts after that bump,
    # with current already out of the load.
    bumped = vectors(t, "fall")[(0.01, 0.0005)]
    assert arr(bumped, "index_3")[0][0] > 0.0 and arr(bumped, "values")[0][0] < 0


# BUILD FOLDER


def test_build_holds_no_large_file_but_liberty(built):
    # build/signoff/ is signoff's own report folder, which every signoff run empties and fills; its
    # reference CSV and logic logs of seven cells pass 100 kB, and none of it is the project's output.
    signoff = built / "build" / "signoff"
    big = sorted(f"{p.relative_to(built)} ({p.stat().st_size} bytes)" for p in (built / "build").rglob("*")
                 if p.is_file() and p.suffix != ".lib" and p.stat().st_size > LIMIT_BYTES
                 and not p.is_relative_to(signoff))
    assert not big, "files over 100 kB under build/: " + ", ".join(big)


def test_the_tests_keep_their_summary_apart_from_make_lib(built):
    summary = json.loads((built / "build" / "summary-tests.json").read_text())
    assert summary["transients"] == 0 and summary["cached"] > 0
    assert json.loads((built / "build" / "summary.json").read_text())["flavours"] == summary["flavours"]


# A COPY AT ANOTHER ROOT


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
    for command in ("extract", "characterise"):
        r = subprocess.run([sys.executable, "-m", "snapccs.cli", command, "--config", str(CONFIG)], cwd=copy,
                           env=env, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    summary = json.loads((copy / "build" / "summary.json").read_text())
    assert summary["transients"] == 0 and summary["processes"] == 0, summary
    for path in (LIB, EXTRACTED_LIB):
        assert strip_comments((copy / path).read_text()) == strip_comments((built / path).read_text())


# SHAPES AND INDICES


@pytest.fixture(scope="module")
def kit_arcs(built):
    cfg = load_config(built / CONFIG)
    kit = Kit(cfg["kit"])
    return {(name, a.related_pin, a.pin): a for name in cfg["library"]["cells"]
            for a in kit.cell(cfg["kit"]["header_corner"], name).arcs}


def widened_by_midpoints(index, kit_index):
    """Every point not in the kit's index is the geometric midpoint of two other points of the index."""
    extra = [x for x in index if not any(math.isclose(x, k, rel_tol=1e-12) for k in kit_index)]
    # indices are written with six significant digits, so a midpoint is within 5e-6 of sqrt(p * q)
    return all(any(math.isclose(math.sqrt(p * q), x, rel_tol=5e-6) for p in index if p < x for q in index if q > x)
               for x in extra)


def receiver_left_out(built, lib_path) -> set:
    """(cell, pin) whose receiver model the flavour of lib_path leaves out."""
    cfg = load_config(built / CONFIG)
    flavour = lib_path.parent.name
    return {tuple(name.split("/", 1)) for name in cfg["flavour"][flavour].get("receiver_exclude", [])}


def test_tables_have_the_kit_index_widened_by_midpoints(any_lib, kit_arcs, built, request):
    left_out = receiver_left_out(built, request.node.callspec.params["any_lib"])
    seen = set()
    pin_slews: dict = {}
    for c in any_lib.get_groups("cell"):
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
                pin_slews.setdefault((cell, related), []).append(set(i1))
                if (cell, related) in left_out:
                    assert not any(t.get_groups(f"receiver_capacitance{n}_{d}") for n in (1, 2)
                                   for d in ("rise", "fall")), key
                    continue
                for n in (1, 2):
                    for d in ("rise", "fall"):
                        g = t.get_group(f"receiver_capacitance{n}_{d}")
                        assert list(arr(g, "index_1")[0]) == i1
                        assert arr(g, "values").shape == (1, len(i1))
        # pin level: the slews every timing group of the pin ran
        for pin, holder in rcv_pins.items():
            if (cell, pin) not in pin_slews:
                continue
            if (cell, pin) in left_out:
                assert not holder.get_groups("receiver_capacitance"), (cell, pin)
                continue
            common = sorted(set.intersection(*pin_slews[(cell, pin)]))
            for n in (1, 2):
                for d in ("rise", "fall"):
                    g = holder.get_group("receiver_capacitance").get_group(f"receiver_capacitance{n}_{d}")
                    assert list(arr(g, "index_1")[0]) == common, (cell, pin)
    assert seen == set(kit_arcs)


# CONDITIONAL GROUPS


@pytest.fixture(scope="module")
def setup_runner(built):
    """The configuration's arc jobs run again from the cache (every state's figures per point), and a
    runner on the same cache for points the grid does not hold."""
    st = characterise.Setup(load_config(built / CONFIG), built)
    runner = Runner(Cache(built / "build" / "cache", st.versions()), built / "build" / "runs", 2,
                       st.thresholds(), 1, out=open(os.devnull, "w"), keep_stalls=True)
    characterise.characterise(st.jobs, runner, out=open(os.devnull, "w"))
    assert runner.stats.transients == 0
    return st, runner


@pytest.fixture(scope="module")
def state_jobs(setup_runner):
    st, _ = setup_runner
    return {(j.cell.removeprefix("sky130_fd_sc_hd__"), j.arc.related_pin, j.arc.timing_sense): j for j in st.jobs}


def written_groups(lib, cell, related, sense):
    """{when: timing group} of one arc of the written library."""
    return {(str(t["when"]).strip('"') if t["when"] is not None else None): t for name, t in timings(lib)
            if name == f"sky130_fd_sc_hd__{cell}" and str(t["related_pin"]).strip('"') == related
            and str(t["timing_sense"]).strip('"') == sense}


CONDITIONAL = {("mux2_1", "A0", "positive_unate"): ["!A1&!S", "A1&!S"],
               ("mux2_1", "A1", "positive_unate"): ["!A0&S", "A0&S"],
               ("a21oi_2", "B1", "negative_unate"): ["!A1&!A2", "!A1&A2", "A1&!A2"]}


def test_multi_state_arcs_are_written_as_conditional_groups_only(any_lib, state_jobs):
    for key, job in state_jobs.items():
        groups = written_groups(any_lib, *key)
        assert sorted(groups, key=str) == sorted(CONDITIONAL.get(key, [None]), key=str), key
        for t in groups.values():
            assert (t["sdf_cond"] is None) == (t["when"] is None)
            if t["when"] is not None:
                assert str(t["sdf_cond"]) == str(t["when"])


@pytest.mark.parametrize("key", list(CONDITIONAL))
def test_every_conditional_group_holds_its_own_state(lib, state_jobs, key):
    job = state_jobs[key]
    groups = written_groups(lib, *key)
    for m, when in enumerate(job.conditions):
        t = groups[when]
        w = job.widenings[m]
        assert list(arr(t.get_group("cell_rise"), "index_1")[0]) == pytest.approx(w.slews, rel=1e-5)
        for out in ("rise", "fall"):
            delay, slew = arr(t.get_group(f"cell_{out}"), "values"), arr(t.get_group(f"{out}_transition"), "values")
            for i, s in enumerate(w.slews):
                for k, c in enumerate(w.loads):
                    record = job.results[m][(s, c)]
                    assert record["side"] == job.states[m]
                    e = next(e for e in record["edges"] if e["out"] == out)
                    assert delay[i][k] == pytest.approx(e["delay"], rel=1e-5, abs=1e-9)
                    assert slew[i][k] == pytest.approx(e["slew"], rel=1e-5, abs=1e-9)


def test_a21oi_2_b1_rising_output_is_slowest_with_a1_high(lib, state_jobs):
    # B1 falling, Y rising into the largest load: 00 < 01 < 10, each in its own group
    job = state_jobs[("a21oi_2", "B1", "negative_unate")]
    assert job.states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    s = job.arc.index_1[3]
    groups = written_groups(lib, "a21oi_2", "B1", "negative_unate")
    written = []
    for when in job.conditions:
        table = groups[when].get_group("cell_rise")
        i = [round(x, 6) for x in arr(table, "index_1")[0]].index(round(s, 6))
        written.append(arr(table, "values")[i][-1])
    assert written[0] < written[1] < written[2]


# OFF-GRID POINTS OF THE CONDITIONAL GROUPS

# Points where the single group of the earlier build missed: A0 rise_transition at 0.758 ns and 0.751 fF
# (3.94 times the bound), and A0 and A1 rise_transition at 1.45 ns and 5.06 fF, where the delay-slowest
# state changed between grid points.
OFF_GRID = [("A0", 0.758, 0.000751), ("A0", 1.45, 0.00506), ("A1", 1.45, 0.00506)]


@pytest.mark.parametrize("related, slew, load", OFF_GRID)
def test_conditional_groups_hold_ngspice_off_the_grid(lib, setup_runner, state_jobs, related, slew, load):
    st, runner = setup_runner
    job = state_jobs[("mux2_1", related, "positive_unate")]
    groups = written_groups(lib, "mux2_1", related, "positive_unate")
    results = runner.run([(job.cell, deck, job.point(slew, load)) for deck in job.decks])
    used = {}
    for when, result in zip(job.conditions, results):
        simulated = quantities(result)
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            g = groups[when].get_group(table)
            written = bilinear(arr(g, "index_1")[0], arr(g, "index_2")[0], arr(g, "values"), slew, load)
            used[(when, table)] = bound_used(written, simulated[table], st.bound["pct"], st.bound["ps"])
    worst = max(used, key=used.get)
    assert used[worst] <= 1.0, (worst, used[worst])


# UNSEEN POINTS BY A SECOND SIMULATION


def test_worst_unseen_point_by_a_second_simulation(lib, setup_runner, state_jobs, tmp_path):
    # The summary's worst figure again from scratch: ngspice in a fresh cache at its point, the written
    # table interpolated there, and |written - ngspice| / max(5 % of ngspice, 2 ps) by hand.
    st, _ = setup_runner
    summary = unseen.read(st.root / "build" / "summary.json")
    _, part, table, used, (slew, load) = [row for row in unseen.rows(summary) if row[0] == "plain"][0]
    cell, arc, sense, *when = part.split("/")
    related = arc.split("->")[0]
    job = state_jobs[(cell.removeprefix("sky130_fd_sc_hd__"), related, sense)]
    m = job.conditions.index(when[0] if when else None)
    fresh = Runner(Cache(tmp_path / "cache", st.versions()), tmp_path / "runs", 1, st.thresholds(), 1,
                      out=open(os.devnull, "w"), keep_stalls=True)
    (result,) = fresh.run([(job.cell, job.decks[m], job.point(slew, load))])
    assert fresh.stats.transients == 1
    simulated = quantities(result)[table]
    g = written_groups(lib, cell.removeprefix("sky130_fd_sc_hd__"), related, sense)[when[0] if when else None]
    t = g.get_group(table)
    written = bilinear(arr(t, "index_1")[0], arr(t, "index_2")[0], arr(t, "values"), slew, load)
    by_hand = abs(written - simulated) / max(0.05 * abs(simulated), 0.002)
    assert by_hand == pytest.approx(used, rel=1e-3, abs=1e-3)
