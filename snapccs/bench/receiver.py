from __future__ import annotations

import sys

import numpy as np

from .. import measure
from ..cache import Cache, code_version
from .. import waveform
from ..decks import DECKS, TD, Point, render_pin_deck, supply_nodes
from ..grid import bound_used, sample_intervals
from ..reduce import windows
from ..runner import Runner, ask
from ..spice import SpiceError, run_deck
from ..tables import edge_capacitance, edge_of, middle
from .session import (INDEX_RTOL, Bench, BenchError, arguments, main_guard, open_bench, print_figures, run_transistors,
                      write_rows, written_group)

RC_NS = 0.1             # pin delay that sizes each pin's resistor
WINDOW_RC = 10.0        # times RC added to a pin point's hold and stop times
PIN_CODE = ("bench/receiver.py", "decks/pin.sp")
FIGURES = ("delay_bound_used", "slew_bound_used", "rcap_err_pct")
COLUMNS = ("part", "when", "pin", "edge", "slew_ns", "resistance_ohm", "c1_pf", "c2_pf", "delay_ns",
           "delay_model_ns", "slew_pin_ns", "slew_model_ns", "delay_bound_used", "slew_bound_used", "miss")


# SLEWS AND RESISTORS

def midway(index: list) -> list[float]:
    """Slews midway between the first, a middle and the last pair of neighbouring index slews."""
    return [0.5 * (index[i] + index[i + 1]) for i in sample_intervals(len(index))]


def resistance(capacitance_pf: float) -> float:
    """The drive resistor (ohm) that gives the pin a delay of about RC_NS, so that a 10 % error in
    its capacitance moves the pin's delay by about twice the bound."""
    if not capacitance_pf > 0:
        raise BenchError(f"pin capacitance {capacitance_pf!r} pF is not positive")
    return RC_NS * 1e-9 / (capacitance_pf * 1e-12)


def lookup(index: list, values: list, slew: float) -> float:
    """Linear interpolation of a receiver table in slew, inside its index."""
    if not index[0] <= slew <= index[-1]:
        raise BenchError(f"slew {slew:g} ns lies outside the receiver index {index[0]:g} .. {index[-1]:g}")
    return float(np.interp(slew, index, values))


# TRANSISTOR PIN RUNS

def reduce_pin(deck, pt, t, vectors, meas, thresholds: dict) -> dict:
    """Delay from the source to the pin and the pin's slew, per input edge, of one pin deck transient."""
    vsrc, vpin, vout, _ = vectors
    t = np.asarray(t) * 1e9
    vdd = deck.vdd
    out_dirs = [deck.out_first, "rise" if deck.out_first == "fall" else "fall"]
    result = {"edges": [], "side": dict(deck.meta["side"])}
    for (t0, t1), in_dir, out_dir in zip(windows(pt, t), ("rise", "fall"), out_dirs):
        measure.require_settled(t, vout, vdd if out_dir == "rise" else 0.0, vdd, tol=1e-3, t_end=t1)
        level = thresholds[f"input_threshold_pct_{in_dir}"] / 100.0 * vdd
        delay = (measure.last_crossing(t, vpin, level, in_dir, t0, t1)
                 - measure.last_crossing(t, vsrc, level, in_dir, t0, t1))
        slew = measure.slew(t, vpin, vdd, in_dir, thresholds[f"slew_lower_threshold_pct_{in_dir}"],
                            thresholds[f"slew_upper_threshold_pct_{in_dir}"],
                            thresholds["slew_derate_from_library"], window=(t0, t1))
        result["edges"].append({"in": in_dir, "delay": float(delay), "slew": float(slew), "window": t1 - t0})
    return result


def pin_point(job, slew: float, load: float, resistance_ohm: float) -> Point:
    base = job.point(slew, load)
    extra = WINDOW_RC * resistance_ohm * base.load * 1e-3      # ohm * pF = 1e-3 ns
    return Point(slew=base.slew, load=base.load, tw=float(f"{base.tw + extra:.4g}"),
                 tstop=float(f"{base.tstop + 2 * extra:.4g}"), tmax=base.tmax, kind="pin")


def pin_runs(bench: Bench, plan: list) -> list[dict]:
    """The pin deck transients of plan [(job, m, resistance, [slews])], through their own runner on the
    project's cache, with the pin code in the key."""
    setup = bench.setup
    versions = {**setup.versions(), "pin": code_version(PIN_CODE)}
    runner = Runner(Cache(bench.runner.cache.dir, versions), bench.folder / "pin-runs", bench.runner.workers,
                    setup.thresholds(), bench.runner.per_deck, out=sys.stderr, reducer=reduce_pin,
                    keep_stalls=True)
    requests = []
    for job, m, ohm, slews in plan:
        cell = next(c for c in setup.cells if c.name == job.cell)
        ports, text = setup.netlists[job.cell]
        deck = render_pin_deck(job.decks[m], corner=setup.corner, netlist_text=text, ports=ports,
                               related=job.arc.related_pin, pin=job.arc.pin, side=job.states[m],
                               supplies=supply_nodes(cell), resistance=ohm)
        requests += [(job.part(m), deck, pin_point(job, s, middle(job)[1], ohm)) for s in slews]
    box = {}

    def program():
        box["results"] = yield from ask(requests)

    try:
        runner.drive([program()])
    except (SpiceError, ValueError) as e:
        raise BenchError(f"transistor side, pin decks: {e}") from None
    return box["results"]


# MODEL SIDE

def charge_expression(edge: str, c1: float, c2: float, vdd: float, threshold: float) -> str:
    """q(v) in coulombs of the C1/C2 model (pF in): C1 from the edge's start rail to the threshold,
    C2 beyond it, continuous at the threshold."""
    a, b = c1 * 1e-12, c2 * 1e-12
    if edge == "rise":
        return f"v(p) < {threshold:.9g} ? {a:.9g} * v(p) : {a * threshold:.9g} + {b:.9g} * (v(p) - {threshold:.9g})"
    return (f"v(p) > {threshold:.9g} ? {a:.9g} * (v(p) - {vdd:.9g}) : "
            f"{a * (threshold - vdd):.9g} + {b:.9g} * (v(p) - {threshold:.9g})")


def model_circuit(k: int, case: dict, vdd: float, thresholds: dict) -> list[str]:
    edge = case["edge"]
    v0 = 0.0 if edge == "rise" else vdd
    points = waveform.driver().edge_points(edge, TD, case["slew"], vdd)
    source = " ".join(f"{time:.9g}n {volts:.9g}" for time, volts in points)
    threshold = thresholds[f"input_threshold_pct_{edge}"] / 100.0 * vdd
    q = charge_expression(edge, case["c1"], case["c2"], vdd, threshold).replace("v(p)", f"v(p{k})")
    return [f"vsrc{k} s{k} 0 pwl(0 {v0:g} {source})",
            f"rdrive{k} s{k} p{k} {case['resistance']:.9g}",
            f"cpin{k} p{k} 0 q='{q}'",
            f".ic v(p{k})={v0:g}"]


def run_models(bench: Bench, cases: list[dict], name: str) -> list[dict]:
    """Run every case's C1/C2 model in one deck and measure the pin's delay from the source and its slew."""
    setup = bench.setup
    vdd, thresholds = setup.corner.vdd, setup.thresholds()
    tstop = TD + max(case["window"] for case in cases)
    tmax = min(case["tmax"] for case in cases)
    lines, saves = [], []
    for k, case in enumerate(cases):
        lines += model_circuit(k, case, vdd, thresholds)
        saves += [f"v(s{k})", f"v(p{k})"]
    text = (DECKS / "receiver.sp").read_text().format(cell=setup.cells[0].name, circuits="\n".join(lines),
                                                       tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}", saves=" ".join(saves))
    folder = bench.folder / "receiver"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        t, vectors = run_deck(text, folder, name, saves)
    except SpiceError as e:
        raise BenchError(f"model side: {e}") from None
    t = t * 1e9
    out = []
    for k, case in enumerate(cases):
        edge = case["edge"]
        level = thresholds[f"input_threshold_pct_{edge}"] / 100.0 * vdd
        found = {"t_end": float(t[-1])}
        try:
            found["source"] = measure.last_crossing(t, vectors[2 * k], level, edge)
            found["pin"] = measure.last_crossing(t, vectors[2 * k + 1], level, edge)
        except measure.MeasureError:
            pass
        try:
            found["slew"] = measure.slew(t, vectors[2 * k + 1], vdd, edge,
                                         thresholds[f"slew_lower_threshold_pct_{edge}"],
                                         thresholds[f"slew_upper_threshold_pct_{edge}"],
                                         thresholds["slew_derate_from_library"])
        except measure.MeasureError:
            pass
        out.append(found)
    return out


# JUDGING

def judge(case: dict, found: dict, bound: dict) -> dict:
    """Bound used by the model's pin delay and slew. Where the model's pin has no crossing, the
    error is the least it can be: from the transistor pin's crossing to the end of the run."""
    floor = bound["ps"] / 1000.0
    row = {"miss": ""}
    if "pin" in found:
        row["delay_model_ns"] = found["pin"] - found["source"]
        row["delay_bound_used"] = bound_used(row["delay_model_ns"], case["delay"], bound["pct"], bound["ps"])
    else:
        source = TD + waveform.driver().time_at(0.5, case["slew"], case["edge"])
        late = max(found["t_end"] - (source + case["delay"]), 0.0)
        row["delay_model_ns"] = float("nan")
        row["delay_bound_used"] = late / max(abs(case["delay"]) * bound["pct"] / 100.0, floor)
        row["miss"] = "delay"
    if "slew" in found:
        row["slew_model_ns"] = found["slew"]
        row["slew_bound_used"] = bound_used(found["slew"], case["slew_pin"], bound["pct"], bound["ps"])
    else:
        row["slew_model_ns"] = float("nan")
        row["slew_bound_used"] = 0.0
        row["miss"] = (row["miss"] + " slew").strip()
    return row


def capacitance_errors(bench: Bench) -> list[tuple[str, float]]:
    """(where, per cent) of every written C1 and C2 at the midway slews, timing groups against their
    own state's transistor run and pin tables against the largest over the pin's groups, both at the
    kit's middle load."""
    out = []
    groups = [(job, m) for job in bench.jobs for m in range(len(job.states))]
    for job, m in groups:
        tables = written_group(bench, job, m).receiver
        if tables is None:
            continue
        for slew in midway(job.widenings[m].slews):
            result = job.results[m][(slew, middle(job)[1])]
            for edge in ("rise", "fall"):
                simulated = edge_of(result, "in", edge)
                for name in ("c1", "c2"):
                    written = lookup(tables.index_1, getattr(tables, f"receiver_capacitance{name[1]}_{edge}"), slew)
                    out.append((f"{job.part(m)} {name} {edge} at {slew:g} ns",
                                abs(written - simulated[name]) / abs(simulated[name]) * 100.0))
    for tables in bench.tables.pins:
        if tables.index_1 is None:
            continue
        own = [(job, m) for job, m in groups if job.arc.related_pin == tables.pin]
        for slew in midway(pin_slews(bench, tables.pin)):
            for edge in ("rise", "fall"):
                for name in ("c1", "c2"):
                    simulated = max(edge_of(job.results[m][(slew, middle(job)[1])], "in", edge)[name]
                                    for job, m in own)
                    written = lookup(tables.index_1, getattr(tables, f"receiver_capacitance{name[1]}_{edge}"), slew)
                    out.append((f"pin {tables.pin} {name} {edge} at {slew:g} ns",
                                abs(written - simulated) / abs(simulated) * 100.0))
    return out


# BENCH

def pin_slews(bench: Bench, pin: str) -> list[float]:
    """The slews of a pin's own receiver tables, those that every timing group of the pin ran, checked
    against the written index."""
    slews = sorted(set.intersection(*(set(job.widenings[m].slews) for job in bench.jobs
                                      if job.arc.related_pin == pin for m in range(len(job.states)))))
    written = next(p for p in bench.tables.pins if p.pin == pin).index_1
    if len(written) != len(slews) or any(abs(a - b) > INDEX_RTOL * b for a, b in zip(written, slews)):
        raise BenchError(f"pin {pin}: the written receiver index is not the slews its timing groups ran")
    return slews


def transistor_slews(bench: Bench, job, m: int) -> list[tuple[float, float]]:
    """The arc deck points the bench needs: the kit's middle point, which sizes the resistor, and the
    midway slews of the group's and its pin's receiver tables, at the kit's middle load."""
    load = middle(job)[1]
    slews = set(midway(job.widenings[m].slews))
    if next(p for p in bench.tables.pins if p.pin == job.arc.related_pin).index_1 is not None:
        slews |= set(midway(pin_slews(bench, job.arc.related_pin)))
    return [middle(job)] + [(s, load) for s in sorted(slews)]


def bench_main(argv=None) -> None:
    args = arguments("python -m snapccs.bench.receiver",
                     "drives each input pin of one cell through a resistor and holds it to the written C1/C2 model",
                     argv)
    bench = open_bench(args)
    setup = bench.setup
    thresholds = setup.thresholds()
    run_transistors(bench, lambda job, m: transistor_slews(bench, job, m))

    # Transistor pins through their resistors
    plan = []
    for job in bench.jobs:
        for m in range(len(job.states)):
            if written_group(bench, job, m).receiver is None:
                continue
            centre = job.results[m][middle(job)]
            capacitance = np.mean([edge_capacitance(edge_of(centre, "in", d), thresholds) for d in ("rise", "fall")])
            plan.append((job, m, resistance(float(capacitance)), midway(job.widenings[m].slews)))
    if not plan:
        raise BenchError(f"{bench.lib} holds no receiver model of {args.cell}: its pins are left out")
    results = pin_runs(bench, plan)

    # Cases
    cases, k = [], 0
    for job, m, ohm, slews in plan:
        tables = written_group(bench, job, m).receiver
        for slew in slews:
            point = pin_point(job, slew, middle(job)[1], ohm)
            for edge in ("rise", "fall"):
                transistor = next(e for e in results[k]["edges"] if e["in"] == edge)
                cases.append({"part": job.part(m), "when": job.conditions[m] or "", "pin": job.arc.related_pin,
                              "edge": edge, "slew": slew, "resistance": ohm, "delay": transistor["delay"],
                              "slew_pin": transistor["slew"], "window": transistor["window"], "tmax": point.tmax,
                              "tables": tables})
            k += 1

    # Models, looked up first at the source's slew and then at the slew the model's pin has
    for case in cases:
        case["lookup"] = case["slew"]
    for name in ("first", "second"):
        for case in cases:
            tables, edge = case["tables"], case["edge"]
            at = min(max(case["lookup"], tables.index_1[0]), tables.index_1[-1])
            case["c1"] = lookup(tables.index_1, getattr(tables, f"receiver_capacitance1_{edge}"), at)
            case["c2"] = lookup(tables.index_1, getattr(tables, f"receiver_capacitance2_{edge}"), at)
        found = run_models(bench, cases, name)
        for case, f in zip(cases, found):
            case["lookup"] = f.get("slew", case["lookup"])

    rows = []
    for case, f in zip(cases, found):
        row = judge(case, f, setup.bound)
        row.update({"part": case["part"], "when": case["when"], "pin": case["pin"], "edge": case["edge"],
                    "slew_ns": case["slew"], "resistance_ohm": case["resistance"], "c1_pf": case["c1"],
                    "c2_pf": case["c2"], "delay_ns": case["delay"], "slew_pin_ns": case["slew_pin"]})
        rows.append(row)
    errors = capacitance_errors(bench)
    write_rows(bench.folder / "receiver.csv", rows, COLUMNS)
    worst = max(errors, key=lambda e: (e[1], e[0]))
    print(f"worst capacitance: {worst[0]}, {worst[1]:.3g} %", file=sys.stderr)
    print_figures({"delay_bound_used": max(r["delay_bound_used"] for r in rows),
                   "slew_bound_used": max(r["slew_bound_used"] for r in rows),
                   "rcap_err_pct": worst[1],
                   "model_misses": float(sum(1 for r in rows if r["miss"]))})


def main(argv=None) -> int:
    return main_guard(bench_main, argv)


if __name__ == "__main__":
    sys.exit(main())
