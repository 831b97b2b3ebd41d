import os
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from snapccs import extract
from snapccs.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "configs" / "sky130_hd.toml").read_text())
CELL = "sky130_fd_sc_hd__clkbuf_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
MAGIC_TEXT = """* NGSPICE file created from made.ext - technology: sky130A

.subckt sky130_fd_sc_hd__clkbuf_1 X A VPWR VGND VPB
+ VNB
X0 VPWR a_75_212# X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15
.ends
"""


@pytest.fixture(scope="module")
def kit():
    return Kit(CONFIG["kit"])


@pytest.fixture
def layout(tmp_path, kit) -> dict:
    # The kit's layout copied, so a test can change it; tech file and start-up file stay the kit's.
    mag = tmp_path / "mag" / f"{CELL}.mag"
    mag.parent.mkdir()
    shutil.copy(kit.root / CONFIG["extract"]["mag"].format(cell=CELL), mag)
    return {**CONFIG["extract"], "mag": str(tmp_path / "mag" / "{cell}.mag")}


def run(kit, layout, tmp_path, version="8.3.629"):
    return extract.extract_cell(kit, layout, CELL, tmp_path / "out" / f"{CELL}.spice", tmp_path / "runs",
                                version, 1e-6)


# PORTS

def test_magic_ports_are_put_in_the_kit_order():
    text = extract.kit_order(MAGIC_TEXT, CELL, PORTS)
    assert f".subckt {CELL} A VGND VNB VPB VPWR X\nX0 VPWR" in text and "+ VNB" not in text


@pytest.mark.parametrize("ports", [PORTS[:-1], PORTS + ["VSUBS"], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]])
def test_magic_ports_other_than_the_kit_ones_stop_the_build(ports):
    with pytest.raises(extract.ExtractError, match=f"{CELL}: Magic's ports"):
        extract.kit_order(MAGIC_TEXT, CELL, ports)


def test_capacitors_come_out_in_one_order_whatever_order_magic_wrote():
    cards = ["C0 X A 0.1f", "C1 VGND a_75_212# 0.2f $ **FLOATING", "C2 A VPWR 0"]
    texts = [extract.capacitors_sorted(".subckt c A X\n" + "\n".join(order) + "\n.ends\n")
             for order in (cards, cards[::-1])]
    assert texts[0] == texts[1] == (".subckt c A X\nC0 A VPWR 0\nC1 A X 0.1f\n"
                                    "C2 VGND a_75_212# 0.2f $ **FLOATING\n.ends\n")


def test_garbled_capacitor_card_stops_the_build():
    with pytest.raises(extract.ExtractError, match="not 'name node node value'"):
        extract.capacitors_sorted("C0 A X\n")


def test_two_subckt_cards_of_the_cell_stop_the_build():
    with pytest.raises(extract.ExtractError, match="2 .subckt cards"):
        extract.kit_order(MAGIC_TEXT + MAGIC_TEXT, CELL, PORTS)


# MAGIC RUNS

def test_extraction_holds_the_kit_transistors_and_is_cached_by_its_inputs(kit, layout, tmp_path):
    first = run(kit, layout, tmp_path)
    assert not first.cached and first.devices == 4 and list(first.port_capacitance) == PORTS
    text = first.path.read_text()
    assert f".subckt {CELL} {' '.join(PORTS)}\n" in text and "ad=" in text and "\nC0 " in text
    assert run(kit, layout, tmp_path).cached and first.path.read_text() == text

    # another Magic, or a changed layout, runs Magic again, and writes the same netlist
    assert not run(kit, layout, tmp_path, version="8.3.999").cached
    assert first.path.read_text().split("\n", 2)[2] == text.split("\n", 2)[2]
    mag = Path(layout["mag"].format(cell=CELL))
    mag.write_text(mag.read_text() + "\n")
    assert not run(kit, layout, tmp_path).cached


def fake_magic(tmp_path: Path, monkeypatch, printed: str) -> dict:
    # A stand-in for magic that writes the netlist named in run.tcl, prints one line and exits 0.
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text(f"#!{sys.executable}\n"
                      "import pathlib, re\n"
                      "out = re.search(r'set out [{](.*)[}]', pathlib.Path('run.tcl').read_text()).group(1)\n"
                      f"pathlib.Path(out).write_text('.subckt {CELL} A\\n.ends\\n')\n"
                      f"print({printed!r})\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)
    return {name: tmp_path / name for name in ("mag", "script", "magicrc")}


def test_magic_run_that_exits_0_and_writes_the_netlist_is_read(tmp_path, monkeypatch):
    files = fake_magic(tmp_path, monkeypatch, f"Extracting {CELL} into {CELL}.ext")
    assert extract.run_magic(CELL, files, tmp_path / "run") == f".subckt {CELL} A\n.ends\n"


def test_magic_run_that_prints_an_error_fails_though_it_exits_0_and_writes_the_netlist(tmp_path, monkeypatch):
    files = fake_magic(tmp_path, monkeypatch, f"Error: cell {CELL} is not loaded")
    with pytest.raises(extract.ExtractError, match=f"{CELL}: Magic failed \\(Error: cell .* is not loaded\\)"):
        extract.run_magic(CELL, files, tmp_path / "run")
    assert (tmp_path / "run" / f"{CELL}.spice").is_file()


def test_extraction_key_follows_the_module_that_edits_magic_output(kit, layout, tmp_path, monkeypatch):
    code = tmp_path / "extract.py"
    code.write_text(Path(extract.__file__).read_text())
    monkeypatch.setattr(extract, "__file__", str(code))
    before = extract.extraction_key(extract.kit_files(kit, layout, CELL), "8.3.629", CELL)
    code.write_text(code.read_text() + "\n")
    assert extract.extraction_key(extract.kit_files(kit, layout, CELL), "8.3.629", CELL) != before


def test_missing_layout_names_the_cell(kit, layout, tmp_path):
    Path(layout["mag"].format(cell=CELL)).unlink()
    with pytest.raises(extract.ExtractError, match=f"{CELL}: the mag file .* does not exist"):
        run(kit, layout, tmp_path)


def test_garbled_layout_stops_the_build_with_the_cell_named(kit, layout, tmp_path):
    Path(layout["mag"].format(cell=CELL)).write_text("magic\ntech sky130A\nnot a layout\n<< end >>\n")
    with pytest.raises(extract.ExtractError, match=f"{CELL}: Magic failed"):
        run(kit, layout, tmp_path)


def test_extraction_with_another_transistor_width_fails_the_check(kit, layout, tmp_path):
    path = run(kit, layout, tmp_path).path
    path.write_text(path.read_text().replace("w=0.79", "w=0.8", 1))
    with pytest.raises(extract.ExtractError, match=f"{CELL}: .* does not hold the kit's transistors"):
        extract.check_cell(kit, CELL, path, 1e-6)


# UNITS AND FLAVOURS

def test_models_scale_is_read_from_the_kit_models(kit):
    assert extract.models_scale(kit.models_path, "tt") == pytest.approx(1e-6, rel=1e-12)


@pytest.mark.parametrize("first, second, words", [(".option scale=1.0u\n.options scale=1.0n\n", "", "more than one scale"),
                                                  (".option scale=1.0u\n", ".options parser scale=1.0n\n", "not once"),
                                                  ("", "", "nowhere")])
def test_models_that_set_two_scales_or_none_fail(tmp_path, first, second, words):
    (tmp_path / "top.lib").write_text('.lib tt\n.include "a.spice"\n.include "b.spice"\n.endl tt\n')
    (tmp_path / "a.spice").write_text(first)
    (tmp_path / "b.spice").write_text(second)
    with pytest.raises(extract.ExtractError, match=words):
        extract.models_scale(tmp_path / "top.lib", "tt")


def test_extracted_flavour_without_its_netlist_names_the_command(kit, tmp_path):
    read = extract.flavour_netlist(kit, tmp_path, {"netlist": "build/extracted/{cell}.spice"})
    with pytest.raises(extract.ExtractError, match="snapccs extract"):
        read(CELL)


def test_extracted_flavour_with_other_ports_fails(kit, tmp_path):
    (tmp_path / f"{CELL}.spice").write_text(MAGIC_TEXT)
    read = extract.flavour_netlist(kit, tmp_path, {"netlist": "{cell}.spice"})
    with pytest.raises(extract.ExtractError, match="are not the kit's"):
        read(CELL)


def test_plain_flavour_reads_the_kit_netlist(kit, tmp_path):
    assert extract.flavour_netlist(kit, tmp_path, {}) == kit.netlist


def test_report_gives_port_capacitance_in_femtofarads():
    item = extract.Extraction(cell=CELL, path=Path("x"), cached=True, port_capacitance={"A": 0.40709e-15, "X": 3e-15},
                              devices=4)
    assert "| clkbuf_1 | 4 | A 0.407, X 3.000 |" in extract.report([item], "a test")
