"""Controller bench: SDF handling, result reading and the testbench's counts"""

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
    print("ctrl_sim: cells of the hand-written SDF")
    timescale, cells = run.sdf_cells(run.parse_sdf(TINY_SDF.read_text()))
    assert timescale == "1ns"
    assert [(t, i) for t, i, _ in cells] == [("sg13g2_dlygate4sd1_1", "u_dA"),
                                             ("sg13g2_dlhq_1", "g_la[0].u_l"),
                                             ("sg13g2_buf_1", "place9"),
                                             ("sg13g2_inv_1", "_06_")]
    text = run.cell_sdf(cells[1][0], cells[1][2], timescale)
    assert "(INSTANCE)" in text and "TIMINGCHECK" not in text
    assert "(IOPATH GATE Q (0.2178:0.2250:0.2307) (0.2246:0.2300:0.2362))" in text
    assert run.parse_sdf(text)[0] == "DELAYFILE"


RTL_CELLS = """  (* keep *) sg13g2_dlygate4sd1_1 u_dA (.A(CLK), .X(dA));
  for (genvar i = 0; i < 6; i++) begin : g_la
    (* keep *) sg13g2_dlhq_1 u_l (.D(A[i]), .GATE(lg), .Q(Al[i]));
  end
"""


def test_annotations_take_only_the_rtl_cells(tmp_path):
    print("ctrl_sim: RTL annotation leaves the synthesised and inserted cells out")
    timescale, cells = run.sdf_cells(run.parse_sdf(TINY_SDF.read_text()))
    rtl = run.rtl_instances(RTL_CELLS)
    assert rtl == {"u_dA": "sg13g2_dlygate4sd1_1", "u_l": "sg13g2_dlhq_1"}
    lines = run.annotations(cells, timescale, tmp_path, rtl)
    assert len(lines) == 2 and len(list((tmp_path / "sdf").iterdir())) == 2
    assert lines[1].endswith(", dut.g_la[0].u_l);")
    assert not any("place9" in line or "_06_" in line for line in lines)
    with pytest.raises(run.BenchError):
        run.annotations(cells, timescale, tmp_path, {"u_dA": "sg13g2_dlygate4sd3_1", "u_l": "sg13g2_dlhq_1"})


def test_plain_names():
    print("ctrl_sim: escaped names of the routed netlist made plain in it and in its SDF")
    netlist = " wire \\Al[0] ;\n sg13g2_dlhq_1 \\g_la[0].u_l  (.D(A[0]), .GATE(lg), .Q(\\Al[0] ));\n"
    text, names = run.plain_netlist(netlist)
    assert names == {"Al[0]": "Al_0_", "g_la[0].u_l": "g_la_0__u_l"}
    assert "\\" not in text and "sg13g2_dlhq_1 g_la_0__u_l  (" in text and ".Q(Al_0_ )" in text
    with pytest.raises(run.BenchError):
        run.plain_netlist(netlist + " wire Al_0_;\n")

    assert run.split_pin("g_la\\[0\\]\\.u_l.D") == ("g_la[0].u_l", "D")
    assert run.split_pin("A[0]") == ("", "A[0]")
    sdf = run.plain_sdf(run.parse_sdf(TINY_SDF.read_text()), names)
    assert "(INTERCONNECT A[0] g_la_0__u_l.D " in sdf and "(INSTANCE g_la_0__u_l)" in sdf
    assert "(INTERCONNECT g_la_0__u_l.Q place9.A " in sdf
    assert "TIMINGCHECK" not in sdf and "VOLTAGE" not in sdf and "\\" not in sdf
    assert run.sdf_cells(run.parse_sdf(sdf))[1][1][1] == "g_la_0__u_l"
    with pytest.raises(run.BenchError):
        run.plain_sdf(run.parse_sdf(TINY_SDF.read_text()), {})


@pytest.mark.parametrize("edit", [
    ("(INTERCONNECT CLK u_dA.A (0.0000:0.0000:0.0000))", "(INTERCONNECT CLK (0.0000:0.0000:0.0000))"),
    ("(INTERCONNECT CLK u_dA.A (0.0000:0.0000:0.0000))", "(PORT u_dA.A (0.0000:0.0000:0.0000))"),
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
    print(f"ctrl_sim: testbench on the stand-in, slip {slip}")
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


# the bench's own failures

def test_missing_netlist_fails_the_bench(tmp_path, capsys):
    print("ctrl_sim: bench without a built netlist")
    code = run.main(["--work", str(tmp_path / "work"), "--build", str(tmp_path / "no_build")])
    out = capsys.readouterr().out
    assert code != 0
    assert "altsen_ctrl_routed.v" in out and "failures =" not in out


def test_compile_error_fails_the_bench(tmp_path):
    print("ctrl_sim: bench on a controller that does not compile")
    broken = tmp_path / "broken.v"
    broken.write_text("module altsen_ctrl (input CLK;\nendmodule\n")
    paths = run.kit_paths()
    cells = tmp_path / "kit_cells.v"
    cells.write_text(run.kit_modules(paths["models"].read_text(), {"sg13g2_inv_1"}))
    with pytest.raises(run.BenchError):
        run.simulate("broken", broken, [], "typ", paths, cells, ROOT / "model" / "typical.params", tmp_path)
