from __future__ import annotations

import os
import re
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from snapccs.model import Arc, Cell, Corner, Header, Pin, PgPin


class KitError(Exception):
    """A kit file is missing, garbled, or breaks a convention the project relies on."""


_CONFIG_KEYS = ("name", "library", "models", "netlist", "liberty_dir", "header_corner")

# Name and card patterns
_CORNER_RE = re.compile(r"(?P<process>[a-z]+)_(?P<temperature>n?\d+)C_(?P<volts>\d+)v(?P<fraction>\d+)(?:_(?P<variant>\w+))?")
_CELL_RE = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)\s*\{', re.M)
# Match strings and comments whole, so that a brace inside one is not counted.
_BRACE_RE = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
_SUBCKT_RE = re.compile(r"^\.subckt[ \t]+(\S+)", re.M | re.I)
_CARD_RE = re.compile(r"^\.(\w+)(?:[ \t]+(.*?))?[ \t]*$")
_ENDS_RE = re.compile(r"^\.ends\b[^\n]*\n?", re.M | re.I)

# Assumed units and thresholds
_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}

# The Liberty (12 MB) and the netlist are read once per process and indexed by cell name. Only the
# cell groups asked for are sliced out and parsed.
_LIBERTY: dict[str, tuple] = {}
_SPICE: dict[str, tuple] = {}


def pdk_root() -> Path:
    """$PDK_ROOT as a Path. Raises KitError when it is unset or not a directory."""
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a directory")
    return root


def parse_corner(name: str) -> Corner:
    """tt_025C_1v80 -> Corner('tt_025C_1v80', 'tt', 1.80, 25.0). A name with a variant suffix
    (ff_n40C_1v95_ccsnoise) raises KitError."""
    match = _CORNER_RE.fullmatch(name)
    if match is None or match["variant"]:
        raise KitError(f"{name}: not a corner name <process>_<temperature>C_<volts>v<fraction>")
    temperature = match["temperature"]
    return Corner(name, match["process"], float(f"{match['volts']}.{match['fraction']}"),
                  -float(temperature[1:]) if temperature.startswith("n") else float(temperature))


# VALUES

def _text(value, where: str) -> str:
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    raise KitError(f"{where}: expected a name or string, found {value!r}")


def _number(value, where: str) -> float:
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    raise KitError(f"{where}: expected a number, found {value!r}")


def _floats(value, where: str) -> list[float]:
    """index_1("0.01, 0.02") -> [0.01, 0.02]."""
    parts = value if isinstance(value, list) else [value]
    joined = ",".join(_text(part, where) for part in parts).replace("\\\n", "")
    try:
        return [float(number) for number in joined.split(",")]
    except ValueError:
        raise KitError(f"{where}: not a list of numbers: {joined!r}") from None


def _attribute(group: Group, name: str, where: str, required: bool = True):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitError(f"{where}: attribute {name} given {len(values)} times")
    if not values:
        if required:
            raise KitError(f"{where}: attribute {name} missing")
        return None
    return values[0]


def _argument(group: Group, where: str) -> str:
    if len(group.args) != 1:
        raise KitError(f"{where}: {group.group_name} group needs one name, has {group.args!r}")
    return _text(group.args[0], where)


def _parse(text: str, where: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as e:  # liberty-parser raises several unrelated types
        raise KitError(f"{where}: Liberty does not parse: {e}") from None


# FILES

def _stat(path: Path, what: str) -> tuple[int, int]:
    try:
        stats = path.stat()
    except OSError:
        raise KitError(f"{what} {path} does not exist") from None
    if not path.is_file():
        raise KitError(f"{what} {path} is not a file")
    return stats.st_mtime_ns, stats.st_size


def _read(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read: {e}") from None


def _index(pattern: re.Pattern, text: str) -> dict[str, list[int]]:
    offsets: dict[str, list[int]] = {}
    for match in pattern.finditer(text):
        offsets.setdefault(match.group(1), []).append(match.start())
    return offsets


def _liberty(path: Path) -> tuple[str, dict]:
    """Text and cell index of a Liberty file, read once per process."""
    key = _stat(path, "Liberty")
    hit = _LIBERTY.get(str(path))
    if hit is None or hit[:2] != key:
        text = _read(path)
        hit = _LIBERTY[str(path)] = (*key, text, _index(_CELL_RE, text))
    return hit[2], hit[3]


def _header_text(path: Path) -> str:
    """The Liberty up to its first `cell (` group, with the library group closed. The file is read no
    further."""
    key = _stat(path, "Liberty")
    hit = _LIBERTY.get(str(path))
    if hit is not None and hit[:2] == key:
        text = hit[2]
        match = _CELL_RE.search(text)
        return text if match is None else text[:match.start()] + "\n}\n"
    text = ""
    try:
        with open(path, encoding="utf-8") as file:
            while chunk := file.read(1 << 16):
                start = max(0, len(text) - 256)
                text += chunk
                match = _CELL_RE.search(text, start)
                if match is not None:
                    return text[:match.start()] + "\n}\n"
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read: {e}") from None
    return text


def _group_text(text: str, start: int, where: str) -> str:
    """The group starting at `start` up to its matching closing brace."""
    depth = 0
    for match in _BRACE_RE.finditer(text, text.index("{", start)):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return text[start:match.end()]
    raise KitError(f"{where}: unbalanced braces, group never closed")


# KIT

class Kit:
    """One PDK's standard-cell library as the kit ships it under $PDK_ROOT/<name>."""

    def __init__(self, config: dict, root: Path | str | None = None):
        missing = [key for key in _CONFIG_KEYS if key not in config]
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

    # CORNERS

    def _liberty_names(self) -> list[str]:
        """Names after `<library>__` of the .lib files in liberty_dir, sorted."""
        if not self.liberty_dir.is_dir():
            raise KitError(f"Liberty folder {self.liberty_dir} does not exist")
        prefix = f"{self.library}__"
        names = sorted(path.name[len(prefix):-len(".lib")] for path in self.liberty_dir.iterdir()
                       if path.name.startswith(prefix) and path.name.endswith(".lib"))
        if not names:
            raise KitError(f"Liberty folder {self.liberty_dir} has no {prefix}*.lib")
        for name in names:
            if _CORNER_RE.fullmatch(name) is None:
                raise KitError(f"{self.liberty_dir / (prefix + name + '.lib')}: name is not <library>__<corner>.lib")
        return names

    def shipped_corners(self) -> list[Corner]:
        """Corners named by `<library>__<corner>.lib`, variants left out, sorted by name."""
        return [parse_corner(name) for name in self._liberty_names() if not _CORNER_RE.fullmatch(name)["variant"]]

    def corner_variants(self) -> list[str]:
        """Variant files of a corner (e.g. ff_n40C_1v95_ccsnoise), by name as liberty_path takes it."""
        return [name for name in self._liberty_names() if _CORNER_RE.fullmatch(name)["variant"]]

    def liberty_path(self, corner_name: str) -> Path:
        path = self.liberty_dir / f"{self.library}__{corner_name}.lib"
        if not path.is_file():
            raise KitError(f"Liberty {path} does not exist")
        return path

    # HEADER

    def header(self, corner_name: str | None = None) -> Header:
        """Units, thresholds, derate, driver waveform and voltage_map of a corner's Liberty. Raises
        KitError where the Liberty departs from the units and thresholds the project assumes."""
        corner_name = corner_name or self.header_corner
        path = self.liberty_path(corner_name)
        where = str(path)
        library = _parse(_header_text(path), where)
        if library.group_name != "library":
            raise KitError(f"{where}: top group is {library.group_name}, not library")
        name = _argument(library, where)
        base = _CORNER_RE.fullmatch(corner_name)
        expected = {f"{self.library}__{corner_name}"}
        if base is not None and base["variant"]:
            expected.add(f"{self.library}__{corner_name[:base.start('variant') - 1]}")
        if name not in expected:
            raise KitError(f"{where}: library is named {name}, expected {' or '.join(sorted(expected))}")

        def text(attribute):
            return _text(_attribute(library, attribute, where), f"{where}: {attribute}")

        def number(attribute):
            return _number(_attribute(library, attribute, where), f"{where}: {attribute}")

        # Units and delay model
        units = {}
        for attribute, want in _UNITS.items():
            units[attribute] = text(attribute)
            if units[attribute] != want:
                raise KitError(f"{where}: {attribute} is {units[attribute]!r}, the project assumes {want!r}")
        load_unit = _attribute(library, "capacitive_load_unit", where)
        if not (isinstance(load_unit, list) and len(load_unit) == 2):
            raise KitError(f"{where}: capacitive_load_unit garbled: {load_unit!r}")
        load_unit = (_number(load_unit[0], f"{where}: capacitive_load_unit"),
                     _text(load_unit[1], f"{where}: capacitive_load_unit").lower())
        if load_unit != (1.0, "pf"):
            raise KitError(f"{where}: capacitive_load_unit is {load_unit!r}, the project assumes (1, pf)")
        delay_model = text("delay_model")
        if delay_model != "table_lookup":
            raise KitError(f"{where}: delay_model is {delay_model!r}, the project assumes 'table_lookup'")

        # Thresholds and derate
        thresholds = {}
        for attribute, want in _THRESHOLDS.items():
            thresholds[attribute] = number(attribute)
            if abs(thresholds[attribute] - want) > 1e-9:
                raise KitError(f"{where}: {attribute} is {thresholds[attribute]:g}, the project assumes {want:g}")
        derate = number("slew_derate_from_library")
        if derate != 1.0:
            raise KitError(f"{where}: slew_derate_from_library is {derate!r}, the project's decks "
                           f"and windows assume 1.0")

        # Driver waveform
        waves = library.get_groups("normalized_driver_waveform")
        if len(waves) != 1:
            raise KitError(f"{where}: {len(waves)} normalized_driver_waveform groups, expected 1")
        wave_where = f"{where}: normalized_driver_waveform"
        wave_name = _text(_attribute(waves[0], "driver_waveform_name", wave_where),
                          f"{wave_where} driver_waveform_name")
        wave_index = _floats(_attribute(waves[0], "index_1", wave_where), f"{wave_where} index_1")

        # Voltage map
        voltage_map = []
        for entry in library.get_attributes("voltage_map"):
            if not (isinstance(entry, list) and len(entry) == 2):
                raise KitError(f"{where}: voltage_map garbled: {entry!r}")
            supply = _text(entry[0], f"{where}: voltage_map")
            volts = _number(entry[1], f"{where}: voltage_map {supply}")
            voltage_map.append((supply, "vdd" if volts > 0 else "gnd"))
        if not voltage_map:
            raise KitError(f"{where}: attribute voltage_map missing")

        return Header(
            library=name,
            time_unit=units["time_unit"], voltage_unit=units["voltage_unit"],
            current_unit=units["current_unit"], leakage_power_unit=units["leakage_power_unit"],
            pulling_resistance_unit=text("pulling_resistance_unit"),
            capacitive_load_unit=load_unit, delay_model=delay_model,
            **thresholds, slew_derate_from_library=derate,
            driver_waveform_name=wave_name, driver_waveform_index_1=wave_index,
            voltage_map=voltage_map,
        )

    # CELLS

    def cell_names(self, corner_name: str | None = None) -> list[str]:
        """Cells of a corner's Liberty, in file order."""
        _, offsets = _liberty(self.liberty_path(corner_name or self.header_corner))
        return list(offsets)

    def cell(self, corner_name: str, cell_name: str) -> Cell:
        """The structure of one cell, with one Arc per timing() group of each output pin in file order.

        Of the tables only the indices are read, from cell_rise, or from cell_fall for an arc that has
        none (clear, preset).
        """
        path = self.liberty_path(corner_name)
        text, offsets = _liberty(path)
        where = f"{path}: cell {cell_name}"
        starts = offsets.get(cell_name)
        if not starts:
            raise KitError(f"cell {cell_name} not in {path}")
        if len(starts) > 1:
            raise KitError(f"{where}: defined {len(starts)} times")
        group = _parse(_group_text(text, starts[0], where), where)
        if group.group_name != "cell" or _argument(group, where) != cell_name:
            raise KitError(f"{where}: sliced group is {group.group_name} {group.args!r}")

        # Power and ground pins
        pg_pins = []
        for pg_pin in group.get_groups("pg_pin"):
            name = _argument(pg_pin, where)
            pin_where = f"{where} pg_pin {name}"
            optional = {attribute: _text(value, f"{pin_where} {attribute}")
                        for attribute in ("related_bias_pin", "physical_connection")
                        if (value := _attribute(pg_pin, attribute, pin_where, required=False)) is not None}
            pg_pins.append(PgPin(name, _text(_attribute(pg_pin, "pg_type", pin_where), pin_where),
                                 _text(_attribute(pg_pin, "voltage_name", pin_where), pin_where), **optional))

        # Pins and arcs
        pins, arcs = [], []
        for pin in group.get_groups("pin"):
            name = _argument(pin, where)
            pin_where = f"{where} pin {name}"
            optional = {attribute: _text(value, f"{pin_where} {attribute}")
                        for attribute in ("function", "related_power_pin", "related_ground_pin")
                        if (value := _attribute(pin, attribute, pin_where, required=False)) is not None}
            direction = _text(_attribute(pin, "direction", pin_where), f"{pin_where} direction")
            pins.append(Pin(name, direction, **optional))
            if direction != "output":
                continue
            for timing in pin.get_groups("timing"):
                related = _text(_attribute(timing, "related_pin", f"{pin_where} timing"), f"{pin_where} related_pin")
                timing_where = f"{pin_where} timing from {related}"
                sense = _attribute(timing, "timing_sense", timing_where, required=False)
                timing_type = _attribute(timing, "timing_type", timing_where, required=False)
                when = _attribute(timing, "when", timing_where, required=False)
                table_name = "cell_rise" if timing.get_groups("cell_rise") else "cell_fall"
                tables = timing.get_groups(table_name)
                if len(tables) != 1:
                    raise KitError(f"{timing_where}: {len(tables)} {table_name} groups, expected 1")
                table, timing_where = tables[0], f"{timing_where} {table_name}"
                arcs.append(Arc(
                    related_pin=related, pin=name,
                    timing_sense=None if sense is None else _text(sense, f"{timing_where} timing_sense"),
                    # Liberty's default timing_type
                    timing_type="combinational" if timing_type is None
                    else _text(timing_type, f"{timing_where} timing_type"),
                    index_1=_floats(_attribute(table, "index_1", timing_where), f"{timing_where} index_1"),
                    index_2=_floats(_attribute(table, "index_2", timing_where), f"{timing_where} index_2"),
                    when=None if when is None else _text(when, f"{timing_where} when"),
                ))

        area = _number(_attribute(group, "area", where), f"{where} area")
        footprint = _attribute(group, "cell_footprint", where, required=False)
        return Cell(name=cell_name, area=area,
                    footprint=None if footprint is None else _text(footprint, f"{where} cell_footprint"),
                    pg_pins=pg_pins, pins=pins, arcs=arcs)

    def write_models(self, section: str, folder: Path) -> Path:
        """<folder>/<section>.spice, the section file of the kit's device models that every deck includes."""
        return write_section(self.models_path, section, folder / f"{section}.spice", self.root.parent)

    def netlist(self, cell_name: str) -> tuple[list[str], str]:
        """Ports and the `.subckt` .. `.ends` text of a cell in the kit's plain SPICE, unchanged."""
        return subckt(self.netlist_path, cell_name)


# NETLISTS

def subckt(path: Path, cell_name: str) -> tuple[list[str], str]:
    """Ports and the `.subckt` .. `.ends` text of one cell in a SPICE file, unchanged but for the
    closing card, which is written `.ends <cell>`. The kit ends its cells with a bare `.ends` and
    signoff's bench netlists with the name, and a deck must read the same from either."""
    key = _stat(path, "netlist")
    hit = _SPICE.get(str(path))
    if hit is None or hit[:2] != key:
        text = _read(path)
        hit = _SPICE[str(path)] = (*key, text, _index(_SUBCKT_RE, text))
    text, offsets = hit[2], hit[3]
    starts = offsets.get(cell_name)
    if not starts:
        raise KitError(f"cell {cell_name} has no .subckt in {path}")
    if len(starts) > 1:
        raise KitError(f"{path}: .subckt {cell_name} defined {len(starts)} times")
    start = starts[0]
    end = _ENDS_RE.search(text, start)
    next_subckt = _SUBCKT_RE.search(text, start + 1)
    if end is None or (next_subckt is not None and next_subckt.start() < end.start()):
        raise KitError(f"{path}: .subckt {cell_name} has no .ends")
    closing = end.group(0).split()[1:2]
    if closing and closing[0] != cell_name:
        raise KitError(f"{path}: .subckt {cell_name} is closed by .ends {closing[0]}")
    body = text[start:end.start()] + f".ends {cell_name}"
    card, _ = subckt_card(body.splitlines(), 0)
    ports = [word for word in card if "=" not in word]
    return ports, body


def subckt_card(lines: list[str], start: int) -> tuple[list[str], int]:
    """The words after the name of the `.subckt` card at lines[start], over its `+` lines, and the index
    of the first line after the card."""
    card = lines[start].split()[2:]
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        card += lines[end][1:].split()
        end += 1
    return card, end


# DEVICE MODELS

def section_text(models_path: Path, section: str, pdk: Path | None = None) -> str:
    """The .param and .include lines of one section of a .lib file, with include paths made absolute.

    A deck includes this text instead of the .lib section, because ngspice 45 reads the includes of
    every section before it keeps one. Any other card (a nested .lib among them) raises KitError,
    because leaving it out would change the models.
    """
    _stat(models_path, "device models")
    lines = _read(models_path).splitlines()
    starts = [n for n, line in enumerate(lines) if [word.lower() for word in line.split()] == [".lib", section.lower()]]
    if len(starts) != 1:
        raise KitError(f"{models_path}: section {section} {'not found' if not starts else 'defined twice'}")
    where = f"{models_path}, section {section}"
    kept, name = [], ""
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if name != "param":
                raise KitError(f"{where}, line {number + 1}: a continuation of no .param line")
            kept.append(line)
            continue
        card = _CARD_RE.match(line)
        name = card.group(1).lower() if card else ""
        if name == "endl":
            if (card.group(2) or section).split()[0].lower() != section.lower():
                raise KitError(f"{where}, line {number + 1}: {line!r} ends another section")
            break
        if name == "param":
            kept.append(line)
        elif name in ("include", "inc"):
            target = (card.group(2) or "").strip().strip("\"'")
            path = Path(os.path.normpath(models_path.parent / target))
            if not target or not path.is_file():
                raise KitError(f"{where}, line {number + 1}: include {target or '(none)'} does not exist "
                               f"({path})")
            kept.append(f'.include "{path}"')
        else:
            raise KitError(f"{where}, line {number + 1}: {line!r} is not a .param or .include card, "
                           "and the section file holds no other")
    else:
        raise KitError(f"{where}: no .endl")
    shown = str(models_path) if pdk is None else str(models_path).replace(str(pdk), "$PDK_ROOT", 1)
    return "\n".join([f"* Section {section} of {shown}, written by snapccs (snapccs/kit.py). Do not edit.",
                      *kept, ""])


def write_section(models_path: Path, section: str, out: Path, pdk: Path | None = None) -> Path:
    """Write the section file to out and return out. It is replaced through a temporary file and a
    rename, and only when its text changes, because ngspice processes of other runs may be reading it."""
    text = section_text(models_path, section, pdk)
    try:
        if out.read_text() == text:
            return out
    except (OSError, UnicodeDecodeError):
        pass
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    try:
        with os.fdopen(handle, "w") as file:
            os.fchmod(file.fileno(), 0o644)
            file.write(text)
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return out


def header_models(text: str, where: str) -> tuple[str, dict]:
    """The section file text of a signoff bench header, and the header's corner cards
    ({"temp", "vdd"}). The header holds a model section's .param and .include lines, which are kept
    as section_text writes them, then `.option seed=`, `.temp` and `.param vdd=`. Any other card
    raises KitError, because leaving it out would change what the bench simulates."""
    kept, corner = [], {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        card = _CARD_RE.match(line)
        name, rest = (card.group(1).lower(), (card.group(2) or "").strip()) if card else ("", "")
        if name == "temp" and "temp" not in corner:
            corner["temp"] = float(rest)
        elif name == "param" and re.fullmatch(r"vdd\s*=\s*\S+", rest, re.I):
            corner["vdd"] = float(rest.split("=", 1)[1])
        elif name in ("option", "options") and re.fullmatch(r"seed\s*=\s*\d+", rest, re.I):
            continue        # the decks hold no random source
        elif name == "param":
            kept.append(line)
        elif name in ("include", "inc"):
            path = Path(rest.strip("\"'"))
            if not path.is_absolute() or not path.is_file():
                raise KitError(f"{where}, line {number}: include {rest} is no file with an absolute path")
            kept.append(f'.include "{path}"')
        else:
            raise KitError(f"{where}, line {number}: {line!r} is not a card the bench header may hold")
    missing = [name for name in ("temp", "vdd") if name not in corner]
    if missing or not kept:
        raise KitError(f"{where}: no {' and no '.join(missing) or 'model'} card")
    return "\n".join([f"* Device models of {where}, written by snapccs (snapccs/kit.py). Do not edit.",
                      *kept, ""]), corner
