from __future__ import annotations

import io
import shutil
from pathlib import Path

import numpy as np
import pytest

from snapccs import cli, paths, spice
from snapccs.characterise import bilinear
from snapccs.kit import Kit
from snapccs.liberty import read_back
from snapccs.measure import MeasureError
from snapccs.model import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
CORNER = Corner(name="tt_025C_1v80", process="tt", vdd=1.8, temp=25.0)
TH = {f"{name}_{d}": pct
      for name, pct in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                        ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
      for d in ("rise", "fall")}
TH["slew_derate_from_library"] = 1.0


@pytest.fixture(scope="module")
def kit():
    cfg = cli.load_config(ROOT / "configs" / "sky130_hd.toml")
    return Kit(cfg["kit"]), cfg["kit"]["header_corner"]


@pytest.fixture(scope="module")
def design():
    return paths.read_cases(CASES)


# CASE FILES

def test_committed_cases_are_what_the_description_writes(kit, tmp_path):
    k, corner = kit
    specs = paths.load_description(CASES / "paths.toml")
    names = {s.driver for s in specs} | {c for s in specs for _, c, _ in s.receivers}
    paths.write_cases(specs, {n: k.cell(corner, n) for n in names}, tmp_path)
    for name in ("paths.v", "paths.spef", "paths.sdc"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_cases_hold_the_paths_the_brief_asks_for(design):
    specs = paths.load_description(CASES / "paths.toml")
    assert len(specs) >= 6
    drivers = {s.driver.removeprefix("sky130_fd_sc_hd__") for s in specs}
    assert drivers == {"clkbuf_1", "clkinv_4"}
    for s in specs:
        assert 1 <= len(s.segments) <= 4
        assert 5.0 <= sum(c for _, _, c in s.segments) <= 45.0
        assert 0.02 <= s.slew <= 0.6
    assert {0.334, 0.454} <= {s.slew for s in specs if s.driver.endswith("clkbuf_1")}
    for port, spec in zip(design.inputs, specs):
        net = design.instances[f"d{port[2:]}"][1]
        total = sum(ff for _, ff in design.parasitics[next(iter(set(net.values()) - {port}))]["caps"])
        assert total == pytest.approx(sum(c for _, _, c in spec.segments))


def test_spef_of_path_one_by_hand(design):
    # one 40 ohm, 5 fF pi segment: 2.5 fF at each end, the receiver on a 1 ohm via
    net = design.parasitics["n1"]
    assert net["caps"] == [("d1:X", 2.5), ("n1:1", 2.5)]
    assert net["res"] == [("d1:X", "n1:1", 40.0), ("n1:1", "r1_1:A", 1.0)]
    assert design.slews["in1"] == 0.02 and design.loads["out1_1"] == 0.004


@pytest.mark.parametrize("name, old, new, words", [
    ("paths.spef", "2 n1:1 2.5", "2 n1:1 2.5 extra", "unparsed line"),
    ("paths.sdc", "set_load 0.004 [get_ports out1_1]", "set_loadd 0.004 [get_ports out1_1]", "unparsed line"),
    ("paths.sdc", "set_load 0.004 [get_ports out1_1]\n", "", "no input transition or load for out1_1"),
])
def test_garbled_case_files_fail(tmp_path, name, old, new, words):
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    text = (copy / name).read_text()
    assert old in text
    (copy / name).write_text(text.replace(old, new, 1))
    with pytest.raises(paths.PathsError, match=words):
        paths.read_cases(copy)


def test_missing_case_file_fails(tmp_path):
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    (copy / "paths.spef").unlink()
    with pytest.raises(paths.PathsError, match="paths.spef"):
        paths.read_cases(copy)


def test_description_with_a_segment_from_a_later_node_fails(tmp_path):
    bad = tmp_path / "paths.toml"
    bad.write_text('[[path]]\ndriver = "x"\nslew = 0.1\nsegments = [[1, 10.0, 5.0]]\nreceivers = [[1, "y", 1.0]]\n')
    with pytest.raises(paths.PathsError, match="earlier node"):
        paths.load_description(bad)


# NGSPICE DECK AND REDUCTION

def test_path_deck_of_an_inverter_path(design, kit):
    k, corner = kit
    deck = paths.path_deck(design, "in8", k, corner, CORNER)
    names = [(n, inv) for n, _, inv, _ in deck.meta["pins"]]
    assert names == [("d8/A", False), ("d8/Y", True), ("r8_1/A", True), ("r8_1/Y", False),
                     ("r8_2/A", True), ("r8_2/X", True)]
    assert deck.inp == "in8" and deck.out_first == "fall"
    assert ".subckt sky130_fd_sc_hd__clkinv_4" in deck.text and ".subckt sky130_fd_sc_hd__clkbuf_1" in deck.text
    # pins on a net with parasitics are nodes of their own; the others take the net's name
    assert "rn8_1 d8_y n8_1 200" in deck.text and "cload_out8_2 out8_2 0 0.0025p" in deck.text
    assert deck.saves == ("v(in8)", "v(d8_y)", "v(r8_1_a)", "v(out8_1)", "v(r8_2_a)", "v(out8_2)")


def chain(delays, inverted, slew=0.06, tw=1.0, tstop=2.2):
    """Waveforms of an ideal chain: each pin is the input ramp delayed, inverted where asked (ngspice units)."""
    deck = spice.Deck(cell="paths in9", flavour="plain", corner="tt", text="", inp="in9", out="p1",
                      in_dir="rise", out_first="rise", vdd=1.8,
                      saves=("v(in9)",) + tuple(f"v(p{k})" for k in range(1, len(delays) + 1)),
                      meta={"pins": [("d9/A", "in9", False, False)] +
                            [(f"u{k}/Z", f"p{k}", inv, True) for k, inv in enumerate(inverted, start=1)]})
    pt = spice.Point(slew=slew, load=0.0, tw=tw, tstop=tstop, tmax=0.0001, kind="paths")
    t = np.linspace(0.0, tstop, 22001)
    tr = slew / 0.6
    t2 = spice.TD + tr + tw

    def wave(delay, inv):
        up = np.clip((t - spice.TD - delay) / tr, 0, 1)
        down = np.clip((t - t2 - delay) / tr, 0, 1)
        v = 1.8 * (up - down)
        return 1.8 - v if inv else v

    vectors = [wave(0.0, False)] + [wave(d, inv) for d, inv in zip(delays, inverted)]
    return deck, pt, t * 1e-9, vectors


def test_reduce_path_keys_each_pin_by_its_own_edge():
    deck, pt, t, vectors = chain([0.05, 0.12], [True, False])
    r = paths.reduce_path(deck, pt, t, vectors, {"trantime": 1.0}, TH)
    pins = r["pins"]
    assert pins["d9/A"]["rise"]["arrival"] == pytest.approx(0.0, abs=1e-9)
    assert pins["u1/Z"]["fall"]["arrival"] == pytest.approx(0.05, abs=1e-6)     # inverted: falls on the rise
    assert pins["u1/Z"]["rise"]["arrival"] == pytest.approx(0.05, abs=1e-6)
    assert pins["u2/Z"]["rise"]["arrival"] == pytest.approx(0.12, abs=1e-6)
    for pin in pins.values():
        for edge in ("rise", "fall"):
            assert pin[edge]["slew"] == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("off, settled", [(0.0009, True), (0.0011, False)])
def test_reduce_path_settling_just_past_the_limit(off, settled):
    deck, pt, t, vectors = chain([0.05], [False])
    vectors[1][-1] = off * 1.8
    if settled:
        paths.reduce_path(deck, pt, t, vectors, {}, TH)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            paths.reduce_path(deck, pt, t, vectors, {}, TH)


# OPENSTA OUTPUT

PINS = ["d1/X", "r1_1/A"]
GOOD = "calculator ccs_ceff\npin d1/X 0.165 0.104 0.187 0.072\npin r1_1/A 0.166 0.105 0.188 0.073\ndone ccs_ceff\n"


def test_parse_sta_reads_every_pin():
    got = paths.parse_sta("ccs_ceff", 0, GOOD, PINS)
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
    with pytest.raises(paths.PathsError, match=words):
        paths.parse_sta("ccs_ceff", code, text, PINS)


# COMPARISON

def rows(sta_rise, sta_fall=0.1):
    spice_figures = {"d1/X": {"rise": {"arrival": 0.2, "slew": 0.1}, "fall": {"arrival": 0.1, "slew": 0.05}}}
    sta_figures = {"d1/X": {"rise": {"arrival": sta_rise, "slew": 0.1}, "fall": {"arrival": sta_fall, "slew": 0.05}}}
    return paths.compare(spice_figures, sta_figures, ["d1/X"])


@pytest.mark.parametrize("sta, missed", [(0.21998, False), (0.22002, True), (0.18002, False), (0.17998, True)])
def test_gate_just_past_ten_percent(sta, missed):
    r = rows(sta)
    assert r[0].arrival_pct == pytest.approx(100 * (sta - 0.2) / 0.2)
    assert bool(paths.misses(r)) is missed
    outcome = paths.Outcome("dmp_ceff_elmore", rows=r)
    assert bool(paths.verdicts([outcome])) is missed


def test_only_the_gated_calculators_fail_on_a_miss():
    r = rows(0.3)
    assert paths.verdicts([paths.Outcome("prima", rows=r)]) == []
    assert len(paths.verdicts([paths.Outcome("ccs_ceff", rows=r)])) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_picked_in_either_order(order):
    r = rows(0.21, 0.093)                 # rise +5 %, fall -7 %
    picked = paths.worst(r if order == 0 else list(reversed(r)), "arrival_pct")
    assert (picked.edge, picked.arrival_pct) == ("fall", pytest.approx(-7.0))


def test_a_calculator_that_failed_fails_the_check_and_the_report_says_so():
    failed = paths.Outcome("arnoldi", failure="OpenSTA with arnoldi: output is cut short")
    assert paths.verdicts([failed]) == ["arnoldi: OpenSTA with arnoldi: output is cut short"]
    specs = paths.load_description(CASES / "paths.toml")[:1]
    figures = {"d1/X": {"rise": {"arrival": 0.2, "slew": 0.1}, "fall": {"arrival": 0.1, "slew": 0.05}}}
    text = paths.report(specs, figures, ["d1/X"], [failed, paths.Outcome("prima", rows=rows(0.2))], "test")
    assert "| arnoldi | no | failed: OpenSTA with arnoldi: output is cut short |" in text
    assert "| ccs_ceff | yes | failed: not run |" in text


def test_zero_ngspice_arrival_cannot_be_judged():
    figures = {"d1/A": {"rise": {"arrival": 0.0, "slew": 0.1}, "fall": {"arrival": 0.0, "slew": 0.1}}}
    with pytest.raises(paths.PathsError, match="cannot be judged"):
        paths.compare(figures, figures, ["d1/A"])


# SECOND SIMULATION

def test_path_one_driver_matches_the_arc_tables(built, design, kit):
    # The path deck's driver output against the characterised arc at the same slew: the lumped load is the
    # wire's 5 fF and the receiver's pin capacitance, behind 40 ohm (0.4 ps of RC). 5 % or 2 ps.
    k, corner = kit
    lib = read_back(built / "build/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib")
    st = cli.Setup(cli.load_config(built / "configs" / "sky130_hd.toml"), built)
    deck = paths.path_deck(design, "in1", st.kit, corner, st.corner)
    runner = paths.path_runner(st, built / "build", 1, out=io.StringIO())
    (result,) = runner.run([(deck.cell, deck, paths.path_point(design.slews["in1"]))])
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
