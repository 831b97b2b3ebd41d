from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .. import kit as kitmod
from .. import train
from ..cache import Cache
from ..project import load_config, project_root
from ..runner import Runner
from ..spice import SpiceError
from ..tables import edge_of, middle
from ..vt import VT
from .session import BenchError, main_guard, print_figures, write_rows

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_PROCESS")
COLUMNS = ("corner", "vdd", "temp", "part", "slew", "load", "edge", *train.FIGURES)


def arguments(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="python3 -m snapccs.bench.heldout",
                                     description="Release 2 predictions against direct runs at the held-out points.")
    parser.add_argument("--config", type=Path, required=True, help="the snapccs configuration")
    parser.add_argument("--cells", nargs="+", help="the cells of the signoff configuration (default: all)")
    parser.add_argument("--workers", type=int, default=1,
                        help="ngspice workers; signoff runs benches side by side")
    return parser.parse_args(argv)


# SETUP

def open_release(args, environ) -> tuple[train.Release2, Runner, Path]:
    """Release 2 on the device models that signoff gives, and a runner on the project's cache, so that
    the direct runs of `snapccs fit` are found there.

    signoff gives a bench that names no cell a netlist of no cell, so the decks take the flavour's own
    netlists, which the configuration names as signoff's netlist too (build/extracted/{cell}.spice)."""
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"signoff sets no {', '.join(missing)}; the bench runs under `signoff run`")
    folder = Path(environ["SIGNOFF_DIR"])
    header = Path(environ["SIGNOFF_HEADER"])
    try:
        section, _ = kitmod.header_models(header.read_text(), f"signoff header {header}")
    except (OSError, kitmod.KitError) as e:
        raise BenchError(str(e)) from None
    models = folder / "models" / f"{environ['SIGNOFF_PROCESS']}.spice"
    models.parent.mkdir(parents=True, exist_ok=True)
    models.write_text(section)

    root = project_root()
    cfg = load_config(root / args.config)
    release = train.Release2(cfg, root, root / "build", args.cells, models=models)
    cache = Cache(root / "build" / "cache", release.setup.versions())
    runner = Runner(cache, folder / "runs", args.workers, release.setup.thresholds(),
                    int(cfg["budget"]["processes_per_deck"]), out=sys.stderr, keep_stalls=True)
    return release, runner, folder


# FIGURES

def judge(release: train.Release2, build: Path) -> list[dict]:
    """One row a held-out entry: each output edge of the sample, and the receiver per slew."""
    rows = []
    for index, job, m in release.groups():
        part = job.part(m)
        record = train.read_predictions(train.predictions_path(build, part))
        if record.get("part") != part:
            raise BenchError(f"the predictions of {part} name {record.get('part')}")
        slews, loads, receiver = release.heldout_points(job, m)
        expected = {(p.vdd, p.temp, owner, s, c) for p, owner in zip(release.plan.heldout, release.plan.owner)
                    for s in slews for c in loads}
        expected |= {(p.vdd, p.temp, owner, s, "receiver") for p, owner in zip(release.plan.heldout,
                                                                               release.plan.owner) for s in receiver}
        found = {(e["vdd"], e["temp"], e["owner"], e["slew"], e.get("load", "receiver")) for e in record["points"]}
        if found != expected:
            raise BenchError(f"the predictions of {part} are not at the sample plan's held-out points and (slew, load) sample; "
                             "run snapccs fit")
        mid = middle(job)[1]
        for entry in record["points"]:
            point = VT(entry["vdd"], entry["temp"])
            direct = release.job_at(index, point).results[m]
            row = {"corner": entry["owner"], "vdd": point.vdd, "temp": point.temp, "part": part,
                   "slew": entry["slew"], **dict.fromkeys(train.FIGURES, 0.0)}
            if "receiver" in entry:
                row.update(load=mid, edge="input", rcap_err_pct=train.compare_receiver(
                    entry["receiver"], direct[(entry["slew"], mid)]))
                rows.append(row)
                continue
            for d, predicted in entry["edges"].items():
                figures = train.compare_edge(predicted, edge_of(direct[(entry["slew"], entry["load"])], "out", d),
                                             entry["load"], point.vdd, release.bound)
                rows.append({**row, "load": entry["load"], "edge": d, **figures})
    return rows


def worst(rows: list[dict]) -> dict:
    """The worst of each figure over the rows."""
    return {name: max(r[name] for r in rows) for name in train.FIGURES} if rows else {}


def figures(rows: list[dict], plan) -> dict:
    """The bench's rows over the cells of the written corners that are not left out, and each corner's
    own figures over all its cells under its name."""
    out = worst([r for r in rows if plan.judged(r["corner"], r["part"].split("/", 1)[0])])
    for corner in sorted(plan.targets):
        out.update({f"{corner}_{name}": value for name, value in worst([r for r in rows if r["corner"] == corner]).items()})
    return out


def run(argv=None, environ=os.environ) -> None:
    args = arguments(argv)
    release, runner, folder = open_release(args, environ)
    try:
        runner.drive(release.programs(training=False, heldout=True))
    except (SpiceError, ValueError) as e:
        raise BenchError(f"direct runs: {e}") from None
    try:
        rows = judge(release, release.build)
    except train.TrainError as e:
        raise BenchError(str(e)) from None
    write_rows(folder / "heldout.csv", rows, COLUMNS)
    print_figures(figures(rows, release.plan))


if __name__ == "__main__":
    sys.exit(main_guard(run))
