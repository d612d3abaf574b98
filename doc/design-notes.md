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

`rtl/altsen_ctrl.sv`, built by `make ctrl`: `flow/synth.tcl` (Yosys, read_slang; the kit cells that
the RTL instantiates by name are read from the typical Liberty as blackboxes and kept; abc maps
only the decoders; hilomap for constants) writes `build/ctrl/altsen_ctrl.v`, and
`flow/ctrl_spice.py` writes it as `.subckt altsen_ctrl` in `build/ctrl/altsen_ctrl.sp`, each
instance in the port order of the kit's own `.subckt` line. As built from the current RTL: 117
cells, 608 transistors (the generator's count over the kit's subcircuit bodies). The generator
stops with a non-zero exit on a cell not in the kit, a cell port unconnected or unknown, a constant
on a pin, an assign joining two ports, a port or net with nothing on it (or a net with one pin), or
text it can't parse; `tests/test_ctrl_spice.py` runs it on `tests/cases/ctrl_tiny.v`.

The chain (all named cells with keep; c0 is the CLK pin itself):
- dA = CLK through `sg13g2_dlygate4sd1_1`, the shortest delay cell; wlen = dA through `buf_8` (16
  wordline gates) and `buf_4` (SE, WD, WDB). dA lets LAT fall before WL, and lets the unselected CS
  close and PCHB rise before WL and WD rise.
- dC = dA through `sg13g2_dlygate4sd3_1`: act = CLK | dC, as two `nor2_2` (one for the 11 latch
  gates, one for the column gates and `inv_2` to act). PCHB falls and the latches open dC after
  CLK falls, well after WL, SE, WD. dC in series after dA keeps dA < dC at every corner.
- dB = dC through `sg13g2_dlygate4sd2_1`; LAT = `nand3_1`(CLK, dB, !WEl) into `inv_2`, CLK on the
  fastest input, so LAT falls first.
- Drivers for the estimated loads: WL `nand2_1` + `inv_4`; CS `inv_4` and CSB `buf_4` from one
  `nor2_2`(actn, dec); PCHB `buf_8`; CLMPB `nand2_2` + `inv_8`; SE `nand2_1` + `inv_4`; WD/WDB
  `nand3_1` + `inv_2`. Input latches: 11 `sg13g2_dlhq_1`, transparent while act is low.

Margins in ns from `benches/ctrl_chain.sp` (one write, then one read; 50% crossings; CLK is the
macro's pin after the bench's `buf_8`), run by hand with ngspice 45 on the schematic: the generated
netlist on the kit cells' transistors, output loads the architecture's estimates, no wire inside
the controller. tt 1.2 V 25 C; ss_cold 1.08 V -40 C; ff_hot 1.32 V 105 C; sf_hot 1.08 V 105 C;
fs_cold 1.08 V -40 C; ss_hot 1.08 V 105 C; ff_cold 1.32 V -40 C.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | ss_hot | ff_cold |
|---|---:|---:|---:|---:|---:|---:|---:|
| wl_rise_ns (CLK to WL, read) | 0.373 | 0.593 | 0.273 | 0.469 | 0.477 | 0.588 | 0.251 |
| lat_after_wl_ns | 0.510 | 0.667 | 0.442 | 0.673 | 0.562 | 0.793 | 0.347 |
| lat_fall_before_wl_ns | 0.259 | 0.413 | 0.187 | 0.321 | 0.333 | 0.407 | 0.173 |
| wl_fall_before_pchb_ns (read) | 0.531 | 0.734 | 0.443 | 0.689 | 0.615 | 0.828 | 0.358 |
| wl_fall_before_pchb_w_ns (write) | 0.534 | 0.740 | 0.446 | 0.694 | 0.620 | 0.834 | 0.361 |
| wd_fall_before_pchb_ns | 0.554 | 0.769 | 0.460 | 0.716 | 0.644 | 0.862 | 0.374 |
| se_fall_before_pchb_ns | 0.507 | 0.698 | 0.425 | 0.657 | 0.587 | 0.790 | 0.342 |
| wl_fall_before_open_ns (WL fall to latch GATE rise) | 0.336 | 0.414 | 0.309 | 0.441 | 0.365 | 0.520 | 0.230 |
| hold_ns (CLK to GATE_BB fall inside the WE latch) | 0.133 | 0.214 | 0.098 | 0.174 | 0.166 | 0.212 | 0.090 |
| hold_pin_ns (CLK to the GATE pins' fall) | 0.051 | 0.077 | 0.041 | 0.072 | 0.058 | 0.080 | 0.036 |
| cs_fall_before_wl_ns (unselected CS0) | 0.162 | 0.261 | 0.120 | 0.203 | 0.211 | 0.257 | 0.110 |
| cs_fall_before_wd_ns | 0.180 | 0.294 | 0.133 | 0.227 | 0.235 | 0.286 | 0.122 |
| pchb_rise_before_wl_ns | 0.155 | 0.259 | 0.111 | 0.198 | 0.204 | 0.248 | 0.104 |

Every margin keeps its sign at every run; the unselected rows, SE and LAT in the write cycle stay
under 2 mV. A tt run of the same deck with every output saved showed WL1, CLMPB, WD1, WD3, WDB0,
WDB2 rising and CS1 alone staying high in the write (address 5, D = 0101), WL11, SE, LAT rising and
CS2 alone staying high in the read (address 46), no other output crossing 50%, and every output
within 1 mV of its idle level (WL, CSB, PCHB, CLMPB, SE, LAT, WD, WDB low; CS high) through the first
CLK-low phase (R8).

Design failures:
- First cut: c0 = CLK through `sg13g2_buf_4`, and WL = `inv_4`(`nand3_1`(wlen, two predecoded
  pairs)). CLK to WL was 0.49 ns at tt (budget 0.35 ns) in benches/ctrl_chain.sp, schematic. Cause:
  74 ps in the CLK buffer on every path, and the nand3_1 (99 ps) giving the inv_4 a slow edge
  (80 ps). Fix: the chain starts at the CLK pin (about 16 fF of load on it), and a synthesised
  4-to-16 decode feeds a `nand2_1`: 0.37 ns at tt.
- CLK to WL is still 0.02 ns over the 0.35 ns typical budget (open). WL can't move earlier without
  eating the unselected CS closing and PCHB rising before WL, 0.16 ns at tt and 0.10-0.11 ns at ff.
  Without it WD would pull the data line while the old columns are still open.
- Yosys (read_slang) writes the module header as A, CLK, D, LAT, WE, ...: the generator imposes the
  macro's order for altsen_ctrl and fails if the ports differ from it.

Open items, each from a hand run in the worker's folder, schematic:
- Idle supply current at ff, 1.32 V, 105 C with CLK held low (benches/ctrl_chain.sp with CLK held
  low, average of the macro's supply current from 5 to 6 ns): 2.02 uA. The controller's leakage
  budget (R7) is 1.2 uA. By the typical Liberty's leakage figures, the 21 `inv_4` (WL and CS
  drivers) take 25% and the 11 latches 19%.
- Hold: the latches close (GATE_BB falls) 0.13 ns after CLK at tt and 0.21 ns at ss_cold. An input
  that changes 0.1 ns after CLK at its source, then passes a 100 ps edge and a bench `buf_1`, leaves
  only about 0.05 ns at ss_cold (estimate).
- Yosys maps on the typical Liberty only; the chain's order is not timed by STA (R4): only these
  transistor runs show it.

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
| SO - SOB when SE rises | +85 mV (the last read's direction) | +0.5 mV |
| SE 50% / 10-90% | +0.75 / 0.54 ns | +0.77 / 0.34 ns (see below) |
| SO - SOB at +1.0 / +1.5 / +2.0 | +55 / +6.5 / -10.9 mV | -3 / -15 / -22 mV |
| A1, A2 when SE rises | 0.02 V (held at VSS) | 0.68 V, equal |
| B | jumps to 0.7 V at +1.0, wanders 0.45 to 0.7 V until +2.3 | rises once, crosses 0.54 V at +1.5 |
| L | reverses twice | falls once |
| last Q crossing, bits 0 and 2 / bits 1 and 3 | +2.885 / +2.785 | +2.249 / +1.944 |

The second-cut column is from a hand run whose controller netlist had the SE driver doubled (two
inv_8 from a nand2_2), standing in for the controller's own sharper SE; without it SE took 1.0 ns
and the read 2.319 ns.

Causes and fixes:
- SO/SOB kept the last read's difference. With SE low, X floats and M3/M4 carry nothing, so
  M1/M2 alone form a latch on SO/SOB that regenerates the last difference, and the 2/0.13
  equaliser, at 0.6 V of Vsg, could not undo it in 4 ns. Fix: a 6/0.13 equaliser, 2 fingers.
- The restore's stage 1 tracked SO/SOB with a time constant near 1 ns. Its loads (6/0.5 and
  3.6/0.5) and the 32/0.5 pair's drain and Miller capacitance put about 100 fF on A1/A2, driven by
  loads in weak inversion. In a restore-only bench (SO/SOB from stiff sources reversing 20 mV,
  ss_cold) B crossed 0.97 ns after the reversal. Fix: loads at L = 0.4 (8/0.4 diodes, 5.6/0.4
  cross-coupled, k = 0.7) and a 4/0.5 tail; 0.67 ns in the same bench, both directions.
- B jumped when SE rose. A1/A2 rested at VSS, so both stage-2 PMOS started fully on. Fix: the loads'
  header is gone and A1/A2 are equalised by a PMOS while SE is low; with no tail current they rest
  near VDD, stage 2 starts off, and B leaves VSS only when the pair pulls one side down.
- Reads of 0 were slower than reads of 1 (B starts low and must rise to the next inverter's
  threshold). Fix: a 2/0.45 mirror, so that at balance B sits at that threshold; in the restore-only
  bench B then rises and falls 0.672 ns after the reversal, against 0.803 and 0.723 ns with 6/0.45.

What was tried and dropped, each in the restore-only bench or the restore's offset bench (a DC sweep
of SO - SOB with the kit's mismatch section, 20 or 30 seeds, ss_cold; hand runs):
- Loads at L = 0.2 (4/0.2 and 2.8/0.2) with a 6/0.13 tail: 0.40 ns, but 2.1 mV of restore offset,
  and 1.23 mA a bit at tt. In the whole sensing path (sa_offset, 40 seeds) the offset was 0.101 of
  the cell current, over the row.
- A 64/0.5 pair with a 6/0.13 tail: offset 0.0818 of the cell current (sa_offset, 40 seeds), 0.53 ns,
  but 1.30 mA a bit at tt, and the power bench at tt gave 2.53 mW against 2.0. With a 3/0.5 tail it
  drew 456 uA and gave 1.68 mW, at 0.91 ns. The 4/0.5 tail, 580 uA at tt, is the compromise.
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

Open:
- standby_leakage misses at ff_hot: 22.4 nA a bit against 10 (first attempt, above). The controller
  alone takes 1.95 uA, over its 1.2 uA share: 21 inv_4 drivers and 11 latches carry most of it by the
  typical Liberty's leakage figures (Controller notes); the column circuits take about 3 uA.

Checked, not a failure:
- The controller's latches close 0.13 ns (tt) to 0.21 ns (ss_cold) after CLK (Controller notes),
  which looked tight against a 0.1 ns hold at the source. Run: the access bench's reads 6 to 9,
  with inputs valid only from 0.5 ns before CLK to 0.1 ns after it and a write of the complement to
  another word on either side, were all right at every corner (CI run of 5ffe576, schematic): the
  changed inputs reached the latches only after they had closed.

## Drawn core

`layout/colgroup.py` draws one column group from the kit's PCells: two rows of devices in sections
(precharge, mux, quad with the restore's pair, latch and buffer), each PMOS run in an n-well with its
own ties and substrate ties along the rest, and one Metal4 track a net in a channel between the
rows, reached by Metal3 stubs from the upper row and Metal5 stubs from the lower. The quad is in
common centroid with dummies (M3/M4 outside, M1/M2 in the middle, M5/M6 and the equaliser at the
centre) and the restore's input pair is interdigitated ABBAABBA with dummies at both ends. Every
port, and SO/SOB, is labelled on its track.

| Figure | Value (`signoff run signoff/colgroup.toml`) |
|---|---|
| Area | 157.8 x 31.5 um, 4963 um2 |
| Wiring | 544 fF in all; SO 58, SOB 51, DL 58, DLB 52, X 36, A1 35, A2 33, T1 32 fF |
| DRC, LVS | zero errors; 75 devices and 25 ports match |
| sense_stability, extracted | 0% at every corner |

The extraction costs far more than the 0.6 ns kept for it. Read access of the whole macro with the
extracted core (`signoff sim signoff/altsen.toml access`, every corner) against the schematic with
the wire estimates of the second cut:

| Corner | Schematic (ns) | Extracted (ns) |
|---|---|---|
| tt | 1.368 | 2.119 |
| ss_cold | 2.254 | 3.638 |
| ff_hot | 1.031 | 1.597 |
| sf_hot | 1.860 | 2.969 |
| fs_cold | 1.672 | 2.633 |
| ff, 1.32 V, -40 C | | 1.362 |

Cause: the estimates assumed about 10 um of local wire a net, while the channel carries each net
from its leftmost to its rightmost landing, and every landing's stub crosses the channel. The
restore's stage 1 (A1/A2 and T1) carries 32 to 36 fF against 3 fF, and SO/SOB and DL/DLB 51 to 58
fF against 1.2 and 5 fF. Tried: a track pitch of 0.6 um (SO 63 fF, DL 65 fF, wiring 544 fF) and 1.5
um (SO 62 fF, DL 61 fF, 579 fF); coupling to the neighbouring tracks and stubs dominates, so 1.0 um
stays. What would close it: the restore's stage 1 drawn beside the quad with A1/A2, T1 and SO/SOB on
short Metal1 and Metal2 runs inside the section, and the channel kept for the ports.

## Crossings

Each block's shortest bench once outside CI at the crossings of the ranges (`signoff sim` or a hand
run with the kit's corner sections, schematic unless named).

| Crossing | sa_step overshoot | csa_op C(SO)/gm(M3), loop gain | read SNM | access |
|---|---|---|---|---|
| ss, 1.08 V, 105 C | 0% | 0.44 ns, 0.90 | in the read_snm row | |
| ff, 1.08 V, 105 C | 0% | 0.31 ns, 0.89 | in the read_snm row | |
| ff, 1.32 V, -40 C | 0% | 0.19 ns, 0.88 | 272 mV | 1.362 ns extracted, all reads right |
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
