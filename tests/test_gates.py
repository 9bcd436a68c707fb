import os

import pytest

from pleta import gates
from pleta.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

KIT = """
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_inv_2 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A
+ VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
"""
SMALL_PORTS = {"CLK": "clk", "D[1]": "d1", "D[0]": "d0", "Q[1]": "q1", "Q[0]": "q0", "QN": "qn"}


def small_text():
    with open(os.path.join(CASES, "gates_small.v")) as handle:
        return handle.read()


def small_lines(text=None):
    module = gates.parse_verilog(small_text() if text is None else text)
    return gates.gate_lines(module, gates.kit_ports(KIT), SMALL_PORTS)[0]


def test_small_netlist_known_answer():
    # ports in the kit's order, supplies on VDDD and VSS, the tie-high on VDDD,
    # assigns merged into their ports, escaped and bus nets kept apart
    assert small_lines() == [
        "xg_state_0___DFF_P q0 clk d0 VDDD VDDD VSS sg13g2_dfrbpq_1",
        "xg_1 qn d1 q0 VDDD VSS sg13g2_nand2_1",
        "xg_2 n_n_0 qn VDDD VSS sg13g2_inv_1",
        "xg_3 n_n_0_2 n_n_0 VDDD VSS sg13g2_inv_1",
        "xg_4 q1 n_n_0_2 VDDD VSS sg13g2_inv_1",
    ]


def test_open_output_gets_its_own_node():
    # a clock tree's dummy load leaves its output open
    text = small_text().replace("endmodule", "  sg13g2_inv_1 clkload0 (.A(CLK), .Y());\nendmodule")
    assert small_lines(text)[-1] == "xg_clkload0 n_clkload0_Y clk VDDD VSS sg13g2_inv_1"


def test_port_order_follows_the_kit_not_the_verilog():
    swapped = small_text().replace(".A(D[1]),\n    .B(Q[0]),", ".B(Q[0]),\n    .A(D[1]),")
    assert swapped != small_text()
    assert small_lines(swapped)[1] == "xg_1 qn d1 q0 VDDD VSS sg13g2_nand2_1"


@pytest.mark.parametrize("old, new", [
    ("endmodule", ""),
    (".Y(_0_)", ".Z(_0_)"),
    ("sg13g2_nand2_1 _1_", "sg13g2_nand9_1 _1_"),
    (".A(D[1]),", ".A(),"),
    (".A(D[1]),", ".A(D),"),
    (".A(D[1]),", ".A(D[7]),"),
    (".A(D[1]),", ".A(missing),"),
    ("  assign QN = _0_;\n", "  assign QN = _0_;\n  always @(posedge CLK) x <= 1;\n"),
    ("  assign QN = _0_;\n", "  assign QN = D[0];\n"),
    ("  output QN;\n", ""),
    (".B(Q[0]),", ".B(Q[0]), .A(D[0]),"),
])
def test_garbled_netlist_fails(old, new):
    text = small_text().replace(old, new, 1)
    assert text != small_text()
    with pytest.raises(MeasurementError):
        small_lines(text)


def test_ports_must_match_the_converter():
    module = gates.parse_verilog(small_text())
    ports = dict(SMALL_PORTS)
    del ports["QN"]
    with pytest.raises(MeasurementError):
        gates.gate_lines(module, gates.kit_ports(KIT), ports)


def sar_netlist(drop=None):
    """Every output of the SAR logic driven from Q by one buffer."""
    outputs = ["SMPB", "SMPT", "CLKC", "TESTEN", "DONE", "CMP"]
    outputs += [f"{bus}[{bit}]" for bus in ("DP", "DN", "DOUT") for bit in range(10)]
    outputs += [f"TRIM[{bit}]" for bit in range(8)] + ["TRIMH"]
    lines = ["module pleta_sar_logic(CLK, Q, RST_N, TEST, CAL, SMPB, SMPT, DP, DN, CLKC, TESTEN, DOUT, DONE, CMP,",
             "  TRIM, TRIMH);",
             "  input CLK;", "  input Q;", "  input RST_N;", "  input TEST;", "  input CAL;",
             "  output SMPB;", "  output SMPT;", "  output [9:0] DP;", "  output [9:0] DN;",
             "  output CLKC;", "  output TESTEN;", "  output [9:0] DOUT;", "  output DONE;", "  output CMP;",
             "  output [7:0] TRIM;", "  output TRIMH;"]
    for index, output in enumerate(outputs):
        if output != drop:
            lines.append(f"  sg13g2_buf_1 _{index}_ (.A(Q), .X({output}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def wrapper_text():
    with open(os.path.join(ROOT, "spice", "pleta_logic.spice")) as handle:
        return handle.read()


def test_converter_subcircuit_keeps_the_output_cells():
    text = gates.logic_subcircuit(sar_netlist(), KIT, wrapper_text())
    lines = text.splitlines()
    header = [line for line in lines if line.startswith(".subckt")]
    assert len(header) == 1 and header[0].split()[1:4] == ["pleta_logic", "CLK", "RST_N"]
    assert header[0].split()[-2:] == ["VDDD", "VSS"]
    assert "xout_clkc CLKC a_clkc VDDD VSS sg13g2_buf_2" in lines
    assert "xinv_dn9 DP9 DN9 VDDD VSS sg13g2_inv_2" in lines
    assert "xg_polarity_0 a_smpb_n gate_smpb VDDD VSS sg13g2_inv_1" in lines
    assert "xg_2 a_clkc Q VDDD VSS sg13g2_buf_1" in lines
    assert "xg_35 DOUT9 Q VDDD VSS sg13g2_buf_1" in lines
    assert "xg_6 a_dp0 Q VDDD VSS sg13g2_buf_1" in lines
    # TRIM7 restored to the wrapper's inverted input, the other trim lines straight
    assert "xg_43 gate_trim7 Q VDDD VSS sg13g2_buf_1" in lines
    assert "xg_polarity_2 a_trim7_n gate_trim7 VDDD VSS sg13g2_inv_1" in lines
    assert "xinv_trim7 TRIM7 a_trim7_n VDDD VSS sg13g2_inv_1" in lines
    assert "xg_36 a_trim0 Q VDDD VSS sg13g2_buf_1" in lines
    assert "xg_44 a_trimh Q VDDD VSS sg13g2_buf_1" in lines
    assert "CAL" in header[0].split() and "TRIMH" in header[0].split()
    # the behavioural logic and its stand-in loads are gone
    assert not any(line.split()[0].lower().startswith(("a", "r", ".model")) for line in lines if line.split())
    assert "cparasitic" not in text and "d_cosim" not in text
    assert lines[-1] == ".ends pleta_logic"


@pytest.mark.parametrize("output", ["CLKC", "TRIMH", "TRIM[7]", "TRIM[0]"])
def test_converter_subcircuit_with_a_missing_output_fails(output):
    with pytest.raises(MeasurementError):
        gates.logic_subcircuit(sar_netlist(drop=output), KIT, wrapper_text())
