from __future__ import annotations

import numpy as np
import pytest

from snapccs import measure
from snapccs.bench import playback, receiver
from snapccs.bench.session import BenchError, signoff_environment
from snapccs.decks import DECKS, TD, ramp_time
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

def triangle(sign: float) -> Vector:
    # 0.01 pF rises by 1.8 V: 0.5 * 0.2 ns * 0.18 mA = 0.018 pC
    return Vector(slew=0.1, load=0.01, reference_time=0.1 / 1.2, times=[0.1, 0.2, 0.3],
                  currents=[0.0, sign * 0.18, 0.0])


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
    tstop = TD + ramp_time(slew) + 20 * resistance * capacitance_pf * 1e-3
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


def test_ideal_capacitor_model_gives_its_rc_delay_on_a_slow_ramp(tmp_path):
    # A slow ramp into R and C lags by R * C once it has settled into the ramp: 0.1 ns here.
    capacitance = 0.0017
    delay = model_delay(tmp_path, capacitance, receiver.resistance(capacitance), 1.36)
    assert delay == pytest.approx(receiver.RC_NS, rel=1e-3)


def test_resistance_refuses_a_capacitance_that_is_not_positive():
    with pytest.raises(BenchError):
        receiver.resistance(0.0)
