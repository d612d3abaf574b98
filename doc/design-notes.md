# Design notes

## Measurements

Scripts in `meas/`, run from the project's root as `python3 -m meas.NAME`; each prints
`name = number` lines and exits non-zero on a missing file or column, an unparsed line, a value
that is not finite, or too little data. A figure that can't be measured is printed as `failed`,
never as a number. `meas/wrdata.py` is the shared reader of ngspice wrdata files (written with
`set wr_singlescale` and `set wr_vecnames`); names compare without `v()` and case, and a name that
matches no column is looked for as the last dot-separated part of one column, so the access bench's
`v(xmac.xcore.lat)` serves as `lat` and `v(xmac.xcore.wl5)` as `wl`.

- `meas.access`: for each read in the reads file, the CLK 50% rising edge at or after the listed
  time - 0.5 ns (and no later than the listed time + 0.5 ns, or the script fails: the reads file and
  the bench disagree); the read's window ends at the earlier of edge + 8 ns and the next rising edge;
  each bit's access is its last 50% crossing in the window; its level is sampled 0.1 ns before the
  window's end and must be the expected bit and outside 20..80% of vdd (a half level is a wrong bit).
  Any wrong bit, or no bit that moved, prints `access_ns = failed` (exit 0). The chain margins are
  taken per CLK cycle, only in cycles where WL rises (for LAT, where LAT rises too); a complete
  cycle in which WL or LAT does not fall, or PCHB does not fall, prints that margin as `failed`.
  Where the file has CSB or CS columns (all four of a kind), exactly one column must be selected at
  WL's 50% fall. An unselected column counts as closed from the last time its CSB rose through
  vdd - 0.3 V (its CS fell through 0.3 V) before that fall, and `csb_before_wl_ns` and
  `cs_before_wl_ns` are the least time from that closing to WL's rise (`..._before_wd_ns` to the
  first rise of WD or WDB). `se_rise_ns` is the slowest 10-90% rise of SE and `se_after_wl_ns` the
  least time from WL's 50% rise to SE's.
- `meas.offset`: the swept test current at which q crosses vdd/2, by linear interpolation; exactly
  one crossing, or it fails. The cell current is the last row's last column of its file, positive.
- `meas.snm`: largest squares between the butterfly's curves by the 45-degree rotation (Seevinck,
  List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells", 1987), taken exactly on the
  piecewise-linear data: each line y = x + c meets both decreasing curves once, and the square on
  that diagonal has side x1(c) - x2(c). The lobes are split at the metastable crossing. Lobe 1 is
  the state with qa high (half 1, the BL side: q high, a stored 1), lobe 2 with qb high. A cell with
  one stable state has no metastable crossing: the split is then the diagonal y = x, and the
  vanished lobe is printed as the zero or negative value that it measures.

Known-answer tests (`tests/test_meas_*.py`, pytest, about 13 s): synthetic waveforms whose crossings
lie exactly on chosen times (access to 1 ps, the worst bit first and last and the worst read first
and last, a glitch that returns, a half level, negative and failed chain margins); piecewise-linear
output curves with offsets of both signs and both output slopes; butterflies of clipped-linear
inverters of gain 4 solved by hand (450/450, 370/470, 470/370 mV, and -140/560 mV for a cell with
one stable state); and missing or garbled inputs that must exit non-zero.

`benches/snm.sp` (post script `meas.snm`): two `bitcell_half` with their loop opened on one swept
vin (0 to vdd, 1 mV steps), wordline on, both bitlines on the precharge block with PCHB high and
CLMPB low (the half-selected column: no csa draws from it, so its bitlines stay highest). Runs made
while writing it, on the schematic, with spice/bitcell.sp as first committed and a stand-in for
the precharge block (two 1.0/0.13 PMOS clamps from VDD, gates on CLMPB), since spice/precharge.sp
did not exist yet ("signoff sim" ran in a copy of the project with the stand-in as
spice/precharge.sp; the hand runs used the default options, and agree with it to 0.02 mV); the
figures were taken again with the real block in the CI run of 5ffe576 (README's table; worst
190.15 mV at fs, 1.08 V, 105 C). The stand-in runs:

| Run (benches/snm.sp, schematic, stand-in clamps) | read_snm_mv |
|---|---|
| tt, 1.2 V, 25 C (by hand) | 257.8 |
| tt, 1.08 V, -40 / 105 C (signoff sim) | 250.1 / 217.5 |
| ss, 1.08 V, -40 / 105 C (signoff sim) | 260.4 / 235.6 |
| ff, 1.08 V, -40 / 105 C (signoff sim) | 238.8 / 199.8 |
| sf, 1.08 V, -40 / 105 C (signoff sim) | 272.1 / 242.6 |
| fs, 1.08 V, -40 / 105 C (by hand and signoff sim) | 228.2 / 192.2 |

The two halves are equal, so both lobes are equal at every run. At fs, 1.08 V, 105 C the stand-in
holds BL at 0.95 V when vin = vdd (about 45 uA a half). With the stand-in's clamps 4 um and 1000 um
wide (at fs, 105 C, BL at 1.049 V and 1.080 V when vin = vdd) the same three hand runs gave 256.1
and 255.6 mV (tt), 189.9 and 189.2 mV (fs, 105 C), 226.7 and 226.2 mV (fs, -40 C): the margin hardly
depends on the clamp. A direct search for the largest square on the tt, 1.2 V and both fs runs'
curves gave the same lobes as meas.snm to 0.01 mV.

## Controller

The controller is `rtl/altsen_ctrl.sv`, and the benches run its routed netlist from the stock flow
(Controller flow, below). `make build/ctrl/altsen_ctrl.v` builds the Yosys netlist alone with
`flow/synth.tcl` (Yosys, read_slang; the kit cells that the RTL instantiates by name are read from
the typical Liberty as blackboxes and kept; abc maps only the column decoder and the data
inverters; hilomap for constants).
`flow/ctrl_spice.py` writes a gate netlist as `.subckt altsen_ctrl`, each instance in the port order
of the kit's own `.subckt` line, and `make ctrl` gives it the routed netlist to write
`build/ctrl/altsen_ctrl.sp`. The routed netlist of the current RTL has 94 cells, 536 transistors
(the generator's count over the kit's subcircuit bodies). The generator stops with a non-zero exit on a
cell not in the kit, a cell port unconnected or unknown, a constant on a pin, an assign joining two
ports, a port or net with nothing on it (or a net with one pin), or text it can't parse;
`tests/test_ctrl_spice.py` runs it on `tests/cases/ctrl_tiny.v`.

The chain is built from named kit cells with keep. dA is CLK through `sg13g2_dlygate4sd1_1`, dC is
dA through `dlygate4sd3_1` and dB is dC through `dlygate4sd2_1`, so dA < dC < dB at every corner.
act = CLK | dC rises with CLK and falls dC after CLK falls. The 11 input latches (`dlhq_1`) are
transparent while act is low. The outputs are:

| Output | Function | Gates | Load |
|---|---|---|---|
| WL[r] | dA & (A[5:2] == r) | predecoders of A[3:2] and A[5:4] (`nor2_1`, `nor2b_1`, `and2_1`), one `nand2_1` a row, then with wlenb (`inv_8`, shared) one `nor2_2` a row | 16 access gate pairs and 8 fF |
| CS[c] | A[1:0] == c | decoder, `inv_1`, `inv_1` | 8 NMOS 2.0/0.13 and 14 fF |
| CSB[c] | A[1:0] != c | decoder, `inv_8` | 8 PMOS 32/0.13 and 14 fF, about 300 fF |
| PCHB | act | `nor2_1`, `inv_1`, `buf_4` | 16 precharge columns and 14 fF |
| CLMPB | act & WE | `nand2_1`, `inv_4` | 32 clamps 3.0/0.13 and 14 fF |
| SE | dA & !WE | wlenb, `nor2_2`, `buf_8` (`buf_16` before leakage attempt 4) | see below |
| LAT | CLK & dB & !WE | `nand3_1` (CLK on A), `inv_2` | 4 restore latches and 14 fF |
| WD[i], WDB[i] | dA & WE & !D[i], dA & WE & D[i] | wlenb, one `nor3_1` each | one write driver gate and 6 fF |

CS and CSB follow the latched address and not CLK. The unselected columns close as soon as the
address settles while CLK is low, so no column edge races WL or WD at the rising edge. The selected
column stays open through the precharge, and the data lines are precharged through it. At the
falling edge the latches open only at dC, after WL, SE and WD have fallen, so a new column can't
reach the row being closed.

A column is taken as closed once its CSB is above vdd - 0.3 V and its CS below 0.3 V, since a mux
PMOS still conducts at 50%. The access bench saves CSB0..3, CS0..3, WD0 and WDB0, and `meas.access`
prints csb_before_wl_ns, the time from the last unselected column's CSB reaching vdd - 0.3 V to
WL's 50% rise (the worst cycle), csb_before_wd_ns the same to the first 50% rise of WD0 or WDB0 in
the write cycles, and cs_before_wl_ns and cs_before_wd_ns for CS. A column is selected when its CSB
is below 50% at WL's fall, and exactly one must be. It also prints clk_to_wl_ns, se_rise_ns
(10-90%) and se_after_wl_ns (SE 50% less WL 50%). The worst CSB margin is in the windowed reads,
whose address arrives only 0.5 ns before CLK.

SE was slow because its load is about twice the 60 fF that its `nand2_1` and `inv_4` were sized
for. Per group it drives the csa enable (10/0.13 NMOS, whose drain X falls as SE rises, so its
Miller charge adds to the gate), the restore's SE inverter (2/1), its tail (1.5/0.5) and the SO/SOB
equaliser (2.0/0.13), and there is 14 fF of wire. The `inv_4` was also fed by a `nand2_1`, so its
input edge was slow too. SE now comes from wlenb through a `nor2_2` into `buf_16`, whose own first
stage gives the `inv_16` output stage a sharp edge. It still rises 0.07 to 0.16 ns after WL.
Leakage attempt 4 (Whole macro, below) put a `buf_8` in its place.

Standby leakage was cut by NOR gates on the outputs that are low in standby and on a fast path
(WL, WD, WDB), so that two or three off PMOS are stacked on every row but the addressed one, and
by sizing the drivers whose edges are off the critical path (CS, CLMPB, PCHB, act) for leakage
rather than speed. CSB keeps an `inv_8`, because an `inv_4` left only 0.26 ns of CSB margin at tt
in the chain bench against 0.46 ns. The leakage bench now splits the supply of `altsen_core` into
the controller (VDDC), the bitcells (VDDA) and the column circuits (VDDP: precharge, mux, csa,
restore). The write drivers have no supply pin, so their leakage and the access devices' leakage
from the bitlines are counted under VDDP.

The windowed reads of the access bench hold their inputs until the CLK pin's 50% rise plus 0.1 ns
at the macro's pins. The bench's `buf_1` on each input and `buf_8` on CLK differ by -4.1 to +5.6 ps
(input less CLK, 50% to 50%, over every input edge, in hand runs of a development copy of
`benches/ctrl_chain.sp` with the first version of this controller at tt, ss_cold, ff_hot, sf_hot,
fs_cold and ff at 1.32 V, -40 C), so the junk edge is placed 6 ps earlier at
the source (`BUFFER_SKEW`). The hold at the pins is then 0.090 to 0.100 ns. Reads 8 and 9 return
opposite words.

Results, `signoff sim signoff/altsen.toml access` on commit 96049f9, schematic. The checkerboard at
tt on the same commit gave 0 errors and 0 flips (about 27 minutes).

| Figure (ns) | tt | ss_cold | ff_hot | sf_hot | fs_cold | ff, 1.32 V, -40 C |
|---|---:|---:|---:|---:|---:|---:|
| Read access (access_ns) | 1.607 | 2.696 | 1.628 | 2.192 | 2.152 | 1.125 |
| CLK to WL (clk_to_wl_ns) | 0.356 | 0.558 | 0.254 | 0.426 | 0.460 | 0.235 |
| LAT rise after WL (lat_after_wl_ns) | 0.600 | 0.808 | 0.514 | 0.802 | 0.671 | 0.410 |
| LAT fall before WL (lat_fall_before_wl_ns) | 0.217 | 0.353 | 0.157 | 0.277 | 0.278 | 0.145 |
| WL fall before PCHB (wl_fall_before_pchb_ns) | 0.513 | 0.703 | 0.429 | 0.675 | 0.589 | 0.344 |
| CSB closed before WL (csb_before_wl_ns) | 0.364 | 0.304 | 0.408 | 0.327 | 0.342 | 0.433 |
| CSB closed before WD (csb_before_wd_ns) | 3.115 | 2.720 | 3.294 | 2.887 | 2.948 | 3.399 |
| CS closed before WL (cs_before_wl_ns) | 0.443 | 0.377 | 0.471 | 0.381 | 0.445 | 0.493 |
| CS closed before WD (cs_before_wd_ns) | 3.100 | 2.671 | 3.278 | 2.818 | 2.941 | 3.390 |
| SE rise, 10-90% (se_rise_ns) | 0.095 | 0.123 | 0.075 | 0.109 | 0.116 | 0.065 |
| SE 50% after WL 50% (se_after_wl_ns) | 0.103 | 0.164 | 0.074 | 0.125 | 0.133 | 0.070 |
| read_errors | 0 | 0 | 0 | 0 | 0 | 0 |

Before these changes (commit 754f9ec's controller, the same deck with CSB, CS, WD and SE saved, the
figures taken by the current `meas.access`), CSB reached vdd - 0.3 V after WL rose: csb_before_wl_ns
was -0.371 (tt), -0.370 (ss_cold), -0.302 (sf_hot) and -0.275 (ff, 1.32 V, -40 C), and SE rose in
0.290, 0.395, 0.332 and 0.198 ns. Access was 1.701, 2.896, 2.089 and 1.179 ns, CLK to WL 0.372,
0.595, 0.468 and 0.248 ns.

Standby leakage at ff_hot (leakage bench, schematic, three supplies):

| Part | Before (754f9ec controller) | After (96049f9) |
|---|---:|---:|
| controller (uA) | 1.953 | 1.112 |
| bitcells (uA) | 0.769 | 0.769 |
| column circuits (uA) | 3.021 | 2.961 |
| leak_na_per_bit | 22.43 | 18.91 |

In a bench of the controller alone at ff_hot (inputs low, CLK low, one supply source per cell,
hand run), the 16 `inv_4` wordline drivers took 653 nA before and the 16 `nor2_2` now take about
100 nA. What is left is mostly the 11 latches (359 nA), the SE `buf_16` (164 nA) and the four CSB
`inv_8` (about 140 nA).

`benches/ctrl_chain.sp` runs the controller alone on the real gates of four column groups and
write drivers (wordlines and bitlines as capacitors), with the read's inputs changing 0.5 ns
before CLK. Hand runs with ngspice on commit 96049f9, schematic:

| figure (ns) | tt | ff_hot | sf_hot | fs_cold | ss_hot | ff_cold |
|---|---:|---:|---:|---:|---:|---:|
| wl_rise_ns | 0.351 | 0.250 | 0.421 | 0.458 | 0.552 | 0.232 |
| wd_rise_ns | 0.384 | 0.272 | 0.454 | 0.505 | 0.603 | 0.253 |
| lat_after_wl_ns | 0.568 | 0.491 | 0.763 | 0.630 | 0.884 | 0.391 |
| lat_fall_before_wl_ns | 0.217 | 0.158 | 0.277 | 0.278 | 0.345 | 0.146 |
| wl_fall_before_pchb_ns | 0.496 | 0.423 | 0.653 | 0.563 | 0.775 | 0.337 |
| wl_fall_before_pchb_w_ns | 0.498 | 0.424 | 0.655 | 0.566 | 0.777 | 0.338 |
| wd_fall_before_pchb_ns | 0.496 | 0.422 | 0.653 | 0.564 | 0.775 | 0.336 |
| se_fall_before_pchb_ns | 0.415 | 0.362 | 0.554 | 0.459 | 0.651 | 0.280 |
| wl_fall_before_open_ns | 0.400 | 0.354 | 0.516 | 0.449 | 0.618 | 0.273 |
| hold_ns | 0.132 | 0.098 | 0.174 | 0.165 | 0.211 | 0.090 |
| pchb_rise_before_wl_ns | 0.149 | 0.101 | 0.172 | 0.204 | 0.238 | 0.096 |
| se_after_wl_ns | 0.090 | 0.066 | 0.111 | 0.117 | 0.136 | 0.062 |
| se_rise_ns | 0.087 | 0.069 | 0.093 | 0.105 | 0.125 | 0.060 |
| csb1_before_wl_ns | 0.458 | 0.477 | 0.451 | 0.445 | 0.413 | 0.493 |
| cs1_before_wl_ns | 0.523 | 0.528 | 0.476 | 0.532 | 0.479 | 0.542 |

ss_hot is ss at 1.08 V, 105 C and ff_cold ff at 1.32 V, -40 C. The ss_cold run stopped in its
initial operating point (timestep too small) and has no figures. The access bench covers ss_cold.

Design failures:
- First cut: c0 = CLK through `sg13g2_buf_4`, and WL = `inv_4`(`nand3_1`(wlen, two predecoded
  pairs)). CLK to WL was 0.49 ns at tt (budget 0.35 ns). Cause: 74 ps in the CLK buffer on every
  path, and the nand3_1 giving the inv_4 a slow edge. Fix: the chain starts at the CLK pin.
- Second cut: CS = !act | dec, so every column opened during the precharge and the unselected ones
  closed only after CLK rose, through a `buf_4` into about 300 fF of mux gates (the load was
  estimated at 40 fF). CSB reached vdd - 0.3 V 0.28 to 0.37 ns after WL rose at every corner run,
  so WD dragged the half-selected bitlines in a write. Fix: CS from the latched address alone.
- Yosys (read_slang) writes the module header as A, CLK, D, LAT, WE, ...: the generator imposes the
  macro's order for altsen_ctrl and fails if the ports differ from it.
- sf_hot access went from 2.089 to 2.189 ns with the first version of these changes (the other
  corners got faster). Four runs at sf_hot, each putting back one old part (the SE driver, CS gated
  by act, the nand2 and inv_4 wordline drivers, the nand3 and inv_2 write-data drivers), gave 2.170,
  2.232, 2.227 and 2.200 ns, so no one part is the cause. The slow bits are the ones that fall, and
  before the change the rising ones were slow, so the balance of the restore's output B near the
  next inverter's threshold after LAT opens has moved. That settling is the restore's own open item.

Open:
- CLK to WL is 0.356 ns at tt against the 0.35 ns typical budget.
- The controller's standby leakage is within its share, but the macro still misses 10 nA a bit,
  mostly on the column circuits (about 3 uA).
- Yosys maps on the typical Liberty only; the chain's order is not timed by STA (R4): only these
  transistor runs show it.

Summary of the controller's logic, as in `rtl/altsen_ctrl.sv`:

```
No reset pin: while CLK is low the input latches are transparent and every output is a function
of CLK and the latched inputs, so every output is defined after the first CLK-low phase.

Phases come from CLK through kit cells instantiated by name and kept through synthesis:
  dA = CLK through dlygate4sd1_1, dC = dA through dlygate4sd3_1, dB = dC through dlygate4sd2_1
  act   = CLK | dC             PCHB = act, latch gate = !act
  WL[r] = dA & (Al[5:2] == r)  SE = dA & !WEl, WD/WDB = dA & WEl & (!Dl / Dl)
  LAT   = CLK & dB & !WEl      rises after WL, falls first when CLK falls
  CS[c] = (Al[1:0] == c)       from the latched address alone, CSB = !CS
  CLMPB = act & WEl
Order when CLK rises: latches close and PCHB rises, then WL, SE, WD/WDB (dA), then LAT (dB).
Order when CLK falls: LAT, then WL, SE, WD/WDB, then PCHB falls and the latches open (dC).
```

The top level `spice/altsen.sp`:

```
A level: included by decks after the blocks, the array and colgroup levels and the controller's
generated gate netlist (build/ctrl/altsen_ctrl.sp); never listed as a cell.
Word w = 4r + c, row r = A[5:2], column c = A[1:0]; bit i lives in group i, columns 4i..4i+3.
altsen_core has three supply pins, the controller's (VDDC), the bitcells' (VDDA) and the column
circuits' (VDDP: precharge, mux, csa, restore), so that the leakage bench can measure them apart;
altsen ties them to the one supply VDD. The write drivers have no supply pin; their leakage, and the
bitcells' access-device leakage from the bitlines, flow through the precharge from VDDP.
Estimated wire loads of the top level (no layout yet), each with its basis:
 PCHB, CLMPB, SE, LAT: run across the four groups, about 70 um of Metal3 at about 0.2 fF/um: 14 fF;
 CS0..3, CSB0..3: the same run, 14 fF each;
 WD/WDB: from the controller's edge to the group's write driver, about 30 um: 6 fF each;
 WL: the wire along the row is in the array level; the driver's side adds nothing here.
```

## Controller flow

`make ctrl` takes `rtl/altsen_ctrl.sv` through the stock OpenROAD flow in `$FLOW_HOME` with
`flow/ctrl_flow.sh build/ctrl/flow`. The script runs the stages synth, floorplan, place, cts, route
and finish on one thread each with the design configuration in `flow/orfs/`, and prints each stage
with its time, the flow's own time for every step, the physical-only cells and the figures that
`flow/ctrl_reports.py` reads from the final reports. The routed netlist, its SPEF and the SDF at the
slow and fast corners are then copied to `build/ctrl/`, and `flow/ctrl_spice.py` writes the routed
netlist as `build/ctrl/altsen_ctrl.sp`, with each net's total wire capacitance from the SPEF as one
capacitor to VSS. Wire resistance is left out. Every whole-macro deck includes this file, so the
benches now run the routed controller. The Yosys netlist alone is still made by
`make build/ctrl/altsen_ctrl.v`.

The command bench `ctrl_flow` runs the same script in its own folder. You run it with
`signoff sim signoff/altsen.toml ctrl_flow --out DIR`. It prints the figures of the rows
controller_routed, controller_setup and controller_hold:

| Figure | Meaning |
|---|---|
| violations | Detailed-route DRC violations after the last iteration plus nets with antenna violations |
| setup_slack_ns | Worst setup slack over the slow and fast corners |
| hold_slack_ns | Worst hold slack over the slow and fast corners |

For a latch whose data borrows time, the figure is the borrow left (maximum less actual borrow)
rather than the zero slack that OpenSTA prints. The script exits non-zero when a stage fails, when a
report is missing, or when one of the four timing sections (slow and fast, setup and hold) is
missing or can't be parsed. `tests/test_ctrl_reports.py` checks the reader on trimmed reports, and
`tests/test_ctrl_flow.py` runs the script on a stand-in flow (`tests/cases/ctrl_flow_stub`) with a
failing stage and with a missing report.

### Settings

The settings in `flow/orfs/config.mk` that differ from the stock flow:

| Setting | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty | The stock flow repairs one corner only. |
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog. |
| CORE_UTILIZATION | 30 | At 50 the core is 47.5 um wide, and the platform's power grid stops with PDN-0185 because its TopMetal1 straps need more width. |
| PLACE_DENSITY | 0.60 | A denser placement shortened wlenb but moved CS closer to WL (see below). |
| PRE_FLOORPLAN_TCL | `keep.tcl` | The chain and the output drivers, every cell that the RTL names except the input latches, are marked do not touch with every net on their pins. The resizer stops with RSZ-3006 if it may buffer a net into such a cell, so their input nets are kept too. |
| PRE_CTS_TCL | `no_tree.tcl` | CTS skips CLK and no clock tree is built. CLK feeds the chain directly, and the chain's gates already drive the latches and outputs at the sizes that the transistor benches were run with. |
| DONT_BUFFER_PORTS | 1 | Every input goes to one latch and every output comes from a kept driver, so port buffers would only add delay. |
| HOLD_SLACK_MARGIN | 0.05 ns | Hold is repaired a little past zero. |
| MAKE_TRACKS | 0.48 um by 0.42 um on Metal1 to Metal5 | The platform's tracks miss the cells' grid. |
| FASTROUTE_TCL | layer adjustment 0.3 on the signal layers | With the tracks above, the sign-off tool's notes on this kit give a third of the routing time. |
| FILL_CELLS | `sg13g2_fill_1`, `sg13g2_fill_2` | No decap cells, which break routing rules beside some cells. |
| POST_FINAL_REPORT_TCL | `corners.tcl` | Writes the per-corner report that the bench reads, the SDF at both corners and the list of physical-only cells. |

Because no tree is built, the kit notes on the clock tree (CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE and
the port budgets that follow a tree) do not apply. CTS logs CTS-0042 (root net CLK skipped) and
finds no clock net.

`flow/orfs/constraint.sdc` gives CLK an 8 ns period from a `buf_8` and treats it as propagated, so
the kept chain's delays count from the first step. Inputs come from a `buf_1` and change at the
falling edge, up to 3.5 ns after it. Every output carries its load from the array (20 fF on WL,
300 fF on CSB, 130 fF on SE) and must settle within 4.0 ns of CLK. Data checks require each
unselected column to close before a wordline or write-data line opens, and each decoded input to
settle before the chain opens its gate. Every check captured by CLK is made single-cycle, since
OpenSTA would otherwise time it one cycle late. The derate is 0.95 early and 1.05 late at both
corners. Note that OpenRCX extracts one RC corner, which both Liberty corners share.

### Results

Run on commit 15017c1 (the flow files of fb8e360) with `rm -rf build; make all`, which took
81 s, and again by `signoff sim signoff/altsen.toml ctrl_flow --out /tmp/h-flow/flow`. Both runs
gave the same layout (equal hashes of every odb from 1_synth on) and the same figures, and so did
`rm -rf build; make all` (72 s) and the bench (`/tmp/h-flow/merged/flow`) on commit d4819c6. Timing
is the flow's STA on its own extraction of the routed layout.

| Figure | Slow | Fast |
|---|---:|---:|
| Worst setup slack (ns) | 0.0631 | 0.3304 |
| Worst setup endpoint | `g_wl[11].u_d` (row decode before wlenb) | `g_wl[11].u_d` |
| Worst hold slack (ns) | 2.8878 | 3.5376 |
| Worst hold endpoint | latch `g_la[3].u_l` | latch `g_la[3].u_l` |

Routing has 0 DRC violations, 0 antenna nets and 0 antenna pins, so violations = 0 and all three
rows are met.

| Stage | `make all` (s) | `signoff sim` (s) |
|---|---:|---:|
| synth | 6 | 4 |
| floorplan | 9 | 7 |
| place | 12 | 8 |
| cts | 8 | 6 |
| route | 27 | 18 |
| finish | 14 | 12 |
| whole flow | 76 | 55 |

The routed controller contains 101 cells and 576 transistors, against 92 and 540 from Yosys. All
50 kept cells are as drawn in the RTL. The flow added 9 buffers on the latched row address
Al[5:2] (5 in timing-driven placement, 4 by repair_timing after global routing) and mapped and sized
the decoders afresh. The core is 61 um square (3716 um2) in a 97.2 um die, 33% filled with 1228 um2
of cells, and the nets carry 300.4 fF of wire, the most on wlenb (26.8 fF) and the latch gate lg
(13.8 fF). The fill is 668 `sg13g2_fill_2` and 35 `sg13g2_fill_1`.

Leakage attempt 4 (Whole macro, below) changed the RTL: the row decoder is now two kept 2-to-4
predecoders and one kept `nand2_1` a row, and SE's driver is a `buf_8`. `make ctrl` on that RTL
(49 s) gave 0 violations, a worst setup slack of 0.0572 ns (slow) and 0.3287 ns (fast), both at a
row's `g_wl[r].u_d` data check, and a worst hold slack of 2.8824 ns (slow) and 3.5362 ns (fast) at
the latch `g_ld[1].u_l`. The routed netlist has 94 cells and 536 transistors and the flow added no
buffers; its nets carry 272.2 fF of wire.

### Whole macro with the routed controller

`signoff sim signoff/altsen.toml access --corner C --out /tmp/h-flow/access_C`, extracted core, on
commit 15017c1. The Yosys column is the CI run of d2990ec with the Yosys netlist and the extracted
core, and only the controller differs between the two. After main was merged again (commit d4819c6,
with the leakage bench's new standby window and the bitcell pull-up at L 0.25), the same layout
came out of the flow and the benches were run once more (`/tmp/h-flow/merged/access_C`).

| Corner | Access, routed (ns) | Access, Yosys (ns) | Change (ps) | Read errors, routed | CLK to WL, routed (ns) | Access, routed, d4819c6 (ns) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 2.148 | 2.119 | +29 | 0 | 0.384 | 2.147 |
| ss_cold | 3.693 | 3.638 | +55 | 0 | 0.617 | 3.692 |
| ff_hot | 1.616 | 1.597 | +19 | 0 | 0.273 | 1.616 |
| sf_hot | **3.006** | 2.969 | +37 | 0 | 0.465 | **3.006** |
| fs_cold | 2.673 | 2.633 | +40 | 0 | 0.502 | 2.672 |

Every read was right at every corner in both sets of runs. The routed controller moves sf_hot over
the 3.0 ns limit by 6 ps, beside the ss_cold miss that was already open. The same bench with the
Yosys netlist in a copy of the tree (`/tmp/h-flow/yosys_access_sf_hot`, commit 15017c1, extracted
core) gave 2.9685 ns, as in CI, with CLK to WL at 0.4288 ns. The routed netlist's 36 ps of extra
CLK to WL thus accounts for the whole change, and most of it is the wire on wlenb, the `inv_8` that
gates all 16 wordlines. At sf_hot the unselected columns still close before WL, by 0.365 ns on CSB
and 0.318 ns on CS (0.365 and 0.336 ns with the Yosys netlist).

Standby leakage at ff_hot (`signoff sim signoff/altsen.toml leakage --corner ff_hot`, extracted
core), with the routed controller in `/tmp/h-flow/leak` (15017c1) and `/tmp/h-flow/merged/leak`
(d4819c6). The Yosys columns are the CI run of d2990ec and attempt 3b of the leakage notes below,
each on the same bench as the routed run beside it.

| Part | Routed, 15017c1 (uA) | Yosys, d2990ec (uA) | Routed, d4819c6 (uA) | Yosys, attempt 3b (uA) |
|---|---:|---:|---:|---:|
| Controller | 1.276 | 1.113 | 1.372 | 1.209 |
| Bitcells | 0.769 | 0.769 | 0.555 | 0.555 |
| Column circuits | 1.400 | 1.400 | 0.711 | 0.711 |
| leak_na_per_bit | 13.46 | 12.82 | **10.30** | 9.66 |

The routed controller leaks 0.163 uA more on both benches, so standby_leakage, which attempt 3b
had met with the Yosys netlist, is missed again by 0.30 nA a bit. By the typical Liberty's leakage
figures two thirds of the increase are the 9 added buffers and the rest the flow's larger decoder
gates (`nor2b_2`, `nor2_2`).

### Failures met

- Read access at sf_hot is 3.006 ns against 3.0 with the routed controller. Cause: extracted wire,
  mostly 26.8 fF on wlenb, delays CLK to WL by 36 ps. One attempt: PLACE_DENSITY 0.85
  (`/tmp/h-flow/dense`) cut wlenb to 18.3 fF, kept 0 violations and raised the setup slack to
  0.0847 ns, but access at sf_hot was still 3.0008 ns and the column margins before WL shrank
  (CS 0.298 ns against 0.318 ns, CSB 0.350 ns against 0.365 ns,
  `/tmp/h-flow/dense_access_sf_hot`), so it was not kept. A stronger wlenb driver, or a floorplan
  that places wlenb among the wordline gates, would be the next step, and both change the
  controller itself.
- CORE_UTILIZATION 50 stopped in the floorplan with PDN-0185, since the core was too narrow for the
  platform's TopMetal1 straps. Fix: 30 is kept.
- Standby leakage at ff_hot was 10.30 nA a bit against 10 with the routed controller on d4819c6
  (fixed by leakage attempt 4: a predecoded row decoder and SE's `buf_8`, 9.43 nA a bit).
  Cause: the buffers and larger gates that the flow adds to the decoders for setup at the row
  decoders' data checks. With timing-driven placement off (GPL_TIMING_DRIVEN 0,
  `/tmp/h-flow/notd`) the flow added 10 buffers instead of 9 (setup slack 0.0892 ns), so that
  does not help and was not kept. With the repair after global routing skipped
  (SKIP_INCREMENTAL_REPAIR 1, `/tmp/h-flow/noinc`, checked on a copy of c52b31e in
  `/tmp/h-flow/noinc_leak` and `/tmp/h-flow/noinc_access_sf_hot`) the flow added 5 buffers, the
  setup slack fell to 0.0405 ns, the controller leaked 1.328 uA and the macro 10.13 nA a bit, and
  access at sf_hot was 3.0059 ns. That still misses, with less setup margin, so it was not kept
  either. A row decoder with less fanout on each latch (predecoded address pairs) would likely
  need fewer buffers, and that changes the controller's RTL.
- After global routing repair_timing reported a setup slack of -0.017 ns at `g_wl[7].u_d` that it
  could not repair (RSZ-0062). On the extracted SPEF of the routed layout the final STA gives
  +0.0631 ns, which the bench judges. The two differ by 80 ps, so the margin is thin.

## Controller bench

The controller's logic is simulated in Icarus by the command bench ctrl_sim
(`benches/ctrl_sim/run.py`). Its testbench, `benches/ctrl_sim/ctrl_tb.sv`, clocks the controller
at 8 ns into the core model `model/altsen_core_model.sv`, and every kit cell runs on the kit's own
Verilog model. The core model takes `model/typical.params`, which holds the model bench's tt figures
on the extracted core, typed in by hand. Build the controller first, then run the bench:

    make ctrl
    signoff sim signoff/altsen.toml ctrl_sim --out RUN_FOLDER

### Runs

The bench makes four runs, and each row figure is the sum over them.

| Run | Design | Delays |
|---|---|---|
| rtl | `rtl/altsen_ctrl.sv`, column decoder behavioural | typical SDF of the cells that the RTL names |
| gates_typical | routed netlist `build/ctrl/altsen_ctrl_routed.v` | OpenSTA on the typical Liberty with the flow's SPEF and constraints |
| gates_slow | routed netlist | the flow's slow SDF, maximum delays |
| gates_fast | routed netlist | the flow's fast SDF, minimum delays |

The core model keeps its typical parameters in every run, so the slow and fast runs check the
controller's order and protocol at those corners but say nothing about read access there.

Each run writes and reads the checkerboard with the inputs changed at the falling edge, then the
inverse checkerboard, then the walking-address words, then March C-. In the inverse checkerboard
and March C- the inputs are valid only from 0.5 ns before the rising edge to 0.1 ns after it, and
are then replaced by their complements. Reads and writes follow each other back to back, 1344 of
each a run.

### Checks

| Check | Counts as |
|---|---|
| Q, taken 0.01 ns before the next rising edge, differs from the word last written | wrong read bit |
| A WL high while PCHB is low | protocol error |
| Two wordlines high | protocol error |
| SE high during a write | protocol error |
| LAT high while a WL falls | protocol error |
| WD or WDB high during a read | protocol error |
| CS and CSB of a column not complementary when a WL rises | protocol error |
| An output that goes X or Z after the first CLK-low phase | protocol error |

ctrl_sim.failures is the wrong read bits plus the protocol errors. For ctrl_sim.reset_unknowns,
every latch starts at X (Icarus starts the kit's latch primitives unknown), CLK is held low for
the first half period, and the output bits (36 of them) that are still X or Z 0.01 ns before the
first rising edge are counted. Both rows allow none.

The bench exits non-zero and prints no figure when the netlist, its SPEF or SDF is missing, when
OpenSTA reports an error or a warning, when Icarus fails to compile, when an annotation gives any
SDF error or warning, when a result line is missing or garbled, or when WL rises with CLK (the
delays were not applied).

Icarus reads an SDF instance such as `g_wl\[8\]\.u_d` as a path through a scope `g_wl[8]`, which
the flat netlist lacks. The bench therefore writes the netlist and its SDF with plain names
(`g_wl_8__u_d`) and annotates the whole file, interconnect delays included (`-ginterconnect`). The
timing checks and operating conditions are dropped from it, because Icarus warns about every timing
check and takes OpenSTA's empty typical voltage for a missing delay. The flow's SDF holds only
minimum and maximum values (up to 17 ps apart at slow), so the slow run takes the maximum and the
fast run the minimum. In the RTL run each
cell that the RTL names gets its own SDF at its generate-block path, and the cells that synthesis
or the resizer added are absent.

### Hold of the inputs

The kit's `sg13g2_dlhq_1` model gives its hold as a `$setuphold` with delayed signals, which
Icarus does not run. In Icarus the latch therefore follows D until GATE falls at its own pin, with
no hold of its own, and an input that changes 0.1 ns after CLK races the latch gate lg. The worst
latch of each run, from the SDF of the run below:

| Delays | lg falls at the latch (ns after CLK) | Input reaches D (ns) | Margin (ns) |
|---|---|---|---|
| typical | 0.076 | 0.111 | 0.035 |
| slow | 0.111 | 0.118 | 0.007 |
| fast | 0.046 | 0.107 | 0.061 |

Note that the slow margin is only 7 ps. The Liberty gives the latch a negative hold at every corner
(-0.042 ns for a falling D at slow), so the transistor circuit should have more margin than this.
The access bench is the place to measure it.

### Results

The run of `signoff sim signoff/altsen.toml ctrl_sim` in `/tmp/h-ctrlsim/sim`, with the routed
netlist that `make ctrl` built from the RTL as merged from the flow branch. The delays come from the
routed controller's layout (SPEF and SDF), and the core is the model at its typical parameters.

| Run | CLK rise to WL, SE, LAT (ns) | CLK fall to LAT, WL, PCHB (ns) | Wrong bits | Protocol errors | Reset unknowns |
|---|---|---|---|---|---|
| rtl | 0.410, 0.490, 0.980 | 0.090, 0.360, 0.840 | 0 | 0 | 0 |
| gates_typical | 0.444, 0.505, 0.990 | 0.097, 0.394, 0.852 | 0 | 0 | 0 |
| gates_slow | 0.686, 0.799, 1.554 | 0.171, 0.626, 1.374 | 0 | 0 | 0 |
| gates_fast | 0.289, 0.321, 0.657 | 0.065, 0.259, 0.568 | 0 | 0 | 0 |

It printed failures = 0 and reset_unknowns = 0, and both controller_bench and controller_reset were
met. The planted fault `tests/faults/ctrl_lat_without_clk.patch` (pin A of u_latn on dB in place of
CLK) was caught by `signoff run signoff/altsen.toml --only faults` (logs in `/tmp/h-ctrlsim/faults`)
with failures = 5376, which is 1344 protocol errors (LAT high while a WL falls) in each run.

### Failure met

The first gate run at tt failed with 3352 failures, and the RTL run with 2482 (run folder
`/tmp/h-ctrlsim/try3`). In the windowed passes SE rose during writes and CS and CSB were not
complementary when a WL rose. The bench's own SDF script had given every input, CLK included, a
0.1 ns edge and its own load estimates, so lg fell 0.113 ns after CLK and the input latches took
the change at 0.1 ns. The typical SDF is now written with the flow's own constraints
(`flow/orfs/constraint.sdc`, CLK from a `buf_8` and the inputs from a `buf_1`) and the flow's SPEF,
as the flow's slow and fast SDF are, and lg falls 0.076 ns after CLK. The margin depends on the CLK
edge, so a slower CLK driver than the flow's can make this bench fail again.

## Model

`model/altsen_model.sv` is a real-number model of the macro in SystemVerilog: the controller's
edges as delays from CLK (`model/altsen_model.sv`), the array and the sensing path
(`model/altsen_core_model.sv`), and its 16 parameters in `model/altsen_params.sv`, read from a file
at run time. A read starts when the later of WL and SE rises on a precharged, clamped column. The
sensing path settles as SO - SOB = v_s (1 - exp(-t / tau)) with v_s = r_t i_cell (1 - n_sigma
offset_sigma), the offset taken against the signal. The restore's first stage does not regenerate,
so its output B moves at a rate set by SO - SOB, and the restore decides when the integral
v_s (t - tau (1 - exp(-t / tau))) reaches w_need. Q follows the decision by t_out (rising or
falling), or LAT's rise by t_lat_q, whichever is later. Read access is therefore

    max(t_clk_wl, t_clk_se) + t_sense + t_out,   or   t_clk_lat + t_lat_q when that is later.

A reversed signal (offset over the cell current) reads the wrong value, and a decision after LAT
has closed leaves Q unknown, so the model can fail.

The command bench `model` (`model/characterise.py`) takes every parameter from block decks in
`model/decks/`, simulated on the sign-off netlist of the corner (the drawn core's extraction):

| Parameter | Deck | Taken as |
|---|---|---|
| t_clk_wl, t_clk_se, t_clk_lat, t_clk_lat_fall, t_clk_wl_fall, t_clk_pchb_fall | chain.sp, the whole macro | CLK pin 50% to each control line's 50% crossing, second of two reads |
| i_cell | cell.sp, one group | the open cell's current at its column's own VSS source |
| r_t, tau | sense.sp, one group with a test current of i_cell | settled SO - SOB over i_cell, and its 63% time, in the read of 0 |
| w_need, t_out_fall | sense.sp | SO - SOB integrated from SE until B crosses mid-supply, then B to Q |
| t_lat_q_rise, t_lat_q_fall | sense.sp, LAT opened 2.7 ns late | LAT to Q |
| offset_sigma | offset.sp, 40 fixed seeds | sigma of the test current at which Q switches, over i_cell |

It writes two parameter files, runs the access testbench with n_sigma = 0 and the inverse
checkerboard and March C- over all 64 words with n_sigma = 3, and prints pattern_errors. At tt it
also runs the whole-macro access deck once on transistors and prints access_error_pct. The
parameters never come from that run. Short tests (`tests/test_model.py`) check the access of round
parameters against the equation worked by hand, errors from an offset over the signal and from a
decision after LAT, a missing or garbled parameter file, and the sense figures of synthetic
waveforms.

Results in the CI run of 0d14b71 (extracted core, routed controller). The transistor column is
the access bench of the same run, the schematic column `make access-schematic` on 0d14b71:

| Corner | Model access (ns) | With a 3-sigma offset (ns) | Extracted (ns) | Schematic (ns) | Model less extracted | Pattern errors |
|---|---:|---:|---:|---:|---:|---:|
| tt | 1.439 | 1.541 | 1.489 | 1.287 | -3.3% | 0 |
| ss_cold | 2.383 | 2.530 | 2.469 | 2.102 | -3.5% | 0 |
| ff_hot | 1.094 | 1.248 | 1.132 | 0.981 | -3.3% | 0 |
| sf_hot | 1.963 | 2.275 | 2.039 | 1.726 | -3.7% | 0 |
| fs_cold | 1.767 | 1.845 | 1.821 | 1.586 | -3.0% | 0 |

At tt the bench's own transistor run gave 1.4885 ns and access_error_pct = 3.325. The model reads
a little early at every corner, by 38 to 86 ps; where the difference arises was not traced.

Design failures met, each with its cause and fix:
- The sense deck ended at 40 ns, 0.9 ns after its last LAT edge, and at ss_cold Q had not yet
  risen (the bench stopped with an error). The deck now runs to 44 ns.
- With v_need, a fixed SO - SOB at which the restore decides, and r_t and tau averaged over a read
  of 0 and a read of 1, the model read 1536 wrong bits at ss_cold and at sf_hot with a 3-sigma
  offset. Transistors disagreed: the sense deck at ss_cold with its test current cut to 0.778 of
  i_cell (a 3-sigma offset there) decided 1.642 ns after SE against 1.464 ns at full current, with
  SO - SOB at 18.1 mV against v_need = 21.3 mV. At sf_hot, with 0.58 of i_cell, it decided after
  1.287 ns against 1.069 ns with 12.7 mV. The restore integrates its input, so the decision now
  uses w_need, and the reads' swings differ by the path's systematic offset (32.7 and 24.3 mV at
  ss_cold), so r_t and tau come from the read of 0, the only read that must move B. The model then
  gives 1.55 ns (ss_cold) and 1.38 ns (sf_hot) for those two cut reads (hand runs in
  `/tmp/me/s3` and `/tmp/me/s3h`, with the corners' netlists of the model bench).
- With the cells left to the operating point, the chain deck stopped at ss_cold (timestep too small
  at 3.6 ns) once the bitcell's pull-up became 0.15/0.25. The bench now starts the cells in a
  checkerboard.
- At ff_hot one offset sample did not switch within the sweep of +-20 uA. The sweep is now +-60 uA
  in 0.5 uA steps, so that a sample takes about as long as before. Interpolating between steps errs
  by at most 0.25 uA, against an offset sigma of about 2.5 uA at ss_cold.

## Bitcell

`spice/bitcell.sp` is two equal halves, an inverter with its access device each, so that the
noise-margin bench opens the loop on the very devices that the array uses. Node q faces BL, and a
stored 1 is q high; reading a 1, qb is low and the cell sinks current from BLB. Every device is at
minimum L (0.13 um), because in this kit Vth falls as L grows and a longer L would leak more (R7).
Junction areas: each access device shares its bitline contact with the cell above or below, so the
bitline diffusion is half a contacted region (0.17 um long) a cell; the inner diffusion between
access and pull-down devices is shared, uncontacted (0.20 um long), and split between them. Read
current with the bitlines 40 mV below VDD (hand runs, schematic): 61 uA at tt, 33 uA at ss_cold,
50 uA at fs_cold, 86 uA at ff_hot.

Failure met in the CI run of 0d14b71: the planted fault bitcell_pullup_gate (each pull-up's gate on
its own drain) was not caught. Its butterflies at tt, ss_cold 105 C and ff_hot -40 C crossed five
times, and `meas.snm` stopped with "not a butterfly of two lobes", so read_snm had no value there and
the row errored instead of failing. Cause: with a gain near one in each half the two curves nearly
coincide, and along the diagonals they part by at most 0.42 mV between five crossings (three
stable states, two metastable). Fix: `meas.snm` now measures such a butterfly. The data states are
the outermost two stable crossings, and each lobe is the one beside its data state, bounded by the
nearest metastable crossing; it prints a note when the curves cross more than three times. On that
run's curves the faulty cell then gives 0.32 mV at tt, -40 C and at most 29.3 mV anywhere, and
the good cell's ten margins of the same run are unchanged. The known-answer test uses the tt,
-40 C butterfly as `tests/cases/snm_five_crossings.txt`.
## Sensing path

Blocks: `spice/precharge.sp`, `spice/colmux4.sp`, `spice/csa.sp`, `spice/restore.sp`; benches
`benches/csa_op.sp` (development), `benches/sa_step.sp` (sense_stability), `benches/sa_offset.sp`
(sense_offset). Every figure below is from the schematic (no layout), from hand runs of these decks
in the worker's folder with the kit's corner sections, unless a line names `signoff sim`.

How it works. The clamps (a triode PMOS each, gate at 0 V) feed the selected column through the
mux's PMOS into the csa. The csa is the four-PMOS cross-coupled conveyor of "A 1.26 ns access time
current-mode sense amplifier design for SRAMs" (sections 2.1 and 2.2) in PMOS: DL and DLB stay at
nearly one voltage, so a cell's current flows into the csa rather than into its clamp, and SO-SOB is
the current difference over gm(M3). The loop gain is set by bleed diodes M5/M6 from DL/DLB into
SO/SOB (W5/W1 = 0.07), with W3 = W1 + W5 so that each side runs at one current density and the gain
is a width and current ratio, 1/(1 + 2 W5/W1), in any inversion (R2). The restore is an NMOS pair on
SO/SOB with PMOS diode and cross-coupled loads (k = 0.7, gain about 9, below regeneration), a second
stage into one node B, a transmission-gate latch on LAT and an output buffer. The tables below
describe the first cut; "Second cut" further down gives what changed and why.

Column circuits. While PCHB is low the bitlines are precharged and equalised to VDD, and a
written line comes back from 0 V. While CLMPB is low two PMOS clamps hold the lines near VDD and
feed the cell current and the csa's bias through the mux; they are off (CLMPB high) while writing.
A clamp is a triode PMOS with its gate at 0 V, so its resistance (about 2.5 kohm um at 30 mV, a hand
run of one device) hardly moves with the corner while the csa's bias does: the drop grows at the
fast corners (about 0.1 V at tt, 0.17 V at ff_hot), and the bitlines read lower there. The mux
opens all four columns during precharge and only the selected one after. Reading, the lines sit
near VDD, where the mux's NMOS is off and its PMOS alone carries the current; writing, the NMOS
passes the write driver's low. WD high pulls DL low (writes a 0) and WDB high pulls DLB low (writes
a 1), while the precharge and the mux hold the other line high.

Operating point, benches/csa_op.sp (read of a 1 on column 0, row 0):

| | ss_cold | fs_cold | tt | ff_hot | sf_hot |
|---|---|---|---|---|---|
| cell read current (uA) | 33.1 | 49.3 | 60.0 | 83.6 | 35.9 |
| M1 Vsg / overdrive (mV) | 533 / 71 | 531 / 89 | 556 / 157 | 572 / 254 | 487 / 160 |
| M2 Vsg / overdrive (mV) | 497 / 35 | 486 / 43 | 520 / 121 | 536 / 218 | 463 / 135 |
| M3 Vsg / overdrive (mV) | 523 / 69 | 518 / 86 | 532 / 154 | 530 / 247 | 462 / 156 |
| M4 Vsg / overdrive (mV) | 491 / 37 | 478 / 46 | 501 / 122 | 499 / 217 | 440 / 134 |
| gm M3 / M4 (mS) | 1.00 / 0.64 | 1.21 / 0.74 | 1.72 / 1.37 | 2.36 / 2.05 | 1.44 / 1.26 |
| current M1+M5 / M2+M6 (uA) | 53 / 27 | 73 / 34 | 161 / 112 | 332 / 262 | 149 / 120 |
| loop gain gm1/(gm3+gm5) | 0.91 | 0.91 | 0.89 | 0.88 | 0.89 |
| C(SO) (fF) | 320 | 387 | 348 | 351 | 326 |
| C(SO)/gm(M3) / gm(M4) (ns) | 0.32 / 0.50 | 0.32 / 0.52 | 0.20 / 0.25 | 0.15 / 0.17 | 0.23 / 0.26 |
| clamp drop BL / BLB (mV) | 45 / 52 | 58 / 66 | 113 / 122 | 187 / 196 | 115 / 121 |
| mux drop DL / DLB (mV) | 4.6 / 2.4 | 5.9 / 2.8 | 11.9 / 8.4 | 20 / 16 | 12.3 / 10.0 |
| enable drop (mV) | 6.2 | 7.4 | 18 | 42 | 25 |
| SO - SOB (mV) | 31.7 | 39.6 | 31.5 | 30.9 | 21.5 |
| share of the cell current in the csa | 0.79 | 0.79 | 0.83 | 0.84 | 0.82 |
| csa current, both sides (uA) | 80 | 107 | 273 | 595 | 269 |

C(SO) is the capacitance from SO to every other node held still (an ac source on a probe copy of csa
and restore at the same voltages), the restore's Miller included; about 60% of it is the csa (with
an estimated 12 fF of M3's n-well), the rest the restore's input pair.

sense_stability, benches/sa_step.sp, step to the reference cell's read current and back:
overshoot_pct = 0 at tt, ss_cold, fs_cold, ff_hot and sf_hot (steps of 31.9, 31.4, 39.8, 31.8 and
21.8 mV; back to within 0.01% of the start). The loop is overdamped: C(DL)/C(SO) is small, and with
the restore's input on SO the damping formula of R2 gives zeta near 1 even at A = 0.9. The same at
tt through `signoff sim signoff/altsen.toml sa_step --corner tt` (0 %).

sense_offset, benches/sa_offset.sp at ss_cold, 40 hand runs with `.option seed=1..40` and the kit's
mos_ss_mismatch section: sigma(offset/Icell) = 0.096 (mean +0.005, extremes -0.18 and +0.19; offset
sigma 3.1 uA, cell current 33.2 uA mean, 2.1 uA sigma). It meets the row's 0.1 only just. Runs with
the mismatch on one part only (10 seeds each, `mm_ok=0` on the rest): restore 2.0 uA, csa 1.7 uA,
precharge 0.46 uA sigma of input current. `signoff sim signoff/altsen.toml sa_offset --corner
ss_cold --samples 40` (in a copy of the tree) gives the same: 0.0959, met on the schematic.

Read timing (a development deck in the worker's folder, not committed: one group, PCHB at t0+0.1 ns,
WL0 and SE at t0+0.35 ns, LAT at t0+0.8 ns, Q into the flip-flop and 20 fF): WL 50% to the last 50%
crossing of Q was 1.23 ns (read of a 1) and 0.72 ns (read of a 0) at tt, 1.75 and 1.06 ns at
ss_cold, 1.66 ns (read of a 1) at fs_cold and 1.38 ns (read of a 0) at ff_hot. The budget is 0.70 ns
typical and 1.50 ns worst (0.40 + 0.20 + 0.10; 0.90 + 0.35 + 0.25).

Deviations from the plan, and why:
- Clamp drop 45 mV at ss_cold (R1 budget 30 mV) and mux drop 5 mV (budget 10 mV): the share of the
  cell current that reaches the csa is about Vclamp / (Vclamp + Vmux + the csa's differential input
  resistance times the bias), a ratio of drops, not of sizes. With the budget's drops (clamp 4/0.13,
  30 mV; mux 12/0.13, 11 mV) and A = 0.81 it was 57% (csa_op, ss_cold); clamp 3/0.13, mux 32/0.13
  and A = 0.91 give 79%. The lost headroom costs little: the quad is in moderate inversion (gm/I
  about 19 /V), so 15 mV less on the stack is about 15% less current.
- C(SO)/gm(M3) is 0.32 ns at ss_cold and fs_cold, over the 0.3 ns of R1, since the restore's input
  pair is 16 um2 a device (R5 asked for about 12 um2): the offset row is met only just, and the pair
  is its largest part. On the weak side of a read (M4) it is 0.50-0.52 ns.
- The restore's loads are PMOS and its positive feedback PMOS, as planned; its input pair is 16 um2.

Design failures met, each with its cause and fix:
- csa_op first ran `.op`: the operating point landed on a metastable cell (q = qb = 0.515 V at
  ss_cold) and the cell drew nothing. Cause: an .op of a bistable array can take the symmetric
  solution. Fix: a settled 6 ns transient with every cell's state set by `.ic`.
- sa_offset's cell read current came out at 176 uA at nominal ss_cold: the unopened cells of column
  0 sat metastable and drew crowbar current into the column's own VSS source. Fix: `.ic` on all 16
  cells of column 0.
- Share of the cell current 57%: see the clamp and mux deviation above.
- Offset sigma about 0.2 Icell (10 seeds, ss_cold) with an early restore: a PMOS pair (8/1) on
  SO/SOB, NMOS diode and cross-coupled loads of 0.5 um2, a second stage with a 0.5 um2 NMOS mirror.
  Runs with one part mismatched put 5-20 uA (3 seeds) on the stage-1 loads and 1.5-5 uA on the
  second stage. Cause: each load's Vth mismatch reaches SO times gm(load)/gm(pair), near one with
  small loads. Fix: an NMOS pair in moderate inversion (W/L 64) with PMOS loads of 3 um2 in strong
  inversion and a gain of about 10 before the second stage, whose offset is divided by it.
- A restore with a PMOS pair (better matching) on NMOS diode loads with PMOS cross-coupled devices
  from VDD had a stage-1 gain of about 1.2 (restore-only bench, ss_cold): the loads' gm/I was close
  to the pair's. Dropped.
- The restore woke slowly: in a restore-only bench (SO/SOB from sources, 15 mV present when SE
  rises) Q rose 1.6-1.9 ns after SE at ss_cold. Cause: A1/A2, equalised near VDD while SE was low,
  slewed down on the pair's tail current, and the second stage's mirror node charged up from 0 on
  about 13 uA. Fix: a header on the stage-1 loads and A1/A2 held at VSS while SE is low (no static
  current), so the diodes wake at full Vsg; a stronger SE inverter; the second stage at about 25 uA
  a side. Now 1.10 ns at ss_cold and 0.81 ns at tt in the same bench, still slow (open, below).
- sa_step's bound of 10% on the return missed a loop with gain just over one: with M3/M4 at 8 um
  (loop gain 1.95 at the read point) the difference came back to within 4.9% of a 190 mV step and
  printed no overshoot. Fix: the bench fails above 2% (a loop under one comes back to within 0.01%
  in the 10 ns hold).

Open:
- The offset row is met by 4% (0.096 of 0.1, 40 hand seeds); another draw may miss it. Levers, each
  with its cost: a larger restore input pair (C(SO)), larger M3/M4 (C(SO)), a lower bias per cell
  current (C(SO)/gm), a higher clamp drop (headroom).
- WL to Q is over its budget at every corner run (1.23 ns at tt against 0.70 ns). Two parts, from
  the waveforms: SO/SOB rest near VDD (about 1.1 V at tt) while SE is low, and after SE rises their
  common mode settles over about 1 ns, the difference growing only as it does (holding SO/SOB
  nearer their operating level while SE is low would need a path that draws static current, since
  M1's source is at the precharged DL); and the restore itself wakes in 0.81 ns at tt and 1.10 ns at
  ss_cold with its input already there, and reverses in 1.20 and 1.46 ns (restore-only bench, 15 mV
  to -15 mV). With CLK to WL of 0.85 ns, ss_cold comes to about 2.6 ns, inside 3.0 ns, with little
  margin.
- Power, over its shares: at tt one bit's csa takes 273 uA while SE is high (csa_op) and its restore
  236 uA (an .op of the restore alone, SO = SOB = 0.534 V; 156 uA at ss_cold, 287 uA at ff_hot).
  With SE high for about 3.6 ns that is about 4.7 pJ (csa) and 4.1 pJ (restore) for the four bits in
  a read, against shares of 2 pJ and 0.5 pJ a cycle (estimates from these currents; the power bench
  is the judge). The restore's stage-1 tail (1.5/0.5 at full Vgs) is the first lever.


### Second cut (review F1)

The first cut read at ss_cold in 2.896 ns (CI run of 5ffe576), and the access bench's waveforms of
group 0 showed three causes. Hand run: the access deck cut to 46 ns, every inner net of group 0
saved, read of 1010 after 0101 at the CLK edge of 38 ns, schematic.

| At ss_cold, read at 38 ns (CLK + ns) | First cut | Second cut |
|---|---|---|
| SO - SOB when SE rises | +85 mV (the last read's direction) | +1.3 mV |
| SE 50% / 10-90% | +0.75 / 0.54 ns | +0.75 / 0.20 ns (the controller's buf_16) |
| SO - SOB at +1.0 / +1.5 / +2.0 | +55 / +6.5 / -10.9 mV | -1.9 / -12.4 / -17.6 mV |
| A1, A2 when SE rises | 0.02 V (held at VSS) | 0.69 and 0.71 V |
| B | jumps to 0.7 V at +1.0, wanders 0.45 to 0.7 V until +2.3 | rises once: 0.49 V at +1.5, 0.90 V at +2.0 |
| L | reverses twice | falls once |
| last Q crossing, bits 0 and 2 / bits 1 and 3 | +2.885 / +2.785 | +2.237 / +1.939 |

Both columns are hand runs of the access deck cut to 46 ns with group 0's nodes saved, on the
schematic: the first cut at 0afff5e, the second cut on the tree at e6bb7e1 (the final restore and
csa with their wire estimates, and the controller with its buf_16 on SE). The SE 10-90% time of the
second cut is meas.access's figure from the access bench of that tree, whose worst read at ss_cold
is 2.254 ns. During the design, a stand-in controller netlist with the SE driver doubled served
before the controller's own fix landed.

Causes and fixes:
- SO/SOB kept the last read's difference. With SE low, X floats and M3/M4 carry nothing, so
  M1/M2 alone form a latch on SO/SOB that regenerates the last difference, and the 2/0.13
  equaliser, at 0.6 V of Vsg, could not undo it in 4 ns. Fix: a 6/0.13 equaliser, 2 fingers.
- The restore's stage 1 tracked SO/SOB with a time constant near 1 ns. Its loads (6/0.5 and
  3.6/0.5) and the 32/0.5 pair's drain and Miller capacitance put about 100 fF on A1/A2, driven by
  loads in weak inversion. In a restore-only bench (SO/SOB from stiff sources reversing 20 mV,
  ss_cold) B crossed 0.97 ns after the reversal. Fix: loads at L = 0.4 (8/0.4 diodes, 5.6/0.4
  cross-coupled, k = 0.7), a 64/0.5 pair, and a 5/0.5 tail over an 8/0.13 switch; 0.688 ns in the
  same bench, both directions.
- B jumped when SE rose. A1/A2 rested at VSS, so both stage-2 PMOS started fully on. Fix: the loads'
  header is gone and A1/A2 are equalised by a PMOS while SE is low; with no tail current they rest
  near VDD, stage 2 starts off, and B leaves VSS only when the pair pulls one side down.
- Reads of 0 were slower than reads of 1 (B starts low and must rise to the next inverter's
  threshold). Fix: a 2/0.45 mirror, so that at balance B sits at that threshold; in the restore-only
  bench B then rises and falls 0.672 ns after the reversal, against 0.803 and 0.723 ns with 6/0.45 (both with a 4/0.5 tail).

What was tried and dropped, each in the restore-only bench or the restore's offset bench (a DC sweep
of SO - SOB with the kit's mismatch section, 20 or 30 seeds, ss_cold; hand runs):
- Loads at L = 0.2 (4/0.2 and 2.8/0.2) with a 6/0.13 tail: 0.40 ns, but 2.1 mV of restore offset,
  and 1.23 mA a bit at tt. In the whole sensing path (sa_offset, 40 seeds) the offset was 0.101 of
  the cell current, over the row.
- A 64/0.5 pair with a 6/0.13 tail: offset 0.0818 of the cell current (sa_offset, 40 seeds), 0.53 ns,
  but 1.30 mA a bit at tt, and the power bench at tt gave 2.53 mW against 2.0. With a 3/0.5 tail it
  drew 456 uA and gave 1.68 mW, at 0.91 ns. A 4/0.5 tail (575 uA at tt) was the compromise; stacked
  under an 8/0.13 switch for leakage it became 5/0.5 (586 uA at tt, 0.688 ns).
- A longer input pair of the same area (24/1, 16/1.5): slower at equal current (0.86 and 1.07 ns).
- The csa enabled from CLK rather than with WL (SE 0.25 ns earlier): the read moved by under 20 ps,
  since SO/SOB's common mode was not what held the signal back.

## Whole macro

Benches `benches/access.sp`, `checkerboard.sp`, `power.sp` and `leakage.sp`, written by
`benches/make_decks.py`. Figures are from the schematic, from `signoff sim signoff/altsen.toml
BENCH --corner C` in a scratch copy of the tree unless a line says otherwise.

Design failures met, each with its cause and fix:
- The restore drew 213 uA a bit in standby at ff_hot: the leakage bench gave 1621 nA a bit (ff_hot),
  and a hand run of one group with a supply a block put it all on the restore. Cause: while SE was
  low a PMOS held the stage-2 output B high, and B fed the stage-2 NMOS mirror backwards through the
  PMOS pair R4/R3, whose gates A1/A2 are held at VSS in standby (a crowbar from VDD through B, T2 and
  M). Fix: B is held low by an NMOS on SEB instead, so B, T2 and M all rest at VSS. After it the
  leakage bench gave 22.4 nA a bit at ff_hot (controller 1.95 uA, array and column circuits 3.79 uA),
  and access at tt moved from 1.714 ns to 1.701 ns.
- The first whole-macro runs took 56 s a cycle at tt (access deck, 86 ns in 9 min 21 s), too slow for
  a 136-cycle checkerboard in CI (review R6). Cause: a 20 ps step cap, reltol=1e-4 and the sparse
  solver. Fix: a 0.2 ns cap, reltol=1e-3 and KLU (first 30 ns of the access deck at tt: 192 s before,
  75 s after, the read's Q crossing moved by 3 ps).
- Benches that copied one another: csa_op, sa_step and sa_offset each held the same group fixture
  (includes, supplies, columns 1 to 3, colgroup, write driver, Q's load). It is now one file,
  benches/group.sp; signoff sim of each after the change gave the same figures as before (sa_offset
  sigma 0.09585 over 40 samples at ss_cold, sa_step 0% at tt, csa_op C(SO)/gm(M3) 0.321 ns at
  ss_cold).
- Bench error, not the design: the leakage deck's .ic lines named the cells through altsen's
  instance (xmac.xcore...) while that deck instantiates altsen_core directly, and ngspice refused
  them. Fix: the generator takes the array's parent as an argument.

Standby leakage, attempts (leakage bench at ff_hot, `signoff sim`; schematic unless the row says otherwise):

| Attempt | Change | Controller (uA) | Bitcells (uA) | Column circuits (uA) | nA a bit |
|---|---|---:|---:|---:|---:|
| 1 | the restore's crowbar removed (first cut) | 1.953 | 0.769 | 3.021 | 22.43 |
| 2a | controller drivers sized to their loads (96049f9, first-cut restore) | 1.112 | 0.769 | 2.961 | 18.91 |
| 2b | with the second-cut restore (tail stacked under a minimum-L switch) | 1.113 | 0.769 | 1.288 | 12.38 |
| 3a | the same design, standby taken after 1 us instead of 60 ns (schematic) | 1.209 | 0.769 | 0.717 | 10.52 |
| 3b | bitcell pull-up 0.15/0.25 instead of 0.15/0.13 (extracted core) | 1.209 | 0.555 | 0.711 | 9.66 |
| 3c | the routed controller in place of the Yosys netlist (extracted core, d4819c6) | 1.372 | 0.555 | 0.711 | 10.30 |
| 4 | row predecoder and SE `buf_8` in the controller (extracted core, routed controller) | 1.150 | 0.555 | 0.710 | **9.43** |

After attempt 2 the row was still missed. The analysis then:
- Bitcells: 0.769 uA from their own supply, 3.0 nA a cell; with their bitline-side leakage (through
  the precharge, counted under the column circuits) about 3.9 nA a cell, the floor of a minimum-L
  6T on sg13_lv. Together about 1.0 uA of the 2.56 uA allowed.
- Column circuits: a hand run of one group in the same standby state (only column 0 open, L held
  low) gives 179 nA with its 64 cells' bitline leakage, so four groups would take about 0.72 uA.
  The macro bench gives 1.288 uA; the difference of about 0.5 uA is not yet located (an attempt to
  measure group 0 alone inside the macro with a series source did not finish in the time given).
- Controller: 1.11 uA, mostly the 11 latches, the SE buf_16 and the CSB inv_8 drivers.
- What would close it: locate the 0.5 uA, then trim the controller's latches and drivers to about
  0.6 uA; bitcells 1.0 + columns 0.72 + controller 0.6 = 2.3 uA, 9.1 nA a bit.

Attempt 3 located the missing column current. A hand run of one group in standby at ff_hot (an
operating point with every cell and latch set, a supply a block) gave 127 nA from the precharge
(the cells' bitline leakage, the csa enable's 44 nA and the write driver's 15 nA, all fed through
the open column) and 52 nA from the restore, 179 nA a group. The whole macro, run for 2 us after the
read (schematic, the leakage deck with its low phase stretched, in a scratch copy), showed the
column current falling from 1.13 uA at 54-74 ns to 0.755 uA at 200 ns and 0.716 uA at 1 us and
2 us, while the controller rose from 1.11 to 1.21 uA. The sense path's nodes (SO, SOB, X, T1) are
left low by the read and recharge by leakage alone, so the bench's old 60 ns window measured that
recharge and not standby. The leakage bench now takes the mean over the last 20 ns of a 1 us low
phase (rows 3a and 3b are the 1.00-1.02 us window of the 2 us runs).

With the sense path settled the bitcells are the next share. The kit's lv PMOS leaks 8.1 nA/um at
minimum length at ff_hot and 1.4 nA/um at 0.25 um (the lv NMOS is the other way round, 3.7 nA/um at
0.13 um and 25 nA/um at 0.5 um, single-device operating points), so the pull-up went to 0.15/0.25.
Read SNM, worst corner, fell from 190.15 to 161.79 mV (ff, 1.08 V, 105 C; `signoff sim
signoff/altsen.toml snm`, every corner, schematic), against the row's 100 mV. A weaker pull-up
only eases writes.

Attempt 4 took the controller back under its share once the routed netlist had raised it to 1.372
uA (3c). A hand bench of the routed controller alone (ff, 1.32 V, 105 C, CLK and every input low,
one supply source a cell, `.op`; the same 1.372 uA in all as the macro bench's controller supply)
gave the latches 359 nA, the five `inv_8` 170 nA, the SE `buf_16` 164 nA, the 20 `nor2_2` 151 nA
and the 9 buffers that the flow had put on the latched row address 120 nA. Two changes:
- The row decoder is drawn in the RTL as two 2-to-4 predecoders (A[3:2] and A[5:4], `nor2_1`,
  `nor2b_1` and `and2_1`) and one `nand2_1` a row, all kept, so each latched bit drives four gates
  and the flow adds no buffers: 1.232 uA in the same hand bench, setup slack 0.0448 ns.
- SE's `buf_16` became a `buf_8`: 1.150 uA (hand bench), setup slack 0.0572 ns after placement.
The leakage bench (`signoff sim signoff/altsen.toml leakage --corner ff_hot`, extracted core, on
the tree then committed as 7bf12ed) gave 1.150 uA for the controller and 9.43 nA a bit, and the row
is met. The access bench on the same tree (`signoff sim signoff/altsen.toml access --corner C`,
extracted core) read every bit right in 2.4685 ns at ss_cold and 2.0389 ns at sf_hot, against 2.396
and 1.978 ns with the Yosys controller and its `buf_16` (Drawn core, attempt 3) and 3.0 allowed.
The CI runs of 0d14b71 and 3d6cec7 gave the same figures. SE now rises in 0.401 ns (10-90%) at ss_cold and 0.316 ns at sf_hot; the
offset bench holds SE high and does not see this edge, and the reads stay right.


Checked, not a failure:
- Hold at the pins: the windowed reads' inputs change 0.1 ns after CLK at the macro's pins, the
  bench buffers' skew taken out (Controller notes). All reads were right at every corner, on the
  schematic and on the extracted core.

Access at ss_cold with 10 fixed mismatch seeds on the extracted core of the first floorplan (`make
access-mismatch`, before the CI run of d2990ec) gave 0 wrong bits in every sample and an access of
3.938, 3.883, 3.700, 4.173, 3.752, 3.608, 3.911, 3.759, 3.640 and 3.825 ns (samples 1 to 10), mean
3.82 ns, sigma 0.167 ns. The target exited non-zero because the read_access row missed. The same
seeds on the final drawn core (dbb1cbd, `signoff sim signoff/altsen.toml access --corner ss_cold
--samples 10 -j 3` in /tmp/h-layout/acc_mm) gave 0 wrong bits in every sample and 2.527, 2.566,
2.499, 2.585, 2.497, 2.540, 2.568, 2.612, 2.561 and 2.606 ns, mean 2.556 ns, sigma 0.040 ns, against
2.396 ns without mismatch.

## Drawn core

`layout/colgroup.py` draws one column group from the kit's PCells in seven sections, left to right:
precharge, mux, quad, diodes (M3/M4 with the equaliser and the enable), the restore's input pair,
its loads and stage 2, and the latch with the buffer. Each section has an upper and a lower row that
face a Metal4 channel with their gates, and the upper row is mirrored. Devices that share a net with
their neighbour are joined on Metal2 (gate to gate, bar to bar, a drain bar to the next gate), so
DL and DLB run as source bars from the mux into the quad. What is left goes onto the channel: one
track a net, only as long as the net's landings span, reached by Metal3 stubs from the upper row and
Metal5 stubs from the lower. Tracks are on a 1.4 um pitch and are chosen to shorten the stubs, with
SO/SOB, DL/DLB, X, A1/A2 and T1 weighted up. Each section's channel is only as deep as its own
tracks. The supply rails run along the outer edges of both rows, and the n-well ties sit under the
VDD rail or, for M3/M4, inside their own wells on the rail side of the device.

Matched devices are drawn in common centroid across the two rows: M1/M2 as two units each with M5
and M6 facing each other across the channel, M3/M4 as two units each, and the input pair R1/R2 as
two units of four fingers each (a 2 x 2 cross), each row with a dummy at both ends. Every port, and
SO/SOB, is labelled on its track.

| Figure | Value (`signoff run signoff/colgroup.toml`, run of dbb1cbd in /tmp/h-layout/cg3) |
|---|---|
| Area | 132.3 x 30.3 um, 4004 um2 |
| Wiring | 288 fF in all, with SO 33.2, SOB 31.8, DL 31.4, DLB 32.0, X 18.1, A1 15.1, A2 15.1, T1 16.9 fF |
| DRC, LVS | zero errors, and 75 devices and 25 ports match |
| sense_stability, extracted | 0% at every corner |
| Planted fault quad_gate_via | caught by LVS |

A net's wiring here is the sum of every extracted capacitance on it, to the supplies and to other
nets. Read access of the whole macro (`signoff sim signoff/altsen.toml access`) with the extracted
core, against the schematic with the wire estimates of the second cut:

| Corner | Schematic (ns) | Extracted, d2990ec (ns) | Extracted, final (ns) |
|---|---|---|---|
| tt | 1.368 | 2.119 | 1.445 |
| ss_cold | 2.254 | 3.638 | 2.396 |
| ff_hot | 1.031 | 1.597 | 1.098 |
| sf_hot | 1.860 | 2.969 | 1.978 |
| fs_cold | 1.672 | 2.633 | 1.767 |
| ff, 1.32 V, -40 C | | 1.362 | 0.935 |

The d2990ec figures are from its CI run. The final ss_cold figure is from /tmp/h-layout/acc_2, the
other corners from /tmp/h-layout/acc_2c, and the crossing from `--corner ff_hot --at temp=-40` in
/tmp/h-layout/acc_ffcold. Every read was right in each of them.

### Attempts

The first floorplan carried each net on the shared channel from its leftmost to its rightmost
landing, and every landing's stub crossed the whole channel. That gave 51 to 58 fF on SO/SOB and
DL/DLB and 32 to 36 fF on X, A1/A2 and T1, against estimates of 1 to 5 fF, and an access of 3.638
ns at ss_cold.

| Attempt | Change | SO / SOB | DL / DLB | X | A1 / A2 | T1 | All (fF) | ss_cold access (ns) |
|---|---|---|---|---|---|---|---|---|
| | first floorplan (d2990ec) | 58 / 51 | 58 / 52 | 36 | 35 / 33 | 32 | 544 | 3.638 |
| 1 | track pitch 0.6 um, and 1.5 um | 63, 62 | 65, 61 | | | | 544, 579 | none recorded |
| 2 | rows facing the channel, Metal2 joins, tracks over the landings only | 34.6 / 34.1 | 31.4 / 32.0 | 18.1 | 16.3 / 16.6 | 18.8 | 294 | 2.416 |
| 3 | input pair in two units a side instead of four | 33.2 / 31.8 | 31.4 / 32.0 | 18.1 | 15.1 / 15.1 | 16.9 | 288 | 2.396 |

Attempt 2 (7e1cf70) is the structure described above with the input pair in four units a side,
interdigitated ABBA in each row. Its wiring is from `signoff run signoff/colgroup.toml` in
/tmp/h-layout/cg2 and its access from /tmp/h-layout/acc_1 (ss_cold) and /tmp/h-layout/acc_1c: tt
1.445, ff_hot 1.096, sf_hot 1.974 and fs_cold 1.774 ns. Attempt 3 (dbb1cbd) draws the pair as two
units of four fingers a side. That removes one landing each from SO, SOB, A1 and A2 and four edge
strips from T1, and shortens the SO/SOB and A1/A2 tracks by about 4 um. Its figures are those of the
tables above. Its gain in access is 20 ps at ss_cold and 8 ps at fs_cold, and at the other corners
the two attempts are within 4 ps of each other.

What limits it now is inside the devices, not the channel. On attempt 2's layout, `signoff extract`
with the track pitch at 1.0, 2.0 and 3.0 um gave SO 35.7, 34.4 and 35.0 fF (34.6 at 1.4 um), and a track choice that
also weighed side-by-side runs and stub crossings moved no critical net by more than 1 fF. Of SO's
33 fF, 7.7 fF is to X and 5.0 fF to DL, between the strips and gates of M3 and M1, and each of DL's
four bitlines adds 4.6 fF through the mux PMOS. Against the 320 fF that SO carries in all (C(SO)
in the operating-point table), the channel's few femtofarads are small. Stage 2 reordered so
that R4 and N7 sit next to the latch, to shorten B, left B at 5.1 fF (from 5.2) and lengthened the
A1/A2 tracks by 4 um, so it was dropped.

Magic's extraction for this kit gives no n-well junction capacitance, so the wells of M3/M4 (tied
to SO/SOB, about 25 fF each by hand from their area and edge in the first floorplan) are missing
from the extracted netlist; the schematic carried 12 fF each for them. A hand run of sa_step at
ss_cold with 25 fF added on SO and SOB moved the overshoot from 0.41% to 0.46% (first floorplan).
The extracted access figures are therefore slightly optimistic. The development bench csa_op probes
devices by name, so with colgroup listed it needs `--schematic`.

## Crossings

Each block's shortest bench once outside CI at the crossings of the ranges (`signoff sim` or a hand
run with the kit's corner sections, schematic unless named).

| Crossing | sa_step overshoot | csa_op C(SO)/gm(M3), loop gain | read SNM | access |
|---|---|---|---|---|
| ss, 1.08 V, 105 C | 0% | 0.44 ns, 0.90 | in the read_snm row | |
| ff, 1.08 V, 105 C | 0% | 0.31 ns, 0.89 | in the read_snm row | |
| ff, 1.32 V, -40 C | 0% | 0.19 ns, 0.88 | 272 mV | 0.935 ns extracted (final core), all reads right |
| ff with wcs passives | 0% | | | |
| ss with bcs passives | 0% | | | |

The read_snm row already runs 1.08 V at -40 C and 105 C at every process corner, so the first two
crossings are inside CI for the bitcell. Every sa_step came back to within 0.01% after the down
step.

## Layout rules script

`layout/rules.py` measures two of the kit's layout rules on a GDS, beside the kit's own DRC that
`signoff` runs. You run it as `python3 layout/rules.py GDS [--top CELL]`. It flattens the top cell,
reports its progress, prints every violation with its worst place in um, and ends with two figure
lines, `lu_b_violations = N` and `wide_spacing_violations = N`.

| Exit code | Meaning |
|---|---|
| 0 | Both figures are zero |
| 1 | At least one violation |
| 2 | The check could not run: missing or unreadable file, missing top cell, several top cells and no `--top`, or none of Activ and Metal1 to TopMetal2 in the cell |

### LU.b

Every part of an N+ area outside an n-well must lie within 20 um of a substrate tie. The layers
follow the kit's rule decks. The p-well is the cell's extent less NWell (31/0), PWell.block (46/21)
and a one-unit rim along the edge of DigiSub (60/0). N+ is Activ (1/0) outside pSD (14/0) and
nSD.block (7/21), in the p-well, and a substrate tie is Activ under pSD in the p-well. Each tie is
grown by a 512-sided polygon that never falls inside the 20 um circle and reaches at most two
database units (2 nm) beyond it. Every merged N+ area with a part outside the grown ties is one
violation. Its worst place is found by growing the ties further until nothing is left, and the
distance printed is measured exactly from that point.

### Wide-line spacing

A line is wide where it is still present after it is shrunk and grown again by half the width
below, so that only parts strictly wider count. The space between a wide line and any other metal
on the same layer is checked where the two edges face each other over a run strictly longer than
the run below.

| Rule | Layers | Line wider than (um) | Run above (um) | Space at least (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 | 1 | 0.22 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| M1.f to M5.f | Metal1 to Metal5 | 10 | 10 | 0.6 |
| TM2.bR | TopMetal2 | 5 | 50 | 5 |

Edge pairs of one rule whose gaps touch count as one violation, and its worst place is the middle
of its narrowest pair. A gap that breaks both the .e and the .f rule of a layer counts once under each.

### Differences from the kit's rule decks

The script checks the rules as the project states them, which is stricter than the kit's decks in
three places. The kit's `run_drc.py` was run on one thread with the tables latchup, metal1, metaln
and topmetal2 on `rules_clean`, `rules_lu_b_far` and `rules_lu_b_between`, and without latchup on
every wide-line case:
- The kit's LU.b flags only an N+ area that lies wholly beyond 20 um of every tie, so it passes the
  N+ areas of `rules_lu_b_far` and `rules_lu_b_between`, which the script fails.
- The kit's wide-line checks keep KLayout's default shielding, under which a wide line's own edges
  hide a wide neighbour. The kit missed the two 11 um Metal2 lines of `rules_m2_very_wide`, and two 0.35 um
  Metal1 lines 0.21 um apart in a layout made for the comparison, while it caught every wide line
  beside a narrow one. The script turns shielding off for this reason.
- The kit's TM2.bR is a recommended rule, skipped with `--no_recommended`, and not checked inside
  IND (27/0). The script checks it everywhere.

On every other case the kit's result and the script's were the same.

### Tests

`tests/test_layout_rules.py` (pytest, about 7 s) writes each case of `tests/cases/rules_*.txt` as a
temporary GDS and runs the script on it twice, with the shapes in file order and reversed, and
the two results must be equal. A case file has one `top CELL` line and one rectangle a line
(`LAYER X1 Y1 X2 Y2` in um) with `#` comments. The layer names are Activ, pSD, nSD.block, NWell,
PWell.block, DigiSub, Metal1 to Metal5 and TopMetal2. The cases are a clean layout with every rule met exactly at its limit (N+ 20 um
from a tie, straight and on a 12/16 diagonal), N+ 20.5 um from a tie, N+ between two ties whose
middle is 20.5 um from both, each wide-line rule broken once, a 0.29 um and a 0.31 um line at
0.21 um, runs of 0.9 and 1.1 um at 0.21 um, a neighbour that steps from 0.21 to 0.20 um, a layout
with none of the needed layers, a missing file, a missing top cell and a garbled case file.

On the kit's `sg13g2_stdcell.gds` with `--top sg13g2_dfrbp_1` the script found 8 N+ areas and one
substrate tie, no violations, and ran in 0.3 s. On the kit's `RM_IHPSG13_1P_256x16_c2_bm_bist.gds`
(237 x 119 um, 1704 N+ areas, 413 ties) it found none either, in 3.9 s on one core.
