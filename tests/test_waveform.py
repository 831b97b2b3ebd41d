import numpy as np
import pytest

from snapccs import measure, waveform
from snapccs.waveform import LEVELS, Driver, WaveformError

STRAIGHT = tuple(level / 0.6 for level in LEVELS)      # a straight 0-100 % edge: 20-80 % in one slew
VDD = 1.8


def shifted(times, at, by):
    """times with every entry from the level `at` on moved by `by` slews."""
    k = LEVELS.index(at)
    return tuple(x + by if j >= k else x for j, x in enumerate(times))


# SHAPE

@pytest.mark.parametrize("by, ok", [(0.9e-7, True), (1.1e-7, False)])
def test_the_20_80_time_must_be_one_slew_just_past_the_tolerance(by, ok):
    times = shifted(STRAIGHT, 0.8, by)
    if ok:
        Driver(rise=times, fall=STRAIGHT)
    else:
        with pytest.raises(WaveformError, match="not 1"):
            Driver(rise=STRAIGHT, fall=times)


@pytest.mark.parametrize("times, message", [
    (STRAIGHT[:-1], f"{len(LEVELS) - 1} times for {len(LEVELS)} levels"),
    (shifted(STRAIGHT, 0.0, 0.01), "start at 0"),
    (STRAIGHT[:3] + (STRAIGHT[2],) + STRAIGHT[4:], "increase strictly"),
    (STRAIGHT[:5] + ("soon",) + STRAIGHT[6:], "not numbers"),
    (STRAIGHT[:-1] + (float("nan"),), "increase strictly"),
])
def test_a_garbled_edge_is_refused(times, message):
    with pytest.raises(WaveformError, match=message):
        Driver(rise=STRAIGHT, fall=times)


def test_the_source_values_at_one_point_by_hand():
    # straight edges at slew 0.06 ns: up from 0.02 ns to 0.12 ns, held 1 ns, down to 1.22 ns
    values = Driver(rise=STRAIGHT, fall=STRAIGHT).pwl_values(0.02e-9, 1e-9, 0.06e-9, VDD)
    times, volts = values[0::2], values[1::2]
    assert (times[0], volts[0]) == (0.0, 0.0)
    assert times[1] == pytest.approx(0.02e-9, abs=1e-21) and volts[1] == 0.0
    assert times[len(LEVELS)] == pytest.approx(0.12e-9, abs=1e-21) and volts[len(LEVELS)] == VDD
    assert times[len(LEVELS) + 1] == pytest.approx(1.12e-9, abs=1e-21) and volts[len(LEVELS) + 1] == VDD
    assert times[-1] == pytest.approx(1.22e-9, abs=1e-21) and volts[-1] == 0.0
    half = LEVELS.index(0.5)
    assert volts[1 + half] == volts[1 + len(LEVELS) + half] == pytest.approx(0.9, abs=1e-15)


def test_the_source_text_names_the_same_points():
    driver = Driver(rise=STRAIGHT, fall=STRAIGHT)
    text = driver.pwl()
    assert text.startswith("pwl(0 0 {td+0.0*slew} 0 {td+") and text.endswith("*slew} 0)")
    assert text.count("{") == 4 * len(LEVELS) - 2       # the two zero volts are plain
    assert f"{{td+{STRAIGHT[-1]!r}*slew+tw+{STRAIGHT[1]!r}*slew}} {{0.995*vdd}}" in text


def test_the_liberty_rows_scale_with_the_slew():
    driver = Driver(rise=STRAIGHT, fall=STRAIGHT)
    rows = driver.liberty_rows([0.01, 1.5], "rise")
    assert rows[0][-1] == pytest.approx(0.01 / 0.6) and rows[1][-1] == pytest.approx(1.5 / 0.6)
    assert driver.time_at(0.5, 0.3) == pytest.approx(0.25)


def test_the_committed_waveform_reads_and_rises_slower_at_the_end_than_a_straight_edge():
    driver = waveform.driver()
    for edge in ("rise", "fall"):
        assert driver.span(edge) > STRAIGHT[-1]
    assert "snapccs waveform" in driver.made_by


# FILE

def test_a_file_round_trips(tmp_path):
    driver = Driver(rise=STRAIGHT, fall=STRAIGHT, made_by="by hand")
    path = tmp_path / "driver.toml"
    path.write_text(waveform.text(driver, "a note\nof two lines"))
    assert waveform.read(path) == driver


@pytest.mark.parametrize("body, message", [
    (None, "No such file"),
    ("rise = [0.0,", "driver.toml"),
    ('levels = [0.0, 1.0]\nrise = [0.0]\nfall = [0.0]\n', "levels"),
    (f'levels = {list(LEVELS)}\nrise = {list(STRAIGHT)}\n', "no fall times"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, body, message):
    path = tmp_path / "driver.toml"
    if body is not None:
        path.write_text(body)
    with pytest.raises(WaveformError, match=message):
        waveform.read(path)


# MEASUREMENT

def edge(t, start, slew, rising):
    x = np.clip((t - start) / (slew / 0.6), 0.0, 1.0)
    return VDD * (x if rising else 1.0 - x)


@pytest.mark.parametrize("rising", [True, False])
def test_a_straight_edge_measures_straight(rising):
    t = np.linspace(0.0, 1.0, 100001)
    v = edge(t, 0.2, 0.12, rising)
    assert waveform.shape(t, v, VDD, "rise" if rising else "fall") == pytest.approx(STRAIGHT, abs=1e-6)


def test_the_crossings_nearest_the_middle_are_taken():
    # a dip below 1 % before the edge, and a return under 99 % after it, are not the edge
    t = np.linspace(0.0, 2.0, 200001)
    v = edge(t, 0.5, 0.12, True)
    v = np.where((t > 0.1) & (t < 0.2), 0.03 * VDD, v)
    v = np.where((t > 1.5) & (t < 1.6), 0.97 * VDD, v)
    assert waveform.shape(t, v, VDD, "rise") == pytest.approx(STRAIGHT, abs=1e-6)


def test_an_edge_that_never_ends_fails():
    t = np.linspace(0.0, 1.0, 10001)
    v = np.clip(edge(t, 0.2, 0.12, True), 0.0, 0.985 * VDD)
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        waveform.shape(t, v, VDD, "rise")


def test_the_chain_gives_its_first_edge_by_the_count_of_inverters():
    middle = 0.1 + waveform.CHAIN_SLEW / 0.6 + waveform.CHAIN_HOLD
    t = np.linspace(0.0, 2 * middle, 400001)
    v = np.where(t < middle, edge(t, 0.5, 0.1, True), edge(t, middle + 0.3, 0.2, False))
    found = waveform.measure_chain(t, v, VDD, "made")
    assert found.rise == pytest.approx(STRAIGHT, abs=1e-6) and found.fall == pytest.approx(STRAIGHT, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        waveform.measure_chain(t, VDD - v, VDD, "made")


def test_a_blend_lies_between_the_measured_edge_and_a_straight_ramp():
    bent = tuple(x + 2 * max(level - 0.8, 0.0) for x, level in zip(STRAIGHT, LEVELS))
    measured = Driver(rise=bent, fall=STRAIGHT)
    assert waveform.blended(measured, 1.0).rise == pytest.approx(bent, abs=1e-7)
    assert waveform.blended(measured, 0.0).rise == pytest.approx(STRAIGHT, abs=1e-7)
    half = waveform.blended(measured, 0.5)
    assert half.fall == pytest.approx(STRAIGHT, abs=1e-7)
    # the bend starts above 80 %, so the 20-80 % time stays one slew and the end moves half as far
    assert half.rise[-1] - STRAIGHT[-1] == pytest.approx(0.5 * (bent[-1] - STRAIGHT[-1]), abs=1e-7)


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_a_blend_share_outside_0_and_1_fails(share):
    with pytest.raises(WaveformError, match="share"):
        waveform.blended(Driver(rise=STRAIGHT, fall=STRAIGHT), share)
