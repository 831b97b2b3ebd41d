import pytest

from snapccs import perf
from snapccs.tables import QUANTITIES

SUMMARY = {"wall_seconds": 30.0, "tran_seconds": 200.0, "workers": 8, "transients": 10, "processes": 2,
           "decks": 2, "tasks": 4, "load_seconds": 12.0, "reduce_seconds": 5.0, "busy_seconds": 230.0,
           "max_live": 2, "ngspice_maxrss_kb": 100 * 1024,
           "flavours": {"plain": {"groups": [], "bound": {"pct": 5.0, "ps": 2.0}}}}


def text(**changes) -> str:
    return perf.report([("8 cores", {**SUMMARY, **changes})], "make bench", "abc", "2026-01-01")


def test_overhead_ratio_by_hand():
    # 200 s of transients over 8 workers is 25 s; a 30 s wall is 1.2 times that
    assert perf.overhead_ratio(30.0, 200.0, 8) == pytest.approx(1.2)


@pytest.mark.parametrize("tran, workers", [(0.0, 8), (200.0, 0)])
def test_overhead_ratio_without_transients_or_workers_raises(tran, workers):
    with pytest.raises(ValueError):
        perf.overhead_ratio(30.0, tran, workers)


@pytest.mark.parametrize("wall, verdict", [(30.0, "1.20 (met)"), (30.3, "1.21 (missed)")])
def test_overhead_budget_just_past_the_limit(wall, verdict):
    assert verdict in text(wall_seconds=wall)


@pytest.mark.parametrize("mb, verdict", [(149, "2 x 149 = 298 MB (met)"), (150, "2 x 150 = 300 MB (missed)")])
def test_memory_budget_per_worker_just_past_the_limit(mb, verdict):
    assert verdict in text(ngspice_maxrss_kb=mb * 1024)


def test_idle_time_by_hand():
    # 8 workers for 30 s, 230 s of it inside tasks: 10 s idle
    assert perf.rows(SUMMARY)["summed worker time outside tasks"] == "10.0 s"


def test_report_has_a_column_per_run_and_names_command_and_commit():
    out = perf.report([("8 cores", SUMMARY), ("2 cores (CPUs 0 and 1)", {**SUMMARY, "workers": 2})],
                      "make bench", "abc123", "2026-01-01")
    assert "`make bench`" in out and "commit abc123" in out
    assert "| figure | 8 cores | 2 cores (CPUs 0 and 1) |" in out
    assert "| workers | 8 | 2 |" in out


def test_group_rows_name_the_when_and_the_unseen_miss_of_each_table():
    unseen = {q: {"bound_used": used} for q, used in zip(QUANTITIES, (0.1, 0.25, 0.5, 0.987))}
    groups = [{"cell": "sky130_fd_sc_hd__a21oi_2", "arc": "B1->Y", "sense": "negative_unate", "when": "!A1&A2",
               "slews": 12, "loads": 13, "grid": "committed", "unseen": unseen},
              {"cell": "sky130_fd_sc_hd__clkbuf_1", "arc": "A->X", "sense": "positive_unate", "when": None,
               "slews": 13, "loads": 10, "residual_of_target": 0.9, "unseen": unseen}]
    out = text(flavours={"plain": {"groups": [], "bound": {"pct": 5.0, "ps": 2.0}},
                         "extracted": {"groups": groups, "bound": {"pct": 5.0, "ps": 2.0}}})
    assert "Per timing group of the extracted netlists" in out and "| flavours | plain, extracted |" in out
    assert "| sky130_fd_sc_hd__a21oi_2 | B1->Y | negative_unate | !A1&A2 | 12 | 13 | sample | 0.10 | 0.25 | 0.50 | 0.99 |" in out
    assert "| sky130_fd_sc_hd__clkbuf_1 | A->X | positive_unate |  | 13 | 10 | widening midpoints | 0.10 |" in out
    assert "5 % or 2 ps" in out


CI = {"stages": [("install", 60.0), ("characterisation", 600.0)],
      "paths": {"processes": 3, "load_seconds": 4.5, "transients": 64, "tran_seconds": 300.0}}


@pytest.mark.parametrize("seconds, verdict", [(3600.0, "60.0 min (met)"), (3606.0, "60.1 min (missed)")])
def test_ci_time_just_past_the_budget(seconds, verdict):
    out = text(ci_seconds=seconds, **CI)
    assert "| clean-clone .ci/run, budget 60 min | " + verdict in out


@pytest.mark.parametrize("seconds, verdict", [(1800.0, "30.0 min (met)"), (1806.0, "30.1 min (missed)")])
def test_ci_time_just_past_half_the_budget(seconds, verdict):
    out = text(ci_seconds=seconds, **CI)
    assert "| the same, held to 30 min while releases 2 and 3 are not built | " + verdict in out


def test_ci_rows_give_each_stage_and_the_model_loads_of_the_paths():
    out = text(ci_seconds=700.0, **CI)
    assert "| stage: install | 1.0 min |" in out and "| stage: characterisation | 10.0 min |" in out
    assert "| model loads of the timed paths (ngspice processes, summed seconds) | 3, 4.5 s |" in out
    assert "| model loads of the characterisation (ngspice processes) | 2 |" in out


LOG = ("=== make check ===\nmake check: stage extraction starts at 1000.5\nwrote build/lib\n"
       "make check: stage pytest starts at 1100.0\nmake check: stage end starts at 1160.25\n")


def test_stages_by_hand():
    # the install runs from the start (990) to the first stage, and end closes the last stage
    assert perf.stages(LOG, 990.0) == [("install", 10.5), ("extraction", 99.5), ("pytest", 60.25)]


@pytest.mark.parametrize("log, message", [
    (LOG.replace("stage end", "stage signoff"), "no end"),
    ("no stages here\n", "no stage times"),
    (LOG.replace("1100.0", "1000.0"), "go backwards"),
    (LOG.replace("1100.0", "11o0.0"), "garbled"),
])
def test_stages_refuse_a_log_without_its_times(log, message):
    with pytest.raises(SystemExit, match=message):
        perf.stages(log, 990.0)


def test_a_run_without_ci_time_has_no_ci_row():
    assert "clean-clone" not in text()


@pytest.mark.parametrize("first, second", [("abc", "def"), ("def", "abc"), ("abc", None)])
def test_runs_of_two_commits_or_none_cannot_be_reported(first, second):
    runs = [("8 cores", {"commit": first, "date": "2026-01-01"}), ("2 cores", {"commit": second, "date": "2026-01-01"})]
    with pytest.raises(SystemExit, match="not one"):
        perf.run_commit(runs)


def test_runs_of_one_commit_name_it():
    runs = [("8 cores", {"commit": "abc", "date": "2026-01-01"}), ("2 cores", {"commit": "abc", "date": "2026-01-01"})]
    assert perf.run_commit(runs) == ("abc", "2026-01-01")


def test_slim_summary_keeps_the_report_and_drops_the_sample_points():
    unseen = {q: {"bound_used": used, "at": [0.1, 0.002], "written": 0.05, "simulated": 0.051}
              for q, used in zip(QUANTITIES, (0.1, 0.25, 0.5, 0.987))}
    group = {"part": "p", "cell": "sky130_fd_sc_hd__clkbuf_1", "arc": "A->X", "sense": "positive_unate",
             "when": None, "state": "", "slews": 13, "loads": 10, "grid": "committed",
             "sample": [[0.1, 0.002]] * 9, "unseen": unseen, "unseen_worst": 0.987}
    full = {**SUMMARY, "flavours": {"plain": {"groups": [group], "bound": {"pct": 5.0, "ps": 2.0}}}}
    slim = perf.slim(full)
    assert "sample" not in slim["flavours"]["plain"]["groups"][0]
    assert slim["flavours"]["plain"]["groups"][0]["unseen"]["cell_rise"] == {"bound_used": 0.1}
    assert perf.report([("8 cores", slim)], "make bench", "abc", "2026-01-01") == \
        perf.report([("8 cores", full)], "make bench", "abc", "2026-01-01")


def test_release2_rows_split_the_runs_from_the_fit():
    fit = {"command": "snapccs fit", "commit": "abc", "workers": 6, "cells": ["a", "b"], "transients": 100,
           "cached": 50, "processes": 8, "tran_seconds": 30.0, "wall_seconds": 180.0, "fit_seconds": 60.0}
    text = "\n".join(perf.release2_rows(fit))
    assert "| transients run | 100 |" in text and "| points from the cache | 50 |" in text
    assert "| wall time of the runs | 2.0 min |" in text and "| wall time of the fit and predictions | 1.0 min |" in text
