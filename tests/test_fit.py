import numpy as np
import pytest

from snapccs.fit import TIE_REL, Fit, choose, reflect_temperature, subgrid_interpolate

VOLTS = (1.55, 1.70, 1.85, 2.00)
CELSIUS = (-40.0, 42.5, 125.0)
TRAIN = np.array([(v, t) for v in VOLTS for t in CELSIUS] + [(1.80, 25.0)])
OFF_GRID = np.array([(1.625, 42.5),      # V only
                     (1.85, 0.0),        # T only
                     (1.925, 100.0)])    # last interval of both


def quadratic(X):
    v, t = X[:, 0] - 1.8, X[:, 1] - 25.0
    return np.column_stack([0.3 * v - 0.002 * t + 0.4 * v**2 + 1e-5 * t**2 + 1e-3 * v * t,
                            -0.5 * v + 0.001 * t - 0.2 * v**2 + 2e-6 * t**2 - 2e-3 * v * t])


def linear(X):
    v, t = X[:, 0] - 1.8, X[:, 1] - 25.0
    return np.column_stack([0.3 * v - 0.002 * t, 0.1 + 0.001 * t])


@pytest.fixture(scope="module")
def quadratic_fit():
    return Fit().fit(TRAIN, quadratic(TRAIN))


# REGRESSION ON (V, T)

def test_training_corners_all_differ():
    corners = quadratic(np.array([(1.55, -40.0), (1.55, 125.0), (2.00, -40.0), (2.00, 125.0)]))
    for column in corners.T:
        assert len(set(column)) == 4


def test_quadratic_recovered_off_grid(quadratic_fit):
    assert quadratic_fit.degree[0] >= 2 and quadratic_fit.degree[1] >= 2
    assert quadratic_fit.predict(OFF_GRID) == pytest.approx(quadratic(OFF_GRID), abs=1e-9)
    assert quadratic_fit.predict(TRAIN) == pytest.approx(quadratic(TRAIN), abs=1e-9)
    assert quadratic_fit.cv_rms.shape == (2,)
    assert np.all(quadratic_fit.cv_rms < 1e-9)


def test_cubic_in_volts_needs_degree_three():
    def cubic(X):
        return quadratic(X)[:, :1] + 2.0 * (X[:, :1] - 1.8) ** 3

    model = Fit().fit(TRAIN, cubic(TRAIN))
    assert model.degree[0] == 3
    assert model.predict(OFF_GRID) == pytest.approx(cubic(OFF_GRID), abs=1e-9)


def test_linear_data_choose_degree_one_every_time():
    first = Fit().fit(TRAIN, linear(TRAIN))
    second = Fit().fit(TRAIN, linear(TRAIN))
    assert (first.degree, first.alpha) == (second.degree, second.alpha)
    assert first.degree == (1, 1)
    assert first.predict(OFF_GRID) == pytest.approx(linear(OFF_GRID), abs=1e-9)


def test_choice_is_repeatable(quadratic_fit):
    again = Fit().fit(TRAIN, quadratic(TRAIN))
    assert (again.degree, again.alpha) == (quadratic_fit.degree, quadratic_fit.alpha)


def test_choose_least_score_in_both_orders():
    assert choose({(1, 1, 1e-3): 2.0, (2, 1, 1e-3): 1.0}, 13, 1) == (2, 1, 1e-3)
    assert choose({(1, 1, 1e-3): 1.0, (2, 1, 1e-3): 2.0}, 13, 1) == (1, 1, 1e-3)
    assert choose({(1, 1, 1e-3): 2.0, (1, 1, 1e-2): 1.0}, 13, 1) == (1, 1, 1e-2)
    assert choose({(1, 1, 1e-3): 1.0, (1, 1, 1e-2): 2.0}, 13, 1) == (1, 1, 1e-3)


def test_choose_ties_to_lower_degree_then_larger_alpha():
    tied = {(2, 1, 1e-6): 1.0, (1, 2, 1e-6): 1.0, (1, 1, 1e-6): 1.0, (1, 1, 1e-4): 1.0, (3, 2, 1e-1): 1.0}
    assert choose(tied, 13, 1) == (1, 1, 1e-4)
    assert choose({(2, 1, 1e-3): 1.0, (1, 2, 1e-3): 1.0}, 13, 1) == (1, 2, 1e-3)
    assert choose({(1, 1, 1e-3): 1.0 + 0.5 * TIE_REL, (2, 1, 1e-3): 1.0}, 13, 1) == (1, 1, 1e-3)
    assert choose({(1, 1, 1e-3): 1.0 + 2.0 * TIE_REL, (2, 1, 1e-3): 1.0}, 13, 1) == (2, 1, 1e-3)


@pytest.mark.parametrize("points, degrees", [(4, {(1, 1)}), (6, {(1, 1), (2, 1), (1, 2)}),
                                             (8, {(1, 1), (2, 1), (1, 2), (3, 1), (1, 3)}),
                                             (9, {(1, 1), (2, 1), (1, 2), (3, 1), (1, 3), (2, 2)}),
                                             (13, {(1, 1), (2, 1), (1, 2), (3, 1), (1, 3), (2, 2), (4, 1), (3, 2),
                                                   (2, 3)})])
def test_degree_tried_only_when_points_allow(points, degrees):
    X = TRAIN[:points]
    model = Fit().fit(X, quadratic(X))
    assert {(volts, celsius) for volts, celsius, _ in model.scores} == degrees


def test_each_output_takes_its_own_penalty():
    # One smooth output and one that is noise: a summed score would let the noise choose for both.
    rng = np.random.default_rng(3)
    Y = np.column_stack([quadratic(TRAIN)[:, 0], rng.normal(0.0, 0.3, len(TRAIN))])
    model = Fit().fit(TRAIN, Y)
    assert model.choice[0] != model.choice[1]
    assert model.predict(OFF_GRID)[:, 0] == pytest.approx(quadratic(OFF_GRID)[:, 0], abs=1e-9)


def test_four_points_fit_and_three_fail():
    X = TRAIN[[0, 4, 8, 11]]
    assert Fit().fit(X, linear(X)).degree == (1, 1)
    with pytest.raises(ValueError, match="at least 4"):
        Fit().fit(X[:3], linear(X[:3]))


def test_reflected_temperature_changes_no_prediction(quadratic_fit):
    query = np.vstack([OFF_GRID, (1.925, -40.0)])
    reflected = Fit().fit(reflect_temperature(TRAIN), quadratic(TRAIN))
    assert reflected.predict(reflect_temperature(query)) == pytest.approx(
        quadratic_fit.predict(query), abs=1e-9)

    # training side only
    change = reflected.predict(query[-1:]) - quadratic_fit.predict(query[-1:])
    assert np.all(np.abs(change) > 0.1)


def test_reflect_temperature_maps_ends():
    X = np.array([(1.8, -40.0), (1.8, 125.0), (1.9, 25.0)])
    assert reflect_temperature(X).tolist() == [[1.8, 125.0], [1.8, -40.0], [1.9, 60.0]]
    assert X[0, 1] == -40.0


# DELAYS NEAR ZERO

def t50_of_edge(t50, width=100.0, step=1.0):
    """50 % time of a rising output ramp centred on t50, read back from its samples (ps)."""
    t = np.arange(0.0, 2000.0, step)
    v = np.clip((t - t50) / width + 0.5, 0.0, 1.0)
    rising = (v > 0) & (v < 1)
    return float(np.interp(0.5, v[rising], t[rising]))


def test_log_ratio_of_t50_holds_where_the_delay_is_near_zero():
    reference = 750.0                          # ps, input 50 % point of a 1500 ps ramp
    delay_tt = np.array([-5.0, -1.0, 3.0])     # ps, small loads at the slowest slew
    t50_tt = reference + delay_tt

    def scale(X):
        v, t = X[:, 0] - 1.8, X[:, 1] - 25.0
        return np.exp(-1.2 * v + 0.002 * t + 1.5 * v**2 - 0.004 * v * t)

    def t50(X):
        return np.array([[t50_of_edge(base * g) for base in t50_tt] for g in scale(X)])

    held = np.array([(1.925, 100.0)])
    truth = t50(held)[0] - reference
    bound = np.maximum(0.05 * np.abs(truth), 2.0)
    assert np.all(np.abs(truth) < 20.0)

    log_fit = Fit().fit(TRAIN, np.log(t50(TRAIN) / t50_tt))
    predicted = t50_tt * np.exp(log_fit.predict(held)[0]) - reference
    assert np.all(np.abs(predicted - truth) < bound)



def test_a_factor_on_delay_misses_across_the_zero_of_the_tt_delay():
    # A sub-grid of four loads at the slowest slew, where the tt delay crosses zero between the second
    # and third; the grid point between them is left out. At the other (V, T) point every time from the
    # ramp start is 1.1 times tt's, so the ratio of times is exact, while the factor on delay is
    # interpolated across its pole.
    reference = 750.0
    loads = np.array([0.0005, 0.001, 0.002, 0.004])
    delay_tt = np.array([-5.0, -1.0, 3.0, 8.0])
    off_load, off_delay_tt = 0.0014, 0.2
    truth = 1.1 * (reference + off_delay_tt) - reference
    bound = max(0.05 * abs(truth), 2.0)
    slews = np.array([1.0, 1.5])

    def on_grid(values):
        return np.repeat(np.asarray(values, dtype=float)[None, :, None], 2, axis=0)

    ratio = subgrid_interpolate(slews, loads, on_grid(np.log(1.1 * np.ones(4))), [1.5], [off_load])[0, 0, 0]
    assert abs((reference + off_delay_tt) * np.exp(ratio) - reference - truth) < 1e-9

    factor = (1.1 * (reference + delay_tt) - reference) / delay_tt
    interpolated = subgrid_interpolate(slews, loads, on_grid(factor), [1.5], [off_load])[0, 0, 0]
    assert abs(off_delay_tt * interpolated - truth) > 10 * bound


# SUB-GRID INTERPOLATION

SLEWS = np.array([0.01, 0.05, 0.3, 1.5])       # ns, cubic axis
LOADS = np.array([0.0005, 0.005, 0.05])        # pF, quadratic axis


def table(slews, loads):
    s, c = np.meshgrid(np.log(slews), np.log(loads), indexing="ij")
    return np.stack([2.0 * s + 0.1 * c**2 + 0.3 * s * c,
                     0.05 * s**3 - 0.2 * c * s**2 + c**2], axis=-1)


def test_subgrid_corners_all_differ():
    corners = table(SLEWS[[0, -1]], LOADS[[0, -1]])
    for column in range(2):
        assert len(set(corners[:, :, column].ravel())) == 4


def test_subgrid_off_grid_and_last_interval():
    at_slews = np.array([0.02, 1.0])      # off grid, last interval
    at_loads = np.array([0.001, 0.02])
    found = subgrid_interpolate(SLEWS, LOADS, table(SLEWS, LOADS), at_slews, at_loads)
    assert found.shape == (2, 2, 2)
    assert found == pytest.approx(table(at_slews, at_loads), abs=1e-9)


def test_subgrid_exact_at_grid_points_and_ends():
    values = np.random.default_rng(7).normal(size=(len(SLEWS), len(LOADS), 2))
    found = subgrid_interpolate(SLEWS, LOADS, values, SLEWS[::-1], LOADS)
    assert found == pytest.approx(values[::-1], abs=1e-12)


def test_subgrid_two_loads_are_linear():
    loads = LOADS[[0, -1]]
    s, c = np.meshgrid(np.log(SLEWS), np.log(loads), indexing="ij")
    values = (s**3 + 0.5 * c + 0.2 * s * c)[:, :, None]
    found = subgrid_interpolate(SLEWS, loads, values, [0.02, 1.0], [0.001, 0.02])
    s, c = np.meshgrid(np.log([0.02, 1.0]), np.log([0.001, 0.02]), indexing="ij")
    assert found[:, :, 0] == pytest.approx(s**3 + 0.5 * c + 0.2 * s * c, abs=1e-9)


@pytest.mark.parametrize("at_slews, at_loads", [
    ([1.5 * (1 + 1e-9)], [0.005]),
    ([0.01 * (1 - 1e-9)], [0.005]),
    ([0.05], [0.05 * (1 + 1e-9)]),
    ([0.05], [0.0005 * (1 - 1e-9)]),
])
def test_subgrid_outside_raises(at_slews, at_loads):
    with pytest.raises(ValueError, match="outside"):
        subgrid_interpolate(SLEWS, LOADS, table(SLEWS, LOADS), at_slews, at_loads)


@pytest.mark.parametrize("slews, loads, values", [
    (SLEWS, LOADS, table(SLEWS, LOADS)[:, :, 0]),
    (SLEWS, LOADS, table(SLEWS, LOADS)[:-1]),
    (SLEWS, LOADS, table(SLEWS, LOADS).transpose(1, 0, 2)),
    (SLEWS[::-1], LOADS, table(SLEWS, LOADS)),
    (SLEWS[:1], LOADS, table(SLEWS[:1], LOADS)),
    (SLEWS, -LOADS, table(SLEWS, LOADS)),
])
def test_subgrid_garbled_raises(slews, loads, values):
    with pytest.raises(ValueError):
        subgrid_interpolate(slews, loads, values, [0.05], [0.005])


def test_subgrid_nan_raises():
    values = table(SLEWS, LOADS)
    values[1, 1, 0] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        subgrid_interpolate(SLEWS, LOADS, values, [0.05], [0.005])


# GARBLED INPUTS

def test_garbled_training_raises():
    Y = quadratic(TRAIN)
    bad_x, bad_y = TRAIN.copy(), Y.copy()
    bad_x[3, 1] = np.nan
    bad_y[5, 0] = np.nan
    cases = [
        (bad_x, Y, "non-finite"),
        (TRAIN, bad_y, "non-finite"),
        (TRAIN[:3], Y[:3], "at least 4"),
        (np.vstack([TRAIN, TRAIN[4]]), np.vstack([Y, Y[4]]), "duplicate"),
        (TRAIN, Y[:-1], "rows"),
        (TRAIN[:, :1], Y, "2 columns"),
    ]
    for X, Y_case, message in cases:
        with pytest.raises(ValueError, match=message):
            Fit().fit(X, Y_case)


def test_garbled_query_raises(quadratic_fit):
    with pytest.raises(ValueError, match="non-finite"):
        quadratic_fit.predict([[1.8, np.nan]])
    with pytest.raises(ValueError, match="2 columns"):
        quadratic_fit.predict([[1.8, 25.0, 0.0]])
