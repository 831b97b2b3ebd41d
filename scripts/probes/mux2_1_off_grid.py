import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from snapccs import cache, characterise, grid, project, runner, tables  # noqa: E402
from snapccs.liberty import read_back, timing_groups, when_of  # noqa: E402

LIB = Path("build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib")
POINTS = [("A0", 0.758, 0.000751), ("A0", 1.45, 0.00506), ("A1", 1.45, 0.00506)]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def main() -> int:
    # the written groups and the cached runs of `make lib`; the off-grid points run here
    root = Path.cwd()
    st = characterise.Setup(project.load_config(root / "configs/sky130_hd.toml"), root)
    quiet = open(os.devnull, "w")
    session_runner = runner.Runner(cache.Cache(root / "build/cache", st.versions()), root / "build/runs", 2,
                                   st.thresholds(), 1, out=quiet, keep_stalls=True)
    characterise.characterise(st.jobs, session_runner, out=quiet)
    library = read_back(LIB)
    groups = {(related, when_of(t)): t for cell, _, related, _, t in timing_groups(library)
              if cell == "sky130_fd_sc_hd__mux2_1"}
    print(f"{LIB}: {LIB.read_text().splitlines()[1].strip()}")
    for related, slew, load in POINTS:
        job = next(j for j in st.jobs if j.cell == "sky130_fd_sc_hd__mux2_1" and j.arc.related_pin == related)
        results = session_runner.run([(job.cell, deck, job.point(slew, load)) for deck in job.decks])
        for when, result in zip(job.conditions, results):
            simulated = tables.quantities(result)
            cells = []
            for table in TABLES:
                g = groups[(related, when)].get_group(table)
                written = grid.bilinear(g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values"),
                                        slew, load)
                used = grid.bound_used(written, simulated[table], st.bound["pct"], st.bound["ps"])
                cells.append(f"{table} {written * 1e3:.2f}/{simulated[table] * 1e3:.2f} ps ({used:.2f})")
            print(f"{related} {slew:g} ns {load * 1e3:g} fF when {when}: " + ", ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
