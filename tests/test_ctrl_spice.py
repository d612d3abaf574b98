"""Short tests of flow/ctrl_spice.py on the hand-written netlist tests/cases/ctrl_tiny.v, against
the kit's own standard-cell SPICE library (port order output first)."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GEN = ROOT / "flow" / "ctrl_spice.py"
CASE = ROOT / "tests" / "cases" / "ctrl_tiny.v"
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
