import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "sky130_fd_sc_hd__a21oi_2"
WHENS = ("!A1&!A2", "!A1&A2", "A1&!A2")
LATE = "!A1&A2"                # cell_rise x 1.3, and its rise vectors 30 % later at 50 %
SLOW = "A1&!A2"                # rise_transition x 1.5, and its rise vectors 1.5 times as slow about 50 %
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima", "lumped_cap")


# LIBERTY TEXT

def block_end(text: str, start: int) -> int:
    """Index just past the brace that closes the group whose opening brace is the first at or after start."""
    depth, i = 0, text.index("{", start)
    while True:
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1


def group(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    m = re.compile(head).search(text, start, len(text) if end is None else end)
    if m is None:
        raise SystemExit(f"no {head!r} in the library")
    return m.start(), block_end(text, m.start())


def b1_groups(text: str) -> tuple[int, int, list[tuple[int, int]]]:
    """The span of a21oi_2's pin Y and the spans of its timing groups from B1."""
    cell = group(text, rf'cell \("{CELL}"\)')
    pin = group(text, r'pin \("Y"\)', *cell)
    found, at = [], pin[0]
    while True:
        m = re.compile(r"timing \(\) \{").search(text, at, pin[1])
        if m is None:
            break
        span = (m.start(), block_end(text, m.start()))
        if 'related_pin : "B1";' in text[span[0]:span[1]]:
            found.append(span)
        at = span[1]
    if not found:
        raise SystemExit(f"{CELL} has no timing group from B1")
    return pin[0], pin[1], found


def scale_table(body: str, name: str, factor: float) -> str:
    start, end = group(body, rf"\b{name} \(")
    table = body[start:end]
    values = table.index("values(")

    def scaled(m):
        return ", ".join(f"{float(x) * factor:.6g}" for x in m.group(1).split(","))

    table = table[:values] + re.sub(r'"([^"]*)"', lambda m: f'"{scaled(m)}"', table[values:])
    return body[:start] + table + body[end:]


def half_charge_time(times: np.ndarray, currents: np.ndarray) -> float:
    charge = np.concatenate([[0.0], np.cumsum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)])
    return float(np.interp(0.5, charge / charge[-1], times))


def edit_vectors(body: str, shift: float, stretch: float) -> str:
    """Each output_current_rise vector moved so its 50 % point comes shift x (t50 - reference_time) later,
    and stretched by stretch about that point with its current divided by stretch (same charge)."""
    start, end = group(body, r"output_current_rise \(\)")
    block = body[start:end]

    def edit(m):
        vector = m.group(0)
        reference = float(re.search(r"reference_time : ([^;]+);", vector).group(1))
        times = np.array([float(x) for x in re.search(r'index_3\("([^"]*)"\)', vector).group(1).split(",")])
        currents = np.array([float(x) for x in re.search(r'values\("([^"]*)"\)', vector).group(1).split(",")])
        t50 = half_charge_time(times, currents)
        moved = t50 + shift * (t50 - reference) + stretch * (times - t50)
        vector = re.sub(r'index_3\("[^"]*"\)', 'index_3("' + ", ".join(f"{t:.6g}" for t in moved) + '")', vector)
        return re.sub(r'values\("[^"]*"\)', 'values("' + ", ".join(f"{c / stretch:.6g}" for c in currents) + '")',
                      vector)

    block = re.sub(r"vector \([^)]*\) \{.*?\}", edit, block, flags=re.S)
    return body[:start] + block + body[end:]


def conditional(base: str, when: str) -> str:
    body = re.sub(r'\n\s*(when|sdf_cond) : "[^"]*";', "", base)
    indent = re.search(r'\n(\s*)related_pin', body).group(1)
    body = body.replace('related_pin : "B1";', f'related_pin : "B1";\n{indent}when : "{when}";\n'
                                                f'{indent}sdf_cond : "{when}";', 1)
    if when == LATE:
        body = edit_vectors(scale_table(body, "cell_rise", 1.3), 0.3, 1.0)
    if when == SLOW:
        body = edit_vectors(scale_table(body, "rise_transition", 1.5), 0.0, 1.5)
    return body


def variants(text: str) -> dict:
    """Libraries whose a21oi_2 B1->Y is the three conditional groups, or one of them alone."""
    _, _, spans = b1_groups(text)
    bases = [text[a:b] for a, b in spans]
    base = next((g for g in bases if f'when : "{WHENS[0]}";' in g), bases[0])
    groups = {when: conditional(base, when) for when in WHENS}
    first, last = spans[0][0], spans[-1][1]
    between = text[first:last]
    for a, b in spans:
        between = between.replace(text[a:b], "", 1)
    if between.strip():
        raise SystemExit(f"{CELL} pin Y has other groups between its B1 groups")
    out = {"three": text[:first] + "\n".join(groups.values()) + text[last:]}
    for when, body in groups.items():
        out[when] = text[:first] + body + text[last:]
    return out


# DESIGN

VERILOG = f"""module probe (b, a1, a2, out);
  input b, a1, a2;
  output out;
  wire y;
  {CELL} u1 (.A1(a1), .A2(a2), .B1(b), .Y(y));
  sky130_fd_sc_hd__clkinv_4 u2 (.A(y), .Y(out));
endmodule
"""
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "probe"
*DATE "none"
*VENDOR "snapccs"
*PROGRAM "probe"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET y 12
*CONN
*I u1:Y O *D sky130_fd_sc_hd__a21oi_2
*I u2:A I *D sky130_fd_sc_hd__clkinv_4
*CAP
1 u1:Y 6
2 y:1 6
*RES
1 u1:Y y:1 100
2 y:1 u2:A 1
*END
"""
CUT = ["set_disable_timing -from A1 -to Y [get_cells u1]", "set_disable_timing -from A2 -to Y [get_cells u1]"]
SDC = {
    "free": CUT + ["set_false_path -from [get_ports a1]", "set_false_path -from [get_ports a2]"],
    "free, no false path": CUT,
    "held at A1=0 A2=0": CUT + ["set_case_analysis 0 [get_ports a1]", "set_case_analysis 0 [get_ports a2]"],
}
TCL = """read_liberty {lib}
read_verilog {folder}/probe.v
link_design probe
read_spef {folder}/probe.spef
create_clock -name vclk -period 20
set_input_delay 1.0 -clock vclk [get_ports b]
set_input_transition 0.1 [get_ports b]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [get_ports out]
{sdc}
set_delay_calculator {calculator}
report_checks -format end > /dev/null
foreach name {{u1/A1 u1/B1 u1/Y u2/Y}} {{
  set p [get_pins $name]
  puts "pin $name [get_property $p arrival_max_rise] [get_property $p arrival_max_fall]\\
 [get_property $p slew_max_rise] [get_property $p slew_max_fall]"
}}
foreach edge [join [get_timing_edges -from [get_pins u1/B1] -to [get_pins u1/Y]]] {{
  foreach arc [$edge timing_arcs] {{
    if {{[$arc to_edge_name] eq "rise"}} {{
      puts "group [$edge cond] [lindex [$edge arc_delays $arc] end] [$edge is_disabled_constant]"
    }}
  }}
}}
"""


def run(folder: Path, lib: Path, calculator: str, sdc: list) -> dict:
    script = folder / "probe.tcl"
    script.write_text(TCL.format(lib=lib, folder=folder, calculator=calculator, sdc="\n".join(sdc)))
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise SystemExit(f"sta exited {proc.returncode}: {text[-800:]}")
    out = {"complaints": [ln for ln in text.splitlines() if "Warning" in ln or "Error" in ln], "groups": {}}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0] == "pin":
            out[f[1]] = [float(x) for x in f[2:]]
        elif f and f[0] == "group":
            out["groups"][f[1]] = (float(f[2]) * 1e9, f[3] == "1")
    return out


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--lib", type=Path, default=Path("build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    p.add_argument("--work", type=Path, default=Path("build/probes/conditional_groups"))
    args = p.parse_args()
    folder = args.work.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.v").write_text(VERILOG)
    (folder / "probe.spef").write_text(SPEF)
    text = args.lib.read_text()
    print(f"{args.lib}: {len(b1_groups(text)[2])} B1->Y group(s) of {CELL}, "
          f"{text.count('when :')} when attributes in the library")
    libs = {}
    for name, body in variants(text).items():
        libs[name] = folder / f"{name.replace('!', 'n').replace('&', '_')}.lib"
        libs[name].write_text(body)

    # B1 falls at 1.0 ns, so Y rises; arrival and slew in ps, arrival from B1's
    complaints = []
    for calculator in CALCULATORS:
        print(f"\n{calculator}")
        alone = {}
        for when in WHENS:
            r = run(folder, libs[when], calculator, SDC["free"])
            complaints += r["complaints"]
            alone[when] = (r["u1/Y"][0] - 1.0, r["u1/Y"][2])
            print(f"  only {when:8} Y rise {alone[when][0] * 1e3:7.2f} ps, slew {alone[when][1] * 1e3:7.2f} ps")
        for name, sdc in SDC.items():
            r = run(folder, libs["three"], calculator, sdc)
            complaints += r["complaints"]
            y_arrival, y_slew = r["u1/Y"][0] - 1.0, r["u1/Y"][2]
            late = [w for w in WHENS if abs(alone[w][0] - y_arrival) < 1e-6]
            slow = [w for w in WHENS if abs(alone[w][1] - y_slew) < 1e-6]
            groups = ", ".join(f"{w or 'no when'} {d * 1e3:.2f}{' (constant)' if c else ''}"
                               for w, (d, c) in r["groups"].items())
            print(f"  three, {name}: Y rise {y_arrival * 1e3:7.2f} ps (as {', '.join(late) or 'no group alone'}), "
                  f"slew {y_slew * 1e3:7.2f} ps (as {', '.join(slow) or 'no group alone'}); "
                  f"u2/Y fall {(r['u2/Y'][1] - 1.0) * 1e3:.2f} ps; u1/A1 rise arrival {r['u1/A1'][0]}; "
                  f"group delays {groups}")
    print(f"\nWarnings and errors printed by sta: {len(complaints)}" + "".join(f"\n  {c}" for c in complaints))
    return 0


if __name__ == "__main__":
    sys.exit(main())
