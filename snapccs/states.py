from __future__ import annotations

import itertools

from . import logic


def arc_groups(cell, arc) -> list[tuple[dict, str | None]]:
    """The timing groups of one arc as (side state, when). An arc with several sensitizing states is
    written as one conditional group a state, and an arc with one keeps the kit's when."""
    states = logic.arc_states(cell, arc)
    if len(states) == 1:
        return [(states[0], arc.when)]
    return [(side, logic.condition(side)) for side in states]


def part_name(cell: str, arc, when: str | None = None) -> str:
    """A timing group's name in [exclude] parts and in reports: CELL/A->X/sense, and /when for a
    conditional group."""
    name = f"{cell}/{arc.related_pin}->{arc.pin}/{arc.timing_sense}"
    return f"{name}/{when}" if when else name


def condition_state(text: str, sides: list[str]) -> str | None:
    """The label of the one side state in which a written when holds, or None."""
    try:
        expression = logic.Expression(text)
    except logic.FunctionError:
        return None
    if not sides or any(name not in sides for name in expression.names):
        return None
    holds = [dict(zip(sides, levels)) for levels in itertools.product((0, 1), repeat=len(sides))
             if expression(dict(zip(sides, levels)))]
    return logic.state_label(holds[0]) if len(holds) == 1 else None
