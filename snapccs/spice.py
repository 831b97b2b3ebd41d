from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "decks"
PACKAGE = Path(__file__).resolve().parent
MAX_CHUNK = 40          # points per session
TD = 0.02               # ns, the first input ramp starts here (the deck's td)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"   # the kit's combined/spinit settings


class SpiceError(RuntimeError):
    """An ngspice run failed: the message names the deck, cell and point."""


@dataclass(frozen=True)
class Point:
    """One transient: the input rises at td and falls after tw; both output edges are measured."""
    slew: float            # ns, 20-80 % input transition (ramp 0-100 % in slew/0.6)
    load: float            # pF
    tw: float              # ns, time the input is held high
    tstop: float           # ns
    tmax: float            # ns, maximum step (tstep = tmax)
    kind: str = "arc"      # arc, calib (coarse step, generous window) or paths (a timed-path deck)

    def lines(self) -> list[str]:
        """The point's .control lines, without the wrdata path (that is not part of the key)."""
        tran = f"tran {self.tmax:.6g}n {self.tstop:.6g}n 0 {self.tmax:.6g}n"
        if self.kind == "paths":
            return [f"alterparam slew={self.slew:.6g}n", f"alterparam tw={self.tw:.6g}n", "reset", tran]
        return [
            f"alterparam slew={self.slew:.6g}n",
            f"alterparam cl={self.load:.6g}p",
            f"alterparam tw={self.tw:.6g}n",
            "reset",
            tran,
        ]

    def describe(self) -> str:
        if self.kind == "paths":
            return f"path, input slew {self.slew:g} ns"
        return f"slew {self.slew:g} ns, load {self.load:g} pF"


@dataclass
class Deck:
    """A cell's base deck for one arc and side state, rendered from arc.sp."""
    cell: str
    flavour: str
    corner: str
    text: str              # with the model file written as $PDK_ROOT/..., project paths relative
    inp: str               # input pin node
    out: str               # output pin node
    in_dir: str            # first input edge: always rise
    out_first: str         # rise or fall: the output edge of the input's rise
    vdd: float
    saves: tuple = ("v(a_in)", "v(y_out)", "i(vload)", "i(vin)")   # the wrdata columns, in order
    meas: tuple = ()       # meas lines run after each tran; their results reach the reducer
    meta: dict = field(default_factory=dict)


def supply_nodes(cell) -> dict[str, str]:
    """Each pg_pin of a kit cell on the deck's vdd or vss node."""
    return {pg.name: "vdd" if pg.pg_type in ("primary_power", "nwell") else "vss" for pg in cell.pg_pins}


def render_arc_deck(*, cell: str, flavour: str, corner, models_ref: str, netlist_text: str,
                    ports: list[str], inp: str, out: str, sense: str, side: dict[str, float],
                    supplies: dict[str, str]) -> Deck:
    """Fill arc.sp. supplies maps a port to 'vdd' or 'vss'; side maps other inputs to a level in V."""
    if sense not in ("positive_unate", "negative_unate"):
        raise SpiceError(f"{cell}: timing_sense {sense!r} is not built")
    nodes = []
    for p in ports:
        if p in supplies:
            nodes.append(supplies[p])
        elif p == inp:
            nodes.append("a_in")
        elif p == out:
            nodes.append("y_out")
        elif p in side:
            nodes.append(f"s_{p.lower()}")
        else:
            raise SpiceError(f"{cell}: port {p} is neither supply, input, output nor side input")
    input_source = ("vin a_in 0 pwl(0 0 {td} 0 {td+tr} {vdd} {td+tr+tw} {vdd} "
                    "{td+2*tr+tw} 0)")
    side_sources = "\n".join(f"vside_{p.lower()} s_{p.lower()} 0 {lvl:.6g}" for p, lvl in sorted(side.items()))
    template = (DECKS / "arc.sp").read_text()
    text = template.format(
        cell=cell, flavour=flavour, corner=corner.name, models=models_ref, process=corner.process,
        temp=f"{corner.temp:g}", td=f"{TD:g}", netlist=netlist_text.strip(), vdd=f"{corner.vdd:g}", slew0="0.1n",
        tw0="1n", cl0="1f", input_source=input_source, side_sources=side_sources,
        ports=" ".join(nodes), out="y_out",
        saves="v(a_in) v(y_out) i(vload) i(vin)")
    out_first = "rise" if sense == "positive_unate" else "fall"
    out_second = "rise" if out_first == "fall" else "fall"
    vth = 0.5 * corner.vdd
    # ngspice's meas cross-checks reduce.py's delays at 50 % of vdd; the kit reader refuses other thresholds.
    meas = (f"meas tran m_first trig v(a_in) val={vth:g} rise=1 targ v(y_out) val={vth:g} {out_first}=1",
            f"meas tran m_second trig v(a_in) val={vth:g} fall=1 targ v(y_out) val={vth:g} {out_second}=1")
    return Deck(cell=cell, flavour=flavour, corner=corner.name, text=text, inp="a_in", out="y_out",
                in_dir="rise", out_first=out_first, vdd=corner.vdd, meas=meas)


def ngspice_version() -> str:
    try:
        r = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SpiceError(f"ngspice not runnable: {e}") from e
    m = re.search(r"ngspice-(\S+)", r.stdout)
    if not m:
        raise SpiceError(f"ngspice --version printed no version: {r.stdout[:200]!r}")
    return m.group(0)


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
    """Every file that `.lib path section` reads: the section's includes, followed recursively."""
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
                continue            # a section header inside the file, not a reference
            visit(p.parent / arg, sub if kind == "lib" else None)

    visited: set = set()
    visit(path, section)
    return seen


def models_hash(path: Path, section: str) -> str:
    """Content hash of the device models and every file they include (issue: kit updates in place)."""
    h = hashlib.sha256()
    for f in model_files(path, section):
        h.update(f.name.encode())
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


class Cache:
    """build/cache/<sha256>.json: the key is the point's deck text plus tool and code versions."""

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


def read_wrdata(path: Path, ncols: int):
    """wrdata writes (time, value) pairs per vector; returns time and the vectors as numpy arrays."""
    import numpy as np
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise SpiceError(f"{path}: unreadable wrdata output: {e}") from e
    if data.shape[1] != 2 * ncols or data.shape[0] < 2:
        raise SpiceError(f"{path}: expected {2 * ncols} columns, got shape {data.shape}")
    t = data[:, 0]
    return t, [data[:, 2 * k + 1] for k in range(ncols)]


@dataclass
class SessionResult:
    results: list            # per point: the reduced figures (dict)
    transients: int
    tran_seconds: float      # ngspice's own analysis time, summed over the points
    wall_seconds: float
    maxrss_kb: int           # peak resident memory of the ngspice child


ERROR = re.compile(r"\berror\b", re.I)
MEAS_NAME = re.compile(r"^meas\s+\w+\s+(\w+)", re.I)


def tail_lines(deck: Deck, k) -> list[str]:
    """The lines point k runs after its tran; part of every cache key (they shape the figures)."""
    return [*deck.meas,
            "rusage trantime",
            f"wrdata tmp/p{k}.txt {' '.join(deck.saves)}",
            f"echo snapccs_point {k} done",
            "destroy all"]


def session_text(deck: Deck, points: list[Point]) -> str:
    body = [deck.text.rstrip("\n")]
    for k, pt in enumerate(points):
        body += pt.lines()
        body += tail_lines(deck, k)
    body += ["quit", ".endc", ".end", ""]
    return "\n".join(body)


def _run_ngspice(run_dir: Path, deck_name: str, log_path: Path):
    """ngspice -b in run_dir; returns (exit status, wall s, this process's peak memory in kB)."""
    t0 = time.monotonic()
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", deck_name], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
        _, status, ru = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, time.monotonic() - t0, ru.ru_maxrss


def run_session(deck: Deck, points: list[Point], run_dir: Path, reduce_fn, label: str,
                store=None) -> SessionResult:
    """Run one chunk of points in one ngspice batch process in run_dir; reduce each point.

    store(k, result), if given, caches point k's figures; its wrdata file is deleted after that.
    A point that fails raises naming it: it is neither stored nor defaulted (points before it stay
    stored). Every wrdata file is deleted, whatever happens.
    """
    if not points:
        raise SpiceError(f"{label}: empty chunk")
    if len(points) > MAX_CHUNK:
        raise SpiceError(f"{label}: {len(points)} points exceed the chunk limit {MAX_CHUNK}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set: the device models are read through it")
    run_dir = Path(run_dir)
    tmp = run_dir / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / "session.sp"
    deck_path.write_text(session_text(deck, points).replace("$PDK_ROOT", pdk))
    log_path = run_dir / "session.log"
    results: list = []
    trantime = 0.0
    try:
        for f in tmp.glob("p*.txt"):
            f.unlink()
        code, wall, maxrss = _run_ngspice(run_dir, deck_path.name, log_path)
        log = log_path.read_text(errors="replace")
        # block k: the log up to "snapccs_point k done" (block 0 holds the model loading too)
        parts = re.split(r"^snapccs_point (\d+) done$", log, flags=re.M)
        blocks = {int(parts[j]): parts[j - 1] for j in range(1, len(parts), 2)}
        tail = parts[-1]
        for k, pt in enumerate(points):
            where = f"{label}: point {k} ({pt.describe()}) of {deck_path}"
            text = blocks.get(k)
            if text is None:      # ngspice stopped before this point ended
                errs = [ln.strip() for ln in tail.splitlines() if ERROR.search(ln)]
                raise SpiceError(f"{where}: ngspice stopped (exit {code}): " + "; ".join(errs[:3]))
            errs = [ln.strip() for ln in text.splitlines() if ERROR.search(ln)]
            if errs:
                raise SpiceError(f"{where}: ngspice: " + "; ".join(errs[:3]))
            names = [MEAS_NAME.match(ln).group(1) for ln in deck.meas]
            meas = {}
            if names:
                pattern = rf"^({'|'.join(map(re.escape, names))})\s*=\s*([0-9.eE+-]+)"
                meas = {m.group(1): float(m.group(2)) for m in re.finditer(pattern, text, re.M)}
            tt = re.findall(r"Transient analysis time = ([0-9.eE+-]+)", text)
            if len(tt) != 1:
                raise SpiceError(f"{where}: no transient time in {log_path}")
            meas["trantime"] = float(tt[0])
            f = tmp / f"p{k}.txt"
            if not f.is_file():
                raise SpiceError(f"{where}: produced no output; see {log_path}")
            t, vectors = read_wrdata(f, len(deck.saves))
            try:
                results.append(reduce_fn(deck, pt, t, vectors, meas))
            except Exception as e:   # the reduction names what failed; this point is not stored
                raise SpiceError(f"{where}: {e}") from e
            if store is not None:
                store(k, results[-1])
            f.unlink()
            trantime += meas["trantime"]
        errs = [ln.strip() for ln in tail.splitlines() if ERROR.search(ln)]
        if code != 0 or errs:
            raise SpiceError(f"{label}: ngspice failed (exit {code}) after the last point of {deck_path}: "
                             + "; ".join(errs[:3]))
    finally:
        for f in tmp.glob("p*.txt"):
            f.unlink()
    return SessionResult(results=results, transients=len(points), tran_seconds=trantime,
                         wall_seconds=wall, maxrss_kb=maxrss)
