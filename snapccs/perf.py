from __future__ import annotations

import datetime
import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from .project import load_config, project_root
from .tables import QUANTITIES

OVERHEAD_BUDGET = 1.2     # wall over transient time per core
MEMORY_BUDGET_MB = 300    # ngspice per worker
TWO_CORES = (0, 1)
CI_LIMIT_MIN = 60.0       # a cold CI of every release built so far
CI_HALF_MIN = 30.0        # while releases 2 and 3 are not built
STAGE = re.compile(r"^make check: stage (.+) starts at (\S*)$", re.M)


def overhead_ratio(wall_s: float, tran_s: float, workers: int) -> float:
    """Wall time over the summed ngspice transient time spread over the cores used."""
    if tran_s <= 0 or workers <= 0:
        raise ValueError(f"no transient time ({tran_s} s) or no workers ({workers})")
    return wall_s / (tran_s / workers)


def verdict(ok: bool) -> str:
    return "met" if ok else "missed"


def stages(log: str, start: float) -> list[tuple[str, float]]:
    """Seconds of each stage of a CI log: the install up to the first stage that make check prints,
    then each stage up to the next, the last one closed by the stage named end."""
    try:
        marks = [(match.group(1), float(match.group(2))) for match in STAGE.finditer(log)]
    except ValueError as e:
        raise SystemExit(f"snapccs bench: a stage time of the CI log is garbled: {e}") from None
    if not marks or marks[-1][0] != "end":
        raise SystemExit("snapccs bench: the CI log has no stage times of make check, or no end")
    times = [start, *(time for _, time in marks)]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SystemExit("snapccs bench: the stage times of the CI log go backwards")
    names = ["install", *(name for name, _ in marks[:-1])]
    return [(name, later - earlier) for name, earlier, later in zip(names, times, times[1:])]


def rows(summary: dict) -> dict[str, str]:
    """The figures of one cold run, by row name."""
    wall, tran, workers = summary["wall_seconds"], summary["tran_seconds"], summary["workers"]
    ratio = overhead_ratio(wall, tran, workers)
    per_process_mb = summary["ngspice_maxrss_kb"] / 1024.0
    per_worker_mb = per_process_mb * summary["max_live"]
    idle = workers * wall - summary["busy_seconds"]
    out = {}
    if "ci_seconds" in summary:
        minutes = summary["ci_seconds"] / 60.0
        out[f"clean-clone .ci/run, budget {CI_LIMIT_MIN:g} min"] = f"{minutes:.1f} min ({verdict(minutes <= CI_LIMIT_MIN)})"
        out[f"the same, held to {CI_HALF_MIN:g} min while releases 2 and 3 are not built"] = \
            f"{minutes:.1f} min ({verdict(minutes <= CI_HALF_MIN)})"
        for name, seconds in summary["stages"]:
            out[f"stage: {name}"] = f"{seconds / 60.0:.1f} min"
        paths = summary["paths"]
        out["model loads of the timed paths (ngspice processes, summed seconds)"] = \
            f"{paths['processes']}, {paths['load_seconds']:.1f} s"
        out["path transients (summed ngspice transient time)"] = \
            f"{paths['transients']} ({paths['tran_seconds']:.1f} s)"
    out.update({
        "workers": f"{workers}",
        "flavours": ", ".join(summary["flavours"]),
        "decks (one per arc and side state, each state a timing group)": f"{summary['decks']}",
        "transients": f"{summary['transients']}",
        "model loads of the characterisation (ngspice processes)": f"{summary['processes']}",
        "tasks handed to workers": f"{summary['tasks']}",
        "wall time of the characterisation": f"{wall:.1f} s",
        "summed ngspice transient time": f"{tran:.1f} s",
        "summed model loading of the characterisation": f"{summary['load_seconds']:.1f} s",
        "summed reading and reduction of the output": f"{summary['reduce_seconds']:.1f} s",
        "summed worker time outside tasks": f"{idle:.1f} s",
        f"overhead ratio: wall / (transient time / workers), budget {OVERHEAD_BUDGET}":
            f"{ratio:.2f} ({verdict(ratio <= OVERHEAD_BUDGET)})",
        "peak memory of one ngspice process (rusage maxrss)": f"{per_process_mb:.0f} MB",
        f"peak memory of one worker (processes alive at once x peak), budget {MEMORY_BUDGET_MB} MB":
            f"{summary['max_live']} x {per_process_mb:.0f} = {per_worker_mb:.0f} MB "
            f"({verdict(per_worker_mb < MEMORY_BUDGET_MB)})",
    })
    return out


def release2_rows(fit: dict) -> list[str]:
    """The table of a `snapccs fit` run on every cell, from its build/vt/summary.json."""
    run = fit["transients"]
    per = fit["wall_seconds"] - fit["fit_seconds"]
    return ["", f"Release 2 on every cell: `{fit['command']}` at commit {fit['commit']}, {fit['workers']} workers. "
            "Points already in the cache were not run again, so the wall time covers the transients run and "
            "the fit.", "",
            "| figure | value |", "| --- | --- |",
            f"| cells | {len(fit['cells'])} |",
            f"| transients run | {run} |",
            f"| points from the cache | {fit['cached']} |",
            f"| ngspice processes | {fit['processes']} |",
            f"| wall time of the runs | {per / 60.0:.1f} min |",
            f"| wall time of the fit and predictions | {fit['fit_seconds'] / 60.0:.1f} min |",
            f"| summed ngspice transient time | {fit['tran_seconds']:.1f} s |"]


def report(runs: list[tuple[str, dict]], command: str, commit: str, date: str, fit: dict | None = None) -> str:
    """runs: (column heading, summary of a cold run) in column order; fit: a release 2 run on every cell."""
    tables = [rows(summary) for _, summary in runs]
    lines = [
        "# Performance of a cold run",
        "",
        f"Generated by `{command}` (snapccs/perf.py). Each column is one clean clone of commit {commit} "
        f"running `.ci/run` on {date} with an empty cache and an empty HOME, so its characterisation is cold. A figure with a budget names it. A point's output is read and reduced "
        "while ngspice runs the next point, so the summed times overlap.",
        "",
        "| figure | " + " | ".join(name for name, _ in runs) + " |",
        "| --- |" + " --- |" * len(runs),
    ]
    for name in tables[0]:
        lines.append(f"| {name} | " + " | ".join(t[name] for t in tables) + " |")
    if fit is not None:
        lines += release2_rows(fit)
    first = runs[0][1]
    for flavour, data in first["flavours"].items():
        bound = data["bound"]
        lines += ["", f"Per timing group of the {flavour} netlists ({runs[0][0]}), the grid it ran and its worst "
                  "miss per table at points the table never saw, in units of the bound "
                  f"{bound['pct']:g} % or {bound['ps']:g} ps; `make check` fails above 1. On committed grids "
                  "these points are the group's 3 x 3 unseen sample; after a widening they are the midpoints "
                  "it simulated and did not keep.", "",
                  "| cell | arc | sense | when | slews | loads | points | "
                  + " | ".join(f"unseen {q}" for q in QUANTITIES) + " |",
                  "| --- | --- | --- | --- | --- | --- | --- |" + " --- |" * len(QUANTITIES)]
        for g in data["groups"]:
            points = "sample" if g.get("grid") == "committed" else "widening midpoints"
            lines.append(f"| {g['cell']} | {g['arc']} | {g['sense']} | {g['when'] or ''} | {g['slews']} | "
                         f"{g['loads']} | {points} | "
                         + " | ".join(f"{g['unseen'][q]['bound_used']:.2f}" for q in QUANTITIES) + " |")
    return "\n".join(lines) + "\n"


GROUP_KEYS = ("cell", "arc", "sense", "when", "slews", "loads", "grid")


def slim(summary: dict) -> dict:
    """A run's summary with only the group figures that the report prints, so that build/bench.json
    stays under the 100 kB that any file under build/ but Liberty may take."""
    flavours = {name: {"bound": data["bound"],
                       "groups": [{**{key: group[key] for key in GROUP_KEYS if key in group},
                                   "unseen": {table: {"bound_used": found["bound_used"]}
                                              for table, found in group["unseen"].items()}}
                                  for group in data["groups"]]}
                for name, data in summary["flavours"].items()}
    return {**summary, "flavours": flavours}


def ci_run(root: Path, cores: tuple | None) -> dict:
    """.ci/run in a clean clone of HEAD with an empty HOME, limited to cores if given: the summary of
    its characterisation with the wall time of the whole run."""
    work = Path(tempfile.mkdtemp(prefix="snapccs-bench-"))
    clone, home = work / "clone", work / "home"
    home.mkdir()
    subprocess.run(["git", "clone", "--quiet", str(root), str(clone)], check=True)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=clone, check=True, capture_output=True,
                            text=True).stdout.strip()
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "HOME": str(home),
           "LANG": os.environ.get("LANG", "C.UTF-8")}
    limit = (lambda: os.sched_setaffinity(0, cores)) if cores else None
    start, epoch = time.monotonic(), time.time()
    with open(work / "ci.log", "w") as log:
        r = subprocess.run(["bash", ".ci/run"], cwd=clone, env=env, preexec_fn=limit, stdout=log,
                           stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if r.returncode != 0:
        raise SystemExit(f"snapccs bench: .ci/run{' on CPUs ' + str(cores) if cores else ''} failed; "
                         f"its log is {work / 'ci.log'}")
    summary = json.loads((clone / "build" / "summary.json").read_text())
    paths = json.loads((clone / "build" / "paths-summary.json").read_text())
    for name, found in (("summary.json", summary), ("paths-summary.json", paths)):
        if found.get("cached") != 0 or not found.get("transients"):
            raise SystemExit(f"snapccs bench: {clone / 'build' / name} is not a cold run's "
                             f"({found.get('transients')} transients, {found.get('cached')} from the cache)")
    split = stages((work / "ci.log").read_text(), epoch)
    shutil.rmtree(work)
    return {**slim(summary), "ci_seconds": seconds, "stages": split, "paths": paths, "commit": commit,
            "date": datetime.date.today().isoformat()}


def run_commit(runs: list) -> tuple[str, str]:
    """The one commit and date that every run names."""
    found = {(summary.get("commit"), summary.get("date")) for _, summary in runs}
    if len(found) != 1 or None in next(iter(found)):
        raise SystemExit(f"snapccs bench: the runs name commits and dates {sorted(map(str, found))}, not one")
    return next(iter(found))


def main(args) -> int:
    root = project_root()
    kept = root / "build" / "bench.json"
    if args.report_only:
        try:
            runs = [tuple(run) for run in json.loads(kept.read_text())]
        except (OSError, ValueError) as e:
            raise SystemExit(f"snapccs bench: {kept} holds no runs to report: {e}")
    else:
        cores = len(os.sched_getaffinity(0))
        if not set(TWO_CORES) <= os.sched_getaffinity(0):
            raise SystemExit(f"snapccs bench: CPUs {TWO_CORES} are not available to this process")
        runs = []
        for name, limit in ((f"{cores} cores", None), ("2 cores (CPUs 0 and 1)", TWO_CORES)):
            runs.append((name, ci_run(root, limit)))
            # keep each run's figures, so that a later failure does not lose them
            kept.parent.mkdir(parents=True, exist_ok=True)
            kept.write_text(json.dumps(runs, separators=(",", ":")))
    commit, date = run_commit(runs)
    command = "snapccs bench --report-only, from build/bench.json of make bench" if args.report_only else "make bench"
    try:
        fit = json.loads((root / args.release2).read_text())
        fit["transients"], fit["cells"], fit["wall_seconds"], fit["fit_seconds"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise SystemExit(f"snapccs bench: {args.release2} holds no summary of `snapccs fit` on every cell "
                         f"(run make fit first): {e!r}") from None
    cells = load_config(root / args.config)["library"]["cells"]
    if sorted(fit["cells"]) != sorted(cells):
        raise SystemExit(f"snapccs bench: {args.release2} covers {len(fit['cells'])} of the {len(cells)} cells; "
                         "run make fit")
    text = report(runs, command, commit, date, fit)
    out = root / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    return 0
