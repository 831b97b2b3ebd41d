from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from .decks import Deck, Point
from .spice import SPICEINIT, SpiceError, tail_lines

PACKAGE = Path(__file__).resolve().parent
ARC_CODE = ("measure.py", "ccs.py", "reduce.py", "decks/arc.sp")


def code_version(files=ARC_CODE) -> str:
    """Hash of the modules that turn waveforms into cached figures, and of the deck template."""
    h = hashlib.sha256()
    for name in files:
        h.update(name.encode())
        h.update((PACKAGE / name).read_bytes())
    return h.hexdigest()[:16]


_INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)([ \t]+(\S+))?", re.I | re.M)


def model_files(path: Path, section: str | None) -> list[Path]:
    """Every file that `.lib path section` reads, following the section's includes recursively. A
    missing file or section raises SpiceError."""
    seen: list[Path] = []

    def visit(p: Path, sec: str | None):
        p = p.resolve()
        key = (p, sec)
        if key in visited:
            return
        visited.add(key)
        if not p.is_file():
            raise SpiceError(f"model file {p} (included by the device models) does not exist")
        if p not in seen:
            seen.append(p)
        text = p.read_text(errors="replace")
        if sec is not None:
            m = re.search(rf"^\s*\.lib\s+{re.escape(sec)}\s*$(.*?)^\s*\.endl", text, re.I | re.M | re.S)
            if not m:
                raise SpiceError(f"model file {p} has no section {sec}")
            text = m.group(1)
        for m in _INCLUDE.finditer(text):
            kind, arg, sub = m.group(1).lower(), m.group(2).strip("\"'"), m.group(4)
            if kind == "lib" and sub is None:
                continue            # a section header, not a reference
            visit(p.parent / arg, sub if kind == "lib" else None)

    visited: set = set()
    visit(path, section)
    return seen


def models_hash(section_file: Path, pdk: Path) -> str:
    """Hash of a section file's cards, with the kit's folder written as $PDK_ROOT, and of every file it
    includes, so that a model file revised in place changes every key. Comment lines are left out,
    because a bench writes the same cards from signoff's header under another title and must meet
    the same cache entries."""
    try:
        text = section_file.read_text()
    except OSError as e:
        raise SpiceError(f"section file {section_file} can't be read: {e}") from e
    cards = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    h = hashlib.sha256("\n".join(cards).replace(str(pdk), "$PDK_ROOT").encode())
    for f in model_files(section_file, None)[1:]:
        h.update(f.name.encode())
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


class Cache:
    """Figures of simulated points in build/cache/<sha256>.json, keyed by the deck text, the point and
    the tool and code versions."""

    def __init__(self, root: Path, versions: dict[str, str]):
        self.dir = Path(root)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.versions = versions

    def key(self, deck: Deck, point: Point) -> str:
        h = hashlib.sha256()
        h.update(deck.text.encode())
        h.update("\n".join(point.lines()).encode())
        h.update("\n".join(tail_lines(deck, "k")).encode())
        h.update(SPICEINIT.encode())
        h.update(point.kind.encode())
        h.update(json.dumps(self.versions, sort_keys=True).encode())
        return h.hexdigest()

    def get(self, key: str):
        p = self.dir / f"{key}.json"
        if not p.is_file():
            return None
        try:
            return json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise SpiceError(f"cache entry {p} is garbled: {e}") from e

    def put(self, key: str, value: dict):
        p = self.dir / f"{key}.json"
        tmp = p.with_suffix(".tmp")
        tmp.write_text(json.dumps(value, separators=(",", ":")))
        tmp.replace(p)
