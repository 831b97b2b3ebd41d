import json
import shutil
from pathlib import Path

import pandas as pd
import pytest

from snapccs.report import errors, histograms, label_groups, load, main, png_name, summary, written_groups

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "reference_small.csv"
SMALL_LIB = ROOT / "tests" / "cases" / "reference_small.lib"
BUF, INV = "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"
# (own - kit) / kit in %, row by row, worked by hand from reference_small.csv
HAND = [10, -5, -4, 20, 5, 0, -10, 10,           # buf_1 A-X
        10, -10, 5, -25, 4, -25, 5, 8]           # inv_1 A-Y


def labelled(df=None):
    return label_groups(errors(load(SMALL) if df is None else df), written_groups(SMALL_LIB))


def stat(s, cell, arc, table, col):
    r = s[(s.cell == cell) & (s.arc == arc) & (s.table == table)]
    assert len(r) == 1
    return r.iloc[0][col]


def test_errors_by_hand():
    e = errors(load(SMALL))
    assert list(e["error_pct"]) == pytest.approx(HAND, abs=1e-12)
    assert list(e.index[:2]) == [2, 3]           # CSV line numbers


def test_summary_medians_by_hand():
    s = summary(labelled())
    # even counts: the mean of the two middle values
    assert stat(s, BUF, "A-X", "cell_rise", "median_abs_pct") == pytest.approx(7.5)    # 10, 5
    assert stat(s, BUF, "A-X", "cell_rise", "median_pct") == pytest.approx(2.5)        # 10, -5
    assert stat(s, BUF, "A-X", "all", "median_abs_pct") == pytest.approx(7.5)          # ..5, 10..
    assert stat(s, BUF, "A-X", "all", "median_pct") == pytest.approx(2.5)              # ..0, 5..
    assert stat(s, INV, "A-Y", "all", "median_abs_pct") == pytest.approx(9.0)          # ..8, 10..
    assert stat(s, INV, "A-Y", "all", "median_pct") == pytest.approx(4.5)              # ..4, 5..
    # odd count: -25, 5, 8
    assert stat(s, INV, "A-Y", "fall_transition", "median_abs_pct") == pytest.approx(8.0)
    assert stat(s, INV, "A-Y", "fall_transition", "p10_pct") == pytest.approx(-19.0)
    assert stat(s, INV, "A-Y", "fall_transition", "p90_pct") == pytest.approx(7.4)
    overall = s.iloc[-1]
    assert (overall.cell, overall.arc, overall.timing_sense, overall.table) == ("all", "all", "all", "all")
    assert overall.n == 16
    assert overall.median_abs_pct == pytest.approx(9.0)     # 8th and 9th of 16: 8 and 10
    assert overall.median_pct == pytest.approx(4.5)         # 4 and 5
    assert (overall.min_pct, overall.max_pct) == pytest.approx((-25.0, 20.0))
    assert len(s) == 4 + 1 + 4 + 1 + 1


def test_summary_same_in_both_row_orders():
    e = labelled()
    pd.testing.assert_frame_equal(summary(e), summary(e.iloc[::-1]))


@pytest.mark.parametrize("col,value,words", [
    ("kit_ps", "0", "kit_ps '0' is zero"),
    ("kit_ps", "", "kit_ps '' is not a number"),
    ("own_ps", "4x.1", "own_ps '4x.1' is not a number"),
    ("own_ps", "nan", "own_ps 'nan' is not a number"),
    ("table", "rise_constraint", "not a delay or slew table"),
])
def test_garbled_row_raises_naming_it(col, value, words):
    df = load(SMALL)
    df.at[7, col] = value
    with pytest.raises(ValueError, match=rf"row 7 \(cell='{BUF}' arc='A-X' .*index='0 1'\): {words}"):
        errors(df)


def test_missing_column_raises():
    with pytest.raises(ValueError, match="kit_ps"):
        errors(load(SMALL).drop(columns="kit_ps"))


def test_negative_kit_delay_takes_its_magnitude():
    # a slow input into a small load: kit -8.8 ps, own -20.4 ps, error (-20.4 + 8.8) / 8.8 = -131.8 %
    df = load(SMALL)
    df.at[2, "own_ps"], df.at[2, "kit_ps"] = "-20.4", "-8.8"
    assert errors(df).at[2, "error_pct"] == pytest.approx(-131.818181818, abs=1e-6)


def two_groups(first_sense="positive_unate"):
    # mux2_1 S-X: two groups, rows of the first then of the second; signoff's arc names no sense
    rows = [("cell_rise", "0 0", 100), ("cell_rise", "0 1", 110), ("cell_fall", "0 0", 50),
            ("cell_rise", "0 0", 200), ("cell_rise", "0 1", 220), ("cell_fall", "0 0", 70)]
    df = pd.DataFrame([{"cell": "mux", "arc": "S-X", "timing_type": "combinational", "table": t, "index": i,
                        "own_ps": str(v), "kit_ps": "100"} for t, i, v in rows])
    df.index = pd.RangeIndex(2, len(df) + 2, name="line")
    positive = {("cell_rise", "0 0"): 100.0, ("cell_rise", "0 1"): 110.0, ("cell_fall", "0 0"): 50.0}
    negative = {("cell_rise", "0 0"): 200.0, ("cell_rise", "0 1"): 220.0, ("cell_fall", "0 0"): 70.0}
    groups = [("positive_unate", "", positive), ("negative_unate", "", negative)]
    return errors(df), {("mux", "S-X"): groups if first_sense == "positive_unate" else groups[::-1]}


def test_label_groups_cuts_blocks_where_an_entry_comes_again():
    e, groups = two_groups()
    assert list(label_groups(e, groups)["timing_sense"]) == ["positive_unate"] * 3 + ["negative_unate"] * 3
    s = summary(label_groups(e, groups))
    assert list(s[s.table == "all"].timing_sense) == ["negative_unate", "positive_unate", "all"]


def test_label_groups_fails_on_blocks_in_another_order():
    e, groups = two_groups(first_sense="negative_unate")
    with pytest.raises(ValueError, match=r"row 2 .*own_ps 100 is not the written negative_unate entry \(200\)"):
        label_groups(e, groups)


def test_label_groups_fails_on_a_block_count_that_differs():
    e, groups = two_groups()
    with pytest.raises(ValueError, match="more blocks than the 1 timing groups"):
        label_groups(e, {("mux", "S-X"): groups[("mux", "S-X")][:1]})
    with pytest.raises(ValueError, match="1 blocks of rows for 2 timing groups"):
        label_groups(e.iloc[:3], groups)
    with pytest.raises(ValueError, match="no timing group"):
        label_groups(e, {})


@pytest.mark.parametrize("order", [1, -1])
def test_conditional_groups_are_rows_of_their_own(order):
    # signoff names a conditional group's arc "A0-X@<when>"; the report splits it into arc and when
    e, groups = two_groups()
    (_, _, low), (_, _, high) = groups[("mux", "S-X")]
    names = ["A0-X@!A1&!S", "A0-X@A1&!S"][::order]
    e["arc"] = [names[0]] * 3 + [names[1]] * 3
    conditional = {("mux", names[0]): [("positive_unate", names[0][5:], low)],
                   ("mux", names[1]): [("positive_unate", names[1][5:], high)]}
    out = label_groups(e, conditional)
    assert list(out["arc"]) == ["A0-X"] * 6
    assert list(out["when"]) == [names[0][5:]] * 3 + [names[1][5:]] * 3
    s = summary(out)
    rows = s[s.table == "all"]
    assert list(rows["when"]) == ["!A1&!S", "A1&!S", "all"] and list(rows["n"]) == [3, 3, 6]


@pytest.mark.parametrize("when, name", [("", "c__A-X__positive_unate.png"),
                                        ("!A1&A2", "c__A-X__positive_unate__notA1_andA2.png")])
def test_png_name_spells_out_the_when(when, name):
    assert png_name("c", "A-X", "positive_unate", when) == name


def test_png_name_refuses_a_when_it_cannot_spell():
    with pytest.raises(ValueError, match="no file name"):
        png_name("c", "A-X", "positive_unate", "(A1|A2)")


def test_one_small_png_per_timing_group(tmp_path):
    written = histograms(labelled(), tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{BUF}__A-X__positive_unate.png",
                                                          f"{INV}__A-Y__negative_unate.png"]
    assert sorted(written) == sorted(tmp_path.iterdir())
    for p in written:
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert p.stat().st_size < 60_000


def run(tmp_path, monkeypatch, gate, csv=True, report_json=True):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "build" / "signoff" / "small"
    (folder / "models").mkdir(parents=True)
    if csv:
        shutil.copy(SMALL, folder / "models" / "reference.tt_025C_1v80.csv")
    if report_json:
        figures = gate if isinstance(gate, dict) else {"kit_median_error_tt_025C_1v80_plain_pct": gate}
        (folder / "report.json").write_text(json.dumps({"figures": figures}))
    out = tmp_path / "reports" / "reference_small.md"
    code = main(["--csv", str(folder / "models" / "reference.tt_025C_1v80.csv"), "--report-json",
                 str(folder / "report.json"), "--lib", str(SMALL_LIB), "--out", str(out),
                 "--plots", str(tmp_path / "reports" / "small")])
    return code, out


@pytest.mark.parametrize("gate", [8.991, 9.009])
def test_main_writes_report_when_gate_agrees(tmp_path, monkeypatch, gate):
    code, out = run(tmp_path, monkeypatch, gate)
    assert code == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make report` (snapccs/report.py) at commit ")
    assert "signoff run `small`" in first
    assert "| this report, 16 entries | 9.000 |" in text
    assert f"](small/{BUF}__A-X__positive_unate.png)" in text
    assert f"](small/{INV}__A-Y__negative_unate.png)" in text
    assert (out.parent / "small" / f"{INV}__A-Y__negative_unate.png").is_file()


@pytest.mark.parametrize("gate", [8.989, 9.011])
def test_main_exits_1_when_gate_disagrees(tmp_path, monkeypatch, capsys, gate):
    code, out = run(tmp_path, monkeypatch, gate)
    assert code == 1
    assert "kit_median_error_tt_025C_1v80_plain_pct" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("missing", ["csv", "report_json"])
def test_main_exits_2_naming_missing_file(tmp_path, monkeypatch, capsys, missing):
    code, out = run(tmp_path, monkeypatch, 9.0, **{missing: False})
    assert code == 2
    name = "reference.tt_025C_1v80.csv" if missing == "csv" else "report.json"
    assert f"{name} does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_main_exits_2_without_gate_figure(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, {"kit_median_error_ff_n40C_1v95_plain_pct": 9.0})
    assert code == 2
    assert "report.json: figures holds 0 of kit_median_error_tt_025C_1v80" in capsys.readouterr().err
    assert not out.exists()


def test_main_exits_2_naming_garbled_row(tmp_path, monkeypatch, capsys):
    _, out = run(tmp_path, monkeypatch, 9.0, csv=False)
    lines = SMALL.read_text().splitlines()
    lines[4] = lines[4].replace(",50", ",0")                  # line 5: cell_fall 0 1, kit 0
    (tmp_path / "build/signoff/small/models/reference.tt_025C_1v80.csv").write_text("\n".join(lines) + "\n")
    code = main(["--csv", str(tmp_path / "build/signoff/small/models/reference.tt_025C_1v80.csv"),
                 "--report-json", str(tmp_path / "build/signoff/small/report.json"), "--lib", str(SMALL_LIB),
                 "--out", str(out), "--plots", str(tmp_path / "p")])
    assert code == 2
    assert "row 5 (cell='sky130_fd_sc_hd__buf_1' arc='A-X' table='cell_fall' index='0 1'): kit_ps '0'" \
        in capsys.readouterr().err
    assert not out.exists()


def test_main_exits_2_without_the_written_liberty(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, 9.0)
    folder = tmp_path / "build" / "signoff" / "small"
    code = main(["--csv", str(folder / "models" / "reference.tt_025C_1v80.csv"), "--report-json",
                 str(folder / "report.json"), "--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path / "other.md"),
                 "--plots", str(tmp_path / "p")])
    assert code == 2 and "none.lib does not exist" in capsys.readouterr().err
    assert not (tmp_path / "other.md").exists()
