"""snapccs.pending: which rows may stand on signoff/pending."""

import subprocess
import sys
from pathlib import Path

import pytest

from snapccs.pending import Row, judge, main, parse

ROOT = Path(__file__).resolve().parents[1]
CLKBUF_1_TT = "sky130_fd_sc_hd__clkbuf_1/tt_025C_1v80"


def verdict(key, reason="reason"):
    return judge(Row(1, key, reason))


@pytest.mark.parametrize(
    "key",
    [
        f"hd_plain:liberty:{CLKBUF_1_TT}/present",
        "hd_corners:liberty:automotive_hot/present",
        "hd_plain:rebuilt",
        "hd_plain:faults:F1",
    ],
)
def test_signoff_rows_that_may_stand(key):
    assert verdict(key) is None


@pytest.mark.parametrize(
    "key",
    [
        "hd_plain:liberty",
        f"hd_plain:liberty:{CLKBUF_1_TT}",
        f"hd_plain:liberty:{CLKBUF_1_TT}/present/x",
        "hd_plain:liberty:/present",
        f"hd_plain:arcs:{CLKBUF_1_TT}",
        "hd_plain:arcs",
        "hd_plain:reference",
        "hd_plain:logic:sky130_fd_sc_hd__clkinv_4",
        "hd_plain:spec:delay_bound_used",
        "hd_plain:spec",
        "hd_plain:*",
        "hd_plain:*:x",
    ],
)
def test_signoff_rows_that_name_a_gate_are_refused(key):
    assert verdict(key) is not None


@pytest.mark.parametrize(
    "reason",
    [
        "not built yet (architecture, section 11, step 2)",
        "not built yet",
        "left out: 7.2 % delay error",
        "left out: 3.1 ps over the 2 ps bound",
        "left out: 2.4 fC delivered charge error",
        "tool: signoff reads the group's when as a side state and stops",
        "budget: overhead 2.1 against 1.2",
        "budget: 71 min cold run against 60",
    ],
)
def test_brief_reasons_that_may_stand(reason):
    assert verdict("brief:arc:sky130_fd_sc_hd__buf_2/A->X/positive_unate", reason) is None


@pytest.mark.parametrize(
    "reason",
    [
        "not built",
        "not built yetx",
        "left out: misses",
        "left out: automotive_hot at 1.80 V, 125 C",
        "left out: C1 of pin A",
        "left out:",
        "tool:",
        "budget: too slow",
        "budget:",
        "built; misses 7.2 % on clkbuf_8",
        "Not built yet",
    ],
)
def test_brief_reasons_that_are_refused(reason):
    assert verdict("brief:arc:sky130_fd_sc_hd__buf_2/A->X/positive_unate", reason) is not None


def test_parse_skips_comments_and_blank_lines_and_counts_lines():
    rows, problems = parse("# head\n\nbrief:cell:x   not built yet (step 2)\n  # indented\n")
    assert problems == []
    assert rows == [Row(3, "brief:cell:x", "not built yet (step 2)")]


@pytest.mark.parametrize(
    "line, says",
    [
        ("hd_plain:arcs", "no reason"),
        ("hd_plain:arcs   ", "no reason"),
        ("hd_plain:arcs$x  reason", "characters"),
        ("hd_plain:arcs,x  reason", "characters"),
        ("hd_plain  reason", "NAME:CHECK"),
        ("hd_plain:  reason", "NAME:CHECK"),
        ("brief:cell  not built yet", "the key has no ITEM"),
    ],
)
def test_unparsed_line_fails_with_its_number(line, says):
    rows, problems = parse(f"# head\n\n{line}\n")
    assert rows == []
    assert len(problems) == 1
    assert problems[0].startswith("line 3: ")
    assert says in problems[0]


def test_a_repeated_key_fails_with_both_lines():
    rows, problems = parse("brief:cell:x  not built yet\nbrief:cell:x  not built yet\n")
    assert len(rows) == 1
    assert problems == ["line 2: brief:cell:x: repeats the row of line 1"]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text, encoding="utf-8")
    return path


def test_main_passes_allowed_rows_and_prints_them(tmp_path, capsys):
    path = write(tmp_path, f"# list\nhd_plain:liberty:{CLKBUF_1_TT}/present  left out: 7.2 % delay error\n"
                           "brief:cell:y  not built yet (step 2)\n")
    assert main([str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"{path}: 2 rows"
    assert "brief:cell:y" in out[2]


def test_main_fails_naming_the_refused_row(tmp_path, capsys):
    path = write(tmp_path, "brief:cell:y  not built yet\nhd_plain:arcs:z  misses by 7 %\n")
    assert main([str(path)]) == 1
    err = capsys.readouterr().err
    assert "refused line 2: hd_plain:arcs:z" in err


def test_main_fails_on_an_unparsed_line(tmp_path, capsys):
    path = write(tmp_path, "brief:cell:y  not built yet\nbrief:cell:z\n")
    assert main([str(path)]) == 1
    assert "line 2: brief:cell:z: no reason" in capsys.readouterr().err


@pytest.mark.parametrize("make", ["missing", "folder", "not_utf8"])
def test_main_missing_or_unreadable_file_exits_2(tmp_path, make):
    path = tmp_path / "pending"
    if make == "folder":
        path.mkdir()
    elif make == "not_utf8":
        path.write_bytes(b"brief:cell:y  not built yet \xff\xfe\n")
    assert main([str(path)]) == 2


def test_empty_refuses_a_list_with_a_row(tmp_path):
    path = write(tmp_path, "brief:cell:y  not built yet\n")
    assert main([str(path)]) == 0
    assert main(["--empty", str(path)]) == 1


def test_empty_passes_a_list_of_comments_only(tmp_path):
    path = write(tmp_path, "# nothing pending\n\n")
    assert main(["--empty", str(path)]) == 0


def test_empty_still_exits_2_on_a_missing_file(tmp_path):
    assert main(["--empty", str(tmp_path / "pending")]) == 2


def test_committed_list_passes():
    done = subprocess.run(
        [sys.executable, "-m", "snapccs.pending", "signoff/pending"],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert done.returncode == 0, done.stderr
    first = done.stdout.splitlines()[0]
    assert first.startswith("signoff/pending: ") and first.endswith(" rows")
    assert int(first.split()[1]) > 0


def test_committed_list_brief_rows_name_their_step():
    rows, problems = parse((ROOT / "signoff" / "pending").read_text(encoding="utf-8"))
    assert problems == []
    for row in rows:
        if row.key.startswith("brief:") and row.reason.startswith("not built yet"):
            assert "architecture, section 11, step " in row.reason, row.key
