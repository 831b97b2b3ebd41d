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
SIGNIFICANT = 6          # digits of a written time or current
TAIL_MIN = 1e-4          # share of |q_net| the last interval of a vector must carry
TAIL_END = 1e-5          # a vector ends where less than this share of |q_net| is still to come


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
    """Reduce one output edge to its times at FRACTIONS, its bump and its charge zero.

    i_load is the current into the load capacitor (positive charges it), in any consistent units
    (the characteriser uses ns, V, mA, pF, so charge is pC). Charge is counted from t_start, the
    stimulus start, bump included, so q(t) = c_load * (V(t) - V(t_start)). Returns a dict:
      q_net      charge from t_start to t_end;
      times      last time in [t_start, t_end] the signed fraction s = +-q / (c_load * vdd)
                 crosses each fraction upward (one per FRACTIONS entry), so a glitch before the
                 edge does not move it;
      t_zero     last upward zero of s at or before times[0], or t_start when s never goes
                 below 0 there: the written vector starts here;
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
    zeros = crossings(tw, s, 0.0, "rise")
    zeros = zeros[zeros <= times[0]]
    t_zero = float(zeros[-1]) if zeros.size else float(tw[0])
    return {"q_net": float(q[-1]), "times": times, "bump": bump, "t_zero": t_zero,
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


def significant(x, digits=SIGNIFICANT):
    """x rounded to the significant digits the Liberty carries."""
    return np.array([float(f"{v:.{digits}g}") for v in np.atleast_1d(np.asarray(x, dtype=float))])


def trim_tail(times, currents, share=TAIL_MIN):
    """Length of the vector (times, currents) without its last points until the trapezoid of its last
    interval carries `share` of the whole trapezoidal integral, with the integral's sign."""
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    n = len(times)
    while n > 2:
        whole = integral(times[:n], currents[:n])
        last = 0.5 * (currents[n - 2] + currents[n - 1]) * (times[n - 1] - times[n - 2])
        if whole != 0.0 and last / whole >= share:
            break
        n -= 1
    return n


def vector(t, i_load, comp, t_end, t_ref0):
    """One Liberty output_current vector (index_3 times, values) from a compressed edge.

    Points: the last zero of charge before the 1 % fraction (comp["t_zero"]), each fraction's time
    and the vector's end, where the charge still to come falls below TAIL_END of the edge's charge
    (the output within 0.001 % of its final value) or, if earlier, where the current first turns
    against the edge after the last fraction; refined where a trapezoid misses its charge; then
    trimmed from the end until the trapezoid of the last interval carries TAIL_MIN of the charge.
    Times are taken from t_ref0 and rounded to SIGNIFICANT digits before the currents are read, so
    the written numbers are the ones that hold the charge. Currents are scaled so that the
    vector's trapezoidal integral equals comp["q_net"], the charge from the stimulus start to t_end
    (the settled stop time): the charge before t_zero is zero by construction. Raises when the
    factor is outside SCALE_RANGE or the unscaled integral is about 0.
    """
    t, i_load = check(t, i_load)
    t_zero = _finite("t_zero", comp["t_zero"])
    t_end = _finite("t_end", t_end)
    t_ref0 = _finite("t_ref0", t_ref0)
    q_net = _finite("q_net", comp["q_net"])
    if not (t[0] <= t_zero < t_end <= t[-1]):
        raise MeasureError(f"edge [{t_zero:g}, {t_end:g}] is not an increasing interval inside "
                           f"the data [{t[0]:g}, {t[-1]:g}]")
    if q_net == 0.0:
        raise MeasureError("the edge carries no charge")
    fractions = np.asarray(comp["times"], dtype=float)
    if fractions.size == 0 or fractions[0] < t_zero or fractions[-1] >= t_end:
        raise MeasureError(f"fraction times outside the edge [{t_zero:g}, {t_end:g}]")

    # Charge still to come, as a share of the edge's charge.
    q = cumulative_charge(t, i_load, t[0])
    remaining = (np.interp(t_end, t, q) - q) / q_net
    t_last = first_crossing(t, remaining, TAIL_END, "fall", fractions[-1], t_end)

    # End where the current first turns against the edge after the last fraction, if that comes
    # first: an output that rings past its rail would otherwise leave currents of the wrong sign in
    # the tail, and OpenSTA's voltage would turn back.
    sign = 1.0 if q_net > 0 else -1.0
    turns = crossings(t, sign * i_load, 0.0, "fall")
    turns = turns[(turns > fractions[-1]) & (turns < t_last)]
    turned = bool(turns.size)
    if turned:
        t_last = float(turns[0])

    pts = np.sort(np.asarray([t_zero, *fractions, t_last], dtype=float))
    tol = DUP_REL * max(abs(t_zero), abs(t_last), t_last - t_zero)
    keep = np.concatenate(([True], np.diff(pts) > tol))
    pts = pts[keep]
    if pts[-1] < t_last:             # a dropped duplicate of the end: keep the end itself
        pts[-1] = t_last
    pts = refine(t, i_load, pts, abs(q_net) * REFINE_REL)

    # Round before the currents are read: points closer than the last written digit merge.
    times = significant(pts - t_ref0)
    times = times[np.concatenate(([True], np.diff(times) > 0))]
    if times.size < 2:
        raise MeasureError(f"vector of {pts.size} points has fewer than 2 distinct times at "
                           f"{SIGNIFICANT} significant digits")
    cur = np.interp(times + t_ref0, t, i_load)

    # Trim the end until the trapezoid of the last interval, as written, carries TAIL_MIN of the
    # charge. OpenSTA 3.1 integrates a vector in float, pins its last voltage to vdd and divides by
    # the last step's voltage change: a step of about zero gives a NaN and ccs_ceff aborts. The
    # 0.999 fraction's interval carries 0.4 %, so the trim never passes it.
    if turned and sign * cur[-1] < 0:
        cur[-1] = 0.0            # the turn itself, rounded a little past the zero of current
    n = trim_tail(times, cur)
    times, cur = times[:n], cur[:n]
    q_raw = integral(times, cur)
    scale_ref = float(np.max(np.abs(cur))) * (t_last - t_zero)
    if scale_ref == 0.0 or abs(q_raw) <= 1e-12 * scale_ref:
        raise MeasureError(f"unscaled vector integrates to about 0 ({q_raw:g}); cannot scale "
                           f"to q_net = {q_net:g}")
    factor = q_net / q_raw
    lo, hi = SCALE_RANGE
    if not lo <= factor <= hi:
        raise MeasureError(f"charge scale factor {factor:.6g} outside [{lo:g}, {hi:g}]: the "
                           f"vector's points do not represent the waveform (q_raw {q_raw:.6g}, "
                           f"q_net {q_net:.6g})")
    return times, significant(cur * factor)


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
