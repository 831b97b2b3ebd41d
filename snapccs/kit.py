"""Kit reader: shipped corners, the tt Liberty header, cell structure and plain netlists.

The kit is reached through $PDK_ROOT. From the Liberty only names, senses, areas, units,
thresholds and index vectors are taken; no `values` of any table is read. The 12 MB
Liberty is read once per process, indexed by its `cell (...)` offsets, and each cell
group is sliced out by brace matching and parsed on its own with liberty-parser.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from snapccs.model import Arc, Cell, Corner, Header, Pin, PgPin


class KitError(Exception):
    """A kit file is missing, garbled, or breaks a convention the project relies on."""


_CONFIG_KEYS = ("name", "library", "models", "netlist", "liberty_dir", "header_corner")

# <process>_<temp>C_<int>v<frac>, e.g. tt_025C_1v80, ff_n40C_1v95; a variant adds _<suffix>.
_CORNER_RE = re.compile(r"(?P<proc>[a-z]+)_(?P<temp>n?\d+)C_(?P<vi>\d+)v(?P<vf>\d+)(?:_(?P<variant>\w+))?")
_CELL_RE = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)\s*\{', re.M)
# Tokens that matter for brace matching: strings, comments, braces.
_BRACE_RE = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
_SUBCKT_RE = re.compile(r"^\.subckt[ \t]+(\S+)", re.M | re.I)
_ENDS_RE = re.compile(r"^\.ends\b[^\n]*\n?", re.M | re.I)

# Conventions the characteriser and the writer assume (architecture C2).
_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}

# path -> (mtime_ns, size, text, {cell name: [offsets]})
_LIBERTY: dict[str, tuple] = {}
# path -> (mtime_ns, size, text, {subckt name: [offsets]})
_SPICE: dict[str, tuple] = {}


def pdk_root() -> Path:
    """$PDK_ROOT as a directory."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a directory")
    return root


def parse_corner(name: str) -> Corner:
    """tt_025C_1v80 -> Corner('tt_025C_1v80', 'tt', 1.80, 25.0); a variant suffix is refused."""
    m = _CORNER_RE.fullmatch(name)
    if m is None or m["variant"]:
        raise KitError(f"{name}: not a corner name <process>_<temp>C_<v>v<frac>")
    temp = m["temp"]
    return Corner(name, m["proc"], float(f"{m['vi']}.{m['vf']}"),
                  -float(temp[1:]) if temp.startswith("n") else float(temp))


# ---------------------------------------------------------------- value helpers

def _text(v, where: str) -> str:
    if isinstance(v, EscapedString):
        return v.value
    if isinstance(v, str):
        return v
    if isinstance(v, WithUnit):
        return f"{v.value:g}{v.unit}"
    raise KitError(f"{where}: expected a name or string, found {v!r}")


def _number(v, where: str) -> float:
    if isinstance(v, (int, float)) and not isinstance(v, bool):
        return float(v)
    raise KitError(f"{where}: expected a number, found {v!r}")


def _floats(v, where: str) -> list[float]:
    """index_1("0.01, 0.02") -> [0.01, 0.02]."""
    parts = v if isinstance(v, list) else [v]
    joined = ",".join(_text(p, where) for p in parts).replace("\\\n", "")
    try:
        out = [float(s) for s in joined.split(",")]
    except ValueError:
        raise KitError(f"{where}: not a list of numbers: {joined!r}") from None
    return out


def _attr(group: Group, name: str, where: str, required: bool = True):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitError(f"{where}: attribute {name} given {len(values)} times")
    if not values:
        if required:
            raise KitError(f"{where}: attribute {name} missing")
        return None
    return values[0]


def _arg(group: Group, where: str) -> str:
    if len(group.args) != 1:
        raise KitError(f"{where}: {group.group_name} group needs one name, has {group.args!r}")
    return _text(group.args[0], where)


def _parse(text: str, where: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as e:  # liberty-parser raises several unrelated types
        raise KitError(f"{where}: Liberty does not parse: {e}") from None


def _stat(path: Path, what: str) -> tuple[int, int]:
    try:
        st = path.stat()
    except OSError:
        raise KitError(f"{what} {path} does not exist") from None
    if not path.is_file():
        raise KitError(f"{what} {path} is not a file")
    return st.st_mtime_ns, st.st_size


def _read(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read: {e}") from None


def _index(pattern: re.Pattern, text: str) -> dict[str, list[int]]:
    idx: dict[str, list[int]] = {}
    for m in pattern.finditer(text):
        idx.setdefault(m.group(1), []).append(m.start())
    return idx


def _liberty(path: Path) -> tuple[str, dict]:
    """Text and cell index of a Liberty file, read once per process."""
    key = _stat(path, "Liberty")
    hit = _LIBERTY.get(str(path))
    if hit is None or hit[:2] != key:
        text = _read(path)
        hit = _LIBERTY[str(path)] = (*key, text, _index(_CELL_RE, text))
    return hit[2], hit[3]


def _header_text(path: Path) -> str:
    """The Liberty up to its first `cell (` group, library group closed; reads no further."""
    key = _stat(path, "Liberty")
    hit = _LIBERTY.get(str(path))
    if hit is not None and hit[:2] == key:
        text = hit[2]
        m = _CELL_RE.search(text)
        return text if m is None else text[:m.start()] + "\n}\n"
    text = ""
    try:
        with open(path, encoding="utf-8") as f:
            while chunk := f.read(1 << 16):
                start = max(0, len(text) - 256)
                text += chunk
                m = _CELL_RE.search(text, start)
                if m is not None:
                    return text[:m.start()] + "\n}\n"
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read: {e}") from None
    return text


def _group_text(text: str, start: int, where: str) -> str:
    """The group starting at `start` up to its matching closing brace."""
    depth = 0
    for m in _BRACE_RE.finditer(text, text.index("{", start)):
        tok = m.group()
        if tok == "{":
            depth += 1
        elif tok == "}":
            depth -= 1
            if depth == 0:
                return text[start:m.end()]
    raise KitError(f"{where}: unbalanced braces, group never closed")


# ---------------------------------------------------------------- kit

class Kit:
    """One PDK's standard-cell library as the kit ships it under $PDK_ROOT/<name>."""

    def __init__(self, config: dict, root: Path | str | None = None):
        missing = [k for k in _CONFIG_KEYS if k not in config]
        if missing:
            raise KitError(f"kit config lacks {', '.join(missing)}")
        self.name = config["name"]
        self.library = config["library"]
        self.header_corner = config["header_corner"]
        base = pdk_root() if root is None else Path(root)
        self.root = base / self.name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")
        self.models_path = self.root / config["models"]
        self.netlist_path = self.root / config["netlist"]
        self.liberty_dir = self.root / config["liberty_dir"]
        self.models_ref = f"$PDK_ROOT/{self.name}/{config['models']}"

    # -- corners

    def _lib_names(self) -> list[str]:
        """Names after `<library>__` of the .lib files in liberty_dir, sorted."""
        if not self.liberty_dir.is_dir():
            raise KitError(f"Liberty folder {self.liberty_dir} does not exist")
        prefix = f"{self.library}__"
        names = sorted(p.name[len(prefix):-len(".lib")] for p in self.liberty_dir.iterdir()
                       if p.name.startswith(prefix) and p.name.endswith(".lib"))
        if not names:
            raise KitError(f"Liberty folder {self.liberty_dir} has no {prefix}*.lib")
        for n in names:
            if _CORNER_RE.fullmatch(n) is None:
                raise KitError(f"{self.liberty_dir / (prefix + n + '.lib')}: name is not <library>__<corner>.lib")
        return names

    def shipped_corners(self) -> list[Corner]:
        """Corners named by `<library>__<corner>.lib`, variants left out, sorted by name."""
        return [parse_corner(n) for n in self._lib_names() if not _CORNER_RE.fullmatch(n)["variant"]]

    def corner_variants(self) -> list[str]:
        """Variant files of a corner (e.g. ff_n40C_1v95_ccsnoise), by name as liberty_path takes it."""
        return [n for n in self._lib_names() if _CORNER_RE.fullmatch(n)["variant"]]

    def liberty_path(self, corner_name: str) -> Path:
        path = self.liberty_dir / f"{self.library}__{corner_name}.lib"
        if not path.is_file():
            raise KitError(f"Liberty {path} does not exist")
        return path

    # -- header

    def header(self, corner_name: str | None = None) -> Header:
        """Units, thresholds, derate, driver waveform and voltage_map of a corner's Liberty."""
        corner_name = corner_name or self.header_corner
        path = self.liberty_path(corner_name)
        where = str(path)
        lib = _parse(_header_text(path), where)
        if lib.group_name != "library":
            raise KitError(f"{where}: top group is {lib.group_name}, not library")
        name = _arg(lib, where)
        base = _CORNER_RE.fullmatch(corner_name)
        expected = {f"{self.library}__{corner_name}"}
        if base is not None and base["variant"]:
            expected.add(f"{self.library}__{corner_name[:base.start('variant') - 1]}")
        if name not in expected:
            raise KitError(f"{where}: library is named {name}, expected {' or '.join(sorted(expected))}")

        def text(attr):
            return _text(_attr(lib, attr, where), f"{where}: {attr}")

        def number(attr):
            return _number(_attr(lib, attr, where), f"{where}: {attr}")

        units = {}
        for attr, want in _UNITS.items():
            units[attr] = text(attr)
            if units[attr] != want:
                raise KitError(f"{where}: {attr} is {units[attr]!r}, the project assumes {want!r}")
        cap = _attr(lib, "capacitive_load_unit", where)
        if not (isinstance(cap, list) and len(cap) == 2):
            raise KitError(f"{where}: capacitive_load_unit garbled: {cap!r}")
        cap = (_number(cap[0], f"{where}: capacitive_load_unit"),
               _text(cap[1], f"{where}: capacitive_load_unit").lower())
        if cap != (1.0, "pf"):
            raise KitError(f"{where}: capacitive_load_unit is {cap!r}, the project assumes (1, pf)")
        delay_model = text("delay_model")
        if delay_model != "table_lookup":
            raise KitError(f"{where}: delay_model is {delay_model!r}, the project assumes 'table_lookup'")

        thresholds = {}
        for attr, want in _THRESHOLDS.items():
            thresholds[attr] = number(attr)
            if abs(thresholds[attr] - want) > 1e-9:
                raise KitError(f"{where}: {attr} is {thresholds[attr]:g}, the project assumes {want:g}")
        # The deck ramps and the measurement windows take a table slew as the 20-80 % time.
        derate = number("slew_derate_from_library")
        if derate != 1.0:
            raise KitError(f"{where}: slew_derate_from_library is {derate!r}, the project's decks "
                           f"and windows assume 1.0")

        waves = lib.get_groups("normalized_driver_waveform")
        if len(waves) != 1:
            raise KitError(f"{where}: {len(waves)} normalized_driver_waveform groups, expected 1")
        wave_where = f"{where}: normalized_driver_waveform"
        wave_name = _text(_attr(waves[0], "driver_waveform_name", wave_where),
                          f"{wave_where} driver_waveform_name")
        wave_index = _floats(_attr(waves[0], "index_1", wave_where), f"{wave_where} index_1")

        vmap = []
        for v in lib.get_attributes("voltage_map"):
            if not (isinstance(v, list) and len(v) == 2):
                raise KitError(f"{where}: voltage_map garbled: {v!r}")
            vname = _text(v[0], f"{where}: voltage_map")
            volts = _number(v[1], f"{where}: voltage_map {vname}")
            vmap.append((vname, "vdd" if volts > 0 else "gnd"))
        if not vmap:
            raise KitError(f"{where}: attribute voltage_map missing")

        return Header(
            library=name,
            time_unit=units["time_unit"], voltage_unit=units["voltage_unit"],
            current_unit=units["current_unit"], leakage_power_unit=units["leakage_power_unit"],
            pulling_resistance_unit=text("pulling_resistance_unit"),
            capacitive_load_unit=cap, delay_model=delay_model,
            **thresholds, slew_derate_from_library=derate,
            driver_waveform_name=wave_name, driver_waveform_index_1=wave_index,
            voltage_map=vmap,
        )

    # -- cells

    def cell_names(self, corner_name: str | None = None) -> list[str]:
        """Cells of a corner's Liberty, in file order."""
        _, idx = _liberty(self.liberty_path(corner_name or self.header_corner))
        return list(idx)

    def cell(self, corner_name: str, cell_name: str) -> Cell:
        """Structure of one cell: area, footprint, pg_pins, pins, arcs (indices only).

        One Arc per timing() group of each output pin, in file order; its index_1/index_2 are
        those of cell_rise, or of cell_fall for an arc that has no cell_rise (clear, preset).
        """
        path = self.liberty_path(corner_name)
        text, idx = _liberty(path)
        where = f"{path}: cell {cell_name}"
        offsets = idx.get(cell_name)
        if not offsets:
            raise KitError(f"cell {cell_name} not in {path}")
        if len(offsets) > 1:
            raise KitError(f"{where}: defined {len(offsets)} times")
        g = _parse(_group_text(text, offsets[0], where), where)
        if g.group_name != "cell" or _arg(g, where) != cell_name:
            raise KitError(f"{where}: sliced group is {g.group_name} {g.args!r}")

        pg_pins = []
        for p in g.get_groups("pg_pin"):
            name = _arg(p, where)
            w = f"{where} pg_pin {name}"
            opt = {a: _text(v, f"{w} {a}") for a in ("related_bias_pin", "physical_connection")
                   if (v := _attr(p, a, w, required=False)) is not None}
            pg_pins.append(PgPin(name, _text(_attr(p, "pg_type", w), w),
                                 _text(_attr(p, "voltage_name", w), w), **opt))

        pins, arcs = [], []
        for p in g.get_groups("pin"):
            name = _arg(p, where)
            w = f"{where} pin {name}"
            opt = {a: _text(v, f"{w} {a}") for a in ("function", "related_power_pin", "related_ground_pin")
                   if (v := _attr(p, a, w, required=False)) is not None}
            direction = _text(_attr(p, "direction", w), f"{w} direction")
            pins.append(Pin(name, direction, **opt))
            if direction != "output":
                continue
            for t in p.get_groups("timing"):
                related = _text(_attr(t, "related_pin", f"{w} timing"), f"{w} related_pin")
                tw = f"{w} timing from {related}"
                sense = _attr(t, "timing_sense", tw, required=False)
                ttype = _attr(t, "timing_type", tw, required=False)
                when = _attr(t, "when", tw, required=False)
                # A clear or preset arc has only cell_fall (or cell_rise): its indices come from that.
                table = "cell_rise" if t.get_groups("cell_rise") else "cell_fall"
                tables = t.get_groups(table)
                if len(tables) != 1:
                    raise KitError(f"{tw}: {len(tables)} {table} groups, expected 1")
                tab, tw = tables[0], f"{tw} {table}"
                arcs.append(Arc(
                    related_pin=related, pin=name,
                    timing_sense=None if sense is None else _text(sense, f"{tw} timing_sense"),
                    # Liberty's default timing_type is combinational.
                    timing_type="combinational" if ttype is None else _text(ttype, f"{tw} timing_type"),
                    index_1=_floats(_attr(tab, "index_1", tw), f"{tw} index_1"),
                    index_2=_floats(_attr(tab, "index_2", tw), f"{tw} index_2"),
                    when=None if when is None else _text(when, f"{tw} when"),
                ))

        area = _number(_attr(g, "area", where), f"{where} area")
        footprint = _attr(g, "cell_footprint", where, required=False)
        return Cell(name=cell_name, area=area,
                    footprint=None if footprint is None else _text(footprint, f"{where} cell_footprint"),
                    pg_pins=pg_pins, pins=pins, arcs=arcs)

    # -- netlists

    def netlist(self, cell_name: str) -> tuple[list[str], str]:
        """Ports and the `.subckt` .. `.ends` text of a cell in the kit's plain SPICE, unchanged."""
        path = self.netlist_path
        key = _stat(path, "netlist")
        hit = _SPICE.get(str(path))
        if hit is None or hit[:2] != key:
            text = _read(path)
            hit = _SPICE[str(path)] = (*key, text, _index(_SUBCKT_RE, text))
        text, idx = hit[2], hit[3]
        offsets = idx.get(cell_name)
        if not offsets:
            raise KitError(f"cell {cell_name} has no .subckt in {path}")
        if len(offsets) > 1:
            raise KitError(f"{path}: .subckt {cell_name} defined {len(offsets)} times")
        start = offsets[0]
        end = _ENDS_RE.search(text, start)
        nxt = _SUBCKT_RE.search(text, start + 1)
        if end is None or (nxt is not None and nxt.start() < end.start()):
            raise KitError(f"{path}: .subckt {cell_name} has no .ends")
        body = text[start:end.end()]
        lines = body.splitlines()
        card = lines[0].split()[2:]
        for line in lines[1:]:
            if not line.startswith("+"):
                break
            card += line[1:].split()
        ports = [t for t in card if "=" not in t]
        return ports, body
