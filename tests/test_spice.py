from __future__ import annotations

import dataclasses
import functools
import io
import os
import re
import signal
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from snapccs import ccs, characterise, spice, waveform
from snapccs.cache import Cache
from snapccs.decks import Deck, Point, render_arc_deck
from snapccs.kit import Kit
from snapccs.pool import Task, Worker
from snapccs.model import Corner
from snapccs.project import load_config
from snapccs.reduce import reduce_arc
from snapccs.runner import MAX_LIVE, Runner

CASES = Path(__file__).resolve().parent / "cases"
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0)
ROOT = Path(__file__).resolve().parents[1]
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
TH = {f"{name}_{d}": pct
      for name, pct in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                        ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
      for d in ("rise", "fall")}
TH["slew_derate_from_library"] = 1.0

C_PIN = 0.002        # pF: capdut's capacitor from A to VGND
LOAD = 0.005         # pF
VDD = 1.8
# Two points, a fast and a slow input; tw and tstop generous, tmax = slew / 50.
FAST = Point(slew=0.01, load=LOAD, tw=1.0, tstop=2.1, tmax=0.0002)
SLOW = Point(slew=0.5, load=LOAD, tw=2.0, tstop=6.0, tmax=0.01)


STUB_MODELS = CASES / "stub_models"
KIT_MODELS = Kit(load_config(ROOT / "configs/sky130_hd.toml")["kit"]).write_models("tt", ROOT / "build" / "models").parent


def deck(name: str, models: Path = KIT_MODELS) -> Deck:
    return render_arc_deck(cell=name, flavour="plain", corner=CORNER, models=models,
                                 netlist_text=(CASES / f"{name}.spice").read_text(), ports=PORTS,
                                 related="A", pin="X", sense="positive_unate", side={}, supplies=SUPPLIES)


def task(the_deck: Deck, points: list, tmp_path: Path, reducer=reduce_arc) -> Task:
    cache = Cache(tmp_path / "cache", {"ngspice": "made-up", "code": "made-up", "models": "made-up"})
    return Task(deck=the_deck, points=points, keys=[f"key{k}" for k in range(len(points))],
                      reducer=reducer, thresholds=TH, cache=cache, label=f"{the_deck.cell} (plain)")


def cached(t: Task) -> list[str]:
    return sorted(f.stem for f in t.cache.dir.glob("*.json"))


@pytest.fixture(scope="module")
def capdut(tmp_path_factory):
    """Two points on the ideal capacitor, in one pipe-mode process."""
    run = tmp_path_factory.mktemp("capdut")
    worker = Worker(run / "w")
    result = worker.serve(task(deck("capdut"), [FAST, SLOW], run))
    worker.close()
    assert result.errors == [] and result.loads == 1
    return result


def test_capdut_receiver_capacitance(capdut):
    # Hand calculation: the pin is an ideal 2 fF capacitor, so the charge into it from the ramp start to
    # any input level v is C * v: c1 = C * 0.9 V / 0.9 V, c2 = C * 0.54 V / 0.54 V, c_edge = C * 1.8 V / 1.8 V,
    # each 2 fF on both input edges (the falling edge's negative charge taken with its sign).
    assert capdut.transients == 2
    for res in capdut.results:
        edges = {e["in"]: e for e in res["edges"]}
        assert set(edges) == {"rise", "fall"}
        for e in edges.values():
            for name in ("c1", "c2", "c_edge"):
                assert e[name] > 0
                assert e[name] == pytest.approx(C_PIN, rel=0.005), (e["in"], name)
        capacitance = 0.5 * (edges["rise"]["c_edge"] + edges["fall"]["c_edge"])
        assert capacitance == pytest.approx(C_PIN, rel=0.005)


def test_capdut_output_vectors_integrate_to_c_vdd(capdut):
    # Hand calculation: C * Vdd = 5 fF * 1.8 V = 9 fC = 0.009 pC, into the load on the rise, out on the fall.
    q = LOAD * VDD
    assert q == pytest.approx(0.009)
    for res in capdut.results:
        edges = {e["out"]: e for e in res["edges"]}
        assert abs(ccs.integral(edges["rise"]["times"], edges["rise"]["currents"]) - q) <= 0.0005
        assert abs(ccs.integral(edges["fall"]["times"], edges["fall"]["currents"]) + q) <= 0.0005


@pytest.mark.parametrize("point", [0, 1])
def test_capdut_vectors_start_with_the_input_edge_and_hold_half_charge_at_the_reference(capdut, point):
    # The output follows the input exactly (an ideal buffer): on both edges the charge starts with the
    # input edge, so the vector starts at the edge's start (its stated t_zero, 0), and half the charge is
    # in when the input crosses 50 %, at reference_time. Both within one transient step.
    step = (FAST, SLOW)[point].tmax
    res = capdut.results[point]
    assert [e["out"] for e in res["edges"]] == ["rise", "fall"]
    for e in res["edges"]:
        times, cur = np.array(e["times"]), np.array(e["currents"])
        assert times[0] == pytest.approx(e["t_zero"], abs=1e-12)
        assert abs(e["t_zero"]) <= step
        q = np.concatenate(([0.0], np.cumsum(0.5 * (cur[1:] + cur[:-1]) * np.diff(times))))
        half = np.interp(0.5, q / q[-1], times)
        assert abs(half - e["reference_time"]) <= step, (e["out"], half, e["reference_time"])
        half = waveform.driver().time_at(0.5, (FAST, SLOW)[point].slew, e["in"])
        assert e["reference_time"] == pytest.approx(half, abs=1e-6)


def runner(tmp_path, workers=1, per_deck=1) -> tuple[Runner, Cache]:
    cache = Cache(tmp_path / "cache", {"ngspice": "made-up", "code": "made-up", "models": "made-up"})
    return Runner(cache, tmp_path / "runs", workers, TH, per_deck, out=io.StringIO()), cache


def test_missing_model_fails_and_caches_nothing(tmp_path):
    r, cache = runner(tmp_path)
    with pytest.raises(spice.SpiceError) as e:
        r.run([("nomodel", deck("nomodel"), SLOW)])
    msg = str(e.value)
    assert "did not load" in msg and "nomodel (plain)" in msg, msg
    assert list(cache.dir.iterdir()) == []


def test_no_crossing_names_the_point_and_caches_nothing(tmp_path):
    r, cache = runner(tmp_path)
    with pytest.raises(spice.SpiceError) as e:
        r.run([("capdut_stuck", deck("capdut_stuck", STUB_MODELS), SLOW)])
    msg = str(e.value)
    assert re.search(r"slew\W+0\.5\b", msg) and re.search(r"load\W+0\.005\b", msg), msg
    assert list(cache.dir.iterdir()) == []


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*a, **kw):
        raise AssertionError(f"ngspice started: {a!r}")
    monkeypatch.setattr(spice.subprocess, "run", refuse)
    monkeypatch.setattr(spice.subprocess, "Popen", refuse)


def test_deck_without_its_models_folder_raises(tmp_path, no_ngspice):
    lost = dataclasses.replace(deck("capdut"), models="")
    with pytest.raises(spice.SpiceError, match=r"\$MODELS"):
        spice.PipeSession(lost, tmp_path, "capdut")
    with pytest.raises(spice.SpiceError, match=r"\$MODELS"):
        spice.run_batch(lost, [SLOW], tmp_path, functools.partial(reduce_arc, thresholds=TH), "capdut")


def test_batch_without_points_raises(tmp_path, no_ngspice):
    with pytest.raises(spice.SpiceError, match="no points"):
        spice.run_batch(deck("capdut"), [], tmp_path, functools.partial(reduce_arc, thresholds=TH), "capdut")


# PIPE MODE AGAINST BATCH MODE

@pytest.fixture(scope="module")
def clkbuf_1():
    root = Path(__file__).resolve().parents[1]
    st = characterise.Setup(load_config(root / "configs/sky130_hd.toml"), root)
    return next(j.decks[0] for j in st.jobs if j.cell == "sky130_fd_sc_hd__clkbuf_1")


def without_time(figures: dict) -> dict:
    return {k: v for k, v in figures.items() if k != "trantime"}


def test_batch_and_pipe_mode_give_identical_figures(clkbuf_1, tmp_path):
    # clkbuf_1 at a fast and a slow point: every figure equal to the last bit, except ngspice's own timing
    points = [Point(slew=0.01, load=0.0005, tw=1.0, tstop=2.1, tmax=0.0002),
              Point(slew=1.5, load=0.13, tw=8.0, tstop=18.0, tmax=0.004)]
    batch = spice.run_batch(clkbuf_1, points, tmp_path / "batch", functools.partial(reduce_arc, thresholds=TH),
                            "clkbuf_1")
    worker = Worker(tmp_path / "pipe")
    pipe = worker.serve(task(clkbuf_1, points, tmp_path))
    worker.close()
    assert pipe.errors == [] and pipe.loads == 1
    for b, p in zip(batch, pipe.results):
        assert without_time(b) == without_time(p)


def test_section_file_gives_the_figures_of_the_kit_lib_line(clkbuf_1, tmp_path):
    # Second simulation: one point through the section file and through the kit's own
    # `.lib sky130.lib.spice tt`, equal in every printed figure but ngspice's own timing.
    kit = Kit(load_config(ROOT / "configs/sky130_hd.toml")["kit"])
    include = '.include "$MODELS/tt.spice"'
    assert clkbuf_1.text.count(include) == 1
    whole = dataclasses.replace(clkbuf_1, text=clkbuf_1.text.replace(include, f'.lib "{kit.models_path}" tt'))
    point = Point(slew=0.1, load=0.01, tw=1.5, tstop=3.2, tmax=0.0005)
    reduce = functools.partial(reduce_arc, thresholds=TH)
    (section,) = spice.run_batch(clkbuf_1, [point], tmp_path / "section", reduce, "clkbuf_1")
    (lib,) = spice.run_batch(whole, [point], tmp_path / "lib", reduce, "clkbuf_1")
    assert section["edges"][0]["delay"] > 0.02
    assert without_time(section) == without_time(lib)


def printed(text: str, name: str) -> list[str]:
    found = re.findall(rf"^@{re.escape(name)} = (\(.*?\)|\S+)", text, re.M | re.S)
    assert len(found) == 1, text[-2000:]
    return found[0].strip("()").split()


def test_alter_sets_the_values_that_alterparam_and_reset_set(tmp_path):
    # Consecutive points differ, so an alter that left the last values in place would show.
    rng = np.random.default_rng(7)
    points = [FAST, SLOW, Point(slew=0.0230506, load=0.00182, tw=0.1234, tstop=1.0, tmax=0.001)]
    points += [Point(slew=float(f"{rng.uniform(0.005, 1.5):.6g}"), load=float(f"{rng.uniform(5e-4, 0.5):.6g}"),
                           tw=float(f"{rng.uniform(0.1, 20):.4g}"), tstop=30.0, tmax=0.01) for _ in range(40)]
    points += [Point(slew=0.3, load=0.0, tw=3.5, tstop=8.0, tmax=0.0005, kind="paths")]
    the_deck = deck("capdut", STUB_MODELS)
    session = spice.PipeSession(the_deck, tmp_path, "values")
    session.command(["set numdgt=17"])
    shows = ["print @vin[pwl]", "print @cload[capacitance]"]
    by_reset = [session.command([*pt.lines()[:-1], *shows]) for pt in points]
    by_alter = [session.command([*pt.pipe_lines(the_deck)[:-1], *shows]) for pt in points]
    session.close()
    for pt, reset, alter in zip(points, by_reset, by_alter):
        assert printed(alter, "vin[pwl]") == printed(reset, "vin[pwl]"), pt
        if pt.kind != "paths":
            assert printed(alter, "cload[capacitance]") == printed(reset, "cload[capacitance]"), pt
    assert all(printed(a, "vin[pwl]") != printed(b, "vin[pwl]") for a, b in zip(by_alter, by_alter[1:]))


# FAILURES IN PIPE MODE

@dataclass(frozen=True)
class BadCommand(Point):
    def pipe_lines(self, the_deck, state=None):
        return ["frobnicate 1 2", *super().pipe_lines(the_deck, state)]


@dataclass(frozen=True)
class TwoTimes(Point):
    def pipe_lines(self, the_deck, state=None):
        return [*super().pipe_lines(the_deck, state), "echo Transient analysis time = 0.5"]


MID = Point(slew=0.2, load=LOAD, tw=1.5, tstop=4.0, tmax=0.004)
CUT = Point(slew=0.5, load=LOAD, tw=1.0, tstop=3.2, tmax=0.01)   # stops on the falling edge, past its 50 % (2.37 to 3.83 ns)


def test_a_point_that_can_not_be_measured_fails_alone(tmp_path):
    t = task(deck("capdut", STUB_MODELS), [FAST, CUT, SLOW], tmp_path)
    worker = Worker(tmp_path / "w")
    result = worker.serve(t)
    worker.close()
    assert [k for k, _ in result.errors] == [1] and "not settled" in result.errors[0][1]
    assert "slew 0.5 ns, load 0.005 pF" in result.errors[0][1]
    assert result.results[1] is None and result.loads == 1
    assert cached(t) == ["key0", "key2"]
    assert not list((tmp_path / "w" / "tmp").glob("p*.txt"))


def test_a_bad_command_fails_its_point_and_a_fresh_process_runs_the_rest_once(tmp_path):
    points = [FAST, BadCommand(**vars(MID)), SLOW, BadCommand(**vars(FAST)), MID]
    t = task(deck("capdut", STUB_MODELS), points, tmp_path)
    worker = Worker(tmp_path / "w")
    result = worker.serve(t)
    worker.close()
    assert [k for k, _ in result.errors] == [1, 3, 4]
    assert "no such command" in result.errors[0][1] and "stand-alone deck" in result.errors[0][1]
    assert "no such command" in result.errors[1][1]
    assert "not run, the fresh process failed too" in result.errors[2][1]
    assert result.loads == 2
    assert cached(t) == ["key0", "key2"]
    assert [r is not None for r in result.results] == [True, False, True, False, False]


def test_a_killed_process_fails_its_point_and_the_retry_runs_the_rest(tmp_path):
    long = Point(slew=0.5, load=LOAD, tw=2.0, tstop=6.0, tmax=0.00002)
    worker = Worker(tmp_path / "w")
    the_deck = deck("capdut", STUB_MODELS)

    def reducer(d, pt, t, vectors, meas, thresholds):
        if pt == FAST:      # the long point's commands are in: kill the process while it runs them
            os.kill(worker.sessions[spice.deck_id(d)].proc.pid, signal.SIGKILL)
        return reduce_arc(d, pt, t, vectors, meas, thresholds=thresholds)

    t = task(the_deck, [FAST, long, SLOW], tmp_path, reducer)
    result = worker.serve(t)
    worker.close()
    assert [k for k, _ in result.errors] == [1]
    assert "ngspice ended (exit -9)" in result.errors[0][1]
    assert result.loads == 2
    assert cached(t) == ["key0", "key2"]


def test_garbled_output_fails_its_point(tmp_path):
    t = task(deck("capdut", STUB_MODELS), [FAST, TwoTimes(**vars(MID)), SLOW], tmp_path)
    worker = Worker(tmp_path / "w")
    result = worker.serve(t)
    worker.close()
    assert [k for k, _ in result.errors] == [1] and "2 transient times" in result.errors[0][1]
    assert cached(t) == ["key0", "key2"] and result.loads == 2


@pytest.mark.parametrize("text, message", [
    ("m_first = 1.0e-10 targ= 2\nm_second = 2.0e-10\n", "0 transient times"),
    ("Transient analysis time = 0.1\nTransient analysis time = 0.2\n", "2 transient times"),
    ("Transient analysis time = fast\n", "garbled transient time"),
    ("m_first = 1.2.3 targ= 2\nTransient analysis time = 0.1\n", "garbled meas result"),
])
def test_parse_block_refuses_garbled_output(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse_block(deck("capdut"), text)


def test_parse_block_reads_meas_and_time():
    text = "m_first             =  1.5e-10 targ=  2e-10 trig=  5e-11\nTransient analysis time = 0.25\n"
    assert spice.parse_block(deck("capdut"), text) == {"m_first": 1.5e-10, "trantime": 0.25}


# SCHEDULING

def round_program(the_deck, cell, rounds, seen):
    for points in rounds:
        results = yield [(cell, the_deck, p) for p in points]
        seen.append((cell, [r["edges"][0]["slew"] for r in results]))


def renamed_capduts(names) -> dict:
    """capdut under other names: one deck each."""
    return {name: render_arc_deck(cell=name, flavour="plain", corner=CORNER, models=STUB_MODELS,
                                        netlist_text=(CASES / "capdut.spice").read_text().replace("capdut", name),
                                        ports=PORTS, related="A", pin="X", sense="positive_unate", side={},
                                        supplies=SUPPLIES) for name in names}


def test_programs_on_two_decks_run_every_point_once_in_one_process_a_deck(tmp_path):
    # The second round of each program asks for a point of its first again.
    r, cache = runner(tmp_path, workers=2, per_deck=1)
    decks = renamed_capduts(["capdut_a", "capdut_b"])
    seen = []
    r.drive([round_program(decks[n], n, [[FAST, MID], [SLOW, FAST]], seen) for n in decks])
    assert sorted(cell for cell, _ in seen) == ["capdut_a", "capdut_a", "capdut_b", "capdut_b"]
    assert r.stats.transients == 6 and r.stats.processes == 2 and r.stats.cached == 0
    assert len(list(cache.dir.glob("*.json"))) == 6
    again, _ = runner(tmp_path, workers=2, per_deck=1)
    again.drive([round_program(decks[n], n, [[FAST, MID], [SLOW, FAST]], []) for n in decks])
    assert again.stats.transients == 0 and again.stats.processes == 0 and again.stats.cached == 6


def test_one_worker_serves_a_program_on_more_decks_than_it_keeps_alive(tmp_path):
    # One program waits on four decks at once; a worker keeps three processes, so one is closed.
    assert MAX_LIVE == 3
    r, cache = runner(tmp_path, workers=1, per_deck=1)
    decks = renamed_capduts([f"capdut_{k}" for k in range(4)])
    results = r.run([(name, d, FAST) for name, d in decks.items()])
    assert len(results) == 4 and r.stats.transients == 4 and r.stats.processes == 4
    assert r.stats.max_live == 3


LONG = Point(slew=0.5, load=LOAD, tw=2.0, tstop=6.0, tmax=0.00001)   # about 600 000 steps


def test_two_workers_never_keep_more_than_three_processes_alive(tmp_path):
    # Worker 0 takes the long point's deck (the heaviest); worker 1 meets five decks that one program
    # waits on, holds three, and must wait rather than load a fourth while worker 0 is busy.
    r, cache = runner(tmp_path, workers=2, per_deck=1)
    decks = renamed_capduts([f"capdut_{k}" for k in range(6)])
    names = sorted(decks)
    box = {}

    def wide():
        box["results"] = yield [(n, decks[n], FAST) for n in names[:5]]

    r.drive([round_program(decks[names[5]], names[5], [[LONG]], []), wide()],
            expected={spice.deck_id(decks[names[5]]): 1000.0})
    assert len(box["results"]) == 5 and r.stats.transients == 6
    assert r.stats.max_live == MAX_LIVE


# (V, T) POINTS IN ONE PROCESS

def test_vt_loop_gives_the_figures_of_separate_decks_with_temp(clkbuf_1, tmp_path):
    # One process moves through two supplies and two temperatures by alterparam and reset; each point
    # against a batch run of its own deck, which sets the temperature with a .temp card.
    at = [(1.6, 125.0), (1.9, -40.0)]
    points = [Point(slew=0.1, load=0.02, tw=1.5, tstop=3.2, tmax=0.0005, vdd=v, temp=t) for v, t in at]
    worker = Worker(tmp_path / "pipe")
    pipe = worker.serve(task(clkbuf_1, [points[0], points[1], points[0]], tmp_path))
    worker.close()
    assert pipe.errors == [] and pipe.loads == 1
    reduce = functools.partial(reduce_arc, thresholds=TH)
    for (vdd, temp), point, found in zip(at, points, pipe.results):
        text = clkbuf_1.text.replace(".options temp={tval}", f".temp {temp:g}")
        text = text.replace(f".param vdd={clkbuf_1.vdd:g} ", f".param vdd={vdd:g} ")
        assert text.count(f".temp {temp:g}") == 1 and text.count(f".param vdd={vdd:g} ") == 1
        alone = dataclasses.replace(clkbuf_1, text=text, vdd=vdd, temp=temp)
        (direct,) = spice.run_batch(alone, [dataclasses.replace(point, vdd=None, temp=None)],
                                    tmp_path / f"alone{vdd:g}", reduce, "clkbuf_1")
        assert without_time(found) == without_time(direct)
    assert without_time(pipe.results[2]) == without_time(pipe.results[0])
    assert pipe.results[0]["edges"][0]["delay"] > 1.1 * pipe.results[1]["edges"][0]["delay"]


def test_a_point_names_both_supply_and_temperature():
    with pytest.raises(ValueError, match="both or neither"):
        Point(slew=0.1, load=0.02, tw=1.5, tstop=3.2, tmax=0.0005, vdd=1.6)


# WRDATA

def test_rows_of_one_printed_time_keep_the_last(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("1e-9 0.1 1e-9 5\n2e-9 0.2 2e-9 6\n2e-9 0.3 2e-9 7\n3e-9 0.4 3e-9 8\n")
    t, (a, b) = spice.read_wrdata(path, 2)
    assert t.tolist() == [1e-9, 2e-9, 3e-9] and a.tolist() == [0.1, 0.3, 0.4] and b.tolist() == [5, 7, 8]


def test_time_going_backwards_in_wrdata_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("1e-9 0.1\n3e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(spice.SpiceError, match="backwards"):
        spice.read_wrdata(path, 1)
    path.write_text("1e-9 0.1 x\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.read_wrdata(path, 1)
