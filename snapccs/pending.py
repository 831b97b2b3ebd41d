from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KEY_CHARS = re.compile(r"^[A-Za-z0-9_*:/.>+-]+$")

# Accuracy gates never stand on the list; liberty may stand only as .../present, a part left out.
GATE_CHECKS = frozenset({"reference", "arcs", "logic", "liberty"})
PRESENT_SUFFIX = "/present"

# The measured error of a left-out part: a number with an error's unit or %. Units of the
# operating point (V, C) do not count, so "1.80 V, 125 C" alone is no error figure.
UNITS = (
    "%", "fs", "ps", "ns", "us",
    "aF", "fF", "pF", "fC", "pC",
    "nA", "uA", "mA", "uV", "mV", "pW", "nW", "uW", "pH", "nH",
)
_UNIT_CHOICES = "|".join(re.escape(u) for u in sorted(UNITS, key=len, reverse=True))
NUMBER_WITH_UNIT = re.compile(
    rf"(?<![A-Za-z0-9_.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?\s*(?:{_UNIT_CHOICES})(?![A-Za-z0-9_])"
)
NUMBER = re.compile(r"(?<![A-Za-z0-9_.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![A-Za-z0-9_])")


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str


class PendingError(Exception):
    """The list is missing or can't be read."""


def parse(text: str) -> tuple[list[Row], list[str]]:
    """Rows and problems ("line N: ...") of the list's text."""
    rows: list[Row] = []
    problems: list[str] = []
    seen: dict[str, int] = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) == 2 else ""
        if not KEY_CHARS.match(key):
            problems.append(f"line {number}: key {key!r} holds characters outside [A-Za-z0-9_*:/.>+-]")
            continue
        if not reason:
            problems.append(f"line {number}: {key}: no reason")
            continue
        fields = key.split(":", 2)
        if len(fields) < 2 or any(not part for part in fields):
            problems.append(f"line {number}: {key}: a key is NAME:CHECK, NAME:CHECK:ITEM or brief:AREA:ITEM")
            continue
        if fields[0] == "brief" and len(fields) < 3:
            problems.append(f"line {number}: {key}: the key has no ITEM (brief:AREA:ITEM)")
            continue
        if key in seen:
            problems.append(f"line {number}: {key}: repeats the row of line {seen[key]}")
            continue
        seen[key] = number
        rows.append(Row(number, key, reason))
    return rows, problems


def _judge_signoff(check: str, item: str | None) -> str | None:
    if "*" in check:
        return f"check {check!r} is a wildcard and would cover the accuracy gates"
    if check == "spec":
        return "the row names a bench's accuracy figure (playback, receiver, heldout or stage), which never stands on the list"
    if check in GATE_CHECKS:
        if check == "liberty" and item is not None and item.endswith(PRESENT_SUFFIX) and len(item) > len(PRESENT_SUFFIX):
            return None
        if check == "liberty":
            return "check 'liberty' is an accuracy gate, and only a left-out part may stand (NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present)"
        return f"check {check!r} is an accuracy gate, so a part that misses is left out and listed as NAME:liberty:.../present"
    return None


# Rows of the project's own (brief:AREA:ITEM)
def _judge_brief(reason: str) -> str | None:
    if re.match(r"not built yet(?![A-Za-z0-9])", reason):
        return None
    for word in ("left out:", "tool:", "budget:"):
        if reason.startswith(word):
            rest = reason[len(word):].strip()
            if not rest:
                return f"the reason says nothing after '{word}'"
            if word == "left out:" and not NUMBER_WITH_UNIT.search(rest):
                return "the reason after 'left out:' must give the measured error as a number with a unit or %"
            if word == "budget:" and not NUMBER.search(rest):
                return "the reason after 'budget:' must give the measured figure"
            return None
    return "the reason must start with 'not built yet', 'left out:', 'tool:' or 'budget:', and a built gate that misses is no pending row"


def judge(row: Row) -> str | None:
    """Why the row may not stand, or None."""
    fields = row.key.split(":", 2)
    if fields[0] == "brief":
        return _judge_brief(row.reason)
    return _judge_signoff(fields[1], fields[2] if len(fields) == 3 else None)


def read(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise PendingError(f"{path}: can't be read ({exc.__class__.__name__}: {exc})") from exc


# Exit 0 when every row may stand, 1 when one may not or a line can't be parsed, 2 when the list
# can't be read.
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m snapccs.pending",
                                     description="Reads signoff/pending and refuses any row that names an accuracy gate.")
    parser.add_argument("file", type=Path, help="the pending list, signoff/pending")
    parser.add_argument("--empty", action="store_true", help="also fail when any row stands (release)")
    args = parser.parse_args(argv)

    try:
        text = read(args.file)
    except PendingError as exc:
        print(f"pending: {exc}; a missing list is no pass", file=sys.stderr)
        return 2

    rows, problems = parse(text)
    print(f"{args.file}: {len(rows)} rows")
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key:<{width}}  {row.reason}")

    refused = [(row, why) for row in rows if (why := judge(row)) is not None]
    for problem in problems:
        print(f"pending: unparsed {problem}", file=sys.stderr)
    for row, why in refused:
        print(f"pending: refused line {row.line}: {row.key}: {why}", file=sys.stderr)
    if problems or refused:
        print(f"pending: FAIL ({len(problems)} unparsed, {len(refused)} refused)", file=sys.stderr)
        return 1
    if args.empty and rows:
        print(f"pending: {len(rows)} rows stand; a release needs an empty list", file=sys.stderr)
        return 1
    print("pending: every row may stand")
    return 0


if __name__ == "__main__":
    try:
        code = main()
        sys.stdout.flush()
    except BrokenPipeError:
        # The reader stopped early (| head): the verdict was not read, so no pass.
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        code = 1
    sys.exit(code)
