from __future__ import annotations

import io
import shutil
from pathlib import Path

import numpy as np
import pytest

from snapccs import characterise, cli, spice, waveform
from snapccs.decks import TD, Deck, Point
from snapccs.grid import bilinear
from snapccs.kit import Kit
from snapccs.liberty import read_back
from snapccs.measure import MeasureError
from snapccs.model import Corner
from snapccs.paths import CODE, judged_pins, path_runner
from snapccs.paths.cases import Design, PathsError, load_chains, load_description, read_cases, write_cases
from snapccs.paths.deck import path_deck, path_decks, path_point, reduce_path, walk
from snapccs.paths.judge import (EDGES, Outcome, combine_runs, compare, misses, verdicts, worst,
                                 worst_over_states)
from snapccs.paths.opensta import parse_sta, run_sta
from snapccs.paths.report import report
from snapccs.project import load_config

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0)
THRESHOLDS = {f"{name}_{d}": pct
      for name, pct in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                        ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
      for d in ("rise", "fall")}
THRESHOLDS["slew_derate_from_library"] = 1.0


@pytest.fixture(scope="module")
def kit():
    cfg = load_config(ROOT / "configs" / "sky130_hd.toml")
    return Kit(cfg["kit"]), cfg["kit"]["header_corner"]


@pytest.fixture(scope="module")
def design():
    return read_cases(CASES)


# CASE FILES

def test_committed_cases_are_what_the_description_writes(kit, tmp_path):
    k, corner = kit
    specs, chains = load_description(CASES / "paths.toml"), load_chains(CASES / "paths.toml")
    names = {s.driver for s in specs} | {c for s in specs for _, c, _ in s.receivers} | \
        {c for s in chains for c in (s.driver, s.cell)}
    write_cases(specs, {n: k.cell(corner, n) for n in names}, tmp_path, chains)
    for name in ("paths.v", "paths.spef", "paths.sdc"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_cases_drive_rc_nets_of_5_to_45_ff_from_every_cell(design):
    specs = load_description(CASES / "paths.toml")
    assert len(specs) >= 6
    drivers = {(s.driver.removeprefix("sky130_fd_sc_hd__"), s.driver_pin) for s in specs}
    assert {("clkbuf_1", None), ("clkinv_4", None), ("clkbuf_8", None), ("buf_2", None),
            ("a21oi_2", "B1")} <= drivers
    assert {("mux2_1", "A0"), ("mux2_1", "A1")} & drivers
    for s in specs:
        assert 1 <= len(s.segments) <= 4
        assert 5.0 <= sum(c for _, _, c in s.segments) <= 45.0
        assert 0.02 <= s.slew <= 0.6
    assert {0.334, 0.454} <= {s.slew for s in specs if s.driver.endswith("clkbuf_1")}
    assert len(design.ports) == len(specs) + len(load_chains(CASES / "paths.toml"))
    for port, spec in zip(design.ports, specs):
        connections = design.instances[f"d{port[2:]}"][1]
        (net,) = {n for n in connections.values() if n not in design.inputs}
        total = sum(ff for _, ff in design.parasitics[net]["caps"])
        assert total == pytest.approx(sum(c for _, _, c in spec.segments))


def test_spef_of_path_one_by_hand(design):
    # one 40 ohm, 5 fF pi segment: 2.5 fF at each end, the receiver on a 1 ohm via
    net = design.parasitics["n1"]
    assert net["caps"] == [("d1:X", 2.5), ("n1:1", 2.5)]
    assert net["res"] == [("d1:X", "n1:1", 40.0), ("n1:1", "r1_1:A", 1.0)]
    assert design.slews["in1"] == 0.02 and design.loads["out1_1"] == 0.004


DELAY = "set_input_delay 0 -clock vclk [get_ports in1]\n"
FALSE = "set_false_path -from [get_ports in9_A1]\n"
CASE = "set_case_analysis 1 [get_ports in12_A1]"
DISABLE = "set_disable_timing -from A1 -to Y [get_cells r9_2]\n"


@pytest.mark.parametrize("name, old, new, words", [
    ("paths.spef", "2 n1:1 2.5", "2 n1:1 2.5 extra", "unparsed line"),
    ("paths.sdc", "set_load 0.004 [get_ports out1_1]", "set_loadd 0.004 [get_ports out1_1]", "unparsed line"),
    ("paths.sdc", "set_load 0.004 [get_ports out1_1]\n", "", "no input transition or load for out1_1"),
    ("paths.sdc", "set_load 0.004 [get_ports out1_1]", "set_load 0.004 [get_ports in1]",
     "set_load on in1, which is not an output port"),
    # only the path ports timed
    ("paths.sdc", DELAY, "set_input_delay 0 -clock vclk [all_inputs]\n", "unparsed line"),
    ("paths.sdc", DELAY, DELAY.replace("0 -clock", "0.1 -clock"), "input delay 0.1 is not 0"),
    ("paths.sdc", DELAY, DELAY.replace("vclk", "clk2"), "unparsed line"),
    ("paths.sdc", DELAY, "", "in1 has an input transition and no input delay"),
    ("paths.sdc", "set_input_transition 0.02 [get_ports in1]\n", "", "no input transition or load for in1"),
    ("paths.sdc", DELAY, DELAY + "set_input_delay 0 -clock vclk [get_ports out1_1]\n",
     "on out1_1, which is not an input port"),
    ("paths.sdc", DELAY, DELAY + "set_input_delay 0 -clock vclk [get_ports in9_A1]\n",
     "no input transition or load for in9_A1"),
    ("paths.sdc", FALSE, "set_input_delay 0 -clock vclk [get_ports in9_A1]\n"
     "set_input_transition 0.1 [get_ports in9_A1]\n", "set_disable_timing from r9_2/A1, which is not on a side port"),
    ("paths.sdc", "create_clock -name vclk -period 20", "create_clock -name vclk -period 20 [get_ports in1]",
     "unparsed line"),
    # side ports start no path
    ("paths.sdc", FALSE, "", "no set_false_path from the side port in9_A1"),
    ("paths.sdc", FALSE, FALSE + FALSE, "set_false_path from in9_A1 twice"),
    ("paths.sdc", FALSE, FALSE.replace("-from", "-to"), "unparsed line"),
    ("paths.sdc", FALSE, FALSE + "set_false_path -from [get_ports in9]\n",
     "set_false_path from in9, which starts a path"),
    ("paths.sdc", FALSE, FALSE + "set_false_path -from [get_ports out9_1]\n", "on out9_1, which is not an input port"),
    # held side inputs
    ("paths.sdc", CASE, CASE.replace("1 [", "2 ["), "case value 2 is not 0 or 1"),
    ("paths.sdc", CASE, CASE[:-1], "unparsed line"),
    ("paths.sdc", CASE + "\n", CASE + "\nset_case_analysis 0 [get_ports out9_1]\n",
     "on out9_1, which is not an input port"),
    ("paths.sdc", CASE + "\n", CASE + "\nset_case_analysis 0 [get_ports in9]\n",
     "set_case_analysis on in9, which has an input delay"),
    # side arcs cut
    ("paths.sdc", DISABLE, "set_disable_timing -from A1 -to Y [get_cells r9_2\n", "unparsed line"),
    ("paths.sdc", DISABLE, "set_disable_timing -from A1 Y [get_cells r9_2]\n", "unparsed line"),
    ("paths.sdc", DISABLE, "set_disable_timing -from A1 -to Y [get_pins r9_2]\n", "unparsed line"),
    ("paths.sdc", DISABLE, "set_disable_timing -from A1 -to Y [get_cells r9_9]\n", "no instance r9_9"),
    ("paths.sdc", DISABLE, "set_disable_timing -from C1 -to Y [get_cells r9_2]\n", "r9_2 has no pin C1"),
    ("paths.sdc", DISABLE, "set_disable_timing -from A1 -to Z [get_cells r9_2]\n", "r9_2 has no pin Z"),
    ("paths.sdc", DISABLE, "", "no set_disable_timing from the side pin r9_2/A1"),
    ("paths.sdc", "set_disable_timing -from A1 -to Y [get_cells r12_1]\n", "",
     "no set_disable_timing from the side pin r12_1/A1"),
    ("paths.sdc", DISABLE, DISABLE + DISABLE, "r9_2/A1 is disabled twice"),
    ("paths.sdc", DISABLE, DISABLE + "set_disable_timing -from B1 -to Y [get_cells r9_2]\n",
     "set_disable_timing from r9_2/B1, which is not on a side port"),
])
def test_garbled_case_files_fail(tmp_path, name, old, new, words):
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    text = (copy / name).read_text()
    assert old in text
    (copy / name).write_text(text.replace(old, new, 1))
    with pytest.raises(PathsError, match=words):
        read_cases(copy)


def test_missing_case_file_fails(tmp_path):
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    (copy / "paths.spef").unlink()
    with pytest.raises(PathsError, match="paths.spef"):
        read_cases(copy)


def test_description_with_a_segment_from_a_later_node_fails(tmp_path):
    bad = tmp_path / "paths.toml"
    bad.write_text('[[path]]\ndriver = "x"\nslew = 0.1\nsegments = [[1, 10.0, 5.0]]\nreceivers = [[1, "y", 1.0]]\n')
    with pytest.raises(PathsError, match="earlier node"):
        load_description(bad)


# NGSPICE DECK AND REDUCTION

def test_path_deck_of_an_inverter_path(design, kit):
    k, corner = kit
    deck = path_deck(design, "in8", k, corner, CORNER)
    names = [(name, inverted) for name, _, inverted, _ in deck.meta["pins"]]
    assert names == [("d8/A", False), ("d8/Y", True), ("r8_1/A", True), ("r8_1/Y", False),
                     ("r8_2/A", True), ("r8_2/X", True)]
    assert deck.input_node == "in8" and deck.out_first == "fall"
    assert ".subckt sky130_fd_sc_hd__clkinv_4" in deck.text and ".subckt sky130_fd_sc_hd__clkbuf_1" in deck.text
    # pins on a net with parasitics are nodes of their own; the others take the net's name
    assert "rn8_1 d8_y n8_1 200" in deck.text and "cload_out8_2 out8_2 0 0.0025p" in deck.text
    assert deck.saves == ("v(in8)", "v(d8_y)", "v(r8_1_a)", "v(out8_1)", "v(r8_2_a)", "v(out8_2)")


def test_path_cache_key_covers_files_that_exist():
    package = ROOT / "snapccs"
    assert all((package / name).is_file() for name in CODE)
    assert "paths/deck.py" in CODE and "decks/paths.sp" in CODE


def chain(delays, inverted, slew=0.06, tw=1.0, tstop=2.2):
    """Waveforms of an ideal chain: each pin is the input edge delayed, inverted where asked (ngspice units)."""
    deck = Deck(cell="paths in9", flavour="plain", corner="tt", text="", input_node="in9", output_node="p1",
                in_dir="rise", out_first="rise", vdd=1.8,
                saves=("v(in9)",) + tuple(f"v(p{k})" for k in range(1, len(delays) + 1)),
                meta={"pins": [("d9/A", "in9", False, False)] +
                      [(f"u{k}/Z", f"p{k}", flip, True) for k, flip in enumerate(inverted, start=1)]})
    point = Point(slew=slew, load=0.0, tw=tw, tstop=tstop, tmax=0.0001, kind="paths")
    def source(delay):
        values = waveform.driver().pwl_values(TD + delay, tw, slew, 1.8)
        return values[0::2], values[1::2]

    corners = [x for delay in [0.0, *delays] for x in source(delay)[0]]
    t = np.unique(np.concatenate([np.linspace(0.0, tstop, 22001), corners]))

    def wave(delay, flip):
        v = np.interp(t, *source(delay))
        return 1.8 - v if flip else v

    vectors = [wave(0.0, False)] + [wave(d, flip) for d, flip in zip(delays, inverted)]
    return deck, point, t * 1e-9, vectors


def test_reduce_path_keys_each_pin_by_its_own_edge():
    deck, point, t, vectors = chain([0.05, 0.12], [True, False])
    r = reduce_path(deck, point, t, vectors, {"trantime": 1.0}, THRESHOLDS)
    pins = r["pins"]
    assert pins["d9/A"]["rise"]["arrival"] == pytest.approx(0.0, abs=1e-9)
    assert pins["u1/Z"]["fall"]["arrival"] == pytest.approx(0.05, abs=1e-6)     # inverted: falls on the rise
    assert pins["u1/Z"]["rise"]["arrival"] == pytest.approx(0.05, abs=1e-6)
    assert pins["u2/Z"]["rise"]["arrival"] == pytest.approx(0.12, abs=1e-6)
    driver = waveform.driver()
    twenty_eighty = {edge: driver.time_at(0.8, 0.06, edge) - driver.time_at(0.2, 0.06, edge) for edge in ("rise", "fall")}
    flipped = {"rise": "fall", "fall": "rise"}
    for name, _, inverted, _ in deck.meta["pins"]:
        for edge in ("rise", "fall"):
            want = twenty_eighty[flipped[edge] if inverted else edge]
            assert pins[name][edge]["slew"] == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("off, settled", [(0.0009, True), (0.0011, False)])
def test_reduce_path_settling_just_past_the_limit(off, settled):
    deck, point, t, vectors = chain([0.05], [False])
    vectors[1][-1] = off * 1.8
    if settled:
        reduce_path(deck, point, t, vectors, {}, THRESHOLDS)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            reduce_path(deck, point, t, vectors, {}, THRESHOLDS)


# OPENSTA OUTPUT

PINS = ["d1/X", "r1_1/A"]
GOOD = "calculator ccs_ceff\npin d1/X 0.165 0.104 0.187 0.072\npin r1_1/A 0.166 0.105 0.188 0.073\ndone ccs_ceff\n"


def test_parse_sta_reads_every_pin():
    got = parse_sta("ccs_ceff", 0, GOOD, PINS)
    assert got["d1/X"] == {"rise": {"arrival": 0.165, "slew": 0.187}, "fall": {"arrival": 0.104, "slew": 0.072}}


@pytest.mark.parametrize("code, text, words", [
    (0, GOOD.replace("done ccs_ceff\n", ""), "cut short"),
    (0, "", "does not start"),
    (-6, GOOD, "exited with status -6"),
    (139, "calculator ccs_ceff\n", "status 139"),
    (0, GOOD.replace("pin r1_1/A 0.166 0.105 0.188 0.073\n", ""), "no figures for r1_1/A"),
    (0, GOOD.replace("done", "Warning: 1178 non-increasing\ndone"), "printed"),
    (0, GOOD.replace("done", "Error: VDD not defined\ndone"), "printed"),
    (0, GOOD.replace("0.104", "0.1o4"), "not a number"),
    (0, GOOD.replace("0.104", "INF"), "not finite"),
    (0, GOOD.replace("0.104", "nan"), "not finite"),
    (0, GOOD.replace("done", "something else\ndone"), "unparsed line"),
])
def test_parse_sta_fails_on_a_bad_run(code, text, words):
    with pytest.raises(PathsError, match=words):
        parse_sta("ccs_ceff", code, text, PINS)


# COMPARISON

def rows(sta_rise, sta_fall=0.1):
    spice_figures = {"d1/X": {"rise": {"arrival": 0.2, "slew": 0.1}, "fall": {"arrival": 0.1, "slew": 0.05}}}
    sta_figures = {"d1/X": {"rise": {"arrival": sta_rise, "slew": 0.1}, "fall": {"arrival": sta_fall, "slew": 0.05}}}
    return compare(spice_figures, sta_figures, ["d1/X"])


@pytest.mark.parametrize("sta, missed", [(0.21998, False), (0.22002, True), (0.18002, False), (0.17998, True)])
def test_gate_just_past_ten_percent(sta, missed):
    r = rows(sta)
    assert r[0].arrival_pct == pytest.approx(100 * (sta - 0.2) / 0.2)
    assert bool(misses(r)) is missed
    outcome = Outcome("dmp_ceff_elmore", rows=r)
    assert bool(verdicts([outcome])) is missed


def test_only_the_gated_calculators_fail_on_a_miss():
    r = rows(0.3)
    assert verdicts([Outcome("prima", rows=r)]) == []
    assert len(verdicts([Outcome("ccs_ceff", rows=r)])) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_picked_in_either_order(order):
    r = rows(0.21, 0.093)                 # rise +5 %, fall -7 %
    picked = worst(r if order == 0 else list(reversed(r)), "arrival_pct")
    assert (picked.edge, picked.arrival_pct) == ("fall", pytest.approx(-7.0))


def test_a_calculator_that_failed_fails_the_check_and_the_report_says_so():
    failed = Outcome("arnoldi", failure="OpenSTA with arnoldi: output is cut short")
    assert verdicts([failed]) == ["arnoldi: OpenSTA with arnoldi: output is cut short"]
    specs = load_description(CASES / "paths.toml")[:1]
    figures = {"d1/X": {"rise": {"arrival": 0.2, "slew": 0.1}, "fall": {"arrival": 0.1, "slew": 0.05}}}
    text = report(specs, figures, ["d1/X"], [failed, Outcome("prima", rows=rows(0.2))], "test")
    assert "| arnoldi | no | failed: OpenSTA with arnoldi: output is cut short |" in text
    assert "| ccs_ceff | yes | failed: not run |" in text


def test_zero_ngspice_arrival_cannot_be_judged():
    figures = {"d1/A": {"rise": {"arrival": 0.0, "slew": 0.1}, "fall": {"arrival": 0.0, "slew": 0.1}}}
    with pytest.raises(PathsError, match="cannot be judged"):
        compare(figures, figures, ["d1/A"])


# SECOND SIMULATION

def test_path_one_driver_matches_the_arc_tables(built, design, kit):
    # The path deck's driver output against the characterised arc at the same slew: the lumped load is the
    # wire's 5 fF and the receiver's pin capacitance, behind 40 ohm (0.4 ps of RC). 5 % or 2 ps.
    k, corner = kit
    lib = read_back(built / "build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib")
    setup = characterise.Setup(load_config(built / "configs" / "sky130_hd.toml"), built, committed=False)
    deck = path_deck(design, "in1", setup.kit, corner, setup.corner, models=setup.models.parent)
    runner = path_runner(setup, built / "build", 1, out=io.StringIO())
    (result,) = runner.run([(deck.cell, deck, path_point(design.slews["in1"]))])
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    receiver = cells["sky130_fd_sc_hd__clkinv_4"].get_group("pin", "A")
    timing = cells["sky130_fd_sc_hd__clkbuf_1"].get_group("pin", "X").get_groups("timing")[0]
    for edge in ("rise", "fall"):
        table = timing.get_group(f"cell_{edge}")
        load = 0.005 + float(receiver[f"{edge}_capacitance"])
        want = bilinear(table.get_array("index_1")[0], table.get_array("index_2")[0],
                        table.get_array("values"), 0.02, load)
        got = result["pins"]["d1/X"][edge]["arrival"]
        assert abs(got - want) <= max(0.05 * want, 0.002), (edge, got, want)


# MULTI-INPUT CELLS

def write_description(path, body):
    path.write_text(body)
    return path


A21OI = "sky130_fd_sc_hd__a21oi_2"
MUX = "sky130_fd_sc_hd__mux2_1"
BUF = "sky130_fd_sc_hd__clkbuf_1"
STATES_9 = ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]


def test_cases_pass_through_every_cell(design):
    specs = load_description(CASES / "paths.toml")
    used = {cell for k, s in enumerate(specs, start=1) for _, cell, _ in s.instances(k)}
    assert {c.removeprefix("sky130_fd_sc_hd__") for c in used} == \
        {"clkbuf_1", "clkinv_4", "clkbuf_8", "buf_2", "mux2_1", "a21oi_2"}
    entered = {(cell, pin) for k, s in enumerate(specs, start=1) for _, cell, pin in s.instances(k) if pin}
    assert (A21OI, "B1") in entered and {(MUX, "A0"), (MUX, "A1")} & entered and (MUX, "S") not in entered
    assert any(r[1:] == [A21OI, 10.0] and pin == "B1" for s in specs for r, pin in zip(s.receivers, s.receiver_pins))
    # held only where the arc has one sensitizing state (a21oi_2 A1 and A2)
    assert design.cases == {"in12_A1": 1, "in12_B1": 0, "in14_A2": 1, "in14_B1": 0, "in24_B": 1, "in26_B": 1}
    assert "in9_A1" in design.side_ports and "in9_A1" not in design.ports and "in9" in design.ports


@pytest.mark.parametrize("receivers, words", [
    (f'[[1, "{A21OI}", 5.0, "B1"], [1, "{MUX}", 5.0, "A0"]]', "2 multi-input instances .r1_1, r1_2."),
    (f'[[1, "{A21OI}", 5.0, "C1"]]', "r1_1: sky130_fd_sc_hd__a21oi_2 has no input C1"),
    (f'[[1, "{A21OI}", 5.0]]', "r1_1: .* has inputs A1, A2, B1: name the related pin"),
    (f'[[1, "{MUX}", 5.0, "S"]]', "S->X has 2 timing groups"),
])
def test_loader_refuses_bad_related_pins(kit, tmp_path, receivers, words):
    k, corner = kit
    bad = write_description(tmp_path / "paths.toml", f'[[path]]\ndriver = "{BUF}"\nslew = 0.1\n'
                                                     f'segments = [[0, 10.0, 5.0]]\nreceivers = {receivers}\n')
    with pytest.raises(PathsError, match=words):
        load_description(bad, lambda name: k.cell(corner, name))


def test_loader_refuses_a_multi_input_driver_beside_a_multi_input_receiver(kit, tmp_path):
    k, corner = kit
    bad = write_description(tmp_path / "paths.toml", f'[[path]]\ndriver = "{A21OI}"\ndriver_pin = "B1"\n'
                                                     f'slew = 0.1\nsegments = [[0, 10.0, 5.0]]\n'
                                                     f'receivers = [[1, "{MUX}", 5.0, "A1"]]\n')
    with pytest.raises(PathsError, match=r"path 1 has 2 multi-input instances \(d1, r1_1\)"):
        load_description(bad, lambda name: k.cell(corner, name))


def one_path(kit, tmp_path, driver_pin):
    k, corner = kit
    text = (f'[[path]]\ndriver = "{A21OI}"\ndriver_pin = "{driver_pin}"\nslew = 0.1\n'
            f'segments = [[0, 10.0, 5.0]]\nreceivers = [[1, "{BUF}", 2.0]]\n')
    specs = load_description(write_description(tmp_path / "paths.toml", text), lambda n: k.cell(corner, n))
    write_cases(specs, {n: k.cell(corner, n) for n in (A21OI, BUF)}, tmp_path)
    return read_cases(tmp_path)


def test_multi_state_driver_gets_free_side_ports_and_one_deck_a_state(kit, tmp_path):
    k, corner = kit
    design = one_path(kit, tmp_path, "B1")
    assert f"  {A21OI} d1 (.A1(in1_A1), .A2(in1_A2), .B1(in1), .Y(n1));" in (tmp_path / "paths.v").read_text()
    sdc = (tmp_path / "paths.sdc").read_text()
    assert ("set_input_delay 0 -clock vclk [get_ports in1]\nset_input_transition 0.1 [get_ports in1]\n"
            "set_false_path -from [get_ports in1_A1]\nset_false_path -from [get_ports in1_A2]\n"
            "set_disable_timing -from A1 -to Y [get_cells d1]\nset_disable_timing -from A2 -to Y [get_cells d1]\n"
            "set_load 0.002 [get_ports out1_1]\n") in sdc
    assert "set_case_analysis" not in sdc and sdc.count("set_input_delay") == 1
    assert design.ports == ["in1"] and design.side_ports == ["in1_A1", "in1_A2"] and design.cases == {}
    assert design.disabled == {"d1": {"A1": "Y", "A2": "Y"}}
    decks = path_decks(design, "in1", k, corner, CORNER)
    assert [d.meta["side"]["state"] for d in decks] == STATES_9
    assert "vside_in1_a1 in1_a1 0 0\nvside_in1_a2 in1_a2 0 1.8\n" in decks[1].text
    assert len({spice.deck_id(d) for d in decks}) == 3
    assert decks[0].meta["side"]["downstream"] == ["d1/Y", "r1_1/A", "r1_1/X"]
    assert decks[0].meta["side_pins"] == ["d1/A1", "d1/A2"]
    assert decks[0].meta["arcs"] == [("d1/B1", "d1/Y", ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
                                                         (("A1", 1), ("A2", 0)))),
                                     ("r1_1/A", "r1_1/X", ())]
    assert decks[0].meta["side_arcs"] == [("d1/A1", "d1/Y", "constraint"), ("d1/A2", "d1/Y", "constraint")]


def test_single_state_driver_is_held_by_case_analysis_and_runs_once(kit, tmp_path):
    k, corner = kit
    design = one_path(kit, tmp_path, "A1")
    sdc = (tmp_path / "paths.sdc").read_text()
    assert ("set_input_transition 0.1 [get_ports in1]\n"
            "set_false_path -from [get_ports in1_A2]\nset_case_analysis 1 [get_ports in1_A2]\n"
            "set_false_path -from [get_ports in1_B1]\nset_case_analysis 0 [get_ports in1_B1]\n"
            "set_disable_timing -from A2 -to Y [get_cells d1]\n"
            "set_disable_timing -from B1 -to Y [get_cells d1]\n") in sdc
    assert design.cases == {"in1_A2": 1, "in1_B1": 0}
    (deck,) = path_decks(design, "in1", k, corner, CORNER)
    assert deck.meta["side"] is None           # side meta only for an instance with free side ports
    assert "vside_in1_a2 in1_a2 0 1.8\nvside_in1_b1 in1_b1 0 0\n" in deck.text
    assert deck.meta["arcs"][0] == ("d1/A1", "d1/Y", ())
    assert deck.meta["side_arcs"] == [("d1/A2", "d1/Y", "constant,constraint"),
                                      ("d1/B1", "d1/Y", "constant,constraint")]


def test_committed_mux_driver_runs_a_deck_a_state_with_the_net_behind_it(design, kit):
    k, corner = kit
    decks = path_decks(design, "in20", k, corner, CORNER)
    assert [d.meta["side"]["state"] for d in decks] == ["A0=0 S=1", "A0=1 S=1"]
    assert "in20_A0" in design.side_ports and "in20_A0" not in design.cases and "in20_S" not in design.cases
    assert f"xd20 in20_a0 in20 in20_s vss vss vdd vdd d20_x {MUX}" in decks[0].text
    assert "vside_in20_a0 in20_a0 0 1.8\nvside_in20_s in20_s 0 1.8\n" in decks[1].text
    assert "rn20_1 d20_x n20_1 120" in decks[0].text and "rn20_5 n20_3 r20_2_a 1" in decks[0].text
    side = decks[0].meta["side"]
    assert (side["instance"], side["related"], side["net"], side["inverted"]) == ("d20", "A1", "n20", False)
    assert side["downstream"] == ["d20/X", "r20_1/A", "r20_1/Y", "r20_2/A", "r20_2/X"]
    assert decks[0].meta["side_pins"] == ["d20/A0", "d20/S"]
    assert decks[0].meta["side_arcs"] == [("d20/A0", "d20/X", "constraint"), ("d20/S", "d20/X", "constraint")]
    assert judged_pins(decks) == side["downstream"]


def test_committed_cases_disable_every_side_pin(design):
    assert design.disabled["r9_2"] == {"A1": "Y", "A2": "Y"}
    assert design.disabled["d20"] == {"A0": "X", "S": "X"}
    assert design.disabled["r12_1"] == {"A1": "Y", "B1": "Y"}
    side = {(instance, pin) for instance, (_, connections) in design.instances.items()
            for pin, net in connections.items() if net in design.side_ports}
    assert side == {(instance, pin) for instance, sides in design.disabled.items() for pin in sides}


@pytest.mark.parametrize("old, new, port, words", [
    (DISABLE, "set_disable_timing -from A1 -to B1 [get_cells r9_2]\n", "in9",
     "r9_2: no set_disable_timing -from A1 -to Y"),
    (DISABLE, DISABLE + "set_case_analysis 0 [get_ports in9_A1]\n", "in9",
     "r9_2: A1 is held by set_case_analysis, but B1->Y has 3 sensitizing states"),
    (CASE + "\n", "", "in12", "r12_1: A1 is free, but A2->Y has one sensitizing state"),
    (CASE, CASE.replace("1 [", "0 ["), "in12", "r12_1: A1 is held at 0, but A2->Y is sensitized at A1=1"),
])
def test_side_ports_that_do_not_fit_the_arc_fail(tmp_path, kit, old, new, port, words):
    k, corner = kit
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    text = (copy / "paths.sdc").read_text()
    assert old in text
    (copy / "paths.sdc").write_text(text.replace(old, new, 1))
    design = read_cases(copy)
    with pytest.raises(PathsError, match=words):
        path_deck(design, port, k, corner, CORNER)


# OPENSTA ARC LISTING

SIDE_GOOD = ("calculator ccs_ceff\npin r9_2/A1 -INF -INF 0.000000 0.000000\n"
             "pin r9_2/B1 0.225 0.180 0.226 0.109\npin r9_2/Y 0.353 0.301 0.157 0.070\n"
             "arc r9_2/A1 r9_2/Y negative_unate disabled constraint\n"
             "arc r9_2/B1 r9_2/Y negative_unate enabled when A1*!A2\n"
             "arc r9_2/B1 r9_2/Y negative_unate enabled when !A1*A2\n"
             "arc r9_2/B1 r9_2/Y negative_unate enabled when !A1*!A2\ndone ccs_ceff\n")
SIDE_ARC = "arc r9_2/A1 r9_2/Y negative_unate disabled constraint\n"
GROUP = "arc r9_2/B1 r9_2/Y negative_unate enabled when !A1*A2\n"
STATE_ITEMS_9 = ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)))


def sta_of_path_9(text):
    return parse_sta("ccs_ceff", 0, text, ["r9_2/Y"], ["r9_2/A1"], [("r9_2/B1", "r9_2/Y", STATE_ITEMS_9)],
                           [("r9_2/A1", "r9_2/Y", "constraint")])


def test_parse_sta_takes_untimed_side_pins_a_group_a_state_and_disabled_side_arcs():
    got = sta_of_path_9(SIDE_GOOD)
    assert "r9_2/A1" not in got and got["r9_2/Y"]["fall"]["arrival"] == 0.301
    # OpenSTA 3.1 prints a when with * for and; another spelling of the same condition is taken too
    assert sta_of_path_9(SIDE_GOOD.replace("when !A1*A2", "when (A2 & !A1)"))["r9_2/Y"]["rise"]["slew"] == 0.157


@pytest.mark.parametrize("old, new, words", [
    ("pin r9_2/A1 -INF -INF", "pin r9_2/A1 0.1 -INF", "side pin r9_2/A1 is timed"),
    ("pin r9_2/A1 -INF -INF 0.000000 0.000000\n", "", "no figures for r9_2/A1"),
    ("pin r9_2/Y 0.353 0.301 0.157 0.070", "pin r9_2/Y 0.353 -INF 0.157 0.070", "not finite"),
    # one group a state, each enabled
    (GROUP, GROUP.replace("enabled", "disabled constraint"),
     r"arc r9_2/B1 -> r9_2/Y is .*disabled by constraint when !A1\*A2.*; the path needs it enabled once per state"),
    (GROUP, GROUP.replace("enabled", "disabled constant"), r"disabled by constant when !A1\*A2"),
    (GROUP, "", r"is enabled when A1\*!A2; enabled when !A1\*!A2; the path needs it enabled once per state "
     r"\(A1=0 A2=0, A1=0 A2=1, A1=1 A2=0\)"),
    (GROUP, GROUP + GROUP, "arc r9_2/B1 -> r9_2/Y is"),
    (GROUP, GROUP.replace(" when !A1*A2", ""), "arc r9_2/B1 -> r9_2/Y is"),
    (GROUP, GROUP.replace("!A1*A2", "A2"), "arc r9_2/B1 -> r9_2/Y is"),                 # holds in 01 and 11
    (GROUP, GROUP.replace("!A1*A2", "!A1*A2*!B1"), "arc r9_2/B1 -> r9_2/Y is"),
    (GROUP, GROUP.replace("!A1*A2", "A1*A2"), "arc r9_2/B1 -> r9_2/Y is"),              # not a sensitizing state
    (GROUP, GROUP.replace("!A1*A2", "!A1**A2"), "arc r9_2/B1 -> r9_2/Y is"),
    (GROUP, GROUP.replace("when !A1*A2", "when"), "unparsed line"),
    # side arcs cut by set_disable_timing alone
    (SIDE_ARC, SIDE_ARC.replace("constraint", "constant,constraint"),
     "side arc r9_2/A1 -> r9_2/Y is disabled by constant,constraint; it must be disabled by constraint alone"),
    (SIDE_ARC, SIDE_ARC.replace("constraint", "constant"), "side arc r9_2/A1 -> r9_2/Y is disabled by constant;"),
    (SIDE_ARC, SIDE_ARC.replace("disabled constraint", "enabled"), "side arc r9_2/A1 -> r9_2/Y is enabled;"),
    (SIDE_ARC, SIDE_ARC + SIDE_ARC.replace("disabled constraint", "enabled"),
     "side arc r9_2/A1 -> r9_2/Y is disabled by constraint; enabled;"),
    (SIDE_ARC, "", "side arc r9_2/A1 -> r9_2/Y is not listed"),
    (SIDE_ARC, SIDE_ARC.replace("disabled constraint", "disabled"), "unparsed line"),
    (SIDE_ARC, SIDE_ARC.replace("constraint", "constraint, loop"), "unparsed line"),
])
def test_parse_sta_fails_on_a_timed_side_pin_or_a_wrong_arc(old, new, words):
    assert old in SIDE_GOOD
    with pytest.raises(PathsError, match=words):
        sta_of_path_9(SIDE_GOOD.replace(old, new, 1))


@pytest.mark.parametrize("figures", ["0.1 -INF", "-INF 0.1"])
def test_parse_sta_fails_on_a_side_pin_timed_on_either_edge_alone(figures):
    with pytest.raises(PathsError, match="side pin r9_2/A1 is timed"):
        sta_of_path_9(SIDE_GOOD.replace("pin r9_2/A1 -INF -INF", f"pin r9_2/A1 {figures}", 1))


HELD_GOOD = ("calculator ccs_ceff\npin r12_1/A1 -INF -INF 0.000000 0.000000\n"
             "pin r12_1/A2 0.225 0.180 0.226 0.109\npin r12_1/Y 0.353 0.301 0.157 0.070\n"
             "arc r12_1/A1 r12_1/Y negative_unate disabled constant,constraint\n"
             "arc r12_1/A2 r12_1/Y negative_unate enabled\ndone ccs_ceff\n")


def sta_of_path_12(text):
    return parse_sta("ccs_ceff", 0, text, ["r12_1/Y"], ["r12_1/A1"], [("r12_1/A2", "r12_1/Y", ())],
                           [("r12_1/A1", "r12_1/Y", "constant,constraint")])


@pytest.mark.parametrize("old, new, words", [
    (None, None, None),
    ("Y negative_unate enabled", "Y negative_unate enabled when A1*!B1",
     r"arc r12_1/A2 -> r12_1/Y is enabled when A1\*!B1; the path needs it once, enabled and with no when"),
    ("arc r12_1/A2 r12_1/Y negative_unate enabled\n", "arc r12_1/A2 r12_1/Y negative_unate enabled\n" * 2,
     "is enabled; enabled; the path needs it once"),
    ("Y negative_unate enabled", "Y negative_unate disabled constant", "is disabled by constant; the path needs it"),
    ("disabled constant,constraint", "disabled constraint",
     "side arc r12_1/A1 -> r12_1/Y is disabled by constraint; it must be disabled by constant,constraint alone"),
])
def test_parse_sta_on_a_held_instance(old, new, words):
    if old is None:
        assert sta_of_path_12(HELD_GOOD)["r12_1/Y"]["rise"]["arrival"] == 0.353
        return
    assert old in HELD_GOOD
    with pytest.raises(PathsError, match=words):
        sta_of_path_12(HELD_GOOD.replace(old, new, 1))


def test_committed_cases_leave_side_ports_untimed_in_opensta(built, design, kit, tmp_path):
    # the committed SDC on the written library: side pins untimed, side arcs cut, one group a state
    k, corner = kit
    lib = built / "build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib"
    decks = [d for port in design.ports for d in path_decks(design, port, k, corner, CORNER)]
    judged = judged_pins(decks)
    side_pins = list(dict.fromkeys(p for d in decks for p in d.meta["side_pins"]))
    arcs = list(dict.fromkeys(a for d in decks for a in d.meta["arcs"]))
    side_arcs = list(dict.fromkeys(a for d in decks for a in d.meta["side_arcs"]))
    assert "r9_2/A1" in side_pins and "r12_1/A1" in side_pins

    def sta(cases):
        code, text = run_sta("dmp_ceff_elmore", lib, cases, ROOT)
        return parse_sta("dmp_ceff_elmore", code, text, judged, side_pins, arcs, side_arcs)

    assert set(judged) <= set(sta(CASES))
    for n, (old, new, words) in enumerate([
            # OpenSTA 3.1 gives a port with no input delay an unclocked arrival of 0
            (FALSE, "", "side pin r9_2/A1 is timed"),
            (DISABLE, "", "side arc r9_2/A1 -> r9_2/Y is enabled"),
            # a constant on a free side port turns off the groups whose when it makes false
            (DISABLE, DISABLE + "set_case_analysis 1 [get_ports in9_A1]\n",
             r"arc r9_2/B1 -> r9_2/Y is enabled when A1\*!A2; disabled by constant when !A1\*A2; disabled by "
             r"constant when !A1\*!A2; the path needs it enabled once per state")]):
        copy = tmp_path / f"cases{n}"
        shutil.copytree(CASES, copy)
        text = (copy / "paths.sdc").read_text()
        assert old in text
        (copy / "paths.sdc").write_text(text.replace(old, new, 1))
        with pytest.raises(PathsError, match=words):
            sta(copy)


# SIDE STATES

def figures(arrival, slew):
    return {"r9_2/Y": {"rise": {"arrival": arrival, "slew": slew}, "fall": {"arrival": 0.1, "slew": 0.05}}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_states_takes_the_latest_arrival_in_either_order(order):
    runs = dict(list({"A1=0 A2=0": figures(0.20, 0.08), "A1=1 A2=0": figures(0.25, 0.08)}.items())[::order])
    got = worst_over_states(list(runs)[::order], runs)
    assert got["r9_2/Y"]["rise"] == {"arrival": 0.25, "slew": 0.08}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_states_takes_arrival_and_slew_from_different_states(order):
    runs = dict(list({"A1=0 A2=0": figures(0.30, 0.08), "A1=0 A2=1": figures(0.22, 0.12),
                      "A1=1 A2=0": figures(0.25, 0.10)}.items())[::order])
    got = worst_over_states(STATES_9, runs)
    assert got["r9_2/Y"]["rise"] == {"arrival": 0.30, "slew": 0.12}
    assert got["r9_2/Y"]["fall"] == {"arrival": 0.1, "slew": 0.05}


def test_worst_over_states_fails_on_a_missing_state_or_pin():
    runs = {"A1=0 A2=0": figures(0.30, 0.08), "A1=1 A2=0": figures(0.25, 0.10)}
    with pytest.raises(PathsError, match="ran A1=0 A2=0, A1=1 A2=0; the arc has A1=0 A2=0, A1=0 A2=1, A1=1 A2=0"):
        worst_over_states(STATES_9, runs)
    runs["A1=0 A2=1"] = {"r9_2/Y": {"rise": {"arrival": 0.2, "slew": 0.1}}}
    with pytest.raises(PathsError, match="the run in A1=0 A2=1 has no r9_2/Y fall"):
        worst_over_states(STATES_9, runs)


@pytest.mark.parametrize("sta, missed", [(0.2251, False), (0.2249, True)])
def test_gate_judges_against_the_worst_state(sta, missed):
    # 0.2251 is 12.6 % late against the faster state but 9.96 % early against the worst
    runs = {"A1=0 A2=0": figures(0.20, 0.08), "A1=0 A2=1": figures(0.25, 0.08), "A1=1 A2=0": figures(0.21, 0.08)}
    spice_figures = worst_over_states(STATES_9, runs)
    rows = compare(spice_figures, figures(sta, 0.08), ["r9_2/Y"])
    assert [r.edge for r in misses(rows)] == (["rise"] if missed else [])


def test_combine_runs_judges_each_pin_on_its_worst_run_and_fails_on_a_missing_one(design, kit):
    k, corner = kit
    decks = path_decks(design, "in9", k, corner, CORNER) + path_decks(design, "in1", k, corner, CORNER)

    def run(n):
        # the run in state n: Y rises latest in state 1, its slew is slowest in state 2
        pins = {name: {e: {"arrival": 0.1, "slew": 0.05} for e in EDGES}
                for name, _, _, _ in decks[min(n, 3)].meta["pins"]}
        if n < 3:
            pins["r9_2/Y"]["rise"] = {"arrival": (0.2, 0.3, 0.25)[n], "slew": (0.08, 0.09, 0.11)[n]}
        return {"pins": pins}

    got, (record,) = combine_runs(decks, [run(n) for n in range(4)])
    assert got["r9_2/Y"]["rise"] == {"arrival": 0.3, "slew": 0.11}
    assert got["d1/X"]["rise"] == {"arrival": 0.1, "slew": 0.05}
    assert record.port == "in9" and list(record.runs) == STATES_9
    with pytest.raises(PathsError, match="the arc has A1=0 A2=0, A1=0 A2=1, A1=1 A2=0"):
        combine_runs(decks[1:], [run(n) for n in range(1, 4)])
    with pytest.raises(PathsError, match="4 path decks but 3 results"):
        combine_runs(decks, [run(n) for n in range(3)])


def test_combine_runs_gives_a_held_instance_no_side_state_record(design, kit):
    k, corner = kit
    (deck,) = path_decks(design, "in12", k, corner, CORNER)
    assert deck.meta["side"] is None
    pins = {name: {edge: {"arrival": 0.1, "slew": 0.05} for edge in EDGES} for name, _, _, _ in deck.meta["pins"]}
    assert combine_runs([deck], [{"pins": pins}]) == (pins, [])


def test_paths_refuse_a_flavour_the_configuration_lacks(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as e:
        cli.main(["paths", "--flavours", "plain", "madeup"])
    assert e.value.code == "snapccs: flavour madeup is not in [library] flavours"


# CHAINS

NAND = "sky130_fd_sc_hd__nand2_1"
CHAIN = (f'[[chain]]\ndriver = "sky130_fd_sc_hd__buf_2"\nslew = 0.04\nfirst = [9.0, 1.7, 4]\ncell = "{NAND}"\n'
         'pin = "A"\nstages = 2\nwire = [10.0, 4.0, 2]\ncopies = 1\nload = 5.0\n')


def one_chain(kit, tmp_path, text=CHAIN):
    k, corner = kit
    chains = load_chains(write_description(tmp_path / "paths.toml", text), lambda n: k.cell(corner, n))
    write_cases([], {n: k.cell(corner, n) for n in ("sky130_fd_sc_hd__buf_2", NAND)}, tmp_path, chains)
    return read_cases(tmp_path)


def test_chain_is_written_and_read_back(kit, tmp_path):
    design = one_chain(kit, tmp_path)
    assert list(design.instances) == ["d1", "s1_1", "c1_1_1", "s1_2", "c1_2_1"]       # 1 + 2 * (1 + 1)
    assert design.instances["s1_2"] == (NAND, {"A": "n1_1", "B": "in1_B", "Y": "out1"})
    assert design.ports == ["in1"] and design.side_ports == ["in1_B"] and design.cases == {"in1_B": 1}
    sdc = (tmp_path / "paths.sdc").read_text()
    assert sdc.count("in1_B") == 2 and sdc.count("set_disable_timing -from B -to Y") == 4
    assert design.loads == {"out1_1_1": 0.005, "out1_2_1": 0.005, "out1": 0.005}
    assert list(design.parasitics) == ["n1_0", "n1_1", "out1"]
    # the last stage's wire: 2 segments of 5 ohm and 2 fF, its copy and the port out1 at the far node
    assert design.parasitics["out1"] == {
        "caps": [("s1_2:Y", 1.0), ("out1:1", 2.0), ("out1:2", 1.0)],
        "res": [("s1_2:Y", "out1:1", 5.0), ("out1:1", "out1:2", 5.0), ("out1:2", "c1_2_1:A", 1.0),
                ("out1:2", "out1", 1.0)],
        "pins": ["s1_2:Y", "c1_2_1:A", "out1"]}
    assert [r for r in design.parasitics["n1_1"]["res"] if r[2] == 1.0] == [("n1_1:2", "s1_2:A", 1.0),
                                                                            ("n1_1:2", "c1_1_1:A", 1.0)]


def test_chain_deck_holds_every_nand_with_one_side_source(kit, tmp_path):
    k, corner = kit
    design = one_chain(kit, tmp_path)
    (deck,) = path_decks(design, "in1", k, corner, CORNER)
    assert deck.text.count("vside_") == 1 and "vside_in1_b in1_b 0 1.8\n" in deck.text
    assert deck.meta["side"] is None
    assert deck.meta["side_pins"] == ["s1_1/B", "c1_1_1/B", "s1_2/B", "c1_2_1/B"]
    assert {a[2] for a in deck.meta["side_arcs"]} == {"constant,constraint"}
    assert judged_pins([deck]) == ["d1/X", "s1_1/A", "s1_1/Y", "c1_1_1/A", "c1_1_1/Y", "s1_2/A", "s1_2/Y",
                                   "c1_2_1/A", "c1_2_1/Y"]
    # the port's load at its own node, behind the wire
    assert "cload_out1 out1 0 0.005p" in deck.text and "rout1_4 out1_2 out1 1" in deck.text


@pytest.mark.parametrize("old, new, words", [
    ("copies = 1\n", "", r"KeyError\('copies'\)"),
    ("stages = 2", "stages = 0", "stages = 0 must be an integer of 1 or more"),
    ("stages = 2", "stages = 2.5", "stages = 2.5 must be an integer"),
    ("copies = 1", "copies = -1", "copies = -1 must be an integer of 0 or more"),
    ("load = 5.0", "load = 5.0\nfanout = 4", "unknown key fanout"),
    ("wire = [10.0, 4.0, 2]", "wire = [0.0, 4.0, 2]", r"wire \[0.0, 4.0, 2\] must have R > 0, C > 0"),
    ("wire = [10.0, 4.0, 2]", "wire = [10.0, -4.0, 2]", r"wire \[10.0, -4.0, 2\] must have R > 0, C > 0"),
    ("wire = [10.0, 4.0, 2]", "wire = [10.0, 4.0, 0]", "and 1 segment or more"),
    ("first = [9.0, 1.7, 4]", "first = [9.0, 0.0, 4]", r"wire \[9.0, 0.0, 4\] must have"),
])
def test_garbled_chain_fails_naming_it(tmp_path, old, new, words):
    # one path before it, so the chain is chain 1 on input in2
    path = f'[[path]]\ndriver = "{BUF}"\nslew = 0.1\nsegments = [[0, 10.0, 5.0]]\nreceivers = [[1, "{BUF}", 1.0]]\n'
    assert old in CHAIN
    bad = write_description(tmp_path / "paths.toml", path + CHAIN.replace(old, new, 1))
    with pytest.raises(PathsError, match=r"chain 1 \(in2\)(: | is garbled: .*)" + words):
        load_chains(bad)


@pytest.mark.parametrize("cell, pin, states", [(A21OI, "B1", 3), (MUX, "A0", 2)])
def test_chain_refuses_a_cell_with_several_sensitizing_states(kit, tmp_path, cell, pin, states):
    k, corner = kit
    text = CHAIN.replace(f'"{NAND}"', f'"{cell}"').replace('pin = "A"', f'pin = "{pin}"')
    bad = write_description(tmp_path / "paths.toml", text)
    with pytest.raises(PathsError, match=rf"chain 1 \(in1\): {cell} {pin}->\w+ has {states} sensitizing states; "
                                         "a chain holds its side inputs by set_case_analysis"):
        load_chains(bad, lambda n: k.cell(corner, n))
    with pytest.raises(PathsError, match=rf"s1_1: {cell} {pin}->\w+ has {states} sensitizing states"):
        write_cases([], {n: k.cell(corner, n) for n in ("sky130_fd_sc_hd__buf_2", cell)}, tmp_path,
                    load_chains(bad))


@pytest.mark.parametrize("pin, words", [("A1", None), ("B1", r"input in1 reaches 2 multi-input instances at an "
                                                              r"arc with several sensitizing states \(u1, u2\)")])
def test_walk_takes_held_instances_and_one_free_one_at_most(kit, pin, words):
    # in1 through two a21oi_2 in series at the same pin, sharing their side ports
    k, corner = kit
    sides = [p for p in ("A1", "A2", "B1") if p != pin]
    connections = [{pin: net, "Y": out} | {p: f"in1_{p}" for p in sides} for net, out in (("in1", "w"), ("w", "out1"))]
    held = {"in1_A2": 1, "in1_B1": 0} if pin == "A1" else {}
    design = Design(inputs=["in1"] + [f"in1_{p}" for p in sides], outputs=["out1"],
                    instances={"u1": (A21OI, connections[0]), "u2": (A21OI, connections[1])}, parasitics={},
                    slews={"in1": 0.1}, loads={"out1": 0.002}, delays={"in1": 0.0}, cases=held,
                    disabled={u: {p: "Y" for p in sides} for u in ("u1", "u2")})
    if words:
        with pytest.raises(PathsError, match=words):
            walk(design, "in1", lambda n: k.cell(corner, n))
        return
    pins, stops = walk(design, "in1", lambda n: k.cell(corner, n))
    assert [s.instance for s in stops if s.held] == ["u1", "u2"] and pins[-1].name == "u2/Y"


def test_report_lists_the_chains(kit):
    specs, chains = load_description(CASES / "paths.toml"), load_chains(CASES / "paths.toml")
    figures = {"d1/X": {"rise": {"arrival": 0.2, "slew": 0.1}, "fall": {"arrival": 0.1, "slew": 0.05}}}
    text = report(specs, figures, ["d1/X"], [Outcome("prima", rows=rows(0.2))], "test", chains=chains)
    assert text.startswith("# Short RC paths and chains: OpenSTA against ngspice\n")
    assert "| in23 | buf_2 | 0.04 | clkinv_4 | 6 | 9, 1.7, 4 | 13.5, 2.55, 4 | 3 | 10 |" in text
    assert "| in24 | buf_2 | 0.04 | nand2_1 A | 6 | 9, 1.7, 4 | 13.5, 2.55, 4 | 3 | 5 |" in text
