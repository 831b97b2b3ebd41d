from __future__ import annotations

import numpy as np

from . import ccs, measure
from .decks import TD, edge_time

MEAS_AGREE_NS = 1e-5   # ngspice's meas and measure.delay interpolate the same samples


def edges(slew: float, tw: float, tstop: float):
    """(edge start, window end) of the two input edges."""
    t2 = TD + edge_time(slew, "rise") + tw
    return [(TD, t2), (t2, tstop)]


def windows(pt, t) -> list[tuple[float, float]]:
    """The two edges' windows of a finished transient (t in ns); raises when it stopped early."""
    if abs(t[-1] - pt.tstop) > 1e-6 * pt.tstop:
        raise measure.MeasureError(f"the transient ended at {t[-1]:.6g} ns, not at tstop {pt.tstop:.6g} ns")
    spans = edges(pt.slew, pt.tw, pt.tstop)
    spans[-1] = (spans[-1][0], float(t[-1]))          # the last sample is tstop, up to rounding
    return spans


def receiver_thresholds(thresholds: dict, direction: str) -> tuple[float, float]:
    """(delay, far) thresholds in % of an input edge: the far one is 80 % rising, 20 % falling."""
    far = "slew_upper_threshold_pct_rise" if direction == "rise" else "slew_lower_threshold_pct_fall"
    return thresholds[f"input_threshold_pct_{direction}"], thresholds[far]


def reduce_point(deck, pt, t, vin, vout, iload, isrc, meas, thresholds: dict):
    """Figures of one transient of an arc deck (ngspice units in, ns, V, mA, pF out).

    Two edges: the input rises at TD and falls after tw. Per edge: delay and slew by the library's
    thresholds, the compressed output charge waveform, the output_current vector (times from the
    edge's start, as reference_time) and the input pin's receiver capacitances.
    """
    t = np.asarray(t) * 1e9
    iload = np.asarray(iload) * 1e3
    iin = -np.asarray(isrc) * 1e3          # i(vin) flows into the source's + node: the pin takes -i(vin)
    vdd = pt.supply(deck)
    out_dirs = [deck.out_first, "rise" if deck.out_first == "fall" else "fall"]
    in_dirs = ["rise", "fall"]
    if "side" not in deck.meta:
        raise measure.MeasureError(f"{deck.cell}: the deck names no side state")
    result = {"edges": [], "side": dict(deck.meta["side"]), "trantime": meas.get("trantime", 0.0)}
    for k, ((t0, t1), in_dir, out_dir) in enumerate(zip(windows(pt, t), in_dirs, out_dirs)):
        target = vdd if out_dir == "rise" else 0.0
        measure.require_settled(t, vout, target, vdd, tol=1e-3, t_end=t1)
        in_pct = thresholds[f"input_threshold_pct_{in_dir}"]
        out_pct = thresholds[f"output_threshold_pct_{out_dir}"]
        d = measure.delay(t, vin, vout, vdd, in_dir, out_dir, in_pct=in_pct, out_pct=out_pct, window=(t0, t1))
        s = measure.slew(t, vout, vdd, out_dir, lower_pct=thresholds[f"slew_lower_threshold_pct_{out_dir}"],
                         upper_pct=thresholds[f"slew_upper_threshold_pct_{out_dir}"],
                         derate=thresholds["slew_derate_from_library"], window=(t0, t1))
        name = "m_first" if k == 0 else "m_second"
        if name not in meas:
            raise measure.MeasureError(f"ngspice meas {name} found no crossing")
        if abs(meas[name] * 1e9 - d) > MEAS_AGREE_NS:
            raise measure.MeasureError(f"delay {d:.6g} ns differs from ngspice meas {meas[name] * 1e9:.6g} ns")
        t_in = measure.last_crossing(t, vin, in_pct / 100 * vdd, in_dir, t_from=t0, t_to=t1)
        edge = {"in": in_dir, "out": out_dir, "delay": d, "slew": s, "reference_time": t_in - t0}
        if pt.kind == "arc":
            comp = ccs.compress(t, iload, pt.load, vdd, out_dir, t0, t1)
            times, currents = ccs.vector(t, iload, comp, t1, t0)
            delay_pct, far_pct = receiver_thresholds(thresholds, in_dir)
            receiver = measure.receiver_caps(t, vin, iin, vdd, in_dir, t0, t1, delay_pct=delay_pct, far_pct=far_pct)
            edge.update({
                "q_net": float(comp["q_net"]),
                "fractions": [float(x - t0) for x in comp["times"]],
                "t_zero": float(comp["t_zero"] - t0),
                "bump": None if comp["bump"] is None else
                {k2: float(v - t0) if k2 != "b" else float(v) for k2, v in comp["bump"].items()},
                "times": [float(x) for x in times],
                "currents": [float(x) for x in currents],
                "c1": float(receiver["c1"]), "c2": float(receiver["c2"]), "c_edge": float(receiver["c_edge"]),
            })
        result["edges"].append({k2: (float(v) if isinstance(v, (np.floating, float)) else v)
                                for k2, v in edge.items()})
    return result


def reduce_arc(deck, pt, t, vectors, meas, thresholds: dict):
    """The session runner's call: the arc deck's wrdata columns in the order of deck.saves."""
    vin, vout, iload, isrc = vectors
    return reduce_point(deck, pt, t, vin, vout, iload, isrc, meas, thresholds)
