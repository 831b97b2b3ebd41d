from __future__ import annotations

import math
import re
from dataclasses import dataclass

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
INLINE_COMMENT = re.compile(r"\s[$;].*$")
OPTIONS = (".option", ".options", ".opt")
MULTIPLIERS = ("m", "mult", "nf")
TOLERANCE = 1e-6                # relative, on W and L
INTERNAL = "internal"
ELEMENTS = {"r": "resistor", "m": "MOSFET", "d": "diode", "l": "inductor", "k": "coupling", "q": "bipolar",
            "v": "voltage source", "i": "current source", "e": "controlled source", "g": "controlled source"}


class NetlistError(ValueError):
    """A SPICE netlist, or one subcircuit of it, that this reader does not take."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float                # metres
    length: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float                # farads


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Capacitor, ...]
    scale: float                # metres per geometry unit


# READING

def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Joins + continuations and drops comments and blank lines; each line keeps its first line number."""
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = INLINE_COMMENT.sub("", line).strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+") and lines:
            first, previous = lines[-1]
            lines[-1] = (first, f"{previous} {line[1:].strip()}".strip())
        elif line:
            lines.append((number, line))
    return lines


def netlist_scale(lines: list[tuple[int, str]], cell: str) -> float | None:
    found: dict[float, int] = {}
    for number, line in lines:
        words = line.split()
        if words[0].lower() not in OPTIONS:
            continue
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() != "scale":
                continue
            try:
                scale = spice_number(value)
            except ValueError as e:
                raise NetlistError(f"{cell} line {number}: {e}: {line}") from None
            if not scale > 0:
                raise NetlistError(f"{cell} line {number}: scale must be positive: {line}")
            found.setdefault(scale, number)
    if len(found) > 1:
        where = ", ".join(f"{scale:g} at line {number}" for scale, number in found.items())
        raise NetlistError(f"{cell}: the netlist sets more than one scale ({where})")
    return next(iter(found), None)


def transistor(words: list[str], scale: float) -> Device:
    count = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    if count != 5:
        raise ValueError(f"expected four nets and a model before the parameters, found {count} words")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"{word!r} is not a key=value parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} parameter")

    # Merged or multi-finger devices would need their own counting, so any multiplier but 1 is refused.
    for key in MULTIPLIERS:
        if key in parameters and spice_number(parameters[key]) != 1:
            raise ValueError(f"{key}={parameters[key]} is not read (only single devices are)")

    drain, gate, source, body, model = words[1:6]
    return Device(words[0], model, drain, gate, source, body,
                  spice_number(parameters["w"]) * scale, spice_number(parameters["l"]) * scale)


def capacitor(words: list[str]) -> Capacitor:
    if len(words) != 4:
        raise ValueError("expected two nodes and a value")
    return Capacitor(words[0], words[1], words[2], spice_number(words[3]))


def read_subckt(text: str, cell: str, default_scale: float) -> Subckt:
    """The subcircuit `cell` of a SPICE netlist. Geometry is taken in metres, as its SPICE number times
    the netlist's own .option scale, or times default_scale when the netlist sets none."""
    if default_scale is None or not math.isfinite(default_scale) or not default_scale > 0:
        raise NetlistError(f"{cell}: default scale {default_scale!r} must be a positive number")
    lines = logical_lines(text)
    scale = netlist_scale(lines, cell) or default_scale

    # subckt card
    starts = [index for index, (_, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if not starts:
        raise NetlistError(f"{cell}: no .subckt {cell} in the netlist")
    if len(starts) > 1:
        raise NetlistError(f"{cell}: .subckt {cell} at lines "
                           + " and ".join(str(lines[index][0]) for index in starts))
    start_number, card = lines[starts[0]]
    ports = tuple(word for word in card.split()[2:] if "=" not in word and word.lower() != "params:")

    # elements
    devices, capacitors = [], []
    for number, line in lines[starts[0] + 1:]:
        words = line.split()
        head = words[0].lower()
        if head == ".ends":
            break
        try:
            if head in OPTIONS:
                continue
            if head.startswith("."):
                raise ValueError(f"cannot read a {words[0]} card here")
            if head[0] == "x":
                devices.append(transistor(words, scale))
            elif head[0] == "c":
                capacitors.append(capacitor(words))
            else:
                kind = f" ({ELEMENTS[head[0]]})" if head[0] in ELEMENTS else ""
                raise ValueError(f"cannot read element {words[0]}{kind}, only X transistors and C capacitors")
        except ValueError as e:
            raise NetlistError(f"{cell} line {number}: {e}: {line}") from None
    else:
        raise NetlistError(f"{cell}: no .ends after .subckt at line {start_number}")

    return Subckt(cell, ports, tuple(devices), tuple(capacitors), scale)


# COMPARISON

def signature(device: Device, ports: tuple[str, ...]) -> tuple:
    def net(name: str) -> str:
        return name if name in ports else INTERNAL

    return (device.model, net(device.gate), tuple(sorted((net(device.drain), net(device.source)))),
            net(device.body))


def matches(one: Device, one_ports: tuple[str, ...], other: Device, other_ports: tuple[str, ...]) -> bool:
    return (signature(one, one_ports) == signature(other, other_ports)
            and math.isclose(one.width, other.width, rel_tol=TOLERANCE)
            and math.isclose(one.length, other.length, rel_tol=TOLERANCE))


def describe(device: Device, ports: tuple[str, ...]) -> str:
    model, gate, (first, second), body = signature(device, ports)
    return (f"{device.name} {model} W={device.width * 1e6:g}u L={device.length * 1e6:g}u "
            f"(gate {gate}, drain/source {first}/{second}, body {body})")


def compare(kit: Subckt, extracted: Subckt) -> list[str]:
    """Every difference in ports and transistors between the kit's netlist and an extraction, one a line."""
    problems = []
    if kit.ports != extracted.ports:
        problems.append(f"ports differ: kit {' '.join(kit.ports)}, extraction {' '.join(extracted.ports)}")
    if len(kit.devices) != len(extracted.devices):
        problems.append(f"{len(kit.devices)} devices in the kit, {len(extracted.devices)} in the extraction")

    # Devices are matched as a multiset with internal nets anonymous. Connectivity inside the cell is not
    # traced, so two internal nets swapped between devices still match.
    unmatched = list(extracted.devices)
    for device in kit.devices:
        index = next((index for index, other in enumerate(unmatched)
                      if matches(device, kit.ports, other, extracted.ports)), None)
        if index is None:
            problems.append(f"kit device {describe(device, kit.ports)} is missing from the extraction")
        else:
            del unmatched[index]
    for device in unmatched:
        problems.append(f"extracted device {describe(device, extracted.ports)} is not in the kit")
    return problems


# PORT CAPACITANCE

def port_capacitance(subckt: Subckt) -> dict[str, float]:
    """Farads on each port net, in port order. A capacitor between two ports counts on both."""
    totals = dict.fromkeys(subckt.ports, 0.0)
    for item in subckt.capacitors:
        if item.first == item.second:
            continue
        for node in (item.first, item.second):
            if node in totals:
                totals[node] += item.value
    return totals
