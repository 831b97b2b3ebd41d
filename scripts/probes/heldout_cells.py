import csv
import sys
from pathlib import Path

# The worst heldout figures per target corner and cell from the rows of one heldout bench run, as a
# table, with the figures past the locked rows marked. Run from the project root after signoff:
# python scripts/probes/heldout_cells.py build/signoff/hd_corners/spec/heldout/<corner>/heldout.csv

LIMITS = {"delay_bound_used": 1.0, "slew_bound_used": 1.0, "charge_err_fc": 2.0, "charge_err_pct": 1.0,
          "rcap_err_pct": 5.0}


def main(path: Path) -> int:
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    print("| corner | cell | " + " | ".join(LIMITS) + " |")
    print("| --- | --- |" + " --- |" * len(LIMITS))
    for corner in sorted({r["corner"] for r in rows}):
        for cell in sorted({r["part"].split("/")[0] for r in rows}):
            mine = [r for r in rows if r["corner"] == corner and r["part"].startswith(cell + "/")]
            worst = {name: max(float(r[name]) for r in mine) for name in LIMITS}
            shown = [f"**{worst[n]:.3f}**" if worst[n] > LIMITS[n] else f"{worst[n]:.3f}" for n in LIMITS]
            print(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | " + " | ".join(shown) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1])))
