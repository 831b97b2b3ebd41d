import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import decks, spice  # noqa: E402
from snapccs.kit import Kit  # noqa: E402
from snapccs.model import Corner  # noqa: E402


def main() -> int:
    cfg = tomllib.loads(Path("configs/sky130_hd.toml").read_text())
    kit = Kit(cfg["kit"])
    models = kit.write_models("tt", Path("build/models")).parent.resolve()
    name = "sky130_fd_sc_hd__a21oi_2"
    ports, net = kit.netlist(name)
    cell = kit.cell("tt_025C_1v80", name)
    arc = next(a for a in cell.arcs if a.related_pin == "B1")
    supplies = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    for state in ((0, 0), (0, 1), (1, 0)):
        deck = decks.render_arc_deck(cell=name, flavour="plain", corner=corner, models=models,
                                     netlist_text=net, ports=ports, related="B1", pin="Y", sense="negative_unate",
                                     side={"A1": state[0], "A2": state[1]}, supplies=supplies)
        points = [decks.Point(0.1, arc.index_2[-1], 10, 22, 0.005), decks.Point(0.1, arc.index_2[3], 3, 6.5, 0.001)]
        res = spice.run_batch(deck, points, Path("build/runs/probe"), lambda d, p, t, vectors, m: m, "probe")
        for p, r in zip(points, res):
            print(f"A1,A2={state[0]}{state[1]} load {p.load:g} pF: B1 rise -> Y fall {r['m_first'] * 1e12:.1f} ps, "
                  f"B1 fall -> Y rise {r['m_second'] * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
