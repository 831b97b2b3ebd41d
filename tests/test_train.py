from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from snapccs import compress, train
from snapccs.bench import heldout
from snapccs.ccs import FRACTIONS
from snapccs.vt import VT

BOUND = {"pct": 5.0, "ps": 2.0}
LOAD, VDD = 0.05, 1.8          # pF, V


def edge(times, reference_time=0.05, t_zero=0.0, q_net=LOAD * VDD, delay=None, slew=None) -> dict:
    """A direct run's edge record with its fraction times (ns from the ramp start)."""
    times = list(times)
    at = dict(zip(FRACTIONS, times))
    return {"out": "rise", "fractions": times, "t_zero": t_zero, "bump": None, "q_net": q_net,
            "reference_time": reference_time, "delay": at[0.5] - reference_time if delay is None else delay,
            "slew": at[0.8] - at[0.2] if slew is None else slew}


STRAIGHT = [0.1 + 0.2 * f for f in FRACTIONS]       # a constant current of C * VDD / 0.2 ns


# SUB-GRIDS AND SAMPLES

def test_subgrid_keeps_both_ends_and_the_middle_load():
    slews = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5]
    loads = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]
    sub = train.subgrid_of(slews, loads, 4, 0.01)
    assert sub.slews == (0.01, 0.05, 0.5, 1.5)
    assert sub.loads == (0.001, 0.005, 0.01, 0.02, 0.1)
    assert train.subgrid_of(slews, loads, 20, 0.01).slews == tuple(slews)
    with pytest.raises(train.TrainError, match="no interval"):
        train.subgrid_of(slews, loads, 1, 0.01)


def test_sample_lies_off_the_subgrid_with_one_point_in_its_last_interval():
    grid = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    sub = (1, 4, 7, 10)
    picked = train.sample_axis(grid, sub)
    assert picked == [2, 5, 9]
    assert not set(picked) & set(sub) and 7 < picked[-1] < 10
    assert train.sample_axis([1, 2, 3, 4], (1, 2, 4)) == [1, 3, 4]
    assert train.sample_axis([1, 2, 3, 4, 5], (1, 2, 3, 4, 5)) == [1, 3, 5]


def test_read_subgrids_refuses_a_grid_without_its_ends(tmp_path):
    class Job:
        widenings = [type("W", (), {"slews": [0.01, 0.1, 1.0], "loads": [0.001, 0.01, 0.1]})()]
        arc = type("A", (), {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01, 0.1]})()

        def part(self, m):
            return "cell/A->Y/negative_unate"

    path = tmp_path / "vt.toml"
    path.write_text('[[group]]\npart = "cell/A->Y/negative_unate"\nslews = [0.01, 1.0]\nloads = [0.001, 0.01, 0.1]\n')
    assert train.read_subgrids(path, [Job()])["cell/A->Y/negative_unate"].slews == (0.01, 1.0)
    path.write_text('[[group]]\npart = "cell/A->Y/negative_unate"\nslews = [0.01, 0.1]\nloads = [0.001, 0.01, 0.1]\n')
    with pytest.raises(train.TrainError, match="both ends"):
        train.read_subgrids(path, [Job()])
    path.write_text('[[group]]\npart = "cell/A->Y/negative_unate"\nslews = [0.01, 1.0]\nloads = [0.001, 0.1]\n')
    with pytest.raises(train.TrainError, match="middle load"):
        train.read_subgrids(path, [Job()])
    path.write_text('[[group]]\npart = "other"\n')
    with pytest.raises(train.TrainError, match="no sub-grid for cell"):
        train.read_subgrids(path, [Job()])
    path.write_text("[[group]\n")
    with pytest.raises(train.TrainError, match="no \\[\\[group\\]\\]"):
        train.read_subgrids(path, [Job()])


# FIGURES

def predicted(times, reference_time=0.05, q_net=LOAD * VDD) -> dict:
    c = compress.compress(edge(times, reference_time), LOAD, VDD)
    c["q_net"] = q_net
    return c


def test_an_exact_prediction_has_no_error():
    found = train.compare_edge(predicted(STRAIGHT), edge(STRAIGHT), LOAD, VDD, BOUND)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in found.values())


def test_a_stretched_prediction_moves_the_charge_figure():
    # Times from the ramp start 1 % longer: at the direct 50 % time, 0.2 ns, the prediction has delivered
    # charge up to 0.2 / 1.01 ns at a constant C * VDD / 0.2 ns, short by 0.5 * 0.01 / 1.01 of C * VDD
    # at 10 %, 50 % and 90 % alike shifted by their own times; the 90 % point is the worst.
    stretched = [1.01 * t for t in STRAIGHT]
    found = train.compare_edge(predicted(stretched), edge(STRAIGHT), LOAD, VDD, BOUND)
    t90 = 0.1 + 0.2 * 0.9
    by_hand = (t90 - t90 / 1.01) / 0.2 * LOAD * VDD           # pC
    assert found["charge_err_fc"] == pytest.approx(by_hand * 1e3, rel=1e-6)
    assert found["charge_err_pct"] == pytest.approx(100 * by_hand / (LOAD * VDD), rel=1e-6)
    delay = 0.2 - 0.05
    assert found["delay_bound_used"] == pytest.approx(0.01 * 0.2 / max(0.05 * delay, 0.002), rel=1e-6)


def test_charge_outside_the_predicted_waveform():
    c = predicted(STRAIGHT)
    assert train.predicted_charge(c, -0.01) == 0.0 and train.predicted_charge(c, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert train.predicted_charge(c, 10.0) == pytest.approx(0.999 * LOAD * VDD)
    assert train.predicted_charge(c, STRAIGHT[FRACTIONS.index(0.5)]) == pytest.approx(0.5 * LOAD * VDD)


def test_receiver_error_is_the_worst_of_both_edges_and_both_capacitances():
    direct = {"edges": [{"in": "rise", "out": "fall", "c1": 2.0e-3, "c2": 1.5e-3},
                        {"in": "fall", "out": "rise", "c1": 2.2e-3, "c2": 1.6e-3}]}
    exact = {"c1_rise": 2.0e-3, "c2_rise": 1.5e-3, "c1_fall": 2.2e-3, "c2_fall": 1.6e-3}
    assert train.compare_receiver(exact, direct) == 0.0
    assert train.compare_receiver({**exact, "c2_fall": 1.68e-3}, direct) == pytest.approx(5.0)
    assert train.compare_receiver({**exact, "c1_rise": 1.8e-3, "c2_fall": 1.68e-3}, direct) == pytest.approx(10.0)


# ROWS OF THE HELDOUT BENCH

def rows(delay_cold, delay_hot):
    base = {**dict.fromkeys(train.FIGURES, 0.1), "part": "cell_a/A->Y/negative_unate"}
    return [{**base, "corner": "cold_fast", "delay_bound_used": delay_cold},
            {**base, "corner": "automotive_hot", "delay_bound_used": delay_hot},
            {**base, "corner": "low_voltage", "rcap_err_pct": 2.0},
            {**base, "corner": "cold_fast", "part": "cell_b/A->Y/negative_unate", "charge_err_pct": 1.4}]


def plan(written, excluded=()):
    from snapccs.vt import Plan
    targets = {"low_voltage": None, "automotive_hot": None, "cold_fast": None}
    return Plan(tt=None, training=[], heldout=[], targets=targets, owner=[], written=list(written),
                excluded=list(excluded))


def test_a_corner_left_unwritten_moves_out_of_the_rows():
    every = heldout.figures(rows(1.3, 0.4), plan(["low_voltage", "automotive_hot", "cold_fast"]))
    assert every["delay_bound_used"] == 1.3
    kept = heldout.figures(rows(1.3, 0.4), plan(["low_voltage", "automotive_hot"]))
    assert kept["delay_bound_used"] == 0.4 and kept["cold_fast_delay_bound_used"] == 1.3
    assert heldout.figures(rows(0.4, 1.3), plan(["low_voltage", "cold_fast"]))["delay_bound_used"] == 0.4
    assert kept["rcap_err_pct"] == 2.0
    assert "delay_bound_used" not in heldout.figures(rows(1.3, 0.4), plan([]))


def test_a_cell_left_out_of_a_written_corner_moves_out_of_the_rows():
    written = ["automotive_hot", "cold_fast"]
    assert heldout.figures(rows(0.4, 0.3), plan(written))["charge_err_pct"] == 1.4
    kept = heldout.figures(rows(0.4, 0.3), plan(written, ["cold_fast/cell_b"]))
    assert kept["charge_err_pct"] == 0.1 and kept["cold_fast_charge_err_pct"] == 1.4
    assert heldout.figures(rows(0.4, 0.3), plan(written, ["cold_fast/cell_a"]))["charge_err_pct"] == 1.4


def test_the_bench_outside_signoff_fails(tmp_path):
    args = heldout.arguments(["--config", "configs/sky130_hd.toml"])
    with pytest.raises(heldout.BenchError, match="SIGNOFF_HEADER"):
        heldout.open_release(args, {"SIGNOFF_DIR": str(tmp_path)})


# COUNTS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sample_release():
    from snapccs.project import load_config
    cfg = load_config(ROOT / "configs/sky130_hd.toml")
    return cfg, train.Release2(cfg, ROOT, ROOT / "build", cfg["release2"]["sample"])


def test_release2_counts_hold_the_sample_under_its_cap_and_fail_just_past_it(sample_release):
    from snapccs.characterise import check_caps
    cfg, release = sample_release
    p = train.plan_counts(release, int(cfg["budget"]["processes_per_deck"]))
    assert p["transients"] <= int(cfg["budget"]["release2_sample_transients"])
    check_caps(p, p["transients"], p["processes"])
    with pytest.raises(SystemExit, match="transients exceed"):
        check_caps(p, p["transients"] - 1, p["processes"])


def test_release2_counts_each_part_of_one_arc(sample_release):
    _, release = sample_release
    job = next(j for j in release.setup.jobs if j.cell == "sky130_fd_sc_hd__clkinv_4")
    (row,) = [r for r in train.plan_counts(release, 4)["rows"] if r["cell"] == job.cell]
    sub = len(release.subgrids[job.part(0)].points())
    sample = len(release.heldout_wanted(job, 0))
    training = len(release.plan.training) - 1
    assert training == 20
    assert row["transients"] == 4 * (training + 3 + 3) + training * sub + (3 + 3) * sample
    assert row["processes"] == 4


def test_garbled_predictions_fail(tmp_path):
    path = tmp_path / "group.json"
    with pytest.raises(train.TrainError, match="no predictions"):
        train.read_predictions(path)
    path.write_text('{"part": "x"}')
    with pytest.raises(train.TrainError, match="no predictions"):
        train.read_predictions(path)
    path.write_text('{"part": "x", "points": [')
    with pytest.raises(train.TrainError, match="no predictions"):
        train.read_predictions(path)


def test_every_side_state_gets_its_own_predictions_file():
    names = [train.safe_name(f"sky130_fd_sc_hd__mux2_1/A0->X/positive_unate/{when}")
             for when in ("!A1&!S", "A1&!S", "!A1&S", "A1&S")]
    assert len(set(names)) == 4
    assert names[0] == "sky130_fd_sc_hd__mux2_1.A0-X.positive_unate.notA1+notS"


def test_a_prediction_with_a_vanishing_gap_still_gives_its_figures():
    # A gap of 1e-30 ns vanishes in the sum, which the rebuilt times refuse; the judge still measures it.
    c = predicted(STRAIGHT)
    c["gaps"] = list(c["gaps"])
    c["gaps"][5] = -69.0
    with pytest.raises(compress.MeasureError):
        compress.times(c)
    found = train.compare_edge(c, edge(STRAIGHT), LOAD, VDD, BOUND)
    assert all(np.isfinite(v) for v in found.values()) and found["delay_bound_used"] > 1.0


def test_a_failed_direct_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    from snapccs.spice import SpiceError

    class Runner:
        def drive(self, programs):
            raise SpiceError("ngspice ended (exit 1)")

    class Release:
        def programs(self, training, heldout):
            return []

    monkeypatch.setattr(heldout, "open_release", lambda args, environ: (Release(), Runner(), tmp_path))
    assert heldout.main_guard(heldout.run, ["--config", "configs/sky130_hd.toml"]) == 1
    assert "direct runs: ngspice ended" in capsys.readouterr().err
