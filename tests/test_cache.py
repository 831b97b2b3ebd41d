from snapccs.cache import Cache
from snapccs.decks import Deck, Point

DECK = Deck(cell="made_1", flavour="plain", corner="tt_025C_1v80", text="* made deck\n.end\n", input_node="a_in",
            output_node="y_out", in_dir="rise", out_first="rise", vdd=1.8)
NUMBERS = {"slew": 0.1, "load": 0.005, "tw": 1.0, "tstop": 4.0, "tmax": 0.002}


def test_calibration_and_arc_points_with_the_same_numbers_have_their_own_keys(tmp_path):
    cache = Cache(tmp_path, {"code": "made-up"})
    calib, arc = Point(**NUMBERS, kind="calib"), Point(**NUMBERS, kind="arc")
    assert calib.lines() == arc.lines()
    assert cache.key(DECK, calib) != cache.key(DECK, arc)
    assert cache.key(DECK, arc) == cache.key(DECK, Point(**NUMBERS))
