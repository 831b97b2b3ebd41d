import io

import pytest

from snapccs import pool
from snapccs.cache import Cache
from snapccs.decks import Deck, Point
from snapccs.runner import DeckState, Runner, progress_line
from snapccs.spice import SpiceError

DECK = Deck(cell="made_1", flavour="plain", corner="tt_025C_1v80", text="* made deck\n.end\n", input_node="a_in",
            output_node="y_out", in_dir="rise", out_first="rise", vdd=1.8)


def deck(label, queued, running, done):
    state = DeckState(deck=None, label=label, weight=1.0, queue=[None] * queued)
    state.running, state.done = running, done
    return state


@pytest.mark.parametrize("order", [1, -1])
def test_progress_names_the_deck_with_the_most_left_in_either_order(order):
    decks = dict([("d1", deck("mux2_1 A0 (plain)", 30, 8, 12)), ("d2", deck("clkbuf_1 A (plain)", 5, 8, 40))][::order])
    assert progress_line(decks, 10.0) == ("progress: 52 transients done, 51 queued, 5.2 a second; "
                                          "slowest deck mux2_1 A0 (plain): 12 done, 38 queued")


def test_progress_counts_points_in_flight_as_queued():
    decks = {"d1": deck("a (plain)", 0, 9, 1), "d2": deck("b (plain)", 8, 0, 0)}
    assert progress_line(decks, 2.0).endswith("slowest deck a (plain): 1 done, 9 queued")


def test_progress_without_work_left_names_no_deck():
    assert progress_line({"d1": deck("a (plain)", 0, 0, 7)}, 7.0) == "progress: 7 transients done, 0 queued, 1.0 a second"


class OnePointFails:
    """A pool whose every task fails its first point and returns figures for the rest."""

    def __init__(self, runs, workers):
        self.tasks = []

    def submit(self, worker, task):
        self.tasks.append((worker, task))

    def next_result(self):
        worker, task = self.tasks.pop(0)
        figures = [None] + [{"edges": [key]} for key in task.keys[1:]]
        return worker, pool.TaskResult(results=figures, errors=[(0, f"{task.label}: point failed")],
                                       transients=len(task.keys), tran_seconds=0.0, loads=1, load_seconds=0.0,
                                       reduce_seconds=0.0, busy_seconds=0.0, live=[])

    def close(self):
        return [None]


def test_a_failed_point_is_never_in_the_memo(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "Pool", OnePointFails)
    runner = Runner(Cache(tmp_path / "cache", {"code": "made-up"}), tmp_path / "runs", 1, {}, 1, out=io.StringIO())
    points = [Point(slew=0.1, load=0.005, tw=1.0, tstop=tstop, tmax=0.002) for tstop in (4.0, 2.0)]
    keys = [runner.cache.key(DECK, point) for point in points]
    with pytest.raises(SpiceError, match="made_1 \\(plain\\): point failed"):
        runner.run([("made_1", DECK, point) for point in points])
    assert keys[0] not in runner.memo
    assert runner.memo == {keys[1]: {"edges": [keys[1]]}}
