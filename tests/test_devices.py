import pytest

from snapccs.devices import NetlistError, compare, port_capacitance, read_subckt, spice_number

CELL = "sky130_fd_sc_hd__clkbuf_1"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")
MICRON = 1e-6
FEMTO = 1e-15

KIT = """\
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 X a_75_212# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 X a_75_212# VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR A a_75_212# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
"""

MAGIC = """\
* NGSPICE file created from sky130_fd_sc_hd__clkbuf_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
X0 VPWR a_75_212# X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11455 pd=1.08 as=0.2054 ps=2.1 w=0.79 l=0.15
X1 a_75_212# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0754 ps=0.81 w=0.52 l=0.15
X2 a_75_212# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2054 pd=2.1 as=0.11455 ps=1.08 w=0.79 l=0.15
X3 VGND a_75_212# X VNB sky130_fd_pr__nfet_01v8 ad=0.0754 pd=0.81 as=0.1352 ps=1.56 w=0.52 l=0.15
C0 VGND a_75_212# 0.10597f
C1 VPWR A 0.02174f
C2 a_75_212# VNB 0.17215f $ **FLOATING
.ends
"""

SCALED = """\
.option scale=0.01u
.SUBCKT sky130_fd_sc_hd__clkbuf_1 A VGND VNB
+ VPB VPWR X
X0 VPWR a_75_212# X VPB sky130_fd_pr__pfet_01v8_hvt w=79 l=15
X1 a_75_212# A VGND VNB sky130_fd_pr__nfet_01v8 w=52 l=15
X2 a_75_212# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=79 l=15
X3 VGND a_75_212# X VNB sky130_fd_pr__nfet_01v8 w=52 l=15
.ENDS
"""


def read(text: str):
    return read_subckt(text, CELL, MICRON)


# READING

def test_the_three_forms_read_to_the_same_ports_and_geometry():
    for text, scale in ((KIT, 1e-6), (MAGIC, 1e-6), (SCALED, 1e-8)):
        subckt = read(text)
        assert subckt.ports == PORTS
        assert subckt.scale == pytest.approx(scale)
        assert sorted((d.model, round(d.width / MICRON, 9), round(d.length / MICRON, 9)) for d in subckt.devices) \
            == [("sky130_fd_pr__nfet_01v8", 0.52, 0.15)] * 2 + [("sky130_fd_pr__pfet_01v8_hvt", 0.79, 0.15)] * 2


def test_magic_capacitors_and_inline_comment():
    capacitors = read(MAGIC).capacitors
    assert [(c.name, c.first, c.second) for c in capacitors] == \
        [("C0", "VGND", "a_75_212#"), ("C1", "VPWR", "A"), ("C2", "a_75_212#", "VNB")]
    assert capacitors[2].value / FEMTO == pytest.approx(0.17215, rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("520000u", 0.52), ("1e+06u", 1.0), ("0.52", 0.52), ("2MEG", 2e6), ("3m", 3e-3), ("1.5k", 1500.0),
    ("-4p", -4e-12), (".5f", 0.5e-15),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [
    (KIT.replace(".ends\n", ""), "no .ends"),
    (KIT.replace("X3 VPWR A a_75_212# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u",
                 "X3 VPWR A a_75_212# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u"), "line 5: no l parameter"),
    (KIT.replace("w=520000u", "w=abc", 1), "line 2: 'abc' is not a SPICE number"),
    (KIT.replace(".ends", "R1 a b 10\n.ends"), r"line 6: cannot read element R1 \(resistor\)"),
    (KIT.replace("clkbuf_1", "clkbuf_2"), "no .subckt"),
    (KIT + KIT, "lines 1 and 7"),
    (KIT.replace("VNB sky130_fd_pr__nfet_01v8 w=520000u", "sky130_fd_pr__nfet_01v8 w=520000u", 1),
     "four nets and a model"),
    (KIT.replace("l=150000u", "l=150000u m=2", 1), "m=2 is not read"),
    (".option scale=1u\n.option scale=0.01u\n" + KIT, "more than one scale"),
])
def test_garbled_netlist_fails_naming_cell_and_line(text, message):
    with pytest.raises(NetlistError, match=message) as caught:
        read(text)
    assert CELL in str(caught.value)


@pytest.mark.parametrize("scale", [None, 0.0])
def test_missing_or_zero_default_scale_fails(scale):
    with pytest.raises(NetlistError, match="default scale"):
        read_subckt(KIT, CELL, scale)


# COMPARISON

@pytest.mark.parametrize("text", [MAGIC, SCALED])
def test_kit_and_extraction_match(text):
    assert compare(read(KIT), read(text)) == []


def test_drain_source_order_and_internal_names_do_not_matter():
    swapped = KIT.replace("X0 VGND A a_75_212# VNB", "X0 a_75_212# A VGND VNB")
    renamed = KIT.replace("a_75_212#", "a_99_99#")
    assert compare(read(KIT), read(swapped)) == []
    assert compare(read(KIT), read(renamed)) == []


@pytest.mark.parametrize("width, length", [("0.42", "0.15"), ("0.52", "0.18")], ids=["width", "length"])
def test_other_width_or_length_fails(width, length):
    problems = compare(read(KIT), read(MAGIC.replace("w=0.52 l=0.15", f"w={width} l={length}", 1)))
    assert problems == [
        "kit device X0 sky130_fd_pr__nfet_01v8 W=0.52u L=0.15u (gate A, drain/source VGND/internal, body VNB)"
        " is missing from the extraction",
        f"extracted device X1 sky130_fd_pr__nfet_01v8 W={width}u L={length}u (gate A, drain/source VGND/internal,"
        " body VNB) is not in the kit",
    ]


def test_missing_device_fails():
    problems = compare(read(KIT), read(SCALED.replace("X3 VGND a_75_212# X VNB sky130_fd_pr__nfet_01v8 w=52 l=15\n",
                                                      "")))
    assert problems == [
        "4 devices in the kit, 3 in the extraction",
        "kit device X2 sky130_fd_pr__nfet_01v8 W=0.52u L=0.15u (gate internal, drain/source VGND/X, body VNB)"
        " is missing from the extraction",
    ]


def test_renamed_model_fails():
    problems = compare(read(KIT), read(MAGIC.replace("pfet_01v8_hvt ad=0.2054", "pfet_01v8 ad=0.2054")))
    assert len(problems) == 2
    assert "missing from the extraction" in problems[0] and "X2 sky130_fd_pr__pfet_01v8 " in problems[1]


def test_swapped_port_order_fails():
    problems = compare(read(KIT), read(MAGIC.replace("VGND VNB VPB VPWR X\n", "VGND VNB VPB X VPWR\n")))
    assert problems == ["ports differ: kit A VGND VNB VPB VPWR X, extraction A VGND VNB VPB X VPWR"]


@pytest.mark.parametrize("relative, count", [(2e-6, 2), (5e-7, 0), (-2e-6, 2), (-5e-7, 0)])
def test_width_tolerance(relative, count):
    width = 0.52 * (1 + relative)
    assert len(compare(read(KIT), read(MAGIC.replace("w=0.52", f"w={width!r}", 1)))) == count


# PORT CAPACITANCE

def test_port_capacitance_by_hand():
    subckt = read(""".subckt cell A B Y
X0 Y A B B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 1f
C1 Y a_10_10# 2f
C2 a_10_10# a_20_20# 4f
C3 B B 8f
.ends
""".replace("cell", CELL))
    totals = port_capacitance(subckt)
    assert list(totals) == ["A", "B", "Y"]
    assert {port: value / FEMTO for port, value in totals.items()} == \
        pytest.approx({"A": 1.0, "B": 0.0, "Y": 3.0}, rel=1e-12, abs=0)
