from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from snapccs import waveform
from snapccs.ccs import SIGNIFICANT    # the vectors are rounded to the digits written here
from snapccs.model import Arc, ArcTables, Cell, CellTables, Corner, Header, Pin, PinTables, Vector

GENERATED_NOTE = "Generated file: do not edit; snapccs/liberty.py writes it"
CCS_TEMPLATE = "ccs_1_1"                # vectors carry one slew, one load and their own times
DRIVER_WAVEFORM_TEMPLATE = "driver_waveform_template"
REFERENCE_TIME_TOL_NS = 1e-6            # vectors of one slew share one reference time (1 fs)
SUPPLY = "VDD"                          # the voltage name OpenSTA's CCS calculators look up
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECEIVER_TABLES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                   "receiver_capacitance2_rise", "receiver_capacitance2_fall")
INDENT = "    "
CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)


# FORMATTING

def number(x) -> str:
    v = float(x)
    if not math.isfinite(v):
        raise ValueError(f"not a finite number: {x!r}")
    return f"{v:.{SIGNIFICANT}g}"


def quoted(s) -> str:
    s = str(s)
    if '"' in s or "\n" in s or "\\" in s:
        raise ValueError(f"cannot quote {s!r} in Liberty")
    return f'"{s}"'


def row(values) -> str:
    return '"' + ", ".join(number(v) for v in values) + '"'


def values_lines(rows, depth: int) -> list[str]:
    """`values("r0", \\ "r1");` with one row a line, as the kit writes them."""
    pad = INDENT * depth
    if len(rows) == 1:
        return [f"{pad}values({row(rows[0])});"]
    out = [f"{pad}values({row(rows[0])}, \\"]
    for r in rows[1:-1]:
        out.append(f"{pad}{INDENT}{row(r)}, \\")
    out.append(f"{pad}{INDENT}{row(rows[-1])});")
    return out


# CHECKS

def _where(cell: str, what: str) -> str:
    return f"{cell}: {what}"


def _axis(values, cell: str, what: str) -> np.ndarray:
    if values is None:
        raise ValueError(_where(cell, f"{what} is missing"))
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(_where(cell, f"{what} is not a non-empty list"))
    if not np.all(np.isfinite(a)):
        raise ValueError(_where(cell, f"{what} has a value that is not finite"))
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise ValueError(_where(cell, f"{what} is not strictly increasing"))
    written = np.array([float(number(v)) for v in a])
    if a.size > 1 and not np.all(np.diff(written) > 0):
        raise ValueError(_where(cell, f"{what} is not strictly increasing at {SIGNIFICANT} significant digits"))
    return a


def _table(values, shape, cell: str, what: str) -> np.ndarray:
    if values is None:
        raise ValueError(_where(cell, f"{what} is missing"))
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(_where(cell, f"{what} is garbled (rows of unequal length?)")) from None
    if a.shape != tuple(shape):
        raise ValueError(_where(cell, f"{what} has shape {a.shape}, its indices give {tuple(shape)}"))
    if not np.all(np.isfinite(a)):
        raise ValueError(_where(cell, f"{what} has a value that is not finite"))
    return a


def _index_of(value: float, axis: np.ndarray) -> int | None:
    hits = np.flatnonzero(np.isclose(axis, value, rtol=1e-9, atol=0.0))
    return int(hits[0]) if hits.size == 1 else None


def check_vectors(vectors, index_1, index_2, cell: str, what: str) -> None:
    """Vectors in index order, on the arc's grid, filling the product of their slews and
    loads, with increasing times, one current a time and one reference time a slew."""
    if not vectors:
        raise ValueError(_where(cell, f"{what} has no vector"))
    pairs = []
    for k, v in enumerate(vectors):
        name = f"{what} vector {k} (slew {v.slew!r}, load {v.load!r})"
        if not isinstance(v, Vector):
            raise ValueError(_where(cell, f"{what} vector {k} is not a Vector"))
        i, j = _index_of(v.slew, index_1), _index_of(v.load, index_2)
        if i is None or j is None:
            raise ValueError(_where(cell, f"{name} is not on the arc's index_1 x index_2 grid"))
        t = _axis(v.times, cell, f"{name} times")
        if t.size < 2:
            raise ValueError(_where(cell, f"{name} times have fewer than 2 points"))
        _table(v.currents, (t.size,), cell, f"{name} currents")
        if not math.isfinite(float(v.reference_time)):
            raise ValueError(_where(cell, f"{name} reference_time is not finite"))
        pairs.append((i, j))
    if len(set(pairs)) != len(pairs):
        raise ValueError(_where(cell, f"{what} has two vectors at one (slew, load)"))
    if pairs != sorted(pairs):
        raise ValueError(_where(cell, f"{what} vectors are not in index order (slew, then load)"))
    slews, loads = sorted({p[0] for p in pairs}), sorted({p[1] for p in pairs})
    if len(pairs) != len(slews) * len(loads):
        raise ValueError(_where(cell, f"{what} vectors do not fill the product of their "
                                      f"{len(slews)} slews and {len(loads)} loads"))
    for i in slews:
        refs = [float(v.reference_time) for v, p in zip(vectors, pairs) if p[0] == i]
        if max(refs) - min(refs) > REFERENCE_TIME_TOL_NS:
            raise ValueError(_where(cell, f"{what} vectors at slew {float(index_1[i])!r} have "
                                          f"reference times {min(refs)!r} .. {max(refs)!r}"))


def check_arc(at: ArcTables, cell: str) -> tuple[np.ndarray, np.ndarray]:
    arc = f"{at.arc.related_pin}->{at.arc.pin}"
    i1 = _axis(at.index_1, cell, f"{arc} index_1")
    i2 = _axis(at.index_2, cell, f"{arc} index_2")
    for name in NLDM_TABLES:
        _table(getattr(at, name), (i1.size, i2.size), cell, f"{arc} {name}")
    for name in ("output_current_rise", "output_current_fall"):
        check_vectors(getattr(at, name), i1, i2, cell, f"{arc} {name}")
    return i1, i2


def check_pin(pt: PinTables, cell: str) -> np.ndarray | None:
    """The receiver index of a pin's tables, or None for a pin whose receiver model is left out (no
    index and no table)."""
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        v = getattr(pt, name)
        if v is None or not math.isfinite(float(v)):
            raise ValueError(_where(cell, f"pin {pt.pin} {name} is missing or not finite"))
    if pt.index_1 is None:
        given = [name for name in RECEIVER_TABLES if getattr(pt, name) is not None]
        if given:
            raise ValueError(_where(cell, f"pin {pt.pin} has {', '.join(given)} and no receiver index"))
        return None
    i1 = _axis(pt.index_1, cell, f"pin {pt.pin} receiver index_1")
    for name in RECEIVER_TABLES:
        _table(getattr(pt, name), (i1.size,), cell, f"pin {pt.pin} {name}")
    return i1


# HEADER

def library_name(header: Header, corner: Corner) -> str:
    if "__" not in header.library:
        raise ValueError(f"header library {header.library!r} has no '<kit>__<corner>' form")
    return header.library.split("__", 1)[0] + "__" + corner.name


def driver_waveform_rows(header: Header, edge: str, driver=None) -> list[list[float]]:
    """Time at each normalized voltage of the decks' input edge for each index slew.

    A table slew times slew_derate_from_library is the time between the slew thresholds, which must
    be the driver waveform's own."""
    driver = driver or waveform.driver()
    for side in ("rise", "fall"):
        lower = getattr(header, f"slew_lower_threshold_pct_{side}") / 100.0
        upper = getattr(header, f"slew_upper_threshold_pct_{side}") / 100.0
        if (lower, upper) != (waveform.LOWER, waveform.UPPER):
            raise ValueError(f"header slew thresholds {lower:g}-{upper:g} ({side}) are not the driver "
                             f"waveform's {waveform.LOWER:g}-{waveform.UPPER:g}")
    slews = _axis(header.driver_waveform_index_1, header.library, "driver_waveform_index_1")
    return driver.liberty_rows([s * header.slew_derate_from_library for s in slews], edge)


def placeholder(n: int) -> str:
    return '"' + ", ".join(str(k) for k in range(1, n + 1)) + '"'


def header_lines(header: Header, corner: Corner, cells: list[CellTables], generator: str) -> list[str]:
    if "\n" in generator or "*/" in generator:
        raise ValueError("generator note must be one line without '*/'")
    cap_scale, cap_unit = header.capacitive_load_unit
    lines = [f"/* {GENERATED_NOTE}.",
             f"   {generator} */",
             f"library ({quoted(library_name(header, corner))}) {{",
             f"{INDENT}define(driver_model, library, string);",
             f"{INDENT}technology({quoted('cmos')});",
             f"{INDENT}delay_model : {quoted(header.delay_model)};",
             f"{INDENT}time_unit : {quoted(header.time_unit)};",
             f"{INDENT}voltage_unit : {quoted(header.voltage_unit)};",
             f"{INDENT}current_unit : {quoted(header.current_unit)};",
             f"{INDENT}leakage_power_unit : {quoted(header.leakage_power_unit)};",
             f"{INDENT}pulling_resistance_unit : {quoted(header.pulling_resistance_unit)};",
             f"{INDENT}capacitive_load_unit({number(cap_scale)}, {quoted(cap_unit)});"]
    for edge in ("rise", "fall"):
        for kind in ("input_threshold_pct", "output_threshold_pct",
                     "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            lines.append(f"{INDENT}{kind}_{edge} : {number(getattr(header, f'{kind}_{edge}'))};")
    lines += [f"{INDENT}slew_derate_from_library : {number(header.slew_derate_from_library)};",
              f"{INDENT}nom_process : 1;",
              f"{INDENT}nom_voltage : {number(corner.vdd)};",
              f"{INDENT}nom_temperature : {number(corner.temp)};",
              f"{INDENT}operating_conditions ({quoted(corner.name)}) {{",
              f"{INDENT*2}voltage : {number(corner.vdd)};",
              f"{INDENT*2}process : 1;",
              f"{INDENT*2}temperature : {number(corner.temp)};",
              f"{INDENT*2}tree_type : {quoted('balanced_tree')};",
              f"{INDENT}}}",
              f"{INDENT}default_operating_conditions : {quoted(corner.name)};"]
    names = []
    for name, kind in header.voltage_map:
        if kind not in ("vdd", "gnd"):
            raise ValueError(f"voltage_map {name!r} has kind {kind!r}, not vdd or gnd")
        names.append(name)
        lines.append(f"{INDENT}voltage_map({quoted(name)}, {number(corner.vdd if kind == 'vdd' else 0.0)});")
    if SUPPLY not in names:
        lines.append(f"{INDENT}voltage_map({quoted(SUPPLY)}, {number(corner.vdd)});")

    # Templates in the kit's naming style, one per index size used.
    sizes = sorted({(len(at.index_1), len(at.index_2)) for ct in cells for at in ct.arcs})
    for n1, n2 in sizes:
        lines += [f"{INDENT}lu_table_template ({quoted(header.template_style.format(n1=n1, n2=n2))}) {{",
                  f"{INDENT*2}variable_1 : input_net_transition;",
                  f"{INDENT*2}variable_2 : total_output_net_capacitance;",
                  f"{INDENT*2}index_1({placeholder(n1)});",
                  f"{INDENT*2}index_2({placeholder(n2)});",
                  f"{INDENT}}}"]
    for n in sorted({len(pt.index_1) for ct in cells for pt in ct.pins if pt.index_1 is not None}):
        lines += [f"{INDENT}lu_table_template ({quoted(receiver_template(n))}) {{",
                  f"{INDENT*2}variable_1 : input_net_transition;",
                  f"{INDENT*2}index_1({placeholder(n)});",
                  f"{INDENT}}}"]
    lines += [f"{INDENT}output_current_template ({quoted(CCS_TEMPLATE)}) {{",
              f"{INDENT*2}variable_1 : input_net_transition;",
              f"{INDENT*2}variable_2 : total_output_net_capacitance;",
              f"{INDENT*2}variable_3 : time;",
              f"{INDENT}}}",
              f"{INDENT}lu_table_template ({quoted(DRIVER_WAVEFORM_TEMPLATE)}) {{",
              f"{INDENT*2}variable_1 : input_net_transition;",
              f"{INDENT*2}variable_2 : normalized_voltage;",
              f"{INDENT*2}index_1({placeholder(len(header.driver_waveform_index_1))});",
              f"{INDENT*2}index_2({placeholder(len(waveform.LEVELS))});",
              f"{INDENT}}}"]
    for edge in ("rise", "fall"):
        lines += [f"{INDENT}normalized_driver_waveform ({quoted(DRIVER_WAVEFORM_TEMPLATE)}) {{",
                  f"{INDENT*2}driver_waveform_name : {quoted(waveform.NAMES[edge])};",
                  f"{INDENT*2}index_1({row(header.driver_waveform_index_1)});",
                  f"{INDENT*2}index_2({row(waveform.LEVELS)});"]
        lines += values_lines(driver_waveform_rows(header, edge), 2)
        lines.append(f"{INDENT}}}")
    lines.append(f"{INDENT}driver_model : {quoted(waveform.NAMES['rise'])};")
    return lines


def receiver_template(n: int) -> str:
    return f"rcv_1_{n}"


# CELLS

def table_lines(name: str, template: str, index_1, index_2, values, depth: int) -> list[str]:
    pad = INDENT * depth
    lines = [f"{pad}{name} ({quoted(template)}) {{",
             f"{pad}{INDENT}index_1({row(index_1)});"]
    if index_2 is not None:
        lines.append(f"{pad}{INDENT}index_2({row(index_2)});")
        lines += values_lines([list(r) for r in values], depth + 1)
    else:
        lines += values_lines([list(values)], depth + 1)
    lines.append(f"{pad}}}")
    return lines


def receiver_lines(pt: PinTables, depth: int) -> list[str]:
    lines = []
    for name in RECEIVER_TABLES:
        lines += table_lines(name, receiver_template(len(pt.index_1)), pt.index_1, None,
                         getattr(pt, name), depth)
    return lines


def vector_lines(v: Vector, depth: int) -> list[str]:
    pad = INDENT * depth
    return [f"{pad}vector ({quoted(CCS_TEMPLATE)}) {{",
            f"{pad}{INDENT}reference_time : {number(v.reference_time)};",
            f"{pad}{INDENT}index_1({row([v.slew])});",
            f"{pad}{INDENT}index_2({row([v.load])});",
            f"{pad}{INDENT}index_3({row(v.times)});",
            f"{pad}{INDENT}values({row(v.currents)});",
            f"{pad}}}"]


def timing_lines(at: ArcTables, header: Header, receiver: PinTables | None, depth: int) -> list[str]:
    pad = INDENT * depth
    template = header.template_style.format(n1=len(at.index_1), n2=len(at.index_2))
    lines = [f"{pad}timing () {{",
             f"{pad}{INDENT}related_pin : {quoted(at.arc.related_pin)};",
             f"{pad}{INDENT}timing_sense : {quoted(at.arc.timing_sense)};",
             f"{pad}{INDENT}timing_type : {quoted(at.arc.timing_type)};"]
    if at.when:
        lines += [f"{pad}{INDENT}when : {quoted(at.when)};",
                  f"{pad}{INDENT}sdf_cond : {quoted(at.when)};"]
    for name in NLDM_TABLES:
        lines += table_lines(name, template, at.index_1, at.index_2, getattr(at, name), depth + 1)
    if receiver is not None:
        lines += receiver_lines(receiver, depth + 1)
    for name in ("output_current_rise", "output_current_fall"):
        lines.append(f"{pad}{INDENT}{name} () {{")
        for v in getattr(at, name):
            lines += vector_lines(v, depth + 2)
        lines.append(f"{pad}{INDENT}}}")
    lines.append(f"{pad}}}")
    return lines


def cell_lines(ct: CellTables, header: Header, receiver_in_timing: bool) -> list[str]:
    cell = ct.cell
    name = cell.name
    if not math.isfinite(float(cell.area)):
        raise ValueError(_where(name, "area is not finite"))
    pins = {p.name: p for p in cell.pins}
    if len(pins) != len(cell.pins):
        raise ValueError(_where(name, "two pins share a name"))
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    outputs = [p.name for p in cell.pins if p.direction == "output"]
    if len(inputs) + len(outputs) != len(cell.pins):
        raise ValueError(_where(name, "a pin is neither input nor output"))

    pin_tables = {}
    for pt in ct.pins:
        if pt.pin not in inputs:
            raise ValueError(_where(name, f"receiver tables for {pt.pin}, which is no input pin"))
        if pt.pin in pin_tables:
            raise ValueError(_where(name, f"two receiver tables for pin {pt.pin}"))
        check_pin(pt, name)
        pin_tables[pt.pin] = pt
    for p in inputs:
        if p not in pin_tables:
            raise ValueError(_where(name, f"pin {p} capacitance and receiver_capacitance are missing"))

    arcs_by_pin = {p: [] for p in outputs}
    seen = {}
    for at in ct.arcs:
        a = at.arc
        key = (a.related_pin, a.pin, a.timing_type, a.timing_sense)
        if a.pin not in arcs_by_pin or a.related_pin not in inputs:
            raise ValueError(_where(name, f"timing {a.related_pin}->{a.pin} does not join an input "
                                          f"to an output pin"))
        whens = seen.setdefault(key, [])
        if at.when in whens:
            raise ValueError(_where(name, f"timing {a.related_pin}->{a.pin} {a.timing_sense} is given twice"
                                          + (f" with when {at.when}" if at.when else "")))
        if whens and (at.when is None or None in whens):
            raise ValueError(_where(name, f"timing {a.related_pin}->{a.pin} {a.timing_sense} has a group "
                                          "with no when beside another group"))
        whens.append(at.when)
        check_arc(at, name)
        if at.receiver is not None:
            if at.receiver.pin != a.related_pin:
                raise ValueError(_where(name, f"timing {a.related_pin}->{a.pin} carries receiver tables "
                                              f"of pin {at.receiver.pin}"))
            check_pin(at.receiver, name)
        arcs_by_pin[a.pin].append(at)
    for p, arcs in arcs_by_pin.items():
        if not arcs:
            raise ValueError(_where(name, f"output pin {p} has no timing (cell_rise ... missing)"))
        if not pins[p].function:
            raise ValueError(_where(name, f"output pin {p} function is missing"))

    lines = [f"{INDENT}cell ({quoted(name)}) {{",
             f"{INDENT*2}area : {number(cell.area)};"]
    if cell.footprint:
        lines.append(f"{INDENT*2}cell_footprint : {quoted(cell.footprint)};")
    lines += [f"{INDENT*2}driver_waveform_fall : {quoted(waveform.NAMES['fall'])};",
              f"{INDENT*2}driver_waveform_rise : {quoted(waveform.NAMES['rise'])};"]
    for pg in cell.pg_pins:
        lines += [f"{INDENT*2}pg_pin ({quoted(pg.name)}) {{",
                  f"{INDENT*3}pg_type : {quoted(pg.pg_type)};",
                  f"{INDENT*3}voltage_name : {quoted(pg.voltage_name)};"]
        if pg.related_bias_pin:
            lines.append(f"{INDENT*3}related_bias_pin : {quoted(pg.related_bias_pin)};")
        if pg.physical_connection:
            lines.append(f"{INDENT*3}physical_connection : {quoted(pg.physical_connection)};")
        lines.append(f"{INDENT*2}}}")
    for p in cell.pins:
        lines += [f"{INDENT*2}pin ({quoted(p.name)}) {{",
                  f"{INDENT*3}direction : {quoted(p.direction)};"]
        if p.related_power_pin:
            lines.append(f"{INDENT*3}related_power_pin : {quoted(p.related_power_pin)};")
        if p.related_ground_pin:
            lines.append(f"{INDENT*3}related_ground_pin : {quoted(p.related_ground_pin)};")
        if p.direction == "input":
            pt = pin_tables[p.name]
            lines += [f"{INDENT*3}capacitance : {number(pt.capacitance)};",
                      f"{INDENT*3}rise_capacitance : {number(pt.rise_capacitance)};",
                      f"{INDENT*3}fall_capacitance : {number(pt.fall_capacitance)};"]
            if pt.index_1 is not None:
                lines.append(f"{INDENT*3}receiver_capacitance () {{")
                lines += receiver_lines(pt, 4)
                lines.append(f"{INDENT*3}}}")
        else:
            arcs = arcs_by_pin[p.name]
            max_cap = max(max(at.index_2) for at in arcs)
            lines += [f"{INDENT*3}function : {quoted(p.function)};",
                      f"{INDENT*3}max_capacitance : {number(max_cap)};"]
            for at in arcs:
                receiver = (at.receiver or pin_tables[at.arc.related_pin]) if receiver_in_timing else None
                if receiver is not None and receiver.index_1 is None:
                    receiver = None
                lines += timing_lines(at, header, receiver, 3)
        lines.append(f"{INDENT*2}}}")
    lines.append(f"{INDENT}}}")
    return lines


# API

def render_library(header: Header, corner: Corner, cells: list[CellTables], generator: str,
                   *, receiver_in_timing: bool = True) -> str:
    names = [ct.cell.name for ct in cells]
    if len(set(names)) != len(names):
        raise ValueError("two cells share a name")
    body = []
    for ct in cells:
        body += cell_lines(ct, header, receiver_in_timing)
    lines = header_lines(header, corner, cells, generator) + body + ["}"]
    return "\n".join(lines) + "\n"


def write_library(path, header: Header, corner: Corner, cells: list[CellTables], generator: str,
                  *, receiver_in_timing: bool = True) -> str:
    """Write one Liberty file (one corner) and return its text. Nothing is written if a
    table is missing or misshapen: ValueError names the cell and the table."""
    text = render_library(header, corner, cells, generator, receiver_in_timing=receiver_in_timing)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


# READING

def cell_names(path) -> set[str]:
    """The names of the cell groups of a Liberty file; OSError when it cannot be read. The text is
    scanned rather than parsed because read_back takes seconds on a full library."""
    return set(CELL_GROUP.findall(Path(path).read_text(errors="replace")))


def read_back(path):
    """Parse a written file with liberty-parser; returns the library Group."""
    return parse_liberty(Path(path).read_text())


def name_of(group) -> str:
    return str(group.args[0]).strip('"')


def timing_groups(library):
    """(cell, output pin, related pin, timing_sense, timing group) of every timing group of a library read
    by read_back, in file order."""
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                yield (name_of(cell), name_of(pin), str(timing["related_pin"]).strip('"'),
                       str(timing["timing_sense"]).strip('"'), timing)


def when_of(timing) -> str | None:
    """The when of a timing group read by read_back, or None."""
    value = timing["when"]
    return None if value is None else str(value).strip('"')


# CELL READING

class ReadError(ValueError):
    """A written Liberty file that lacks a cell, or whose cell group cannot be read back."""


def cell_text(text: str, cell: str) -> str:
    """The text of one cell group of a library, found by its braces, so that liberty-parser reads a
    few hundred kilobytes instead of the whole file."""
    starts = [m for m in CELL_GROUP.finditer(text) if m.group(1) == cell]
    if len(starts) != 1:
        raise ReadError(f"cell {cell} is {'missing' if not starts else 'given twice'}")
    begin = starts[0].start()
    opening = text.index("{", starts[0].end())
    depth = 0
    for k in range(opening, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[begin:k + 1]
    raise ReadError(f"cell {cell} has no closing brace")


def _array(group, name: str, where: str) -> list:
    try:
        rows = group.get_array(name)
    except Exception as e:      # liberty-parser raises bare exceptions on a garbled array
        raise ReadError(f"{where}: {name} can't be read ({e})") from None
    if rows is None or len(rows) == 0:
        raise ReadError(f"{where}: {name} is missing")
    return [[float(v) for v in r] for r in rows]


def _vectors(group, where: str) -> list[Vector]:
    out = []
    for k, v in enumerate(group.get_groups("vector")):
        place = f"{where} vector {k}"
        reference = v["reference_time"]
        if reference is None:
            raise ReadError(f"{place}: reference_time is missing")
        slew, load = _array(v, "index_1", place)[0], _array(v, "index_2", place)[0]
        times, currents = _array(v, "index_3", place)[0], _array(v, "values", place)[0]
        if len(slew) != 1 or len(load) != 1 or len(times) != len(currents):
            raise ReadError(f"{place}: index_1, index_2 or values do not fit index_3")
        out.append(Vector(slew=slew[0], load=load[0], reference_time=float(reference), times=times,
                          currents=currents))
    if not out:
        raise ReadError(f"{where}: no vector")
    return out


def _receiver(group, pin: str, where: str) -> PinTables | None:
    tables = {}
    for name in RECEIVER_TABLES:
        found = group.get_groups(name)
        if len(found) > 1:
            raise ReadError(f"{where}: {name} is given twice")
        if found:
            tables[name] = found[0]
    if not tables:
        return None
    if len(tables) != len(RECEIVER_TABLES):
        raise ReadError(f"{where}: receiver tables {', '.join(sorted(set(RECEIVER_TABLES) - set(tables)))} "
                        "are missing")
    index = [_array(t, "index_1", f"{where} {name}")[0] for name, t in tables.items()]
    if any(i != index[0] for i in index):
        raise ReadError(f"{where}: the receiver tables have different slews")
    values = {name: _array(t, "values", f"{where} {name}")[0] for name, t in tables.items()}
    if any(len(v) != len(index[0]) for v in values.values()):
        raise ReadError(f"{where}: a receiver table does not fit its slews")
    return PinTables(pin=pin, capacitance=math.nan, rise_capacitance=math.nan, fall_capacitance=math.nan,
                     index_1=index[0], **values)


def read_cell(path, cell: str) -> CellTables:
    """One cell of a written library as the writer's model: every timing group with its NLDM tables,
    vectors and own receiver tables, and every input pin's capacitances and receiver tables (index_1
    None where the receiver model is left out). The cell's structure holds what the tables need
    (pins, arcs); area and pg_pins are not read."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ReadError(f"{path}: {e.strerror or e}") from None
    try:
        group = parse_liberty("library (read) {\n" + cell_text(text, cell) + "\n}").get_groups("cell")[0]
    except ReadError as e:
        raise ReadError(f"{path}: {e}") from None
    except Exception as e:      # liberty-parser's own errors
        raise ReadError(f"{path}: cell {cell} can't be parsed: {e}") from None
    pins, arcs, receivers = [], [], []
    for pin in group.get_groups("pin"):
        name = name_of(pin)
        direction = str(pin["direction"]).strip('"')
        function = pin["function"]
        pins.append(Pin(name=name, direction=direction,
                        function=None if function is None else str(function).strip('"')))
        where = f"{path}: {cell} pin {name}"
        if direction == "input":
            shell = pin.get_groups("receiver_capacitance")
            if len(shell) > 1:
                raise ReadError(f"{where}: receiver_capacitance is given twice")
            tables = _receiver(shell[0], name, where) if shell else None
            if tables is None:
                tables = PinTables(pin=name, capacitance=math.nan, rise_capacitance=math.nan,
                                   fall_capacitance=math.nan, index_1=None, receiver_capacitance1_rise=None,
                                   receiver_capacitance1_fall=None, receiver_capacitance2_rise=None,
                                   receiver_capacitance2_fall=None)
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin[attribute] is None:
                    raise ReadError(f"{where}: {attribute} is missing")
                setattr(tables, attribute, float(pin[attribute]))
            receivers.append(tables)
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            sense = str(timing["timing_sense"]).strip('"')
            when = when_of(timing)
            place = f"{where} timing {related}->{name} {sense}" + (f" when {when}" if when else "")
            nldm = {}
            for table in NLDM_TABLES:
                found = timing.get_groups(table)
                if len(found) != 1:
                    raise ReadError(f"{place}: {table} is {'missing' if not found else 'given twice'}")
                nldm[table] = found[0]
            index_1 = _array(nldm["cell_rise"], "index_1", place)[0]
            index_2 = _array(nldm["cell_rise"], "index_2", place)[0]
            currents = {}
            for table in ("output_current_rise", "output_current_fall"):
                found = timing.get_groups(table)
                if len(found) != 1:
                    raise ReadError(f"{place}: {table} is {'missing' if not found else 'given twice'}")
                currents[table] = _vectors(found[0], f"{place} {table}")
            arc = Arc(related_pin=related, pin=name, timing_sense=sense,
                      timing_type=str(timing["timing_type"]).strip('"'), index_1=index_1, index_2=index_2,
                      when=when)
            arcs.append(ArcTables(arc=arc, index_1=index_1, index_2=index_2,
                                  **{t: _array(nldm[t], "values", f"{place} {t}") for t in NLDM_TABLES},
                                  **currents, when=when, receiver=_receiver(timing, related, place)))
    structure = Cell(name=cell, area=math.nan, footprint=None, pg_pins=[], pins=pins, arcs=[a.arc for a in arcs])
    return CellTables(cell=structure, arcs=arcs, pins=receivers)
