# Design notes

## Bitcell

`spice/bitcell.sp` is two equal halves, each an inverter with its access device, so that the
noise-margin bench opens the loop on the very devices that the array uses. A stored 1 is q high,
with q facing BL. The access device (0.20/0.13) and the pull-down (0.42/0.13, cell ratio 2.1) are
at minimum length, because in this kit an NMOS leaks more as its length grows. The lv PMOS behaves
the other way, so the pull-up is 0.15/0.25, which removes most of the cell's standby share and only
eases writes.

`benches/snm.sp` takes read SNM with the wordline on and both bitlines on the precharge block with
PCHB high and CLMPB low. That is the half-selected column, where no csa draws current and the
bitlines sit highest. `meas.snm` finds the largest squares by the 45-degree rotation of Seevinck,
List and Lohstroh ("Static-noise margin analysis of MOS SRAM cells", 1987). The lengthened pull-up
moved the worst margin from 190.15 mV at fs, 1.08 V, 105 C (the CI run, `make check`, of commit
5ffe576, schematic) to 161.8 mV at ff, 1.08 V, 105 C (the CI run of 9585c53, schematic).

The planted fault bitcell_pullup_gate (each pull-up's gate on its own drain) was not caught in the
CI run of 0d14b71. With a gain near one in each half the two curves nearly coincide and crossed
five times, so `meas.snm` stopped and read_snm errored instead of failing. `meas.snm` now takes the
outermost stable crossings as the data states and bounds each lobe by the nearest metastable
crossing (commit 3d6cec7). In the CI run of 9585c53 the faulty cell measures 0 to 29.3 mV and the
row fails.

## Sensing path

While PCHB is low the bitlines are precharged and equalised to VDD. While CLMPB is low two PMOS
clamps hold them near VDD and supply the cell current and the csa's bias through the mux's PMOS.
The csa is the four-PMOS cross-coupled conveyor of "A 1.26 ns access time current-mode sense
amplifier design for SRAMs" (sections 2.1 and 2.2), built in PMOS. It holds DL and DLB at nearly
one voltage, so the cell current flows into the csa rather than into its clamp, and SO - SOB is the
current difference over gm(M3). The restore is an NMOS pair on SO/SOB with PMOS diode and
cross-coupled loads below regeneration, a second stage into one node B, a latch on LAT and an
output buffer. In a write the clamps are off and the mux's NMOS passes the write driver's low.

The sizes follow from these reasons:

- The clamp (3.0/0.13) is a triode PMOS with its gate at 0 V, so its resistance hardly moves with
  the corner while the csa's bias does. The share of the cell current that reaches the csa is a
  ratio of the clamp's drop to the drops after it, so the clamp is allowed more than the plan's
  30 mV and the mux PMOS (32/0.13) is wide. The lost headroom costs little in moderate inversion.
- The bleed diodes M5/M6 (W5/W1 = 0.07) set the loop gain, 1/(1 + 2 W5/W1), as a current ratio that
  holds in any inversion. M3/M4 are W1 + W5 wide for one current density a side, and their wells
  sit on their sources to save headroom. The enable (8/0.13 on SE) sits under a 12/0.13 switch on
  PCHB, which rises before SE in a read and is low in standby, so that two off devices stand
  between X and VSS (Whole macro, attempt 6). Together they drop 13 mV at ss_cold.
- The restore's input pair (64/0.5, 32 um2 each) takes most of the offset budget at SO. Its PMOS
  diodes are 3.2 um2 for matching, and stage 1's gain divides both their mismatch and the second
  stage's. A first restore with a PMOS pair on small NMOS loads had far too much offset, because
  each load's mismatch reaches SO scaled by gm(load)/gm(pair).
- The tail is 5/0.5 over an 8/0.13 switch. The long device sets the current for the power row,
  and the short switch keeps its drain low in standby.

sa_step fails unless the difference returns to within 2% after the down step, since a loop with a
gain just over one passed a 10% bound.

The offset row draws 40 fixed seeds, and its sigma has a standard error of about 11%. Adding the
enable's switch moved the extracted figure from 0.0767 (the CI run of 9585c53) to 0.0936 (`signoff
sim signoff/altsen.toml sa_offset --corner ss_cold`, commit d42b003), because one more device shifts
every later device's draw. On the schematic the same seeds give 0.0766 with the switch and 0.0781
with it widened to 1000 um and the enable at its old 10 um, in the same draw order (`--schematic`,
commit 469496a and that change), so the switch itself does not move the offset.

### Second cut

The first cut read at ss_cold in 2.896 ns (the CI run of 5ffe576, schematic), which left no room
for layout wiring (the design review, Review of the first cut, F1). The columns below are the access
bench by hand in ngspice at ss_cold, cut to 46 ns with group 0's inner nets saved, on the schematic
of 0afff5e and e6bb7e1. The second cut's SE rise and worst read (2.254 ns) are from `signoff sim
signoff/altsen.toml access --corner ss_cold` at e6bb7e1, schematic.

| At ss_cold, read at 38 ns (CLK + ns) | First cut | Second cut |
|---|---|---|
| SO - SOB when SE rises | +85 mV (the last read's direction) | +1.3 mV |
| SE 50% / 10-90% | +0.75 / 0.54 ns | +0.75 / 0.20 ns |
| SO - SOB at +1.0 / +1.5 / +2.0 | +55 / +6.5 / -10.9 mV | -1.9 / -12.4 / -17.6 mV |
| A1, A2 when SE rises | 0.02 V (held at VSS) | 0.69 and 0.71 V |
| B | jumps to 0.7 V at +1.0, wanders 0.45 to 0.7 V until +2.3 | rises once, 0.49 V at +1.5, 0.90 V at +2.0 |
| L | reverses twice | falls once |
| Last Q crossing, bits 0 and 2 / bits 1 and 3 | +2.885 / +2.785 | +2.237 / +1.939 |

- SO/SOB kept the last read's difference, because with SE low X floats and M1/M2 alone latch
  SO/SOB. The equaliser grew from 2/0.13 to 6/0.13.
- Stage 1 tracked SO/SOB slowly, because its long loads drove the pair's drain and Miller
  capacitance weakly. The loads are now at L 0.4 (8/0.4 diodes, 5.6/0.4 cross-coupled, k = 0.7).
- B jumped when SE rose, because A1/A2 rested at VSS and both stage-2 PMOS started on. A1/A2 are
  now equalised high while SE is low, so B leaves VSS only once the pair pulls one side down.
- Reads of 0 were slower, because B starts low. A 2/0.45 mirror holds B at the next inverter's
  threshold at balance.

Shorter loads and a short tail were faster but took the offset and the power over their rows. SE
now comes from a `buf_8` and rises in 0.401 ns at ss_cold (`signoff sim signoff/altsen.toml access
--corner ss_cold`, commit 7bf12ed, extracted core). Every read stays right, but note that sa_offset
holds SE high and does not see this edge.

## Controller

`rtl/altsen_ctrl.sv` builds its timing chain from kit cells instantiated by name and kept through
synthesis. dA is CLK through `dlygate4sd1_1`, dC is dA through `dlygate4sd3_1` and dB is dC through
`dlygate4sd2_1`, so dA < dC < dB at every corner. act = CLK | dC, and the 11 input latches are
transparent while act is low. Three `nor2_2` gate them (lgr for the row address, lgc for the column
address and WE, lgd for the data) with CLK on pin B, the faster input, and dC through a `buf_1`.
There is no reset pin, since every output is defined after the first CLK-low phase.

| Output | Function | Gates |
|---|---|---|
| WL[r] | dA & (A[5:2] == r) | two 2-to-4 predecoders, a `nand2_1` a row, a `nor2_2` a row with wlenb (`inv_8`) |
| CS[c], CSB[c] | A[1:0] == c, and its inverse | decoder, then `inv_1` pairs for CS and an `inv_8` for CSB (about 300 fF) |
| PCHB | act | `nor2_1`, `inv_1`, `buf_4` |
| CLMPB | act & WE | `nand2_1`, `inv_2` |
| SE | dA & !WE | `nor2_2` with wlenb, `buf_8` (about 130 fF) |
| LAT | CLK & dB & !WE | `nand3_1` with CLK on A, `inv_2` |
| WD[i], WDB[i] | dA & WE & !D[i], dA & WE & D[i] | a `nor3_1` each with wlenb |

When CLK rises the latches close and PCHB rises, WL, SE and WD/WDB follow at dA and LAT at dB. When
CLK falls LAT falls first, then WL, SE and WD/WDB, and only at dC do PCHB fall and the latches open,
so a new address can't reach the row being closed. CS follows the latched address and not CLK, so
the unselected columns close while CLK is low and the data lines are precharged through the
selected one. The outputs that are low in standby come from NOR gates, so that two or three off
PMOS are stacked on every idle line, and drivers off the critical path are sized for leakage. CSB
keeps an `inv_8`, because an address that arrives 0.5 ns before CLK must still close its old column
before WL rises. `meas.access` counts a column as closed once its CSB is above vdd - 0.3 V, since a
mux PMOS still conducts at 50%.

altsen_core has three supplies (VDDC for the controller, VDDA for the bitcells, VDDP for the column
circuits and write drivers) so that the leakage bench measures them apart. The windowed reads hold
their inputs until 0.1 ns after CLK at the macro's pins, so the bench places the late edge 6 ps
early at its source to cover its buffers' skew (BUFFER_SKEW in `benches/make_decks.py`).

### Failures

- CLK to WL was 0.49 ns at tt against a typical budget of 0.35 ns (`ngspice -b
  benches/ctrl_chain.sp` at tt, recorded in 7b2ba0c, schematic), from a CLK buffer on every path
  and a slow `nand3_1` edge into the wordline driver. The chain now starts at the CLK pin.
- The unselected columns were still open when WL and WD rose (the design review, Review of the
  first cut, F3). With the controller of 754f9ec in the access bench of 96049f9 (`signoff sim
  signoff/altsen.toml access`, recorded in 4d43fe2, schematic), the last unselected CSB closed
  0.371 ns after WL at tt. CS was gated by act and closed through a `buf_4` into about 300 fF,
  estimated at 40 fF. Following the latched address alone, it closes 0.304 to 0.433 ns before WL at
  every corner (the same command at 96049f9, schematic).
- SE rose in 0.395 ns at ss_cold (10-90%, the same run with the controller of 754f9ec), because its
  load was twice the 60 fF its driver had been sized for. A `nor2_2` into a `buf_16` gave 0.123 ns
  (commit 96049f9). SE later moved to a `buf_8` for leakage (Second cut).

## Controller flow

`make ctrl` runs the stock OpenROAD flow with `flow/ctrl_flow.sh` and `flow/orfs/`, and
`flow/ctrl_spice.py` writes the routed netlist as SPICE with each net's SPEF capacitance as one
capacitor to VSS and no wire resistance. The bench `ctrl_flow` runs the same script and prints the
violations and the worst setup and hold slack, as the borrow left where a latch borrows time.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty | The stock flow repairs one corner only. |
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog. |
| CORE_UTILIZATION | 30 | At 50 the core was too narrow for the TopMetal1 straps (PDN-0185). |
| PLACE_DENSITY | 0.60 | A denser placement shortened wlenb but moved CS closer to WL. |
| PRE_FLOORPLAN_TCL | `keep.tcl` | Every cell the RTL names, except the input latches, is do not touch with its nets, inputs included, since the resizer stops with RSZ-3006 otherwise. |
| PRE_CTS_TCL | `no_tree.tcl` | No clock tree. CLK feeds the chain, whose gates already drive at the sizes the transistor benches ran. |
| DONT_BUFFER_PORTS | 1 | Each input feeds one latch and each output a kept driver. |
| HOLD_SLACK_MARGIN | 0.05 ns | The extracted netlist still meets hold. |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3 | The platform's tracks miss the cells' grid, and these route faster. |
| FILL_CELLS | `sg13g2_fill_1`, `sg13g2_fill_2` | Decap cells break routing rules beside some cells. |
| POST_FINAL_REPORT_TCL | `corners.tcl` | The per-corner reports and SDF that the benches read. |

`flow/orfs/constraint.sdc` gives CLK an 8 ns period and a 0.2 ns input transition, propagated, so
the chain's delays count from the first step. Inputs come from a `buf_1` and are held until 0.1 ns
after the rising edge, the datasheet's window, and every output carries its array load and must
settle within 4.0 ns. The input latches close when CLK rises through pin B of the latch gates
(u_lgr, u_lgc, u_lgd); dC rises about 1 ns later into the same NORs, so its arcs are disabled for
timing and enabled again while the SDF is written, since they open the latches. Data checks require
each unselected column to close before a wordline or write-data line opens and each decoded input to
settle before the chain opens its gate, which is how STA times the chain's order. Every check
captured by CLK is made single-cycle, since OpenSTA would otherwise time it one cycle late. OpenRCX
extracts one RC corner for both.

CLK's edge may take 0.04 to 0.2 ns at the pin (10 to 90%), and the kit's Liberty measures slew from
20 to 80%. `ctrl_flow.sh` therefore sets CLK_TRANSITIONS to 0.03 ns (0.04 ns on a linear ramp) and
0.2 ns, which covers the slow end with room to spare, and `corners.tcl` times setup and hold at both
corners with CLK's transition set to each. The flow itself repairs against the constraints' 0.2 ns,
and the SDF is written at that edge. `ctrl_reports.py` fails on any missing or extra section, prints
the worst slack of each corner and edge, and reports the worst of all as setup_slack_ns and
hold_slack_ns. The table gives both ends before and after the latch gates were split
(`flow/ctrl_flow.sh WORK`, with the same worst figures from `signoff sim signoff/altsen.toml
ctrl_flow`, at commits 6ca2e66 and d93d548).

| CLK transition | Corner | Setup before (ns) | Hold before (ns) | Setup after (ns) | Hold after (ns) |
|---|---|---:|---:|---:|---:|
| 0.03 ns | slow | 0.0594 | 0.0554 | 0.0715 | 0.1185 |
| 0.03 ns | fast | 0.3347 | 0.0770 | 0.3376 | 0.1025 |
| 0.2 ns | slow | 0.1294 | -0.0502 | 0.1415 | 0.0445 |
| 0.2 ns | fast | 0.3720 | 0.0105 | 0.3747 | 0.0637 |

Setup is worst at the sharp edge and hold at the slow one, both at slow. Setup ranged from 0.0522 to
0.0803 ns over the trial runs of the split, which moved only the placement of its path, so its rise
in the table is not a gain of the change. The three gates and their buffer raise CLK's load from
17.5 to 32 fF (typical Liberty, with wire) and the controller's leakage at ff, 1.32 V, 105 C by 33
nA, from 1227.6 to 1261.0 nA with every pin high and from 1131.7 to 1165.0 nA with every pin low
(operating points of `benches/ctrl_leak_states.sp` limited to those two states).

### Failures

- The hold row judged a 4 ns hold (the design review, Review of the first release, G1): the
  minimum input delay was set on CLK's falling edge, so STA took the inputs as stable until CLK
  fell, and the latches' closing was timed through dC's late arc. The worst hold slack was 2.8824 ns
  slow and 3.5362 ns fast (the CI run of 9585c53). On the 0.1 ns window, with the closing timed
  from CLK, it is 0.0429 ns slow and 0.0808 ns fast, and setup is 0.0703 and 0.3338 ns (`signoff
  sim signoff/altsen.toml ctrl_flow`, commit d42b003, routed netlist); the constraints' loads of
  3b12015 give the same netlist and slacks (`make ctrl`). The worst hold endpoint is the latch of
  D[0], where STA sees the input reach D 0.5 ps before GATE falls and the Liberty's hold time of
  -43.4 ps gives the slack.
- The first routed controller made read access at sf_hot 3.006 ns against 3.0 (`signoff sim
  signoff/altsen.toml access --corner sf_hot`, commit 15017c1, extracted core of the first
  floorplan), against 2.969 ns with the Yosys netlist (the CI run of d2990ec). The routed wire
  delayed WL, most of it the 26.8 fF on wlenb (`make all`, commit 15017c1). A denser placement did
  not clear it, but the drawn core's attempts 2 and 3 did, and sf_hot now reads in 2.039 ns (the
  same command at 7bf12ed, extracted core).
- The same controller put standby leakage over its row again (Whole macro, attempt 3), because the
  flow had put 9 buffers on the latched row address (the same `make all`), which flow settings did
  not remove. Two kept predecoders now let each latched bit drive four gates, and SE's `buf_16`
  became a `buf_8`. The flow then adds no buffers and the routed netlist has 94 cells (`make ctrl`,
  commit 7bf12ed).
- The input latches' hold held only for a sharp CLK edge (the design review, Review of the checks in
  their hardest state, H3). With a 0.2 ns CLK transition the hold slack was -0.0502 ns at slow
  (commit 6ca2e66), because one `nor2_2` with CLK on pin A closed all 11 latches through about 35 fF
  and lowered their GATE 0.199 ns after the edge in STA, against 0.1035 ns at 0.03 ns. Two gates
  gave -0.0001 ns. Three gates with CLK still on pin A gave 0.0395 ns, but the gates_slow run of
  ctrl_sim failed 1152 times, because the kit's Verilog latch has no negative hold and GATE fell
  after the inputs had changed (6ca2e66 + change). CLK on pin B, the device next to the output,
  lowers GATE 0.098 to 0.114 ns after the edge in the slow SDF, and ctrl_sim passes. With dC wired
  straight into the three gates its load doubled, and LAT rose 0.634 ns after WL at tt against 0.564
  ns (`benches/ctrl_chain.sp`, CLK from a `buf_8`, + change). dC now reaches them through a `buf_1`,
  LAT rises 0.567 ns after WL, and the latches open 0.464 ns after WL falls against 0.429 ns, since
  the buffer delays only their opening. On transistors (`benches/ctrl_chain.sp` with a 0.2 ns CLK
  ramp at the pin, routed netlists of 6ca2e66 and d93d548), CLK to the WE latch's inner gate falls
  from 0.213 to 0.142 ns at tt and from 0.307 to 0.199 ns at ss, 1.08 V, 125 C.

## Controller bench

ctrl_sim (`benches/ctrl_sim/run.py`, after `make ctrl`) clocks the controller at 8 ns in Icarus
into the core model at `model/typical.params`, with every kit cell on its own Verilog model.

| Run | Design | Delays |
|---|---|---|
| rtl | RTL, column decoder behavioural | typical SDF of the cells that the RTL names |
| gates_typical | routed netlist | OpenSTA on the typical Liberty with the flow's SPEF and constraints |
| gates_slow, gates_fast | routed netlist | the flow's slow SDF at maximum, its fast SDF at minimum |

Each run writes and reads the checkerboard, the walking-address words, and the inverse checkerboard
and March C- with inputs valid only from 0.5 ns before CLK to 0.1 ns after it. A failure is a wrong
read bit or a protocol error (a WL while PCHB is low, two wordlines, SE in a write, LAT high while
WL falls, WD or WDB in a read, CS and CSB not complementary when WL rises, or an output at X or Z).
Since the core keeps its typical parameters, the slow and fast runs check order and protocol only.

The kit's latch model gives its hold as a `$setuphold` with delayed signals, which Icarus does not
run, and the bench drops the SDF's timing checks (Icarus does not run them and warns about each), so
in Icarus a latch follows D until GATE falls at its pin: a zero hold where the Liberty gives a
negative one. The window's margin in Icarus is measured on copies of `benches/ctrl_sim/ctrl_tb.sv`
with HOLD lowered, compiled as the gates_slow run (the routed netlist with the flow's slow SDF at
maximum). The flow's SDF carries the 0.2 ns CLK edge, and at commit d93d548 (`make ctrl`, then
`benches/ctrl_sim/run.py`) HOLD 0.096 ns gave 0 failures, 0.094 ns 640, 0.090 ns 704 and 0.086 ns
928. So Icarus leaves 4 to 6 ps at the pins where STA, with its 5% derate, leaves -4.9 ps before the
Liberty's hold time: the two agree on the race at the pins, and the margin of the 0.1 ns window is
the latch's negative hold, 44.5 ps at slow and 63.7 ps at fast in STA at that edge. With a `buf_8`
on CLK and one latch gate (commit d42b003, `signoff sim signoff/altsen.toml ctrl_sim`), HOLD 0.098
ns gave 0 failures and 0.096 ns 160. The access bench's windowed reads hold their inputs only 0.1 ns
on transistors and read right at every corner and crossing, with CLK from a `buf_8`.

The first gate run at tt failed with 3352 failures (`signoff sim signoff/altsen.toml ctrl_sim`,
recorded in 883cc6a, routed netlist), because the bench's own SDF gave CLK a 0.1 ns edge. The
typical SDF now comes from the flow's constraints and SPEF (commit 948d75e), so a slower CLK driver
than the flow's can make this bench fail again.

## Model

`model/altsen_model.sv` is a real-number model. The input latches and the controller's edges are
fixed delays from CLK, and `model/altsen_core_model.sv` holds the array and the sensing path. A
read starts when the later of WL and SE rises on a precharged, clamped column. SO - SOB settles as
v_s (1 - exp(-t / tau)) with v_s = r_t i_cell (1 - n_sigma offset_sigma), the offset against the
signal. The restore's first stage does not regenerate, so it decides when the integral
v_s (t - tau (1 - exp(-t / tau))) reaches w_need, and Q follows by t_out or LAT's rise by t_lat_q:

    access = max(t_clk_wl, t_clk_se) + t_sense + t_out,   or   t_clk_lat + t_lat_q when later.

A signal that the offset reverses reads wrong, and a decision after LAT closes leaves Q unknown.
The bench `model` (`model/characterise.py`) takes every parameter from `model/decks/` on the
corner's sign-off netlist, with the drawn core extracted:

| Parameter | Deck | Taken as |
|---|---|---|
| t_clk_wl, t_clk_se, t_clk_lat and the falls | chain.sp, the routed controller on its loads | CLK pin 50% to each line's 50% crossing |
| i_cell | cell.sp, one group | the open cell's current at its column's VSS source |
| r_t, tau | sense.sp, test current i_cell | settled SO - SOB over i_cell, and its 63% time, in the read of 0 |
| w_need, t_out | sense.sp | SO - SOB integrated from SE until B crosses mid-supply, then B to Q |
| t_lat_q | sense.sp, LAT opened late | LAT to Q |
| offset_sigma | offset.sp, 40 seeds, +-60 uA in 0.5 uA steps | sigma of the switching current over i_cell |

It runs the access testbench with n_sigma = 0, then the inverse checkerboard and March C- with
n_sigma = 3, and at tt the access bench's first eight cycles (`model/decks/access.sp`, written by
`benches/make_decks.py`) once on transistors to compare. Those cycles hold their inputs the whole
cycle and rise CLK in 0.04 ns, the conditions that the model's fixed delays stand for. The model leaves
out write timing, the latches' setup and hold, read disturb, power and leakage. Every cell has the
same current, and the offset is applied against every read rather than drawn per read. In the CI
run of 9585c53 its access is 38 to 86 ps earlier than the extracted core's.

chain.sp first instantiated the whole macro, so a third of the model's access at tt compared the
macro with itself (the design review, Review of the first release, G3). It now holds the routed
controller, the four column groups and write drivers from the sign-off netlist, on WL0 one real
cell a column with its bitline wire and the other cells' junctions, on the other wordlines their
access gates and wire, and the macro's wire estimates on the column lines. Its edges are 10 to
34 ps earlier at tt than the whole macro's (t_clk_wl 0.3656 against 0.3761 ns, t_clk_lat 0.963
against 0.997 ns), and model_agreement at tt moved from 3.68% to 4.54% (`signoff sim
signoff/altsen.toml model --corner tt`, commit d42b003 before and 153297f after, extracted core).
The edges differ by the solver alone: run at the whole-macro decks' reltol of 1e-3, the new deck
gives the old edges to within 1 ps (t_clk_wl 0.37607 ns), and at 1e-5 they move 0.4 to 0.7% earlier than at the
sign-off's 1e-4 (ngspice by hand on the deck of 153297f as the model bench wrote it at tt). So the
whole-macro access bench, which runs at 1e-3 for time, times the control edges about 3% late, and
the model's shortfall against it is that much larger than against the transistors.
- The new chain.sp found no operating point at ss_cold (timestep too small at the first point,
  every node NaN), so the model bench failed there in the CI run of 9907756. Without the column
  groups it converged, and at the whole-macro decks' reltol of 1e-3 too; the old deck had started
  its 256 cells by .ic at 1e-3. It now takes KLU and 1000 operating-point iterations, which converge
  at every corner and leave tt's edges unchanged to the last printed digit (ngspice by hand on the
  decks that CI wrote at each corner).

- With a fixed SO - SOB (v_need) for the decision and r_t and tau averaged over reads of 0 and 1,
  the model read 1536 wrong bits at ss_cold and sf_hot with a 3-sigma offset (`signoff sim
  signoff/altsen.toml model` on the model of c0b4d1a, recorded in 38b9167, model). On transistors a
  weaker signal decides later at a smaller SO - SOB, because the restore integrates its input, and
  the two reads differ by the path's systematic offset. Hence w_need and the read of 0 (a5df37b).
- The sense deck ended before Q rose at ss_cold and now runs to 44 ns. The chain deck stopped at
  ss_cold and now starts the cells in a checkerboard, and the offset sweep grew from +-20 uA when a
  sample at ff_hot did not switch (both a5df37b).

## Whole macro

`benches/make_decks.py` writes the access, checkerboard, power and leakage decks. They use a 0.2 ns
step cap, reltol of 1e-3 and KLU, because the first runs were too slow for the checkerboard in CI.
The checkerboard keeps them too: looser settings read wrong bits or stopped at some corner (CI time,
below).

The access bench proves the input window on transistors. It writes the walking address (words 1,
2, 4, 8, 16, 32 and 0, each with its own data) with the inputs valid only from 0.5 ns before CLK's
50% point to 0.1 ns after it, and reads it back the same way. Outside that window every address bit,
every data bit and WE take the other value: a write is wrapped in a read of the complement word, and
a read in a write of the complement data to it. Each written word and its complement word start at
the complement of the data, so a lost write, a write to the complement word and a read of it all
read back wrong. Before the windowed reads, word 63 (1111, the complement of word 0) is read with
the inputs held, and word 0 is read a second time held after its windowed read, so every bit changes
at once in one read and one word is read twice. CLK rises in 0.2 ns (10 to 90%) in the writes of
words 1, 4, 16 and 0 and in the windowed reads of words 0, 2, 8 and 32, and in 0.04 ns elsewhere.
The pins are driven from PWL sources through about 50 ohm of the kit's rsil, so each 50% crossing
lies on the window at every corner. The kit buffers that drove the pins before put their own
corner-dependent delay between the PWL and the pin, and the old deck's hold was exact only because
a `buf_8` on CLK tracked the `buf_1` on each input. `meas.access` counts a wrong bit for any Q
crossing in a read whose bit holds, a second crossing in a read whose bit changes, and any crossing
in a write listed after the first read (the design review, Review of the checks in their hardest
state, H5). The walking address was the checkerboard's tail before, and the replay test of the
decoder faults now replays the access bench.

| Access bench, extracted core | tt | ss_cold | ff_hot | sf_hot | fs_cold | ss, 1.08 V, 105 C | ff, 1.32 V, -40 C |
|---|---:|---:|---:|---:|---:|---:|---:|
| Access (ns), old deck (CI run of acf9844) | 1.509 | 2.474 | 1.152 | 2.072 | 1.833 | 2.504 | 0.974 |
| Access (ns), this deck | 1.541 | 2.508 | 1.165 | 2.108 | 1.870 | 2.539 | 1.000 |
| Earliest Q change after CLK (ns) | 1.315 | 2.048 | 1.010 | 1.687 | 1.611 | 2.114 | 0.864 |
| Unselected CSB past VDD - 0.3 V before WL rises (ns) | 0.387 | 0.364 | 0.384 | 0.363 | 0.378 | 0.352 | 0.410 |
| Wrong bits, 9 reads and 7 writes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The corners are the CI run of 68e9c2f and the crossings `signoff sim signoff/altsen.toml access
--corner ss_cold --at temp=105` and `--corner ff_hot --at temp=-40` at commit defc926 (the same
access deck and circuits). Access is worst in a windowed read at every corner, of word 2 or of word
32, both with the slow CLK edge. The column margin is now set by the window: the address arrives
0.5 ns before CLK, and the old column must close before the wordline opens, against about 2.5 to
3.3 ns when the address came at the falling edge.

Standby leakage at ff_hot missed its 10 nA a bit four times (the design review, Review of the first
cut, F2), and then had to make room for the replica column of the second release, which adds about
0.35 nA a bit (90 nA) and must stay at or under 9.5 (the architecture, Second release: replica-timed
read): at most 9.15 nA a bit without it. Rows are `signoff sim signoff/altsen.toml leakage --corner
ff_hot` (with `--schematic` where the run says schematic) or a CI run; "+" marks a change applied to
the commit's tree for the run and not committed in that form.

| Attempt | Change | Run | Controller (uA) | Bitcells (uA) | Columns (uA) | nA a bit |
|---|---|---|---:|---:|---:|---:|
| 1 | restore's standby crowbar removed | e9e9598, schematic | 1.95 | 3.79 with columns | | 22.4 |
| 2a | controller drivers sized to their loads | 96049f9, schematic | 1.112 | 0.769 | 2.961 | 18.91 |
| 2b | restore's long tail over a minimum-L switch | CI run of d2990ec, extracted | 1.113 | 0.769 | 1.400 | 12.82 |
| 3 | 1 us standby window, pull-up at L 0.25, routed controller | d4819c6, extracted | 1.372 | 0.555 | 0.711 | 10.30 |
| 4 | predecoded rows, SE on a `buf_8` | 7bf12ed, extracted | 1.150 | 0.555 | 0.710 | 9.43 |
| 5 | bench in the worst idle pin state (A = 63, D = 15, WE = 1) | be59401, extracted | 1.246 | 0.555 | 0.710 | 9.81 |
| 6a | csa enable as two 10/0.13 in series, both on SE | be59401 + change, schematic | 1.246 | 0.555 | | 9.29 |
| 6b | a 20/0.13 switch on PCHB over the 10/0.13 enable | be59401 + change, schematic | 1.246 | 0.555 | 0.584 | 9.32 |
| 6c | 6b and the write driver's pulls as two 4.0/0.13 in series | be59401 + change, schematic | 1.246 | 0.555 | 0.553 | 9.19 |
| 6d | 6c with the switch at 12/0.13 and the enable at 8/0.13 | be59401 + change, schematic | 1.246 | 0.555 | 0.540 | 9.14 |
| 6e | 6d and CLMPB from an `inv_2` | be59401 + change, schematic | 1.228 | 0.555 | 0.540 | 9.07 |
| 6 | 6e as committed | d42b003, extracted | 1.228 | 0.555 | 0.532 | 9.04 |
| after 6 | three latch gates for the CLK transition range (Controller flow) | f88084b, extracted | 1.261 | 0.555 | 0.532 | 9.17 |

- The last row is no attempt: the controller's fix for a slow CLK edge added 33 nA, and the 9.17 nA
  a bit leaves 0.33 nA a bit for the replica column against the plan's 0.35, so the replica release
  must find about 5 nA more (`signoff sim signoff/altsen.toml leakage --corner ff_hot`).
- Attempt 1. The bench gave 1621 nA a bit, almost all in the restores (recorded in e9e9598,
  schematic), because B was held high in standby and fed the stage-2 mirror backwards through the
  PMOS pair. B is now held low by an NMOS on SEB.
- Attempt 3. A read leaves SO, SOB, X and T1 low and they recharge by leakage alone, so the old
  60 ns window measured the recharge. The bench now averages the last 20 ns of a 1 us low phase
  (commit 1bbbde7). The routed controller leaked 0.163 uA more than the Yosys netlist on one bench
  (1.276 against 1.113 uA at 15017c1 and in the CI run of d2990ec, extracted), which took the row
  over again until attempt 4 (Controller flow).
- Attempt 5. The bench had held A, D and WE low, the state that leaks least (the design review,
  Review of the first release, G2). While CLK is low the input latches follow the pins into the
  predecoders and the write-data gates, and only the controller and the open column (A[1:0]) see
  them. `ngspice -b benches/ctrl_leak_states.sp` (commit 3e10924, routed netlist, operating points
  at ff_hot) steps the controller through all 2048 idle states: 1150.1 nA with every pin low,
  1246.0 nA with every pin high (the worst), median 1187.2 nA. The bench holds the worst state.
- Attempt 6. Each csa enable leaked about 44 nA from DL's precharge through the open column (an
  operating point of one group at ff_hot, ngspice by hand on the schematic of be59401; the design
  review's Review of the first cut, F2, gives 45 nA). Stacking a second device on SE (6a) cut that
  but made SE slower, and read access at ss_cold went from 2.102 to 2.151 ns (`signoff sim
  signoff/altsen.toml access --corner ss_cold --schematic` on be59401 and with each change). PCHB is
  already high when SE rises, so a switch on PCHB (6b) stacks the enable at no cost to SE's load
  and gave 2.110 ns. Smaller devices (6d) leak less, and the enable and switch drop 13 mV at
  ss_cold against 6 mV for the enable alone (csa_op, schematic); read access at ss_cold is 2.111 ns
  (schematic) and 2.474 ns (extracted, commit d42b003). The write driver's stack halves its
  leakage (3.5 against 7.5 nA a side, the same kind of operating point by hand), and CLMPB's `inv_4`, idle low, drew 18 nA more than an
  `inv_2`. CLMPB rises only in writes, which have the whole high phase.

`make access-mismatch` runs the access bench at ss_cold with 10 fixed mismatch seeds. On attempt 3
of the drawn core with the Yosys controller every sample read right, with a mean of 2.556 ns and a
sigma of 0.040 ns against 2.396 ns without mismatch (`signoff sim signoff/altsen.toml access
--corner ss_cold --samples 10 -j 3`, commit dbb1cbd, extracted core). It predates SE's `buf_8`.

## Drawn core

`layout/colgroup.py` draws one column group from the kit's PCells in seven sections, left to right:
precharge, mux, quad, diodes (M3/M4 with the equaliser and the enable), the restore's input pair,
its loads and stage 2, and the latch with the buffer. Each section has an upper and a mirrored
lower row whose gates face a Metal4 channel. Neighbours that share a net are joined on Metal2, so DL
and DLB run as source bars from the mux into the quad. Every other net gets one track, only as long
as its landings span, reached by Metal3 stubs from the upper row and Metal5 stubs from the lower.
Tracks are on a 1.4 um pitch, chosen to shorten the sensing nets' stubs first, and each channel is
only as deep as its section's tracks. M1/M2, M3/M4 and the input pair are in common centroid.

| Figure (`signoff run signoff/colgroup.toml`, commit d42b003, extracted layout) | Value |
|---|---|
| Area | 134.5 x 32.0 um, 4307 um2 |
| Wiring | 302 fF in all, with SO 35.0, SOB 32.9, DL 31.8, DLB 32.1, X 19.9, A1 14.4, A2 15.1 and T1 16.9 fF |
| DRC, LVS | zero errors, 76 devices and 25 ports match |
| sense_stability | 0% at every corner |

The csa's switch on PCHB (Whole macro, attempt 6) added a device and a track to the diodes' section,
and with it 2.2 um of width, 1.7 um of height and 14 fF of wiring over attempt 3 below (4004 um2,
288 fF, commit dbb1cbd).

What limits the wiring now is inside the devices. Of SO's 33 fF, 7.7 fF is to X and 5.0 fF to DL,
between the strips and gates of M3 and M1. Magic's extraction for this kit gives no n-well junction
capacitance, so the M3/M4 wells on SO/SOB are missing from the extracted netlist and the extracted
access figures are slightly optimistic. csa_op probes devices by name, so it needs `--schematic`.

### Attempts

The first floorplan ran each net across the shared channel from its leftmost to its rightmost
landing, and every stub crossed the whole channel. Wiring is from `signoff run
signoff/colgroup.toml` and access from `signoff sim signoff/altsen.toml access --corner ss_cold`
at each commit (the CI run for d2990ec), extracted, with the Yosys controller.

| Attempt | Commit | Change | SO / SOB | DL / DLB | A1 / A2 | All (fF) | ss_cold access (ns) |
|---|---|---|---|---|---|---:|---:|
| first floorplan | d2990ec | one channel, full-span tracks | 58 / 51 | 58 / 52 | 35 / 33 | 544 | 3.638 |
| 1 | | track pitch 0.6 and 1.5 um | more, not less | | | | not run |
| 2 | 7e1cf70 | rows facing the channel, Metal2 joins, tracks over the landings | 34.6 / 34.1 | 31.4 / 32.0 | 16.3 / 16.6 | 294 | 2.416 |
| 3 | dbb1cbd | input pair in two units a side instead of four | 33.2 / 31.8 | 31.4 / 32.0 | 15.1 / 15.1 | 288 | 2.396 |

Attempt 3 draws the input pair as two units of four fingers a side in a 2 x 2 cross, which removes a
landing each from SO, SOB, A1 and A2 and four edge strips from T1 and shortens their tracks.

## Crossings

Each block's shortest bench ran once outside CI at the crossings. The sa_step, csa_op and read SNM
figures were recorded in d2990ec, on the schematic, by `signoff sim` or the same decks in ngspice
with the kit's corner section, and every sa_step came back to within 0.01%. Access and output hold
(the earliest Q change after CLK) are `signoff sim signoff/altsen.toml access --corner ss_cold --at
temp=105` and `--corner ff_hot --at temp=-40` at commit defc926, extracted core, read by `python3
doc/datasheet_plots.py --crossing RUN`; every read was right in both, with the windowed walking
address and the slow CLK edges (Whole macro), and no Q crossed where it should hold. At d42b003,
before them, the two gave 2.504 and 0.974 ns of access and 2.116 and 0.862 ns of output hold.

| Crossing | sa_step overshoot | csa_op C(SO)/gm(M3), loop gain | Read SNM | Access | Output hold |
|---|---|---|---|---|---|
| ss, 1.08 V, 105 C | 0% | 0.44 ns, 0.90 | in the read_snm row | 2.539 ns, the worst | 2.114 ns |
| ff, 1.08 V, 105 C | 0% | 0.31 ns, 0.89 | in the read_snm row | | |
| ff, 1.32 V, -40 C | 0% | 0.19 ns, 0.88 | 272 mV | 1.000 ns | 0.864 ns, the least |
| ff with wcs passives | 0% | | | | |
| ss with bcs passives | 0% | | | | |

The CI run of 68e9c2f gives 2.508 ns and 2.048 ns at ss_cold (extracted core). Before
the crossings were quoted (the design review, Review of the first release, G5), the datasheet gave
ss_cold's access and ff_hot's output hold as the worst.

## CI time

CI must finish on a machine with 2 cores within 120 minutes, so the whole `.ci/run` must stay under
200 CPU-minutes, and at or under 170 to leave room for the offset row at the slow corner's hot end
and the replica bench. Before is `.ci/run` in a clean clone of acf9844 with an empty HOME on all 8
cores: 44 min 27 s of wall time and 217 min 25 s of user plus 1 min 24 s of system time (`time`),
218.8 CPU-minutes. After is the same in a clean clone of 68e9c2f under `taskset -c 2-7`: 36 min 33 s
of wall time and 182 min 43 s of user plus 1 min 15 s of system time, 184.0 CPU-minutes, both
configurations SIGNOFF PASS. Under `taskset -c 0,1` the same clone took 109 min 22 s of wall time
and 203 min 9 s of user plus 1 min 29 s of system time, 204.6 CPU-minutes, also SIGNOFF PASS: two
cores finish inside CI's 120 minutes, but the CPU time is over the 200 that the workplace allows.
A bench's figure is the sum of its runs' wall times, each run one
ngspice process on one core, read from the run folders' file times. They overstate CPU time where
the cores were shared: before, other simulations ran beside CI for part of the run, and the sum over
all runs (250 minutes) exceeds `time`'s figure. The snm runs take under a second each.

| Bench (s, before / after) | tt | ss_cold | ff_hot | sf_hot | fs_cold | Sum |
|---|---:|---:|---:|---:|---:|---:|
| checkerboard | 1920 / 1352 | 1912 / 1436 | 1827 / 1323 | 1806 / 1351 | 1865 / 1346 | 9330 / 6808 |
| access | 196 / 243 | 223 / 251 | 192 / 224 | 185 / 237 | 195 / 238 | 991 / 1193 |
| model | 527 / 396 | 496 / 367 | 293 / 229 | 333 / 221 | 340 / 260 | 1989 / 1473 |
| sa_offset (40 seeds) |  | 827 / 462 |  |  |  | 827 / 462 |
| sa_step | 45 / 15 | 109 / 40 | 40 / 15 | 46 / 13 | 52 / 14 | 292 / 97 |
| sa_step (colgroup) | 44 / 14 | 89 / 34 | 43 / 14 | 41 / 13 | 45 / 15 | 262 / 90 |
| power | 172 / 156 |  |  |  |  | 172 / 156 |
| leakage |  |  | 107 / 93 |  |  | 107 / 93 |
| ctrl_flow (no corner) | 80 / 47 |  |  |  |  | 80 / 47 |
| ctrl_sim (no corner) | 10 / 6 |  |  |  |  | 10 / 6 |
| snm (10 runs) | | | | | | 10 / 0 |
| fault bitcell_access_length | | | | | | 859 / 448 |
| fault bitcell_pullup_gate | | | | | | 5 / 5 |
| fault ctrl_lat_without_clk | | | | | | 57 / 52 |
| fault quad_gate_via | | | | | | 4 / 3 |
| All benches and faults | | | | | | 14995 / 10933 |

The plan of the benches:

- The checkerboard is 64 writes and 64 reads. The walking address that was its tail now sits in the
  access bench, written and read inside the input window, where the window needed new cycles anyway.
- The checkerboard's pins are driven through resistors, as the access bench's are, which takes the
  12 bench buffers out of its netlist. It keeps reltol 1e-3 and the 0.2 ns step cap: every looser
  setting tried either read wrong or stopped at some corner (Failures, below).
- The offset row's sweep takes 2 uA steps over +-50 uA and then 0.1 uA steps over +-2 uA around the
  crossing, 92 points against 1001, and the cell current's 3 ns transient a 100 ps step. Its planted
  fault runs the same 40 samples.
- The sensing path's step bench (in both configurations) and the model's sense deck take a 20 ps
  step cap in place of the default of 5 and 10 ps.
- The model compares itself with the transistors on an eight-cycle deck of its own, not on the
  access bench.

Every bit still read right and no row failed. The rows before and after:

| Row | Where | Before (acf9844) | After (68e9c2f) | Why it moved |
|---|---|---:|---:|---|
| read_access (ns) | tt / ss_cold / ff_hot / sf_hot / fs_cold | 1.5085 / 2.4744 / 1.1518 / 2.0716 / 1.8331 | 1.5407 / 2.5082 / 1.1651 / 2.1084 / 1.8699 | the windowed reads with CLK rising in 0.2 ns and CLK's added load |
| checkerboard, read_disturb (bits) | every corner | 0 | 0 | |
| sense_offset | ss_cold, 40 seeds | 0.09358 | 0.09358 | |
| read_snm (mV) | worst, ff_hot at 105 C | 161.79 | 161.79 | |
| sense_stability (%) | every corner, both configurations | 0 | 0 | |
| power (mW) | tt | 1.5504 | 1.5554 | CLK's added load |
| standby_leakage (nA a bit) | ff_hot | 9.0435 | 9.1737 | the three latch gates |
| model_agreement (%) | tt | 4.541 | 3.755 | the model's own eight-cycle deck with CLK rising in 0.04 ns |
| model_patterns (bits) | every corner | 0 | 0 | |
| controller_bench, controller_reset, controller_routed | | 0 | 0 | |
| controller_setup / controller_hold (ns) | | 0.0703 / 0.0429 | 0.0715 / 0.0445 | both ends of the CLK range, the split latch gate |

No row moved through the new solver settings alone: sa_offset gave the same 40 samples to the last
printed digit, sa_step at ss_cold the same step to 0.001 mV and the same overshoot, and the model's sense deck
its figures within 0.7% at tt (`signoff sim` and ngspice by hand on the same decks at f88084b).

### Failures

- Looser solver settings read wrong or stopped. On the access bench at tt, reltol 2e-3 with a 1 ns
  cap, trtol 20, vntol 1e-5, abstol 1e-10 and chgtol 1e-13 read 21 wrong bits; reltol 2e-3 with
  trtol 20 and a 1 ns cap read right but moved SE's rise by 82 ps, and at ss_cold CLK to WL by 57 ps
  and access by 106 ps (4%). On the whole checkerboard at ss_cold the same settings read 45 wrong
  bits and changed 45 cells. reltol 2e-3 with a 1 ns cap moved access at tt by 4.5 ps, but stopped
  with "timestep too small" on the access bench at ss_cold (64 ns) and on the checkerboard at sf_hot
  (792 ns, node cs0); so did the checkerboard at sf_hot with a 0.2 ns cap, and with itl4 50. With
  `rshunt=1e12` (1 Tohm from every node to ground), or with a 0.5 ns cap, that run finished with no
  wrong bit and no changed cell, in 1038 and 1055 s against about 1400 s at the strict settings,
  but with both at once the checkerboard stopped at fs_cold (656 ns, node latn in the controller;
  `signoff sim signoff/altsen.toml checkerboard` at commit defc926). itl4 and
  maxord changed no count of iterations or time points: at the strict settings about one time point
  in five is rejected for its truncation error (`.options acct` on a 106 ns slice at tt: 1441
  accepted, 407 rejected, 7602 iterations, 151 of 163 s in device evaluation). These are ngspice by
  hand on the decks that `signoff sim` wrote, the access bench at commits 6cbeb1d (tt) and f88084b
  (ss_cold) and the checkerboard at f88084b, with only the options and the cap changed.
- The coarse and fine sweep took longer than one sweep in the model's offset deck (4.8 against
  4.1 s a sample at tt), where the sweep has only 241 points: each sweep pays its own operating
  point. The model keeps its single sweep.

## Figures and runs

Each figure here names its run by command and commit, and its source (model, schematic or
extracted layout). For a figure measured on a working tree, the commit is the one that recorded it.

## Layout rules script

`layout/rules.py` measures the kit's rules LU.b and wide-line spacing (M1.e, M2.e to M5.e, M1.f to
M5.f and TM2.bR) on a GDS, beside the kit's DRC that `signoff` runs. You run it as `python3
layout/rules.py GDS [--top CELL]`. It prints every violation with its worst place, ends with
`lu_b_violations` and `wide_spacing_violations`, and exits 2 when it can't run.

For LU.b every part of an N+ area outside an n-well must lie within 20 um of a substrate tie. Each
tie is grown by a 512-sided polygon that never falls inside the 20 um circle and reaches at most
2 nm beyond it. A line is wide where it survives a shrink and regrow by half the rule's width, and
its space to other metal on the layer is checked where their edges face over a run strictly longer
than the rule's run.

The script is stricter than the kit's decks in three places, found by running the kit's
`run_drc.py` on the test cases (recorded in commit 0b2b762):

- The kit's LU.b flags only an N+ area that lies wholly beyond 20 um of every tie, so it passes the
  cases `rules_lu_b_far` and `rules_lu_b_between`, which the script fails.
- The kit's wide-line checks keep KLayout's default shielding, under which a wide line's own edges
  hide a wide neighbour, and they missed the two 11 um lines of `rules_m2_very_wide`. The script
  turns shielding off.
- The kit's TM2.bR is a recommended rule, skipped with `--no_recommended` and not checked inside
  IND. The script checks it everywhere.

On the kit's 256 x 16 SRAM macro the script found no violation (recorded in commit 0b2b762).

## Repairs for the review of the first release

Where each finding of the design review's Review of the first release stands in these notes; the
review table (Altsen design review) gives each its run.

- G1, the hold row on the datasheet's window: Controller flow, Failures, and Controller bench.
- G2, leakage in the worst pin state with room for the replica: Whole macro, attempts 5 and 6.
- G3, the model's control edges from the controller's own bench: Model.
- G5, the crossings quoted: Crossings.
- G6, these notes: each figure names its command and commit, and the run logs went in 116545c.

## Repairs for the review of the checks in their hardest state

- H3, the input window over the CLK transition range: Controller flow (the slacks at both ends and
  the latch gates' failure) and Whole macro (the access bench's windowed writes and reads).
- H5, every Q edge counted: Whole macro, the access bench's count of Q crossings.
- H1, H2, H4 and H6 belong to the next issues. The CI time that makes room for them is CI time,
  above, where the target of 170 CPU-minutes is still missed.
