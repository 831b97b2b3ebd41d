from __future__ import annotations

import argparse
import json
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
                "models": cache.models_hash(setup.models, setup.kit.root.parent),
                "thresholds": setup.thresholds()}
    return runner.Runner(cache.Cache(build / "cache", versions), build / "runs", workers, setup.thresholds(), 1,
                         out=out, reducer=deck.reduce_path)


def main(args) -> int:
    root = project.project_root()
    cfg = project.load_config(root / args.config)
    folder = root / cases.CASES
    build = root / args.build
    try:
        kit = Kit(cfg["kit"])
        header_corner = cfg["kit"]["header_corner"]
        cells = {}

        def cell_of(name):
            if name not in cells:
                cells[name] = kit.cell(header_corner, name)
            return cells[name]

        specs = cases.load_description(folder / "paths.toml", cell_of)
        chains = cases.load_chains(folder / "paths.toml", cell_of)
        if args.write_cases:
            cases.write_cases(specs, cells, folder, chains)
            print(f"wrote {cases.CASES}/paths.v, paths.spef and paths.sdc")
            return 0
        # the path decks take no table grid, so the committed grids are not read
        setups = [characterise.Setup(cfg, root, flavour, committed=False, build=build)
                  for flavour in args.flavours or cfg["library"]["flavours"]]
        design = cases.read_cases(folder)
        spice_decks = {setup.flavour: [d for port in design.ports
                                       for d in deck.path_decks(design, port, kit, header_corner, setup.corner,
                                                                setup.flavour, setup.netlist, setup.models.parent)]
                       for setup in setups}
        libs = {setup.flavour: setup.out_path(build) for setup in setups}
        for lib in libs.values():
            if not lib.is_file():
                raise cases.PathsError(f"{project.shown(lib, root)}: no such file")
    except (KitError, cases.PathsError) as e:
        print(f"snapccs paths: {e}", file=sys.stderr)
        return 1

    # ngspice, every flavour in one pool
    path_run = path_runner(setups[0], build, args.workers or pool.workers_default())
    versions = path_run.cache.versions
    requests = [(d.cell, d, deck.path_point(design.slews[d.meta["port"]]))
                for flavour_decks in spice_decks.values() for d in flavour_decks]
    try:
        results = path_run.run(requests)
    except (spice.SpiceError, ValueError) as e:
        print(f"snapccs paths: {e}", file=sys.stderr)
        return 1
    stats = path_run.stats
    (build / "paths-summary.json").write_text(json.dumps(
        {"transients": stats.transients, "cached": stats.cached, "processes": stats.processes,
         "load_seconds": stats.load_seconds, "tran_seconds": stats.tran_seconds}, indent=1))

    # OpenSTA on each flavour's Liberty
    failed, position = False, 0
    for setup in setups:
        flavour_decks = spice_decks[setup.flavour]
        flavour_results = results[position:position + len(flavour_decks)]
        position += len(flavour_decks)
        try:
            spice_figures, records = judge.combine_runs(flavour_decks, flavour_results)
        except (ValueError, cases.PathsError) as e:
            print(f"snapccs paths: {setup.flavour}: {e}", file=sys.stderr)
            failed = True
            continue
        out = root / args.out_dir / f"sta_paths_{setup.flavour}.md"
        made_by = (f"snapccs paths --out-dir {args.out_dir}, at commit {project.git_commit(root)}; "
                   f"{versions['ngspice']}; {stats.transients} path transients run for "
                   f"{', '.join(spice_decks)} in one pool, {stats.cached} from the cache")
        failed |= judge_flavour(setup.flavour, libs[setup.flavour], flavour_decks, spice_figures, records,
                                specs, folder, root, out, made_by, chains)
    return 1 if failed else 0


def judge_flavour(flavour, lib, spice_decks, spice_figures, records, specs, folder, root, out, made_by,
                  chains=()) -> bool:
    """OpenSTA, one process a calculator, against the flavour's ngspice figures; writes the report and
    returns whether the flavour failed."""
    judged = judged_pins(spice_decks)
    side_pins = list(dict.fromkeys(p for d in spice_decks for p in d.meta["side_pins"]))
    arcs = list(dict.fromkeys(a for d in spice_decks for a in d.meta["arcs"]))
    side_arcs = list(dict.fromkeys(a for d in spice_decks for a in d.meta["side_arcs"]))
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

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report.report(specs, spice_figures, judged, outcomes, made_by, records, flavour, chains))
    reasons = judge.verdicts(outcomes)
    for reason in reasons:
        print(f"snapccs paths: {flavour}: {reason}", file=sys.stderr)
    print(f"wrote {project.shown(out, root)}: {len(judged)} pins, {len(outcomes)} calculators, "
          f"{'FAILED' if reasons else 'passed'}")
    return bool(reasons)


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--flavours", nargs="+", help="some of the configuration's flavours (default: all); "
                        "each is timed on its own Liberty and netlists")
    parser.add_argument("--out-dir", type=Path, default=Path("build"),
                        help="the reports sta_paths_<flavour>.md go here, relative to the project root")
    parser.add_argument("--write-cases", action="store_true",
                        help="write tests/cases/paths/paths.v, .spef and .sdc from paths.toml (its paths and "
                        "chains), then stop")
