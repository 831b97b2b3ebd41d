from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from .grid import LIMIT
from .tables import QUANTITIES



class SummaryError(ValueError):
    """A summary that is missing, garbled or lacks a group's figures."""


# READING

def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SummaryError(f"{where} is {value!r}, not a finite number")
    return float(value)


def read(path) -> dict:
    """build/summary.json with every group's worst unseen miss per table checked for shape."""
    try:
        summary = json.loads(Path(path).read_text())
    except OSError as e:
        raise SummaryError(f"{path}: {e.strerror or e}") from None
    except json.JSONDecodeError as e:
        raise SummaryError(f"{path} is garbled: {e}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("bound"), dict):
        raise SummaryError(f"{path} has no bound")
    for key in ("pct", "ps"):
        if _number(summary["bound"].get(key), f"{path}: bound {key}") <= 0:
            raise SummaryError(f"{path}: bound {key} is not positive")
    groups = summary.get("groups")
    if not isinstance(groups, list) or not groups:
        raise SummaryError(f"{path} lists no timing group")
    for k, group in enumerate(groups):
        if not isinstance(group, dict) or not isinstance(group.get("part"), str) or not group["part"]:
            raise SummaryError(f"{path}: group {k} has no part name")
        unseen = group.get("unseen")
        if not isinstance(unseen, dict) or sorted(unseen) != sorted(QUANTITIES):
            raise SummaryError(f"{path}: {group['part']} does not give the four tables "
                               f"({', '.join(QUANTITIES)})")
        for table, figure in unseen.items():
            where = f"{path}: {group['part']} {table}"
            if not isinstance(figure, dict):
                raise SummaryError(f"{where} is garbled")
            if _number(figure.get("bound_used"), f"{where} bound_used") < 0:
                raise SummaryError(f"{where} bound_used is negative")
            at = figure.get("at")
            if not isinstance(at, list) or len(at) != 2 or any(_number(x, f"{where} at") <= 0 for x in at):
                raise SummaryError(f"{where}: at is not a (slew, load) pair")
    return summary


# JUDGING

def rows(summary: dict) -> list[tuple[str, str, float, list]]:
    """(part, table, bound used, (slew, load)) of every group and table, worst first; equal ones in
    file order."""
    found = [(g["part"], table, float(f["bound_used"]), f["at"])
             for g in summary["groups"] for table, f in g["unseen"].items()]
    return sorted(found, key=lambda r: -r[2])


def misses(summary: dict, limit: float = LIMIT) -> list[tuple]:
    return [r for r in rows(summary) if not r[2] <= limit]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m snapccs.unseen",
                                 description="fails when a written timing group misses the bound at a point "
                                             "that its grid left out")
    ap.add_argument("summary", type=Path)
    args = ap.parse_args(argv)
    try:
        summary = read(args.summary)
    except SummaryError as e:
        print(f"snapccs unseen: {e}", file=sys.stderr)
        return 1
    bound = summary["bound"]
    worst = rows(summary)
    missed = misses(summary)
    for part, table, used, (slew, load) in missed:
        print(f"snapccs unseen: {part} {table} misses by {used:.3f} of the bound at {slew:.4g} ns, "
              f"{load:.4g} pF", file=sys.stderr)
    part, table, used, _ = worst[0]
    print(f"unseen points: {len(summary['groups'])} timing groups, bound {bound['pct']:g} % or "
          f"{bound['ps']:g} ps; worst {used:.3f} of it ({part} {table}); "
          f"{'FAILED' if missed else 'passed'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
