from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .. import logic
from ..states import condition_state
from .cases import PathsError

PIN_LINE = re.compile(r"^pin (\S+) (\S+) (\S+) (\S+) (\S+)$")
ARC_LINE = re.compile(r"^arc (\S+) (\S+) (\S+) (enabled|disabled ([a-z_]+(?:,[a-z_]+)*))(?: when (\S.*))?$")


def run_sta(calculator: str, lib: Path, cases: Path, root: Path) -> tuple[int, str]:
    env = dict(os.environ, SNAPCCS_LIB=str(lib), SNAPCCS_CASES=str(cases), SNAPCCS_CALC=calculator)
    try:
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(root / "sta" / "paths.tcl")],
                                 cwd=root, env=env, capture_output=True, text=True)
    except OSError as e:
        raise PathsError(f"OpenSTA (sta) cannot be started: {e}") from e
    return process.returncode, process.stdout + process.stderr


def parse_sta(calculator: str, returncode: int, text: str, pins: list[str], side_pins=(), arcs=(),
              side_arcs=()) -> dict:
    """{pin: {edge: {"arrival", "slew"}}} of one calculator's run; raises on any complaint. Every side pin
    must be untimed (arrival -INF on both edges). Every path arc (from pin, to pin, states) must be listed
    and enabled, once with no when where states is empty, else once per state with a when that holds in
    that state alone. Every side arc (from pin, to pin, reasons) must be disabled for exactly those
    reasons."""
    where = f"OpenSTA with {calculator}"
    if returncode != 0:
        raise PathsError(f"{where} exited with status {returncode}: {text.strip()[-400:]}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    complaints = [line for line in lines if "Error" in line or "Warning" in line]
    if complaints:
        raise PathsError(f"{where} printed: " + "; ".join(complaints[:3]))
    if not lines or lines[0] != f"calculator {calculator}":
        raise PathsError(f"{where}: output does not start with 'calculator {calculator}'")
    if lines[-1] != f"done {calculator}":
        raise PathsError(f"{where}: output is cut short (no 'done {calculator}')")

    # pin and arc lines
    figures, untimed, listed = {}, set(), {}
    for line in lines[1:-1]:
        arc = ARC_LINE.match(line)
        if arc:
            listed.setdefault((arc.group(1), arc.group(2)), []).append((arc.group(5) or "", arc.group(6) or ""))
            continue
        pin = PIN_LINE.match(line)
        if not pin:
            raise PathsError(f"{where}: unparsed line {line!r}")
        try:
            rise, fall, rise_slew, fall_slew = (float(x) for x in pin.groups()[1:])
        except ValueError:
            raise PathsError(f"{where}: a figure is not a number in {line!r}") from None
        if pin.group(1) in side_pins:
            if not rise == fall == -math.inf:
                raise PathsError(f"{where}: side pin {pin.group(1)} is timed ({line!r}); a side port must start "
                                 "no path")
            untimed.add(pin.group(1))
            continue
        if not all(np.isfinite([rise, fall, rise_slew, fall_slew])):
            raise PathsError(f"{where}: a figure is not finite in {line!r}")
        figures[pin.group(1)] = {"rise": {"arrival": rise, "slew": rise_slew},
                                 "fall": {"arrival": fall, "slew": fall_slew}}
    absent = [p for p in pins if p not in figures] + [p for p in side_pins if p not in untimed]
    if absent:
        raise PathsError(f"{where}: no figures for {', '.join(absent)}")

    def described(source, target):
        found = listed.get((source, target), [])
        return "; ".join((f"disabled by {r}" if r else "enabled") + (f" when {c}" if c else "")
                         for r, c in found) or "not listed"

    # path arcs enabled, side arcs cut
    for source, target, states in arcs:
        found = listed.get((source, target), [])
        sides = [pin for pin, _ in states[0]] if states else []
        got = sorted((condition_state(c, sides) or "?") if c else "" for _, c in found)
        want = sorted(logic.state_label(dict(s)) for s in states) or [""]
        if any(r for r, _ in found) or got != want:
            raise PathsError(f"{where}: arc {source} -> {target} is {described(source, target)}; the path needs "
                             + (f"it enabled once per state ({', '.join(want)})" if states
                                else "it once, enabled and with no when"))
    for source, target, reasons in side_arcs:
        found = listed.get((source, target), [])
        if not found or any(r != reasons for r, _ in found):
            raise PathsError(f"{where}: side arc {source} -> {target} is {described(source, target)}; it must be "
                             f"disabled by {reasons} alone")
    return figures
