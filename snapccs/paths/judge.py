from __future__ import annotations

from dataclasses import dataclass, field

from .cases import PathsError

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima", "lumped_cap")
GATED = ("dmp_ceff_elmore", "ccs_ceff")
GATE_PCT = 10.0                # arrival at every pin against ngspice, for the gated calculators
EDGES = ("rise", "fall")


# SIDE STATES

def worst_over_states(states: list[str], runs: dict) -> dict:
    """Each pin and edge at its latest arrival and its slowest slew over the runs of the given side
    states, the two taken on their own. runs: state label -> pin figures of that run."""
    if sorted(runs) != sorted(states):
        raise PathsError(f"the paths ran {', '.join(runs) or 'no state'}; the arc has {', '.join(states)}")
    names = list(dict.fromkeys(name for figures in runs.values() for name in figures))
    worst = {}
    for name in names:
        for edge in EDGES:
            found = []
            for state in states:
                try:
                    found.append(runs[state][name][edge])
                except KeyError:
                    raise PathsError(f"the run in {state} has no {name} {edge}") from None
            worst.setdefault(name, {})[edge] = {"arrival": max(f["arrival"] for f in found),
                                                "slew": max(f["slew"] for f in found)}
    return worst


@dataclass
class SideRecord:
    port: str
    side: dict                 # the deck's meta["side"]
    runs: dict                 # state -> pin figures


def combine_runs(decks: list, results: list) -> tuple[dict, list]:
    """ngspice figures for the gate and the records of the report. A port that reaches an instance with
    free side ports (an arc with several sensitizing states) has one deck a state, and each of its pins is
    judged on the worst of them; any other port has one deck (meta side None)."""
    if len(decks) != len(results):
        raise PathsError(f"{len(decks)} path decks but {len(results)} results")
    figures, records, by_port = {}, [], {}
    for deck, result in zip(decks, results):
        by_port.setdefault(deck.meta["port"], []).append((deck, result))
    for port, runs in by_port.items():
        side = runs[0][0].meta["side"]
        if side is None:
            if len(runs) != 1:
                raise PathsError(f"{port}: {len(runs)} runs of a path with one state")
            figures.update(runs[0][1]["pins"])
            continue
        labels = [deck.meta["side"]["state"] for deck, _ in runs]
        if len(set(labels)) != len(labels):
            raise PathsError(f"{port}: a side state ran twice ({', '.join(labels)})")
        by_state = {label: result["pins"] for label, (_, result) in zip(labels, runs)}
        figures.update(worst_over_states(side["states"], by_state))
        records.append(SideRecord(port, side, by_state))
    return figures, records


# COMPARISON

@dataclass(frozen=True)
class Row:
    pin: str
    edge: str
    spice_arrival: float       # ns
    sta_arrival: float
    spice_slew: float
    sta_slew: float

    @property
    def arrival_pct(self) -> float:
        return 100.0 * (self.sta_arrival - self.spice_arrival) / abs(self.spice_arrival)

    @property
    def slew_pct(self) -> float:
        return 100.0 * (self.sta_slew - self.spice_slew) / abs(self.spice_slew)


def compare(spice_figures: dict, sta_figures: dict, judged: list[str]) -> list[Row]:
    rows = []
    for pin in judged:
        for edge in EDGES:
            spice, sta = spice_figures[pin][edge], sta_figures[pin][edge]
            if spice["arrival"] == 0.0 or spice["slew"] <= 0.0:
                raise PathsError(f"{pin} {edge}: the ngspice arrival or slew is zero; the pin cannot be judged")
            rows.append(Row(pin, edge, spice["arrival"], sta["arrival"], spice["slew"], sta["slew"]))
    return rows


def worst(rows: list[Row], figure: str) -> Row:
    """The row of largest |figure|; of equal ones, the first in pin and edge order."""
    if not rows:
        raise PathsError("no rows to pick a worst from")
    return max(sorted(rows, key=lambda r: (r.pin, r.edge)), key=lambda r: abs(getattr(r, figure)))


def misses(rows: list[Row], limit_pct: float = GATE_PCT) -> list[Row]:
    return [r for r in rows if not abs(r.arrival_pct) <= limit_pct]


@dataclass
class Outcome:
    calculator: str
    rows: list = field(default_factory=list)
    failure: str | None = None     # an error, warning, crash or unusable output


def verdicts(outcomes: list[Outcome]) -> list[str]:
    """Reasons for make check to fail: any calculator that did not run clean, any gated miss."""
    reasons = []
    for outcome in outcomes:
        if outcome.failure:
            reasons.append(f"{outcome.calculator}: {outcome.failure}")
        elif outcome.calculator in GATED:
            for r in misses(outcome.rows):
                reasons.append(f"{outcome.calculator}: {r.pin} {r.edge} arrival {r.sta_arrival * 1e3:.1f} ps "
                               f"against ngspice {r.spice_arrival * 1e3:.1f} ps ({r.arrival_pct:+.1f} %, "
                               f"limit {GATE_PCT:g} %)")
    return reasons
