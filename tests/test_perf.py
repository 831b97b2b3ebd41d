"""The benchmark report: the overhead ratio by hand and the budgets just past their limits."""
import pytest

from snapccs import perf

SUMMARY = {"wall_seconds": 30.0, "tran_seconds": 200.0, "workers": 8, "transients": 10, "sessions": 2,
           "session_seconds": 220.0, "ngspice_maxrss_kb": 100 * 1024, "arcs": []}


def test_overhead_ratio_by_hand():
    # 200 s of transients over 8 workers is 25 s; a 30 s wall is 1.2 times that
    assert perf.overhead_ratio(30.0, 200.0, 8) == pytest.approx(1.2)


@pytest.mark.parametrize("tran, workers", [(0.0, 8), (200.0, 0)])
def test_overhead_ratio_without_transients_or_workers_raises(tran, workers):
    with pytest.raises(ValueError):
        perf.overhead_ratio(30.0, tran, workers)


@pytest.mark.parametrize("wall, verdict", [(30.0, "1.2 (met)"), (30.3, "1.2 (missed)")])
def test_overhead_budget_just_past_the_limit(wall, verdict):
    text = perf.report({**SUMMARY, "wall_seconds": wall}, "make bench", "abc", 8, "2026-01-01")
    assert verdict in text


@pytest.mark.parametrize("mb, verdict", [(299, "300 MB (met)"), (300, "300 MB (missed)")])
def test_memory_budget_just_past_the_limit(mb, verdict):
    text = perf.report({**SUMMARY, "ngspice_maxrss_kb": mb * 1024}, "make bench", "abc", 8, "2026-01-01")
    assert verdict in text


def test_report_names_command_and_commit():
    text = perf.report(SUMMARY, "make bench", "abc123", 8, "2026-01-01")
    assert "`make bench`" in text and "commit abc123" in text
