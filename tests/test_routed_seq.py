import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import routed_seq  # noqa: E402

KIT = """.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

VERILOG = """module gomra_seq (clk, a_q);
 input clk;
 output [3:0] a_q;
 sg13g2_dfrbpq_1 \\a_q[0]$_SDFFE_PN0P_  (.RESET_B(net),
    .D(_012_),
    .Q(net47),
    .CLK(clk));
 sg13g2_buf_1 output1 (.A(net47),
    .X(a_q[0]));
endmodule
"""

SPEF = """*C_UNIT 1 PF
*NAME_MAP
*1 net47
*2 a_q[0]
*D_NET *1 0.002
*D_NET *2 0.0005
"""


def test_cells_take_the_kit_pin_order_and_the_wire_caps():
    text = routed_seq.subcircuit(VERILOG, SPEF, KIT)
    lines = text.splitlines()
    assert "x0 n_net47 n_clk n__012_ n_net VDD VSS sg13g2_dfrbpq_1" in lines
    assert "x1 a_q0 n_net47 VDD VSS sg13g2_buf_1" in lines
    assert "cw0 a_q0 VSS 5.0000e-16" in lines
    assert "cw1 n_net47 VSS 2.0000e-15" in lines
    assert lines[0].startswith(".subckt gomra_seq_routed n_clk n_rst_n")
    assert lines[-1] == ".ends gomra_seq_routed"


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(routed_seq.NetlistError, match="sg13g2_buf_1"):
        routed_seq.subcircuit(VERILOG, SPEF, KIT.replace("sg13g2_buf_1", "sg13g2_buf_9"))


def test_spef_net_missing_from_the_netlist_fails():
    with pytest.raises(routed_seq.NetlistError, match="other"):
        routed_seq.subcircuit(VERILOG, SPEF.replace("*2 a_q[0]", "*2 other"), KIT)


def test_spef_in_other_units_fails():
    with pytest.raises(routed_seq.NetlistError, match="unit"):
        routed_seq.subcircuit(VERILOG, SPEF.replace("1 PF", "1 FF"), KIT)


def test_netlist_without_cells_fails():
    with pytest.raises(routed_seq.NetlistError):
        routed_seq.subcircuit("module gomra_seq (); endmodule\n", SPEF, KIT)
