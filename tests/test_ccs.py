import numpy as np
import pytest

from snapccs.ccs import (refine, FRACTIONS, MAX_POINTS, TAIL_END, TAIL_MIN, check_vector_charge,
                         compress, integral, reaches_rail, significant, trim_tail, vector)
from snapccs.measure import MeasureError, charge

VDD = 1.8
C = 0.05          # pF
TAU = 0.1         # ns: R = 2 kohm, vdd / R = 0.9 mA


def edge(pulses, t1, t_stop, dt=1e-5):
    """Rising output: sin^2 pulses (start, width, amplitude as a fraction of vdd) before t1,
    then vdd * (1 - exp(-(t - t1) / TAU)). Returns t, v, and i = C dv/dt into the load."""
    t = np.linspace(0.0, t_stop, int(round(t_stop / dt)) + 1)
    v = np.zeros_like(t)
    i = np.zeros_like(t)
    for t0, w, a in pulses:
        on = (t >= t0) & (t <= t0 + w)
        x = np.pi * (t[on] - t0) / w
        v[on] += a * VDD * np.sin(x) ** 2
        i[on] += C * a * VDD * np.pi / w * np.sin(2 * x)
    on = t >= t1
    v[on] += VDD * (1 - np.exp(-(t[on] - t1) / TAU))
    i[on] += C * VDD / TAU * np.exp(-(t[on] - t1) / TAU)
    k = int(np.argmin(np.abs(t - t1)))
    if t1 > 0:
        i[k] *= 0.5   # the current steps at t1: take the sample there at mid-step
    return t, v, i


def expected_times(t1, window=1.0):
    """Fraction times of the edge's net charge, which the RC tail leaves exp(-window / TAU) short of C * VDD."""
    share = 1 - np.exp(-window / TAU)
    return t1 - TAU * np.log(1 - share * np.array(FRACTIONS))


def test_fractions():
    assert len(FRACTIONS) == 25
    assert FRACTIONS[:4] == (0.01, 0.02, 0.05, 0.1)
    assert FRACTIONS[-6:] == (0.9, 0.95, 0.98, 0.99, 0.995, 0.999)
    assert np.allclose(np.diff(FRACTIONS[3:-4]), 0.05)


# COMPRESS

def test_rc_edge_fraction_times():
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    assert comp["times"] == pytest.approx(expected_times(0.0), rel=1e-3)
    assert comp["times"][-1] == pytest.approx(-TAU * np.log(1 - 0.999 * (1 - np.exp(-10))), rel=1e-4)
    assert comp["q_net"] == pytest.approx(C * VDD * (1 - np.exp(-10)), rel=1e-6)
    assert comp["bump"] is None


def test_rc_fall_edge_mirrors_rise():
    t, v, i = edge([], 0.0, 1.0)
    rise = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    fall = compress(t, -i, C, VDD, "fall", 0.0, 1.0)
    assert fall["times"] == pytest.approx(rise["times"], rel=1e-12)
    assert fall["q_net"] == pytest.approx(-rise["q_net"], rel=1e-12)


# rising output: a 3 % blip up (crosses fractions 0.01, 0.02 once too early), then a 10 % dip
BUMPED = [(0.0, 0.02, 0.03), (0.02, 0.04, -0.10)]
T1 = 0.06


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_bumped_edge(direction):
    t, v, i = edge(BUMPED, T1, T1 + 1.0)
    sign = 1 if direction == "rise" else -1     # falling output: the bump rises above the rail
    comp = compress(t, sign * i, C, VDD, direction, 0.0, T1 + 1.0)
    # last crossings: 0.01 and 0.02 are taken on the real edge, not on the early blip
    assert comp["times"] == pytest.approx(expected_times(T1), rel=1e-3)
    assert comp["times"][0] > T1
    b = comp["bump"]
    assert b["b"] == pytest.approx(-0.10 * C * VDD * (1 - np.exp(-10)), rel=1e-4)
    assert b["start"] == pytest.approx(0.02 + 0.04 * np.arcsin(np.sqrt(0.05)) / np.pi, abs=2e-5)
    assert b["down"] == pytest.approx(0.03, abs=2e-5)
    assert b["extremum"] == pytest.approx(0.04, abs=2e-5)
    assert b["up"] == pytest.approx(0.05, abs=2e-5)
    assert b["end"] == pytest.approx(T1, abs=2e-5)


@pytest.mark.parametrize("first, second", [(-0.04, -0.10), (-0.10, -0.04)])
def test_bump_extremum_is_the_deeper_dip_in_either_order(first, second):
    t, v, i = edge([(0.0, 0.04, first), (0.04, 0.04, second)], 0.08, 1.1)
    b = compress(t, i, C, VDD, "rise", 0.0, 1.1)["bump"]
    assert b["b"] == pytest.approx(-0.10 * C * VDD * (1 - np.exp(-10)), rel=1e-4)
    assert b["extremum"] == pytest.approx(0.02 if first < second else 0.06, abs=2e-5)


@pytest.mark.parametrize("depth, found", [(-0.0011, True), (-0.0009, False)])
def test_bump_threshold_just_past(depth, found):
    t, v, i = edge([(0.0, 0.04, depth)], 0.04, 1.04)
    b = compress(t, i, C, VDD, "rise", 0.0, 1.04)["bump"]
    assert (b is not None) is found
    if found:
        assert b["b"] == pytest.approx(depth * C * VDD, rel=1e-3)


def test_fractions_are_of_the_edge_own_net_charge():
    # At 0.5 ns the RC edge holds 1 - exp(-5) = 0.9933 of C * VDD; the fractions are of that charge.
    t, v, i = edge([], 0.0, 1.0)
    short = compress(t, i, C, VDD, "rise", 0.0, 0.5)
    assert short["times"] == pytest.approx(expected_times(0.0, window=0.5), rel=1e-3)


def test_an_edge_against_its_direction_raises():
    t, v, i = edge([], 0.0, 1.0)
    with pytest.raises(MeasureError, match="against its direction"):
        compress(t, i, C, VDD, "fall", 0.0, 1.0)


def test_compress_garbled_input_raises():
    t, v, i = edge([], 0.0, 1.0)
    i[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        compress(t, i, C, VDD, "rise", 0.0, 1.0)
    with pytest.raises(MeasureError, match="edge"):
        compress(t, np.ones_like(t), C, VDD, "rise", 0.5, 0.2)


# VECTOR

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_is_charge_exact_and_signed(direction):
    sign = 1 if direction == "rise" else -1
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, 1.0)
    assert comp["t_zero"] == 0.0                                   # no dip: the stimulus start
    times, cur = vector(t, sign * i, comp, 1.0, t_ref0=-0.1)      # stimulus 0.1 before
    assert times[0] == pytest.approx(0.1, abs=1e-15)
    # the end: 1e-5 of the edge's charge still to come, exp(-t / TAU) = 1e-5 (1 - exp(-10)) + exp(-10)
    t_last = -TAU * np.log(TAIL_END * (1 - np.exp(-10)) + np.exp(-10))
    assert t_last == pytest.approx(0.98, abs=0.001)
    assert times[-1] == pytest.approx(t_last + 0.1, abs=2e-5)
    assert np.all(np.diff(times) > 0)
    # every fraction time is a point, at six significant digits; refinement may add midpoints
    assert np.all(np.isin(significant(np.array(comp["times"]) + 0.1), times))
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)
    assert np.all(sign * cur > 0)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_ends_where_a_ringing_tail_turns_against_the_edge(direction):
    # a dip of 0.02 % of vdd at 0.75 ns, after the 0.999 fraction (0.69 ns): the current turns
    # against the edge near 0.76 ns, long before the 1e-5 end of the plain edge (0.98 ns)
    sign = 1 if direction == "rise" else -1
    t, v, i = edge([(0.75, 0.1, -0.0002)], 0.0, 1.0)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, 1.0)
    assert comp["times"][-1] < 0.75
    times, cur = vector(t, sign * i, comp, 1.0, t_ref0=0.0)
    assert 0.75 < times[-1] < 0.77
    assert np.all(sign * cur >= 0)
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_ends_at_a_turn_before_the_last_fraction_crossing(direction):
    # a dip of 0.6 % of vdd from 0.55 to 0.75 ns, after the 0.99 fraction (0.46 ns): the charge falls
    # back below 0.999 and crosses it again near 0.73 ns, so the vector ends at the turn near 0.56 ns
    # and leaves out the fraction points beyond it
    sign = 1 if direction == "rise" else -1
    t, v, i = edge([(0.55, 0.2, -0.006)], 0.0, 1.0)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, 1.0)
    assert comp["times"][-1] > 0.7 and comp["times"][FRACTIONS.index(0.99)] < 0.55
    times, cur = vector(t, sign * i, comp, 1.0, t_ref0=0.0)
    assert 0.55 < times[-1] < 0.6
    assert np.all(sign * cur >= 0)
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_ends_at_zero_current_when_the_rounded_turn_passes_the_zero(direction):
    # triangle 0 -> peak at 0.02 ns -> 0 at 0.2 ns carrying 0.9995 C*Vdd, then a ring of -0.0002 and
    # +0.0007 C*Vdd: the current turns against the edge at 0.2 ns exactly. With the reference
    # 0.0999996 ns before the start, the turn is written 0.2999996 -> 0.300000, read 4e-7 ns past
    # the zero, where the current is -n * 4e-5 against the edge.
    sign = 1 if direction == "rise" else -1
    q = C * VDD
    peak, n, p = 2 * 0.9995 * q / 0.2, 0.0002 * q / 0.01, 0.0007 * q / 0.01
    t = np.linspace(0.0, 0.3, 30001)
    i = sign * np.interp(t, [0.0, 0.02, 0.2, 0.21, 0.22, 0.23, 0.24],
                         [0.0, peak, 0.0, -n, 0.0, p, 0.0])
    comp = compress(t, i, C, VDD, direction, 0.0, 0.3)
    assert comp["times"][-1] < 0.2
    times, cur = vector(t, i, comp, 0.3, t_ref0=-0.0999996)
    assert times[-1] == 0.3
    assert cur[-1] == 0.0
    assert np.all(sign * cur >= 0)
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


def float_voltages(times, currents, c_load, sign):
    """The vector integrated as OpenSTA 3.1 does it: float, from 0 at the first point, falls negated."""
    times = np.asarray(times, dtype=np.float32)
    cur = sign * np.asarray(currents, dtype=np.float32)
    steps = (0.5 * (cur[1:] + cur[:-1]) * np.diff(times) / np.float32(c_load)).astype(np.float32)
    return np.concatenate(([np.float32(0.0)], np.cumsum(steps, dtype=np.float32)))


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_tail_leaves_a_last_step_clear_of_zero(direction):
    # settled after about 1.2 ns, stop time at 6 ns: the long flat tail draws refinement points
    sign = 1 if direction == "rise" else -1
    t, v, i = edge([], 0.0, 6.0)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, 6.0)
    times, cur = vector(t, sign * i, comp, 6.0, t_ref0=0.0)
    last = integral(times[-2:], cur[-2:]) / comp["q_net"]
    assert TAIL_MIN <= last <= 0.01
    volts = float_voltages(times, cur, C, sign)
    assert volts[-2] < np.float32(VDD) * (1 - TAIL_MIN / 2)
    assert np.all(np.diff(volts) > 0)
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("last, kept", [(1.01e-4, 4), (0.99e-4, 3)])
def test_trim_tail_just_past_the_share(last, kept, sign):
    # unit steps: the first two intervals carry 1 each, the last x / 2 = 2 last / (1 - last) of it
    x = 4 * last / (1 - last)
    assert trim_tail(np.arange(4.0), sign * np.array([0.0, 2.0, 0.0, x])) == kept


def test_trim_tail_drops_a_last_step_against_the_edge():
    assert trim_tail(np.arange(4.0), np.array([0.0, 2.0, 0.0, -0.1])) == 3
    assert trim_tail(np.arange(4.0), -np.array([0.0, 2.0, 0.0, -0.1])) == 3


def test_trim_tail_stops_at_two_points():
    assert trim_tail(np.arange(3.0), np.array([1.0, 0.0, 0.0])) == 2
    assert trim_tail(np.arange(3.0), np.zeros(3)) == 2


def test_vector_drops_duplicate_times():
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    comp["times"][3] = comp["times"][2] * (1 + 1e-12)
    times, cur = vector(t, i, comp, 1.0, t_ref0=0.0)
    assert np.sum(np.abs(times - comp["times"][2]) < 1e-9) == 1   # the near-duplicate is one point
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


def test_vector_times_are_distinct_at_six_digits_far_from_the_origin():
    t, v, i = edge([], 12.0, 13.0)
    comp = compress(t, i, C, VDD, "rise", 11.9, 13.0)
    comp["times"][3] = comp["times"][2] + 2e-6                    # merges with its neighbour at 1e-4 ns
    times, cur = vector(t, i, comp, 13.0, t_ref0=0.0)
    assert np.all(np.diff(times) > 0)
    assert np.array_equal(times, significant(times))
    assert np.sum(np.abs(times - comp["times"][2]) < 1e-4) == 1
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_bumped_vector_starts_where_the_charge_returns_to_zero(direction):
    sign = 1 if direction == "rise" else -1
    t, v, i = edge(BUMPED, T1, T1 + 1.0)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, T1 + 1.0)
    assert comp["bump"]["b"] == pytest.approx(-0.10 * C * VDD, rel=1e-4)   # kept for release 2
    assert comp["t_zero"] == pytest.approx(T1, abs=2e-5) == comp["bump"]["end"]
    times, cur = vector(t, sign * i, comp, T1 + 1.0, t_ref0=0.0)
    assert times[0] == significant(comp["t_zero"])[0]
    assert np.all(sign * cur >= 0)                                # nothing of the bump is left
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)
    v_end, ok = reaches_rail(times, cur, C, VDD, direction, v0=0.0 if sign > 0 else VDD)
    assert ok and v_end == pytest.approx(VDD if sign > 0 else 0.0, abs=1e-3 * VDD)


def test_cut_at_the_bump_extremum_would_carry_the_bump_twice():
    # From the extremum on, the edge carries its net charge plus the bump's depth
    t, v, i = edge(BUMPED, T1, T1 + 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, T1 + 1.0)
    from_extremum = charge(t, i, comp["bump"]["extremum"], T1 + 1.0)
    assert from_extremum == pytest.approx(comp["q_net"] + 0.10 * C * VDD, rel=1e-3)
    times, cur = vector(t, i, comp, T1 + 1.0, t_ref0=0.0)
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


@pytest.mark.parametrize("depth", [-0.0009, -0.0011])
def test_a_dip_below_the_bump_threshold_still_moves_the_start(depth):
    t, v, i = edge([(0.0, 0.04, depth)], 0.04, 1.04)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.04)
    assert comp["t_zero"] == pytest.approx(0.04, abs=2e-5)
    times, cur = vector(t, i, comp, 1.04, t_ref0=0.0)
    assert times[0] == pytest.approx(0.04, abs=2e-5)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_starts_at_the_last_zero_of_charge_after_two_dips(direction):
    # s: -5 % dip to 0.04 ns, +0.5 % blip to 0.08 ns, -5 % dip to 0.12 ns, then the edge:
    # upward zeros at 0.04 and 0.12 ns; the vector starts at the second
    sign = 1 if direction == "rise" else -1
    t, v, i = edge([(0.0, 0.04, -0.05), (0.04, 0.04, 0.005), (0.08, 0.04, -0.05)], 0.12, 1.12)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, 1.12)
    assert comp["t_zero"] == pytest.approx(0.12, abs=2e-5)
    times, cur = vector(t, sign * i, comp, 1.12, t_ref0=0.0)
    assert times[0] == significant(comp["t_zero"])[0]
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-6)


def test_vector_short_of_its_charge_misses_the_rail():
    # A vector short of the edge's charge stops short of the swing
    t, v, i = edge(BUMPED, T1, T1 + 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, T1 + 1.0)
    times, cur = vector(t, i, comp, T1 + 1.0, t_ref0=0.0)
    v_end, ok = reaches_rail(times, cur * 0.9, C, VDD, "rise", v0=0.0)
    assert not ok and v_end == pytest.approx(0.9 * VDD, rel=1e-3)
    v_end, ok = reaches_rail(times, cur * 1.01, C, VDD, "rise", v0=0.0)
    assert not ok                                    # overshoots the rail by 1 %


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("share, ok", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_reaches_rail_just_inside_and_past_its_tolerance(direction, share, ok):
    # trapezoid 0, a, a, 0 at 0, 1, 2, 3 ns holds 2a: points at 0, 25, 75, 100 % of share * Vdd
    sign = 1 if direction == "rise" else -1
    a = sign * share * C * VDD / 2
    v0 = 0.0 if sign > 0 else VDD
    v_end, passed = reaches_rail([0.0, 1.0, 2.0, 3.0], [0.0, a, a, 0.0], C, VDD, direction, v0=v0)
    assert passed == ok
    assert v_end == pytest.approx(v0 + sign * share * VDD, abs=1e-12)


@pytest.mark.parametrize("k, ok", [(0.79, False), (0.81, True), (1.24, True), (1.26, False)])
def test_vector_scale_factor_range(k, ok):
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    times, _ = vector(t, i, comp, 1.0, t_ref0=0.0)
    q_raw = integral(times, np.interp(times, t, i))
    comp["q_net"] = k * q_raw
    if ok:
        times, cur = vector(t, i, comp, 1.0, t_ref0=0.0)
        assert integral(times, cur) == pytest.approx(k * q_raw, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="scale factor"):
            vector(t, i, comp, 1.0, t_ref0=0.0)


def test_vector_of_zero_current_raises():
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    with pytest.raises(MeasureError, match="no fall crossing of 1e-05"):
        vector(t, np.zeros_like(t), comp, 1.0, t_ref0=0.0)


# CHECK_VECTOR_CHARGE

@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("off_fc, ok", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_check_vector_charge_at_a_large_load(direction, off_fc, ok):
    c = 0.9                                     # pF: C * Vdd = 1.62 pC
    sign = 1 if direction == "rise" else -1
    q = sign * c * VDD + off_fc * 1e-3          # fC -> pC
    times = np.array([0.0, 0.5, 2.0])
    cur = np.full(3, q / 2.0)
    if ok:
        assert check_vector_charge(times, cur, c, VDD, direction) == pytest.approx(off_fc * 1e-3)
    else:
        with pytest.raises(MeasureError, match=r"off by -?0\.00051"):
            check_vector_charge(times, cur, c, VDD, direction)


def test_check_vector_charge_garbled_raises():
    with pytest.raises(MeasureError):
        check_vector_charge([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0.9, VDD, "rise")
    with pytest.raises(MeasureError):
        check_vector_charge([0.0, 1.0], [1.0, np.nan], 0.9, VDD, "rise")


# REFINE

def test_refine_adds_points_where_a_trapezoid_misses_its_charge():
    # the current rises as exp(t / 0.05) over [0, 1]: one trapezoid over it is far off
    t = np.linspace(0.0, 1.0, 20001)
    i = np.exp(t / 0.05)
    q = np.trapezoid(i, t)
    pts = refine(t, i, np.array([0.0, 1.0]), 1e-3 * q)
    cur = np.interp(pts, t, i)
    assert len(pts) > 2
    assert abs(integral(pts, cur) - q) <= 1e-3 * q * (len(pts) - 1)


def test_refine_leaves_a_linear_current_alone():
    t = np.linspace(0.0, 1.0, 101)
    i = 2.0 * t
    assert list(refine(t, i, np.array([0.0, 1.0]), 1e-9)) == [0.0, 1.0]


KINK_T = np.arange(2049) / 1024                   # ns: every midpoint down to 1/1024 ns is a sample
KINK_I = np.maximum(0.0, KINK_T - 341 / 1024)     # linear on both sides of a kink near 1/3 ns
KINK_TOL = 2e-4


def test_refine_halves_only_the_interval_holding_the_kink():
    # a trapezoid over [a, b] across the kink misses (b - kink) * (kink - a) / 2:
    # 0.111, 0.0278, 0.00693, 0.00174, 0.000431 are past the tolerance, 0.000110 is inside it
    pts = refine(KINK_T, KINK_I, np.array([0.0, 1.0]), KINK_TOL)
    assert list(pts) == [0.0, 0.25, 0.3125, 0.34375, 0.375, 0.5, 1.0]


@pytest.mark.parametrize("count, ok", [(MAX_POINTS, True), (MAX_POINTS + 1, False)])
def test_refine_point_limit(count, ok):
    # 0 ns and points 1/128 ns apart on the linear stretch from 1 ns, plus the kink's 5
    pts = np.concatenate(([0.0], 1.0 + np.arange(count - 6) / 128))
    if ok:
        assert len(refine(KINK_T, KINK_I, pts, KINK_TOL)) == MAX_POINTS
    else:
        with pytest.raises(MeasureError, match=rf"more than {MAX_POINTS} points"):
            refine(KINK_T, KINK_I, pts, KINK_TOL)
