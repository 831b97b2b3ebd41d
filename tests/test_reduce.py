import numpy as np
import pytest

from snapccs import measure, reduce, waveform
from snapccs.decks import Deck, Point

TH = {f"{a}_{d}": v for a, v in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                  ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
      for d in ("rise", "fall")}
TH["slew_derate_from_library"] = 1.0
VDD = 1.8
DECK = Deck(cell="madebuf", flavour="plain", corner="tt_025C_1v80", text="", input_node="a_in", output_node="y_out",
                  in_dir="rise", out_first="rise", vdd=VDD, meta={"side": {"B": 1}})
PT = Point(slew=0.06, load=0.002, tw=1.0, tstop=2.2, tmax=0.001, kind="calib")


def source(tn, delay=0.0):
    """The decks' input source at slew 0.06 ns, in ns, shifted by delay."""
    values = waveform.driver().pwl_values(reduce.TD + delay, PT.tw, PT.slew, VDD)
    return np.interp(tn, values[0::2], values[1::2])


def waves(delay=0.05):
    """The driver waveform at slew 0.06 ns in and, delayed by `delay`, out (an ideal buffer)."""
    corners = waveform.driver().pwl_values(reduce.TD, PT.tw, PT.slew, VDD)[0::2]
    tn = np.unique(np.concatenate([np.linspace(0.0, 2.2, 22001), corners, np.add(corners, delay)]))
    t = tn * 1e-9                                      # ngspice's units: s, V, A
    zero = np.zeros_like(t)
    return t, source(tn), source(tn, delay), zero, zero


def test_calibration_point_gives_delay_and_slew_of_an_ideal_buffer():
    t, vin, vout, il, isrc = waves()
    r = reduce.reduce_point(DECK, PT, t, vin, vout, il, isrc, {"m_first": 0.05e-9, "m_second": 0.05e-9}, TH)
    (e1, e2) = r["edges"]
    assert r["side"] == {"B": 1}
    assert (e1["in"], e1["out"], e2["in"], e2["out"]) == ("rise", "rise", "fall", "fall")
    assert e1["delay"] == pytest.approx(0.05, abs=1e-9) and e2["delay"] == pytest.approx(0.05, abs=1e-9)
    driver = waveform.driver()
    for edge, found in (("rise", e1), ("fall", e2)):
        assert found["slew"] == pytest.approx(driver.time_at(0.8, 0.06, edge) - driver.time_at(0.2, 0.06, edge), abs=1e-9)
    half = driver.time_at(0.5, 0.06)
    assert e1["reference_time"] == pytest.approx(half, abs=1e-9)  # the input's 50 % after its edge starts


@pytest.mark.parametrize("off, ok", [(0.9e-5, True), (1.1e-5, False)])
def test_ngspice_meas_must_agree_just_past_the_limit(off, ok):
    t, vin, vout, il, isrc = waves()
    meas = {"m_first": (0.05 + off) * 1e-9, "m_second": 0.05e-9}
    if ok:
        reduce.reduce_point(DECK, PT, t, vin, vout, il, isrc, meas, TH)
    else:
        with pytest.raises(measure.MeasureError, match="differs from ngspice meas"):
            reduce.reduce_point(DECK, PT, t, vin, vout, il, isrc, meas, TH)


def test_missing_meas_raises():
    t, vin, vout, il, isrc = waves()
    with pytest.raises(measure.MeasureError, match="m_second"):
        reduce.reduce_point(DECK, PT, t, vin, vout, il, isrc, {"m_first": 0.05e-9}, TH)


def test_unsettled_output_raises():
    t, vin, vout, il, isrc = waves()
    vout = vout.copy()
    vout[-1] = 0.0011 * VDD                          # 0.11 % off the rail at the stop time: just past 0.1 %
    with pytest.raises(measure.MeasureError, match="not settled"):
        reduce.reduce_point(DECK, PT, t, vin, vout, il, isrc, {"m_first": 0.05e-9, "m_second": 0.05e-9}, TH)


def test_transient_that_stopped_early_raises():
    t, vin, vout, il, isrc = waves()
    keep = t < 2.0e-9
    with pytest.raises(measure.MeasureError, match="not at tstop"):
        reduce.reduce_point(DECK, PT, t[keep], vin[keep], vout[keep], il[keep], isrc[keep],
                            {"m_first": 0.05e-9, "m_second": 0.05e-9}, TH)


def test_edges_are_the_two_input_edges():
    (a0, a1), (b0, b1) = reduce.edges(0.06, 1.0, 2.2)
    assert (a0, b1) == (reduce.TD, 2.2)
    assert a1 == b0 == pytest.approx(reduce.TD + waveform.driver().span("rise") * 0.06 + 1.0)


def test_a_deck_that_names_no_side_state_is_refused():
    t, vin, vout, il, isrc = waves()
    bare = Deck(cell="madebuf", flavour="plain", corner="tt_025C_1v80", text="", input_node="a_in", output_node="y_out",
                      in_dir="rise", out_first="rise", vdd=VDD)
    with pytest.raises(measure.MeasureError, match="names no side state"):
        reduce.reduce_point(bare, PT, t, vin, vout, il, isrc, {"m_first": 0.05e-9, "m_second": 0.05e-9}, TH)
