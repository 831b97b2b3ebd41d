from __future__ import annotations

import functools
import io
import re
from pathlib import Path

import numpy as np
import pytest

from snapccs import ccs, spice
from snapccs.characterise import Runner
from snapccs.model import Corner
from snapccs.reduce import reduce_arc

CASES = Path(__file__).resolve().parent / "cases"
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0)
MODELS_REF = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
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
FAST = spice.Point(slew=0.01, load=LOAD, tw=1.0, tstop=2.1, tmax=0.0002)
SLOW = spice.Point(slew=0.5, load=LOAD, tw=2.0, tstop=6.0, tmax=0.01)


def deck(name: str) -> spice.Deck:
    return spice.render_arc_deck(cell=name, flavour="plain", corner=CORNER, models_ref=MODELS_REF,
                                 netlist_text=(CASES / f"{name}.spice").read_text(), ports=PORTS,
                                 inp="A", out="X", sense="positive_unate", side={}, supplies=SUPPLIES)


@pytest.fixture(scope="module")
def capdut(tmp_path_factory):
    """One session of two points on the ideal capacitor."""
    run = tmp_path_factory.mktemp("capdut")
    return spice.run_session(deck("capdut"), [FAST, SLOW], run, functools.partial(reduce_arc, thresholds=TH),
                             label="capdut (plain)")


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
def test_capdut_vectors_start_at_the_ramp_and_hold_half_charge_at_the_reference(capdut, point):
    # The output follows the input exactly (an ideal buffer): on both edges the charge starts with the
    # ramp, so the vector starts at the edge's ramp start (its stated t_zero, 0), and half the charge is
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
        assert e["reference_time"] == pytest.approx(0.5 * (FAST, SLOW)[point].slew / 0.6, abs=1e-6)


def runner(tmp_path) -> tuple[Runner, spice.Cache]:
    cache = spice.Cache(tmp_path / "cache", {"ngspice": "made-up", "code": "made-up", "models": "made-up"})
    return Runner(cache, tmp_path / "runs", workers=1, chunk_points=40, thresholds=TH, out=io.StringIO()), cache


def test_missing_model_fails_and_caches_nothing(tmp_path):
    r, cache = runner(tmp_path)
    with pytest.raises(spice.SpiceError) as e:
        r.run([("nomodel", deck("nomodel"), SLOW)])
    msg = str(e.value)
    assert "session.sp" in msg and "nomodel (plain)" in msg, msg
    assert list(cache.dir.iterdir()) == []


def test_no_crossing_names_the_point_and_caches_nothing(tmp_path):
    r, cache = runner(tmp_path)
    with pytest.raises(spice.SpiceError) as e:
        r.run([("capdut_stuck", deck("capdut_stuck"), SLOW)])
    msg = str(e.value)
    assert re.search(r"slew\W+0\.5\b", msg) and re.search(r"load\W+0\.005\b", msg), msg
    assert list(cache.dir.iterdir()) == []


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*a, **kw):
        raise AssertionError(f"ngspice started: {a!r}")
    monkeypatch.setattr(spice.subprocess, "run", refuse)


def test_41_points_raise_before_ngspice(tmp_path, no_ngspice):
    pts = [spice.Point(slew=0.01 * (k + 1), load=LOAD, tw=1.0, tstop=3.0, tmax=0.01) for k in range(41)]
    with pytest.raises(spice.SpiceError, match="41 points exceed the chunk limit 40"):
        spice.run_session(deck("capdut"), pts, tmp_path, functools.partial(reduce_arc, thresholds=TH), "capdut")


def test_empty_chunk_raises(tmp_path, no_ngspice):
    with pytest.raises(spice.SpiceError, match="empty chunk"):
        spice.run_session(deck("capdut"), [], tmp_path, functools.partial(reduce_arc, thresholds=TH), "capdut")


def test_pdk_root_unset_raises(tmp_path, no_ngspice, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run_session(deck("capdut"), [SLOW], tmp_path, functools.partial(reduce_arc, thresholds=TH), "capdut")


def test_a_failing_point_stores_the_points_before_it_and_leaves_no_waveform(tmp_path):
    # The second point stops while its falling input ramp is still half-way: its output has not
    # settled, so it fails; the first point is stored, the second is not, and no wrdata file stays.
    cut = spice.Point(slew=0.5, load=LOAD, tw=1.0, tstop=2.3, tmax=0.01)
    stored = {}
    with pytest.raises(spice.SpiceError) as e:
        spice.run_session(deck("capdut"), [FAST, cut], tmp_path, functools.partial(reduce_arc, thresholds=TH),
                          label="capdut (plain)", store=lambda k, r: stored.setdefault(k, r))
    assert "point 1 (slew 0.5 ns, load 0.005 pF)" in str(e.value) and "not settled" in str(e.value)
    assert list(stored) == [0]
    assert not list((tmp_path / "tmp").glob("p*.txt"))
