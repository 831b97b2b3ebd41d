import functools
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import characterise, decks, spice  # noqa: E402
from snapccs.reduce import reduce_arc  # noqa: E402


def main() -> int:
    cfg = tomllib.loads(Path("configs/sky130_hd.toml").read_text())
    st = characterise.Setup(cfg, Path.cwd())
    red = functools.partial(reduce_arc, thresholds=st.thresholds())
    for job in st.jobs:
        if job.cell not in ("sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__clkinv_4"):
            continue
        arc = job.arc
        res = spice.run_batch(job.decks[0], characterise.calib_points(arc), Path("build/runs/probe"), red,
                              "calibration")
        for p, r in zip(characterise.calib_points(arc), res):
            job.calib[(p.slew, p.load)] = [r]
        points = []
        for s in (arc.index_1[0], arc.index_1[-1]):
            for c in (arc.index_2[0], arc.index_2[-1]):
                p = job.point(s, c)
                out = min(e["slew"] for e in job.estimate(s, c))
                points += [p, decks.Point(p.slew, p.load, p.tw, p.tstop, characterise.round_sig(min(s, out) / 50))]
        res = spice.run_batch(job.decks[0], points, Path("build/runs/probe"), red, "tmax")
        print(f"{job.cell} {arc.related_pin}->{arc.pin}")
        for p, r in zip(points, res):
            e = r["edges"]
            print(f"  slew {p.slew:g} ns load {p.load:g} pF tmax {p.tmax * 1e3:.3g} ps: "
                  f"{e[0]['out']} delay {e[0]['delay'] * 1e3:.2f} ps slew {e[0]['slew'] * 1e3:.2f} ps, "
                  f"{e[1]['out']} delay {e[1]['delay'] * 1e3:.2f} ps slew {e[1]['slew'] * 1e3:.2f} ps, "
                  f"transient {r['trantime']:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
