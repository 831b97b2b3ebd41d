import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import kit as kitmod  # noqa: E402
from snapccs.project import load_config  # noqa: E402

CELL = "sky130_fd_sc_hd__clkbuf_1"
SLEW = 1.35868          # ns, the receiver bench's slowest midway slew
LOAD = 9.3              # fF on X
LEVELS = (0.2, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.44)


def main() -> int:
    cfg = load_config(Path("configs/sky130_hd.toml"))
    kit = kitmod.Kit(cfg["kit"])
    models = kit.write_models("tt", Path("build/models"))
    _, text = kit.netlist(CELL)
    deck = f"""receiver probe: dQ/dV of {CELL} A on a slow ramp
.include "{models.resolve()}"
.temp 25
{text}
vvdd vdd 0 1.8
vin a 0 pwl(0 0 0.02n 0 {0.02 + SLEW / 0.6:.6g}n 1.8)
xdut a 0 0 vdd vdd x {CELL}
cl x 0 {LOAD}f
.control
set num_threads=1
tran 1p 3n
wrdata out.txt v(a) i(vin)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "probe.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, check=True)
        data = np.loadtxt(Path(folder, "out.txt"))
    t, v, current = data[:, 0], data[:, 1], -data[:, 3]
    rate = np.gradient(v, t)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    print(f"{CELL} A rising at {SLEW:g} ns into {LOAD:g} fF")
    for level in LEVELS:
        k = int(np.argmin(np.abs(v - level)))
        print(f"  {level:.2f} V: dQ/dV {current[k] / rate[k] * 1e15:.3f} fF, Q/V {charge[k] / v[k] * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
