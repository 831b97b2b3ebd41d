from __future__ import annotations

import subprocess
import tomllib
from pathlib import Path

ROOT_MARKERS = ("pyproject.toml",)


def project_root(start: Path | None = None) -> Path:
    p = (start or Path.cwd()).resolve()
    for q in [p, *p.parents]:
        if all((q / m).is_file() for m in ROOT_MARKERS) and (q / "snapccs").is_dir():
            return q
    raise SystemExit(f"snapccs: no project root (pyproject.toml and snapccs/) above {p}")


def shown(path: Path, root: Path) -> Path:
    """A path as messages give it: relative to the project root where it lies inside."""
    return path.relative_to(root) if path.is_relative_to(root) else path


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
    names = cfg["library"].get("flavours")
    if not isinstance(names, list) or not names or len(set(names)) != len(names):
        raise SystemExit(f"snapccs: configuration {path}: [library] flavours must name each flavour once")
    missing = [name for name in names if not isinstance(cfg.get("flavour", {}).get(name), dict)]
    if missing:
        raise SystemExit(f"snapccs: configuration {path} has no [flavour.{missing[0]}] table")
    return cfg


def spec_bound(root: Path, flavour: dict) -> dict:
    """The bound on a table against ngspice, from the locked limits that a flavour names:
    {"pct", "ps", "from"}. Points a table never saw are judged in its units."""
    if "limits" not in flavour:
        raise SystemExit("snapccs: a [flavour] names no limits file (limits = \"signoff/<name>.limits.toml\")")
    path = root / flavour["limits"]
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        pct, ps = float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SystemExit(f"snapccs: {flavour['limits']} gives no [limits] arc_error_pct and arc_error_ps: {e!r}")
    if not (pct > 0 and ps > 0):
        raise SystemExit(f"snapccs: {flavour['limits']}: arc_error_pct {pct:g} and arc_error_ps {ps:g} must be positive")
    return {"pct": pct, "ps": ps, "from": flavour["limits"]}


OUTPUTS = ("reports/", "lib/")   # generated and committed; rewriting one is no change of the source


def git_commit(root: Path) -> str:
    """HEAD's short hash, with a note when a tracked file outside the committed outputs differs from it.
    The outputs are left out because `make report` rewrites several of them in turn, and each would
    otherwise mark the next one's header."""
    try:
        r = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                           text=True, timeout=30)
        commit = r.stdout.strip() if r.returncode == 0 else "uncommitted"
        d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--no-renames"], cwd=root,
                           capture_output=True, text=True, timeout=30)
        changed = [line[3:] for line in d.stdout.splitlines() if line.strip()]
        if d.returncode == 0 and any(not path.startswith(OUTPUTS) for path in changed):
            commit += " with uncommitted changes"
        return commit
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
