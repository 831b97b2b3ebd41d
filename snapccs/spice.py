from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "decks"
PACKAGE = Path(__file__).resolve().parent
TD = 0.02               # ns, the first input ramp starts here (the deck's td)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"   # the kit's combined/spinit settings
RAMP = "pwl(0 0 {td} 0 {td+tr} {vdd} {td+tr+tw} {vdd} {td+2*tr+tw} 0)"   # the input source of every deck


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

    def pipe_lines(self, deck: "Deck") -> list[str]:
        """The same transient for a live process: the element values that lines() gives, set by alter.

        numparam reads each number of lines() exactly, scales it by its suffix, evaluates RAMP and
        writes every result back as "% 23.15e" text for the element parser. alter with a bracketed
        vector goes through that parser too, so the values are computed here in numparam's order and
        formatted the same way: the circuit is then bit for bit the one a reset would build.
        """
        td = float(f"{TD:g}") * 1e-9
        vdd = float(f"{deck.vdd:g}")
        slew = float(f"{self.slew:.6g}") * 1e-9
        tw = float(f"{self.tw:.6g}") * 1e-9
        tr = slew / 0.6
        ramp = [0.0, 0.0, td, 0.0, td + tr, vdd, td + tr + tw, vdd, td + 2 * tr + tw, 0.0]
        out = [f"alter @vin[pwl] = [ {' '.join(f'{v:.15e}' for v in ramp)} ]"]
        if self.kind != "paths":
            out.append(f"alter @cload[capacitance] = [ {float(f'{self.load:.6g}') * 1e-12:.15e} ]")
        out.append(f"tran {self.tmax:.6g}n {self.tstop:.6g}n 0 {self.tmax:.6g}n")
        return out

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
                    ports: list[str], inp: str, out: str, sense: str, side: dict[str, int],
                    supplies: dict[str, str]) -> Deck:
    """Fill arc.sp. supplies maps a port to 'vdd' or 'vss'; side maps every other input to 0 or 1."""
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
    input_source = f"vin a_in 0 {RAMP}"
    if any(level not in (0, 1) for level in side.values()):
        raise SpiceError(f"{cell}: side levels {side} must be 0 or 1")
    side_sources = "\n".join(f"vside_{p.lower()} s_{p.lower()} 0 {level * corner.vdd:.6g}"
                             for p, level in sorted(side.items()))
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
                in_dir="rise", out_first=out_first, vdd=corner.vdd, meas=meas, meta={"side": dict(side)})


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


# OUTPUT OF A POINT

FAULT = re.compile(r"\berror\b|no such command|simulation\(s\) aborted|timestep too small", re.I)
MEAS_NAME = re.compile(r"^meas\s+\w+\s+(\w+)", re.I)


def tail_lines(deck: Deck, k) -> list[str]:
    """The lines point k runs after its tran; part of every cache key (they shape the figures)."""
    return [*deck.meas,
            "rusage trantime",
            f"wrdata tmp/p{k}.txt {' '.join(deck.saves)}",
            f"echo snapccs_point {k} done",
            "destroy all"]


STALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+),")


def stall_time(message: str) -> float | None:
    """The time in ns at which ngspice ended a transient with "Timestep too small", or None."""
    m = STALL.search(message)
    if m is None:
        return None
    try:
        return float(m.group(1)) * 1e9
    except ValueError:
        return None


def faults(text: str) -> list[str]:
    """The lines of ngspice output that report an error."""
    return [ln.strip() for ln in text.splitlines() if FAULT.search(ln)]


def parse_block(deck: Deck, text: str) -> dict:
    """The meas results and the transient time that one point's output holds.

    A meas with no result is left out, so the reducer names it. A missing or repeated transient time
    means the output is not one point's, and raises.
    """
    names = [MEAS_NAME.match(ln).group(1) for ln in deck.meas]
    meas = {}
    if names:
        pattern = rf"^({'|'.join(map(re.escape, names))})\s*=\s*([0-9.eE+-]+)\s"
        for m in re.finditer(pattern, text + "\n", re.M):
            try:
                meas[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise SpiceError(f"garbled meas result {m.group(0).strip()!r}") from e
    times = re.findall(r"^Transient analysis time = (\S+)\s*$", text, re.M)
    if len(times) != 1:
        raise SpiceError(f"{len(times)} transient times in one point's output, expected 1")
    try:
        meas["trantime"] = float(times[0])
    except ValueError as e:
        raise SpiceError(f"garbled transient time {times[0]!r}") from e
    return meas


# BATCH MODE

def session_text(deck: Deck, points: list[Point]) -> str:
    """A stand-alone batch deck of the points, as the cache keys describe them."""
    body = [deck.text.rstrip("\n")]
    for k, pt in enumerate(points):
        body += pt.lines()
        body += tail_lines(deck, k)
    body += ["quit", ".endc", ".end", ""]
    return "\n".join(body)


def prepare_run_dir(run_dir: Path) -> Path:
    """The run folder's .spiceinit and its tmp/ for wrdata; returns tmp/."""
    tmp = Path(run_dir) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / ".spiceinit").write_text(SPICEINIT)
    return tmp


def pdk_text(text: str) -> str:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set: the device models are read through it")
    return text.replace("$PDK_ROOT", pdk)


def run_batch(deck: Deck, points: list[Point], run_dir: Path, reduce_fn, label: str) -> list[dict]:
    """The points in one `ngspice -b` process, with alterparam and reset: the reference for pipe mode.

    Raises at the first point that fails, naming it.
    """
    if not points:
        raise SpiceError(f"{label}: no points")
    run_dir = Path(run_dir)
    tmp = prepare_run_dir(run_dir)
    deck_path = run_dir / "batch.sp"
    deck_path.write_text(pdk_text(session_text(deck, points)))
    proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    parts = re.split(r"^snapccs_point (\d+) done$", proc.stdout + proc.stderr, flags=re.M)
    blocks = {int(parts[j]): parts[j - 1] for j in range(1, len(parts), 2)}
    results = []
    try:
        for k, pt in enumerate(points):
            where = f"{label}: point {k} ({pt.describe()}) of {deck_path}"
            text = blocks.get(k)
            if text is None:
                raise SpiceError(f"{where}: ngspice stopped (exit {proc.returncode}): "
                                 + "; ".join(faults(parts[-1])[:3]))
            if faults(text):
                raise SpiceError(f"{where}: ngspice: " + "; ".join(faults(text)[:3]))
            try:
                meas = parse_block(deck, text)
                t, vectors = read_wrdata(tmp / f"p{k}.txt", len(deck.saves))
                results.append(reduce_fn(deck, pt, t, vectors, meas))
            except Exception as e:
                raise SpiceError(f"{where}: {e}") from e
    finally:
        for f in tmp.glob("p*.txt"):
            f.unlink()
    return results


# PIPE MODE

class ProcessFault(SpiceError):
    """The ngspice process can't go on: it printed an error, ended, or wrote output that can't be
    read. index is the point it was running (None while the models loaded)."""

    def __init__(self, index, message):
        super().__init__(message)
        self.index = index


class PipeSession:
    """One `ngspice -p` process on one deck: the models load once, then points run one by one.

    Each point's commands go to its standard input and end with an echo marker that the reader waits
    for. There is no clock: a transient whose step becomes too small ends with an error, which the
    marker loop reads.
    """

    def __init__(self, deck: Deck, run_dir: Path, name: str):
        self.deck = deck
        self.dir = Path(run_dir)
        self.name = name
        self.tmp = prepare_run_dir(self.dir)
        self.deck_path = self.dir / f"{name}.sp"
        self.deck_path.write_text(pdk_text(deck.text.rstrip("\n") + "\n.endc\n.end\n"))
        self.serial = 0
        self.transients = 0
        self.tran_seconds = 0.0
        self.reduce_seconds = 0.0
        self.maxrss_kb = 0
        self.reaped = False
        start = time.monotonic()
        self.proc = subprocess.Popen(["ngspice", "-p", self.deck_path.name], cwd=self.dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            text = self.command([])
        except ProcessFault as e:
            self.kill()
            raise ProcessFault(None, f"{self.deck_path}: the deck did not load: {e}") from e
        if faults(text):
            self.kill()
            raise ProcessFault(None, f"{self.deck_path}: the deck did not load: " + "; ".join(faults(text)[:3]))
        self.load_seconds = time.monotonic() - start

    def send(self, lines: list[str]) -> None:
        try:
            self.proc.stdin.write(("\n".join(lines) + "\n").encode())
            self.proc.stdin.flush()
        except (BrokenPipeError, ValueError) as e:
            self.reap()
            raise ProcessFault(None, f"ngspice ended (exit {self.proc.returncode}) and reads no more input") from e

    def read_until(self, marker: str) -> str:
        lines = []
        while True:
            raw = self.proc.stdout.readline()
            if not raw:
                self.reap()
                tail = "; ".join(faults("".join(lines))[:3]) or "".join(lines[-3:]).strip()
                raise ProcessFault(None, f"ngspice ended (exit {self.proc.returncode}) before {marker!r}: {tail}")
            line = raw.decode(errors="replace")
            lines.append(line)
            if line.rstrip("\r\n") == marker:
                return "".join(lines)

    def command(self, lines: list[str]) -> str:
        """Send lines and an echo marker; returns everything printed up to the marker."""
        marker = f"snapccs_command_{self.serial}"
        self.serial += 1
        self.send([*lines, f"echo {marker}"])
        return self.read_until(marker)

    def run(self, points: list[Point], reduce_fn, on_result, on_error) -> None:
        """Run the points in order: on_result(j, figures) for each, or on_error(j, message) when its
        figures can't be measured, and the process goes on. Raises ProcessFault naming the point at
        which the process can't go on; later points are not run.

        The next point's commands are sent before a point's output is reduced, so that ngspice is not
        left waiting; at most two points are in flight, far less than a pipe holds.
        """
        def submit(j):
            k = f"{self.name}_{self.serial}"
            self.serial += 1
            self.send(points[j].pipe_lines(self.deck) + tail_lines(self.deck, k))
            return k

        ahead = [submit(0)] if points else []
        for j, pt in enumerate(points):
            try:
                if j + 1 < len(points):
                    ahead.append(submit(j + 1))
                k = ahead.pop(0)
                text = self.read_until(f"snapccs_point {k} done")
                if faults(text):
                    raise ProcessFault(j, "ngspice: " + "; ".join(faults(text)[:3]))
                meas = parse_block(self.deck, text)
                # Without a reset ngspice sums its analysis time over the process: keep the difference.
                total, meas["trantime"] = meas["trantime"], meas["trantime"] - self.tran_seconds
                if meas["trantime"] < 0:
                    raise SpiceError(f"the summed transient time fell from {self.tran_seconds:g} to {total:g} s")
                wrdata = self.tmp / f"p{k}.txt"
                start = time.monotonic()
                try:
                    t, vectors = read_wrdata(wrdata, len(self.deck.saves))
                finally:
                    wrdata.unlink(missing_ok=True)
                    self.reduce_seconds += time.monotonic() - start
            except ProcessFault as e:
                raise ProcessFault(j, str(e)) from e
            except SpiceError as e:
                raise ProcessFault(j, f"unreadable output: {e}") from e
            self.transients += 1
            self.tran_seconds = total
            start = time.monotonic()
            try:
                figures = reduce_fn(self.deck, pt, t, vectors, meas)
            except Exception as e:      # the reduction names what failed; this point is not stored
                (self.dir / f"failed_{self.name}_{k}.txt").write_text(text)
                on_error(j, f"{e} (ngspice printed {self.dir / f'failed_{self.name}_{k}.txt'})")
                continue
            finally:
                self.reduce_seconds += time.monotonic() - start
            on_result(j, figures)

    def reap(self) -> None:
        """Wait for the process to end and keep its peak memory (Popen.wait would lose it)."""
        if self.reaped:
            return
        _, status, usage = os.wait4(self.proc.pid, 0)
        self.proc.returncode = os.waitstatus_to_exitcode(status)
        self.maxrss_kb = max(self.maxrss_kb, usage.ru_maxrss)
        self.reaped = True

    def close(self) -> None:
        """Quit the process and reap it; its wrdata files go too."""
        try:
            self.proc.stdin.write(b"quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, ValueError, OSError):
            pass
        self.reap()
        self.proc.stdout.close()
        for f in self.tmp.glob(f"p{self.name}_*.txt"):
            f.unlink()

    def kill(self) -> None:
        if not self.reaped:
            try:
                os.kill(self.proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        self.close()


def deck_id(deck: Deck) -> str:
    """Names a deck across processes: its text and the lines each point runs after its tran."""
    h = hashlib.sha256(deck.text.encode())
    h.update("\n".join(tail_lines(deck, "k")).encode())
    return h.hexdigest()[:12]


@dataclass
class Task:
    """Points of one deck for one worker; close lists decks whose processes are no longer needed."""
    deck: Deck
    points: list
    keys: list
    reducer: object          # a module-level function(deck, pt, t, vectors, meas, thresholds=...)
    thresholds: dict
    cache: Cache
    label: str
    close: list = field(default_factory=list)


@dataclass
class TaskResult:
    results: list            # per point: the reduced figures, or None where the point failed
    errors: list             # (index, message) of every failed point
    transients: int
    tran_seconds: float
    loads: int               # processes started (one model load each)
    load_seconds: float
    reduce_seconds: float    # reading and reducing the output
    busy_seconds: float      # the task from start to end
    live: list               # deck ids with a process alive in this worker after the task


class Worker:
    """A worker's ngspice processes, one per deck, alive from task to task."""

    def __init__(self, run_dir: Path):
        self.dir = Path(run_dir)
        self.sessions: dict[str, PipeSession] = {}
        self.maxrss_kb = 0
        self.processes = 0

    def drop(self, key: str, kill=False) -> None:
        session = self.sessions.pop(key, None)
        if session is None:
            return
        if kill:
            session.kill()
        else:
            session.close()
        self.maxrss_kb = max(self.maxrss_kb, session.maxrss_kb)

    def serve(self, task: Task) -> TaskResult:
        """Run the task's points, storing each point's figures in the cache as it is measured.

        A point whose figures can't be measured fails alone. When the process can't go on, the point
        it was running fails and the rest go to one fresh process; if that one fails too, the point it
        was running and all after it fail.
        """
        for key in task.close:
            self.drop(key)
        key = deck_id(task.deck)
        results = [None] * len(task.points)
        errors = []
        start = time.monotonic()
        stats = {"transients": 0, "tran_seconds": 0.0, "loads": 0, "load_seconds": 0.0, "reduce_seconds": 0.0}

        def where(j):
            return f"{task.label}: point ({task.points[j].describe()})"

        def on_result(j, figures):
            task.cache.put(task.keys[j], figures)
            results[j] = figures

        pending = list(range(len(task.points)))
        retried = False
        reduce_fn = functools.partial(task.reducer, thresholds=task.thresholds)
        load = key not in self.sessions
        while pending or load:
            try:
                session = self.sessions.get(key)
                if session is None:
                    session = PipeSession(task.deck, self.dir, key)
                    self.sessions[key] = session
                    self.processes += 1
                    stats["loads"] += 1
                    stats["load_seconds"] += session.load_seconds
                load = False
                before = (session.transients, session.tran_seconds, session.reduce_seconds)
                try:
                    session.run([task.points[j] for j in pending], reduce_fn,
                                lambda i, figures: on_result(pending[i], figures),
                                lambda i, message: errors.append((pending[i], f"{where(pending[i])}: {message}")))
                finally:
                    stats["transients"] += session.transients - before[0]
                    stats["tran_seconds"] += session.tran_seconds - before[1]
                    stats["reduce_seconds"] += session.reduce_seconds - before[2]
                pending = []
            except ProcessFault as fault:
                self.drop(key, kill=True)
                rest = pending
                if fault.index is not None:
                    j = pending[fault.index]
                    errors.append((j, f"{where(j)}: {fault} (stand-alone deck: {self.reproduce(task, j)})"))
                    rest = pending[fault.index + 1:]
                if retried:
                    errors += [(j, f"{where(j)}: not run, the fresh process failed too: {fault}") for j in rest]
                    if load and not rest:
                        errors.append((None, f"{task.label}: {fault}"))
                    rest = []
                    load = False
                retried = True
                pending = rest
        errors.sort(key=lambda e: (e[0] is None, e[0] or 0))
        return TaskResult(results=results, errors=errors, live=list(self.sessions),
                          busy_seconds=time.monotonic() - start, **stats)

    def reproduce(self, task: Task, j: int) -> Path:
        """A batch deck of one failed point, to run by hand."""
        path = self.dir / f"failed_{deck_id(task.deck)}_{j}.sp"
        path.write_text(pdk_text(session_text(task.deck, [task.points[j]])))
        return path

    def close(self) -> None:
        for key in list(self.sessions):
            self.drop(key)

