from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import cache, characterise, decks, pool, project, runner, spice
from ..kit import Kit, KitError
from . import cases, deck, judge, opensta, report

# the files that shape a path's cached figures, besides the deck text itself
CODE = ("measure.py", "reduce.py", "decks.py", "paths/deck.py", "decks/paths.sp")


def judged_pins(spice_decks: list[decks.Deck]) -> list[str]:
    """Every pin but those on an input port's net, in deck order, once."""
    return list(dict.fromkeys(name for d in spice_decks for name, node, _, _ in d.meta["pins"] if node != d.input_node))


def path_runner(setup, build: Path, workers: int, out=sys.stdout) -> runner.Runner:
    """The session runner of the path decks, on the project's cache (keys of their own code version)."""
    versions = {"ngspice": spice.ngspice_version(), "code": cache.code_version(CODE),
                "models": cache.models_hash(setup.kit.models_path, setup.corner.process),
                "thresholds": setup.thresholds()}
    return runner.Runner(cache.Cache(build / "cache", versions), build / "runs", workers, setup.thresholds(), 1,
                         out=out, reducer=deck.reduce_path)


def main(args) -> int:
    root = project.project_root()
    cfg = project.load_config(root / args.config)
    folder = root / cases.CASES
    lib = root / args.lib
    try:
        kit = Kit(cfg["kit"])
        header_corner = cfg["kit"]["header_corner"]
        cells = {}

        def cell_of(name):
            if name not in cells:
                cells[name] = kit.cell(header_corner, name)
            return cells[name]

        specs = cases.load_description(folder / "paths.toml", cell_of)
        if args.write_cases:
            cases.write_cases(specs, cells, folder)
            print(f"wrote {cases.CASES}/paths.v, paths.spef and paths.sdc")
            return 0
        # the path decks take no table grid, so the committed grids are not read
        setup = characterise.Setup(cfg, root, args.flavour, committed=False)
        design = cases.read_cases(folder)
        spice_decks = [d for port in design.ports
                       for d in deck.path_decks(design, port, kit, header_corner, setup.corner, setup.flavour,
                                                setup.netlist)]

        if not lib.is_file():
            raise cases.PathsError(f"{lib}: no such file")
    except (KitError, cases.PathsError) as e:
        print(f"snapccs paths: {e}", file=sys.stderr)
        return 1

    # ngspice through the session runner and cache
    path_run = path_runner(setup, root / args.build, args.workers or pool.workers_default())
    versions = path_run.cache.versions
    try:
        results = path_run.run([(d.cell, d, deck.path_point(design.slews[d.meta["port"]])) for d in spice_decks])
        spice_figures, records = judge.combine_runs(spice_decks, results)
    except (spice.SpiceError, ValueError, cases.PathsError) as e:
        print(f"snapccs paths: {e}", file=sys.stderr)
        return 1
    judged = judged_pins(spice_decks)
    side_pins = list(dict.fromkeys(p for d in spice_decks for p in d.meta["side_pins"]))
    arcs = list(dict.fromkeys(a for d in spice_decks for a in d.meta["arcs"]))
    side_arcs = list(dict.fromkeys(a for d in spice_decks for a in d.meta["side_arcs"]))

    # OpenSTA, one process a calculator
    outcomes = []
    for calculator in judge.CALCULATORS:
        outcome = judge.Outcome(calculator)
        try:
            code, text = opensta.run_sta(calculator, lib, folder, root)
            figures = opensta.parse_sta(calculator, code, text, judged, side_pins, arcs, side_arcs)
            outcome.rows = judge.compare(spice_figures, figures, judged)
        except cases.PathsError as e:
            outcome.failure = str(e)
        outcomes.append(outcome)

    made_by = (f"snapccs paths --flavour {setup.flavour} --lib {args.lib} --out {args.out}, at commit "
               f"{project.git_commit(root)}; {versions['ngspice']}; {path_run.stats.transients} path transients run, "
               f"{path_run.stats.cached} from the cache")
    out = root / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report.report(specs, spice_figures, judged, outcomes, made_by, records, setup.flavour))
    reasons = judge.verdicts(outcomes)
    for reason in reasons:
        print(f"snapccs paths: {reason}", file=sys.stderr)
    print(f"wrote {args.out}: {len(judged)} pins, {len(outcomes)} calculators, "
          f"{'FAILED' if reasons else 'passed'}")
    return 1 if reasons else 0


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--flavour", default="plain", help="the netlists that ngspice runs the paths on")
    parser.add_argument("--lib", type=Path, default=Path("build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    parser.add_argument("--out", type=Path, default=Path("build/sta_paths.md"))
    parser.add_argument("--write-cases", action="store_true",
                        help="write tests/cases/paths/paths.v, .spef and .sdc from paths.toml, then stop")
