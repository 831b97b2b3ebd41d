import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import compress, train  # noqa: E402
from snapccs.cache import Cache  # noqa: E402
from snapccs.ccs import FRACTIONS  # noqa: E402
from snapccs.project import load_config  # noqa: E402
from snapccs.runner import Runner  # noqa: E402
from snapccs.tables import edge_of  # noqa: E402
from snapccs.vt import VT  # noqa: E402

# The worst delay entry of a heldout bench run, recomputed by hand from the direct run in the cache and
# the prediction that `snapccs fit` wrote, and the charge of its predicted vector summed interval by
# interval. Run from the project root after signoff: python scripts/probes/heldout_hand.py <heldout.csv>


def main(path: Path) -> int:
    with open(path) as f:
        rows = list(csv.DictReader(f))
    row = max((r for r in rows if r["edge"] in ("rise", "fall")), key=lambda r: float(r["delay_bound_used"]))
    print(f"worst delay entry of {path}: {row['part']} at {row['vdd']} V, {row['temp']} C, slew {row['slew']} ns, "
          f"load {row['load']} pF, {row['edge']}: delay_bound_used {row['delay_bound_used']}")

    # Direct run from the cache
    root = Path.cwd()
    cfg = load_config(root / "configs/sky130_hd.toml")
    cell = row["part"].split("/")[0]
    release = train.Release2(cfg, root, root / "build", [cell])
    runner = Runner(Cache(root / "build/cache", release.setup.versions()), root / "build/runs-probe", 1,
                    release.setup.thresholds(), 4, out=open("/dev/null", "w"))
    runner.drive(release.programs(training=False))
    if runner.stats.transients:
        raise SystemExit(f"{runner.stats.transients} direct runs were not in the cache")
    index, job, m = next((i, j, k) for i, j, k in release.groups() if j.part(k) == row["part"])
    point = VT(float(row["vdd"]), float(row["temp"]))
    slew, load = float(row["slew"]), float(row["load"])
    direct = edge_of(release.job_at(index, point).results[m][(slew, load)], "out", row["edge"])

    # Prediction from the written file
    record = json.loads(train.predictions_path(root / "build", row["part"]).read_text())
    (entry,) = [e for e in record["points"] if "edges" in e and (e["vdd"], e["temp"], e["slew"], e["load"])
                == (point.vdd, point.temp, slew, load)]
    predicted = entry["edges"][row["edge"]]
    times = compress.times(predicted)
    half = times[FRACTIONS.index(0.5)]
    delay = half - predicted["reference_time"]
    bound = max(0.05 * abs(direct["delay"]), 0.002)
    print(f"direct delay {direct['delay'] * 1e3:.4f} ps; predicted 50 % time {half * 1e3:.4f} ps less reference "
          f"time {predicted['reference_time'] * 1e3:.4f} ps = {delay * 1e3:.4f} ps; "
          f"|difference| / max(5 %, 2 ps) = {abs(delay - direct['delay']) / bound:.4f}")

    # Charge of the predicted vector, interval by interval
    points = np.concatenate(([compress.t_zero(predicted)], times))
    charges = np.concatenate(([0.0], np.array(FRACTIONS) * predicted["q_net"]))
    currents = np.diff(charges) / np.diff(points)
    summed = float(np.sum(currents * np.diff(points)))
    print(f"predicted vector: {len(currents)} intervals, summed charge {summed * 1e3:.4f} fC against "
          f"0.999 * q_net = {0.999 * predicted['q_net'] * 1e3:.4f} fC (share {predicted['share']:.6f} of "
          f"C * Vdd = {load * point.vdd * 1e3:.4f} fC)")
    t50 = direct["fractions"][FRACTIONS.index(0.5)]
    k = int(np.searchsorted(points, t50)) - 1
    by_hand = charges[k] + currents[k] * (t50 - points[k])
    print(f"at the direct 50 % time {t50 * 1e3:.4f} ps the predicted vector has delivered {by_hand * 1e3:.4f} fC, "
          f"the direct run {0.5 * direct['q_net'] * 1e3:.4f} fC: {abs(by_hand - 0.5 * direct['q_net']) * 1e3:.4f} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1])))
