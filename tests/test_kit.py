"""Kit reader: the real sky130A kit under $PDK_ROOT, and made-up files in tests/cases/kit/."""
import re
from pathlib import Path

import pytest

from snapccs import kit as kitmod
from snapccs.kit import Kit, KitError, parse_corner, pdk_root
from snapccs.model import Arc, Corner, PgPin, Pin

SKY130 = {
    "name": "sky130A",
    "library": "sky130_fd_sc_hd",
    "models": "libs.tech/combined/sky130.lib.spice",
    "netlist": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "liberty_dir": "libs.ref/sky130_fd_sc_hd/lib",
    "header_corner": "tt_025C_1v80",
}
CASES = Path(__file__).parent / "cases" / "kit"
TT = "tt_025C_1v80"


def fixture_kit(case: str) -> Kit:
    """Made-up kit at tests/cases/kit/sky130A with its Liberty folder <case>/."""
    return Kit({**SKY130, "liberty_dir": case, "netlist": "madeup.spice"}, root=CASES)


# REAL KIT

@pytest.fixture(scope="module")
def kit():
    pdk_root()  # unset PDK_ROOT fails here: the real-kit tests cannot pass without the kit
    return Kit(SKY130)


@pytest.fixture(scope="module")
def cells(kit):
    return {n: kit.cell(TT, f"sky130_fd_sc_hd__{n}") for n in ("clkbuf_1", "clkinv_4")}


def test_paths(kit):
    assert kit.root == pdk_root() / "sky130A"
    assert kit.models_path.is_file() and kit.netlist_path.is_file() and kit.liberty_dir.is_dir()


def test_shipped_corners(kit):
    corners = kit.shipped_corners()
    names = [corner.name for corner in corners]
    assert names == sorted(names)
    assert Corner(TT, "tt", 1.80, 25.0) in corners
    assert Corner("ff_n40C_1v95", "ff", 1.95, -40.0) in corners
    assert not any("ccsnoise" in n for n in names)
    assert "ff_n40C_1v95_ccsnoise" in kit.corner_variants()
    assert all(v.endswith("_ccsnoise") for v in kit.corner_variants())


def test_header_tt(kit):
    header = kit.header(TT)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall,
            header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (50, 50, 50, 50)
    assert (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall) == (20, 20)
    assert (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (80, 80)
    assert header.slew_derate_from_library == 1.0
    assert (header.time_unit, header.capacitive_load_unit, header.current_unit, header.voltage_unit) == \
        ("1ns", (1.0, "pf"), "1mA", "1V")
    assert header.driver_waveform_name == "ramp" and len(header.driver_waveform_index_1) > 2
    assert ("VPWR", "vdd") in header.voltage_map and ("VGND", "gnd") in header.voltage_map


def test_clkbuf_1(cells):
    cell = cells["clkbuf_1"]
    assert cell.area > 0 and cell.footprint == "sky130_fd_sc_hd__clkbuf"
    assert [(p.name, p.direction, p.function) for p in cell.pins] == [("A", "input", None), ("X", "output", "(A)")]
    assert sorted((p.name, p.pg_type) for p in cell.pg_pins) == [
        ("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
    [arc] = cell.arcs
    assert (arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type) == \
        ("A", "X", "positive_unate", "combinational")
    assert (len(arc.index_1), len(arc.index_2)) == (7, 7)
    assert arc.index_1 == sorted(arc.index_1) and arc.index_2 == sorted(arc.index_2)


def test_clkinv_4(cells):
    assert [(a.related_pin, a.pin, a.timing_sense) for a in cells["clkinv_4"].arcs] == [("A", "Y", "negative_unate")]


# The kit's 11 timing groups of six cells as this reader sees them; none has a when.
SIX_CELL_GROUPS = {
    "clkbuf_1": [("A", "X", "positive_unate")],
    "clkinv_4": [("A", "Y", "negative_unate")],
    "clkbuf_8": [("A", "X", "positive_unate")],
    "buf_2": [("A", "X", "positive_unate")],
    "mux2_1": [("A0", "X", "positive_unate"), ("A1", "X", "positive_unate"), ("S", "X", "positive_unate"),
               ("S", "X", "negative_unate")],
    "a21oi_2": [("A1", "Y", "negative_unate"), ("A2", "Y", "negative_unate"), ("B1", "Y", "negative_unate")],
}


@pytest.mark.parametrize("name", sorted(SIX_CELL_GROUPS))
def test_timing_groups_of_the_six_cells(kit, name):
    cell = kit.cell(TT, f"sky130_fd_sc_hd__{name}")
    assert [(a.related_pin, a.pin, a.timing_sense) for a in cell.arcs] == SIX_CELL_GROUPS[name]
    assert all(a.timing_type == "combinational" and a.when is None for a in cell.arcs)
    assert all((len(a.index_1), len(a.index_2)) == (7, 7) for a in cell.arcs)


@pytest.mark.parametrize("name, inputs, outputs", [
    ("mux2_1", ["A0", "A1", "S"], ["X"]),
    ("a21oi_2", ["A1", "A2", "B1"], ["Y"]),
    ("clkbuf_1", ["A"], ["X"]),
])
def test_inputs_and_outputs_in_the_kit_order(kit, name, inputs, outputs):
    cell = kit.cell(TT, f"sky130_fd_sc_hd__{name}")
    assert (cell.inputs, cell.outputs) == (inputs, outputs)


def test_cell_parses_its_own_group_only(kit, monkeypatch):
    sizes = []
    real = kitmod.parse_liberty
    monkeypatch.setattr(kitmod, "parse_liberty", lambda text: sizes.append(len(text)) or real(text))
    kit.cell(TT, "sky130_fd_sc_hd__clkbuf_1")
    whole = kit.liberty_path(TT).stat().st_size
    assert len(sizes) == 1 and sizes[0] < whole / 100


def test_netlist_clkbuf_1(kit):
    ports, text = kit.netlist("sky130_fd_sc_hd__clkbuf_1")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert text.startswith(".subckt sky130_fd_sc_hd__clkbuf_1 ") and text.endswith(".ends sky130_fd_sc_hd__clkbuf_1")
    assert text.rsplit("\n", 1)[0] in kit.netlist_path.read_text()


def test_cell_missing(kit):
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__nocell_1.*sky130_fd_sc_hd__tt_025C_1v80\.lib"):
        kit.cell(TT, "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__nocell_1.*sky130_fd_sc_hd\.spice"):
        kit.netlist("sky130_fd_sc_hd__nocell_1")


# ENVIRONMENT AND NAMES

def test_nokit():
    with pytest.raises(KitError, match=re.escape(str(pdk_root() / "nokit"))):
        Kit({**SKY130, "name": "nokit"})


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        pdk_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit(SKY130)


def test_pdk_root_not_a_folder(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "sky130A" / "madeup.spice"))
    with pytest.raises(KitError, match="not a directory"):
        pdk_root()


def test_config_key_missing():
    with pytest.raises(KitError, match="liberty_dir"):
        Kit({key: value for key, value in SKY130.items() if key != "liberty_dir"}, root=CASES)


@pytest.mark.parametrize("name, corner", [
    ("tt_025C_1v80", Corner("tt_025C_1v80", "tt", 1.80, 25.0)),
    ("ff_n40C_1v95", Corner("ff_n40C_1v95", "ff", 1.95, -40.0)),
    ("ss_100C_1v40", Corner("ss_100C_1v40", "ss", 1.40, 100.0)),
])
def test_parse_corner(name, corner):
    assert parse_corner(name) == corner


@pytest.mark.parametrize("name", ["tt_025C_1v80_ccsnoise", "tt_25_1v80", "tt_025C", ""])
def test_parse_corner_refuses(name):
    with pytest.raises(KitError):
        parse_corner(name)


def test_no_lib():
    with pytest.raises(KitError, match=r"nolib.*no sky130_fd_sc_hd__\*\.lib"):
        fixture_kit("nolib").shipped_corners()


def test_lib_name_not_a_corner(tmp_path):
    (tmp_path / "sky130A" / "lib").mkdir(parents=True)
    (tmp_path / "sky130A" / "lib" / "sky130_fd_sc_hd__typical.lib").write_text("")
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__typical\.lib"):
        Kit({**SKY130, "liberty_dir": "lib"}, root=tmp_path).shipped_corners()


def test_liberty_missing():
    with pytest.raises(KitError, match=r"good/sky130_fd_sc_hd__ss_n40C_1v60\.lib"):
        fixture_kit("good").header("ss_n40C_1v60")


# MADE-UP LIBERTY

def test_fixture_header():
    kit = fixture_kit("good")
    assert kit.shipped_corners() == [Corner(TT, "tt", 1.80, 25.0)] and kit.corner_variants() == []
    header = kit.header()
    assert header.driver_waveform_index_1 == [0.02, 0.2, 2.0]
    assert header.voltage_map == [("VGND", "gnd"), ("VPWR", "vdd")]
    assert header.pulling_resistance_unit == "1kohm" and header.leakage_power_unit == "1nW"


def test_fixture_cell():
    cell = fixture_kit("good").cell(TT, "sky130_fd_sc_hd__madeup_1")
    assert (cell.name, cell.area, cell.footprint) == ("sky130_fd_sc_hd__madeup_1", 1.25, "sky130_fd_sc_hd__madeup")
    assert cell.pg_pins == [PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
                         PgPin("VNB", "pwell", "VNB", physical_connection="device_layer")]
    assert cell.pins == [Pin("S", "input", None, "VPWR", "VGND"), Pin("R", "input"),
                      Pin("X", "output", "(S)", "VPWR", "VGND")]
    # file order kept (positive before negative); indices of cell_rise, of cell_fall for a clear arc
    assert cell.arcs == [
        Arc("S", "X", "positive_unate", "combinational", [0.02, 0.2, 2.0], [0.001, 0.01]),
        Arc("S", "X", "negative_unate", "combinational", [0.02, 0.2, 2.0], [0.001, 0.01]),
        Arc("R", "X", "positive_unate", "clear", [0.05, 0.5, 5.0], [0.002, 0.02]),
    ]


def test_fixture_when_is_read(tmp_path):
    old = 'related_pin : "S";\n                timing_sense : "negative_unate";'
    kit = edited_kit(tmp_path, old, old + '\n                when : "!R";')
    arcs = kit.cell(TT, "sky130_fd_sc_hd__madeup_1").arcs
    assert [a.when for a in arcs] == [None, "!R", None]


def test_fixture_arc_without_index():
    with pytest.raises(KitError, match=r"madeup_2.*index_1 missing"):
        fixture_kit("good").cell(TT, "sky130_fd_sc_hd__madeup_2")


@pytest.mark.parametrize("case, message", [
    ("braces", r"braces/sky130_fd_sc_hd__tt_025C_1v80\.lib: Liberty does not parse"),
    ("nonnumeric", r"input_threshold_pct_rise: expected a number"),
    ("noslew", r"noslew/sky130_fd_sc_hd__tt_025C_1v80\.lib: attribute slew_upper_threshold_pct_rise missing"),
])
def test_fixture_garbled_header(case, message):
    with pytest.raises(KitError, match=message):
        fixture_kit(case).header()


GOOD = (CASES / "sky130A" / "good" / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()


def edited_kit(tmp_path, old: str, new: str) -> Kit:
    """Kit under tmp_path whose tt Liberty is the good case with `old` replaced by `new`."""
    lib = tmp_path / "sky130A" / "lib"
    lib.mkdir(parents=True)
    assert GOOD.count(old) == 1
    (lib / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(GOOD.replace(old, new))
    return Kit({**SKY130, "liberty_dir": "lib"}, root=tmp_path)


@pytest.mark.parametrize("old, new, attribute", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ('(1.0000000000, "pf")', '(1.0000000000, "ff")', "capacitive_load_unit"),
    ('(1.0000000000, "pf")', '(1.0000000000)', "capacitive_load_unit"),
    ('current_unit : "1mA"', 'current_unit : "1uA"', "current_unit"),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage_unit"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1pW"', "leakage_power_unit"),
    ('delay_model : "table_lookup"', 'delay_model : "polynomial"', "delay_model"),
    ("input_threshold_pct_fall : 50.000000000", "input_threshold_pct_fall : 50.01", "input_threshold_pct_fall"),
    ("input_threshold_pct_fall : 50.000000000", "input_threshold_pct_fall : 49.99", "input_threshold_pct_fall"),
    ("output_threshold_pct_rise : 50.000000000;", "", "output_threshold_pct_rise missing"),
    ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 10", "slew_lower_threshold_pct_fall"),
    ("slew_upper_threshold_pct_fall :  80.00000000", "slew_upper_threshold_pct_fall : 90", "slew_upper_threshold_pct_fall"),
    ("slew_derate_from_library : 1.0000000000;", "", "slew_derate_from_library missing"),
    ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 1.01", "slew_derate_from_library"),
    ('driver_waveform_name : "ramp";', "", "driver_waveform_name missing"),
    ('voltage_map("VPWR", 1.7000000000)', 'voltage_map("VPWR", high)', "voltage_map VPWR"),
    ('library ("sky130_fd_sc_hd__tt_025C_1v80")', 'library ("sky130_fd_sc_hd__ss_n40C_1v60")', "library is named"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.0; slew_derate_from_library : 1.0;",
     "slew_derate_from_library given 2 times"),
])
def test_header_refuses(tmp_path, old, new, attribute):
    with pytest.raises(KitError, match=rf"sky130_fd_sc_hd__tt_025C_1v80\.lib: .*{attribute}"):
        edited_kit(tmp_path, old, new).header()


DERATE = "slew_derate_from_library : 1.0000000000"


@pytest.mark.parametrize("derate", ["0.5", "0.999"])
def test_header_refuses_a_derate_below_one(tmp_path, derate):
    kit = edited_kit(tmp_path, DERATE, f"slew_derate_from_library : {derate}")
    path = re.escape(str(kit.liberty_path(TT)))
    with pytest.raises(KitError, match=rf"{path}: slew_derate_from_library is {derate}, .* assume 1\.0"):
        kit.header()


def test_header_accepts_a_derate_of_one(tmp_path):
    kit = edited_kit(tmp_path, DERATE, "slew_derate_from_library : 1.0")
    assert kit.header().slew_derate_from_library == 1.0


def test_header_reads_to_first_cell_only(tmp_path):
    lib = tmp_path / "sky130A" / "lib"
    lib.mkdir(parents=True)
    cut = GOOD.index('    cell ("sky130_fd_sc_hd__madeup_1")')
    (lib / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(GOOD[:cut] + '    cell ("broken_1") {\n  area : ((( \n')
    kit = Kit({**SKY130, "liberty_dir": "lib"}, root=tmp_path)
    assert kit.header().library == "sky130_fd_sc_hd__tt_025C_1v80"
    with pytest.raises(KitError, match=r"broken_1: unbalanced braces"):
        kit.cell(TT, "broken_1")


def test_fixture_netlist():
    kit = fixture_kit("good")
    ports, text = kit.netlist("sky130_fd_sc_hd__madeup_1")
    assert ports == ["S", "R", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__madeup_1 S R VGND VNB VPB VPWR"
    assert text.endswith("\n.ends sky130_fd_sc_hd__madeup_1") and text.rsplit("\n", 1)[0] in kit.netlist_path.read_text()
    with pytest.raises(KitError, match=r"madeup_2 has no \.ends"):
        kit.netlist("sky130_fd_sc_hd__madeup_2")
    assert kit.netlist("sky130_fd_sc_hd__madeup_3")[0] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


# SECTION FILE

def test_section_file_of_the_kit_holds_the_tt_params_and_includes(kit, tmp_path):
    path = kit.write_models("tt", tmp_path)
    lines = path.read_text().splitlines()
    assert path == tmp_path / "tt.spice"
    assert lines[0] == ("* Section tt of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, written by "
                        "snapccs (snapccs/kit.py). Do not edit.")
    params = [line for line in lines if line.startswith(".param")]
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert len(params) == 5 and "corner_factor=1" in " ".join(params)
    assert len(includes) == 13 and len(lines) == 19
    combined = kit.models_path.parent
    assert includes[0] == str(combined / "continuous" / "parameters_fet_tt.spice")
    assert includes[-1] == str(combined / "rescap" / "res_typical__cap_typical__lin.spice")
    assert all(Path(include).is_absolute() and Path(include).is_file() for include in includes)


def made_models(tmp_path, section: str) -> Path:
    (tmp_path / "sub").mkdir(exist_ok=True)
    (tmp_path / "sub" / "a.spice").write_text(".param made_a=1\n")
    top = tmp_path / "top.lib"
    top.write_text(f"* made-up device models\n.lib ss\n.include \"nowhere.spice\"\n.endl ss\n"
                   f".LIB tt\n.param made=1\n+ other=2\n+ third=3\n* models\n{section}.endl tt\n")
    return top


def test_section_file_follows_its_own_section_only(tmp_path):
    top = made_models(tmp_path, '.inc "sub/a.spice"\n')
    text = kitmod.section_text(top, "tt")
    assert text.splitlines()[1:] == [".param made=1", "+ other=2", "+ third=3",
                                     f'.include "{tmp_path / "sub" / "a.spice"}"']


def test_section_file_refuses_a_continuation_of_an_include(tmp_path):
    top = made_models(tmp_path, '.include "sub/a.spice"\n+ more\n')
    with pytest.raises(KitError, match=r"line 11: a continuation of no \.param line"):
        kitmod.section_text(top, "tt")


def test_section_file_names_a_missing_section(tmp_path):
    top = made_models(tmp_path, "")
    with pytest.raises(KitError, match=r"top\.lib: section ff not found"):
        kitmod.section_text(top, "ff")


def test_section_file_names_a_missing_include(tmp_path):
    top = made_models(tmp_path, '.include "sub/b.spice"\n')
    with pytest.raises(KitError, match=r"section tt, line 10: include sub/b\.spice does not exist"):
        kitmod.section_text(top, "tt")
    with pytest.raises(KitError, match=r"section ss, line 3: include nowhere\.spice does not exist"):
        kitmod.section_text(top, "ss")


@pytest.mark.parametrize("card", ['.lib "other.lib" tt', ".option scale=1u", ".model n1 nmos"])
def test_section_file_refuses_a_card_it_would_drop(tmp_path, card):
    top = made_models(tmp_path, card + "\n")
    with pytest.raises(KitError, match=rf"line 10: '{re.escape(card)}' is not a \.param or \.include card"):
        kitmod.section_text(top, "tt")


def test_section_file_refuses_a_section_with_no_end(tmp_path):
    top = tmp_path / "top.lib"
    top.write_text(".lib tt\n.param made=1\n")
    with pytest.raises(KitError, match="section tt: no .endl"):
        kitmod.section_text(top, "tt")
    with pytest.raises(KitError, match="device models .*none.lib does not exist"):
        kitmod.section_text(tmp_path / "none.lib", "tt")


def test_section_file_is_written_only_when_its_text_changes(tmp_path):
    top = made_models(tmp_path, "")
    out = tmp_path / "models" / "tt.spice"
    kitmod.write_section(top, "tt", out)
    first = out.stat()
    kitmod.write_section(top, "tt", out)
    assert out.stat().st_ino == first.st_ino and out.stat().st_mtime_ns == first.st_mtime_ns
    with open(out) as reader:
        top.write_text(top.read_text().replace("made=1", "made=3"))
        kitmod.write_section(top, "tt", out)
        assert "made=1" in reader.read()
    assert "made=3" in out.read_text() and out.stat().st_ino != first.st_ino
    assert sorted(path.name for path in out.parent.iterdir()) == ["tt.spice"]


def test_subckt_closing_card_names_the_cell(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt made A Y\nr1 A Y 1k\n.ends\n")
    named = tmp_path / "named.spice"
    named.write_text("* the cells of a bench\n.subckt made A Y\nr1 A Y 1k\n.ends made\n")
    assert kitmod.subckt(bare, "made") == kitmod.subckt(named, "made") == (["A", "Y"], ".subckt made A Y\nr1 A Y 1k\n.ends made")


def test_subckt_closed_by_another_name_fails(tmp_path):
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt made A Y\nr1 A Y 1k\n.ends other\n")
    with pytest.raises(kitmod.KitError, match="closed by .ends other"):
        kitmod.subckt(wrong, "made")


HEADER = """* tt_025C_1v80
.param MC_MM_SWITCH=0
.include {models}
.option seed=1
.temp 25
.param vdd=1.8
"""


def test_header_models_keeps_the_model_cards_and_reads_the_corner(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text(".param made=1\n")
    section, corner = kitmod.header_models(HEADER.format(models=models), "made header")
    assert section.splitlines()[1:] == [".param MC_MM_SWITCH=0", f'.include "{models}"']
    assert corner == {"temp": 25.0, "vdd": 1.8}


@pytest.mark.parametrize("change, words", [
    ((".temp 25\n", ""), "no temp"),
    ((".param vdd=1.8\n", ""), "no vdd"),
    ((".option seed=1\n", ".option reltol=1e-4\n"), "is not a card"),
    ((".temp 25\n", ".temp 25\n.lib other.lib tt\n"), "is not a card"),
])
def test_header_models_refuses_a_missing_or_unknown_card(tmp_path, change, words):
    models = tmp_path / "models.spice"
    models.write_text(".param made=1\n")
    text = HEADER.format(models=models).replace(*change)
    with pytest.raises(kitmod.KitError, match=words):
        kitmod.header_models(text, "made header")


def test_header_models_refuses_a_missing_include(tmp_path):
    with pytest.raises(kitmod.KitError, match="no file"):
        kitmod.header_models(HEADER.format(models=tmp_path / "gone.spice"), "made header")
