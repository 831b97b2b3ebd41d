import json

import pytest

from snapccs import unseen
from snapccs.tables import QUANTITIES


def group(part: str, used: dict | None = None) -> dict:
    used = used or {}
    return {"part": part, "unseen": {q: {"bound_used": used.get(q, 0.5), "at": [0.1, 0.005]} for q in QUANTITIES}}


def flavour(*groups) -> dict:
    return {"bound": {"pct": 5.0, "ps": 2.0, "from": "signoff/hd_plain.limits.toml"}, "groups": list(groups)}


def summary(*groups, extracted=None) -> dict:
    flavours = {"plain": flavour(*groups)}
    if extracted is not None:
        flavours["extracted"] = extracted
    return {"flavours": flavours}


def run(tmp_path, data, capsys, flavours=("plain",)) -> tuple[int, str]:
    path = tmp_path / "summary.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    code = unseen.main([str(path), "--flavours", *flavours])
    out = capsys.readouterr()
    return code, out.out + out.err


@pytest.mark.parametrize("used, code", [(1.0, 0), (1.0 + 1e-9, 1)])
def test_a_group_just_past_the_bound_fails(tmp_path, capsys, used, code):
    got, text = run(tmp_path, summary(group("cell/A->X/positive_unate", {"rise_transition": used})), capsys)
    assert got == code
    assert ("FAILED" in text) == bool(code) and ("misses" in text) == bool(code)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_larger_miss_in_either_order(tmp_path, capsys, order):
    groups = [group("mux/A0->X/positive_unate/!A1&!S", {"cell_rise": 0.9}),
              group("mux/A0->X/positive_unate/A1&!S", {"fall_transition": 1.27})][::order]
    assert unseen.rows(summary(*groups))[0][:4] == ("plain", "mux/A0->X/positive_unate/A1&!S", "fall_transition",
                                                    1.27)
    assert [r[1] for r in unseen.misses(summary(*groups))] == ["mux/A0->X/positive_unate/A1&!S"]
    code, text = run(tmp_path, summary(*groups), capsys)
    assert code == 1 and "worst 1.270 of it (mux/A0->X/positive_unate/A1&!S fall_transition)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_a_miss_in_either_flavour_fails_and_names_it(tmp_path, capsys, order):
    passing, missing = [flavour(group("cell/A->X/positive_unate", {"cell_rise": used})) for used in (0.4, 1.1)]
    data = {"flavours": dict([("plain", passing), ("extracted", missing)][::order])}
    code, text = run(tmp_path, data, capsys, ("plain", "extracted"))
    assert code == 1 and "snapccs unseen: extracted cell/A->X/positive_unate cell_rise misses by 1.100" in text
    assert "unseen points, plain: 1 timing groups" in text and "passed" in text


def test_a_flavour_missing_from_the_summary_fails(tmp_path, capsys):
    code, text = run(tmp_path, summary(group("cell/A->X/positive_unate")), capsys, ("plain", "extracted"))
    assert code == 1 and "has no flavour extracted" in text


def test_missing_summary_fails(tmp_path, capsys):
    assert unseen.main([str(tmp_path / "absent.json"), "--flavours", "plain"]) == 1
    assert "absent.json" in capsys.readouterr().err


@pytest.mark.parametrize("key, value, code", [("pct", 0.0, 1), ("ps", 0.0, 1), ("pct", 1e-9, 0), ("ps", 1e-9, 0)])
def test_a_bound_of_zero_fails(tmp_path, capsys, key, value, code):
    data = summary(group("cell/A->X/positive_unate"))
    data["flavours"]["plain"]["bound"][key] = value
    got, text = run(tmp_path, data, capsys)
    assert got == code and ("not positive" in text) == bool(code)


@pytest.mark.parametrize("data, words", [
    ("{\"groups\": [", "garbled"),
    (summary(), "no timing group"),
    ({"flavours": {"plain": {"groups": [group("a/A->X/positive_unate")]}}}, "no bound"),
    ({"groups": [group("a/A->X/positive_unate")]}, "no flavours"),
    (summary({"part": "a/A->X/positive_unate", "unseen": {"cell_rise": {"bound_used": 0.1, "at": [0.1, 0.01]}}}),
     "four tables"),
    (summary(group("a/A->X/positive_unate", {"cell_fall": "0.2"})), "not a finite number"),
    (summary(group("a/A->X/positive_unate", {"cell_fall": float("nan")})), "not a finite number"),
    (summary(group("a/A->X/positive_unate", {"cell_fall": -0.1})), "negative"),
    (summary(group("")), "no part name"),
])
def test_garbled_summary_fails(tmp_path, capsys, data, words):
    code, text = run(tmp_path, data, capsys)
    assert code == 1 and words in text
