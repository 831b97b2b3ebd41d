from __future__ import annotations

import numpy as np
from scipy.interpolate import RectBivariateSpline
from sklearn.linear_model import Ridge
from sklearn.model_selection import LeaveOneOut, cross_val_predict
from sklearn.pipeline import Pipeline
from sklearn.preprocessing import FunctionTransformer, PolynomialFeatures

VOLT_DEGREES = (1, 2, 3, 4)
TEMP_DEGREES = (1, 2, 3)

# The grid reaches down to 1e-12 because a penalty of 1e-8 already moves a noise-free fit by
# about 1e-9 in log units.
ALPHAS = tuple(10.0 ** k for k in range(-12, 0))

# Scores within TIE_REL of the least, or within TIE_RMS per value, are tied. Noise-free data
# leave two degrees near rounding level, and the lower degree must win there.
TIE_RMS = 1e-11          # log units
TIE_REL = 1e-6


def _scale(X, low, high):
    return 2.0 * (X - low) / (high - low) - 1.0


def _matrix(name, a, columns=None):
    a = np.asarray(a, dtype=float)
    if a.ndim == 1 and columns is None:
        a = a[:, None]
    if a.ndim != 2 or (columns is not None and a.shape[1] != columns):
        raise ValueError(f"{name} must be 2-D" + (f" with {columns} columns" if columns else "")
                         + f", got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} has a non-finite value")
    return a


def choose(scores, points, outputs):
    """The (volt degree, temperature degree, alpha) of least score, with ties to the lower total
    degree, then the lower volt degree, then the larger alpha."""
    best = min(scores.values())
    tied = [key for key, score in scores.items()
            if score <= best + max(TIE_REL * best, points * outputs * TIE_RMS ** 2)]
    return min(tied, key=lambda key: (key[0] + key[1], key[0], -key[2]))


def _columns(features, keep):
    return features[:, keep]


def features_count(volts, celsius) -> int:
    """Terms of the tensor-product polynomial, the constant left out."""
    return (volts + 1) * (celsius + 1) - 1


class Fit:
    """Ridge polynomial regression of several outputs on (V in volts, T in Celsius), each output with
    its own degree in V, degree in T and penalty. The terms are the tensor product of the two
    degrees (V^i T^j with i and j each up to its degree), which meets the training grid of V and T
    levels where a bound on the total degree leaves the cross terms out."""

    def __init__(self, volts=(1.55, 2.00), celsius=(-40.0, 125.0)):
        self.low = np.array([volts[0], celsius[0]], dtype=float)
        self.high = np.array([volts[1], celsius[1]], dtype=float)
        if not np.all(self.high > self.low):
            raise ValueError(f"ranges must increase, got V {volts} and T {celsius}")

    def pipeline(self, volts, celsius, alpha):
        poly = PolynomialFeatures(volts + celsius, include_bias=False).fit(np.zeros((1, 2)))
        keep = [k for k, (v, t) in enumerate(poly.powers_) if v <= volts and t <= celsius]
        return Pipeline([
            ("scale", FunctionTransformer(_scale, kw_args={"low": self.low, "high": self.high})),
            ("poly", poly),
            ("tensor", FunctionTransformer(_columns, kw_args={"keep": keep})),
            ("ridge", Ridge(alpha=alpha, solver="svd", random_state=0)),
        ])

    def fit(self, X, Y, groups=None):
        """groups labels each output; the outputs of one label share their degrees and penalty, chosen by
        their summed score (default: each output its own)."""
        X = _matrix("X", X, columns=2)
        Y = _matrix("Y", Y)
        points, outputs = Y.shape
        if X.shape[0] != points:
            raise ValueError(f"X has {X.shape[0]} rows, Y has {points}")
        if points < features_count(1, 1) + 1:
            raise ValueError(f"need at least {features_count(1, 1) + 1} training points, got {points}")
        if np.unique(X, axis=0).shape[0] != points:
            raise ValueError("duplicate training points in X")

        # LEAVE-ONE-OUT SEARCH
        # Choose per output, because the outputs of one timing group differ in noise by orders of
        # magnitude, and a summed score lets the noisiest pick a penalty that flattens the others.
        residuals = {}
        for volts in VOLT_DEGREES:
            for celsius in TEMP_DEGREES:
                if features_count(volts, celsius) > points - 1:
                    continue
                for alpha in ALPHAS:
                    held = cross_val_predict(self.pipeline(volts, celsius, alpha), X, Y, cv=LeaveOneOut())
                    residuals[volts, celsius, alpha] = held.reshape(Y.shape) - Y
        self.scores = {key: float(np.sum(r ** 2)) for key, r in residuals.items()}
        labels = np.arange(outputs) if groups is None else np.asarray(groups)
        if labels.shape != (outputs,):
            raise ValueError(f"groups has shape {labels.shape}, expected ({outputs},)")
        chosen = {}
        for label in np.unique(labels):
            members = labels == label
            chosen[label] = choose({key: float(np.sum(r[:, members] ** 2)) for key, r in residuals.items()},
                                   points, int(members.sum()))
        self.choice = [chosen[label] for label in labels]
        self.cv_rms = np.array([np.sqrt(np.mean(residuals[key][:, column] ** 2))
                                for column, key in enumerate(self.choice)])
        common = max(sorted(set(self.choice)), key=self.choice.count)
        self.degree, self.alpha = (common[0], common[1]), common[2]

        # FINAL FIT
        self.models = []
        for key in sorted(set(self.choice)):
            columns = [column for column, chosen in enumerate(self.choice) if chosen == key]
            self.models.append((columns, self.pipeline(*key).fit(X, Y[:, columns])))
        self.outputs = outputs
        return self

    def predict(self, Xq):
        Xq = _matrix("Xq", Xq, columns=2)
        out = np.empty((len(Xq), self.outputs))
        for columns, model in self.models:
            out[:, columns] = model.predict(Xq).reshape(len(Xq), len(columns))
        return out


def reflect_temperature(X, low=-40.0, high=125.0):
    X = np.array(X, dtype=float)
    X[:, 1] = low + high - X[:, 1]
    return X


# SUB-GRID INTERPOLATION

def _axis(name, a):
    a = np.asarray(a, dtype=float)
    if a.ndim != 1 or not np.all(np.isfinite(a)) or not np.all(a > 0):
        raise ValueError(f"{name} must be a 1-D array of positive numbers, got {a!r}")
    return a


def subgrid_interpolate(slews, loads, values, at_slews, at_loads):
    """values on the (slews, loads) sub-grid, interpolated in log slew and log load onto
    (at_slews, at_loads). An axis of 4 or more points is cubic, of 3 quadratic, of 2 linear."""
    slews, loads = _axis("slews", slews), _axis("loads", loads)
    at_slews, at_loads = _axis("at_slews", at_slews), _axis("at_loads", at_loads)
    values = np.asarray(values, dtype=float)
    if values.ndim != 3 or values.shape[:2] != (len(slews), len(loads)):
        raise ValueError(f"values must have shape ({len(slews)}, {len(loads)}, m), got {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values has a non-finite value")
    for name, axis, at in (("slew", slews, at_slews), ("load", loads, at_loads)):
        if len(axis) < 2 or not np.all(np.diff(axis) > 0):
            raise ValueError(f"{name} axis must hold 2 or more increasing points, got {axis!r}")
        if at.min() < axis[0] or at.max() > axis[-1]:
            raise ValueError(f"{name} {at.min():g} .. {at.max():g} lies outside the sub-grid "
                             f"{axis[0]:g} .. {axis[-1]:g}")

    x, y = np.log(slews), np.log(loads)
    qx, qy = np.meshgrid(np.log(at_slews), np.log(at_loads), indexing="ij")
    kx, ky = min(3, len(x) - 1), min(3, len(y) - 1)
    out = np.empty((len(at_slews), len(at_loads), values.shape[2]))
    for column in range(values.shape[2]):
        spline = RectBivariateSpline(x, y, values[:, :, column], kx=kx, ky=ky, s=0)
        out[:, :, column] = spline(qx, qy, grid=False)
    return out
