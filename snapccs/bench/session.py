from __future__ import annotations

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitmod
from ..cache import Cache
from ..characterise import ArcJob, Setup, points_program
from ..liberty import ReadError, read_cell
from ..model import ArcTables, CellTables, Corner
from ..pool import workers_default
from ..project import load_config, project_root, shown
from ..runner import Runner
from ..spice import SpiceError

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
               "SIGNOFF_VDD", "SIGNOFF_TEMP")
INDEX_RTOL = 1e-5        # a written index holds six significant digits


class BenchError(RuntimeError):
    """A failure of the bench's inputs, of ngspice or of the transistor side: the bench exits non-zero."""


# ARGUMENTS

def arguments(prog: str, description: str, argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--config", type=Path, required=True, help="the snapccs configuration")
    parser.add_argument("--flavour", required=True, help="the netlist flavour the Liberty was built from")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", type=Path, required=True, help="the written Liberty, read back")
    parser.add_argument("--workers", type=int, default=1,
                        help="ngspice workers; signoff runs benches side by side")
    return parser.parse_args(argv)


def signoff_environment(environ) -> dict:
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"signoff sets no {', '.join(missing)}; the bench runs under `signoff run`")
    return {name: environ[name] for name in ENVIRONMENT}


# SETUP

@dataclass
class Bench:
    setup: Setup
    runner: Runner
    folder: Path              # the bench's own folder under signoff's run
    tables: CellTables        # the cell as the written Liberty holds it
    lib: Path

    @property
    def jobs(self) -> list[ArcJob]:
        return self.setup.jobs


def open_bench(args, environ=os.environ) -> Bench:
    """The bench's Setup for its one cell, on the corner, device models and netlist that signoff
    gives, and a runner on the project's cache. The decks match the characterisation's text, so
    the transistor runs of the unseen sample come from the cache."""
    env = signoff_environment(environ)
    folder = Path(env["SIGNOFF_DIR"])
    corner = Corner(name=env["SIGNOFF_CORNER"], process=env["SIGNOFF_PROCESS"], vdd=float(env["SIGNOFF_VDD"]),
                    temp=float(env["SIGNOFF_TEMP"]))

    # Device models from the header
    header = Path(env["SIGNOFF_HEADER"])
    try:
        section, cards = kitmod.header_models(header.read_text(), f"signoff header {header}")
    except (OSError, kitmod.KitError) as e:
        raise BenchError(str(e)) from None
    if (cards["temp"], cards["vdd"]) != (corner.temp, corner.vdd):
        raise BenchError(f"{header} sets {cards['temp']:g} C and {cards['vdd']:g} V, signoff's corner "
                         f"{corner.name} {corner.temp:g} C and {corner.vdd:g} V")
    models = folder / "models" / f"{corner.process}.spice"
    models.parent.mkdir(parents=True, exist_ok=True)
    models.write_text(section)

    # Configuration of the one cell
    root = project_root()
    cfg = load_config(root / args.config)
    if args.cell not in cfg["library"]["cells"]:
        raise BenchError(f"{args.cell} is not in [library] cells of {args.config}")
    configured = cfg["corner"]
    if (configured["name"], float(configured["vdd"]), float(configured["temp"])) != \
            (corner.name, corner.vdd, corner.temp):
        raise BenchError(f"signoff's corner {corner.name} is not the configured corner {configured['name']}, "
                         "at which the Liberty was characterised")
    cfg["library"]["cells"] = [args.cell]
    netlist_path = Path(env["SIGNOFF_NETLIST"])

    def netlist(cell: str):
        try:
            return bench_subckt(netlist_path, cell)
        except kitmod.KitError as e:
            raise SystemExit(f"snapccs bench: {e}") from None

    setup = Setup(cfg, root, args.flavour, committed=True, build=root / "build", corner=corner, models=models,
                  netlist=netlist)
    kit_ports, _ = setup.kit.netlist(args.cell)
    ports, _ = setup.netlists[args.cell]
    if ports != kit_ports:
        raise BenchError(f"{netlist_path}: ports {' '.join(ports)} of {args.cell} are not the kit's "
                         f"{' '.join(kit_ports)}")
    try:
        tables = read_cell(args.lib, args.cell)
    except ReadError as e:
        raise BenchError(str(e)) from None

    cache = Cache(root / "build" / "cache", setup.versions())
    runner = Runner(cache, folder / "runs", args.workers or workers_default(), setup.thresholds(),
                    int(cfg["budget"]["processes_per_deck"]), out=sys.stderr, keep_stalls=True)
    return Bench(setup=setup, runner=runner, folder=folder, tables=tables, lib=args.lib)


def bench_subckt(path: Path, cell: str) -> tuple[list[str], str]:
    """A cell's subcircuit in signoff's bench netlist, which holds it or includes the file that does
    (a configuration's `netlist`)."""
    try:
        text = path.read_text()
    except OSError as e:
        raise kitmod.KitError(f"{path}: {e.strerror or e}") from None
    if re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        return kitmod.subckt(path, cell)
    included = [Path(m.group(1).strip("\"'")) for m in re.finditer(r"^\s*\.include\s+(\S+)\s*$", text, re.I | re.M)]
    for file in included:
        file = file if file.is_absolute() else path.parent / file
        try:
            return kitmod.subckt(file, cell)
        except kitmod.KitError:
            continue
    raise kitmod.KitError(f"cell {cell} has no .subckt in {path} or the files it includes")


# TIMING GROUPS

def written_group(bench: Bench, job: ArcJob, m: int) -> ArcTables:
    """The written timing group of job's side state m, checked to lie on its committed grid."""
    arc = job.arc
    found = [at for at in bench.tables.arcs
             if (at.arc.related_pin, at.arc.pin, at.arc.timing_sense, at.when)
             == (arc.related_pin, arc.pin, arc.timing_sense, job.conditions[m])]
    if len(found) != 1:
        raise BenchError(f"{shown(bench.lib, bench.setup.root)}: {len(found)} timing groups for {job.part(m)}, "
                         "expected 1")
    group = found[0]
    widening = job.widenings[m]
    for name, written, committed in (("index_1", group.index_1, widening.slews),
                                     ("index_2", group.index_2, widening.loads)):
        if len(written) != len(committed) or any(abs(a - b) > INDEX_RTOL * abs(b)
                                                 for a, b in zip(written, committed)):
            raise BenchError(f"{job.part(m)}: the written {name} is not the committed grid of "
                             f"{bench.setup.grid_file}")
    return group


# TRANSISTOR RUNS

def run_transistors(bench: Bench, wanted) -> None:
    try:
        bench.runner.drive([points_program(job, wanted) for job in bench.jobs])
    except (SpiceError, ValueError) as e:
        raise BenchError(f"transistor side: {e}") from None


# OUTPUT

def write_rows(path: Path, rows: list[dict], columns: tuple) -> None:
    """A bench's rows as CSV in its folder, numbers to six significant digits."""
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=columns)
        writer.writeheader()
        for r in rows:
            writer.writerow({k: (f"{r[k]:.6g}" if isinstance(r[k], float) else r[k]) for k in columns})


def print_figures(figures: dict, out=sys.stdout) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def main_guard(body, argv=None) -> int:
    """Run a bench body; a BenchError or SystemExit with a message exits 1 with it on stderr."""
    try:
        body(argv)
    except BenchError as e:
        print(f"snapccs bench: {e}", file=sys.stderr)
        return 1
    return 0
