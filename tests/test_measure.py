import numpy as np
import pytest

from snapccs.measure import (MeasureError, charge, check, crossings, cumulative_charge, delay,
                             first_crossing, last_crossing, receiver_caps, require_settled,
                             settled, slew)

VDD = 1.8


def ramp(t, t0, width, v0, v1):
    """Straight ramp from v0 at t0 to v1 at t0 + width, flat outside."""
    return v0 + (v1 - v0) * np.clip((t - t0) / width, 0.0, 1.0)


# CHECK AND CROSSINGS

def test_crossing_of_known_ramp_is_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.4, 1.2, 1.8])
    assert crossings(t, y, 0.9, "rise") == pytest.approx([1.625], abs=1e-15)
    assert crossings(t, y[::-1], 0.9, "fall") == pytest.approx([1.375], abs=1e-15)
    assert crossings(t, y, 0.9, "fall").size == 0


def test_sample_on_level_counts_once_in_both_directions():
    t = np.arange(5.0)
    y = np.array([0.0, 0.5, 0.9, 1.3, 1.8])
    assert list(crossings(t, y, 0.9, "rise")) == [2.0]
    assert list(crossings(t, y[::-1], 0.9, "fall")) == [2.0]


def test_first_and_last_of_two_crossings():
    t = np.arange(7.0)
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(t, y, 0.5, "rise")) == [0.5, 2.5, 4.5]
    assert first_crossing(t, y, 0.5, "rise") == 0.5
    assert last_crossing(t, y, 0.5, "rise") == 4.5
    assert last_crossing(t, y, 0.5, "rise", t_to=4.0) == 2.5
    assert first_crossing(t, y, 0.5, "fall", t_from=2.0) == 3.5


@pytest.mark.parametrize("t, y", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),          # NaN
    ([0.0, 1.0, 2.0], [0.0, np.inf, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),                   # length mismatch
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),              # time not strictly increasing
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),              # time going back
    ([0.0], [0.0]),                                  # one sample
    ([], []),
    ([[0.0, 1.0]], [[0.0, 1.0]]),                    # not 1-D
])
def test_garbled_input_raises(t, y):
    with pytest.raises(MeasureError):
        check(t, y)
    with pytest.raises(MeasureError):
        crossings(t, y, 0.5, "rise")


def test_bad_direction_raises():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_no_crossing_raises_with_message():
    t = np.arange(3.0)
    with pytest.raises(MeasureError, match=r"no fall crossing of 0.9 between 0 and 2"):
        last_crossing(t, [0.0, 1.0, 1.8], 0.9, "fall", 0.0, 2.0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        first_crossing(t, [0.0, 1.0, 1.8], 0.9, "rise", t_from=1.5)


# DELAY AND SLEW

T = np.linspace(0.0, 2.0, 2001)


def test_delay_of_ideal_ramps():
    vin = ramp(T, 0.5, 0.1, 0.0, VDD)          # 50 % at 0.55
    vout = ramp(T, 0.6, 0.2, VDD, 0.0)         # 50 % at 0.70
    assert delay(T, vin, vout, VDD, "rise", "fall") == pytest.approx(0.15, abs=1e-12)
    # other thresholds: input 20 % at 0.52, output 80 % of vdd (falling) at 0.64
    assert delay(T, vin, vout, VDD, "rise", "fall", in_pct=20, out_pct=80) == \
        pytest.approx(0.12, abs=1e-12)


def test_slew_of_ideal_ramps():
    vr = ramp(T, 0.6, 0.2, 0.0, VDD)
    vf = ramp(T, 0.6, 0.2, VDD, 0.0)
    assert slew(T, vr, VDD, "rise") == pytest.approx(0.12, abs=1e-12)
    assert slew(T, vf, VDD, "fall") == pytest.approx(0.12, abs=1e-12)
    assert slew(T, vr, VDD, "rise", 10, 90) == pytest.approx(0.16, abs=1e-12)


def test_slew_derate_divides_the_measured_time():
    # Liberty: table value * derate = trip-point time, so table value = 0.12 / 0.5
    vr = ramp(T, 0.6, 0.2, 0.0, VDD)
    assert slew(T, vr, VDD, "rise", derate=0.5) == pytest.approx(0.24, abs=1e-12)
    for bad in (0.0, -0.5, 1.01):
        with pytest.raises(MeasureError, match="derate"):
            slew(T, vr, VDD, "rise", derate=bad)


def test_wrong_direction_slew_raises():
    vr = ramp(T, 0.6, 0.2, 0.0, VDD)
    with pytest.raises(MeasureError, match="no fall crossing"):
        slew(T, vr, VDD, "fall")


def test_non_positive_slew_raises():
    # rise crosses 80 % (at 0.5) before its last 20 % crossing (at 1.2): negative slew
    t = np.array([0.0, 0.5, 1.0, 1.2, 1.5])
    v = np.array([0.0, 0.8, 0.0, 0.2, 0.2]) * VDD
    with pytest.raises(MeasureError, match="not positive"):
        slew(t, v, VDD, "rise")


def test_last_crossing_skips_a_glitch():
    # output rises to 60 %, falls back to 10 %, then makes the real 0.2 ns rise from 1.0
    t = np.array([0.0, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 2.0])
    v = np.array([0.0, 0.0, 0.6, 0.1, 0.0, 0.0, 1.0, 1.0]) * VDD
    vin = ramp(t, 0.0, 1.0, VDD, 0.0)          # 50 % at 0.5
    assert delay(t, vin, v, VDD, "fall", "rise") == pytest.approx(0.6, abs=1e-12)
    assert slew(t, v, VDD, "rise") == pytest.approx(0.12, abs=1e-12)
    # the window can exclude the real edge, then the glitch is what is measured
    assert delay(t, vin, v, VDD, "fall", "rise", window=(0.0, 0.9)) == \
        pytest.approx(0.5 + 0.1 * 5 / 6 - 0.5, abs=1e-12)


# CHARGE

def test_charge_of_constant_current_with_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    i = np.full(4, 2.0)
    assert charge(t, i, 0.25, 2.5) == pytest.approx(4.5, abs=1e-15)
    assert charge(t, i, 0.0, 3.0) == pytest.approx(6.0, abs=1e-15)


def test_charge_interpolates_a_ramp_current():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([0.0, 1.0, 2.0])               # i = t: integral t^2 / 2
    assert charge(t, i, 0.5, 1.5) == pytest.approx(1.0, abs=1e-15)


@pytest.mark.parametrize("t0, t1", [(2.0, 1.0), (1.0, 1.0), (-0.1, 1.0), (0.0, 3.1)])
def test_charge_bad_interval_raises(t0, t1):
    with pytest.raises(MeasureError, match="interval"):
        charge([0.0, 1.0, 2.0, 3.0], [1.0] * 4, t0, t1)


def test_cumulative_charge_matches_charge():
    t = np.linspace(0.0, 1.0, 11)
    i = np.sin(3 * t)
    q = cumulative_charge(t, i, 0.25)
    assert np.all(q[t <= 0.25] == 0.0)
    for k in np.nonzero(t > 0.25)[0]:
        assert q[k] == pytest.approx(charge(t, i, 0.25, t[k]), abs=1e-15)
    with pytest.raises(MeasureError):
        cumulative_charge(t, i, 1.5)


# SETTLED

@pytest.mark.parametrize("frac, ok", [(0.999, True), (0.9989, False),
                                      (1.001, True), (1.0011, False)])
def test_settled_just_inside_and_just_past(frac, ok):
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.5, frac]) * VDD
    assert settled(t, v, VDD, VDD, tol=1e-3) is ok
    if ok:
        require_settled(t, v, VDD, VDD, tol=1e-3)
    else:
        with pytest.raises(MeasureError, match=r"v - target = -?0\.00198"):
            require_settled(t, v, VDD, VDD, tol=1e-3)


def test_settled_at_an_earlier_time():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 1.0]) * VDD
    assert settled(t, v, VDD, VDD, t_end=1.0)
    assert not settled(t, v, VDD, VDD, t_end=0.5)


# RECEIVER CAPACITANCE

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_receiver_caps_of_ideal_capacitor(direction):
    c = 0.0023                                  # pF
    t0, width = 0.2, 0.3
    t = np.linspace(0.0, 1.0, 1001)             # t0 and t0 + width fall on samples
    v0, v1 = (0.0, VDD) if direction == "rise" else (VDD, 0.0)
    v = ramp(t, t0, width, v0, v1)
    on = (t >= t0 - 1e-12) & (t <= t0 + width + 1e-12)
    i = np.where(on, c * (v1 - v0) / width, 0.0)   # i = C dv/dt into the pin
    caps = receiver_caps(t, v, i, VDD, direction, t0, t0 + width)
    for name in ("c1", "c2", "c_edge"):
        assert caps[name] == pytest.approx(c, rel=1e-9), name


def test_receiver_caps_split_a_nonlinear_pin():
    # capacitance 1 fF below the delay threshold, 3 fF above: c1 and c2 tell them apart
    t = np.linspace(0.0, 1.0, 1001)
    v = ramp(t, 0.0, 1.0, 0.0, VDD)
    i = np.where(v < 0.5 * VDD, 0.001, 0.003) * VDD
    caps = receiver_caps(t, v, i, VDD, "rise", 0.0, 1.0)
    # one trapezoid straddles the step at 50 %: 0.2 % on c1, 0.1 % on c2 at 1000 samples
    assert caps["c1"] == pytest.approx(0.001, rel=3e-3)
    assert caps["c2"] == pytest.approx(0.003, rel=3e-3)
    assert caps["c1"] < caps["c_edge"] < caps["c2"]


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_receiver_caps_hold_the_edge_not_an_earlier_glitch_across_the_threshold(direction):
    # the input glitches to 60/99 of vdd (past 50 %) and back between 0.1 and 0.22 ns, then makes
    # its edge from 0.4 to 0.5 ns. The pin is an ideal capacitor of 2c during the glitch (as when the
    # cell's output answers it) and c during the edge. The split at the first 50 % crossing (in the
    # glitch) would give c1 = 2c, c2 = -2c/3; at the last one, c1 = c2 = c.
    c, dt = 0.0023, 1e-3                        # pF, ns
    t = np.arange(1001) * dt
    rate = np.zeros_like(t)                     # dv/dt, linear between samples: trapezoids exact
    rate[101:160], rate[161:220], rate[401:500] = 1.0, -1.0, 1.0
    rate *= VDD / (99 * dt)
    volts = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * dt)))
    sign = 1 if direction == "rise" else -1
    v = (0.0 if sign > 0 else VDD) + sign * volts
    i = sign * np.where(t < 0.3, 2 * c, c) * rate   # i = C dv/dt into the pin
    caps = receiver_caps(t, v, i, VDD, direction, 0.05, 0.6)
    for name in ("c1", "c2", "c_edge"):
        assert caps[name] == pytest.approx(c, rel=1e-9), name


def test_receiver_caps_far_threshold_on_wrong_side_raises():
    t = np.linspace(0.0, 1.0, 11)
    v = ramp(t, 0.0, 1.0, 0.0, VDD)
    with pytest.raises(MeasureError, match="not past"):
        receiver_caps(t, v, np.ones(11), VDD, "rise", 0.0, 1.0, far_pct=20)
