import math
import tomllib

import pytest

from snapccs.grid import (GridFileError, committed_text, read_committed, sample_intervals, sample_misses,
                          unseen_sample)
from snapccs.tables import QUANTITIES

SLEWS = [0.01, 0.02, 0.05, 0.1]
LOADS = [0.0005, 0.001, 0.004, 0.009, 0.016]


def group(part="CELL/A->X/positive_unate", slews=SLEWS, loads=LOADS, worst=0.42):
    return {"part": part, "slews": slews, "loads": loads, "residual_of_target": 0.97, "unseen_worst": worst,
            "unseen_table": "rise_transition", "unseen_at": [0.015, 0.000707]}


def write(tmp_path, groups, text=None):
    path = tmp_path / "plain.toml"
    path.write_text(text if text is not None else committed_text(groups, ["made by a test", "", "second line"]))
    return path


# GRID FILE

def test_grid_file_reads_back_exactly(tmp_path):
    odd = [0.01, math.sqrt(0.01 * 0.02), 0.02, 1.0 / 3.0]
    path = write(tmp_path, [group(slews=odd), group(part="CELL/B->X/negative_unate/!A")])
    found = read_committed(path, ["CELL/B->X/negative_unate/!A", "CELL/A->X/positive_unate"])
    assert list(found) == ["CELL/B->X/negative_unate/!A", "CELL/A->X/positive_unate"]
    assert found["CELL/A->X/positive_unate"] == {"slews": odd, "loads": LOADS, "unseen_worst": 0.42}
    assert path.read_text().startswith("# made by a test\n#\n# second line\n")


def test_missing_group_fails(tmp_path):
    path = write(tmp_path, [group()])
    with pytest.raises(GridFileError, match="no grid for CELL/B->X/negative_unate"):
        read_committed(path, ["CELL/A->X/positive_unate", "CELL/B->X/negative_unate"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(GridFileError, match="make grids"):
        read_committed(tmp_path / "absent.toml", ["CELL/A->X/positive_unate"])


@pytest.mark.parametrize("text, words", [
    ("[[group]\npart = 1", "garbled"),
    ("", "no \\[\\[group\\]\\]"),
    ('[[group]]\nslews = [0.1, 0.2]\nloads = [0.1, 0.2]\nunseen_worst = 0.1\n', "no part name"),
    ('[[group]]\npart = "P"\nslews = [0.1, 0.2]\nloads = [0.1, 0.2]\n', "unseen_worst"),
    ('[[group]]\npart = "P"\nslews = [0.1]\nloads = [0.1, 0.2]\nunseen_worst = 0.1\n', "two or more"),
    ('[[group]]\npart = "P"\nslews = [0.1, "0.2"]\nloads = [0.1, 0.2]\nunseen_worst = 0.1\n', "not a positive"),
    ('[[group]]\npart = "P"\nslews = [0.1, 0.2]\nloads = [0.0, 0.2]\nunseen_worst = 0.1\n', "not a positive"),
    ('[[group]]\npart = "P"\nslews = [0.1, 0.2]\nloads = [0.1, 0.2]\nunseen_worst = 0.1\n'
     '[[group]]\npart = "P"\nslews = [0.1, 0.2]\nloads = [0.1, 0.2]\nunseen_worst = 0.1\n', "twice"),
])
def test_garbled_grid_file_fails(tmp_path, text, words):
    with pytest.raises(GridFileError, match=words):
        read_committed(write(tmp_path, [], text), ["P"])


@pytest.mark.parametrize("slews", [[0.01, 0.02, 0.02, 0.1], [0.01, 0.05, 0.02, 0.1]])
def test_grid_that_is_not_strictly_increasing_fails(tmp_path, slews):
    with pytest.raises(GridFileError, match="strictly increasing"):
        read_committed(write(tmp_path, [group(slews=slews)]), ["CELL/A->X/positive_unate"])


def test_grid_file_names_its_numbers_as_toml_floats(tmp_path):
    data = tomllib.loads(committed_text([group(worst=1)], []))
    assert data["group"][0]["unseen_worst"] == 1.0 and isinstance(data["group"][0]["unseen_worst"], float)


# UNSEEN SAMPLE

@pytest.mark.parametrize("n, intervals", [(2, [0]), (3, [0, 1]), (4, [0, 1, 2]), (7, [0, 2, 5]), (13, [0, 5, 11])])
def test_sample_takes_the_first_a_middle_and_the_last_interval(n, intervals):
    assert sample_intervals(n) == intervals


def test_sample_lies_off_the_grid_in_both_axes_and_in_the_last_interval():
    points = unseen_sample(SLEWS, LOADS)
    assert len(points) == 9
    slews = sorted({s for s, _ in points})
    loads = sorted({c for _, c in points})
    assert slews == pytest.approx([0.015, 0.035, 0.075], rel=1e-12)
    assert loads == pytest.approx([math.sqrt(0.0005 * 0.001), math.sqrt(0.001 * 0.004), math.sqrt(0.009 * 0.016)],
                                  rel=1e-12)
    assert not set(slews) & set(SLEWS) and not set(loads) & set(LOADS)
    assert SLEWS[-2] < slews[-1] < SLEWS[-1] and LOADS[-2] < loads[-1] < LOADS[-1]


def tables_of(corner_values):
    """A 2 x 2 grid per quantity whose four corners all differ."""
    return {q: [[corner_values[0], corner_values[1]], [corner_values[2], corner_values[3]]] for q in QUANTITIES}


def test_sample_misses_interpolate_a_table_whose_corners_all_differ():
    # Slew 0.075 is u = 0.5 of [0.05, 0.1] and load 0.012 is v = 3/7 of [0.009, 0.016], so the table
    # (1-u)(1-v) 0.1 + u(1-v) 0.3 + (1-u) v 0.2 + u v 0.5 gives 0.5 * 4/7 * 0.4 + 0.5 * 3/7 * 0.7 = 0.26429 ns.
    written = 0.5 * 4 / 7 * 0.4 + 0.5 * 3 / 7 * 0.7
    simulated = {(0.075, 0.012): {q: written * 1.05 for q in QUANTITIES}}
    found = sample_misses([0.05, 0.1], [0.009, 0.016], tables_of([0.1, 0.2, 0.3, 0.5]), simulated, 5.0, 2.0)
    used, at, interpolated, sim = found["cell_rise"]
    assert interpolated == pytest.approx(written, rel=1e-12)
    assert used == pytest.approx(0.05 / 1.05 / 0.05, rel=1e-9)
    assert at == (0.075, 0.012) and sim == pytest.approx(written * 1.05)


@pytest.mark.parametrize("order", [1, -1])
def test_sample_misses_take_the_worst_point_in_either_order(order):
    flat = tables_of([0.1, 0.1, 0.1, 0.1])
    points = [((0.06, 0.01), 0.104), ((0.08, 0.012), 0.112)][::order]
    simulated = {point: {q: value for q in QUANTITIES} for point, value in points}
    found = sample_misses([0.05, 0.1], [0.009, 0.016], flat, simulated, 5.0, 2.0)
    assert found["fall_transition"][1] == (0.08, 0.012)
    assert found["fall_transition"][0] == pytest.approx(0.012 / (0.05 * 0.112))


def test_sample_misses_just_past_the_bound():
    # 2 ps is the larger bound below 40 ps: 0.0300 against 0.0320201 ns is 2.0201 ps off.
    flat = tables_of([0.03, 0.03, 0.03, 0.03])
    found = sample_misses([0.05, 0.1], [0.009, 0.016], flat, {(0.06, 0.01): {q: 0.0320201 for q in QUANTITIES}},
                          5.0, 2.0)
    assert found["cell_fall"][0] == pytest.approx(1.01005, rel=1e-6) and found["cell_fall"][0] > 1.0


def test_sample_misses_without_a_simulated_point_fail():
    with pytest.raises(ValueError, match="no sample point"):
        sample_misses([0.05, 0.1], [0.009, 0.016], tables_of([0.1, 0.2, 0.3, 0.5]), {}, 5.0, 2.0)
