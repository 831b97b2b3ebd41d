import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import kit as kitmod  # noqa: E402
from snapccs import measure, waveform  # noqa: E402
from snapccs.project import load_config  # noqa: E402

VDD = 1.8
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
STAGES = 6
WIRE = (13.5, 2.55, 4)          # ohm, fF, pi segments: 15 um of met1
FIRST = (9.0, 1.7, 4)           # 10 um of met1 from buf_2 to the first stage
HOLD = 2.4                      # ns from one port edge to the other
MEASURED = (3, 4)               # stages split apart


def wire(name, a, b, ohm, ff, segments):
    nodes = [a] + [f"{name}_{k}" for k in range(1, segments)] + [b]
    lines = []
    for k in range(segments):
        lines += [f"r{name}{k} {nodes[k]} {nodes[k + 1]} {ohm / segments:.6g}",
                  f"c{name}{k}a {nodes[k]} 0 {ff / segments / 2:.6g}f",
                  f"c{name}{k}b {nodes[k + 1]} 0 {ff / segments / 2:.6g}f"]
    return lines


def instance(kit, name, cell, connections):
    ports, _ = kit.netlist(cell)
    return f"x{name} {' '.join(SUPPLIES.get(p, connections.get(p, '0')) for p in ports)} {cell}"


def chain(kit, cell, load, side, source=None, start=1):
    """The fanout-of-four chain from stage `start`, whose input node s<start-1> is driven by `source`
    (the port, buf_2 and the first wire by default)."""
    sides = {pin: "vdd" for pin in side}
    lines = []
    if source is None:
        lines.append(f"vin in 0 pwl(0 0 0.1n 0 {0.1 + 0.04 / 0.6:.6g}n {VDD} {0.1 + HOLD:.6g}n {VDD} "
                     f"{0.1 + HOLD + 0.04 / 0.6:.6g}n 0)")
        lines.append(instance(kit, "drv", "sky130_fd_sc_hd__buf_2", {"A": "in", "X": "d0"}))
        lines += wire("w0", "d0", "s0", *FIRST)
    else:
        lines.append(f"vsrc s{start - 1} 0 {source}")
    for k in range(start, STAGES + 1):
        lines.append(instance(kit, f"st{k}", cell, {"A": f"s{k - 1}", "Y": f"o{k}", **sides}))
        lines += wire(f"w{k}", f"o{k}", f"s{k}", *WIRE)
        for m in range(3):
            lines.append(instance(kit, f"cp{k}_{m}", cell, {"A": f"s{k}", "Y": f"c{k}_{m}", **sides}))
            lines.append(f"cc{k}_{m} c{k}_{m} 0 {load}f")
    lines.append(f"cport s{STAGES} 0 {load}f")
    return lines


def run(kit, models, cells, lines, saves, tstop=5.0):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "out.txt"
        netlists = "\n".join(kit.netlist(c)[1] for c in sorted(set(cells)))
        deck = "\n".join([f"chain stage probe", f'.include "{models.resolve()}"', ".temp 25",
                          ".options method=trap", netlists, f"vvdd vdd 0 {VDD}", *lines, ".control",
                          "set num_threads=1", "set wr_singlescale", f"save {' '.join(saves)}",
                          f"tran 0.002n {tstop}n 0 0.002n", f"wrdata {out} {' '.join(saves)}", "quit", ".endc",
                          ".end", ""])
        (Path(folder) / "probe.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, check=True)
        data = np.loadtxt(out)
    return data[:, 0] * 1e9, {name: data[:, k + 1] for k, name in enumerate(saves)}


def stage(t, v, k, edge, window):
    out = "fall" if edge == "rise" else "rise"
    t_in = measure.last_crossing(t, v[f"v(s{k - 1})"], VDD / 2, edge, *window)
    t_out = measure.last_crossing(t, v[f"v(o{k})"], VDD / 2, out, *window)
    return t_out - t_in, measure.slew(t, v[f"v(s{k - 1})"], VDD, edge, window=window), \
        measure.slew(t, v[f"v(o{k})"], VDD, out, window=window)


def source_of(times, volts):
    return "pwl(" + " ".join(f"{a:.6g}n {b:.6g}" for a, b in zip(times, volts)) + ")"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="sky130_fd_sc_hd__clkinv_4")
    parser.add_argument("--load", type=float, default=10.0, help="fF on each copy's output and on the port")
    args = parser.parse_args()
    side = ["B"] if "nand2" in args.cell else []
    cfg = load_config(Path("configs/sky130_hd.toml"))
    kit = kitmod.Kit(cfg["kit"])
    models = kit.write_models("tt", Path("build/models"))
    cells = ["sky130_fd_sc_hd__buf_2", args.cell]
    saves = [f"v(s{k})" for k in range(STAGES + 1)] + [f"v(o{k})" for k in range(1, STAGES + 1)]
    t, v = run(kit, models, cells, chain(kit, args.cell, args.load, side), saves)
    driver = waveform.driver()
    straight = np.array(waveform.LEVELS) / 0.6
    share = waveform.CHAIN_SHARE
    measured = {edge: (np.array(driver.times(edge)) - (1 - share) * straight) / share for edge in waveform.EDGES}

    print(f"{args.cell}, six stages, {args.load:g} fF, plain, tt: one stage driven three ways at the same "
          "20-80 % input slew, the rest of the chain in place")
    print("| stage | input edge | input slew (ps) | in the chain (ps) | recorded edge replayed | straight ramp | "
          "inv_1 chain's edge | driver waveform | output slew in the chain (ps) | straight ramp | "
          "inv_1 chain's edge | driver waveform |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for k in MEASURED:
        for window in ((0.0, HOLD), (HOLD, t[-1])):
            node = v[f"v(s{k - 1})"]
            edge = "rise" if node[np.searchsorted(t, window[1] - 0.1)] > VDD / 2 else "fall"
            delay, slew_in, slew_out = stage(t, v, k, edge, window)
            keep = (t >= window[0]) & (t <= window[1])
            start, level = 0.3, (0.0 if edge == "rise" else VDD)
            shares = waveform.LEVELS if edge == "rise" else [1 - x for x in waveform.LEVELS]
            sources = {
                "replay": source_of(np.concatenate([[0.0], t[keep] - window[0] + start]),
                                    np.concatenate([[node[keep][0]], node[keep]])),
                "ramp": source_of([0.0, start, start + slew_in / 0.6],
                                  [level, level, VDD - level]),
                "chain": source_of([0.0] + [start + x * slew_in for x in measured[edge]],
                                   [level] + [s * VDD for s in shares]),
                "driver": source_of([0.0] + [start + x * slew_in for x in driver.times(edge)],
                                    [level] + [s * VDD for s in shares]),
            }
            found = {}
            for name, source in sources.items():
                t2, v2 = run(kit, models, [args.cell], chain(kit, args.cell, args.load, side, source, k),
                             [f"v(s{j})" for j in range(k - 1, STAGES + 1)] + [f"v(o{j})" for j in range(k, STAGES + 1)],
                             tstop=3.0)
                found[name] = stage(t2, v2, k, edge, (0.0, 3.0))
            pct = lambda a, b: f"{100 * (a / b - 1):+.1f} %"
            print(f"| {k} | {edge} | {slew_in * 1e3:.1f} | {delay * 1e3:.1f} | "
                  f"{pct(found['replay'][0], delay)} | {pct(found['ramp'][0], delay)} | "
                  f"{pct(found['chain'][0], delay)} | {pct(found['driver'][0], delay)} | {slew_out * 1e3:.1f} | "
                  f"{pct(found['ramp'][2], slew_out)} | {pct(found['chain'][2], slew_out)} | "
                  f"{pct(found['driver'][2], slew_out)} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
