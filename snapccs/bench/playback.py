from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import measure, source
from ..decks import DECKS, TD
from ..grid import bound_used
from ..reduce import edges
from ..spice import SpiceError, run_deck
from ..tables import edge_of
from .session import (Bench, BenchError, arguments, main_guard, open_bench, print_figures, run_transistors,
                      write_rows, written_group)

STOP_MARGIN = 1.05     # the deck runs past every window and every source's last time
FIGURES = ("delay_bound_used", "slew_bound_used", "charge_err_fc", "charge_err_pct")
COLUMNS = ("part", "when", "edge", "slew_ns", "load_pf", "delay_ns", "delay_model_ns", "slew_out_ns",
           "slew_model_ns", "delay_bound_used", "slew_bound_used", "charge_err_fc", "charge_err_pct",
           "outside_ns", "miss")


@dataclass
class Case:
    """One output edge of one group at one point of its unseen sample: the transistor's figures and
    the written source that plays it back."""
    part: str
    when: str | None
    edge: str              # output edge
    slew: float            # ns
    load: float            # pF
    delay: float           # ns, transistor
    slew_out: float        # ns, transistor
    window: float          # ns, the edge's window from its input edge's start
    tmax: float            # ns, the transistor point's step
    source: object         # source.Source
    v0: float


# CASES

def bracket(index: list, value: float) -> tuple[int, int]:
    """The grid interval that holds value, the last interval for the last grid point."""
    if not index[0] <= value <= index[-1]:
        raise BenchError(f"slew {value:g} ns lies outside the written index {index[0]:g} .. {index[-1]:g}")
    i = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
    return i, i + 1


def group_cases(bench: Bench, job, m: int) -> list[Case]:
    group = written_group(bench, job, m)
    vdd = bench.setup.corner.vdd
    cases = []
    for slew, load in job.samples[m]:
        result = job.results[m][(slew, load)]
        point = job.point(slew, load)
        windows = edges(point.slew, point.tw, point.tstop)
        lo, hi = bracket(group.index_1, slew)
        for edge in ("rise", "fall"):
            vectors = getattr(group, f"output_current_{edge}")
            family = {k: [v for v in vectors if v.slew == group.index_1[k]] for k in (lo, hi)}
            first = job.decks[m].out_first
            start, end = windows[0 if edge == first else 1]
            transistor = edge_of(result, "out", edge)
            cases.append(Case(part=job.part(m), when=job.conditions[m], edge=edge, slew=slew, load=load,
                              delay=transistor["delay"], slew_out=transistor["slew"], window=end - start,
                              tmax=point.tmax,
                              source=source.Source(source.Family(family[lo], vdd, edge),
                                                   source.Family(family[hi], vdd, edge), slew, load),
                              v0=0.0 if edge == "rise" else vdd))
    return cases


# MODEL SIDE

def playback_deck(cell: str, cases: list[Case], folder: Path) -> tuple[str, list[str], float]:
    """The deck that plays every case back at once, each case a table2d source into its own load, and
    its saved vectors. Each source's input edge starts at TD, as in the arc decks."""
    tstop = TD + max(max(case.window, case.source.last_time) for case in cases) * STOP_MARGIN
    lines, saves = [], []
    for k, case in enumerate(cases):
        table = folder / f"source{k}.table"
        source.write_table(table, *source.table(case.source, tstop, start=TD))
        lines += [f"a{k} vtime y{k} %id(0 y{k}) table{k}",
                  f'.model table{k} table2d (order=2 file="{table}")',
                  f"vload{k} y{k} n{k} 0",
                  f"cload{k} n{k} 0 {case.load:.9g}p ic={case.v0:.9g}"]
        saves += [f"v(y{k})", f"i(vload{k})"]
    tmax = min(case.tmax for case in cases)
    text = (DECKS / "playback.sp").read_text().format(cell=cell, tstop=f"{tstop:.6g}", tmax=f"{tmax:.6g}",
                                                       sources="\n".join(lines), saves=" ".join(saves))
    return text, saves, tstop


def judge(case: Case, t, v, i, vdd: float, thresholds: dict, bound: dict) -> dict:
    """The case's figures. Where the model's output has no crossing in the edge's window, the error
    is the least it can be: from the transistor's crossing to the window's end."""
    inside = t <= TD + case.window * (1 + 1e-9)
    t, v, i = t[inside] - TD, v[inside], i[inside]
    edge = case.edge
    sign = 1.0 if edge == "rise" else -1.0
    reference = case.source.reference_time
    floor = bound["ps"] / 1000.0
    row = {"miss": ""}

    # Delay
    level = thresholds[f"output_threshold_pct_{edge}"] / 100.0 * vdd
    try:
        delay = measure.last_crossing(t, v, level, edge) - reference
        row["delay_bound_used"] = bound_used(delay, case.delay, bound["pct"], bound["ps"])
    except measure.MeasureError:
        delay = float("nan")
        late = max(case.window - (reference + case.delay), 0.0)
        row["delay_bound_used"] = late / max(abs(case.delay) * bound["pct"] / 100.0, floor)
        row["miss"] = "delay"

    # Slew
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100.0 * vdd
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100.0 * vdd
    near, far = (lower, upper) if edge == "rise" else (upper, lower)
    derate = thresholds["slew_derate_from_library"]
    try:
        slew = measure.slew(t, v, vdd, edge, thresholds[f"slew_lower_threshold_pct_{edge}"],
                            thresholds[f"slew_upper_threshold_pct_{edge}"], derate)
        row["slew_bound_used"] = bound_used(slew, case.slew_out, bound["pct"], bound["ps"])
    except measure.MeasureError:
        slew = float("nan")
        try:
            started = measure.last_crossing(t, v, near, edge)
            least = max((case.window - started) / derate - case.slew_out, 0.0)
        except measure.MeasureError:
            least = 0.0
        row["slew_bound_used"] = least / max(abs(case.slew_out) * bound["pct"] / 100.0, floor)
        row["miss"] = (row["miss"] + " slew").strip()

    # Charge
    wanted = case.load * vdd
    delivered = sign * measure.charge(t, i * 1e3, t[0], t[-1])
    row["charge_err_fc"] = abs(delivered - wanted) * 1e3
    row["charge_err_pct"] = abs(delivered - wanted) / wanted * 100.0
    row["outside_ns"] = source.outside_time(case.source, t, v)[0]
    row.update({"part": case.part, "when": case.when or "", "edge": edge, "slew_ns": case.slew,
                "load_pf": case.load, "delay_ns": case.delay, "delay_model_ns": delay,
                "slew_out_ns": case.slew_out, "slew_model_ns": slew})
    return row


def play(bench: Bench, cases: list[Case]) -> list[dict]:
    """Play one group's cases in one ngspice run; its table files are removed after it."""
    folder = bench.folder / "playback"
    folder.mkdir(parents=True, exist_ok=True)
    text, saves, _ = playback_deck(bench.setup.cells[0].name, cases, folder)
    try:
        t, vectors = run_deck(text, folder, "playback", saves)
    except SpiceError as e:
        raise BenchError(f"model side: {e}") from None
    finally:
        for table in folder.glob("source*.table"):
            table.unlink()
    t = t * 1e9
    vdd = bench.setup.corner.vdd
    thresholds = bench.setup.thresholds()
    return [judge(case, t, vectors[2 * k], vectors[2 * k + 1], vdd, thresholds, bench.setup.bound)
            for k, case in enumerate(cases)]


# FIGURES

def figures(rows: list[dict]) -> dict:
    if not rows:
        raise BenchError("no case was played back")
    out = {name: max(float(r[name]) for r in rows) for name in FIGURES}
    out["outside_ns"] = max(float(r["outside_ns"]) for r in rows)
    out["model_misses"] = float(sum(1 for r in rows if r["miss"]))
    return out


def bench_main(argv=None) -> None:
    args = arguments("python -m snapccs.bench.playback",
                     "plays the written CCS drivers of one cell back into the unseen lumped loads", argv)
    bench = open_bench(args)
    run_transistors(bench, lambda job, m: job.samples[m])
    rows = [row for job in bench.jobs for m in range(len(job.states)) for row in play(bench, group_cases(bench, job, m))]
    write_rows(bench.folder / "playback.csv", rows, COLUMNS)
    print_figures(figures(rows))


def main(argv=None) -> int:
    return main_guard(bench_main, argv)


if __name__ == "__main__":
    sys.exit(main())
