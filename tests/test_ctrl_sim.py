"""Controller bench: its SDF splitting, result reading and the testbench's counts"""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ctrl_sim_run", ROOT / "benches" / "ctrl_sim" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

TINY_SDF = ROOT / "tests" / "cases" / "ctrl_sim_tiny.sdf"
STUB = ROOT / "tests" / "cases" / "ctrl_stub.sv"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

RESULTS = """ctrl_tb: checkerboard, inputs changed at the falling edge
count reads 1344
count writes 1344
count read_failures 4
count protocol_failures 3
count failures 7
count reset_unknowns 2
time clk_to_wl_ns 0.4300
time clk_to_se_ns 0.5300
time clk_to_lat_ns 0.9900
time fall_to_lat_ns 0.1200
time fall_to_wl_ns 0.4000
time fall_to_pchb_ns 0.8700
"""


# results

def test_results_known_answer():
    counts, times = run.read_results(RESULTS)
    assert counts == {"reads": 1344, "writes": 1344, "read_failures": 4, "protocol_failures": 3,
                      "failures": 7, "reset_unknowns": 2}
    assert times["clk_to_lat_ns"] == 0.99 and times["fall_to_lat_ns"] == 0.12


@pytest.mark.parametrize("edit", [
    ("count reset_unknowns 2\n", ""),
    ("time fall_to_pchb_ns 0.8700\n", ""),
    ("count failures 7", "count failures seven"),
    ("count failures 7", "count failures 7 more"),
    ("count failures 7", "count failures 8"),
    ("count reads 1344", "count reads 0"),
    ("count reads 1344", "count reads -1"),
    ("count writes 1344", "count writes 1344\ncount writes 1344"),
    ("count failures 7", "count faliures 7"),
])
def test_results_missing_or_garbled(edit):
    with pytest.raises(run.BenchError):
        run.read_results(RESULTS.replace(*edit))


def test_results_empty():
    with pytest.raises(run.BenchError):
        run.read_results("")


# SDF

def test_sdf_cells_known_answer():
    timescale, cells = run.sdf_cells(run.parse_sdf(TINY_SDF.read_text()))
    assert timescale == "1ns"
    assert [(t, i) for t, i, _ in cells] == [("sg13g2_dlygate4sd1_1", "u_dA"),
                                             ("sg13g2_dlhq_1", "g_la[0].u_l"),
                                             ("sg13g2_inv_1", "_06_")]
    text = run.cell_sdf(cells[1][0], cells[1][2], timescale)
    assert "(INSTANCE)" in text and "TIMINGCHECK" not in text
    assert "(IOPATH GATE Q (0.2178:0.2250:0.2307) (0.2246:0.2300:0.2362))" in text
    assert run.parse_sdf(text)[0] == "DELAYFILE"


def test_verilog_paths():
    assert run.verilog_path("g_la[0].u_l", flat=True) == "dut.\\g_la[0].u_l "
    assert run.verilog_path("g_la[0].u_l", flat=False) == "dut.g_la[0].u_l"
    assert run.verilog_path("u_dA", flat=True) == "dut.u_dA"


def test_annotations_leave_synthesised_cells_out_of_the_rtl(tmp_path):
    timescale, cells = run.sdf_cells(run.parse_sdf(TINY_SDF.read_text()))
    gates = run.annotations(cells, timescale, tmp_path / "gates", flat=True)
    rtl = run.annotations(cells, timescale, tmp_path / "rtl", flat=False)
    assert len(gates) == 3 and len(rtl) == 2
    assert not any("_06_" in line for line in rtl)
    assert "dut.\\g_la[0].u_l );" in gates[1]
    assert len(list((tmp_path / "gates" / "sdf").iterdir())) == 3


@pytest.mark.parametrize("edit", [
    ("(INTERCONNECT CLK u_dA.A (0.0000:0.0000:0.0000))", "(INTERCONNECT CLK u_dA.A (0.0100:0.0100:0.0100))"),
    ("(TIMESCALE 1ns)", ""),
    ("(INSTANCE u_dA)", "(INSTANCE)"),
    ("(INSTANCE u_dA)", "(INSTANCE u_dA)\n  (INSTANCE u_dB)"),
    ("(TIMINGCHECK", "(TIMINGENV"),
    ("(CELLTYPE \"sg13g2_inv_1\")", "(CELLTYPE \"inv_1\")"),
    (" )\n)\n", " )\n"),
    ("(DELAYFILE", "(DELAYFILE)\n("),
    ("(SDFVERSION \"3.0\")", "(SDFVERSION \"3.0)"),
])
def test_sdf_garbled(edit):
    text = TINY_SDF.read_text()
    assert edit[0] in text
    with pytest.raises(run.BenchError):
        run.sdf_cells(run.parse_sdf(text.replace(*edit)))


def test_sdf_empty():
    with pytest.raises(run.BenchError):
        run.parse_sdf("")


# kit cell models

def test_used_cells():
    text = """(* keep *) sg13g2_nand3_1 u_latn (.A(CLK), .B(dB), .C(rd), .Y(latn));
  // sg13g2_dlhq_1 is transparent while GATE is high
  sg13g2_buf_1 \\g[0].u3  (
  sg13g2_inv_1 _06_ ("""
    assert run.used_cells(text) == {"sg13g2_nand3_1", "sg13g2_buf_1", "sg13g2_inv_1"}


def test_kit_modules():
    assert KIT_MODELS.exists(), f"kit Verilog models not found: {KIT_MODELS}"
    text = run.kit_modules(KIT_MODELS.read_text(), {"sg13g2_dlhq_1", "sg13g2_inv_1"})
    assert text.count("`celldefine") == 2 and text.count("endmodule") == 2
    assert "module sg13g2_dlhq_1 (Q, D, GATE);" in text and "module sg13g2_inv_1 " in text
    with pytest.raises(run.BenchError):
        run.kit_modules(KIT_MODELS.read_text(), {"sg13g2_inv_1", "sg13g2_nokit_1"})


# the testbench's counts, on a behavioural stand-in with one planted slip at a time

@pytest.fixture(scope="module")
def stub_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctrl_stub")
    (folder / "annotate.vh").write_text("")
    binary = folder / "tb.vvp"
    sources = [ROOT / "model" / "altsen_params.sv", ROOT / "model" / "altsen_core_model.sv",
               ROOT / "benches" / "ctrl_sim" / "ctrl_tb.sv", STUB]
    p = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
                       + [str(s) for s in sources], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return binary


def simulate(binary, *plusargs):
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)


# 1344 reads and 1344 writes; three quarters of the 2688 cycles use columns 0 to 2
@pytest.mark.parametrize("slip, read_failures, protocol_failures, reset_unknowns", [
    ("none", 0, 0, 0),
    ("se_in_write", 0, 1344, 0),
    ("late_lat", 0, 1344, 0),
    ("two_rows", 4 * 1344, 1344, 0),
    ("x_reset", 0, 8, 8),
    ("early_pchb", 4 * 1344, 2688, 0),
    ("csb_stuck", 4 * 1008, 2016, 0),
])
def test_testbench_counts(stub_bench, slip, read_failures, protocol_failures, reset_unknowns):
    p = simulate(stub_bench, f"+params={ROOT / 'model' / 'typical.params'}", f"+slip={slip}")
    assert p.returncode == 0, p.stdout + p.stderr
    counts, _ = run.read_results(p.stdout)
    assert (counts["reads"], counts["writes"]) == (1344, 1344)
    assert counts["read_failures"] == read_failures
    assert counts["protocol_failures"] == protocol_failures
    assert counts["reset_unknowns"] == reset_unknowns


def test_testbench_without_parameters(stub_bench):
    p = simulate(stub_bench)
    assert p.returncode != 0
    with pytest.raises(run.BenchError):
        run.read_results(p.stdout)
