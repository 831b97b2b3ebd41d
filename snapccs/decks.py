from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import waveform
from .spice import SpiceError

DECKS = Path(__file__).resolve().parent / "decks"
TD = 0.02               # ns, start of the input edge


def edge_time(slew: float, edge: str = "rise") -> float:
    """The 0-100 % time of the driver waveform's edge whose 20-80 % transition is slew."""
    return waveform.driver().edge_time(slew, edge)


def input_source() -> str:
    """The input source of every deck: the driver waveform up at td, held for tw, then down."""
    return waveform.driver().pwl()


def vt_lines(vdd: float, temp: float) -> list[str]:
    """The .control lines that move an arc deck's supply and temperature, before a reset."""
    return [f"alterparam vdd={vdd:.6g}", f"alterparam tval={temp:.6g}"]


@dataclass(frozen=True)
class Point:
    """One transient, in which the input rises at td, is held high for tw and falls. Both output edges
    are measured. A point with vdd and temp runs at that (V, T) point instead of the deck's own."""
    slew: float            # ns, 20-80 % input transition
    load: float            # pF
    tw: float              # ns, input held high
    tstop: float           # ns
    tmax: float            # ns, maximum step
    kind: str = "arc"      # arc, calib, pin or paths
    vdd: float | None = None    # V
    temp: float | None = None   # C

    def __post_init__(self):
        if (self.vdd is None) != (self.temp is None):
            raise ValueError(f"a point names vdd {self.vdd} and temp {self.temp}: both or neither")

    def supply(self, deck: "Deck") -> float:
        return deck.vdd if self.vdd is None else self.vdd

    def vt_lines(self) -> list[str]:
        return [] if self.vdd is None else vt_lines(self.vdd, self.temp)

    def lines(self) -> list[str]:
        """The point's .control lines, without the wrdata path, which is not part of the cache key."""
        tran = f"tran {self.tmax:.6g}n {self.tstop:.6g}n 0 {self.tmax:.6g}n"
        if self.kind == "paths":
            return [f"alterparam slew={self.slew:.6g}n", f"alterparam tw={self.tw:.6g}n", "reset", tran]
        return [
            f"alterparam slew={self.slew:.6g}n",
            f"alterparam cl={self.load:.6g}p",
            f"alterparam tw={self.tw:.6g}n",
            *self.vt_lines(),
            "reset",
            tran,
        ]

    def pipe_lines(self, deck: "Deck", state: tuple | None = None) -> list[str]:
        """The same transient for a live process, with the element values of lines() set by alter.
        state is the (vdd, temp) the process was last reset to, None for the deck's own; a point at
        another (V, T) point resets the process there first.

        numparam reads each number of lines() exactly, scales it by its suffix, evaluates the input
        source's expressions and writes every result back as "% 23.15e" text for the element parser.
        alter with a bracketed vector goes through that parser too, so the values are computed here in
        numparam's order and formatted the same way, which makes the circuit bit for bit the one a reset
        would build.
        """
        out = []
        wanted = None if self.vdd is None else (self.vdd, self.temp)
        if wanted != state:
            if wanted is None:
                if deck.temp is None:
                    raise ValueError(f"{deck.cell}: the deck names no temperature to return to")
                out += [*vt_lines(deck.vdd, deck.temp), "reset"]
            else:
                out += [*self.vt_lines(), "reset"]
        td = float(f"{TD:g}") * 1e-9
        vdd = float(f"{self.supply(deck):.6g}")
        slew = float(f"{self.slew:.6g}") * 1e-9
        tw = float(f"{self.tw:.6g}") * 1e-9
        source = waveform.driver().pwl_values(td, tw, slew, vdd)
        out.append(f"alter @vin[pwl] = [ {' '.join(f'{v:.15e}' for v in source)} ]")
        if self.kind != "paths":
            out.append(f"alter @cload[capacitance] = [ {float(f'{self.load:.6g}') * 1e-12:.15e} ]")
        out.append(f"tran {self.tmax:.6g}n {self.tstop:.6g}n 0 {self.tmax:.6g}n")
        return out

    def describe(self) -> str:
        at = "" if self.vdd is None else f" at {self.vdd:g} V, {self.temp:g} C"
        if self.kind == "paths":
            return f"path, input slew {self.slew:g} ns{at}"
        return f"slew {self.slew:g} ns, load {self.load:g} pF{at}"


@dataclass
class Deck:
    """A cell's base deck for one arc and side state, rendered from arc.sp."""
    cell: str
    flavour: str
    corner: str
    text: str              # models from $MODELS, project paths relative
    input_node: str        # driven by the input source
    output_node: str       # first output measured
    in_dir: str            # always rise
    out_first: str         # output edge of the input rise
    vdd: float
    saves: tuple = ("v(a_in)", "v(y_out)", "i(vload)", "i(vin)")   # wrdata columns, in order
    meas: tuple = ()       # run after each tran, for the reducer; {vth} is half the point's supply
    meta: dict = field(default_factory=dict)
    models: str = ""       # folder of $MODELS, not in the cache key
    temp: float | None = None   # C, where the deck takes its temperature from the parameter tval


def supply_nodes(cell) -> dict[str, str]:
    """Each pg_pin of a kit cell on the deck's vdd or vss node."""
    return {pg.name: "vdd" if pg.pg_type in ("primary_power", "nwell") else "vss" for pg in cell.pg_pins}


def port_nodes(ports: list[str], supplies: dict[str, str], connections: dict[str, str], where: str) -> list[str]:
    """The node of each subcircuit port in order, from supplies or else from connections. A port in
    neither raises SpiceError."""
    nodes = []
    for port in ports:
        if port in supplies:
            nodes.append(supplies[port])
        elif port in connections:
            nodes.append(connections[port])
        else:
            raise SpiceError(f"{where}: port {port} is neither supply nor connected")
    return nodes


def render_arc_deck(*, cell: str, flavour: str, corner, models: Path, netlist_text: str,
                    ports: list[str], related: str, pin: str, sense: str, side: dict[str, int],
                    supplies: dict[str, str]) -> Deck:
    """The deck of one arc in one side state, from arc.sp. supplies maps a port to 'vdd' or 'vss', and
    side maps every other input to 0 or 1."""
    if sense not in ("positive_unate", "negative_unate"):
        raise SpiceError(f"{cell}: timing_sense {sense!r} is not built")
    connections = {related: "a_in", pin: "y_out", **{p: f"s_{p.lower()}" for p in side}}
    nodes = port_nodes(ports, supplies, connections, cell)
    source = f"vin a_in 0 {input_source()}"
    if any(level not in (0, 1) for level in side.values()):
        raise SpiceError(f"{cell}: side levels {side} must be 0 or 1")
    side_sources = "\n".join(f"vside_{p.lower()} s_{p.lower()} 0 {'{vdd}' if level else 0}"
                             for p, level in sorted(side.items()))
    template = (DECKS / "arc.sp").read_text()
    text = template.format(
        cell=cell, corner=corner.name, process=corner.process,
        temp=f"{corner.temp:g}", td=f"{TD:g}", netlist=netlist_text.strip(), vdd=f"{corner.vdd:g}", slew0="0.1n",
        tw0="1n", cl0="1f", input_source=source, side_sources=side_sources,
        ports=" ".join(nodes), out="y_out",
        saves="v(a_in) v(y_out) i(vload) i(vin)")
    out_first = "rise" if sense == "positive_unate" else "fall"
    out_second = "rise" if out_first == "fall" else "fall"
    # Fix the meas threshold at 50 % of vdd, because the kit reader refuses any other delay threshold.
    # The meas results cross-check the delays of reduce.py.
    meas = (f"meas tran m_first trig v(a_in) val={{vth}} rise=1 targ v(y_out) val={{vth}} {out_first}=1",
            f"meas tran m_second trig v(a_in) val={{vth}} fall=1 targ v(y_out) val={{vth}} {out_second}=1")
    return Deck(cell=cell, flavour=flavour, corner=corner.name, text=text, input_node="a_in", output_node="y_out",
                in_dir="rise", out_first=out_first, vdd=corner.vdd, meas=meas, meta={"side": dict(side)},
                models=str(models), temp=corner.temp)


def render_pin_deck(arc_deck: Deck, *, corner, netlist_text: str, ports: list[str], related: str, pin: str,
                    side: dict[str, int], supplies: dict[str, str], resistance: float) -> Deck:
    """The deck of one arc's input pin driven through resistance (ohm) from the input source, in one
    side state, from pin.sp. The saves are the source, the pin, the output and the source's current."""
    connections = {related: "a_in", pin: "y_out", **{p: f"s_{p.lower()}" for p in side}}
    nodes = port_nodes(ports, supplies, connections, arc_deck.cell)
    side_sources = "\n".join(f"vside_{p.lower()} s_{p.lower()} 0 {level * corner.vdd:.6g}"
                             for p, level in sorted(side.items()))
    saves = ("v(a_src)", "v(a_in)", "v(y_out)", "i(vin)")
    text = (DECKS / "pin.sp").read_text().format(
        cell=arc_deck.cell, corner=corner.name, process=corner.process, pin=related,
        resistance=f"{resistance:.6g}", temp=f"{corner.temp:g}", td=f"{TD:g}", netlist=netlist_text.strip(),
        vdd=f"{corner.vdd:g}", slew0="0.1n", tw0="1n", cl0="1f", source=input_source(), side_sources=side_sources,
        ports=" ".join(nodes), out="y_out", saves=" ".join(saves))
    return Deck(cell=arc_deck.cell, flavour=arc_deck.flavour, corner=corner.name, text=text, input_node="a_in",
                output_node="y_out", in_dir="rise", out_first=arc_deck.out_first, vdd=corner.vdd, saves=saves,
                meta={"side": dict(side), "resistance": resistance}, models=arc_deck.models)


def render_path_deck(*, name: str, corner, netlists: list[str], port: str, sides: list[str],
                     instances: list[str], parasitics: list[str], loads: list[str], saves: tuple) -> str:
    """The text of one timed-path deck, from paths.sp. netlists holds each cell's subcircuit once."""
    template = (DECKS / "paths.sp").read_text()
    return template.format(
        name=name, corner=corner.name, process=corner.process, temp=f"{corner.temp:g}",
        netlists="\n".join(text.strip() for text in netlists), vdd=f"{corner.vdd:g}", slew0="0.1n", tw0="1n",
        td=f"{TD:g}", input=port.lower(), source=input_source(), sides="\n".join(sides), instances="\n".join(instances),
        parasitics="\n".join(parasitics), loads="\n".join(loads), saves=" ".join(saves))


def render_driver_deck(*, ports: list[str], netlist_text: str, corner, models: Path,
                       supplies: dict[str, str]) -> str:
    """The fanout-of-four chain of waveform.CHAIN_CELL that the input edge is measured in, from
    driver.sp. models is the folder of the section files."""
    cell = waveform.CHAIN_CELL
    signals = [p for p in ports if p not in supplies]
    if len(signals) != 2:
        raise SpiceError(f"{cell} has signal ports {signals}; the chain needs an input and an output")
    lines = []
    for k in range(1, waveform.CHAIN_STAGES + 1):
        stage = port_nodes(ports, supplies, dict(zip(signals, (f"n{k - 1}", f"n{k}"))), cell)
        lines.append(f"xs{k} {' '.join(stage)} {cell}")
        for m in range(1, 4):
            copy = port_nodes(ports, supplies, dict(zip(signals, (f"n{k}", f"o{k}_{m}"))), cell)
            lines.append(f"xc{k}_{m} {' '.join(copy)} {cell}")
    ramp = waveform.CHAIN_SLEW / 0.6
    start, hold = waveform.CHAIN_START, waveform.CHAIN_HOLD
    return (DECKS / "driver.sp").read_text().format(
        cell=cell, corner=corner.name, measured=waveform.CHAIN_MEASURED, models=models, process=corner.process,
        temp=f"{corner.temp:g}", netlist=netlist_text.strip(), vdd=f"{corner.vdd:g}", td=f"{start:g}",
        up=f"{start + ramp:.6g}", hold=f"{start + ramp + hold:.6g}", down=f"{start + 2 * ramp + hold:.6g}",
        stages="\n".join(lines), node=waveform.CHAIN_MEASURED - 1, tmax=f"{waveform.CHAIN_TMAX:g}",
        tstop=f"{start + 2 * ramp + 2 * hold:.6g}")
