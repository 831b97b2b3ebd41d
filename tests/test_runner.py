import pytest

from snapccs.runner import DeckState, progress_line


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
