from __future__ import annotations

import numpy as np
import pytest

from snapccs import measure, waveform
from snapccs.bench import playback, receiver
from snapccs.bench.session import BenchError, signoff_environment, write_rows
from snapccs.decks import DECKS, TD, edge_time
from snapccs.grid import bound_used
from snapccs.model import Vector
from snapccs.source import Family, Source
from snapccs.spice import run_deck

VDD = 1.8
BOUND = {"pct": 5.0, "ps": 2.0}
THRESHOLDS = {**{f"{kind}_{edge}": 50.0 for kind in ("input_threshold_pct", "output_threshold_pct")
                 for edge in ("rise", "fall")},
              "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}


# SIGNOFF ENVIRONMENT

def test_bench_outside_signoff_exits_non_zero(capsys):
    assert playback.main(["--config", "configs/sky130_hd.toml", "--flavour", "plain", "--cell", "x",
                          "--lib", "nowhere.lib"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_environment_names_every_missing_variable():
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST, SIGNOFF_DIR"):
        signoff_environment({"SIGNOFF_HEADER": "h", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                             "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"})


# PLAYBACK JUDGING

def triangle(sign: float, points: int = 3) -> Vector:
    # 0.01 pF rises by 1.8 V: 0.5 * 0.2 ns * 0.18 mA = 0.018 pC
    times = np.linspace(0.1, 0.3, points)
    return Vector(slew=0.1, load=0.01, reference_time=0.1 / 1.2, times=list(times),
                  currents=list(sign * 0.18 * (1.0 - np.abs(times - 0.2) / 0.1)))


def case_of(vector: Vector, delay: float, slew_out: float) -> playback.Case:
    return playback.Case(part="made", when=None, edge="rise", slew=0.1, load=0.01, delay=delay,
                         slew_out=slew_out, window=1.0, tmax=0.001,
                         source=Source(Family([vector], VDD, "rise")), v0=0.0)


def played(vector: Vector):
    t = np.linspace(0.0, 1.0, 2001)
    q = np.concatenate(([0.0], np.cumsum(0.5 * np.diff(t) * (np.interp(t[1:], vector.times, vector.currents)
                                                               + np.interp(t[:-1], vector.times, vector.currents)))))
    return t + TD, q / vector.load, np.interp(t, vector.times, vector.currents) * 1e-3    # deck time


def test_playback_of_its_own_vector_meets_every_bound():
    t, v, i = played(triangle(1.0))
    delay = measure.last_crossing(t - TD, v, 0.9, "rise") - 0.1 / 1.2
    row = playback.judge(case_of(triangle(1.0), delay, 0.1), t, v, i, VDD, THRESHOLDS, BOUND)
    assert row["delay_bound_used"] == pytest.approx(0.0, abs=1e-9) and not row["miss"]
    assert row["charge_err_fc"] == pytest.approx(0.0, abs=1e-6)


def test_sign_flipped_vector_misses_with_its_lower_bound():
    # The output falls away from the rail: no crossing, so the delay error is at least the time from
    # the transistor's crossing to the end of the window, and the charge is off by twice C * vdd.
    t, v, i = played(triangle(-1.0))
    row = playback.judge(case_of(triangle(-1.0), 0.12, 0.1), t, v, i, VDD, THRESHOLDS, BOUND)
    assert row["miss"] == "delay slew"
    assert row["delay_bound_used"] == pytest.approx((1.0 - (0.1 / 1.2 + 0.12)) / 0.006, rel=1e-9)
    assert row["charge_err_fc"] == pytest.approx(2 * 0.01 * VDD * 1e3, rel=1e-6)
    assert row["charge_err_pct"] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("index, value, expected", [
    ([0.01, 0.1, 1.5], 0.05, (0, 1)), ([0.01, 0.1, 1.5], 1.5, (1, 2)), ([0.01, 0.1, 1.5], 0.1, (1, 2)),
])
def test_bracket_takes_the_interval_and_the_last_one_at_the_end(index, value, expected):
    assert playback.bracket(index, value) == expected


def test_bracket_outside_the_index_fails():
    with pytest.raises(BenchError):
        playback.bracket([0.01, 0.1], 0.2)


def test_figures_take_the_worst_in_either_order():
    rows = [{**{name: 1.0 for name in playback.FIGURES}, "outside_ns": 0.0, "miss": ""},
            {**{name: 2.0 for name in playback.FIGURES}, "outside_ns": 0.5, "miss": "delay"}]
    for order in (rows, rows[::-1]):
        got = playback.figures(order)
        assert [got[name] for name in playback.FIGURES] == [2.0] * 4
        assert got["model_misses"] == 1.0


# RECEIVER MODEL

def test_charge_expression_holds_c1_then_c2_and_is_continuous():
    for edge, start in (("rise", 0.0), ("fall", VDD)):
        expression = receiver.charge_expression(edge, 2.0, 3.0, VDD, 0.9)

        def q(v, expression=expression):
            condition, rest = expression.replace("v(p)", repr(v)).split(" ? ")
            then, other = rest.split(" : ")
            return eval(f"({then}) if ({condition}) else ({other})", {})
        # q(v) = c * dv in C, with c1 from the start rail to the threshold
        assert q(0.9) - q(start) == pytest.approx(2e-12 * (0.9 - start), rel=1e-9)
        beyond = 1.5 if edge == "rise" else 0.3
        assert q(beyond) - q(0.9) == pytest.approx(3e-12 * (beyond - 0.9), rel=1e-9)


def model_delay(tmp_path, capacitance_pf: float, resistance: float, slew: float) -> float:
    case = {"edge": "rise", "slew": slew, "c1": capacitance_pf, "c2": capacitance_pf, "resistance": resistance}
    lines = receiver.model_circuit(0, case, VDD, THRESHOLDS)
    tstop = TD + edge_time(slew, "rise") + 20 * resistance * capacitance_pf * 1e-3
    text = (DECKS / "receiver.sp").read_text().format(cell="made", circuits="\n".join(lines), tstop=f"{tstop:.6g}",
                                                       tmax=f"{min(slew, 0.1) / 200:.6g}", saves="v(s0) v(p0)")
    t, (source, pin) = run_deck(text, tmp_path, "model", ["v(s0)", "v(p0)"])
    t = t * 1e9
    return measure.last_crossing(t, pin, 0.9, "rise") - measure.last_crossing(t, source, 0.9, "rise")


@pytest.mark.parametrize("slew", [0.0165, 1.36])
def test_resistor_makes_a_ten_percent_capacitance_error_exceed_the_bound(tmp_path, slew):
    capacitance = 0.0017        # pF, about clkbuf_1's input pin
    resistance = receiver.resistance(capacitance)
    exact = model_delay(tmp_path, capacitance, resistance, slew)
    wrong = model_delay(tmp_path, 1.1 * capacitance, resistance, slew)
    assert bound_used(wrong, exact, BOUND["pct"], BOUND["ps"]) > 1.0


def test_ideal_capacitor_model_gives_its_rc_delay_on_a_slow_edge(tmp_path):
    # The pin is the source through R into C: the source's slow edge convolved with exp(-t / RC), here
    # summed in numpy on a 0.05 ps grid, against ngspice.
    capacitance = 0.0017
    delay = model_delay(tmp_path, capacitance, receiver.resistance(capacitance), 1.36)
    times = [TD + x * 1.36 for x in waveform.driver().times("rise")]
    t = np.arange(0.0, times[-1] + 2.0, 5e-5)
    source = np.interp(t, times, np.array(waveform.LEVELS) * VDD)
    decay = np.exp(-5e-5 / receiver.RC_NS)
    pin = np.zeros_like(source)
    for k in range(1, len(t)):
        # exact for a source straight between samples
        step = (source[k] - source[k - 1])
        pin[k] = source[k] - (source[k - 1] - pin[k - 1]) * decay - step * receiver.RC_NS / 5e-5 * (1 - decay)
    by_hand = measure.last_crossing(t, pin, 0.9, "rise") - measure.last_crossing(t, source, 0.9, "rise")
    assert delay == pytest.approx(by_hand, rel=1e-3)
    assert by_hand != pytest.approx(receiver.RC_NS, rel=1e-2)     # a straight ramp would give R * C


def test_resistance_refuses_a_capacitance_that_is_not_positive():
    with pytest.raises(BenchError):
        receiver.resistance(0.0)


# BENCH NETLIST

def test_bench_netlist_follows_an_include(tmp_path):
    from snapccs.bench.session import bench_subckt
    (tmp_path / "made.spice").write_text(".subckt made A Y\nr1 A Y 1k\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* The cells of bench made\n.include "{tmp_path / "made.spice"}"\n')
    assert bench_subckt(cells, "made") == (["A", "Y"], ".subckt made A Y\nr1 A Y 1k\n.ends made")
    with pytest.raises(Exception, match="other has no .subckt"):
        bench_subckt(cells, "other")


# SUMMARY

def summary_rows(tmp_path, rows):
    from snapccs.bench import summary
    folder = tmp_path / "spec" / "playback_made" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    write_rows(folder / "playback.csv", rows, playback.COLUMNS)
    return summary.read_rows(tmp_path / "spec")


def made_row(delay_used: float, edge: str = "rise") -> dict:
    return {"part": "sky130_fd_sc_hd__made_1/A->X/positive_unate", "when": "", "edge": edge, "slew_ns": 0.1,
            "load_pf": 0.01, "delay_ns": 0.1, "delay_model_ns": 0.1 + 0.005 * delay_used, "slew_out_ns": 0.05,
            "slew_model_ns": 0.05, "delay_bound_used": delay_used, "slew_bound_used": 0.1, "charge_err_fc": 0.01,
            "charge_err_pct": 0.1, "outside_ns": 0.0, "miss": ""}


def test_summary_takes_the_worst_of_a_group_in_either_order(tmp_path):
    from snapccs.bench import summary
    for k, order in enumerate(([0.2, 0.7], [0.7, 0.2])):
        rows = summary_rows(tmp_path / str(k), [made_row(x) for x in order])
        worst = summary.table(rows)
        assert list(worst["delay_bound_used"]) == [0.7] and list(worst["cell"]) == ["made_1"]


def test_summary_of_no_rows_or_garbled_rows_fails(tmp_path):
    from snapccs.bench import summary
    with pytest.raises(summary.SummaryError, match="holds no"):
        summary.read_rows(tmp_path)
    folder = tmp_path / "spec" / "playback_made" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "playback.csv").write_text("part,when\nx,y\n")
    with pytest.raises(summary.SummaryError, match="does not hold"):
        summary.read_rows(tmp_path / "spec")


def test_ngspice_plays_a_charge_exact_vector_into_its_own_load_within_a_tenth_of_a_femtocoulomb(tmp_path):
    # The whole path: a table2d file, the playback deck, ngspice and the judge. The vector has 41 points,
    # as written vectors have tens, because the table is bilinear between their times.
    vector = triangle(1.0, 41)
    t, v, _ = played(vector)
    delay = measure.last_crossing(t - TD, v, 0.9, "rise") - 0.1 / 1.2
    case = case_of(vector, delay, measure.slew(t - TD, v, VDD, "rise"))
    text, saves, _ = playback.playback_deck("made", [case], tmp_path)
    time, (out, current) = run_deck(text, tmp_path, "playback", saves)
    row = playback.judge(case, time * 1e9, out, current, VDD, THRESHOLDS, BOUND)
    assert row["charge_err_fc"] <= 0.1 and not row["miss"]
    assert row["delay_bound_used"] < 0.1


def test_receiver_model_with_no_pin_crossing_gives_its_lower_bound():
    case = {"slew": 0.6, "delay": 0.1, "slew_pin": 0.7, "edge": "rise"}
    row = receiver.judge(case, {"t_end": 2.0}, BOUND)
    # The source crosses 50 % at TD + its half time, the transistor pin 0.1 ns later, and the run ends at 2 ns.
    half = waveform.driver().rise[waveform.LEVELS.index(0.5)] * 0.6
    assert row["miss"] == "delay slew"
    assert row["delay_bound_used"] == pytest.approx((2.0 - (TD + half + 0.1)) / 0.005, rel=1e-9)


def test_receiver_midway_slews_take_the_first_a_middle_and_the_last_interval():
    assert receiver.midway([0.01, 0.02, 0.04, 0.08, 0.16]) == pytest.approx([0.015, 0.03, 0.12])


@pytest.mark.parametrize("slew", [0.0099, 0.1601])
def test_receiver_lookup_outside_its_index_fails(slew):
    with pytest.raises(BenchError, match="outside"):
        receiver.lookup([0.01, 0.16], [1.0, 2.0], slew)


def test_a_failing_model_deck_is_an_error_of_the_bench(tmp_path):
    from snapccs.spice import SpiceError
    text = (DECKS / "receiver.sp").read_text().format(cell="made", circuits="rbad p0 0 nonsense_value",
                                                       tstop="1", tmax="0.01", saves="v(p0)")
    with pytest.raises(SpiceError):
        run_deck(text, tmp_path, "model", ["v(p0)"])
