from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

# Steps of 2 % through the swing: with 10 % steps the release 2 fit missed its charge row (method notes)
LEVELS = (0.0, 0.005, 0.01, *(round(0.02 * k, 2) for k in range(1, 50)), 0.99, 0.995, 1.0)
LOWER, UPPER = 0.2, 0.8        # the library's slew thresholds
EDGES = ("rise", "fall")
NAMES = {"rise": "fo4_rise", "fall": "fo4_fall"}   # driver_waveform_name of each edge
COMMITTED = Path(__file__).resolve().parent / "decks" / "driver_waveform.toml"
TOLERANCE = 1e-7               # of a slew, after eight significant digits
DIGITS = 8


class WaveformError(ValueError):
    """A driver waveform that is missing, garbled or not a monotonic edge of unit slew."""


def short(x: float) -> float:
    return float(f"{x:.{DIGITS}g}")


# SHAPE

@dataclass(frozen=True)
class Driver:
    """The normalized input edge of every deck: the time at which each edge has covered each share of
    LEVELS of the swing, in slews from the edge's start, where a slew is the 20-80 % time."""
    rise: tuple
    fall: tuple
    made_by: str = ""

    def __post_init__(self):
        for edge in EDGES:
            check_times(getattr(self, edge), edge)

    def times(self, edge: str) -> tuple:
        if edge not in EDGES:
            raise WaveformError(f"edge {edge!r} is not rise or fall")
        return getattr(self, edge)

    def span(self, edge: str) -> float:
        """0-100 % time of the edge, in slews."""
        return self.times(edge)[-1]

    def edge_time(self, slew: float, edge: str = "rise") -> float:
        return self.span(edge) * slew

    def time_at(self, level: float, slew: float, edge: str = "rise") -> float:
        """Time from the edge's start to a share of the swing, by the same straight pieces as the source."""
        return float(np.interp(level, LEVELS, self.times(edge))) * slew

    def pwl(self) -> str:
        """The input source of a deck with parameters td, tw, slew and vdd: up at td, held for tw after
        the rise ends, then down."""
        points = ["0 0"]
        rise, fall = self.rise, self.fall
        for x, level in zip(rise, LEVELS):
            points.append(f"{{td+{x!r}*slew}} {voltage(level, rising=True)}")
        for x, level in zip(fall, LEVELS):
            points.append(f"{{td+{rise[-1]!r}*slew+tw+{x!r}*slew}} {voltage(level, rising=False)}")
        return f"pwl({' '.join(points)})"

    def edge_points(self, edge: str, start: float, slew: float, vdd: float) -> list[tuple[float, float]]:
        """(time, volts) of one edge from start, in the units given."""
        rising = edge == "rise"
        return [(start + x * slew, level_value(level, vdd, rising)) for x, level in zip(self.times(edge), LEVELS)]

    def pwl_values(self, td: float, tw: float, slew: float, vdd: float) -> list[float]:
        """pwl()'s numbers as ngspice's numparam computes them: products first, sums from the left."""
        points = self.edge_points("rise", td, slew, vdd)
        points += self.edge_points("fall", td + self.rise[-1] * slew + tw, slew, vdd)
        return [0.0, 0.0] + [v for point in points for v in point]

    def liberty_rows(self, slews: list[float], edge: str) -> list[list[float]]:
        """normalized_driver_waveform values: time at each of LEVELS for each index slew."""
        return [[x * s for x in self.times(edge)] for s in slews]


def voltage(level: float, rising: bool) -> str:
    share = level if rising else short(1.0 - level)
    if share == 0.0:
        return "0"
    if share == 1.0:
        return "{vdd}"
    return f"{{{share!r}*vdd}}"


def level_value(level: float, vdd: float, rising: bool) -> float:
    share = level if rising else short(1.0 - level)
    return 0.0 if share == 0.0 else vdd if share == 1.0 else share * vdd


def check_times(times, edge: str) -> tuple:
    try:
        x = tuple(float(v) for v in times)
    except (TypeError, ValueError):
        raise WaveformError(f"{edge}: times {times!r} are not numbers") from None
    if len(x) != len(LEVELS):
        raise WaveformError(f"{edge}: {len(x)} times for {len(LEVELS)} levels")
    if not all(np.isfinite(x)) or x[0] != 0.0 or any(b <= a for a, b in zip(x, x[1:])):
        raise WaveformError(f"{edge}: times must start at 0 and increase strictly, not {list(x)}")
    unit = x[LEVELS.index(UPPER)] - x[LEVELS.index(LOWER)]
    if not abs(unit - 1.0) <= TOLERANCE:
        raise WaveformError(f"{edge}: the {LOWER:g}-{UPPER:g} time is {unit:.9g} slews, not 1")
    return x


# FILE

def read(path: Path = COMMITTED) -> Driver:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise WaveformError(f"{path}: {e}") from e
    levels = data.get("levels")
    if levels is None or [float(v) for v in levels] != list(LEVELS):
        raise WaveformError(f"{path}: levels {levels!r} are not {list(LEVELS)}")
    try:
        return Driver(rise=tuple(data["rise"]), fall=tuple(data["fall"]), made_by=str(data.get("made_by", "")))
    except KeyError as e:
        raise WaveformError(f"{path}: no {e.args[0]} times") from None
    except WaveformError as e:
        raise WaveformError(f"{path}: {e}") from None


def text(driver: Driver, note: str) -> str:
    row = lambda values: "[" + ", ".join(f"{v!r}" for v in values) + "]"
    return "\n".join([f"# {line}" for line in note.splitlines()] + [
        f'made_by = "{driver.made_by}"',
        f"levels = {row(LEVELS)}",
        f"rise = {row(driver.rise)}",
        f"fall = {row(driver.fall)}", ""])


_loaded: Driver | None = None


def driver() -> Driver:
    """The committed driver waveform, read once."""
    global _loaded
    if _loaded is None:
        _loaded = read(COMMITTED)
    return _loaded


# MEASUREMENT

def shape(t, v, vdd: float, edge: str, window=None) -> tuple:
    """The normalized times of one edge of v in window: each level's crossing nearest the 50 % one
    (the last before it, the first after it), the 0 and 100 % ends extended straight from the two
    levels next to them, in slews from the 0 % end."""
    if edge not in EDGES:
        raise WaveformError(f"edge {edge!r} is not rise or fall")
    t0, t1 = (None, None) if window is None else window
    half = measure.last_crossing(t, v, 0.5 * vdd, edge, t0, t1)
    found = {}
    for level in LEVELS[1:-1]:
        volts = (level if edge == "rise" else 1.0 - level) * vdd
        if level < 0.5:
            found[level] = measure.last_crossing(t, v, volts, edge, t0, half)
        elif level > 0.5:
            found[level] = measure.first_crossing(t, v, volts, edge, half, t1)
        else:
            found[level] = half
    first, second, last, before = LEVELS[1], LEVELS[2], LEVELS[-2], LEVELS[-3]
    found[0.0] = found[first] - (found[second] - found[first]) * first / (second - first)
    found[1.0] = found[last] + (found[last] - found[before]) * (1.0 - last) / (last - before)
    times = np.array([found[level] for level in LEVELS])
    slew = found[UPPER] - found[LOWER]
    x = tuple(short(v) for v in (times - times[0]) / slew)
    return check_times(x, edge)


# GENERATOR

CHAIN_CELL = "sky130_fd_sc_hd__inv_1"
CHAIN_STAGES = 5
CHAIN_MEASURED = 3             # stage whose input edges are measured
CHAIN_SLEW = 0.1               # ns, the straight ramp into the first stage
CHAIN_START = 0.1              # ns, the ramp's start
CHAIN_HOLD = 2.0               # ns
CHAIN_TMAX = 0.0005            # ns
# Write part of the measured edge only: all of it puts the extracted kit median past its 10 %, and a
# straight ramp puts the timed chains past theirs.
CHAIN_SHARE = 0.6              # of the chain's edge in the written one, the rest a straight ramp


def measure_chain(t, v, vdd: float, made_by: str) -> Driver:
    """The edges at the chain's saved input of the measured stage (t in ns). An odd count of inverters
    before it makes its first edge fall."""
    t = np.asarray(t)
    middle = CHAIN_START + CHAIN_SLEW / 0.6 + CHAIN_HOLD
    first, second = ("fall", "rise") if (CHAIN_MEASURED - 1) % 2 else ("rise", "fall")
    edges = {first: shape(t, v, vdd, first, (0.0, middle)), second: shape(t, v, vdd, second, (middle, t[-1]))}
    return Driver(rise=edges["rise"], fall=edges["fall"], made_by=made_by)


def blended(measured: Driver, share: float = CHAIN_SHARE) -> Driver:
    """At each level, share of the measured edge's time and the rest of a straight ramp's, scaled to a
    20-80 % time of one slew again."""
    if not 0.0 <= share <= 1.0:
        raise WaveformError(f"share {share!r} is not between 0 and 1")
    if share == 1.0:
        return measured
    straight = np.array(LEVELS) / (UPPER - LOWER)
    edges = {}
    for edge in EDGES:
        mixed = share * np.array(measured.times(edge)) + (1.0 - share) * straight
        unit = mixed[LEVELS.index(UPPER)] - mixed[LEVELS.index(LOWER)]
        edges[edge] = tuple(short(x) for x in (mixed - mixed[0]) / unit)
    return Driver(rise=edges["rise"], fall=edges["fall"], made_by=measured.made_by)
