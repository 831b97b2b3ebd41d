import numpy as np
import pytest

from snapccs import ccs, measure
from snapccs.ccs import FRACTIONS
from snapccs.compress import FEATURES, charge_at, compress, features, figures, from_features, t_zero, times
from snapccs.measure import MeasureError

VDD = 1.8
C = 0.01                # pF
T0 = 0.02               # ns, input ramp start
RAMP = 0.1 / 0.6        # ns, 0-100 % of a 0.1 ns slew
T_END = 3.0
FC = 1e-3               # pC


def lobe(t, start, tau, share):
    """A smooth pulse (x^2 exp(-x) from `start`) carrying share * C * VDD as its trapezoid."""
    x = np.clip((t - start) / tau, 0.0, None)
    g = x ** 2 * np.exp(-x)
    return share * C * VDD * g / measure.charge(t, g, t[0], t[-1])


def waveform(out, lobes):
    """Input ramp, output voltage and load current of an inverting cell on a lumped load; lobes are
    (start after T0, tau, share of C * VDD) and must add up to 1."""
    t = np.linspace(0.0, T_END, 30001)
    sign = 1.0 if out == "rise" else -1.0
    i = sign * sum(lobe(t, T0 + s, tau, share) for s, tau, share in lobes)
    x = np.clip((t - T0) / RAMP, 0.0, 1.0)
    vin = VDD * (1.0 - x if out == "rise" else x)
    vout = (0.0 if out == "rise" else VDD) + measure.cumulative_charge(t, i, t[0]) / C
    return t, vin, vout, i


def record(t, vin, i, out):
    """The edge record as reduce_point caches it."""
    comp = ccs.compress(t, i, C, VDD, out, T0, T_END)
    in_dir = "fall" if out == "rise" else "rise"
    t_in = measure.last_crossing(t, vin, 0.5 * VDD, in_dir, T0, T_END)
    return {
        "out": out, "q_net": comp["q_net"], "reference_time": t_in - T0,
        "fractions": [x - T0 for x in comp["times"]],
        "t_zero": comp["t_zero"] - T0,
        "bump": None if comp["bump"] is None else
        {k: v - T0 if k != "b" else v for k, v in comp["bump"].items()},
    }


def assert_figures_match(t, vin, vout, out, c):
    in_dir = "fall" if out == "rise" else "rise"
    delay = measure.delay(t, vin, vout, VDD, in_dir, out, window=(T0, T_END))
    slew = measure.slew(t, vout, VDD, out, window=(T0, T_END))
    rebuilt = figures(c)
    for name, raw in (("delay", delay), ("slew", slew)):
        assert abs(rebuilt[name] - raw) <= 0.1 * max(0.05 * abs(raw), 0.002), name


MILLER = [(0.0, 0.01, -0.05), (0.03, 0.03, 1.05)]
DOUBLE_DIP = [(0.0, 0.005, -0.02), (0.05, 0.005, 0.025), (0.1, 0.005, -0.03), (0.15, 0.03, 1.025)]


# REBUILD

@pytest.mark.parametrize("out", ["rise", "fall"])
def test_rebuilt_edge_matches_raw_samples(out):
    t, vin, vout, i = waveform(out, MILLER)
    rec = record(t, vin, i, out)
    c = compress(rec, C, VDD)
    sign = 1.0 if out == "rise" else -1.0
    q = measure.cumulative_charge(t, i, T0)
    assert c["bump"] == pytest.approx((sign * q).min() / (C * VDD), rel=1e-9) and c["bump"] < -0.02
    assert times(c) == pytest.approx(rec["fractions"], rel=1e-12)
    assert_figures_match(t, vin, vout, out, c)

    for p in (0.1, 0.5, 0.9):
        t_p = measure.last_crossing(t, sign * q, p * abs(rec["q_net"]), "rise")
        raw = np.interp(t_p, t, q)
        assert abs(charge_at(c, t_p - T0, sign * C * VDD) - raw) <= 0.2 * FC


def test_cut_runs_from_the_last_zero_of_a_double_dip():
    t, vin, vout, i = waveform("rise", DOUBLE_DIP)
    rec = record(t, vin, i, "rise")
    c = compress(rec, C, VDD)
    first = rec["fractions"][0] + T0
    s = measure.cumulative_charge(t, i, T0) / (C * VDD)
    zeros = measure.crossings(t, s, 0.0, "rise")
    zeros = zeros[zeros <= first]
    assert zeros.size == 2
    assert s[(t > zeros[0]) & (t < zeros[1])].max() > 0.004        # back above zero between the dips

    assert c["cut"] == pytest.approx(np.log(first - zeros[1]), rel=1e-9)
    assert np.isfinite(c["cut"]) and zeros[1] > zeros[0]
    assert t_zero(c) == pytest.approx(zeros[1] - T0, rel=1e-9)
    assert c["bump"] == pytest.approx(s[t <= first].min(), rel=1e-9)
    assert_figures_match(t, vin, vout, "rise", c)


# FEATURES

def test_features_round_trip():
    t, vin, vout, i = waveform("fall", MILLER)
    c = compress(record(t, vin, i, "fall"), C, VDD)
    z = features(c)
    assert z.shape == (FEATURES,)
    back = from_features(z, c["reference_time"])
    assert back["gaps"] == c["gaps"] and back["cut"] == c["cut"] and back["bump"] == c["bump"]
    assert times(back) == pytest.approx(times(c), rel=1e-12)
    assert t_zero(back) == pytest.approx(t_zero(c), rel=1e-12)


def test_any_feature_vector_gives_increasing_times():
    rng = np.random.default_rng(5)
    for z in rng.normal(0.0, 3.0, size=(200, FEATURES)):
        c = from_features(z, 0.08)
        rebuilt = times(c)
        assert np.all(np.diff(rebuilt) > 0) and rebuilt[0] > 0
        assert t_zero(c) < rebuilt[0] and c["bump"] <= 0.0


@pytest.mark.parametrize("z", [np.zeros(FEATURES - 1), np.full(FEATURES, np.nan)])
def test_garbled_feature_vector_raises(z):
    with pytest.raises(MeasureError):
        from_features(z, 0.08)


# GARBLED RECORDS

def good_record():
    t, vin, vout, i = waveform("rise", MILLER)
    return record(t, vin, i, "rise")


def test_record_just_inside_each_limit_compresses():
    rec = good_record()
    rec["fractions"][5] = float(np.nextafter(rec["fractions"][4], np.inf))
    rec["t_zero"] = float(np.nextafter(rec["fractions"][0], -np.inf))
    c = compress(rec, 1e-9, VDD)
    assert c["cut"] < -30


@pytest.mark.parametrize("change, load, vdd, match", [
    (lambda r: r.pop("t_zero"), C, VDD, "lacks t_zero"),
    (lambda r: r["fractions"].__setitem__(5, r["fractions"][4]), C, VDD, "do not increase at 0.2"),
    (lambda r: r["fractions"].__setitem__(1, r["fractions"][2] + 1e-6), C, VDD, "do not increase at 0.05"),
    (lambda r: r.__setitem__("t_zero", r["fractions"][0]), C, VDD, "not before the 1 % time"),
    (lambda r: r["fractions"].pop(), C, VDD, "24 fraction times"),
    (lambda r: r["bump"].__setitem__("b", 1e-6), C, VDD, "not against the edge"),
    (lambda r: None, 0.0, VDD, "load must be positive"),
    (lambda r: None, C, -VDD, "vdd must be positive"),
])
def test_garbled_record_raises(change, load, vdd, match):
    rec = good_record()
    change(rec)
    with pytest.raises(ValueError, match=match):
        compress(rec, load, vdd)


# CHARGE

def staggered():
    """A compressed falling edge whose every step differs."""
    steps = 0.004 * (1.0 + (0.37 * np.arange(len(FRACTIONS) - 1)) % 1.9)
    return {"start": -0.02, "gaps": list(np.log(steps)), "cut": float(np.log(0.013)), "bump": -0.01, "share": 1.0,
            "reference_time": 0.07}


def test_charge_at_fraction_times_is_exact():
    c = staggered()
    q_total = -C * VDD
    assert np.array_equal(charge_at(c, times(c), q_total), np.asarray(FRACTIONS) * q_total)
    assert charge_at(c, t_zero(c), q_total) == 0.0


@pytest.mark.parametrize("k, share", [(-1, 0.3), (9, 0.25), (len(FRACTIONS) - 2, 0.7)])
def test_charge_at_is_straight_between_points(k, share):
    c = staggered()
    q_total = -C * VDD
    points = np.concatenate(([t_zero(c)], times(c)))
    charges = np.concatenate(([0.0], FRACTIONS)) * q_total
    a, b = k + 1, k + 2
    t = points[a] + share * (points[b] - points[a])
    expected = charges[a] + share * (charges[b] - charges[a])
    assert charge_at(c, t, q_total) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("side", ["before", "after"])
def test_charge_at_just_outside_raises(side):
    c = staggered()
    edge = t_zero(c) if side == "before" else times(c)[-1]
    t = np.nextafter(edge, -np.inf if side == "before" else np.inf)
    with pytest.raises(ValueError, match="outside the rebuilt edge"):
        charge_at(c, t, -C * VDD)
    with pytest.raises(ValueError, match="outside the rebuilt edge"):
        charge_at(c, [times(c)[3], t], -C * VDD)


def test_share_is_the_net_charge_over_load_times_vdd():
    t, vin, vout, i = waveform("fall", MILLER)
    rec = record(t, vin, i, "fall")
    c = compress(rec, C, VDD)
    assert c["share"] == pytest.approx(abs(rec["q_net"]) / (C * VDD), rel=1e-12)
    assert c["share"] == pytest.approx(1.0, abs=1e-3)
    assert from_features(features(c), c["reference_time"])["share"] == pytest.approx(c["share"], rel=1e-12)
    with pytest.raises(MeasureError, match="no charge"):
        compress({**rec, "q_net": 0.0}, C, VDD)
