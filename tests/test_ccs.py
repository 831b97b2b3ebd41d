import numpy as np
import pytest

from snapccs.ccs import (refine, FRACTIONS, check_vector_charge, compress, integral, reaches_rail,
                         vector)
from snapccs.measure import MeasureError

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


def expected_times(t1):
    return t1 - TAU * np.log(1 - np.array(FRACTIONS))


def test_fractions():
    assert len(FRACTIONS) == 25
    assert FRACTIONS[:4] == (0.01, 0.02, 0.05, 0.1)
    assert FRACTIONS[-6:] == (0.9, 0.95, 0.98, 0.99, 0.995, 0.999)
    assert np.allclose(np.diff(FRACTIONS[3:-4]), 0.05)


# ---- compress ---------------------------------------------------------------------------

def test_rc_edge_fraction_times():
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    assert comp["times"] == pytest.approx(expected_times(0.0), rel=1e-3)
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
    assert b["b"] == pytest.approx(-0.10 * C * VDD, rel=1e-4)
    assert b["start"] == pytest.approx(0.02 + 0.04 * np.arcsin(np.sqrt(0.05)) / np.pi, abs=2e-5)
    assert b["down"] == pytest.approx(0.03, abs=2e-5)
    assert b["extremum"] == pytest.approx(0.04, abs=2e-5)
    assert b["up"] == pytest.approx(0.05, abs=2e-5)
    assert b["end"] == pytest.approx(T1, abs=2e-5)


@pytest.mark.parametrize("first, second", [(-0.04, -0.10), (-0.10, -0.04)])
def test_bump_extremum_is_the_deeper_dip_in_either_order(first, second):
    t, v, i = edge([(0.0, 0.04, first), (0.04, 0.04, second)], 0.08, 1.1)
    b = compress(t, i, C, VDD, "rise", 0.0, 1.1)["bump"]
    assert b["b"] == pytest.approx(-0.10 * C * VDD, rel=1e-4)
    assert b["extremum"] == pytest.approx(0.02 if first < second else 0.06, abs=2e-5)


@pytest.mark.parametrize("depth, found", [(-0.0011, True), (-0.0009, False)])
def test_bump_threshold_just_past(depth, found):
    t, v, i = edge([(0.0, 0.04, depth)], 0.04, 1.04)
    b = compress(t, i, C, VDD, "rise", 0.0, 1.04)["bump"]
    assert (b is not None) is found
    if found:
        assert b["b"] == pytest.approx(depth * C * VDD, rel=1e-3)


def test_fraction_never_reached_raises():
    t, v, i = edge([], 0.0, 1.0)      # at 0.5 ns s = 1 - exp(-5) = 0.9933
    with pytest.raises(MeasureError, match="fraction 0.995"):
        compress(t, i, C, VDD, "rise", 0.0, 0.5)
    with pytest.raises(MeasureError, match="fraction 0.01"):
        compress(t, i, C, VDD, "fall", 0.0, 1.0)     # wrong sign: s goes to -1


def test_compress_garbled_input_raises():
    t, v, i = edge([], 0.0, 1.0)
    i[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        compress(t, i, C, VDD, "rise", 0.0, 1.0)
    with pytest.raises(MeasureError, match="edge"):
        compress(t, np.ones_like(t), C, VDD, "rise", 0.5, 0.2)


# ---- vector -----------------------------------------------------------------------------

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_vector_is_charge_exact_and_signed(direction):
    sign = 1 if direction == "rise" else -1
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, sign * i, C, VDD, direction, 0.0, 1.0)
    times, cur = vector(t, sign * i, comp, 0.0, 1.0, t_ref0=-0.1)   # stimulus 0.1 before
    assert times[0] == pytest.approx(0.1, abs=1e-15)
    assert times[-1] == pytest.approx(1.1, abs=1e-15)
    assert np.all(np.diff(times) > 0)
    # t_start, every fraction time and t_end are points; refinement may add interval midpoints
    assert np.all(np.isin(np.round(np.array([0.0, *comp["times"], 1.0]) + 0.1, 12), np.round(times, 12)))
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-12)
    assert np.all(sign * cur > 0)


def test_vector_drops_duplicate_times():
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    comp["times"][3] = comp["times"][2] * (1 + 1e-12)
    times, cur = vector(t, i, comp, 0.0, 1.0, t_ref0=0.0)
    assert np.sum(np.abs(times - comp["times"][2]) < 1e-9) == 1   # the near-duplicate is one point
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-12)


def test_bumped_vector_reaches_the_rail():
    t, v, i = edge(BUMPED, T1, T1 + 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, T1 + 1.0)
    times, cur = vector(t, i, comp, 0.0, T1 + 1.0, t_ref0=0.0)
    for k in ("start", "down", "extremum", "up", "end"):  # the bump's own points are kept
        assert np.min(np.abs(times - comp["bump"][k])) < 1e-12
    assert np.any(cur < 0)                           # the dip's current is kept
    assert integral(times, cur) == pytest.approx(comp["q_net"], rel=1e-12)
    v_end, ok = reaches_rail(times, cur, C, VDD, "rise", v0=0.0)
    assert ok and v_end == pytest.approx(VDD, abs=1e-3 * VDD)
    # falling mirror, played back from the rail
    fall = compress(t, -i, C, VDD, "fall", 0.0, T1 + 1.0)
    ft, fc = vector(t, -i, fall, 0.0, T1 + 1.0, t_ref0=0.0)
    v_end, ok = reaches_rail(ft, fc, C, VDD, "fall", v0=VDD)
    assert ok and v_end == pytest.approx(0.0, abs=1e-3 * VDD)


def test_vector_counting_charge_only_after_the_bump_misses_the_rail():
    # design review L1: a vector short of the bump's charge stops short of the swing
    t, v, i = edge(BUMPED, T1, T1 + 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, T1 + 1.0)
    times, cur = vector(t, i, comp, 0.0, T1 + 1.0, t_ref0=0.0)
    v_end, ok = reaches_rail(times, cur * 0.9, C, VDD, "rise", v0=0.0)
    assert not ok and v_end == pytest.approx(0.9 * VDD, rel=1e-3)
    v_end, ok = reaches_rail(times, cur * 1.01, C, VDD, "rise", v0=0.0)
    assert not ok                                    # overshoots the rail by 1 %


@pytest.mark.parametrize("k, ok", [(0.79, False), (0.81, True), (1.24, True), (1.26, False)])
def test_vector_scale_factor_range(k, ok):
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    times, _ = vector(t, i, comp, 0.0, 1.0, t_ref0=0.0)
    q_raw = integral(times, np.interp(times, t, i))
    comp["q_net"] = k * q_raw
    if ok:
        times, cur = vector(t, i, comp, 0.0, 1.0, t_ref0=0.0)
        assert integral(times, cur) == pytest.approx(k * q_raw, rel=1e-12)
    else:
        with pytest.raises(MeasureError, match="scale factor"):
            vector(t, i, comp, 0.0, 1.0, t_ref0=0.0)


def test_vector_of_zero_current_raises():
    t, v, i = edge([], 0.0, 1.0)
    comp = compress(t, i, C, VDD, "rise", 0.0, 1.0)
    with pytest.raises(MeasureError, match="about 0"):
        vector(t, np.zeros_like(t), comp, 0.0, 1.0, t_ref0=0.0)


# ---- check_vector_charge ----------------------------------------------------------------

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
