from __future__ import annotations

import re
import shutil
import subprocess

import numpy as np
from scipy.interpolate import PchipInterpolator
import pytest

from snapccs.measure import MeasureError
from snapccs.model import Vector
from snapccs.source import (MERGE_V, REFINE, SPAN_TOL, Family, Source, blend, columns, interpolate, lookup,
                            outside_time, rows, table, write_table)


VDD = 1.8
TOL = SPAN_TOL * VDD

# Rising vectors of one slew, charge-exact: 0.018, 0.036 and 0.072 pC into 0.01, 0.02 and 0.04 pF.
# At 1.2 ns the curves stand at (0.6 V, 0.04 mA), (0.45 V, 0.05 mA) and (0.15 V, 0.07 mA).
SHAPES = [
    (0.01, [1.0, 1.2, 1.6], [0.02, 0.04, 0.02]),
    (0.02, [0.9, 1.2, 1.5, 2.25], [0.01, 0.05, 0.03, 0.01]),
    (0.04, [1.1, 1.2, 1.8, 2.8], [0.05, 0.07, 0.05, 0.01]),
]


def vectors(slew=0.1, reference=0.5, sign=1.0, stretch=1.0, delay=0.0):
    """SHAPES at one slew; stretch and delay move the times and keep each vector's charge."""
    return [Vector(slew=slew, load=c, reference_time=reference,
                   times=[stretch * t + delay for t in times], currents=[sign * i / stretch for i in currents])
            for c, times, currents in SHAPES]


@pytest.fixture
def family():
    return Family(vectors(), VDD, "rise")


@pytest.fixture
def pair():
    lower = Family(vectors(), VDD, "rise")
    upper = Family(vectors(slew=0.3, reference=0.7, stretch=1.5, delay=0.6), VDD, "rise")
    return lower, upper


# FAMILY

def test_family_points_at_a_vector_time(family):
    volts, currents = family.points(1.2)
    assert volts == pytest.approx([0.6, 0.45, 0.15], abs=1e-12)
    assert currents == pytest.approx([0.04, 0.05, 0.07], abs=1e-15)


# At 1.35 ns, inside an interval of every vector: currents 0.0325, 0.04, 0.065 mA and charges by the
# trapezoid of the straight current, so voltages 1.14375, 0.7875 and 0.403125 V.
V1, V2, V3 = 1.14375, 0.7875, 0.403125
I1, I2, I3 = 0.0325, 0.04, 0.065


# Every time also holds the point (vdd, 0) of a rising driver at its rail.
CUBIC = PchipInterpolator([V3, V2, V1, VDD], [I3, I2, I1, 0.0])


@pytest.mark.parametrize("v, expected", [
    (1.0, float(CUBIC(1.0))),                                 # between two loads
    (1.5, float(CUBIC(1.5))),                                 # last interval, up to the rail
    (0.6, float(CUBIC(0.6))),                                 # first interval
    (2.0, -I1 / (VDD - V1) * (2.0 - VDD)),                   # past the rail, against the edge
    (0.1, I3 + (I3 - I2) * (0.1 - V3) / (V3 - V2)),          # below the curves
    (V2, I2),
])
def test_family_between_loads_off_the_grid(family, v, expected):
    assert family.points(1.35)[0] == pytest.approx([V1, V2, V3], abs=1e-12)
    assert family.current(1.35, v) == pytest.approx(expected, rel=1e-12)


def test_family_merges_a_starting_curve_with_the_ones_still_at_rest(family):
    # At 1.0 ns the first vector starts at 0 V with 0.02 mA while the third rests there with none. The
    # second stands at 0.1 * (0.01 + 0.07 / 3) / 2 / 0.02 = 1 / 12 V with 0.07 / 3 mA.
    v2, i2 = 1.0 / 12.0, 0.07 / 3.0
    assert family.current(1.0, 0.0) == pytest.approx(0.01, rel=1e-12)
    assert family.current(1.0, 0.04) == pytest.approx(float(PchipInterpolator([0.0, v2, VDD], [0.01, i2, 0.0])(0.04)),
                                                      rel=1e-12)


def test_family_is_still_before_its_vectors_and_after_them(family):
    volts, currents = family.points([0.0, 0.8999, 2.8001, 9.0])
    assert np.all(volts[:2] == 0.0) and np.all(currents == 0.0)
    assert volts[2:] == pytest.approx(np.full((2, 3), VDD), abs=1e-12)
    assert np.all(family.current(np.full(4, 0.5), np.array([-0.3, 0.0, 1.0, 2.1])) == 0.0)


def test_falling_family_mirrors_the_rising_one(family):
    fall = Family(vectors(sign=-1.0), VDD, "fall")
    v = np.array([-0.3, 0.1, 0.6, 1.0, 2.0, 2.1])
    t = np.full(v.shape, 1.35)
    assert fall.current(t, VDD - v) == pytest.approx(-family.current(t, v), rel=1e-12)


def test_family_span_follows_whichever_curve_is_outermost(family):
    low, high = family.span(np.array([0.95, 1.2]))
    # At 0.95 ns only the second vector has started: 0.05 * (0.01 + 0.05 / 3) / 2 / 0.02 = 1 / 30 V.
    assert low == pytest.approx([0.0, 0.15], abs=1e-12)
    assert high == pytest.approx([1.0 / 30.0, 0.6], abs=1e-12)


@pytest.mark.parametrize("gap, merged", [(0.9 * MERGE_V, True), (1.1 * MERGE_V, False)])
def test_points_within_the_merge_limit_are_one(gap, merged):
    # Merged, two points remain and the cubic is their straight line; apart, three remain.
    for order in (slice(None), slice(None, None, -1)):
        volts = np.array([[0.5, 0.5 + gap, 1.0]])[:, order]
        currents = np.array([[0.02, 0.04, 0.01]])[:, order]
        got = interpolate(volts, currents, [[0.75]])[0, 0]
        if merged:
            middle = 0.5 + gap / 2
            assert got == pytest.approx(0.03 + (0.01 - 0.03) * (0.75 - middle) / (1.0 - middle), rel=1e-9)
        else:
            assert got == pytest.approx(float(PchipInterpolator([0.5, 0.5 + gap, 1.0], [0.02, 0.04, 0.01])(0.75)),
                                        rel=1e-9)


def test_between_points_the_cubic_bends_where_a_chord_would_not():
    # A concave driver characteristic: the chord between 0.7 V and 1.5 V lies below it.
    volts = np.array([[0.0, 0.7, 1.5, 1.8]])
    currents = np.array([[0.1, 0.09, 0.04, 0.0]])
    got = interpolate(volts, currents, [[1.1]])[0, 0]
    chord = 0.09 + (0.04 - 0.09) * (1.1 - 0.7) / 0.8
    assert got > chord
    assert got == pytest.approx(float(PchipInterpolator(volts[0], currents[0])(1.1)), rel=1e-12)


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_beyond_the_points_the_source_never_pushes_away(slope):
    # A rising slope past the top point would drive V further up; it is cut to zero.
    volts = np.array([[1.0, 1.8]])
    currents = np.array([[0.0, slope * 0.8]])
    above, below = interpolate(volts, currents, [[2.1, 0.7]])[0]
    limited = min(slope, 0.0)
    assert above == pytest.approx(slope * 0.8 + limited * 0.3, rel=1e-12)
    assert below == pytest.approx(limited * -0.3, abs=1e-15)


def test_points_that_all_merge_give_their_mean_everywhere():
    volts = np.array([[1.8, 1.8 + 0.5 * MERGE_V, 1.8 + MERGE_V]])
    currents = np.array([[0.0, 0.03, 0.06]])
    assert interpolate(volts, currents, [[-0.3, 1.8, 2.1]])[0] == pytest.approx([0.03, 0.03, 0.03], rel=1e-12)


# SOURCE BETWEEN SLEWS

def test_source_between_slews_at_equal_charge_fraction(pair):
    # The upper family is the lower one stretched by 1.5 and delayed by 0.6 ns, so at u = 0.3 every
    # charge fraction lies at 0.7 (t - 0.5) + 0.3 (1.5 t - 0.1) + 0.56 = 1.15 t + 0.18 ns.
    lower, upper = pair
    source = Source(lower, upper, 0.16)
    assert source.u == pytest.approx(0.3, rel=1e-12)
    assert source.reference_time == pytest.approx(0.56, rel=1e-12)
    want = Family(vectors(slew=0.16, reference=0.56, stretch=1.15, delay=0.18), VDD, "rise")
    t = np.array([1.35, 1.95, 2.3, 2.3, 3.1])
    v = np.array([0.7, 0.2, 1.1, 1.7, 1.0])
    assert source.current(t, v) == pytest.approx(want.current(t, v), rel=1e-9, abs=1e-12)
    assert not np.allclose(source.current(t, v), 0.7 * lower.current(t - 0.06, v) + 0.3 * upper.current(t + 0.14, v))


def test_blend_holds_the_charge_between_the_two(pair):
    lower, upper = pair
    a, b = lower.vectors[1], Vector(slew=0.1, load=0.03, reference_time=0.5, times=[0.9, 1.3, 2.0],
                                     currents=[0.01, 0.08, 0.0])
    mixed = blend(a, b, 0.25, slew=0.1, load=0.0225, reference_time=0.5)
    whole = lambda v: float(np.sum(0.5 * np.diff(v.times) * (np.array(v.currents[1:]) + np.array(v.currents[:-1]))))
    assert whole(mixed) == pytest.approx(0.75 * whole(a) + 0.25 * whole(b), rel=1e-12)
    assert mixed.times[0] == pytest.approx(0.9, rel=1e-12) and mixed.times[-1] == pytest.approx(0.75 * 2.25 + 0.25 * 2.0)


@pytest.mark.parametrize("weight", [0.0, 1.0, -0.1])
def test_blend_outside_the_open_interval_raises(pair, weight):
    lower, _ = pair
    with pytest.raises(MeasureError, match="weight"):
        blend(lower.vectors[0], lower.vectors[1], weight, slew=0.1, load=0.015, reference_time=0.5)


def test_source_refined_around_its_load_plays_the_grid_load_unchanged(family):
    assert Source(family, load=0.02).family is family
    refined = Source(family, load=0.03).family
    assert refined.loads.size == 3 + REFINE
    inside = refined.loads[(refined.loads > 0.02) & (refined.loads < 0.04)]
    assert inside == pytest.approx(0.02 * 2.0 ** (np.arange(1, REFINE + 1) / (REFINE + 1)), rel=1e-12)
    with pytest.raises(MeasureError, match="outside"):
        Source(family, load=0.05)


def test_source_on_a_grid_slew_is_that_family(pair):
    lower, upper = pair
    t = np.linspace(0.0, 5.0, 41)
    v = np.linspace(-0.3, 2.1, 41)
    assert np.array_equal(Source(lower, upper, 0.1).current(t, v), lower.current(t, v))
    assert np.array_equal(Source(lower, upper, 0.3).current(t, v), upper.current(t, v))
    assert np.array_equal(Source(lower).current(t, v), lower.current(t, v))
    assert np.array_equal(Source(lower, upper, 0.3).times, upper.times)


# TABLE FILE

def test_columns_and_rows(family):
    source = Source(family)
    assert columns(source, 3.5) == pytest.approx(
        [0.0, 0.899, 0.9, 1.0, 1.1, 1.2, 1.5, 1.6, 1.8, 2.25, 2.8, 2.8055, 3.5], abs=1e-12)
    volts = rows(VDD)
    assert volts[0] == -0.3 and volts[-1] == pytest.approx(2.1, abs=1e-15)
    assert volts.size == 121 and np.diff(volts) == pytest.approx(np.full(120, 0.02), rel=1e-9)
    assert rows(VDD, 0.025).size == 97                   # never wider than the step


def test_zero_column_never_goes_below_zero():
    early = Family([Vector(slew=0.1, load=0.01, reference_time=0.05, times=[0.005, 0.605],
                           currents=[0.03, 0.03])], VDD, "rise")
    assert columns(Source(early), 0.61) == pytest.approx([0.0, 0.005, 0.605, 0.61], abs=1e-15)
    assert columns(Source(early), 0.62) == pytest.approx([0.0, 0.005, 0.605, 0.611, 0.62], abs=1e-15)


def test_table_rows_hold_the_exact_source(pair):
    lower, upper = pair
    source = Source(lower, upper, 0.16)
    times, volts, values = table(source, 5.5)
    assert values.shape == (volts.size, times.size)
    exact = np.array([source.current(t, volts) for t in times]).T
    assert values == pytest.approx(1e-3 * exact, rel=1e-12, abs=1e-18)
    blended = Family(vectors(slew=0.16, reference=0.56, stretch=1.15, delay=0.18), VDD, "rise")
    assert set(np.round(blended.times, 9)) <= set(np.round(times, 9))


def test_table_is_zero_before_the_first_time_and_after_the_last(family):
    times, volts, values = table(Source(family), 3.5)
    zero = np.isin(np.round(times, 9), [0.0, 0.899, 2.8055, 3.5])
    assert zero.sum() == 4
    assert np.all(values[:, zero] == 0.0)
    assert np.all(values[:, times < 0.9] == 0.0) and np.all(values[:, times > 2.8] == 0.0)
    assert np.any(values[:, times == 0.9] != 0.0)


def test_outer_rows_extrapolate_the_two_nearest_curves(family):
    times, volts, values = table(Source(family), 3.5)
    k = int(np.argmin(np.abs(times - 1.2)))
    # Through (0.15 V, 0.07 mA) and (0.45 V, 0.05 mA) down to -0.3 V, and through (0.6 V, 0.04 mA) and
    # the rail (1.8 V, 0) up to 2.1 V.
    assert values[0, k] == pytest.approx(1e-3 * (0.07 + 0.45 * 0.02 / 0.3), rel=1e-12)
    assert values[-1, k] == pytest.approx(1e-3 * (-0.04 / 1.2 * 0.3), rel=1e-12)
    assert values[0, k] == pytest.approx(1e-4, rel=1e-12) and values[-1, k] == pytest.approx(-1e-5, rel=1e-12)


def test_lookup_is_bilinear_in_every_cell():
    times = np.array([0.0, 1.0, 3.0])
    volts = np.array([-0.3, 0.7, 2.1])
    values = np.array([[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [13.0, 17.0, 19.0]])
    # last cell: x = 0.25 of 1..3 ns, y = 0.5 of 0.7..2.1 V
    expected = 0.75 * 0.5 * 5.0 + 0.25 * 0.5 * 11.0 + 0.75 * 0.5 * 17.0 + 0.25 * 0.5 * 19.0
    assert lookup(times, volts, values, np.array([1.5, 0.5]), np.array([1.4, -0.05])) == pytest.approx(
        [expected, 0.5 * 0.75 * 1.0 + 0.5 * 0.75 * 2.0 + 0.5 * 0.25 * 3.0 + 0.5 * 0.25 * 5.0], rel=1e-12)
    assert lookup(times, volts, values, np.array([3.0]), np.array([2.1])) == pytest.approx([19.0])
    with pytest.raises(MeasureError):
        lookup(times, volts, values, np.array([3.0 + 1e-9]), np.array([0.0]))
    with pytest.raises(MeasureError):
        lookup(times, volts, values, np.array([1.0]), np.array([-0.3 - 1e-9]))


def test_written_file_layout(tmp_path, family):
    times, volts, values = table(Source(family), 3.5)
    lines = write_table(tmp_path / "source.tbl", times, volts, values).read_text().splitlines()
    assert lines[0].startswith("*")
    assert (int(lines[1]), int(lines[2])) == (times.size, volts.size)
    assert np.array_equal(np.array(lines[3].split(), dtype=float), times)
    assert np.array_equal(np.array(lines[4].split(), dtype=float), volts)
    written = np.array([line.split() for line in lines[5:]], dtype=float)
    assert written == pytest.approx(values, rel=1e-6, abs=0.0)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_write_refuses_a_non_finite_value(tmp_path, family, bad):
    times, volts, values = table(Source(family), 3.5)
    values[3, 4] = bad
    with pytest.raises(MeasureError, match="not finite"):
        write_table(tmp_path / "source.tbl", times, volts, values)
    assert not (tmp_path / "source.tbl").exists()


def test_ngspice_table2d_plays_the_table(tmp_path, family):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    times, volts, values = table(Source(family), 3.5)
    write_table(tmp_path / "source.tbl", times, volts, values)
    t_off, v_off = 1.35, 0.771                    # between the columns 1.2 and 1.5 ns, rows 0.76 and 0.78 V
    deck = "\n".join([
        "* table2d source into 1 kohm",
        "vt tnode 0 pwl(0 0 3.5n 3.5)",
        f"vv vnode 0 dc {v_off}",
        "a1 tnode vnode %id(0 out) src",
        '.model src table2d (order=2 file="source.tbl")',
        "r1 out 0 1k",
        ".options reltol=1e-6",
        ".control",
        "tran 1p 3.5n",
        "meas tran at_zero find v(out) at=0",
        "meas tran early find v(out) at=0.6n",
        f"meas tran inside find v(out) at={t_off}n",
        "meas tran late find v(out) at=3.2n",
        ".endc",
        ".end",
    ]) + "\n"
    # At the default reltol of 1e-3 ngspice takes a timepoint whose output is 0.09 % off the table's
    # value at 1.35 ns, so the deck tightens it.
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    found = {m[0]: float(m[1]) for m in re.findall(r"^(\w+)\s+=\s+(\S+)", r.stdout, re.M)}
    expected = lookup(times, volts, values, np.array([t_off]), np.array([v_off]))[0]
    assert expected != 0.0
    assert found["inside"] / 1e3 == pytest.approx(expected, rel=1e-6)
    assert found["at_zero"] == 0.0 and found["early"] == 0.0 and found["late"] == 0.0


def test_playback_into_each_grid_load_carries_its_charge(family):
    # RK4 at 100 fixed steps between neighbouring vector times, every load at once
    edges = np.concatenate(([0.5], family.times, [3.0]))
    t = np.concatenate([np.linspace(a, b, 101)[:-1] for a, b in zip(edges[:-1], edges[1:])] + [[3.0]])
    c = family.loads
    v = np.zeros(c.size)
    for t0, t1 in zip(t[:-1], t[1:]):
        h = t1 - t0
        k1 = family.current(np.full(c.size, t0), v) / c
        k2 = family.current(np.full(c.size, t0 + h / 2), v + h / 2 * k1) / c
        k3 = family.current(np.full(c.size, t0 + h / 2), v + h / 2 * k2) / c
        k4 = family.current(np.full(c.size, t1), v + h * k3) / c
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert np.all(np.abs(c * v - c * VDD) <= 1e-4)          # pC, 0.1 fC


# CHECKS

def test_outside_time_just_past_and_just_inside_the_tolerance(family):
    source = Source(family)
    t = np.array([0.0, 0.5, 0.6, 3.0, 3.5, 4.0])
    past = np.array([-0.5, 0.0, 0.0, VDD, VDD + 1.001 * TOL, VDD + 1.001 * TOL])
    extrapolated, beyond = outside_time(source, t, past)
    # Before 0.9 ns the span is 0 V: -0.5 V to -TOL takes 0.5 - TOL ns, and -0.3 V is passed at 0.2 ns.
    # After 2.8 ns it is vdd: TOL is passed 1 / 1.001 of the way from 3.0 to 3.5 ns.
    assert extrapolated == pytest.approx(0.5 - TOL + 0.5 * 0.001 / 1.001 + 0.5, rel=1e-6)
    assert beyond == pytest.approx(0.2, rel=1e-12)
    inside = past.copy()
    inside[-2:] = VDD + 0.999 * TOL
    assert outside_time(source, t, inside) == pytest.approx((0.5 - TOL, 0.2), rel=1e-9)
    on_limit = past.copy()
    on_limit[-2:] = VDD + TOL
    assert outside_time(source, t, on_limit) == pytest.approx((0.5 - TOL, 0.2), rel=1e-9)


def test_outside_time_beyond_the_table_above(family):
    t = np.array([3.0, 4.0, 5.0])
    v = np.array([2.1 - 1e-3, 2.1 + 1e-3, 2.1 + 1e-3])
    extrapolated, beyond = outside_time(Source(family), t, v)
    assert beyond == pytest.approx(1.5, rel=1e-12)
    assert extrapolated == pytest.approx(2.0, rel=1e-12)



# FAILURES

def bad_vectors(**change):
    out = vectors()
    for k, v in change.items():
        setattr(out[1], k, v)
    return out


@pytest.mark.parametrize("make", [
    lambda: Family([], VDD, "rise"),
    lambda: Family(bad_vectors(slew=0.2), VDD, "rise"),
    lambda: Family(bad_vectors(currents=[0.01, np.nan, 0.03, 0.01]), VDD, "rise"),
    lambda: Family(bad_vectors(currents=[0.01, 0.05, 0.03, np.inf]), VDD, "rise"),
    lambda: Family(bad_vectors(currents=[0.01, 0.05, 0.03]), VDD, "rise"),
    lambda: Family(bad_vectors(times=[0.9, 1.2, 1.2, 2.25]), VDD, "rise"),
    lambda: Family(bad_vectors(load=0.01), VDD, "rise"),                              # a load twice
    lambda: Family(bad_vectors(reference_time=0.5 * (1 + 1.01e-5)), VDD, "rise"),
    lambda: Family(vectors(), VDD, "up"),
])
def test_garbled_family_raises(make):
    with pytest.raises(MeasureError):
        make()


def test_a_vector_of_the_wrong_sign_is_played_as_written():
    # The playback bench must see such a vector fail its charge and delay, so the family keeps it.
    fall, rise = Family(vectors(), VDD, "fall"), Family(vectors(), VDD, "rise")
    t = np.array([1.35])
    assert np.array_equal(fall.points(t)[1], rise.points(t)[1])
    assert fall.points(t)[0] == pytest.approx(rise.points(t)[0] + VDD, rel=1e-12)


def test_reference_times_just_inside_their_limit_pass():
    family = Family(bad_vectors(reference_time=0.5 * (1 + 0.99e-5)), VDD, "rise")
    assert family.reference_time == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("slew", [0.1 - 1e-9, 0.3 + 1e-9, 0.05, 0.35])
def test_slew_outside_the_pair_raises(pair, slew):
    with pytest.raises(MeasureError, match="outside"):
        Source(*pair, slew)


def test_pair_in_the_wrong_order_or_one_family_off_its_slew_raises(pair):
    lower, upper = pair
    with pytest.raises(MeasureError):
        Source(upper, lower, 0.2)
    with pytest.raises(MeasureError):
        Source(lower, Family(vectors(slew=0.3, sign=-1.0), VDD, "fall"), 0.2)
    with pytest.raises(MeasureError):
        Source(lower, None, 0.2)


@pytest.mark.parametrize("stop", [2.7, 2.8])
def test_stop_time_not_after_the_last_time_raises(family, stop):
    with pytest.raises(MeasureError, match="stop time"):
        table(Source(family), stop)
    assert table(Source(family), 2.8 + 1e-9)[0][-1] == 2.8 + 1e-9


def test_source_starting_at_the_deck_origin_raises():
    early = Family(vectors(delay=-0.9), VDD, "rise")
    with pytest.raises(MeasureError, match="starts at"):
        table(Source(early), 3.0)


def test_points_within_a_millivolt_of_the_rail_carry_no_current():
    # Tails of large loads a fraction of a millivolt from 0 V would drive a small load past it.
    volts, currents = np.array([[0.0005, 0.0008]]), np.array([[-0.01, -0.02]])
    assert interpolate(volts, currents, [[0.0004]])[0, 0] == pytest.approx(-0.015, rel=1e-12)
    assert interpolate(volts, currents, [[0.0004, -0.01]], rail=0.0)[0] == pytest.approx([0.0, 0.0], abs=1e-15)
    # A point just past the merge limit keeps its current, and the line to the rail is passive beyond it.
    volts = np.array([[1.1 * MERGE_V]])
    assert interpolate(volts, np.array([[-0.01]]), [[-0.001]], rail=0.0)[0, 0] == pytest.approx(
        -0.01 / (1.1 * MERGE_V) * -0.001, rel=1e-12)
