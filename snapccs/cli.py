from __future__ import annotations

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import characterise as ch
from . import kit as kitmod
from . import logic
from . import spice
from .model import Corner

ROOT_MARKERS = ("pyproject.toml",)


def project_root(start: Path | None = None) -> Path:
    p = (start or Path.cwd()).resolve()
    for q in [p, *p.parents]:
        if all((q / m).is_file() for m in ROOT_MARKERS) and (q / "snapccs").is_dir():
            return q
    raise SystemExit(f"snapccs: no project root (pyproject.toml and snapccs/) above {p}")


def load_config(path: Path) -> dict:
    try:
        with open(path, "rb") as f:
            cfg = tomllib.load(f)
    except FileNotFoundError:
        raise SystemExit(f"snapccs: configuration {path} does not exist")
    except tomllib.TOMLDecodeError as e:
        raise SystemExit(f"snapccs: configuration {path} is garbled: {e}")
    for sect in ("kit", "library", "corner", "grid", "budget"):
        if sect not in cfg:
            raise SystemExit(f"snapccs: configuration {path} has no [{sect}] table")
    return cfg


def spec_bound(root: Path, grid: dict) -> dict:
    """The specification's bound on a table against ngspice, from the locked limits that [grid]
    names: {"pct", "ps", "from"}. The widening's unseen midpoints are judged in its units."""
    if "limits" not in grid:
        raise SystemExit("snapccs: [grid] names no limits file (limits = \"signoff/<name>.limits.toml\")")
    path = root / grid["limits"]
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        pct, ps = float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SystemExit(f"snapccs: {grid['limits']} gives no [limits] arc_error_pct and arc_error_ps: {e!r}")
    if not (pct > 0 and ps > 0):
        raise SystemExit(f"snapccs: {grid['limits']}: arc_error_pct {pct:g} and arc_error_ps {ps:g} must be positive")
    return {"pct": pct, "ps": ps, "from": grid["limits"]}


def git_commit(root: Path) -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                           text=True, timeout=30)
        commit = r.stdout.strip() if r.returncode == 0 else "uncommitted"
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True, timeout=30)
        if d.returncode == 0 and d.stdout.strip():
            commit += " with uncommitted changes"
        return commit
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"


class Setup:
    """Everything a run needs: kit, corner, header, cells, arc jobs."""

    def __init__(self, cfg: dict, root: Path):
        self.cfg = cfg
        self.root = root
        try:
            self.kit = kitmod.Kit(cfg["kit"])
            c = cfg["corner"]
            self.corner = Corner(name=c["name"], process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]))
            shipped = {k.name: k for k in self.kit.shipped_corners()}
            if self.corner.name in shipped:
                s = shipped[self.corner.name]
                if (s.process, s.vdd, s.temp) != (self.corner.process, self.corner.vdd, self.corner.temp):
                    raise SystemExit(f"snapccs: corner {self.corner.name} is {s} in the kit, "
                                     f"the configuration says {self.corner}")
            self.header = self.kit.header(cfg["kit"]["header_corner"])
            self.cells = [self.kit.cell(cfg["kit"]["header_corner"], name) for name in cfg["library"]["cells"]]
            self.netlists = {c.name: self.kit.netlist(c.name) for c in self.cells}
        except kitmod.KitError as e:
            raise SystemExit(f"snapccs: {e}")
        self.flavour = cfg["library"].get("flavour", "plain")
        self.bound = spec_bound(root, cfg["grid"])
        excluded = set(cfg.get("exclude", {}).get("parts", []))
        g = cfg["grid"]
        self.jobs = []
        known = set()
        for cell in self.cells:
            ports, text = self.netlists[cell.name]
            supplies = spice.supply_nodes(cell)
            for arc in cell.arcs:
                part = ch.part_name(cell.name, arc)
                inputs = [p.name for p in cell.pins if p.direction == "input"]
                function = next((p.function for p in cell.pins if p.name == arc.pin), None)
                if not function:
                    raise SystemExit(f"snapccs: {part}: output pin {arc.pin} has no function")
                try:
                    states = logic.sensitizing_states(function, inputs, arc.related_pin, arc.timing_sense,
                                                      arc.when)
                except logic.FunctionError as e:
                    raise SystemExit(f"snapccs: {part}: {e}")
                if not states:
                    raise SystemExit(f"snapccs: {part}: no side state sensitizes the arc")

                # An arc with several sensitizing states is written as one conditional group a state.
                conditions = [logic.condition(side) for side in states] if len(states) > 1 else [arc.when]
                groups = [ch.part_name(cell.name, arc, when) for when in conditions]
                known.update([part, *groups])
                kept = [k for k, group in enumerate(groups) if part not in excluded and group not in excluded]
                if not kept:
                    continue
                decks = [spice.render_arc_deck(cell=cell.name, flavour=self.flavour, corner=self.corner,
                                               models_ref=self.kit.models_ref, netlist_text=text, ports=ports,
                                               inp=arc.related_pin, out=arc.pin, sense=arc.timing_sense,
                                               side=states[k], supplies=supplies)
                         for k in kept]
                widenings = [ch.Widening(slews=list(arc.index_1), loads=list(arc.index_2),
                                         widen_pct=float(g["widen_pct"]), max_points=int(g["max_points"]))
                             for _ in kept]
                self.jobs.append(ch.ArcJob(cell=cell.name, arc=arc, decks=decks, states=[states[k] for k in kept],
                                           widenings=widenings, conditions=[conditions[k] for k in kept]))
        names = {c.name for c in self.cells}
        unknown = sorted(p for p in excluded - known if p.split("/", 1)[0] in names or "/" not in p)
        if unknown:
            raise SystemExit(f"snapccs: [exclude] parts names no arc or group of the cells: {', '.join(unknown)}")

    def thresholds(self) -> dict:
        h = self.header
        names = [f"{a}_{d}" for a in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                      "slew_upper_threshold_pct") for d in ("rise", "fall")]
        th = {n: float(getattr(h, n)) for n in names}
        th["slew_derate_from_library"] = float(h.slew_derate_from_library)
        return th

    def versions(self) -> dict:
        return {"ngspice": spice.ngspice_version(), "code": spice.code_version(),
                "models": spice.models_hash(self.kit.models_path, self.corner.process),
                "thresholds": self.thresholds()}

    def out_path(self, build: Path) -> Path:
        rel = Path(self.cfg["library"]["out"].format(flavour=self.flavour, corner=self.corner.name))
        if rel.parts[0] != "build":
            raise SystemExit(f"snapccs: [library] out = {rel} must lie under build/")
        return build.joinpath(*rel.parts[1:])


def cmd_characterise(args) -> int:
    from . import pool
    root = project_root()
    cfg = load_config(root / args.config)
    if args.cells:
        unknown = [c for c in args.cells if c not in cfg["library"]["cells"]]
        if unknown:
            raise SystemExit(f"snapccs: {', '.join(unknown)} not in [library] cells of {args.config}")
        cfg["library"]["cells"] = list(args.cells)
    build = root / args.build
    t0 = time.monotonic()
    st = Setup(cfg, root)
    cache = spice.Cache(build / "cache", st.versions())
    runner = ch.Runner(cache, build / "runs", args.workers or pool.workers_default(), st.thresholds(),
                       int(cfg["budget"]["processes_per_deck"]), keep_stalls=True)
    try:
        ch.characterise(st.jobs, runner)
    except (spice.SpiceError, ValueError) as e:
        print(f"snapccs: {e}", file=sys.stderr)
        return 1
    tables = ch.build_tables(st)
    from . import liberty
    out = root / args.lib_out if args.lib_out else st.out_path(build)
    out.parent.mkdir(parents=True, exist_ok=True)
    generator = (f"{args.command_name} at commit {git_commit(root)}; {cache.versions['ngspice']}")
    liberty.write_library(out, st.header, st.corner, tables, generator)
    if not (args.cells or args.lib_out):       # the summary describes the whole configuration
        ch.write_summary(st, runner, time.monotonic() - t0, build / "summary.json")
    s = runner.stats
    shown = out.relative_to(root) if out.is_relative_to(root) else out
    print(f"wrote {shown}: {len(tables)} cells; {s.transients} transients in {s.processes} ngspice processes, "
          f"{s.cached} points from the cache of earlier runs, {time.monotonic() - t0:.1f} s")
    return 0


def cmd_plan(args) -> int:
    root = project_root()
    cfg = load_config(root / args.config)
    st = Setup(cfg, root)
    budget = cfg["budget"]
    p = ch.plan(st.jobs, int(budget["processes_per_deck"]))
    for row in p["rows"]:
        print(f"{row['cell']} {row['arc']} {row['sense']}, {row['states']} side states: at most "
              f"{row['transients']} transients in at most {row['processes']} ngspice processes "
              f"(calibration {row['calib']}, grid up to {row['max_grid']} points)")
    print(f"total: at most {p['transients']} transients, at most {p['processes']} ngspice processes "
          f"(caps {budget['transients']} and {budget['processes']})")
    ch.check_caps(p, int(budget["transients"]), int(budget["processes"]))
    return 0


def cmd_paths(args) -> int:
    from . import paths
    return paths.main(args)


def cmd_bench(args) -> int:
    from . import perf
    return perf.main(args)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="snapccs")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("characterise", "plan", "bench", "paths"):
        p = sub.add_parser(name)
        p.add_argument("--config", type=Path, default=Path("configs/sky130_hd.toml"))
        p.add_argument("--workers", type=int, default=0, help="ngspice processes at once (default: cores)")
        p.add_argument("--build", type=Path, default=Path("build"),
                       help="build folder, relative to the project root (cache, runs, lib, summary)")
        if name == "characterise":
            p.add_argument("--cells", nargs="+", help="a subset of the configuration's cells")
            p.add_argument("--lib-out", type=Path, help="write the Liberty here instead (a committed sample)")
        if name == "bench":
            p.add_argument("--out", type=Path, default=Path("reports/performance.md"))
        if name == "paths":
            from . import paths
            paths.add_arguments(p)
    args = ap.parse_args(argv)
    args.command_name = "snapccs " + " ".join(argv if argv is not None else sys.argv[1:])
    return {"characterise": cmd_characterise, "plan": cmd_plan, "bench": cmd_bench,
            "paths": cmd_paths}[args.cmd](args)


if __name__ == "__main__":
    sys.exit(main())
