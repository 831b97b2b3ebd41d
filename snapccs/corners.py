from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import _CORNER_RE, Kit, KitError, parse_corner
from .model import Corner
from .project import git_commit, load_config, project_root, shown

TEMPERATURES = (-40.0, 125.0)      # C, the span a target corner must lie in


@dataclass(frozen=True)
class Shipped:
    """One Liberty file of the kit and the point its name gives."""
    file: str                      # sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib
    corner: Corner                 # the point, named by the corner without its variant
    variant_of: str | None         # ff_n40C_1v95 for a variant file


@dataclass(frozen=True)
class Target:
    """A target corner that no shipped file holds, with the shipped point nearest to it."""
    corner: Corner
    nearest: Shipped


# SHIPPED FILES

def variant_base(name: str) -> str:
    """ff_n40C_1v95_ccsnoise -> ff_n40C_1v95. Raises KitError on a name that is no corner."""
    match = _CORNER_RE.fullmatch(name)
    if match is None:
        raise KitError(f"{name}: not a corner name <process>_<temperature>C_<volts>v<fraction>[_<variant>]")
    return name[:match.start("variant") - 1] if match["variant"] else name


def point(corner: Corner) -> tuple[float, float]:
    """(V, T) as files and targets are compared, voltage to the millivolt."""
    return round(corner.vdd, 3), round(corner.temp, 3)


def shipped(kit: Kit) -> list[Shipped]:
    """Every `<library>__<corner>.lib` of the kit, variants included, sorted by file name. A file name
    that does not parse raises KitError with its path."""
    files = [Shipped(f"{kit.library}__{corner.name}.lib", corner, None) for corner in kit.shipped_corners()]
    for name in kit.corner_variants():
        base = variant_base(name)
        files.append(Shipped(f"{kit.library}__{name}.lib", parse_corner(base), base))
    return sorted(files, key=lambda item: item.file)


def distinct_points(files: list[Shipped]) -> set[tuple[str, float, float]]:
    return {(item.corner.process, *point(item.corner)) for item in files}


# TARGETS

def read_targets(path: Path, where: str) -> list[Corner]:
    """The `[[corner]]` entries of a limits file as corners named by their entry's name."""
    try:
        entries = tomllib.loads(path.read_text())["corner"]
    except FileNotFoundError:
        raise SystemExit(f"snapccs corners: {where} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise SystemExit(f"snapccs corners: {where} cannot be read: {e}") from None
    except KeyError:
        raise SystemExit(f"snapccs corners: {where} has no [[corner]] entry") from None
    if not isinstance(entries, list) or not entries:
        raise SystemExit(f"snapccs corners: {where} has no [[corner]] entry")

    targets = []
    for number, entry in enumerate(entries, start=1):
        label = f"{where}, [[corner]] {number}"
        if not isinstance(entry, dict):
            raise SystemExit(f"snapccs corners: {label} is not a table")
        for key in ("name", "process"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise SystemExit(f"snapccs corners: {label} gives no {key}")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise SystemExit(f"snapccs corners: {label} ({entry['name']}) gives no number {key}")
        if not entry["vdd"] > 0:
            raise SystemExit(f"snapccs corners: {label} ({entry['name']}) has vdd {entry['vdd']:g}, not above 0")
        targets.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))

    names = [target.name for target in targets]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SystemExit(f"snapccs corners: {where} names {', '.join(repeated)} more than once")
    return targets


def nearest(target: Corner, files: list[Shipped]) -> Shipped:
    """The file nearest in temperature, then in voltage; a tie goes to the first file name."""
    voltage, temperature = point(target)
    return min(files, key=lambda item: (abs(point(item.corner)[1] - temperature),
                                        abs(point(item.corner)[0] - voltage), item.file))


def check_targets(targets: list[Corner], files: list[Shipped]) -> list[Target]:
    """Each target with its nearest shipped point. A target whose voltage and temperature some file
    holds, at any process, or one outside TEMPERATURES raises SystemExit naming every such target."""
    low, high = TEMPERATURES
    faults = []
    for target in targets:
        label = f"{target.name} ({target.process} {target.vdd:g} V {target.temp:g} C)"
        held = [item.file for item in files if point(item.corner) == point(target)]
        if held:
            faults.append(f"{label} is shipped in {', '.join(held)}")
        if not low <= target.temp <= high:
            faults.append(f"{label} lies outside {low:g} to {high:g} C")
    if faults:
        raise SystemExit("snapccs corners: " + "; ".join(faults))
    return [Target(target, nearest(target, files)) for target in targets]


# REPORT

def report(files: list[Shipped], targets: list[Target], command: str, commit: str, library: str,
           limits: str) -> str:
    low, high = TEMPERATURES
    lines = [
        f"Generated by `{command}` at commit {commit}, and not to be edited by hand.",
        "",
        f"# Shipped Liberty corners of {library}",
        "",
        f"The kit ships one Liberty file of {library} per process, voltage and temperature, and each point is "
        "read from the file name (ss_n40C_1v60 is ss at 1.60 V and -40 C). We list those points here and "
        f"check the target corners of {limits} against them.",
        "",
        "## Shipped files",
        "",
        "| corner | process | V | T (C) | variant of |",
        "|---|---|---|---|---|",
    ]
    for item in files:
        name = item.file[len(f"{library}__"):-len(".lib")]
        lines.append(f"| {name} | {item.corner.process} | {item.corner.vdd:g} | {item.corner.temp:g} | "
                     f"{item.variant_of or ''} |")
    lines += [
        "",
        f"{len(files)} files hold {len(distinct_points(files))} distinct points. A variant file repeats the "
        "point of the corner it names.",
        "",
        "## Target corners",
        "",
        "No file at any process may hold a target's voltage (to the millivolt) together with its temperature, "
        f"and every target must lie inside {low:g} to {high:g} C. The nearest shipped point is the one nearest "
        "in temperature, then in voltage, and dV and dT are the target less that point.",
        "",
        f"| target | process | V | T (C) | shipped at any process | nearest shipped | dV (mV) | dT (C) | "
        f"inside {low:g}..{high:g} C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for target in targets:
        corner, near = target.corner, target.nearest.corner
        voltage, temperature = point(corner)
        near_voltage, near_temperature = point(near)
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | no | {near.name} | "
                     f"{(voltage - near_voltage) * 1000:+.0f} | {temperature - near_temperature:+g} | yes |")
    return "\n".join(lines) + "\n"


# COMMAND

def cmd(args) -> int:
    """The kit's Liberty corners and the target corners checked against them, written to args.out."""
    root = project_root()
    cfg = load_config(root / args.config)
    try:
        kit = Kit(cfg["kit"])
        files = shipped(kit)
    except KitError as e:
        raise SystemExit(f"snapccs corners: {e}") from None
    limits = str(shown(root / args.limits, root))
    targets = check_targets(read_targets(root / args.limits, limits), files)

    out = root / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(files, targets, args.command_name, git_commit(root), kit.library, limits))
    print(f"wrote {shown(out, root)}: {len(files)} files, {len(distinct_points(files))} distinct points, "
          f"{len(targets)} targets off every shipped point")
    return 0
