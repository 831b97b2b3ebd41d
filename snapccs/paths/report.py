from __future__ import annotations

import statistics

from .judge import CALCULATORS, EDGES, GATE_PCT, GATED, misses, worst


def percent(x: float) -> str:
    return f"{x:+.1f}"


def short_name(cell: str, pin: str | None = None) -> str:
    name = cell.replace("sky130_fd_sc_hd__", "")
    return f"{name} {pin}" if pin else name


NETLISTS = {"plain": "the kit's plain netlists", "extracted": "the Magic extractions in build/extracted/"}


def report(specs, spice_figures, judged, outcomes, made_by: str, records=(), flavour: str = "plain",
           chains=()) -> str:
    by_calculator = {o.calculator: o for o in outcomes}
    chained = ("Each chain is an input into a driver cell and a wire to the first of several copies of one "
               "cell in series; every stage's output wire drives the next stage and more copies of the cell, "
               "whose outputs drive lumped loads, and the last stage's wire ends at its copies and a loaded "
               "output port. ") if chains else ""
    out = [f"# Short RC paths{' and chains' if chains else ''}: OpenSTA against ngspice", "",
           "Each path is an input into a driver cell, an RC tree of 1 to 4 pi segments from the committed "
           f"SPEF, and receiver cells whose outputs drive lumped loads. {chained}In ngspice every input port is "
           "driven by the library's `normalized_driver_waveform` at its input transition, the edge that the "
           "tables were characterised with. OpenSTA 3.1 times the "
           "committed netlist (`tests/cases/paths/`) with every delay calculator it offers, using the written "
           f"library. One ngspice transient per path{' or chain' if chains else ''} runs the same cells from "
           f"{NETLISTS.get(flavour, flavour)} with the same wires and loads, "
           "and a path through a cell at an arc with several sensitizing states is run once per state. "
           "Arrival is the time from the input's 50 % crossing to the pin's 50 % crossing, slew the 20-80 % "
           f"time, both edges. `dmp_ceff_elmore` and `ccs_ceff` must hold every arrival within {GATE_PCT:g} % "
           "of ngspice, and no calculator may print an error or a warning. Driver input pins are the "
           "reference (arrival 0 on both sides) and are not judged.", "",
           "The side inputs of a multi-input cell are input ports with no input delay, the paths from them "
           "are false (`set_false_path -from`), and their arcs to the output are disabled with "
           "`set_disable_timing`. Where the arc the path takes "
           "has one sensitizing state, `set_case_analysis` holds the side inputs there"
           f"{' (the cells of a chain share one side port a pin)' if chains else ''}. Where it has several, "
           "the written Liberty holds one timing group per state with its `when`, the side inputs are left "
           "free, and OpenSTA takes the worst arrival and the worst slew over those groups.", "",
           f"Made by `{made_by}`.", ""]

    # paths
    out += ["## Paths", "",
            "A receiver or driver with a pin named is a multi-input cell entered at that pin.", "",
            "| input | driver | input slew (ns) | segments | wire R (ohm) | wire C (fF) | receivers (output load fF) |",
            "| --- | --- | --- | --- | --- | --- | --- |"]
    for k, spec in enumerate(specs, start=1):
        pins = spec.receiver_pins or [None] * len(spec.receivers)
        receivers = ", ".join(f"{short_name(cell, pin)} ({load:g})"
                              for (_, cell, load), pin in zip(spec.receivers, pins))
        out.append(f"| in{k} | {short_name(spec.driver, spec.driver_pin)} | {spec.slew:g} | "
                   f"{len(spec.segments)} | {sum(s[1] for s in spec.segments):g} | "
                   f"{sum(s[2] for s in spec.segments):g} | {receivers} |")

    if chains:
        out += chain_table(specs, chains)

    # calculators
    out += ["", "## Calculators", "",
            "| calculator | gated | run | median arrival error (%) | worst arrival error (%) | at | "
            "median slew error (%) | worst slew error (%) | at |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for calculator in CALCULATORS:
        outcome = by_calculator.get(calculator)
        gated = "yes" if calculator in GATED else "no"
        if outcome is None or outcome.failure:
            reason = " ".join((outcome.failure if outcome else "not run").split()).replace("|", "/")[:160]
            out.append(f"| {calculator} | {gated} | failed: {reason} | | | | | | |")
            continue
        worst_arrival, worst_slew = worst(outcome.rows, "arrival_pct"), worst(outcome.rows, "slew_pct")
        missed = misses(outcome.rows) if calculator in GATED else []
        status = f"clean, {len(missed)} misses" if missed else "clean"
        out.append(f"| {calculator} | {gated} | {status} | "
                   f"{statistics.median(abs(r.arrival_pct) for r in outcome.rows):.1f} | "
                   f"{percent(worst_arrival.arrival_pct)} | {worst_arrival.pin} {worst_arrival.edge} | "
                   f"{statistics.median(abs(r.slew_pct) for r in outcome.rows):.1f} | "
                   f"{percent(worst_slew.slew_pct)} | {worst_slew.pin} {worst_slew.edge} |")

    # arrivals
    ran = [c for c in CALCULATORS if c in by_calculator and not by_calculator[c].failure]
    out += ["", "## Arrival at every judged pin", "",
            "ngspice in ps; each calculator as its error against ngspice in %.", "",
            "| pin | edge | ngspice (ps) | " + " | ".join(ran) + " |",
            "| --- | --- | --- | " + " | ".join("---" for _ in ran) + " |"]
    for pin in judged:
        for edge in EDGES:
            cells = []
            for calculator in ran:
                row = next(r for r in by_calculator[calculator].rows if r.pin == pin and r.edge == edge)
                cells.append(percent(row.arrival_pct))
            out.append(f"| {pin} | {edge} | {spice_figures[pin][edge]['arrival'] * 1e3:.1f} | "
                       + " | ".join(cells) + " |")
    if records:
        out += side_section(records, by_calculator)

    # prima stalls
    prima = by_calculator.get("prima")
    if prima is not None and not prima.failure:
        drivers = [r for r in prima.rows if r.pin.startswith("d")]
        same = sorted({r.pin for r in drivers if any(q.pin == r.pin and q.edge != r.edge and
                                                     abs(q.sta_arrival - r.sta_arrival) < 1e-6 for q in drivers)})
        negative = sorted({f"{r.pin} {r.edge}" for r in prima.rows if r.sta_arrival < 0})
        out += ["", "## prima", "",
                "prima drives the net with a current that depends on the driver's voltage only, so a vector "
                "that starts with the Miller bump can stall it, and OpenSTA 3.1 then reports stale threshold "
                "times instead of an error (\"snapccs: method notes\", section \"Timed paths in OpenSTA\"). "
                "The symptoms of a stall, counted on this run:", "",
                f"Driver output pins where prima gives the same arrival on both edges (within 1 fs): "
                f"{len(same)} of {len({r.pin for r in drivers})} ({', '.join(same) or 'none'}). "
                f"Negative arrivals: {len(negative)} ({', '.join(negative) or 'none'}).", ""]
    return "\n".join(out).rstrip() + "\n"


def chain_table(specs, chains) -> list[str]:
    out = ["", "## Chains", "",
           "Each wire is its R and C in equal pi segments; the first wire runs from the driver to the first "
           "stage. Every stage's wire carries the next stage and the copies, whose outputs carry the load; the "
           "last stage's wire carries its copies and the output port, with the same load.", "",
           "| input | driver | input slew (ns) | cell | stages | first wire R (ohm), C (fF), segments | "
           "stage wire R (ohm), C (fF), segments | copies a stage | load (fF) |",
           "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for k, chain in enumerate(chains, start=len(specs) + 1):
        out.append(f"| in{k} | {short_name(chain.driver)} | {chain.slew:g} | {short_name(chain.cell, chain.pin)} | "
                   f"{chain.stages} | {', '.join(f'{x:g}' for x in chain.first)} | "
                   f"{', '.join(f'{x:g}' for x in chain.wire)} | {chain.copies} | {chain.load:g} |")
    return out


def side_section(records, by_calculator) -> list[str]:
    gated = [c for c in GATED if c in by_calculator and not by_calculator[c].failure]
    out = ["", "## Side states", "",
           "A path through a cell at an arc with several sensitizing states is run in ngspice once per state, "
           "its side inputs held by DC sources. Each pin and edge is judged on the latest arrival and the "
           "slowest slew over those runs, each taken on its own, as OpenSTA takes the worst of the arc's "
           "groups. Arrival and slew in ps; the calculators give their arrival and its error against the "
           "worst.", "",
           "| instance | cell | arc | pin | edge | ngspice arrival in each state | worst | ngspice slew in each "
           "state | worst | " + " | ".join(gated) + " |",
           "| --- | --- | --- | --- | --- | --- | --- | --- | --- | " + " | ".join("---" for _ in gated) + " |"]
    for record in records:
        side = record.side
        for pin in side["downstream"]:
            for edge in EDGES:
                runs = {state: figures[pin][edge] for state, figures in record.runs.items()}
                arrivals = "; ".join(f"{state}: {f['arrival'] * 1e3:.1f}" for state, f in runs.items())
                slews = "; ".join(f"{state}: {f['slew'] * 1e3:.1f}" for state, f in runs.items())
                worst_arrival = max(f["arrival"] for f in runs.values())
                worst_slew = max(f["slew"] for f in runs.values())
                sta = [next(f"{r.sta_arrival * 1e3:.1f} ({percent(r.arrival_pct)} %)" for r in by_calculator[c].rows
                            if r.pin == pin and r.edge == edge) for c in gated]
                out.append(f"| {side['instance']} | {short_name(side['cell'])} | {side['related']}->{side['output']} | "
                           f"{pin} | {edge} | {arrivals} | {worst_arrival * 1e3:.1f} | {slews} | "
                           f"{worst_slew * 1e3:.1f} | " + " | ".join(sta) + " |")
    return out
