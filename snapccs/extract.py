from __future__ import annotations

import hashlib
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import devices
from . import kit as kitmod
from .cache import model_files
from .project import shown

PACKAGE = Path(__file__).resolve().parent
SCRIPT = PACKAGE / "decks" / "extract.tcl"
RUNS = "runs/extract"
KEY_LINE = "* key "
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class ExtractError(RuntimeError):
    """A missing layout or tool, a Magic run that failed, or an extraction that is not the kit's cell."""


@dataclass
class Extraction:
    cell: str
    path: Path
    cached: bool
    port_capacitance: dict          # port -> farads
    devices: int


# KIT FILES

def kit_files(kit, extract: dict, cell: str) -> dict[str, Path]:
    """The layout, tech file and start-up file of one cell's extraction, each checked to exist."""
    files = {"mag": kit.root / extract["mag"].format(cell=cell), "tech": kit.root / extract["tech"],
             "magicrc": kit.root / extract["magicrc"], "script": SCRIPT, "code": Path(__file__).resolve()}
    for what, path in files.items():
        if not path.is_file():
            raise ExtractError(f"{cell}: the {what} file {path} does not exist")
    return files


def magic_version(magic: str = "magic") -> str:
    exe = shutil.which(magic)
    if exe is None:
        raise ExtractError(f"{magic} is not on PATH")
    try:
        r = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ExtractError(f"{magic} --version: {e}") from e
    version = r.stdout.strip().splitlines()[0] if r.stdout.strip() else ""
    if r.returncode != 0 or not re.fullmatch(r"8\.3\.\d+", version):
        raise ExtractError(f"{magic} --version printed {version!r}; Magic 8.3 is needed")
    return version


def extraction_key(files: dict[str, Path], version: str, cell: str) -> str:
    h = hashlib.sha256()
    h.update(f"{cell}\nMagic {version}\n".encode())
    for what in sorted(files):
        h.update(what.encode())
        h.update(files[what].read_bytes())
    return h.hexdigest()


def models_scale(models_path: Path, section: str) -> float:
    """The geometry scale that the device models set with `.option scale=`, which applies to a netlist
    that sets none of its own."""
    found = set()
    for path in model_files(models_path, section):
        try:
            scale = devices.netlist_scale(devices.logical_lines(path.read_text(errors="replace")), path.name)
        except devices.NetlistError as e:
            raise ExtractError(f"the device models {models_path} ({section}): {e}") from e
        if scale is not None:
            found.add(scale)
    if len(found) != 1:
        raise ExtractError(f"the device models {models_path} ({section}) set the scale "
                           f"{sorted(found) or 'nowhere'}, not once")
    return found.pop()


# MAGIC

def run_magic(cell: str, files: dict[str, Path], folder: Path) -> str:
    """One Magic process in the cell's own run folder; returns the written SPICE text."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    out = folder / f"{cell}.spice"
    (folder / "run.tcl").write_text(f"set cell {cell}\nset mag {{{files['mag']}}}\nset out {{{out.name}}}\n"
                                    f"source {{{files['script']}}}\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(files["magicrc"]), "run.tcl"]
    try:
        r = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        raise ExtractError(f"{cell}: Magic could not start: {e}") from e
    log = r.stdout + r.stderr
    (folder / "magic.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if r.returncode != 0 or errors or not out.is_file():
        shown = "; ".join(errors[:3]) or f"exit {r.returncode}, no {out.name}"
        raise ExtractError(f"{cell}: Magic failed ({shown}); see {folder / 'magic.log'}")
    return out.read_text()


def kit_order(text: str, cell: str, ports: list[str]) -> str:
    """The extracted subcircuit with its card in the kit's port order. Magic orders ports by the
    layout's port indices, which need not follow the kit's SPICE."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise ExtractError(f"{cell}: Magic wrote {len(starts)} .subckt cards of the cell, not one")
    start = starts[0]
    card, end = kitmod.subckt_card(lines, start)
    if sorted(card) != sorted(ports) or any("=" in word for word in card):
        raise ExtractError(f"{cell}: Magic's ports {' '.join(card)} differ from the kit's {' '.join(ports)}")
    return "\n".join([*lines[:start], f".subckt {cell} {' '.join(ports)}", *lines[end:]]) + "\n"


def capacitors_sorted(text: str) -> str:
    """The capacitor cards sorted by their node pair and numbered again. Magic 8.3 writes them in another
    order from run to run, and the netlist text is part of every cache key."""
    lines = text.splitlines()
    places = [k for k, line in enumerate(lines) if re.match(r"C\S*\s", line, re.I)]
    cards = []
    for k in places:
        card, dollar, comment = lines[k].partition("$")
        words = card.split()
        if len(words) != 4:
            raise ExtractError(f"Magic wrote a capacitor card that is not 'name node node value': {lines[k]}")
        cards.append((*sorted(words[1:3]), words[3], f" {dollar}{comment}" if dollar else ""))
    for number, (k, (first, second, value, comment)) in enumerate(zip(places, sorted(cards))):
        lines[k] = f"C{number} {first} {second} {value}{comment}"
    return "\n".join(lines) + "\n"


# EXTRACTION

def extract_cell(kit, extract: dict, cell: str, out: Path, runs: Path, version: str,
                 scale: float) -> Extraction:
    """One cell's extraction, from the cache when the layout, tech file, start-up file, script, this
    module (which edits Magic's output) and Magic version are unchanged, then checked device by device
    against the kit's netlist."""
    files = kit_files(kit, extract, cell)
    key = extraction_key(files, version, cell)
    cached = out.is_file() and KEY_LINE + key in out.read_text().splitlines()
    if not cached:
        ports, _ = kit.netlist(cell)
        text = capacitors_sorted(kit_order(run_magic(cell, files, runs / cell), cell, ports))
        header = (f"* {cell}: Magic {version} extraction of the kit's layout, capacitance only, written by "
                  "snapccs extract (snapccs/decks/extract.tcl). Do not edit.\n"
                  f"{KEY_LINE}{key}\n")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(header + text)
    return check_cell(kit, cell, out, scale, cached)


def check_cell(kit, cell: str, out: Path, scale: float, cached: bool = False) -> Extraction:
    try:
        _, kit_text = kit.netlist(cell)
        reference = devices.read_subckt(kit_text, cell, scale)
        extracted = devices.read_subckt(out.read_text(), cell, scale)
    except (kitmod.KitError, devices.NetlistError, OSError) as e:
        raise ExtractError(f"{cell}: {e}") from e
    problems = devices.compare(reference, extracted)
    if problems:
        raise ExtractError(f"{cell}: {out} does not hold the kit's transistors: " + "; ".join(problems))
    return Extraction(cell=cell, path=out, cached=cached, port_capacitance=devices.port_capacitance(extracted),
                      devices=len(extracted.devices))


def extract_all(kit, extract: dict, cells: list[str], netlist: str, build: Path, root: Path, process: str,
                workers: int) -> list[Extraction]:
    """Every cell's extraction, one Magic process a cell in its own run folder, workers at a time."""
    version = magic_version()
    scale = models_scale(kit.models_path, process)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(extract_cell, kit, extract, cell, root / netlist.format(cell=cell),
                               build / RUNS, version, scale) for cell in cells]
        return [future.result() for future in futures]


# REPORT

def report(extractions: list[Extraction], made_by: str) -> str:
    lines = ["# Extracted netlists", "",
             "Each cell is extracted by Magic from the kit's layout with capacitance only and device "
             "parasitics (ad, as, pd, ps), and holds the kit's transistors, matched device by device on model, "
             "W, L and the port nets they touch. The table gives the total extracted capacitance on each port "
             "net in fF.", "", f"Generated by {made_by}.", "",
             "| cell | devices | port capacitance (fF) |", "| --- | --- | --- |"]
    for item in extractions:
        caps = ", ".join(f"{port} {value * 1e15:.3f}" for port, value in item.port_capacitance.items())
        lines.append(f"| {item.cell.removeprefix('sky130_fd_sc_hd__')} | {item.devices} | {caps} |")
    return "\n".join(lines) + "\n"


# FLAVOURS

def flavour_netlist(kit, root: Path, flavour: dict):
    """The netlist reader of a flavour: cell -> (ports, `.subckt` text). A flavour that names no netlist
    file takes the kit's plain SPICE; one that does must keep the kit's ports in the kit's order."""
    template = flavour.get("netlist")
    if template is None:
        return kit.netlist

    def read(cell: str) -> tuple[list[str], str]:
        path = root / template.format(cell=cell)
        if not path.is_file():
            raise ExtractError(f"{shown(path, root)} does not exist; `snapccs extract` writes it")
        ports, text = kitmod.subckt(path, cell)
        kit_ports, _ = kit.netlist(cell)
        if ports != kit_ports:
            raise ExtractError(f"{shown(path, root)}: ports {' '.join(ports)} are not the kit's "
                               f"{' '.join(kit_ports)}")
        return ports, text

    return read
