import pytest

from rom256.cells import CellsError, cell_types, netlist, read_spef

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
MN1 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""

PORTS = """module rom_cal (CAL_CMP, CLK, RANGE, READY, RST_N, TRIM);
 input CAL_CMP;
 input CLK;
 output RANGE;
 output READY;
 input RST_N;
 output [4:0] TRIM;
 wire \\code[0] ;
"""

CELLS = """ sg13g2_dfrbpq_1 \\READY$_DFF_NN0_  (.RESET_B(RST_N),
    .D(CAL_CMP),
    .Q(\\code[0] ),
    .CLK(CLK));
 sg13g2_inv_1 _1_ (.Y(READY), .A(\\code[0] ));
 sg13g2_buf_1 out0 (.A(\\code[0] ), .X(TRIM[0]));
 sg13g2_buf_1 out1 (.A(READY), .X(TRIM[1]));
 sg13g2_buf_1 out2 (.A(READY), .X(TRIM[2]));
 sg13g2_buf_1 out3 (.A(READY), .X(TRIM[3]));
 sg13g2_buf_1 out4 (.A(READY), .X(TRIM[4]));
 sg13g2_buf_1 out5 (.A(READY), .X(RANGE));
 sg13g2_fill_1 FILLER_0 ();
"""

OTHER_NETS = ["RST_N", "CAL_CMP", "READY", "RANGE"] + [f"TRIM[{bit}]" for bit in range(5)]
SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 code\\[0\\]
*2 CLK
*PORTS
CLK I
*D_NET *1 0.00250000
*CAP
1 *3:Q 0.0025
*END
*D_NET *2 0.001
*END
""" + "".join(f"*D_NET {net} 0.0005\n*END\n" for net in OTHER_NETS)


def written(cells=CELLS, spef=SPEF):
    return netlist(PORTS + cells + "endmodule\n", KIT, spef)


def test_cells_in_kit_port_order():
    text, kept = written()
    assert kept == 8
    assert ".subckt rom_cal_cells CLK RST_N CAL_CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY RANGE VDD VSS" in text
    assert "XREADY__DFF_NN0_ code_0_ CLK CAL_CMP RST_N VDD VSS sg13g2_dfrbpq_1" in text
    assert "X_1_ READY code_0_ VDD VSS sg13g2_inv_1" in text
    assert "Xout0 TRIM0 code_0_ VDD VSS sg13g2_buf_1" in text
    assert "fill" not in text


def test_wire_capacitance_from_the_spef_in_femtofarads():
    text, _ = written()
    # 0.0025 pF is 2.5 fF, and CLK's 0.001 pF is 1 fF
    assert "XWcode_0_ code_0_ VSS cparasitic c=2.5f" in text
    assert "XWCLK CLK VSS cparasitic c=1f" in text


def test_spef_units():
    assert read_spef(SPEF.replace("1 PF", "1 FF"))["code[0]"] == pytest.approx(2.5e-18)
    with pytest.raises(CellsError, match="C_UNIT"):
        read_spef(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_net_without_spef_entry_fails():
    with pytest.raises(CellsError, match="no SPEF net for READY"):
        written(spef=SPEF.replace("*D_NET READY 0.0005", ""))


def test_cell_types_listed():
    text, _ = netlist(PORTS + CELLS + "endmodule\n", KIT)
    assert cell_types(text) == ["sg13g2_buf_1", "sg13g2_dfrbpq_1", "sg13g2_inv_1"]


@pytest.mark.parametrize("change, message", [
    (("sg13g2_inv_1 _1_", "sg13g2_inv_9 _1_"), "no kit cell sg13g2_inv_9"),
    ((".A(\\code[0] ));", "));"), "input A of sg13g2_inv_1 is not connected"),
    ((".D(CAL_CMP)", ".D(1'b0)"), "tied to a constant"),
    (("sg13g2_inv_1 _1_ (", "assign READY = CLK;\n sg13g2_inv_1 _1_ ("), "assign"),
])
def test_broken_netlists_fail(change, message):
    with pytest.raises(CellsError, match=message):
        netlist(PORTS + CELLS.replace(*change) + "endmodule\n", KIT)


def test_wrong_ports_fail():
    with pytest.raises(CellsError, match="not those of rom_cal"):
        netlist(PORTS.replace("[4:0]", "[3:0]") + CELLS.replace(" sg13g2_buf_1 out4 (.A(READY), .X(TRIM[4]));\n", "")
                + "endmodule\n", KIT)
