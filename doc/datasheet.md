# Altsen datasheet

Altsen is a 256-bit single-port SRAM macro on IHP SG13G2: 64 words of 4 bits, one read or one write
a clock cycle at up to 125 MHz, on one supply of 1.08 to 1.32 V over -40 to 105 C. A read senses the
cell's current with a four-PMOS cross-coupled current-mode sense amplifier ("A 1.26 ns access time
current-mode sense amplifier design for SRAMs", Wang, Tseng, Li and Hu, sections 2.1 and 2.2), so a
read does not wait for the bitlines to swing. This guide is for a designer who places the macro in a chip.

## Where each figure comes from

Every figure below names its source and its run:

- **Extracted**: the whole macro on transistors in ngspice, with the drawn column group's extracted
  netlist (devices and wiring capacitance), the controller's routed gate netlist on the kit cells'
  transistors with the flow's wire capacitance, and the array, write drivers and levels from their
  schematics with estimated wire. Run: the CI run, `.ci/run` in a fresh clone of 68e9c2f
  (2026-12-25), which runs `signoff run signoff/altsen.toml`; its `spec/values.csv` is the source.
  The crossings ss, 1.08 V, 105 C and ff, 1.32 V, -40 C come from `signoff sim signoff/altsen.toml
  access --corner ss_cold --at temp=105` and `--corner ff_hot --at temp=-40` at commit defc926,
  whose access bench and circuits 68e9c2f keeps. The sign-off's own table calls these rows "met on the schematic", because the array, the write
  drivers and the controller's cells are not drawn; the column group in them is its extraction.
- **Schematic**: the same benches with every block from its schematic and its wire estimates.
  Run: `make access-schematic` on commit 68e9c2f (`signoff sim signoff/altsen.toml access
  --schematic`, every corner).
- **Model**: the real-number SystemVerilog model (`model/altsen_model.sv`) in Icarus, with its
  parameters from block benches at the corner, in the same CI run (bench `model`).

The corners are those of the specification:

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---:|---:|
| tt | typical | 1.20 | 25 |
| ss_cold | slow | 1.08 | -40 |
| ff_hot | fast | 1.32 | 105 |
| sf_hot | slow NMOS, fast PMOS | 1.08 | 105 |
| fs_cold | fast NMOS, slow PMOS | 1.08 | -40 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Clock. A cycle starts at the rising edge; the high phase reads or writes, the low phase precharges. Its rising edge must take 0.04 to 0.2 ns from 10 to 90% at the pin, which carries about 32 fF (typical Liberty, with the controller's wire). Hold CLK low for standby (see Standby leakage for the pins). |
| A[5:0] | in | Word address, latched at the rising edge of CLK. |
| D[3:0] | in | Write data, latched at the rising edge of CLK. |
| WE | in | 1 writes D to word A; 0 reads word A onto Q. Latched at the rising edge of CLK. |
| Q[3:0] | out | Read data. Q changes only in a read cycle and holds its value through write cycles, the low phase and standby. |
| VDD | supply | 1.08 to 1.32 V, one supply for the array, the column circuits and the controller. |
| VSS | ground | |

Bit i of word w is the cell at row w div 4 (wordline A[5:2]) and column 4i + (w mod 4): each data
bit has its own column group of four columns behind a 4:1 mux selected by A[1:0]. A checkerboard in
words is therefore a checkerboard in cells only along the rows.

There is no reset pin. While CLK is low the input latches are transparent and every internal
control is a function of CLK and the latched inputs, so the macro is defined after its first
CLK-low phase; Q is undefined until the first read. The controller's reset test starts every
register and latch at X and finds no output unknown after one CLK-low phase (ctrl_sim, below).

## Timing

| Parameter | Min | Max | Unit | Source |
|---|---:|---:|---:|---|
| Clock period | 8.0 | | ns | specification (125 MHz) |
| CLK high time | 4.0 | | ns | the read completes in the high phase (access below) |
| CLK low time | 4.0 | | ns | precharge of the bitlines and data lines |
| CLK rise time at the pin, 10 to 90% | 0.04 | 0.2 | ns | the range over which setup and hold are timed (below) |
| Setup of A, D, WE before CLK rises | 0.5 | | ns | extracted: the access bench writes and reads back seven words with every input valid only from 0.5 ns before to 0.1 ns after CLK's 50% point at the pins and taking the other value outside, CLK rising in 0.04 or 0.2 ns, and every read was right at every corner and both crossings; OpenSTA gives 0.0715 ns of setup slack (slow) and 0.3376 ns (fast) over the CLK range, below; ctrl_sim holds the inputs of its reads and writes in the same window (logic level) |
| Hold of A, D, WE after CLK rises | 0.1 | | ns | as setup; OpenSTA gives 0.0445 ns of hold slack (slow) and 0.0637 ns (fast) over the CLK range |
| CLK rise to Q valid (read access) | | 2.539 | ns | extracted, worst of the corners and crossings (ss, 1.08 V, 105 C); per corner below |
| CLK rise to first Q change (output hold) | 0.864 | | ns | extracted, least of the corners and crossings (ff, 1.32 V, -40 C); per corner below |

Q is loaded in every bench by one sg13g2_dfrbp_1 D input and 20 fF of wire. Access is CLK's 50% to
Q's 50% crossing, worst over the access bench's nine reads: seven words written and read back with
their inputs valid only in the setup and hold window, three of the reads with CLK rising in 0.2 ns,
and two reads with the inputs held, one of which changes every bit. In a read Q crosses 50% once
for each bit that changes and never for one that holds, and in a write it never crosses; the bench
counts any other crossing as a wrong bit.

| Per corner (ns) | tt | ss_cold | ff_hot | sf_hot | fs_cold | ss, 1.08 V, 105 C | ff, 1.32 V, -40 C |
|---|---:|---:|---:|---:|---:|---:|---:|
| CLK to Q valid, extracted | 1.541 | 2.508 | 1.165 | 2.108 | 1.870 | **2.539** | 1.000 |
| CLK to first Q change, extracted | 1.315 | 2.048 | 1.010 | 1.687 | 1.611 | 2.114 | **0.864** |

The five corners are the CI run's; the two crossings are the runs named at the top of this guide.
The output hold is read from the same runs by `python3 doc/datasheet_plots.py` (its `--crossing`
option for the crossings).

![Write of word 0, read of word 63, two reads of word 0 at tt](img/timing.png)

The diagram is the access bench at tt (extracted, CI run): a write of word 0 with a 0.2 ns CLK edge,
a read of word 63 (WL0 stays low), a read of word 0 in the window and one with the inputs held.
At the rising
edge the latches close and PCHB rises, then the selected wordline and SE (read) or WD/WDB (write),
then LAT, which passes the restore's decision to Q. At the falling edge LAT falls first and Q is
held, then the wordline, SE and WD fall, and only then does PCHB fall and the latches open.

## Electrical characteristics

Every row of the specification at every corner where it applies. Bold is the worst corner.

| Row (limit) | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source |
|---|---:|---:|---:|---:|---:|---|
| Read access, CLK to Q (at most 3.0 ns) | 1.541 | **2.508** | 1.165 | 2.108 | 1.870 | extracted (2.539 at ss, 1.08 V, 105 C) |
| Read access at tt, stretch (at most 2.0 ns) | 1.541 | | | | | extracted |
| Checkerboard, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Walking-address words in the input window, wrong bits (access bench) | 0 | 0 | 0 | 0 | 0 | extracted |
| Read disturb, cells changed after all reads (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Sense offset sigma over cell current, 40 fixed seeds, untrimmed (at most 0.1) | | 0.0936 | | | | extracted |
| Read SNM at 1.08 V, -40 C / 105 C (at least 100 mV) | 241.1 / 192.6 | 263.8 / 224.3 | 217.7 / **161.8** | 261.8 / 217.9 | 221.3 / 168.4 | schematic (the bitcell is not drawn) |
| Sense step overshoot, up and back (at most 5%) | 0 | 0 | 0 | 0 | 0 | extracted |
| Power, alternating writes and reads at 125 MHz (at most 2.0 mW) | 1.556 | | | | | extracted |
| Standby leakage a bit, CLK low, worst idle pins (at most 10 nA) | | | 9.17 | | | extracted |
| Model against transistors on read access (at most 10%) | 3.8 | | | | | model and extracted |
| Model, inverse checkerboard and March C- with a 3-sigma offset against every read, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | model |

The controller's figures come from the CI run's command benches:

| Figure | Value | Source |
|---|---:|---|
| ctrl_sim failures: wrong read bits and protocol errors over 1344 reads and 1344 writes on each of the RTL and the routed netlist at typical, slow and fast delays (0) | 0 | Icarus |
| ctrl_sim reset unknowns, outputs X or Z after one CLK-low phase from all X (0) | 0 | Icarus |
| ctrl_flow violations, routing DRC and antenna (0) | 0 | stock OpenROAD flow |
| ctrl_flow worst setup slack over CLK transitions of 0.03 and 0.2 ns, slow / fast, 5% derate (at least 0 ns) | 0.0715 / 0.3376 ns | OpenSTA on the routed layout |
| ctrl_flow worst hold slack with the inputs held 0.1 ns after CLK rises, over the same transitions, slow / fast, 5% derate (at least 0 ns) | 0.0445 / 0.0637 ns | OpenSTA on the routed layout |

The kit's Liberty measures slew from 20 to 80%, so the flow times CLK at 0.03 ns (the 0.04 ns
edge, 10 to 90%, of a linear ramp) and at 0.2 ns, which covers the slow end with room to spare.
Setup is worst at the sharp edge and hold at the slow one. The hold slack rests on the input
latches' negative hold time in the kit's Liberty: at the latch pins the input and the closing gate
arrive within a few picoseconds of each other. The kit's Verilog latch has no such hold, and in
Icarus with the slow SDF at the 0.2 ns edge the window holds with 4 to 6 ps to spare (design notes,
Controller bench). The transistor benches hold the inputs for just 0.1 ns at the pins, with CLK
rising in 0.04 or 0.2 ns, and read right at every corner and both crossings.

## Read access against corner

![Read access per corner, schematic and extracted core](img/access_corners.png)

| Read access (ns) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---:|---:|---:|---:|---:|
| Schematic (`make access-schematic`, commit 68e9c2f) | 1.319 | 2.153 | 0.990 | 1.756 | 1.631 |
| Extracted (CI run) | 1.541 | **2.508** | 1.165 | 2.108 | 1.870 |
| Model (CI run, bench `model`) | 1.443 | 2.363 | 1.094 | 1.964 | 1.758 |

The drawn core's wiring (302 fF in the column group's extraction, design notes, Drawn core) costs
0.18 to 0.36 ns over the schematic. Every
read was right on both at every corner.

## Read stability

![Read butterfly at 1.08 V](img/snm_butterfly.png)

The read static noise margin is taken with both bitlines at their clamped read level and the
wordline high, at 1.08 V and at -40 and 105 C at every corner (schematic bitcell, CI run). The
plot shows the worst case and tt at 105 C.

## Sense amplifier

![Offset over cell current, 40 seeds at ss_cold](img/offset_histogram.png)

The sense offset is the input-referred current offset of one column group's whole sensing path
(clamps, mux, sense amplifier and restore) under mismatch, 40 fixed seeds at ss_cold, divided by the
cell read current of the same run (extracted core, CI run). The specification holds it at
ss_cold only. The model bench's own 40 samples at the other corners give 0.0985 (tt), 0.131 (ff_hot), 0.159 (sf_hot) and 0.075 (fs_cold), and with an offset of 3 sigma against every read the model still
reads every pattern right at every corner.

![SO - SOB after SE, reads of 0 and 1 at tt](img/step_response.png)

The step response is the sensing path's SO - SOB after SE rises for a read of each value, from the
model bench's sense deck at tt (extracted core, CI run). It settles without ringing; the model
takes its transresistance and time constant from the read of 0.

## Standby leakage

Standby is CLK held low with the last read's state. While CLK is low the input latches follow A, D
and WE into the controller's decoders, so its leakage depends on the pins: over all 2048 idle pin
states at ff_hot the controller drew 1150 nA with every pin low up to 1246 nA with every pin high
(design notes, Whole macro, attempt 5), and the latch gates that hold the input window over the CLK
transition range add about 33 nA in both states. The figures here are in that worst state, A = 63, D = 15 and
WE = 1; hold the pins low in standby to save about 0.37 nA a bit. At ff_hot (1.32 V, 105 C) the
leakage bench takes the mean supply current over the last 20 ns of a 1 us low phase (extracted,
CI run):

| Part | Current (uA) |
|---|---:|
| Controller (routed netlist, 97 cells) | 1.261 |
| Bitcells (256) | 0.555 |
| Column circuits (precharge, mux, sense amplifier, restore, write drivers; with the cells' bitline leakage) | 0.532 |
| Whole macro, per bit | 9.17 nA |

## Real-number model

`model/altsen_model.sv` computes a read as the sum of named delays: CLK to WL and SE from the
controller's own deck on its loads (`model/decks/chain.sp`), SO - SOB from the cell current and the sensing path's transresistance r_t and
time constant tau, the decision once the integral of SO - SOB reaches w_need (what the restore
needs, past the offset), and LAT and the output stage, all from the sensing path's deck. A read whose signal
does not clear the offset, or that decides after LAT closes, returns X or the wrong value.
Parameters per corner (CI run, bench `model`; each from its block bench at that corner):

| Parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---:|---:|---:|---:|---:|
| CLK to WL, t_clk_wl (ns) | 0.369 | 0.592 | 0.259 | 0.444 | 0.482 |
| CLK to SE, t_clk_se (ns) | 0.476 | 0.747 | 0.347 | 0.572 | 0.615 |
| CLK to LAT, t_clk_lat (ns) | 0.973 | 1.405 | 0.777 | 1.250 | 1.157 |
| CLK fall to LAT fall, t_clk_lat_fall (ns) | 0.115 | 0.181 | 0.084 | 0.146 | 0.143 |
| CLK fall to WL fall, t_clk_wl_fall (ns) | 0.329 | 0.531 | 0.236 | 0.415 | 0.419 |
| CLK fall to PCHB fall, t_clk_pchb_fall (ns) | 0.907 | 1.341 | 0.717 | 1.177 | 1.080 |
| Cell read current, i_cell (uA) | 60.1 | 33.1 | 84.0 | 36.0 | 49.3 |
| Transresistance, r_t (ohm) | 556 | 906 | 396 | 636 | 802 |
| Time constant, tau (ns) | 0.654 | 1.281 | 0.407 | 0.674 | 1.190 |
| Offset sigma over i_cell, offset_sigma | 0.0985 | 0.0938 | 0.1311 | 0.1585 | 0.0752 |
| Integral that the restore needs, w_need (V ns) | 0.00581 | 0.00763 | 0.00580 | 0.00644 | 0.00565 |
| LAT to Q rising / falling, t_lat_q (ns) | 0.245 / 0.195 | 0.410 / 0.319 | 0.168 / 0.142 | 0.313 / 0.262 | 0.314 / 0.246 |
| Decision to Q rising / falling, t_out (ns) | 0.245 / 0.424 | 0.410 / 0.714 | 0.168 / 0.302 | 0.313 / 0.667 | 0.314 / 0.508 |
| Model access, nominal cell (ns) | 1.443 | 2.363 | 1.094 | 1.964 | 1.758 |
| Model access, offset of 3 sigma against every read (ns) | 1.564 | 2.548 | 1.251 | 2.312 | 1.853 |
| Transistor access, extracted (ns) | 1.499 (its own deck) / 1.541 | 2.508 | 1.165 | 2.108 | 1.870 |
| Model inverse checkerboard and March C-, 3-sigma offset, wrong bits | 0 | 0 | 0 | 0 | 0 |

The model's agreement row compares its nominal access at tt with its own transistor run of two
words of row 5 written and read six times with the inputs held and CLK rising in 0.04 ns
(`model/decks/access.sp`): 1.443 against 1.499 ns, 3.8%. The access bench's 1.541 ns at tt comes
from a read with CLK rising in 0.2 ns and its inputs in the window, which the model does not
describe.

## Layout

![Drawn column group](colgroup_layout.png)

One column group (precharge x4, 4:1 column mux, sense amplifier and restore stage) is drawn from the
kit's PCells by `layout/colgroup.py`: 134.5 x 32.0 um (4307 um2, `make layout` in the CI run), DRC clean with the kit's deck and
LVS clean against its schematic (CI run, `signoff run signoff/colgroup.toml`). The four
cross-coupled sense PMOS sit in a common-centroid quad. The array, the write drivers and the
controller are not drawn in this release; the controller's routed layout exists only inside the flow.

## Plots

The PNG files in `doc/img/` are written by `doc/datasheet_plots.py` (`make datasheet`) from the CI
run's `build/signoff/altsen` (the CI run of 68e9c2f) and from `build/signoff/access-schematic`
(`make access-schematic` at 68e9c2f).
