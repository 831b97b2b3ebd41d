from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from snapccs import characterise, cli, spice
from snapccs.cache import Cache, model_files, models_hash
from snapccs.decks import TD, Deck, Point, edge_time, render_arc_deck
from snapccs.grid import Widening, bilinear, bound_used, committed_text, geometric_midpoint, miss, unseen_sample
from snapccs.kit import write_section
from snapccs.measure import receiver_swings
from snapccs.model import Arc, Corner
from snapccs.project import git_commit, load_config
from snapccs.reduce import receiver_thresholds
from snapccs.runner import Runner, ask, hold_runs, off_the_lattice
from snapccs.tables import QUANTITIES, group_receiver, group_tables, pin_tables

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs" / "sky130_hd.toml"

# BILINEAR

XS = [1.0, 2.0, 4.0]
YS = [10.0, 20.0, 50.0, 100.0]
TAB = [[1.0, 2.0, 4.0, 8.0],          # every entry differs, so do the four corners (1, 8, 9, 17)
       [3.0, 7.0, 5.0, 6.0],
       [9.0, 11.0, 13.0, 17.0]]


def test_bilinear_off_grid_in_both_axes():
    # x = 1.25: u = 0.25 in [1, 2]; y = 26: v = (26 - 20) / 30 = 0.2 in [20, 50].
    # 0.75 * 0.8 * 2 + 0.25 * 0.8 * 7 + 0.75 * 0.2 * 4 + 0.25 * 0.2 * 5 = 1.2 + 1.4 + 0.6 + 0.25 = 3.45
    assert bilinear(XS, YS, TAB, 1.25, 26.0) == pytest.approx(3.45, rel=1e-12)


def test_bilinear_last_interval_of_both_axes():
    # x = 3: u = 0.5 in [2, 4]; y = 90: v = 0.8 in [50, 100].
    # 0.5 * 0.2 * 5 + 0.5 * 0.2 * 13 + 0.5 * 0.8 * 6 + 0.5 * 0.8 * 17 = 0.5 + 1.3 + 2.4 + 6.8 = 11.0
    assert bilinear(XS, YS, TAB, 3.0, 90.0) == pytest.approx(11.0, rel=1e-12)


def test_bilinear_at_grid_points():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert bilinear(XS, YS, TAB, x, y) == pytest.approx(TAB[i][j], rel=1e-12), (x, y)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 100.1)])
def test_bilinear_outside_raises(x, y):
    with pytest.raises(ValueError, match="outside the grid"):
        bilinear(XS, YS, TAB, x, y)


def test_bilinear_wrong_shape_raises():
    transposed = [list(col) for col in zip(*TAB)]
    with pytest.raises(ValueError, match="does not match"):
        bilinear(XS, YS, transposed, 2.0, 20.0)


# WIDENING


def values(grid: float, mids: dict):
    """A made-up value function: every quantity is `grid` at a grid slew, mids[slew] at a midpoint."""
    def value(s, c):
        v = mids.get(s, grid)
        return {q: v for q in QUANTITIES}
    return value


def one_interval(sim_mid: float, grid: float) -> tuple[Widening, int]:
    w = Widening(slews=[0.1, 0.4], loads=[0.01], widen_pct=1.0, max_points=13)
    return w, w.update(values(grid, {geometric_midpoint(0.1, 0.4): sim_mid}))


def test_widening_adds_a_midpoint_just_past_the_target():
    # interp = 1.0 + 0.01 * (1 + 1e-6) against sim 1.0: miss() = 1.0 + 1e-6
    grid = 1.0 + 0.01 * (1 + 1e-6)
    assert miss(grid, 1.0, 1.0) == pytest.approx(1.0 + 1e-6, abs=1e-9)
    w, added = one_interval(1.0, grid)
    assert added == 1 and not w.done
    assert w.slews == [0.1, geometric_midpoint(0.1, 0.4), 0.4]


def test_widening_keeps_the_grid_just_inside_the_target():
    grid = 1.0 + 0.01 * (1 - 1e-6)
    assert miss(grid, 1.0, 1.0) == pytest.approx(1.0 - 1e-6, abs=1e-9)
    w, added = one_interval(1.0, grid)
    assert added == 0 and w.done
    assert w.slews == [0.1, 0.4]


@pytest.mark.parametrize("off, split", [(0.00039, False), (0.00041, True)])
def test_widening_floor_near_zero_delay(off, split):
    # sim 0.0001 ns: 1 % of it is 1e-6 ns, so the floor 0.0004 ns (0.4 ps) is the target.
    w, added = one_interval(0.0001, 0.0001 + off)
    assert added == (1 if split else 0)


@pytest.mark.parametrize("worse, chosen", [("low", (0.1, 0.4)), ("high", (0.4, 1.6))])
def test_widening_adds_the_worst_first_when_room_is_short(worse, chosen):
    # Both intervals fail; one point of room (max_points 4 against 3 slews): the worse one gets it.
    lo, hi = geometric_midpoint(0.1, 0.4), geometric_midpoint(0.4, 1.6)
    mids = {lo: 1.05, hi: 1.03} if worse == "low" else {lo: 1.03, hi: 1.05}
    w = Widening(slews=[0.1, 0.4, 1.6], loads=[0.01], widen_pct=1.0, max_points=4)
    assert w.update(values(1.0, mids)) == 1
    assert sorted(w.error(k) for k in w.checked) == pytest.approx(sorted([0.03 / 0.0103, 0.05 / 0.0105]))
    assert w.slews == sorted([0.1, 0.4, 1.6, geometric_midpoint(*chosen)])


@pytest.mark.parametrize("worse", ["low", "high"])
def test_residual_is_the_worst_interval(worse):
    lo, hi = geometric_midpoint(0.1, 0.4), geometric_midpoint(0.4, 1.6)
    mids = {lo: 1.008, hi: 1.005} if worse == "low" else {lo: 1.005, hi: 1.008}
    w = Widening(slews=[0.1, 0.4, 1.6], loads=[0.01], widen_pct=1.0, max_points=13)
    assert w.update(values(1.0, mids)) == 0
    err, where = w.residual()
    assert err == pytest.approx(0.008 / 0.01008)
    assert where == (("slew", 0.1, 0.4, 0.01) if worse == "low" else ("slew", 0.4, 1.6, 0.01))


def test_widening_splits_the_load_interval_where_only_fall_transition_misses():
    # Every table is linear in slew and load, so interpolation is exact, except fall_transition, which
    # carries 6 * (c - 0.03) * (0.09 - c) ns on loads 0.03 to 0.09 pF: zero at every grid load and
    # 6 * 0.02196 * 0.03804 = 0.0050 ns at that interval's midpoint, five times the 1 % target of 0.001 ns.
    def value(s, c):
        bump = 6.0 * (c - 0.03) * (0.09 - c) if 0.03 < c < 0.09 else 0.0
        return {"cell_rise": 0.05 + 0.3 * s + 2.0 * c, "cell_fall": 0.04 + 0.2 * s + 1.5 * c,
                "rise_transition": 0.03 + 0.1 * s + 3.0 * c, "fall_transition": 0.02 + 0.15 * s + 2.5 * c + bump}

    w = Widening(slews=[0.1, 0.4], loads=[0.01, 0.03, 0.09], widen_pct=1.0, max_points=13)
    assert w.update(value) == 1
    assert w.slews == [0.1, 0.4]
    assert w.loads == [0.01, 0.03, geometric_midpoint(0.03, 0.09), 0.09]
    failed = sorted(key for key in w.checked if w.error(key) > 1.0)
    assert failed == [("load", 0.03, 0.09, 0.1), ("load", 0.03, 0.09, 0.4)]


def test_residual_of_a_planned_widening_raises():
    w = Widening(slews=[0.1, 0.4], loads=[0.01, 0.02], widen_pct=1.0, max_points=13)
    w.update(None)
    with pytest.raises(ValueError, match="planned"):
        w.residual()


# RECEIVER AND PIN TABLES

TH = {f"{name}_{d}": pct
      for name, pct in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                        ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
      for d in ("rise", "fall")}


def edge(d_in: str, d_out: str, delay: float, slew: float = 0.05, c1: float = 1e-3, c2: float = 1e-3) -> dict:
    return {"in": d_in, "out": d_out, "delay": delay, "slew": slew, "reference_time": 0.1,
            "times": [0.1, 0.2, delay], "currents": [0.0, 1.0, 0.0], "c1": c1, "c2": c2}


def made_job(slews, loads, states, sense="positive_unate", conditions=None) -> characterise.ArcJob:
    arc = Arc("A", "X", sense, "combinational", index_1=list(slews), index_2=list(loads))
    return characterise.ArcJob(cell="madebuf", arc=arc, decks=[None] * len(states), states=states,
                     widenings=[Widening(slews=list(slews), loads=list(loads), widen_pct=1.0, max_points=13)
                                for _ in states],
                     conditions=conditions or [None] * len(states))


def receiver_job() -> characterise.ArcJob:
    """Three slews, the kit's middle load 0.02 and one other; every C1, C2 and c_edge distinct."""
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.02, 0.4]
    job = made_job(slews, loads, [{}])
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            base = 1e-3 * (1 + i) + 1e-5 * j          # pF; the other loads must not leak in
            job.results[0][(s, c)] = {"edges": [edge("rise", "rise", 0.1, c1=base + 1e-4, c2=base + 2e-4),
                                                edge("fall", "fall", 0.1, c1=base + 4e-4, c2=base + 5e-4)]}
    return job


def test_pin_tables_write_every_field_from_the_middle_load():
    pt = pin_tables("A", [receiver_job()], TH)
    mid = [1e-3 * (1 + i) + 1e-5 for i in range(3)]        # load index 1 of every slew
    assert pt.pin == "A" and pt.index_1 == [0.01, 0.1, 1.0]
    assert pt.receiver_capacitance1_rise == pytest.approx([m + 1e-4 for m in mid], abs=1e-15)
    assert pt.receiver_capacitance2_rise == pytest.approx([m + 2e-4 for m in mid], abs=1e-15)
    assert pt.receiver_capacitance1_fall == pytest.approx([m + 4e-4 for m in mid], abs=1e-15)
    assert pt.receiver_capacitance2_fall == pytest.approx([m + 5e-4 for m in mid], abs=1e-15)
    # Hand calculation at the middle slew (base 2.01e-3 pF): charge to the far threshold over its swing,
    # (0.5 * c1 + 0.3 * c2) / 0.8 on both edges (50 % delay threshold, 80 % and 20 % slew thresholds).
    rise = (0.5 * 2.11e-3 + 0.3 * 2.21e-3) / 0.8
    fall = (0.5 * 2.41e-3 + 0.3 * 2.51e-3) / 0.8
    assert (rise, fall) == pytest.approx((2.1475e-3, 2.4475e-3), abs=1e-15)
    assert pt.rise_capacitance == pytest.approx(rise, abs=1e-15)
    assert pt.fall_capacitance == pytest.approx(fall, abs=1e-15)
    assert pt.capacitance == pytest.approx(0.5 * (rise + fall), abs=1e-15)
    group = group_receiver(receiver_job(), 0, TH)
    assert group.receiver_capacitance1_rise == pt.receiver_capacitance1_rise
    assert (group.rise_capacitance, group.fall_capacitance) == (pt.rise_capacitance, pt.fall_capacitance)


# CONDITIONAL GROUPS

def fill(job, record):
    """Every grid point of every state: record(m, slew, load) -> reduced result."""
    for m, w in enumerate(job.widenings):
        for s in w.slews:
            for c in w.loads:
                job.results[m][(s, c)] = record(m, s, c)


def test_each_state_is_a_group_of_its_own_with_its_when():
    # state 0 is slower at the first slew, state 1 at the second: each group keeps its own entries,
    # transitions, vectors and receiver tables, so no table steps where the slower state changes
    job = made_job([0.01, 0.1], [0.001, 0.02, 0.4], [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}],
                   conditions=["!A1&!S", "A1&!S"])
    delays = {(0, 0.01): 0.25, (1, 0.01): 0.20, (0, 0.1): 0.20, (1, 0.1): 0.25}

    def record(m, s, c):
        d = delays[(m, s)]
        return {"edges": [edge("rise", "rise", d, slew=d / 2, c1=d * 1e-2, c2=d * 2e-2),
                          edge("fall", "fall", d + 0.01, slew=d / 3, c1=d * 3e-2, c2=d * 4e-2)]}

    fill(job, record)
    first, second = (group_tables(job, m, TH) for m in (0, 1))
    assert (first.when, first.state, second.when, second.state) == \
        ("!A1&!S", {"A1": 0, "S": 0}, "A1&!S", {"A1": 1, "S": 0})
    assert first.cell_rise == [[0.25] * 3, [0.20] * 3] and second.cell_rise == [[0.20] * 3, [0.25] * 3]
    assert first.fall_transition == [[0.25 / 3] * 3, [0.20 / 3] * 3]
    assert [v.times[-1] for v in first.output_current_rise] == [0.25] * 3 + [0.20] * 3
    assert first.receiver.receiver_capacitance1_rise == pytest.approx([0.25e-2, 0.20e-2])
    assert second.receiver.receiver_capacitance2_fall == pytest.approx([0.8e-2, 1e-2])


def pin_job(sense, c1s, when):
    # one slew, the kit's middle load; state m has C1 c1s[m] on both edges and C2 half of it
    job = made_job([0.1], [0.001, 0.02, 0.4], [{"B": 0}, {"B": 1}], sense=sense, conditions=[f"!{when}", when])
    out = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    fill(job, lambda m, s, c: {"edges": [edge("rise", out[0], 0.2, c1=c1s[m], c2=c1s[m] / 2),
                                         edge("fall", out[1], 0.2, c1=c1s[m], c2=c1s[m] / 2)]})
    return job


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("states", [1, -1])
def test_pin_capacitance_is_the_largest_over_two_groups_of_two_states(order, states):
    # the largest sits in the second state of the second group; capacitance, rise and fall all take it
    positive = pin_job("positive_unate", (1.0e-3, 2.0e-3)[::states], "B")
    negative = pin_job("negative_unate", (1.5e-3, 3.0e-3)[::states], "C")
    pin = pin_tables("A", [positive, negative][::order], TH)
    largest = (0.5 * 3.0e-3 + 0.3 * 1.5e-3) / 0.8
    assert largest == pytest.approx(2.4375e-3)
    assert pin.capacitance == pytest.approx(largest) and pin.rise_capacitance == pytest.approx(largest)
    assert pin.fall_capacitance == pytest.approx(largest)
    assert pin.receiver_capacitance1_rise == [3.0e-3] and pin.receiver_capacitance2_fall == [1.5e-3]
    assert group_receiver(positive, 0 if states == 1 else 1, TH).receiver_capacitance1_rise == [1.0e-3]


def test_a21oi_2_b1_writes_each_of_three_states_in_its_own_group():
    # B1 falling, 0.1 ns, 0.128 pF: Y rises in 773, 1038 and 1057 ps with A1,A2 = 00, 01 and 10
    states = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    job = made_job([0.01, 0.1], [0.0005, 0.128], states, sense="negative_unate",
                   conditions=["!A1&!A2", "!A1&A2", "A1&!A2"])
    rise, fall = (0.773, 1.038, 1.057), (0.30, 0.20, 0.10)
    fill(job, lambda m, s, c: {"edges": [edge("rise", "fall", fall[m]), edge("fall", "rise", rise[m])]})
    groups = [group_tables(job, m, TH) for m in range(3)]
    assert [g.cell_rise[1][1] for g in groups] == list(rise)
    assert [g.cell_fall[1][1] for g in groups] == list(fall)
    assert [g.when for g in groups] == ["!A1&!A2", "!A1&A2", "A1&!A2"]


@pytest.mark.parametrize("order", [1, -1])
def test_simulation_window_comes_from_the_slower_state(order):
    # calibration: state "slow" takes 0.5 ns and a 0.2 ns output slew at every corner, "fast" 0.1 and
    # 0.05; the window is 2 * (input edge + delay + 5 slews) + 50 ps
    job = made_job([0.01, 0.1], [0.001, 0.02], [{"B": 0}, {"B": 1}])
    fast = {"edges": [edge("rise", "rise", 0.1, slew=0.05), edge("fall", "fall", 0.1, slew=0.05)]}
    slow = {"edges": [edge("rise", "rise", 0.5, slew=0.2), edge("fall", "fall", 0.5, slew=0.2)]}
    for s in (0.01, 0.1):
        for c in (0.001, 0.02):
            job.calib[(s, c)] = [fast, slow][::order]
    pt = job.point(0.1, 0.02)
    assert pt.tw == characterise.round_sig(2 * (edge_time(0.1, "rise") + 0.5 + 1.0) + 0.05)
    assert pt.tmax == characterise.round_sig(0.2 / 50)


def test_part_names_the_group_by_its_when():
    job = made_job([0.1], [0.01], [{"A1": 0}, {"A1": 1}], conditions=["!A1", "A1"])
    assert [job.part(m) for m in (0, 1)] == ["madebuf/A->X/positive_unate/!A1", "madebuf/A->X/positive_unate/A1"]
    assert made_job([0.1], [0.01], [{}]).part(0) == "madebuf/A->X/positive_unate"


def test_a_job_refuses_a_state_count_that_differs():
    with pytest.raises(ValueError, match="one per side state"):
        made_job([0.1], [0.01], [{"B": 0}, {"B": 1}], conditions=["!B"])


# UNSEEN MIDPOINTS

@pytest.mark.parametrize("off, used", [(0.05 * (1 + 1e-6), 1.0 + 1e-6), (0.05 * (1 - 1e-6), 1.0 - 1e-6)])
def test_bound_used_just_past_and_inside_five_percent(off, used):
    assert bound_used(1.0 + off, 1.0, 5.0, 2.0) == pytest.approx(used, abs=1e-9)


@pytest.mark.parametrize("off, used", [(0.0021, 1.05), (0.0019, 0.95)])
def test_bound_used_takes_two_ps_near_zero(off, used):
    # sim 10 ps: 5 % of it is 0.5 ps, so the 2 ps floor is the bound
    assert bound_used(0.01 + off, 0.01, 5.0, 2.0) == pytest.approx(used)


def test_bound_used_refuses_a_bound_that_is_not_positive():
    with pytest.raises(ValueError, match="not positive"):
        bound_used(1.0, 1.0, 0.0, 2.0)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_unseen_is_the_worst_final_midpoint_of_each_table(worse):
    # both intervals pass the 1 % target; cell_rise misses by 0.8 % at one midpoint and 0.5 % at the other,
    # so in units of 5 % the worst is 0.008 / 1.008 / 0.05 wherever it lies; the other tables are exact
    lo, hi = geometric_midpoint(0.1, 0.4), geometric_midpoint(0.4, 1.6)
    mids = {lo: 1.008, hi: 1.005} if worse == "low" else {lo: 1.005, hi: 1.008}

    def value(s, c):
        return {q: (mids.get(s, 1.0) if q == "cell_rise" else 1.0) for q in QUANTITIES}

    w = Widening(slews=[0.1, 0.4, 1.6], loads=[0.01], widen_pct=1.0, max_points=13)
    assert w.update(value) == 0
    unseen = w.unseen(5.0, 2.0)
    used, at, written, simulated = unseen["cell_rise"]
    assert used == pytest.approx(0.008 / 1.008 / 0.05)
    assert at == ((lo if worse == "low" else hi), 0.01) and (written, simulated) == (1.0, 1.008)
    assert [unseen[q][0] for q in ("cell_fall", "rise_transition", "fall_transition")] == [0.0, 0.0, 0.0]


def test_unseen_leaves_out_midpoints_the_grid_kept():
    # the first round splits the interval, so its midpoint is a grid point and no longer unseen
    w, added = one_interval(1.0, 1.02)
    assert added == 1
    mid = geometric_midpoint(0.1, 0.4)
    w.update(values(1.02, {mid: 1.02}))
    assert w.done
    assert all(at[0] != mid for _, at, _, _ in w.unseen(5.0, 2.0).values())


def test_unseen_of_a_planned_widening_raises():
    w = Widening(slews=[0.1, 0.4], loads=[0.01, 0.02], widen_pct=1.0, max_points=13)
    w.update(None)
    with pytest.raises(ValueError, match="planned"):
        w.unseen(5.0, 2.0)


@pytest.mark.parametrize("direction, swings", [("rise", (0.5, 0.3)), ("fall", (0.5, 0.3))])
def test_receiver_swings_follow_the_thresholds(direction, swings):
    def far_swings(th, d):
        return receiver_swings(d, *receiver_thresholds(th, d))
    assert far_swings(TH, direction) == pytest.approx(swings)
    skewed = dict(TH, input_threshold_pct_rise=40.0, input_threshold_pct_fall=60.0,
                  slew_upper_threshold_pct_rise=90.0, slew_lower_threshold_pct_fall=10.0)
    assert far_swings(skewed, direction) == pytest.approx((0.4, 0.5))


# CHUNKS


# PLAN AND CAPS


@pytest.fixture(scope="module")
def kit_setup():
    return characterise.Setup(load_config(CONFIG), ROOT, committed=False)


@pytest.fixture(scope="module")
def committed_setup():
    return characterise.Setup(load_config(CONFIG), ROOT)


def test_plan_of_both_flavours_stays_within_the_budget():
    cfg = load_config(CONFIG)
    budget = cfg["budget"]
    for committed, cap in ((False, "grid_transients"), (True, "transients")):
        setups = [characterise.Setup(cfg, ROOT, flavour, committed) for flavour in cfg["library"]["flavours"]]
        plans = [characterise.plan(setup.jobs, int(budget["processes_per_deck"])) for setup in setups]
        assert sum(p["transients"] for p in plans) <= budget[cap]
        assert sum(p["processes"] for p in plans) <= budget["processes"]
        for setup, p in zip(setups, plans):
            assert p["processes"] == sum(len(j.decks) for j in setup.jobs) * budget["processes_per_deck"]


def test_committed_plan_counts_calibration_grid_and_sample(committed_setup):
    for job in committed_setup.jobs:
        row = characterise.plan([job], 4)["rows"][0]
        grids = sum(len(w.slews) * len(w.loads) for w in job.widenings)
        assert row["transients"] == 4 * len(job.states) + grids + 9 * len(job.states)


def test_plan_counts_every_side_state(kit_setup):
    rows = {(r["cell"].removeprefix("sky130_fd_sc_hd__"), r["arc"], r["sense"]): r
            for r in characterise.plan(kit_setup.jobs, 4)["rows"]}
    one = rows[("clkbuf_1", "A->X", "positive_unate")]
    assert (one["states"], one["processes"]) == (1, 4)
    for key, states in ((("mux2_1", "A0->X", "positive_unate"), 2), (("mux2_1", "S->X", "negative_unate"), 1),
                        (("a21oi_2", "B1->Y", "negative_unate"), 3)):
        assert (rows[key]["states"], rows[key]["transients"]) == (states, states * one["transients"])
        assert rows[key]["processes"] == 4 * states


def test_check_caps_just_past_each_cap(kit_setup):
    p = characterise.plan(kit_setup.jobs, int(kit_setup.cfg["budget"]["processes_per_deck"]))
    characterise.check_caps(p, p["transients"], p["processes"])
    with pytest.raises(SystemExit, match="transients exceed"):
        characterise.check_caps(p, p["transients"] - 1, p["processes"])
    with pytest.raises(SystemExit, match="processes exceed"):
        characterise.check_caps(p, p["transients"], p["processes"] - 1)


# COMMITTED GRIDS

def one_cell(tmp_path, slews=None, worst=0.5, part=None, committed=True):
    """The configuration cut to clkbuf_1, on a grid file of its one group in tmp_path."""
    cfg = load_config(CONFIG)
    cfg["library"]["cells"] = ["sky130_fd_sc_hd__clkbuf_1"]
    (job,) = characterise.Setup(cfg, ROOT, committed=False).jobs
    slews = list(job.arc.index_1) if slews is None else slews
    row = {"part": part or job.part(0), "slews": slews, "loads": list(job.arc.index_2), "residual_of_target": 0.9,
           "unseen_worst": worst, "unseen_table": "cell_rise", "unseen_at": [0.1, 0.01]}
    (tmp_path / "plain.toml").write_text(committed_text([row], ["made by a test"]))
    cfg["grid"]["committed"] = str(tmp_path / "{flavour}.toml")
    if not committed:
        del cfg["grid"]["committed"]
    return cfg, job


def test_committed_grid_runs_its_indices_and_the_sample(tmp_path):
    cfg, widened = one_cell(tmp_path)
    (job,) = characterise.Setup(cfg, ROOT).jobs
    (grid,) = job.widenings
    assert grid.done and grid.slews == list(widened.arc.index_1) and grid.loads == list(widened.arc.index_2)
    assert job.samples == [unseen_sample(grid.slews, grid.loads)] and len(job.samples[0]) == 9
    assert characterise.expected_points(job, 0) == 4 + 49 + 9


def test_committed_grid_without_the_group_fails(tmp_path):
    cfg, _ = one_cell(tmp_path, part="sky130_fd_sc_hd__clkbuf_1/A->Y/positive_unate")
    with pytest.raises(SystemExit, match="no grid for sky130_fd_sc_hd__clkbuf_1/A->X/positive_unate"):
        characterise.Setup(cfg, ROOT)


def test_committed_grid_without_a_kit_index_point_fails(tmp_path):
    _, widened = one_cell(tmp_path)
    cfg, _ = one_cell(tmp_path, slews=[s for s in widened.arc.index_1 if s != widened.arc.index_1[3]])
    with pytest.raises(SystemExit, match="lacks the kit's index points"):
        characterise.Setup(cfg, ROOT)


@pytest.mark.parametrize("worst, fails", [(1.0, False), (1.0001, True)])
def test_committed_grid_whose_widening_missed_just_past_the_bound_fails(tmp_path, worst, fails):
    cfg, _ = one_cell(tmp_path, worst=worst)
    if fails:
        with pytest.raises(SystemExit, match="missed the bound at its widening's unseen midpoints by 1.000"):
            characterise.Setup(cfg, ROOT)
    else:
        characterise.Setup(cfg, ROOT)


def test_configuration_without_a_committed_grid_file_fails(tmp_path):
    cfg, _ = one_cell(tmp_path, committed=False)
    with pytest.raises(SystemExit, match="names no committed grid file"):
        characterise.Setup(cfg, ROOT)
    assert characterise.Setup(cfg, ROOT, committed=False).grid_file is None


# MODELS HASH AND CACHE


@pytest.fixture
def models(tmp_path):
    """A made-up model tree: section tt reads a.spice, which reads sub/b.spice; section ss reads s.spice."""
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.lib").write_text(
        "* made-up device models\n.lib tt\n.include \"a.spice\"\n.endl tt\n"
        ".lib ss\n.include \"s.spice\"\n.endl ss\n")
    (tmp_path / "a.spice").write_text(".include \"sub/b.spice\"\n.param made_a=1\n")
    (tmp_path / "sub" / "b.spice").write_text(".param made_b=1\n")
    (tmp_path / "s.spice").write_text(".param made_s=1\n")
    return tmp_path


def section_hash(models: Path, section: str) -> str:
    out = write_section(models / "top.lib", section, models / "build" / f"{section}.spice", models)
    return models_hash(out, models)


def test_models_hash_follows_the_section_includes(models):
    h_tt, h_ss = section_hash(models, "tt"), section_hash(models, "ss")
    (models / "sub" / "b.spice").write_text(".param made_b=2\n")
    h_tt2 = section_hash(models, "tt")
    assert h_tt2 != h_tt
    (models / "s.spice").write_text(".param made_s=2\n")
    assert section_hash(models, "tt") == h_tt2
    assert section_hash(models, "ss") != h_ss


def test_models_hash_does_not_depend_on_where_the_kit_lies(models, tmp_path_factory):
    elsewhere = tmp_path_factory.mktemp("elsewhere") / "kit"
    shutil.copytree(models, elsewhere)
    assert section_hash(elsewhere, "tt") == section_hash(models, "tt")
    (elsewhere / "a.spice").write_text(".param made_a=2\n")
    assert section_hash(elsewhere, "tt") != section_hash(models, "tt")


def test_models_hash_missing_include_raises(models):
    b = models / "sub" / "b.spice"
    b.unlink()
    with pytest.raises(spice.SpiceError) as e:
        section_hash(models, "tt")
    assert str(b.resolve()) in str(e.value)


def made_deck() -> Deck:
    return render_arc_deck(
        cell="capdut", flavour="plain", corner=Corner("tt_025C_1v80", "tt", 1.8, 25.0),
        models=ROOT / "tests" / "cases" / "stub_models",
        netlist_text=(ROOT / "tests" / "cases" / "capdut.spice").read_text(),
        ports=["A", "VGND", "VNB", "VPB", "VPWR", "X"], related="A", pin="X", sense="positive_unate", side={},
        supplies={"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"})


POINT = Point(slew=0.1, load=0.005, tw=1.0, tstop=3.0, tmax=0.002)


def test_cache_key_changes_with_the_models_only(tmp_path):
    # a kit updated in place changes only the models hash
    v = {"ngspice": "ngspice-made", "code": "c0de", "models": "0000"}
    a = Cache(tmp_path / "a", v)
    same = Cache(tmp_path / "same", dict(v))
    b = Cache(tmp_path / "b", {**v, "models": "0001"})
    d = made_deck()
    assert a.key(d, POINT) == same.key(d, POINT)
    assert a.key(d, POINT) != b.key(d, POINT)


def test_garbled_cache_entry_raises_naming_the_file(tmp_path):
    cache = Cache(tmp_path, {"ngspice": "ngspice-made", "code": "c0de", "models": "0000"})
    key = cache.key(made_deck(), POINT)
    cache.put(key, {"edges": []})
    assert cache.get(key) == {"edges": []}
    path = tmp_path / f"{key}.json"
    path.write_text('{"edges": [')
    with pytest.raises(spice.SpiceError) as e:
        cache.get(key)
    assert str(path) in str(e.value)


# CONFIGURATION ERRORS


def config_with(tmp_path: Path, old: str, new: str) -> Path:
    text = CONFIG.read_text()
    assert old in text
    p = tmp_path / "made.toml"
    p.write_text(text.replace(old, new, 1))
    return p


def plan_exit(monkeypatch, config: Path) -> str:
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as e:
        cli.main(["plan", "--config", str(config)])
    assert isinstance(e.value.code, str), e.value.code
    return e.value.code


def test_cli_unknown_kit_names_the_path(tmp_path, monkeypatch):
    msg = plan_exit(monkeypatch, config_with(tmp_path, 'name = "sky130A"', 'name = "nokit"'))
    assert str(Path(os.environ["PDK_ROOT"]) / "nokit") in msg


def test_cli_unknown_cell_names_the_cell(tmp_path, monkeypatch):
    msg = plan_exit(monkeypatch, config_with(tmp_path, '"sky130_fd_sc_hd__clkinv_4"', '"sky130_fd_sc_hd__madeup_1"'))
    assert "sky130_fd_sc_hd__madeup_1" in msg


def test_cli_garbled_toml_names_the_file(tmp_path, monkeypatch):
    p = config_with(tmp_path, "[grid]", "[grid")
    msg = plan_exit(monkeypatch, p)
    assert str(p) in msg and "garbled" in msg


@pytest.mark.parametrize("part", ["sky130_fd_sc_hd__mux2_1/A0->X/positive_unate/!A0&!S",
                                  "sky130_fd_sc_hd__mux2_1/A9->X/positive_unate"])
def test_cli_exclusion_that_names_no_group_fails(tmp_path, monkeypatch, part):
    msg = plan_exit(monkeypatch, config_with(tmp_path, "exclude = []", f'exclude = ["{part}"]'))
    assert "names no arc or group" in msg and part in msg


def test_cli_exclusion_of_one_group_keeps_the_other_with_its_when(tmp_path):
    import tomllib
    p = config_with(tmp_path, "exclude = []", 'exclude = ["sky130_fd_sc_hd__mux2_1/A0->X/positive_unate/!A1&!S"]')
    st = characterise.Setup(tomllib.loads(p.read_text()), ROOT)
    (job,) = [j for j in st.jobs if j.cell == "sky130_fd_sc_hd__mux2_1" and j.arc.related_pin == "A0"]
    assert job.states == [{"A1": 1, "S": 0}] and job.conditions == ["A1&!S"]


@pytest.mark.parametrize("old, new, words", [
    ('limits = "signoff/hd_plain.limits.toml"', "", "names no limits file"),
    ('limits = "signoff/hd_plain.limits.toml"', 'limits = "signoff/absent.limits.toml"', "arc_error_pct"),
    ('limits = "signoff/hd_plain.limits.toml"', 'limits = "configs/sky130_hd.toml"', "arc_error_pct"),
])
def test_cli_grid_without_the_locked_bound_fails(tmp_path, monkeypatch, old, new, words):
    assert words in plan_exit(monkeypatch, config_with(tmp_path, old, new))


def test_bound_comes_from_the_locked_limits(kit_setup):
    assert kit_setup.bound == {"pct": 5.0, "ps": 2.0, "from": "signoff/hd_plain.limits.toml"}


def test_models_hash_follows_consecutive_includes(tmp_path):
    # Two .include lines in a row: a pattern that ran across the line end once took the second
    # line for the first one's section and never read the second file.
    (tmp_path / "top.lib").write_text('.lib tt\n.include "a.spice"\n.include "b.spice"\n.endl tt\n')
    (tmp_path / "a.spice").write_text(".param made_a=1\n")
    (tmp_path / "b.spice").write_text(".param made_b=1\n")
    files = model_files(tmp_path / "top.lib", "tt")
    assert [f.name for f in files] == ["top.lib", "a.spice", "b.spice"]
    h = section_hash(tmp_path, "tt")
    (tmp_path / "b.spice").write_text(".param made_b=2\n")
    assert section_hash(tmp_path, "tt") != h


def test_kit_revised_in_place_misses_the_cache(tmp_path, monkeypatch):
    # A transistor model revised in a file that sky130.lib.spice includes must force new transients.
    # The kit is copied (device models) or linked (the rest); one included file gets one more line.
    import os
    import shutil
    import tomllib
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    kit = tmp_path / "pdk" / "sky130A"
    (kit / "libs.tech").mkdir(parents=True)
    shutil.copytree(real / "libs.tech" / "combined", kit / "libs.tech" / "combined", symlinks=True)
    (kit / "libs.ref").symlink_to(real / "libs.ref")
    cfg = tomllib.loads((ROOT / "configs" / "sky130_hd.toml").read_text())
    cfg["library"]["cells"] = ["sky130_fd_sc_hd__clkbuf_1"]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    before = characterise.Setup(cfg, ROOT, build=tmp_path / "build")
    v0 = before.versions()
    included = kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    assert included in [f for f in model_files(before.kit.models_path, "tt")]
    with open(included, "a") as f:
        f.write("* revised in place\n")
    after = characterise.Setup(cfg, ROOT, build=tmp_path / "build")
    v1 = after.versions()
    assert v1["models"] != v0["models"] and {**v1, "models": v0["models"]} == v0
    cache = Cache(tmp_path / "cache", v0)
    deck, point = before.jobs[0].decks[0], Point(slew=0.1, load=0.005, tw=1.0, tstop=3.0, tmax=0.002)
    cache.put(cache.key(deck, point), {"edges": []})
    assert Cache(tmp_path / "cache", v0).get(cache.key(deck, point)) is not None
    revised = Cache(tmp_path / "cache", v1)
    assert revised.get(revised.key(after.jobs[0].decks[0], point)) is None


# STALLED TRANSIENTS

STALL = ("sky130_fd_sc_hd__nand2_1 (plain): point (slew 0.428616 ns, load 0.000811341 pF): ngspice: doAnalyses: "
         "TRAN:  Timestep too small; time = 2.70436e-09, timestep = 1.201e-24: trouble with node \"vside_b#branch\"")
STALLED = Point(slew=0.428616, load=0.000811341, tw=1.97, tstop=4.92, tmax=0.0009608)
SECOND = TD + edge_time(0.428616, "rise") + 1.97      # ns, the start of the second input edge


def test_stall_time_reads_the_ngspice_message():
    assert spice.stall_time(STALL) == pytest.approx(2.70436)
    assert spice.stall_time("Error: measure m_second trig(TRIG) : out of interval") is None
    assert spice.stall_time("Timestep too small; time = 2.7e-09x, timestep") is None


def test_a_stall_at_the_second_edge_adds_half_a_step_to_the_hold_and_the_stop():
    again = off_the_lattice(STALLED, SECOND)
    assert (again.tw, again.tstop) == (1.97048, 4.92048)
    assert (again.slew, again.load, again.tmax, again.kind) == (STALLED.slew, STALLED.load, STALLED.tmax, "arc")


def test_a_stall_at_the_stop_time_adds_half_a_step_to_the_stop_only():
    again = off_the_lattice(STALLED, 4.92)
    assert (again.tw, again.tstop) == (1.97, 4.92048)


@pytest.mark.parametrize("at", [TD + edge_time(0.428616, "rise"), SECOND + 4e-5,
                                SECOND + edge_time(0.428616, "fall"), 4.9199])
def test_a_stall_elsewhere_fails(at):
    # the end of the first edge, just past the second edge's start, the end of the second edge, just
    # before the stop time
    with pytest.raises(spice.SpiceError, match="neither at the start of the second input edge"):
        off_the_lattice(STALLED, at)


def test_ask_retries_only_the_stalled_point_once():
    good = {"edges": []}
    requests = [("c", "deck0", STALLED), ("c", "deck1", STALLED)]
    program = ask(requests)
    assert next(program) == requests
    again = program.send([{"stalled": SECOND}, good])
    assert again == [("c", "deck0", off_the_lattice(STALLED, SECOND))]
    with pytest.raises(StopIteration) as done:
        program.send([{"edges": ["redone"]}])
    assert done.value.value == [{"edges": ["redone"]}, good]


def test_ask_fails_when_the_moved_point_stalls_too():
    program = ask([("c", "deck0", STALLED)])
    next(program)
    program.send([{"stalled": SECOND}])
    with pytest.raises(spice.SpiceError, match="stalled again"):
        program.send([{"stalled": SECOND + 0.00048}])


@pytest.mark.parametrize("keep", [True, False])
def test_take_errors_keeps_a_stall_only_when_asked(tmp_path, keep):
    cache = Cache(tmp_path / "cache", {"v": "1"})
    r = Runner(cache, tmp_path / "runs", 1, TH, 1, keep_stalls=keep)
    other = "madebuf (plain): point (slew 0.1 ns, load 0.005 pF): Error: measure m_first failed"
    failures = r.take_errors(["k0", "k1", "k2"], [(0, STALL), (1, other), (None, STALL)])
    if keep:
        assert failures == [other, STALL]
        assert cache.get("k0") == r.memo["k0"] == {"stalled": pytest.approx(2.70436)}
    else:
        assert failures == [STALL, other, STALL]
        assert cache.get("k0") is None and r.memo == {}


def test_a_second_run_on_the_same_run_folders_is_refused(tmp_path):
    first = hold_runs(tmp_path / "runs")
    with pytest.raises(spice.SpiceError, match="in use by another run"):
        hold_runs(tmp_path / "runs")
    first.close()
    hold_runs(tmp_path / "runs").close()


# MAKE GRIDS

@pytest.mark.parametrize("worst, written", [(1.0, True), (1.0001, False)])
def test_make_grids_writes_no_liberty_when_a_group_misses_just_past_the_bound(tmp_path, monkeypatch, worst, written):
    class Made:
        root = tmp_path
        bound = {"pct": 5.0, "ps": 2.0}
        cfg = {"grid": {"committed": "grids/{flavour}.toml"}}
        flavour = "plain"
        jobs = []

    class MadeRunner:
        class cache:
            versions = {"ngspice": "ngspice-made"}

    row = {"part": "CELL/A->X/positive_unate", "slews": [0.1, 0.2], "loads": [0.001, 0.002],
           "residual_of_target": 0.5, "unseen_worst": worst, "unseen_table": "cell_rise", "unseen_at": [0.14, 0.0014]}
    calls = []
    monkeypatch.setattr(cli, "run", lambda args, committed: ([Made], MadeRunner, 0.0))
    monkeypatch.setattr(characterise, "grid_rows", lambda jobs, bound: [row])
    monkeypatch.setattr(cli, "write", lambda *made: calls.append(made))
    monkeypatch.setattr(cli, "git_commit", lambda root: "abc")
    code = cli.main(["grids"])
    assert (code, bool(calls)) == ((0, True) if written else (1, False))
    assert "unseen_worst = " in (tmp_path / "grids" / "plain.toml").read_text()


# FLAVOURS

def test_configuration_naming_a_flavour_without_its_table_fails(tmp_path, monkeypatch):
    msg = plan_exit(monkeypatch, config_with(tmp_path, '[flavour.extracted]', '[flavour.other]'))
    assert "has no [flavour.extracted] table" in msg


def test_configuration_naming_a_flavour_twice_fails(tmp_path, monkeypatch):
    msg = plan_exit(monkeypatch, config_with(tmp_path, 'flavours = ["plain", "extracted"]',
                                             'flavours = ["plain", "plain"]'))
    assert "name each flavour once" in msg


def test_cli_flavour_outside_the_configuration_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="nokit not in \\[library\\] flavours"):
        cli.main(["plan", "--config", str(CONFIG), "--flavours", "nokit"])


def test_extracted_flavour_renders_the_extracted_subcircuit_and_nothing_else(tmp_path):
    # The extracted deck differs from the plain one by the netlist text alone, so the cache keys do too.
    cfg = load_config(CONFIG)
    cfg["library"]["cells"] = ["sky130_fd_sc_hd__clkbuf_1"]
    plain = characterise.Setup(cfg, ROOT, "plain", committed=False)
    _, kit_text = plain.kit.netlist("sky130_fd_sc_hd__clkbuf_1")
    made = kit_text.replace("w=520000u", "w=0.52", 1)
    (tmp_path / "sky130_fd_sc_hd__clkbuf_1.spice").write_text("* made\n" + made)
    cfg["flavour"]["extracted"]["netlist"] = str(tmp_path / "{cell}.spice")
    extracted = characterise.Setup(cfg, ROOT, "extracted", committed=False)
    (plain_deck,), (extracted_deck,) = plain.jobs[0].decks, extracted.jobs[0].decks
    assert made in extracted_deck.text and "* made" not in extracted_deck.text
    assert extracted_deck.text.replace(made, kit_text) == plain_deck.text


# COMMIT

def git_tree(tmp_path: Path) -> Path:
    run = lambda *words: subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)
    run("init", "-q")
    for name in ("reports/a.md", "lib/a.lib", "snapccs/a.py"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("first\n")
    run("add", ".")
    run("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm", "first")
    return tmp_path


@pytest.mark.parametrize("changed, dirty", [(["reports/a.md", "lib/a.lib"], False), (["snapccs/a.py"], True),
                                            (["reports/a.md", "snapccs/a.py"], True)])
def test_commit_is_marked_only_for_changes_outside_the_outputs(tmp_path, changed, dirty):
    root = git_tree(tmp_path)
    for name in changed:
        (root / name).write_text("second\n")
    assert git_commit(root).endswith(" with uncommitted changes") == dirty


@pytest.mark.parametrize("used, table", [((0.4, 1.3, 0.9, 0.2), "cell_fall"),
                                         ((0.2, 0.9, 1.3, 0.4), "rise_transition")])
def test_grid_rows_name_the_table_with_the_worst_unseen_miss(monkeypatch, used, table):
    unseen = {q: {"bound_used": u, "at": [0.1 * (k + 1), 0.005]} for k, (q, u) in enumerate(zip(QUANTITIES, used))}
    group = {"part": "made_1/A->X/positive_unate", "residual_of_target": 0.5, "unseen_worst": 1.3, "unseen": unseen}
    monkeypatch.setattr(characterise, "group_summary", lambda job, m, bound: group)

    class Job:
        widenings = [Widening(slews=[0.1, 0.4], loads=[0.005, 0.02], widen_pct=1.0, max_points=13)]

    (row,) = characterise.grid_rows([Job()], {"pct": 5.0, "ps": 2.0})
    assert (row["unseen_table"], row["unseen_at"]) == (table, unseen[table]["at"])


@pytest.mark.parametrize("pin", ["sky130_fd_sc_hd__clkbuf_1/X", "sky130_fd_sc_hd__clkbuf_1/B", "clkbuf_1"])
def test_receiver_exclude_of_no_input_pin_fails(tmp_path, monkeypatch, pin):
    config = config_with(tmp_path, '"sky130_fd_sc_hd__clkbuf_1/A",', f'"{pin}",')
    assert f"receiver_exclude names no input pin of the cells: {pin}" in plan_exit(monkeypatch, config)
