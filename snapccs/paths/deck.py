from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import decks, logic, measure
from ..reduce import windows
from ..spice import SpiceError
from .cases import Design, PathsError, arc_of, side_states

TW_NS = 3.0                    # input held high at least this long
TMAX_NS = 0.001                # largest step within 0.5 % of a fifth of it
SETTLE_TOL = 1e-3              # every pin settled within 0.1 % of the swing at each window's end


@dataclass
class PinInfo:
    name: str                  # d1/X, as OpenSTA names it
    node: str
    inverted: bool             # edge at the pin opposite to the input port's
    output: bool
    net: str


@dataclass
class Stop:
    instance: str
    cell: str
    related: str
    output: str
    sense: str
    sides: dict                # side pin -> its side port
    states: list = field(default_factory=list)    # sensitizing side states, held by cases when only one

    @property
    def held(self) -> bool:
        return len(self.states) == 1


def spef_node(name: str) -> str:
    """d1:X (an instance pin) or n1:2 (a wire node) as an ngspice node."""
    return name.replace(":", "_").lower()


# DESIGN WALK

def walk(design: Design, port: str, cell_of) -> tuple[list[PinInfo], list[Stop]]:
    """The pins and cell arcs reached from one input port, in breadth-first order."""
    sinks = {}                 # net -> [(instance, pin)]
    for name, (_, connections) in design.instances.items():
        for pin, net in connections.items():
            sinks.setdefault(net, []).append((name, pin))

    def node_of(instance, pin, net):
        return f"{instance}_{pin}".lower() if net in design.parasitics else net.lower()

    pins, stops, seen, frontier = [], [], set(), [(port, False)]
    while frontier:
        net, inverted = frontier.pop(0)
        for instance, pin in sinks.get(net, []):
            cell_name, connections = design.instances[instance]
            cell = cell_of(cell_name)
            if instance in seen or pin not in cell.inputs:
                continue
            seen.add(instance)
            try:
                related, output, sense = arc_of(cell, pin)
            except PathsError as e:
                raise PathsError(f"{instance}: {e}") from None
            sides = {}
            states = side_states(cell, related) if len(cell.inputs) > 1 else []
            for side in cell.inputs:
                if side == related:
                    continue
                held = connections.get(side) in design.cases
                if connections.get(side) not in design.side_ports:
                    raise PathsError(f"{instance}: input {side} of {cell_name} is neither on the path from {port} "
                                     "nor on a side port")
                if held and len(states) > 1:
                    raise PathsError(f"{instance}: {side} is held by set_case_analysis, but {related}->{output} "
                                     f"has {len(states)} sensitizing states; its side ports must be left free")
                if not held and len(states) == 1:
                    raise PathsError(f"{instance}: {side} is free, but {related}->{output} has one sensitizing "
                                     "state; set_case_analysis must hold it there")
                if held and design.cases[connections[side]] != states[0][side]:
                    raise PathsError(f"{instance}: {side} is held at {design.cases[connections[side]]}, but "
                                     f"{related}->{output} is sensitized at {side}={states[0][side]}")
                if design.disabled.get(instance, {}).get(side) != output:
                    raise PathsError(f"{instance}: no set_disable_timing -from {side} -to {output}")
                sides[side] = connections[side]
            output_net = connections[output]
            flips = sense == "negative_unate"
            pins.append(PinInfo(f"{instance}/{related}", node_of(instance, related, net), inverted, False, net))
            pins.append(PinInfo(f"{instance}/{output}", node_of(instance, output, output_net), inverted != flips,
                                True, output_net))
            stops.append(Stop(instance, cell_name, related, output, sense, sides, states))
            frontier.append((output_net, inverted != flips))
    if not pins:
        raise PathsError(f"input {port} drives no cell")
    # any number held by set_case_analysis; one at most left free, as the path runs once per its state
    free = [s.instance for s in stops if s.sides and not s.held]
    if len(free) > 1:
        raise PathsError(f"input {port} reaches {len(free)} multi-input instances at an arc with several "
                         f"sensitizing states ({', '.join(free)}); a path may hold one at most")
    return pins, stops


def downstream(pins: list[PinInfo], design: Design, stop: Stop) -> list[str]:
    """The pins the stop's output reaches, its own output pin first."""
    nets, found = {design.instances[stop.instance][1][stop.output]}, []
    for pin in pins:
        if pin.net in nets:
            found.append(pin.name)
            if pin.output:
                continue
            instance = pin.name.split("/")[0]
            nets.add(next(q.net for q in pins if q.output and q.name.startswith(f"{instance}/")))
    return found


# NGSPICE DECK

def path_deck(design: Design, port: str, kit, header_corner: str, corner, flavour: str = "plain",
              state: dict | None = None, netlist=None, models: Path | str = "") -> decks.Deck:
    """The ngspice deck of the cells and wires reached from one input port. state holds the side pins
    of the path's instance with free side ports (an arc with several sensitizing states) at 0 or 1; by
    default at its first sensitizing state. The side pins of the other multi-input instances are at the
    one state set_case_analysis holds. One DC source drives each side net. netlist gives a cell's ports
    and subcircuit in the flavour (by default the kit's plain SPICE)."""
    cells, netlists = {}, {}

    def cell_of(name):
        if name not in cells:
            cells[name] = kit.cell(header_corner, name)
            netlists[name] = (netlist or kit.netlist)(name)
        return cells[name]

    pins, stops = walk(design, port, cell_of)
    nodes_of = {p.name: p.node for p in pins}

    # instances and side sources
    lines, levels_of, side = [], {}, None          # side net -> its level
    for stop in stops:
        ports, _ = netlists[stop.cell]
        connections = {pin: net.lower() for pin, net in stop.sides.items()}
        connections |= {pin: nodes_of[f"{stop.instance}/{pin}"] for pin in (stop.related, stop.output)}
        try:
            nodes = decks.port_nodes(ports, decks.supply_nodes(cells[stop.cell]), connections,
                                     f"{stop.instance} ({stop.cell})")
        except SpiceError as e:
            raise PathsError(str(e)) from None
        lines.append(f"x{stop.instance.lower()} {' '.join(nodes)} {stop.cell}")
        if not stop.sides:
            continue
        levels = stop.states[0] if stop.held or state is None else state
        if sorted(levels) != sorted(stop.sides) or any(v not in (0, 1) for v in levels.values()):
            raise PathsError(f"{stop.instance}: side levels {levels} do not cover {', '.join(stop.sides)} "
                             "with 0 or 1")
        for pin, net in stop.sides.items():
            if levels_of.setdefault(net.lower(), levels[pin]) != levels[pin]:
                raise PathsError(f"{stop.instance}: side net {net} is wanted at both 0 and 1")
        if not stop.held:
            output = next(p for p in pins if p.name == f"{stop.instance}/{stop.output}")
            side = {"instance": stop.instance, "cell": stop.cell, "related": stop.related, "output": stop.output,
                    "sense": stop.sense, "net": output.net, "inverted": output.inverted,
                    "state": logic.state_label({pin: levels[pin] for pin in stop.sides}),
                    "states": [logic.state_label(s) for s in stop.states],
                    "downstream": downstream(pins, design, stop)}
    if state is not None and side is None:
        raise PathsError(f"input {port}: side levels {state} given, but no instance on the path has free side "
                         "ports")
    sources = [f"vside_{net} {net} 0 {level * corner.vdd:g}" for net, level in levels_of.items()]

    # wires and loads
    parasitics, loads = [], []
    for net in sorted({p.net for p in pins}):
        entry = design.parasitics.get(net)
        if entry is None:
            continue
        for k, (node, ff) in enumerate(entry["caps"], start=1):
            parasitics.append(f"c{net.lower()}_{k} {spef_node(node)} 0 {ff:g}f")
        for k, (a, b, ohm) in enumerate(entry["res"], start=1):
            parasitics.append(f"r{net.lower()}_{k} {spef_node(a)} {spef_node(b)} {ohm:g}")
    for p in pins:
        # at the port's own node: the net's name, and in the SPEF the port's node where the net has a wire
        if p.output and p.net in design.loads:
            loads.append(f"cload_{p.net.lower()} {spef_node(p.net)} 0 {design.loads[p.net]:g}p")

    label = f"{port} {side['state']}" if side else port
    saves = tuple(dict.fromkeys(f"v({p.node})" for p in pins))
    text = decks.render_path_deck(
        name=f"input {label}", corner=corner,
        netlists=[netlists[c][1] for c in sorted(netlists)], port=port, sides=sources, instances=lines,
        parasitics=parasitics, loads=loads, saves=saves)
    first = pins[1]
    meta = {"pins": [(p.name, p.node, p.inverted, p.output) for p in pins], "port": port,
            "arcs": [(f"{t.instance}/{t.related}", f"{t.instance}/{t.output}",
                      () if t.held or not t.sides else tuple(tuple(s.items()) for s in t.states)) for t in stops],
            "side_pins": [f"{t.instance}/{pin}" for t in stops for pin in t.sides],
            "side_arcs": [(f"{t.instance}/{pin}", f"{t.instance}/{t.output}",
                           "constant,constraint" if t.held else "constraint") for t in stops for pin in t.sides],
            "side": side}
    return decks.Deck(cell=f"paths {label}", flavour=flavour, corner=corner.name, text=text, input_node=port.lower(),
                      output_node=first.node, in_dir="rise", out_first="fall" if first.inverted else "rise",
                      vdd=corner.vdd, saves=saves, meta=meta, models=str(models))


def path_decks(design: Design, port: str, kit, header_corner: str, corner, flavour: str = "plain",
               netlist=None, models: Path | str = "") -> list:
    """One deck of the path from port, or one per sensitizing state of its instance with free side ports."""
    first = path_deck(design, port, kit, header_corner, corner, flavour, netlist=netlist, models=models)
    side = first.meta["side"]
    if side is None:
        return [first]
    states = side_states(kit.cell(header_corner, side["cell"]), side["related"])
    return [first] + [path_deck(design, port, kit, header_corner, corner, flavour, state, netlist, models)
                      for state in states[1:]]


def path_point(slew: float, step: float = TMAX_NS) -> decks.Point:
    tw = TW_NS + 4 * slew
    tstop = decks.TD + decks.edge_time(slew, "rise") + decks.edge_time(slew, "fall") + 2 * tw
    return decks.Point(slew=slew, load=0.0, tw=tw, tstop=float(f"{tstop:.6g}"), tmax=step, kind="paths")


# REDUCTION

def reduce_path(deck, point, t, vectors, meas, thresholds: dict) -> dict:
    """Arrival and slew at every pin of one path, for both input edges, keyed by the pin's own edge."""
    t = np.asarray(t) * 1e9
    volts = dict(zip(deck.saves, vectors))
    vdd = deck.vdd
    source = volts[f"v({deck.input_node})"]
    figures: dict = {}
    for (t0, t1), in_dir in zip(windows(point, t), ("rise", "fall")):
        t_in = measure.last_crossing(t, source, thresholds[f"input_threshold_pct_{in_dir}"] / 100 * vdd, in_dir,
                                     t0, t1)
        for name, node, inverted, output in deck.meta["pins"]:
            edge = in_dir if not inverted else ("fall" if in_dir == "rise" else "rise")
            v = volts[f"v({node})"]
            measure.require_settled(t, v, vdd if edge == "rise" else 0.0, vdd, tol=SETTLE_TOL, t_end=t1)
            pct = thresholds[f"{'output' if output else 'input'}_threshold_pct_{edge}"]
            t_pin = measure.last_crossing(t, v, pct / 100 * vdd, edge, t0, t1)
            slew = measure.slew(t, v, vdd, edge, lower_pct=thresholds[f"slew_lower_threshold_pct_{edge}"],
                                upper_pct=thresholds[f"slew_upper_threshold_pct_{edge}"],
                                derate=thresholds["slew_derate_from_library"], window=(t0, t1))
            figures.setdefault(name, {})[edge] = {"arrival": float(t_pin - t_in), "slew": float(slew)}
    return {"pins": figures, "trantime": meas.get("trantime", 0.0)}
