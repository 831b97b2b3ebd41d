"""CCS driver waveforms: compression to fixed charge fractions and charge-exact Liberty vectors.

Charge into the load is counted from the stimulus start, the Miller bump included, so that
q(t) = C_load * (V_out(t) - V_out(t_start)) by KCL. A fraction is that charge over C_load * Vdd,
taken with the edge's sign (s rises from 0 to about 1 on both edges). Each fraction's time is its
last upward crossing, so a bump or a glitch before the edge does not move it.

Unit-agnostic like `measure`; the characteriser uses ns, V, mA, pF (charge in pC).
"""
from __future__ import annotations

import numpy as np

from .measure import (MeasureError, _direction, _finite, _trapz, check,
                      crossings, cumulative_charge, first_crossing, last_crossing)

# Fractions of C_load * Vdd: fine at both ends, tail points spaced in log(1 - q).
FRACTIONS = ((0.01, 0.02, 0.05)
             + tuple(round(0.05 * k, 2) for k in range(2, 20))      # 0.10 .. 0.95
             + (0.98, 0.99, 0.995, 0.999))

BUMP_MIN = 1e-3          # a dip of s below -BUMP_MIN (0.1 % of C * Vdd) is a bump
SCALE_RANGE = (0.8, 1.25)  # scale factor of a charge-exact vector the samples may need
DUP_REL = 1e-9           # vector times closer than this (relative) are one point
REFINE_REL = 2e-3        # an interval whose trapezoid misses its charge by more than this share of
                         # |q_net| gets a point at its middle (raw samples between the compressed points)
MAX_POINTS = 96          # a vector needing more points than this is an error, not a longer vector
RAIL_TOL = 1e-3          # playback must end within 0.1 % of the rail


def _edge_samples(t, i, t_start, t_end):
    """Samples on [t_start, t_end], ends interpolated, with q from t_start."""
    t, i = check(t, i)
    t_start = _finite("t_start", t_start)
    t_end = _finite("t_end", t_end)
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise MeasureError(f"edge [{t_start:g}, {t_end:g}] is not an increasing interval inside "
                           f"the data [{t[0]:g}, {t[-1]:g}]")
    inner = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inner], [t_end]))
    iw = np.concatenate(([np.interp(t_start, t, i)], i[inner], [np.interp(t_end, t, i)]))
    return tw, iw, cumulative_charge(tw, iw, t_start)


def compress(t, i_load, c_load, vdd, direction, t_start, t_end):
    """Reduce one output edge to its times at FRACTIONS and its bump.

    i_load is the current into the load capacitor (positive charges it). Returns a dict:
      q_net      charge from t_start to t_end (= c_load * (V(t_end) - V(t_start)));
      times      last time in [t_start, t_end] the signed fraction s = +-q / (c_load * vdd)
                 crosses each fraction upward (one per FRACTIONS entry);
      bump       None when min s before times[0] is > -BUMP_MIN, else dict(start, down, extremum,
                 up, end, b) with b = s_min * c_load * vdd (negative: against the edge; a dip
                 below 0 on a rising output, a rise above the rail on a falling one);
      direction, c_load, vdd   as given.
    """
    sign = _direction(direction)
    c_load = _finite("c_load", c_load)
    vdd = _finite("vdd", vdd)
    if not (c_load > 0 and vdd > 0):
        raise MeasureError(f"c_load and vdd must be positive, got {c_load!r}, {vdd!r}")
    tw, _, q = _edge_samples(t, i_load, t_start, t_end)
    s = sign * q / (c_load * vdd)

    times = []
    for f in FRACTIONS:
        x = crossings(tw, s, f, "rise")
        if x.size == 0:
            raise MeasureError(f"{direction} edge never reaches fraction {f:g} of c_load * vdd "
                               f"(largest fraction {s.max():.6g})")
        times.append(float(x[-1]))

    bump = None
    before = tw <= times[0]
    k_min = int(np.argmin(s[before]))
    s_min = float(s[before][k_min])
    if s_min <= -BUMP_MIN:
        t_x = float(tw[before][k_min])
        half = 0.5 * s_min
        bump = {
            "start": first_crossing(tw, s, 0.05 * s_min, "fall", t_to=t_x),
            "down": first_crossing(tw, s, half, "fall", t_to=t_x),
            "extremum": t_x,
            "up": last_crossing(tw, s, half, "rise", t_x, times[0]),
            "end": last_crossing(tw, s, 0.0, "rise", t_x, times[0]),
            "b": s_min * c_load * vdd,
        }
    return {"q_net": float(q[-1]), "times": times, "bump": bump,
            "direction": direction, "c_load": c_load, "vdd": vdd}


def integral(times, currents):
    """Trapezoidal integral of a vector (times strictly increasing)."""
    times, currents = check(times, currents)
    return _trapz(times, currents)


def refine(t, i_load, pts, tol):
    """Insert interval midpoints until each interval's trapezoid holds its charge within tol.

    Between two compressed points the current can rise steeply (the edge's onset after a slow
    input) or carry a small kink (the input ramp's end); a trapezoid over a long interval then
    misses its charge. The inserted points are times of the same sampled waveform.
    """
    t, i_load = check(t, i_load)
    pts = np.asarray(pts, dtype=float)
    q = cumulative_charge(t, i_load, t[0])
    for _ in range(MAX_POINTS):
        cur = np.interp(pts, t, i_load)
        trap = np.diff(pts) * 0.5 * (cur[1:] + cur[:-1])
        true = np.diff(np.interp(pts, t, q))
        bad = np.abs(trap - true) > tol
        if not bad.any():
            return pts
        mids = 0.5 * (pts[:-1] + pts[1:])[bad]
        pts = np.sort(np.concatenate((pts, mids)))
        if len(pts) > MAX_POINTS:
            break
    raise MeasureError(f"vector needs more than {MAX_POINTS} points to hold its charge within "
                       f"{tol:.3g} an interval")


def vector(t, i_load, comp, t_start, t_end, t_ref0):
    """One Liberty output_current vector (index_3 times, values) from a compressed edge.

    Points: t_start, the bump's points, each fraction's time, t_end (the settled time); sorted,
    duplicates within DUP_REL dropped; shifted so that t_ref0 (the stimulus start) is 0.
    Currents: i_load interpolated there, times one factor so that the vector's trapezoidal
    integral equals comp["q_net"] (charge-exact). Raises when the factor is outside SCALE_RANGE
    (the points do not represent the waveform) or the unscaled integral is about 0.
    """
    t, i_load = check(t, i_load)
    t_start = _finite("t_start", t_start)
    t_end = _finite("t_end", t_end)
    t_ref0 = _finite("t_ref0", t_ref0)
    q_net = _finite("q_net", comp["q_net"])
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise MeasureError(f"edge [{t_start:g}, {t_end:g}] is not an increasing interval inside "
                           f"the data [{t[0]:g}, {t[-1]:g}]")
    pts = [t_start, *comp["times"], t_end]
    if comp["bump"] is not None:
        b = comp["bump"]
        pts += [b["start"], b["down"], b["extremum"], b["up"], b["end"]]
    pts = np.sort(np.asarray(pts, dtype=float))
    if pts[0] < t_start or pts[-1] > t_end:
        raise MeasureError(f"vector point outside the edge [{t_start:g}, {t_end:g}]: "
                           f"{pts[0]:g} .. {pts[-1]:g}")
    tol = DUP_REL * max(abs(t_start), abs(t_end), t_end - t_start)
    keep = np.concatenate(([True], np.diff(pts) > tol))
    pts = pts[keep]
    if pts[-1] < t_end:              # a dropped duplicate of t_end: keep the settled time itself
        pts[-1] = t_end
    pts = refine(t, i_load, pts, abs(q_net) * REFINE_REL)
    cur = np.interp(pts, t, i_load)
    times = pts - t_ref0
    q_raw = integral(times, cur)
    scale_ref = float(np.max(np.abs(cur))) * (t_end - t_start)
    if scale_ref == 0.0 or abs(q_raw) <= 1e-12 * scale_ref:
        raise MeasureError(f"unscaled vector integrates to about 0 ({q_raw:g}); cannot scale "
                           f"to q_net = {q_net:g}")
    factor = q_net / q_raw
    lo, hi = SCALE_RANGE
    if not lo <= factor <= hi:
        raise MeasureError(f"charge scale factor {factor:.6g} outside [{lo:g}, {hi:g}]: the "
                           f"vector's points do not represent the waveform (q_raw {q_raw:.6g}, "
                           f"q_net {q_net:.6g})")
    return times, cur * factor


def check_vector_charge(times, currents, c_load, vdd, direction, tol_pc=0.0005):
    """Raise unless the vector's integral is sign * c_load * vdd within tol_pc; return the residual.

    The default 0.0005 pC is 0.5 fC in the library's units (mA * ns).
    """
    sign = _direction(direction)
    r = integral(times, currents) - sign * c_load * vdd
    if not abs(r) <= tol_pc:
        raise MeasureError(f"{direction} vector charge is off by {r:.6g} (limit {tol_pc:g}) "
                           f"against {sign * c_load * vdd:.6g}")
    return r


def reaches_rail(times, currents, c_load, vdd, direction, v0):
    """Play a vector back into c_load from v0.

    Returns (v_end, ok): ok when the voltage at the vector's points crosses 20, 50 and 80 % of
    vdd in the edge's direction and ends within RAIL_TOL * vdd of the rail (vdd rising, 0 falling).
    """
    _direction(direction)
    times, currents = check(times, currents)
    v = _finite("v0", v0) + cumulative_charge(times, currents, times[0]) / c_load
    v_end = float(v[-1])
    rail = vdd if direction == "rise" else 0.0
    ok = abs(v_end - rail) <= RAIL_TOL * vdd
    for pct in (20, 50, 80):
        ok = ok and crossings(times, v, pct / 100.0 * vdd, direction).size > 0
    return v_end, bool(ok)
