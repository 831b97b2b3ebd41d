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


def read(path, flavours: list[str] | None = None) -> dict:
    """build/summary.json with every flavour's groups and their worst unseen miss per table checked for
    shape; each of flavours must be there."""
    try:
        summary = json.loads(Path(path).read_text())
    except OSError as e:
        raise SummaryError(f"{path}: {e.strerror or e}") from None
    except json.JSONDecodeError as e:
        raise SummaryError(f"{path} is garbled: {e}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("flavours"), dict) or not summary["flavours"]:
        raise SummaryError(f"{path} has no flavours")
    for name in flavours or []:
        if name not in summary["flavours"]:
            raise SummaryError(f"{path} has no flavour {name}")
    for name, flavour in summary["flavours"].items():
        check_flavour(flavour, f"{path}: {name}")
    return summary


def check_flavour(flavour, where: str) -> None:
    if not isinstance(flavour, dict) or not isinstance(flavour.get("bound"), dict):
        raise SummaryError(f"{where} has no bound")
    for key in ("pct", "ps"):
        if _number(flavour["bound"].get(key), f"{where}: bound {key}") <= 0:
            raise SummaryError(f"{where}: bound {key} is not positive")
    groups = flavour.get("groups")
    if not isinstance(groups, list) or not groups:
        raise SummaryError(f"{where} lists no timing group")
    for k, group in enumerate(groups):
        if not isinstance(group, dict) or not isinstance(group.get("part"), str) or not group["part"]:
            raise SummaryError(f"{where}: group {k} has no part name")
        unseen = group.get("unseen")
        if not isinstance(unseen, dict) or sorted(unseen) != sorted(QUANTITIES):
            raise SummaryError(f"{where}: {group['part']} does not give the four tables "
                               f"({', '.join(QUANTITIES)})")
        for table, figure in unseen.items():
            place = f"{where}: {group['part']} {table}"
            if not isinstance(figure, dict):
                raise SummaryError(f"{place} is garbled")
            if _number(figure.get("bound_used"), f"{place} bound_used") < 0:
                raise SummaryError(f"{place} bound_used is negative")
            at = figure.get("at")
            if not isinstance(at, list) or len(at) != 2 or any(_number(x, f"{place} at") <= 0 for x in at):
                raise SummaryError(f"{place}: at is not a (slew, load) pair")


# JUDGING

def rows(summary: dict) -> list[tuple[str, str, str, float, list]]:
    """(flavour, part, table, bound used, (slew, load)) of every group and table, worst first; equal ones
    in file order."""
    found = [(name, g["part"], table, float(f["bound_used"]), f["at"])
             for name, flavour in summary["flavours"].items()
             for g in flavour["groups"] for table, f in g["unseen"].items()]
    return sorted(found, key=lambda r: -r[3])


def misses(summary: dict, limit: float = LIMIT) -> list[tuple]:
    return [r for r in rows(summary) if not r[3] <= limit]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m snapccs.unseen",
                                 description="fails when a written timing group misses the bound at a point "
                                             "that its grid left out")
    ap.add_argument("summary", type=Path)
    ap.add_argument("--flavours", nargs="+", required=True, help="the flavours the summary must hold")
    args = ap.parse_args(argv)
    try:
        summary = read(args.summary, args.flavours)
    except SummaryError as e:
        print(f"snapccs unseen: {e}", file=sys.stderr)
        return 1
    missed = misses(summary)
    for flavour, part, table, used, (slew, load) in missed:
        print(f"snapccs unseen: {flavour} {part} {table} misses by {used:.3f} of the bound at {slew:.4g} ns, "
              f"{load:.4g} pF", file=sys.stderr)
    for name, flavour in summary["flavours"].items():
        bound = flavour["bound"]
        worst = [r for r in rows(summary) if r[0] == name][0]
        print(f"unseen points, {name}: {len(flavour['groups'])} timing groups, bound {bound['pct']:g} % or "
              f"{bound['ps']:g} ps; worst {worst[3]:.3f} of it ({worst[1]} {worst[2]}); "
              f"{'FAILED' if any(r[0] == name for r in missed) else 'passed'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
