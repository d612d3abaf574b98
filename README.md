# Altsen

Altsen is a 256-bit single-port SRAM macro on IHP SG13G2: 16 wordlines by 16 columns, read and
written as 64 words of 4 bits at a 125 MHz clock, for the L1 scratchpads of small processor and
accelerator chips. It senses the cell's current rather than a bitline swing: a four-PMOS
cross-coupled current-mode sense amplifier sits on the data lines behind a 4:1 column mux and holds
them at nearly one voltage, so the cell current carries the data; a restore stage with PMOS
positive feedback, a latch and an output buffer turn it into logic levels. The technique follows "A
1.26 ns access time current-mode sense amplifier design for SRAMs" (Wang, Tseng, Li and Hu),
sections 2.1 and 2.2, here in PMOS with the loop gain set below one by a bleed current.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices (`spice/`). The controller
is SystemVerilog (`rtl/altsen_ctrl.sv`), placed and routed on sg13g2_stdcell by the kit's stock
OpenROAD flow, and its routed gate netlist runs on the kit cells' transistors, with its wire
capacitance, in every whole-macro bench. One column group (precharge x4, column mux, sense amplifier
and restore stage) is drawn from the kit's PCells by `layout/colgroup.py`; it is DRC and LVS clean,
and every macro bench simulates its extraction. A real-number SystemVerilog model
(`model/altsen_model.sv`) takes its parameters from block benches at each corner and runs the
patterns that stay off the transistor benches. The user guide is the datasheet,
[doc/datasheet.md](doc/datasheet.md).

```
 CLK A[5:0] D[3:0] WE
 +-v----v-----v-----v-----------------------------------------+
 | altsen_ctrl (routed sg13g2_stdcell netlist, on transistors)|
 | input latches, predecoders, kept timing chain, WL drivers  |
 +--+-------------------+-------------------------+-----------+
    | WL[15:0]          | PCHB CLMPB CS CSB SE LAT | WD[i] WDB[i]
 +--v----------------+  |                          |
 | array 16 x 16     |  |                          |
 +--------+----------+  |                          |
          | BL/BLB, 4 columns a bit                |
 +--------v--------------v-------------------+      |
 | colgroup x4 (the drawn core)              |      |
 | precharge x4 -> colmux4 -> DL/DLB <-------+------+ wdrv x4
 |   csa -> SO/SOB -> restore (LAT) -> Q[i]  |
 +-------------------------------------------+
```

## Results

Figures from the CI run, `.ci/run` in a fresh clone with an empty HOME on 6 of the 8 cores
(`taskset -c 2-7`), 2026-12-25, of 68e9c2f: it took 36 min 33 s of wall time and 182 min 43 s of user
plus 1 min 15 s of system CPU time (`time`), and exited 0. `signoff run signoff/colgroup.toml` and
`signoff run signoff/altsen.toml` both ended SIGNOFF PASS. Its parts took: the controller flow 40 s,
pytest 30 s (234 tests), the layout rules 0.1 s, colgroup's sign-off 36 s of benches, 5 s of DRC and
4 s of its planted fault, and altsen's 1850 s of benches and 227 s of planted faults. The 184.0 CPU-minutes are
under the 200 that a 2-core machine allows in CI's 120 minutes, but over the 170 that leaves room
for the next two issues, so `signoff/pending` lists them beside the replica bitline of a later
release (design notes, CI time, with each bench's time). Under `taskset -c 0,1`, as on a 2-core
machine, the same clone took 109 min 22 s of wall time, inside CI's 120 minutes, but 203 min 9 s of
user plus 1 min 29 s of system time, 204.6 CPU-minutes, over the 200; both configurations ended
SIGNOFF PASS there too. Before this release's changes to the benches, the same command in a clean
clone of acf9844 took 218.8 CPU-minutes on 8 cores.

"Extracted" is the whole macro on transistors with the drawn column group's extraction and the
controller's routed netlist, as CI judges it (the sign-off's table says "on the schematic" because
the array and the write drivers are not drawn). "Schematic" is the access bench with every block from
its schematic and its wire estimates (`make access-schematic` on 68e9c2f). "Model" is the
real-number model in Icarus with that corner's block figures, in the CI run. The datasheet,
[doc/datasheet.md](doc/datasheet.md), has the plots and the model's parameters.

| Row (limit) | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source |
|---|---|---|---|---|---|---|
| Read access (at most 3.0 ns; stretch 2.0 ns at tt) | 1.541 | 2.508 | 1.165 | 2.108 | 1.870 | extracted |
| Read access, schematic with wire estimates | 1.319 | 2.153 | 0.990 | 1.756 | 1.631 | schematic |
| Read access, model | 1.443 | 2.363 | 1.094 | 1.964 | 1.758 | model |
| Checkerboard, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Walking address in the input window, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Read disturb, cells changed (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Read SNM at 1.08 V, -40 C / 105 C (at least 100 mV) | 241 / 193 | 264 / 224 | 218 / 162 | 262 / 218 | 221 / 168 | schematic bitcell |
| Sense step overshoot, up and back down (at most 5%) | 0 | 0 | 0 | 0 | 0 | extracted |
| Sense offset sigma over cell current, 40 fixed seeds (at most 0.1) | | 0.0936 | | | | extracted |
| Power, alternating writes and reads (at most 2.0 mW) | 1.556 | | | | | extracted |
| Standby leakage a bit, worst idle pins (at most 10 nA) | | | 9.17 | | | extracted |
| Model against transistors on access (at most 10%) | 3.8 | | | | | model, extracted |
| Model, inverse checkerboard and March C-, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | model |
| Controller bench failures, RTL and routed netlist (0) | 0 | | | | | Icarus |
| Controller reset, outputs unknown (0) | 0 | | | | | Icarus |
| Controller flow violations (0) | 0 | | | | | OpenROAD |
| Controller setup / hold slack, worst of slow and fast and of CLK edges of 0.04 and 0.2 ns, inputs held 0.1 ns (at least 0 ns) | 0.0715 / 0.0445 | | | | | OpenSTA, routed |

Access is CLK's 50% to Q's 50% crossing into one sg13g2_dfrbp_1 D input and 20 fF of wire, worst
over nine reads: seven words of a walking address written and read back with every input valid only
from 0.5 ns before to 0.1 ns after CLK and taking the other value outside that window, CLK rising in
0.04 or 0.2 ns (10 to 90%), and two reads with the inputs held. Every read was right at every corner,
and no Q crossed 50% where it should hold. At the crossings ss, 1.08 V, 105 C and ff, 1.32 V, -40 C
access is 2.539 and 1.000 ns and the first Q change comes 2.114 and 0.864 ns after CLK, the worst
access and least output hold of all (`signoff sim signoff/altsen.toml access --corner ss_cold --at
temp=105` and `--corner ff_hot --at temp=-40`, commit defc926, extracted). Standby leakage is taken
with the pins in their worst idle state (A = 63, D = 15, WE = 1) and splits into the controller
1.261 uA, the bitcells 0.555 uA and the column circuits 0.532 uA. The controller's flow times setup
and hold at both ends of the CLK transition range: setup slacks of 0.0715 ns (slow) and 0.3376 ns
(fast) and hold slacks of 0.0445 and 0.0637 ns with the inputs held 0.1 ns after CLK; its bench made
1344 reads and 1344 writes in each of four runs. The drawn core measures 134.5 x 32.0 um (4307 um2)
with 302 fF of wiring (its extraction, design notes, Drawn core). It has zero DRC errors and an LVS
match, and shows zero violations of the kit rules LU.b and wide-line spacing (`layout/rules.py`).
The planted faults caught in the last CI run: the layout fault quad_gate_via by LVS, the logic fault
ctrl_lat_without_clk by controller_bench (5376 failures), the circuit fault bitcell_access_length by
sense_offset (0.211) and the circuit fault bitcell_pullup_gate by read_snm (0 to 29.3 mV).

![Drawn column group](doc/colgroup_layout.png)

## Two commands on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, KLayout and the sign-off command
`signoff`, a tool that the project needs and does not contain (`signoff help` tells what it checks).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`.

Run the macro at the typical corner. It builds the controller through the flow and the drawn core,
writes seven words and reads them back inside the input window, and prints the access time, the
wrong bits read and the timing chain's margins (4 min 54 s and 1.541 ns, extracted, in a fresh
clone of 68e9c2f on one core):

    make typical

Run every test. This is the command that `.ci/run` calls: it installs pytest and numpy with pip
where they are missing, runs the known-answer tests, measures the two kit rules on the drawn core,
then runs `signoff run` whole on `signoff/colgroup.toml` and `signoff/altsen.toml`:

    make check

`.ci/run` also installs make if it is missing, checks the tools above and prints `signoff/pending`.
Outside CI, `make access-mismatch` runs the access bench at ss_cold with 10 fixed mismatch seeds,
`make access-schematic` the access bench on the schematic at every corner, and `make datasheet`
draws the datasheet's plots from those runs.

## Files

- `spice/`: the leaf blocks bitcell, precharge, colmux4, csa, restore, wdrv (one subcircuit a file,
  each size with its reason), and the levels array.sp, colgroup.sp and altsen.sp.
- `layout/colgroup.py`: the drawn core from the kit's PCells (`make layout`), its picture
  (`layout/colgroup_png.py`, `make layout-png`), and `layout/rules.py`, the LU.b and wide-line
  spacing measurement.
- `rtl/altsen_ctrl.sv`: the controller with its kept timing chain and predecoders. `flow/ctrl_flow.sh`
  runs the kit's stock OpenROAD flow on it with the settings in `flow/orfs/`, `flow/ctrl_reports.py`
  reads its reports, and `flow/ctrl_spice.py` writes the routed netlist's SPICE level (`make ctrl`
  writes build/ctrl/); `flow/synth.tcl` is the Yosys-only netlist for comparison.
- `benches/`: plain ngspice decks. The whole-macro decks (access, checkerboard, power, leakage, and
  the model's transistor deck `model/decks/access.sp`) are written by `benches/make_decks.py` and
  committed; sa_offset, sa_step, snm and csa_op are
  hand-written and share the group fixture benches/group.sp; ctrl_chain.sp runs the controller alone.
  `benches/ctrl_sim/` is the controller's self-checking Icarus bench and reset test.
- `model/`: the real-number model (`altsen_model.sv`, its core and parameter modules and testbench),
  `characterise.py`, the `model` command bench that runs the block decks in `model/decks/` at a
  corner and then the model, and `typical.params`, the typical parameters that ctrl_sim uses.
- `meas/`: Python measurements of access, offset and noise margin, with known-answer tests in
  `tests/`; `tests/cases/` holds the test inputs written here and `tests/faults/` the planted faults.
- `signoff/`: `altsen.toml` (the macro, kind models) and `colgroup.toml` (the drawn core, kind
  analog), each with an exact copy of its locked limits, and `pending`.
- `doc/datasheet.md` (the user guide, with plots in `doc/img/` from `doc/datasheet_plots.py`),
  `doc/design-notes.md` (each design failure met, its cause and fix) and `doc/design_review.rst`
  (the review findings, their fixes and the runs that cover them).
