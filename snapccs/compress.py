from __future__ import annotations

import numpy as np

from .ccs import FRACTIONS
from .measure import MeasureError, _finite

EDGE_KEYS = ("fractions", "t_zero", "bump", "q_net", "reference_time")
COMPRESSED_KEYS = ("start", "gaps", "cut", "bump", "share", "reference_time")
FEATURES = len(FRACTIONS) + 3          # 1 % time, gaps, cut, bump, share


def _require(record, keys, what):
    missing = [k for k in keys if k not in record]
    if missing:
        raise MeasureError(f"{what} lacks {', '.join(missing)}")


def _positive(name, x):
    x = _finite(name, x)
    if not x > 0:
        raise MeasureError(f"{name} must be positive, got {x!r}")
    return x


def _position(fraction):
    if fraction not in FRACTIONS:
        raise MeasureError(f"fraction {fraction:g} is not one of the compressed fractions")
    return FRACTIONS.index(fraction)


# COMPRESSION

def compress(edge: dict, load: float, vdd: float) -> dict:
    """One cached edge record in the form the (V, T) regression fits: the 1 % time from the input's
    50 % point, the logs of the steps between fraction times, the log of the step from the last charge
    zero to the 1 % time, the bump's charge and the net charge, each as a share of load * vdd."""
    _require(edge, EDGE_KEYS, "edge record")
    load = _positive("load", load)
    vdd = _positive("vdd", vdd)

    fractions = np.asarray(edge["fractions"], dtype=float)
    if fractions.shape != (len(FRACTIONS),):
        raise MeasureError(f"edge has {fractions.size} fraction times, expected {len(FRACTIONS)}")
    if not np.all(np.isfinite(fractions)):
        raise MeasureError("edge has a non-finite fraction time")
    steps = np.diff(fractions)
    if not np.all(steps > 0):
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"fraction times do not increase at {FRACTIONS[k + 1]:g}: "
                           f"{fractions[k]!r} then {fractions[k + 1]!r}")
    if not fractions[0] > 0:
        raise MeasureError(f"1 % time {fractions[0]!r} is not after the edge start")

    t_zero = _finite("t_zero", edge["t_zero"])
    if not fractions[0] - t_zero > 0:
        raise MeasureError(f"t_zero {t_zero!r} is not before the 1 % time {fractions[0]!r}")

    bump = 0.0
    if edge["bump"] is not None:
        _require(edge["bump"], ("b",), "bump")
        bump = _finite("bump charge", edge["bump"]["b"]) / (load * vdd)
        if bump > 0:
            raise MeasureError(f"bump charge {edge['bump']['b']!r} pC is not against the edge")

    reference_time = _finite("reference_time", edge["reference_time"])
    q_net = _finite("q_net", edge["q_net"])
    if q_net == 0.0:
        raise MeasureError("the edge carries no charge")
    return {
        "start": float(fractions[0] - reference_time),
        "gaps": [float(x) for x in np.log(steps)],
        "cut": float(np.log(fractions[0] - t_zero)),
        "bump": float(bump),
        "share": abs(q_net) / (load * vdd),
        "reference_time": reference_time,
        "q_net": q_net,
    }


def _parts(c):
    _require(c, COMPRESSED_KEYS, "compressed edge")
    gaps = np.asarray(c["gaps"], dtype=float)
    if gaps.shape != (len(FRACTIONS) - 1,):
        raise MeasureError(f"compressed edge has {gaps.size} gaps, expected {len(FRACTIONS) - 1}")
    if not np.all(np.isfinite(gaps)):
        raise MeasureError("compressed edge has a non-finite gap")
    reference_time = _finite("reference_time", c["reference_time"])
    first = _finite("start", c["start"]) + reference_time
    return first, gaps, _finite("cut", c["cut"]), _finite("bump", c["bump"]), _finite("share", c["share"]), \
        reference_time


# FEATURES

def features(c: dict) -> np.ndarray:
    """The regression vector: log of the 1 % time from the edge start, the gaps, the cut, the bump and
    the net charge's share."""
    first, gaps, cut, bump, share, _ = _parts(c)
    if not first > 0:
        raise MeasureError(f"1 % time {first!r} is not after the edge start")
    return np.concatenate(([np.log(first)], gaps, [cut, bump, share]))


def from_features(z, reference_time: float) -> dict:
    """The compressed edge of a regression vector, for an input whose 50 % point is at reference_time."""
    z = np.asarray(z, dtype=float)
    if z.shape != (FEATURES,):
        raise MeasureError(f"feature vector has shape {z.shape}, expected ({FEATURES},)")
    if not np.all(np.isfinite(z)):
        raise MeasureError("feature vector has a non-finite value")
    reference_time = _finite("reference_time", reference_time)

    # A fit can overshoot a bump of about zero to a small positive share. Clip it, because a bump
    # only ever opposes the edge.
    return {
        "start": float(np.exp(z[0]) - reference_time),
        "gaps": [float(x) for x in z[1:-3]],
        "cut": float(z[-3]),
        "bump": min(float(z[-2]), 0.0),
        "share": float(z[-1]),
        "reference_time": reference_time,
    }


# REBUILD

def times(c: dict, strict: bool = True) -> np.ndarray:
    """The fraction times in ns from the edge start. Without strict, a gap that vanishes in the sum is
    allowed, for a judge that must give a figure for any prediction."""
    first, gaps, _, _, _, _ = _parts(c)
    rebuilt = first + np.concatenate(([0.0], np.cumsum(np.exp(gaps))))

    # A gap far below the ulp of its time vanishes in the sum; refuse it rather than hand on a flat step.
    if not np.all(np.isfinite(rebuilt)):
        raise MeasureError("rebuilt fraction times are not finite")
    if strict and not np.all(np.diff(rebuilt) > 0):
        raise MeasureError("rebuilt fraction times do not increase strictly")
    return rebuilt


def t_zero(c: dict) -> float:
    """The last charge zero before the 1 % time, in ns from the edge start."""
    first, _, cut, _, _, _ = _parts(c)
    return float(first - np.exp(cut))


def figures(c: dict) -> dict:
    """Delay from the input's 50 % point and 20-80 % slew of the rebuilt edge on a lumped load, in ns."""
    rebuilt = times(c)
    half = rebuilt[_position(0.5)]
    return {
        "delay": float(half - c["reference_time"]),
        "slew": float(rebuilt[_position(0.8)] - rebuilt[_position(0.2)]),
    }


def charge_at(c: dict, t, q_total: float):
    """Charge delivered at time(s) t (ns from the edge start), straight between the fraction points:
    0 at t_zero and f * q_total at the time of fraction f."""
    q_total = _finite("q_total", q_total)
    points = np.concatenate(([t_zero(c)], times(c)))
    if not points[1] > points[0]:
        raise MeasureError("t_zero is not before the 1 % time")
    charges = np.concatenate(([0.0], np.asarray(FRACTIONS) * q_total))

    at = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(at)):
        raise MeasureError("time has a non-finite value")
    if np.any(at < points[0]) or np.any(at > points[-1]):
        raise MeasureError(f"time outside the rebuilt edge [{points[0]:g}, {points[-1]:g}] ns")
    q = np.interp(at, points, charges)
    return float(q) if q.ndim == 0 else q
