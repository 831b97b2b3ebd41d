from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from snapccs import vt
from snapccs.project import load_config
from snapccs.vt import VT

ROOT = Path(__file__).resolve().parents[1]
TARGETS = {"low_voltage": VT(1.60, 25.0), "automotive_hot": VT(1.80, 125.0), "cold_fast": VT(1.90, -40.0)}
TT = VT(1.80, 25.0)
TRAINING = [TT] + [VT(v, t) for v in (1.55, 1.70, 1.85, 2.00) for t in (-40.0, 42.5, 125.0)]
HELDOUT = [VT(1.925, -40.0), VT(1.775, 125.0), VT(1.625, 0.0)]


def plan(**changes) -> vt.Plan:
    heldout = changes.pop("heldout", HELDOUT)
    targets = changes.pop("targets", TARGETS)
    base = vt.Plan(tt=TT, training=list(TRAINING), heldout=list(heldout), targets=dict(targets),
                   owner=[vt.nearest_target(p, targets) for p in heldout], written=list(targets))
    return dataclasses.replace(base, **changes)


def test_committed_plan_holds_every_rule():
    found = vt.read_plan(load_config(ROOT / "configs/sky130_hd.toml"), ROOT)
    assert found.training[0] == TT and set(found.targets) == set(TARGETS)
    assert found.owner == ["cold_fast", "automotive_hot", "low_voltage"]


def test_a_sound_plan_passes():
    vt.check(plan())


def test_a_target_among_the_training_points_fails():
    with pytest.raises(vt.PlanError, match="target cold_fast at 1.85 V, -40 C is a training point"):
        vt.check(plan(targets={**TARGETS, "cold_fast": VT(1.85, -40.0)}, heldout=HELDOUT))


def test_a_heldout_point_among_the_training_points_fails():
    with pytest.raises(vt.PlanError, match="held-out point 1.7 V, 125 C is a training point"):
        vt.check(plan(heldout=[HELDOUT[0], VT(1.70, 125.0), HELDOUT[2]]))


def test_a_target_outside_the_training_hull_fails():
    inner = [TT] + [VT(v, t) for v in (1.55, 2.00) for t in (-30.0, 125.0)]
    with pytest.raises(vt.PlanError, match="cold_fast at 1.9 V, -40 C lies outside the hull"):
        vt.check(plan(training=inner))


def test_a_target_on_the_hull_edge_passes_and_just_past_it_fails():
    assert vt.inside_hull(TARGETS["cold_fast"], TRAINING) and vt.inside_hull(TARGETS["automotive_hot"], TRAINING)
    assert not vt.inside_hull(VT(1.90, -40.01), TRAINING)
    assert not vt.inside_hull(VT(2.001, 0.0), TRAINING)


def test_a_heldout_point_at_the_temperature_midpoint_fails():
    with pytest.raises(vt.PlanError, match="temperature midpoint 42.5 C"):
        vt.check(plan(heldout=[*HELDOUT[:2], VT(1.625, 42.5)]))
    vt.check(plan(heldout=[*HELDOUT[:2], VT(1.625, 42.6)]))


def test_a_target_with_no_heldout_point_fails():
    # Both inner points lie nearer to low_voltage than to cold_fast, which then has none of its own.
    with pytest.raises(vt.PlanError, match="target cold_fast has no held-out point"):
        vt.check(plan(heldout=[VT(1.625, -40.0), VT(1.775, 125.0), VT(1.625, 0.0)]))


def test_heldout_points_on_both_edges_and_inside_are_required():
    with pytest.raises(vt.PlanError, match="no held-out point on the -40 C edge"):
        vt.check(plan(heldout=[VT(1.925, -30.0), *HELDOUT[1:]]))
    with pytest.raises(vt.PlanError, match="no held-out point on the 125 C edge"):
        vt.check(plan(heldout=[HELDOUT[0], VT(1.775, 110.0), HELDOUT[2]]))
    with pytest.raises(vt.PlanError, match="3 or more"):
        vt.check(plan(heldout=HELDOUT[:2]))


def test_nearest_target_in_both_orders():
    # Scaled by the training ranges, (1.75 V, 25 C) lies nearer to low_voltage than to tt's neighbours.
    two = {"a": VT(1.60, 25.0), "b": VT(1.90, 25.0)}
    assert vt.nearest_target(VT(1.70, 25.0), two) == "a"
    assert vt.nearest_target(VT(1.80, 25.0), two) == "b"
    assert vt.nearest_target(VT(1.75, 25.0), two) == "a"       # a tie goes to the first name


def test_join_pairs_each_training_point_with_its_runs():
    runs = {p: {"at": p} for p in TRAINING}
    inputs, results = vt.join(plan(), runs)
    assert inputs.shape == (len(TRAINING), 2)
    assert [r["at"] for r in results] == TRAINING
    assert np.array_equal(inputs[:, 1], [p.temp for p in TRAINING])
    del runs[VT(2.00, 125.0)]
    with pytest.raises(vt.PlanError, match="no results for training points 2 V, 125 C"):
        vt.join(plan(), runs)


def test_garbled_plan_fails(tmp_path):
    cfg = load_config(ROOT / "configs/sky130_hd.toml")
    broken = {**cfg, "release2": {**cfg["release2"], "training": [[1.55]]}}
    with pytest.raises(vt.PlanError, match="pairs"):
        vt.read_plan(broken, ROOT)
    (tmp_path / "limits.toml").write_text("[[corner]]\nname = \"x\"\n")
    with pytest.raises(vt.PlanError, match="no \\[\\[corner\\]\\] entries"):
        vt.read_targets(tmp_path / "limits.toml")
    unknown = {**cfg, "release2": {**cfg["release2"], "written": ["nokit_corner"]}}
    with pytest.raises(vt.PlanError, match="nokit_corner"):
        vt.read_plan(unknown, ROOT)
    stray = {**cfg, "release2": {**cfg["release2"], "exclude": ["low_voltage/sky130_fd_sc_hd__clkbuf_1"]}}
    with pytest.raises(vt.PlanError, match="name no written corner"):
        vt.read_plan({**stray, "release2": {**stray["release2"], "written": ["cold_fast"]}}, ROOT)
