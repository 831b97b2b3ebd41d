from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from .liberty import cell_names

SCRIPT = Path("yosys/map.ys")
DESIGN = Path("tests/cases/yosys/adder_select.v")
LIB_LINK = "cells.lib"          # names that yosys/map.ys reads and writes in the work directory
DESIGN_LINK = "design.v"
LOG = "yosys.log"
CONSOLE = "yosys.out"
NETLIST = "mapped.json"
VERILOG = "mapped.v"
TMP = "yosys-tmp"

# ABC prints this for every purely combinational network; it says nothing about the library.
BENIGN = ("ABC: Warning: The network is combinational",)

# What ABC prints when the library lacks a two-input AND, NAND, OR or NOR (or any usable gate).
ABC_LIBRARY = ("Nf_ManCutMatch", "cell classes cannot be used", "Current library is not available",
               "cannot detect the AND2")

ERROR = re.compile(r"\berrors?\b", re.IGNORECASE)
WARNING = re.compile(r"\bwarnings?\b", re.IGNORECASE)
AREA = re.compile(r"Chip area for module '\\?([^']+)': ([0-9.eE+-]+)")


class MappingError(RuntimeError):
    """A missing tool or input, a failed Yosys run, or a mapped netlist that cannot be used."""


# LIBERTY

def liberty_cells(path: Path) -> set[str]:
    try:
        names = cell_names(path)
    except OSError as e:
        raise MappingError(f"Liberty {path}: {e.strerror or e}") from e
    if not names:
        raise MappingError(f"Liberty {path}: no cell group")
    return names


# YOSYS

def run_yosys(yosys: str, script: Path, lib: Path, design: Path, out: Path) -> str:
    """Runs the script in out and returns its log and console output."""
    exe = shutil.which(yosys)
    if exe is None:
        raise MappingError(f"yosys not found: {yosys}")
    for what, path in (("script", script), ("Liberty", lib), ("design", design)):
        if not Path(path).is_file():
            raise MappingError(f"{what} {path} does not exist")

    # Old outputs are removed first, so a failed run can never be judged on the last good netlist.
    out.mkdir(parents=True, exist_ok=True)
    for name in (LIB_LINK, DESIGN_LINK, LOG, CONSOLE, NETLIST, VERILOG):
        (out / name).unlink(missing_ok=True)
    (out / LIB_LINK).symlink_to(Path(lib).resolve())
    (out / DESIGN_LINK).symlink_to(Path(design).resolve())

    # ABC caches the Liberty as SCL under TMPDIR, keyed on the path text and trusted while it is
    # newer than the file. A private, emptied TMPDIR keeps a cache of another library out of the run.
    tmp = out / TMP
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir()
    # Set TERM for Yosys and ABC. With TERM unset or dumb and a work folder path of about 60 characters
    # or more (pytest's temporary folders in CI's empty environment), ABC stops answering Yosys and
    # both wait for ever; with TERM=xterm the same run ends in under a second.
    env = dict(os.environ, TMPDIR=str(tmp.resolve()), TERM="xterm")

    try:
        run = subprocess.run([exe, "-q", "-l", LOG, "-s", str(Path(script).resolve())], cwd=out, env=env,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as e:
        raise MappingError(f"yosys could not be started: {e}") from e
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    console = run.stdout + run.stderr
    (out / CONSOLE).write_text(console)
    log = (out / LOG).read_text(errors="replace") if (out / LOG).is_file() else ""

    if run.returncode != 0:
        lines = [line.strip() for line in console.splitlines() if line.strip()]
        message = f"yosys exited with status {run.returncode}: " + " | ".join(lines[-4:])
        if any(key in console + log for key in ABC_LIBRARY):
            message += (" (ABC maps only onto a library with an inverter and a two-input AND, NAND, OR or"
                        f" NOR cell; {lib} defines {', '.join(sorted(liberty_cells(lib)))})")
        raise MappingError(message)
    if not log:
        raise MappingError(f"yosys wrote no log {out / LOG}")
    return log + console


def check_log(text: str) -> list[str]:
    """Fails on any line holding ERROR and on every warning but the benign ones, which it returns."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise MappingError(f"yosys reported an error: {errors[0]}")
    warnings = [line.strip() for line in text.splitlines() if WARNING.search(line)]
    refused = [line for line in warnings if not line.startswith(BENIGN)]
    if refused:
        raise MappingError(f"yosys warned ({len(refused)}): {refused[0]}")
    return warnings


def chip_area(text: str, top: str) -> float:
    for name, area in AREA.findall(text):
        if name == top:
            return float(area)
    raise MappingError(f"no chip area of {top} in the yosys log")


# NETLIST

def is_set(value) -> bool:
    return bool(int(value, 2)) if isinstance(value, str) else bool(value)


def check_netlist(path: Path, library: set[str]) -> tuple[str, Counter]:
    """(top module, instances by cell type) of a write_json netlist mapped onto the library."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        designs = {}
        for name, module in modules.items():
            if is_set(module.get("attributes", {}).get("blackbox", 0)):
                if name not in library:
                    raise MappingError(f"{path}: black box {name} is not a cell of the Liberty")
                continue
            designs[name] = module
        if len(designs) != 1:
            raise MappingError(f"{path}: expected one mapped module, found {len(designs)}")
        (top, module), = designs.items()
        cells = list(module.get("cells", {}).values())
        counts = Counter(cell["type"] for cell in cells)
        driven = {bit for cell in cells for pin, bits in cell["connections"].items()
                  if cell["port_directions"][pin] == "output" for bit in bits}
        outputs = {name: port["bits"] for name, port in module["ports"].items() if port["direction"] == "output"}
    except MappingError:
        raise
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
        raise MappingError(f"mapped netlist {path} is unreadable: {e!r}") from e

    internal = sorted(t for t in counts if t.startswith("$"))
    if internal:
        raise MappingError(f"{top}: Yosys internal cells left: {', '.join(internal)}")
    foreign = sorted(t for t in counts if t not in library)
    if foreign:
        raise MappingError(f"{top}: cells outside the Liberty: {', '.join(foreign)}")
    if not counts:
        raise MappingError(f"{top}: no cell instance was mapped")
    if not outputs:
        raise MappingError(f"{top}: no output port")

    # The library has no tie cell, so a constant or a feed-through on an output cannot stand.
    for name, bits in outputs.items():
        if any(bit not in driven for bit in bits):
            raise MappingError(f"{top}: output {name} is not driven by a mapped cell")
    return top, counts


# ENTRY

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m snapccs.mapping",
                                     description="Map a small design onto a Liberty with Yosys and abc -liberty.")
    parser.add_argument("--lib", type=Path, required=True, help="the Liberty file")
    parser.add_argument("--out", type=Path, required=True, help="work directory for links, log and netlists")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--script", type=Path, default=SCRIPT)
    parser.add_argument("--yosys", default="yosys")
    args = parser.parse_args(argv)

    try:
        library = liberty_cells(args.lib)
        text = run_yosys(args.yosys, args.script, args.lib, args.design, args.out)
        benign = check_log(text)
        top, counts = check_netlist(args.out / NETLIST, library)
        area = chip_area(text, top)
    except MappingError as e:
        print(f"map: FAIL {e}", file=sys.stderr)
        return 1

    for line in dict.fromkeys(benign):
        print(f"map: ignored {line}")
    cells = ", ".join(f"{n} {t}" for t, n in sorted(counts.items()))
    print(f"map: PASS {top} on {args.lib}: {sum(counts.values())} instances, area {area:g} ({cells})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
