from __future__ import annotations

import itertools
import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<constant>[01])\b|(?P<operator>[!'&*|+^()]))")


class FunctionError(ValueError):
    """A Liberty function or when string that this reader does not take."""


def tokens(text: str) -> list[tuple[str, str]]:
    found, pos = [], 0
    text = text.strip()
    while pos < len(text):
        match = TOKEN.match(text, pos)
        if match is None or match.end() == pos:
            raise FunctionError(f"{text!r}: unreadable at {text[pos:]!r}")
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
        pos = match.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return found


class Expression:
    """A Liberty boolean expression: ! and ' negate, & * and juxtaposition are AND, ^ is XOR, | + are OR."""

    def __init__(self, text: str):
        self.text = text
        self.items = tokens(text)
        if not self.items:
            raise FunctionError(f"{text!r}: empty expression")
        self.pos = 0
        self.tree = self.parse_or()
        if self.pos != len(self.items):
            raise FunctionError(f"{text!r}: unexpected {self.items[self.pos][1]!r}")
        self.names = sorted(self.collect(self.tree))

    # PARSER

    def peek(self):
        return self.items[self.pos] if self.pos < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.pos += 1
        return item

    def parse_or(self):
        node = self.parse_xor()
        while self.peek()[1] in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek()[1] == "^":
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while True:
            kind, value = self.peek()
            if value in ("&", "*"):
                self.take()
            elif not (kind in ("name", "constant") or value in ("!", "(")):
                return node
            node = ("and", node, self.parse_not())

    def parse_not(self):
        if self.peek()[1] == "!":
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value == "1")
        if value == "(":
            node = self.parse_or()
            if self.take()[1] != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parenthesis")
            return node
        raise FunctionError(f"{self.text!r}: unexpected {value!r}")

    def collect(self, node) -> set:
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self.collect(child) for child in node[1:]))

    # EVALUATION

    def __call__(self, values: dict) -> bool:
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values) -> bool:
        operator = node[0]
        if operator == "name":
            if node[1] not in values:
                raise FunctionError(f"{self.text!r}: no value for {node[1]}")
            return bool(values[node[1]])
        if operator == "constant":
            return node[1]
        if operator == "not":
            return not self.evaluate(node[1], values)
        a, b = self.evaluate(node[1], values), self.evaluate(node[2], values)
        return {"and": a and b, "or": a or b, "xor": a != b}[operator]


def sensitizing_states(function: str, inputs: list[str], related: str, sense: str,
                       when: str | None = None) -> list[dict]:
    """Side-input states in which the output follows `related` with the given sense, in binary order
    of the other inputs (first input most significant). A `when` narrows them."""
    if sense not in ("positive_unate", "negative_unate"):
        raise FunctionError(f"timing_sense {sense!r} has no sensitizing states here")
    if related not in inputs:
        raise FunctionError(f"related pin {related} is not an input ({', '.join(inputs)})")
    output = Expression(function)
    narrowing = Expression(when) if when else None
    unknown = [name for name in output.names + (narrowing.names if narrowing else []) if name not in inputs]
    if unknown:
        raise FunctionError(f"{function!r}: {', '.join(unknown)} not among the inputs")
    others = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = output({**side, related: 0}), output({**side, related: 1})
        if (sense == "positive_unate" and (low, high) == (False, True)) or \
                (sense == "negative_unate" and (low, high) == (True, False)):
            if narrowing is None or narrowing({**side, related: 0}) and narrowing({**side, related: 1}):
                states.append(side)
    return states


def arc_states(cell, arc) -> list[dict]:
    """The sensitizing side states of one arc of a model.Cell; never empty."""
    part = f"{cell.name}/{arc.related_pin}->{arc.pin}/{arc.timing_sense}"
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    function = next((pin.function for pin in cell.pins if pin.name == arc.pin), None)
    if not function:
        raise FunctionError(f"{part}: output pin {arc.pin} has no function")
    try:
        states = sensitizing_states(function, inputs, arc.related_pin, arc.timing_sense, arc.when)
    except FunctionError as e:
        raise FunctionError(f"{part}: {e}") from None
    if not states:
        raise FunctionError(f"{part}: no side state sensitizes the arc")
    return states


def condition(side: dict) -> str:
    """A side state as a `when` in the kit's style: !A1&A2, pins in the order of the state."""
    if not side:
        raise FunctionError("a one-input cell has no side state to write as a condition")
    return "&".join(("" if level else "!") + pin for pin, level in side.items())


def state_label(side: dict) -> str:
    """A1=0 A2=1, or 'none' for a one-input cell."""
    return " ".join(f"{pin}={level}" for pin, level in side.items()) or "none"
