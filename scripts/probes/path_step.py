import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import characterise, pool  # noqa: E402
from snapccs.kit import Kit  # noqa: E402
from snapccs.paths import cases, judged_pins, path_runner  # noqa: E402
from snapccs.paths.deck import path_decks, path_point  # noqa: E402

STEPS_PS = (10.0, 5.0, 2.0, 1.0, 0.5)
GATE_SHARE = 0.005       # a twentieth of the timed paths' 10 %


def worst_difference(decks, coarse, fine) -> tuple[float, str]:
    """Largest |coarse - fine| / |fine| over arrival and slew at every judged pin and edge."""
    judged = set(judged_pins(decks))
    worst, where = 0.0, ""
    for deck, a, b in zip(decks, coarse, fine):
        for pin, edges in b["pins"].items():
            if pin not in judged:
                continue
            for edge, figures in edges.items():
                for name in ("arrival", "slew"):
                    share = abs(a["pins"][pin][edge][name] - figures[name]) / abs(figures[name])
                    if share > worst:
                        worst, where = share, f"{deck.cell} {pin} {edge} {name}"
    return worst, where


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=float, nargs="+", default=STEPS_PS, help="maximum steps in ps")
    parser.add_argument("--workers", type=int, default=0)
    args = parser.parse_args()
    root = Path.cwd()
    cfg = tomllib.loads((root / "configs/sky130_hd.toml").read_text())
    kit = Kit(cfg["kit"])
    header = cfg["kit"]["header_corner"]
    design = cases.read_cases(root / cases.CASES)
    setups = [characterise.Setup(cfg, root, flavour, committed=False) for flavour in cfg["library"]["flavours"]]
    decks = [deck for setup in setups for port in design.ports
             for deck in path_decks(design, port, kit, header, setup.corner, setup.flavour, setup.netlist,
                                    setup.models.parent)]
    runner = path_runner(setups[0], root / "build", args.workers or pool.workers_default())

    def run(step_ps):
        step = float(f"{step_ps * 1e-3:.6g}")
        results = runner.run([(deck.cell, deck, path_point(design.slews[deck.meta["port"]], step))
                              for deck in decks])
        return results, sum(result["trantime"] for result in results)

    print(f"{len(decks)} path decks of {', '.join(setup.flavour for setup in setups)}")
    print("| step (ps) | worst difference against a fifth of the step | at | transient time (s) |")
    print("| --- | --- | --- | --- |")
    for step in args.steps:
        coarse, seconds = run(step)
        fine, _ = run(step / 5)
        worst, where = worst_difference(decks, coarse, fine)
        verdict = "within" if worst <= GATE_SHARE else "past"
        print(f"| {step:g} | {100 * worst:.3f} % ({verdict} {100 * GATE_SHARE:g} %) | {where} | {seconds:.1f} |",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
