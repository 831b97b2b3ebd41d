from __future__ import annotations

import hashlib
import os
import re
import signal
import subprocess
import time
from pathlib import Path

import numpy as np

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"   # the kit's combined/spinit settings


class SpiceError(RuntimeError):
    """An ngspice run failed. The message names the deck, cell and point."""


def ngspice_version() -> str:
    try:
        r = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SpiceError(f"ngspice not runnable: {e}") from e
    m = re.search(r"ngspice-(\S+)", r.stdout)
    if not m:
        raise SpiceError(f"ngspice --version printed no version: {r.stdout[:200]!r}")
    return m.group(0)


def read_wrdata(path: Path, ncols: int):
    """Time and the ncols vectors of a wrdata file as numpy arrays (wrdata writes a time and a value
    column per vector). An unreadable file or a wrong column count raises SpiceError."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise SpiceError(f"{path}: unreadable wrdata output: {e}") from e
    if data.shape[1] != 2 * ncols or data.shape[0] < 2:
        raise SpiceError(f"{path}: expected {2 * ncols} columns, got shape {data.shape}")

    # Keep the last of the rows that share a printed time. wrdata prints 9 significant digits, and at a
    # breakpoint ngspice can take steps far shorter than that (clkinv_4 at 1.77 V, 125 C: three rows at
    # 9.5179 ns, the end of a ramp). A step of no printed length adds nothing to an integral.
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise SpiceError(f"{path}: time goes backwards")
    last = np.concatenate((np.diff(t) > 0, [True]))
    data = data[last]
    return data[:, 0], [data[:, 2 * k + 1] for k in range(ncols)]


# OUTPUT OF A POINT

FAULT = re.compile(r"\berror\b|no such command|simulation\(s\) aborted|timestep too small", re.I)
MEAS_NAME = re.compile(r"^meas\s+\w+\s+(\w+)", re.I)


def tail_lines(deck, k, vdd: float | None = None) -> list[str]:
    """The lines point k runs after its tran, its meas at half of vdd (default the deck's). They shape
    the figures, so they are part of every cache key."""
    vth = 0.5 * (deck.vdd if vdd is None else vdd)
    return [*(line.replace("{vth}", f"{vth:g}") for line in deck.meas),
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


def parse_block(deck, text: str) -> dict:
    """The meas results and the transient time that one point's output holds.

    A meas with no result is left out, so that the reducer names it. A missing or repeated transient
    time raises SpiceError, because the output is then not one point's.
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

def session_text(deck, points: list) -> str:
    """A stand-alone batch deck of the points, as the cache keys describe them."""
    body = [deck.text.rstrip("\n")]
    for k, pt in enumerate(points):
        body += pt.lines()
        body += tail_lines(deck, k, pt.vdd)
    body += ["quit", ".endc", ".end", ""]
    return "\n".join(body)


def prepare_run_dir(run_dir: Path) -> Path:
    """Write the run folder's .spiceinit and make its tmp/ for wrdata, which is returned."""
    tmp = Path(run_dir) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / ".spiceinit").write_text(SPICEINIT)
    return tmp


def runnable(deck, text: str) -> str:
    """A deck's text as ngspice reads it, with $MODELS made the folder of the section files."""
    if "$MODELS" in text and not deck.models:
        raise SpiceError(f"{deck.cell}: the deck includes $MODELS but names no folder of section files")
    return text.replace("$MODELS", deck.models)


def run_batch(deck, points: list, run_dir: Path, reduce_fn, label: str) -> list[dict]:
    """Run the points in one `ngspice -b` process with alterparam and reset, the reference for pipe
    mode. Raises SpiceError at the first point that fails, naming it."""
    if not points:
        raise SpiceError(f"{label}: no points")
    run_dir = Path(run_dir)
    tmp = prepare_run_dir(run_dir)
    deck_path = run_dir / "batch.sp"
    deck_path.write_text(runnable(deck, session_text(deck, points)))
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
    """The ngspice process printed an error, ended or wrote unreadable output, and can't go on. index
    is the point it was running (None while the models loaded)."""

    def __init__(self, index, message):
        super().__init__(message)
        self.index = index


class PipeSession:
    """One `ngspice -p` process on one deck, which loads the models once and runs points one by one.

    Each point's commands go to its standard input and end with an echo marker that the reader waits
    for. No timeout is set, because a transient whose step becomes too small ends with an error that
    the marker loop reads.
    """

    def __init__(self, deck, run_dir: Path, name: str):
        self.deck = deck
        self.dir = Path(run_dir)
        self.name = name
        self.tmp = prepare_run_dir(self.dir)
        self.deck_path = self.dir / f"{name}.sp"
        self.deck_path.write_text(runnable(deck, deck.text.rstrip("\n") + "\n.endc\n.end\n"))
        self.serial = 0
        self.state = None          # (vdd, temp) of the last reset, None for the deck's own
        self.tran_base = 0.0       # ngspice's summed analysis time since the last reset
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

    def run(self, points: list, reduce_fn, on_result, on_error) -> None:
        """Run the points in order, calling on_result(j, figures), or on_error(j, message) and going on
        when the figures can't be measured. Raises ProcessFault at the point where the process can't go
        on, and later points are not run.

        The next point's commands are sent before a point's output is reduced, so that ngspice is not
        left waiting. At most two points are in flight, far less than a pipe holds.
        """
        def submit(j):
            k = f"{self.name}_{self.serial}"
            self.serial += 1
            lines = points[j].pipe_lines(self.deck, self.state)
            self.send(lines + tail_lines(self.deck, k, points[j].vdd))
            self.state = None if points[j].vdd is None else (points[j].vdd, points[j].temp)
            return k, "reset" in lines

        ahead = [submit(0)] if points else []
        for j, pt in enumerate(points):
            try:
                if j + 1 < len(points):
                    ahead.append(submit(j + 1))
                k, reset = ahead.pop(0)
                text = self.read_until(f"snapccs_point {k} done")
                if faults(text):
                    raise ProcessFault(j, "ngspice: " + "; ".join(faults(text)[:3]))
                meas = parse_block(self.deck, text)
                # Take the difference, because between resets ngspice sums its analysis time over
                # the process.
                if reset:
                    self.tran_base = 0.0
                total, meas["trantime"] = meas["trantime"], meas["trantime"] - self.tran_base
                if meas["trantime"] < 0:
                    raise SpiceError(f"the summed transient time fell from {self.tran_base:g} to {total:g} s")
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
            self.tran_seconds += meas["trantime"]
            self.tran_base = total
            start = time.monotonic()
            try:
                figures = reduce_fn(self.deck, pt, t, vectors, meas)
            except Exception as e:      # the reducer names the fault, and the point is not stored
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


# DECK IDENTITY

def deck_id(deck) -> str:
    """Names a deck across processes: its text and the lines each point runs after its tran."""
    h = hashlib.sha256(deck.text.encode())
    h.update("\n".join(tail_lines(deck, "k")).encode())
    return h.hexdigest()[:12]




# MODEL DECKS

def run_deck(text: str, folder: Path, name: str, saves: list[str]):
    """Run a deck that loads no device models in one `ngspice -b` process and return its time and saved
    vectors. The deck's .control block must end with `wrdata {wrdata} <saves>`, which is filled in here.
    Any error line, a missing output or a wrong column count raises SpiceError."""
    tmp = prepare_run_dir(folder)
    out = tmp / f"{name}.txt"
    out.unlink(missing_ok=True)
    deck_path = Path(folder) / f"{name}.sp"
    deck_path.write_text(text.replace("{wrdata}", f"tmp/{name}.txt"))
    proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    found = faults(proc.stdout + proc.stderr)
    if proc.returncode != 0 or found or not out.is_file():
        raise SpiceError(f"{deck_path}: ngspice (exit {proc.returncode}): "
                         + ("; ".join(found[:3]) or "no output written"))
    try:
        return read_wrdata(out, len(saves))
    finally:
        out.unlink()
