from pathlib import Path
from types import SimpleNamespace

import pytest

from snapccs import corners
from snapccs.corners import Shipped, check_targets, distinct_points, nearest, read_targets, shipped
from snapccs.kit import Kit, KitError
from snapccs.model import Corner

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "sky130_fd_sc_hd"
KIT = {
    "name": "sky130A",
    "library": LIBRARY,
    "models": "libs.tech/combined/sky130.lib.spice",
    "netlist": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "liberty_dir": "libs.ref/sky130_fd_sc_hd/lib",
    "header_corner": "tt_025C_1v80",
}
NAMES = ["ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
         "ff_n40C_1v95_ccsnoise", "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35",
         "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v60_ccsnoise", "ss_n40C_1v76",
         "tt_025C_1v80", "tt_100C_1v80"]
TARGETS = """
[[corner]]
name = "low_voltage"
process = "tt"
vdd = 1.60
temp = 25

[[corner]]
name = "automotive_hot"
process = "tt"
vdd = 1.80
temp = 125

[[corner]]
name = "cold_fast"
process = "tt"
vdd = 1.90
temp = -40
"""


def fake_kit(tmp_path: Path, names=NAMES) -> Path:
    """Empty Liberty files under <tmp>/pdk/sky130A, one per corner name; returns the PDK root."""
    folder = tmp_path / "pdk" / "sky130A" / KIT["liberty_dir"]
    folder.mkdir(parents=True)
    for name in names:
        (folder / f"{LIBRARY}__{name}.lib").touch()
    return tmp_path / "pdk"


def files_of(tmp_path: Path, names=NAMES) -> list[Shipped]:
    return shipped(Kit(KIT, root=fake_kit(tmp_path, names)))


def run(tmp_path: Path, monkeypatch, targets: str = TARGETS, names=NAMES) -> Path:
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, names)))
    limits = tmp_path / "limits.toml"
    limits.write_text(targets)
    out = tmp_path / "corners.md"
    args = SimpleNamespace(config=Path("configs/sky130_hd.toml"), out=out, limits=limits,
                           command_name="snapccs corners --config configs/sky130_hd.toml")
    monkeypatch.chdir(ROOT)
    assert corners.cmd(args) == 0
    return out


def target(vdd: float, temp: float, name: str = "probe") -> Corner:
    return Corner(name, "tt", vdd, temp)


# SHIPPED FILES

def test_kit_layout_has_16_points(tmp_path):
    files = files_of(tmp_path)
    assert len(files) == 18 and len(distinct_points(files)) == 16
    variants = {item.file: item.variant_of for item in files if item.variant_of}
    assert variants == {f"{LIBRARY}__ff_n40C_1v95_ccsnoise.lib": "ff_n40C_1v95",
                        f"{LIBRARY}__ss_n40C_1v60_ccsnoise.lib": "ss_n40C_1v60"}
    noise = next(item for item in files if item.file.endswith("ss_n40C_1v60_ccsnoise.lib"))
    assert noise.corner == Corner("ss_n40C_1v60", "ss", 1.60, -40.0)


def test_unparsed_name_fails(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="tt_025C_1v8x"):
        files_of(tmp_path, [*NAMES, "tt_025C_1v8x"])
    with pytest.raises(SystemExit, match="sky130_fd_sc_hd__typical.lib"):
        run(tmp_path / "run", monkeypatch, names=[*NAMES, "typical"])


# TARGETS

def test_target_shipped_at_other_process_fails(tmp_path):
    files = files_of(tmp_path)
    for vdd in (1.95, 1.9504):
        with pytest.raises(SystemExit, match=r"probe \(tt .* V -40 C\) is shipped in sky130_fd_sc_hd__ff_n40C_1v95"):
            check_targets([target(vdd, -40)], files)
    for vdd in (1.94, 1.951):
        [checked] = check_targets([target(vdd, -40)], files)
        assert checked.nearest.corner.name == "ff_n40C_1v95"


@pytest.mark.parametrize("temp, passes", [(126, False), (125, True), (-41, False), (-40, True)])
def test_temperature_span(tmp_path, temp, passes):
    files = files_of(tmp_path)
    if passes:
        assert len(check_targets([target(1.9, temp)], files)) == 1
    else:
        with pytest.raises(SystemExit, match=r"probe \(tt 1.9 V -?\d+ C\) lies outside -40 to 125 C"):
            check_targets([target(1.9, temp)], files)


def test_every_failing_target_is_named(tmp_path):
    files = files_of(tmp_path)
    with pytest.raises(SystemExit) as caught:
        check_targets([target(1.8, 25, "first"), target(1.7, 25, "second"), target(1.7, 130, "third")], files)
    message = str(caught.value)
    assert "first" in message and "third" in message and "second" not in message


def test_nearest_both_orders(tmp_path):
    files = files_of(tmp_path, ["ff_n40C_1v65", "ff_n40C_1v76", "tt_025C_1v80"])
    assert nearest(target(1.7, 0), files).corner.name == "tt_025C_1v80"
    assert nearest(target(1.7, -20), files).corner.name == "ff_n40C_1v65"
    assert nearest(target(1.69, -40), files).corner.name == "ff_n40C_1v65"
    assert nearest(target(1.72, -40), files).corner.name == "ff_n40C_1v76"


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit, match="absent.toml does not exist"):
        read_targets(tmp_path / "absent.toml", "absent.toml")
    for text, message in (("[limits]\narc_error_pct = 5\n", "no \\[\\[corner\\]\\]"),
                          ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 25\n', "no number vdd"),
                          ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = "1.8"\ntemp = 25\n', "no number vdd"),
                          ('[[corner]]\nprocess = "tt"\nvdd = 1.6\ntemp = 25\n', "no name"),
                          ("[[corner]\n", "cannot be read"),
                          (TARGETS + TARGETS, "low_voltage, automotive_hot|automotive_hot, cold_fast")):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        with pytest.raises(SystemExit, match=message):
            read_targets(path, "limits.toml")


# REPORT

def test_report_names_targets_and_counts(tmp_path, monkeypatch):
    text = run(tmp_path, monkeypatch).read_text()
    assert text.startswith("Generated by `snapccs corners --config configs/sky130_hd.toml` at commit ")
    assert "18 files hold 16 distinct points." in text
    assert "| low_voltage | tt | 1.6 | 25 | no | tt_025C_1v80 | -200 | +0 | yes |" in text
    assert "| automotive_hot | tt | 1.8 | 125 | no | tt_100C_1v80 | +0 | +25 | yes |" in text
    assert "| cold_fast | tt | 1.9 | -40 | no | ff_n40C_1v95 | -50 | +0 | yes |" in text
    assert "| ss_n40C_1v60_ccsnoise | ss | 1.6 | -40 | ss_n40C_1v60 |" in text


def test_shipped_target_writes_no_report(tmp_path, monkeypatch):
    shipped_target = TARGETS.replace("vdd = 1.90", "vdd = 1.95")
    with pytest.raises(SystemExit, match="cold_fast"):
        run(tmp_path, monkeypatch, targets=shipped_target)
    assert not (tmp_path / "corners.md").exists()
