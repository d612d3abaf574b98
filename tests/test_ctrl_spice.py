"""Short tests of the controller netlist writer."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "flow" / "ctrl_spice.py"
CASE = ROOT / "tests" / "cases" / "ctrl_tiny.v"
# The wire capacitance of tests/cases/ctrl_tiny.v in the format of the flow's SPEF, hand-written;
# each test writes it to a temporary file.
SPEF_TEXT = r"""*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DATE "hand-written test case"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 A
*2 B
*3 Y
*4 Z[0]
*5 Z[1]
*6 n1
*7 g\[0\]\.n2
*8 u1
*9 u2
*10 g\[0\]\.u3

*PORTS
*1 I
*2 I
*3 O
*4 O
*5 O

*D_NET *1 0.001
*CONN
*P *1 I
*I *8:A I *D sg13g2_nand2_1
*CAP
1 *1 0.0004
2 *8:A 0.0006
*RES
1 *1 *8:A 12.5
*END

*D_NET *2 0.0015
*CONN
*P *2 I
*I *8:B I *D sg13g2_nand2_1
*CAP
1 *2 0.0015
*RES
1 *2 *8:B 10.0
*END

*D_NET *3 0.002
*CONN
*P *3 O
*I *9:Y O *D sg13g2_inv_1
*CAP
1 *3 0.002
*RES
1 *9:Y *3 20.0
*END

*D_NET *4 0.0005
*CONN
*P *4 O
*CAP
1 *4 0.0005
*END

*D_NET *5 0.0007
*CONN
*P *5 O
*CAP
1 *5 0.0007
*END

*D_NET *6 0.003
*CONN
*I *8:Y O *D sg13g2_nand2_1
*I *9:A I *D sg13g2_inv_1
*I *10:A I *D sg13g2_buf_1
*CAP
1 *8:Y 0.001
2 *9:A 0.0005
3 *8:Y *7 0.0015
*RES
1 *8:Y *9:A 30.0
2 *8:Y *10:A 25.0
*END

*D_NET *7 0.0027
*CONN
*I *10:X O *D sg13g2_buf_1
*CAP
1 *10:X 0.0012
2 *10:X *6 0.0015
*END
"""
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def run(tmp_path, text, *extra):
    src = tmp_path / "in.v"
    src.write_text(text)
    out = tmp_path / "out.sp"
    p = subprocess.run([sys.executable, str(GEN), str(src), "--cells", str(CELLS), "-o", str(out),
                        *extra], capture_output=True, text=True)
    return p, (out.read_text() if out.exists() else "")


def test_kit_port_order(tmp_path):
    assert CELLS.exists(), f"kit SPICE library not found: {CELLS}"
    p, sp = run(tmp_path, CASE.read_text())
    assert p.returncode == 0, p.stderr
    lines = sp.splitlines()
    assert "GENERATED" in lines[0] and "ctrl_spice.py" in lines[1] and "in.v" in lines[1]
    assert ".subckt tiny A B Y Z0 Z1 VDD VSS" in lines
    # kit order: sg13g2_nand2_1 Y A B VDD VSS, sg13g2_buf_1 X A VDD VSS, sg13g2_tielo L_LO VDD VSS
    assert "Xu1 n1 A B VDD VSS sg13g2_nand2_1" in lines
    assert "Xu2 Y n1 VDD VSS sg13g2_inv_1" in lines
    assert "Xg_0__u3 g_0__n2 n1 VDD VSS sg13g2_buf_1" in lines
    assert "Xu5 Z1 VDD VSS sg13g2_tielo" in lines
    assert lines[-1] == ".ends tiny"


def test_port_order_option_and_assign_alias(tmp_path):
    text = CASE.read_text().replace(".Y(Y),", ".Y(yi),").replace("wire n1;", "wire n1;\n  wire yi;\n  assign Y = yi;")
    p, sp = run(tmp_path, text, "--ports", "Z1 Z0 Y B A")
    assert p.returncode == 0, p.stderr
    assert ".subckt tiny Z1 Z0 Y B A VDD VSS" in sp
    assert "Xu2 Y n1 VDD VSS sg13g2_inv_1" in sp   # the port keeps its name through the assign


def test_unknown_cell_fails(tmp_path):
    p, _ = run(tmp_path, CASE.read_text().replace("sg13g2_inv_1 u2", "sg13g2_inv_3 u2"))
    assert p.returncode != 0 and "sg13g2_inv_3" in p.stderr


def test_unconnected_port_fails(tmp_path):
    p, _ = run(tmp_path, CASE.read_text().replace(".B(B),", ".B(),"))
    assert p.returncode != 0 and "unconnected" in p.stderr
    p, _ = run(tmp_path, CASE.read_text().replace(".B(B),", ""))
    assert p.returncode != 0 and "unconnected" in p.stderr


def test_garbled_input_fails(tmp_path):
    text = CASE.read_text()
    for bad in (text[: len(text) // 2],                  # cut short
                text.replace("  wire n1;", "  wire n1 #;"),  # stray character
                text.replace(".A(A)", ".A(1'b0)"),          # a constant on a pin
                ""):
        p, out = run(tmp_path, bad)
        assert p.returncode != 0, bad[:60]
        assert "error" in p.stderr


def test_port_to_port_assign_fails(tmp_path):
    text = CASE.read_text().replace("endmodule", "  assign Y = A;\nendmodule")
    p, _ = run(tmp_path, text)
    assert p.returncode != 0 and "joins ports" in p.stderr


def run_spef(tmp_path, spef_text, netlist_text=None):
    spef = tmp_path / "in.spef"
    spef.write_text(spef_text)
    return run(tmp_path, netlist_text or CASE.read_text(), "--spef", str(spef))


def test_spef_wire_capacitance(tmp_path):
    # each net's *D_NET total, coupling included, in pF; the bus bit and escaped name map too
    p, sp = run_spef(tmp_path, SPEF_TEXT)
    assert p.returncode == 0, p.stderr
    lines = sp.splitlines()
    for line in ("XCW_A A VSS cparasitic c=1.0000f", "XCW_B B VSS cparasitic c=1.5000f",
                 "XCW_Y Y VSS cparasitic c=2.0000f", "XCW_Z0 Z0 VSS cparasitic c=0.5000f",
                 "XCW_Z1 Z1 VSS cparasitic c=0.7000f", "XCW_n1 n1 VSS cparasitic c=3.0000f",
                 "XCW_g_0__n2 g_0__n2 VSS cparasitic c=2.7000f"):
        assert line in lines
    assert lines.index(".ends tiny") > lines.index("XCW_n1 n1 VSS cparasitic c=3.0000f")
    assert any("Wire capacitance from" in line for line in lines[:8])
    assert "wire capacitance on 7 nets, 11.4 fF in all" in p.stdout


def test_spef_units(tmp_path):
    p, sp = run_spef(tmp_path, SPEF_TEXT.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert p.returncode == 0, p.stderr
    assert "XCW_n1 n1 VSS cparasitic c=0.0030f" in sp.splitlines()


def test_spef_unknown_net_fails(tmp_path):
    text = SPEF_TEXT.replace("*7 g\\[0\\]\\.n2", "*7 g\\[0\\]\\.n3")
    p, _ = run_spef(tmp_path, text)
    assert p.returncode != 0 and "not a net of the netlist" in p.stderr


def test_spef_missing_net_fails(tmp_path):
    text = SPEF_TEXT
    start = text.index("*D_NET *6 ")
    text = text[:start] + text[text.index("*END", start) + 4:]
    p, _ = run_spef(tmp_path, text)
    assert p.returncode != 0 and "without wire capacitance" in p.stderr and "n1" in p.stderr


def test_spef_garbled_fails(tmp_path):
    for bad in (SPEF_TEXT.replace("*D_NET *6 0.003", "*D_NET *6 0.0o3"),
                SPEF_TEXT.replace("*C_UNIT 1 PF\n", ""),
                SPEF_TEXT.replace("*D_NET *6 0.003", "*D_NET *16 0.003"),
                ""):
        p, _ = run_spef(tmp_path, bad)
        assert p.returncode != 0, bad[:60]
        assert "error" in p.stderr


def test_physical_only_cell_left_out(tmp_path):
    # a cell with no pin connected and no subcircuit (an IO filler of the kit) is listed, not kept
    text = CASE.read_text().replace("endmodule", "  sg13g2_Filler200 f1 ();\nendmodule")
    p, sp = run(tmp_path, text)
    assert p.returncode == 0, p.stderr
    assert "left out: sg13g2_Filler200 1" in p.stdout
    assert "* Left out, physical-only cells without a subcircuit: sg13g2_Filler200 1." in sp
    assert "Filler200 f1" not in sp.split(".subckt")[1]
