from ocadel.harness import flat_cells, flat_nodes

SCHEMATIC = """* cells
.subckt core QINP CLK VDDA VSS
XCLK CLK CK CKB VDDA VSS clock_buffer
XFF D CK CKB B BB VDDA VSS retime_flop
.ends core
.subckt clock_buffer CLK CK CKB VDDA VSS
XMP1 CLKN CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u
.ends clock_buffer
.subckt retime_flop D CK CKB B BB VDDA VSS
XI1 M1 M2 VDDA VSS retime_flop_inv wp=1.2u
.ends retime_flop
.subckt retime_flop_inv A Y VDDA VSS wp=0.6u
XMP Y A VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
.ends retime_flop_inv
"""

EXTRACTED = """* core, extracted
.subckt core QINP CLK VDDA VSS
X1 VSS MODE xff_s1 VSS sg13_lv_nmos ad=0.76p w=4u l=0.13u
X0 a b VSS rsil l=0.8932m w=0.5u
.ends core
"""

DECK = """XCOREA x2n x2p clk q da b_a bb_a core
XCOREB x2n x2p clk q db b_b bb_b core
.ic v(xcorea.xff.s1)=1.2 v(xcoreb.xff.s2)=0 v(b_a)=0
save v(xcorea.xdac.xp1.r3) v(xdut.x1p)
"""


def test_schematic_core_is_hierarchical():
    flat = flat_cells(SCHEMATIC)
    assert "core" not in flat and "retime_flop" not in flat
    assert {"clock_buffer", "retime_flop_inv"} <= flat
    assert flat_nodes(DECK, flat) == DECK


def test_extracted_core_gets_flat_names():
    flat = flat_cells(EXTRACTED)
    assert flat == {"core"}
    text = flat_nodes(DECK, flat)
    assert "v(xcorea.xff_s1)=1.2" in text and "v(xcoreb.xff_s2)=0" in text
    assert "v(xcorea.xdac_xp1_r3)" in text
    assert "v(b_a)=0" in text and "v(xdut.x1p)" in text
    assert flat_nodes(text, flat) == text


def test_instances_may_come_from_another_text():
    flat = flat_cells(EXTRACTED)
    start = ".ic v(xcorea.xff.s1)=1.2 v(xcoreb.xff.s3)=1.2\n"
    assert flat_nodes(start, flat, DECK) == ".ic v(xcorea.xff_s1)=1.2 v(xcoreb.xff_s3)=1.2\n"
    assert flat_nodes(start, flat) == start
