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
  schematics with estimated wire. Run: the CI run, `.ci/run` in a fresh clone of 0d14b71
  (2026-12-24), which runs `signoff run signoff/altsen.toml`; its `spec/values.csv` is the source.
  The later CI runs, of 3d6cec7 and 9585c53, gave every CI figure of this guide again, unchanged.
  The sign-off's own table calls these rows "met on the schematic", because the array, the write
  drivers and the controller's cells are not drawn; the column group in them is its extraction.
- **Schematic**: the same benches with every block from its schematic and its wire estimates.
  Run: `make access-schematic` on commit 0d14b71 (`signoff sim signoff/altsen.toml access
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
| CLK | in | Clock. A cycle starts at the rising edge; the high phase reads or writes, the low phase precharges. Hold CLK low for standby. |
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
| Setup of A, D, WE before CLK rises | 0.5 | | ns | extracted: the access bench's windowed reads hold their inputs only from 0.5 ns before to 0.1 ns after CLK, and every read was right at every corner; ctrl_sim holds the inputs of its reads and writes in the same window (logic level) |
| Hold of A, D, WE after CLK rises | 0.1 | | ns | as setup |
| CLK rise to Q valid (read access) | | 2.469 | ns | extracted, worst corner (ss_cold); per corner below |
| CLK rise to first Q change (output hold) | 1.016 | | ns | extracted, earliest corner; per corner below |

Q is loaded in every bench by one sg13g2_dfrbp_1 D input and 20 fF of wire; access is CLK's 50%
to the last 50% crossing of Q over eight back-to-back reads with opposite data.

| Per corner (ns) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---:|---:|---:|---:|---:|
| CLK to Q valid, extracted | 1.489 | **2.469** | 1.132 | 2.039 | 1.821 |
| CLK to first Q change, extracted | 1.317 | 2.066 | **1.016** | 1.695 | 1.622 |

![Write of word 20, write of word 21, read of word 20 at tt](img/timing.png)

The diagram is the access bench at tt (extracted, CI run): two writes, then a read. At the rising
edge the latches close and PCHB rises, then the selected wordline and SE (read) or WD/WDB (write),
then LAT, which passes the restore's decision to Q. At the falling edge LAT falls first and Q is
held, then the wordline, SE and WD fall, and only then does PCHB fall and the latches open.

## Electrical characteristics

Every row of the specification at every corner where it applies. Bold is the worst corner.

| Row (limit) | tt | ss_cold | ff_hot | sf_hot | fs_cold | Source |
|---|---:|---:|---:|---:|---:|---|
| Read access, CLK to Q (at most 3.0 ns) | 1.489 | **2.469** | 1.132 | 2.039 | 1.821 | extracted |
| Read access at tt, stretch (at most 2.0 ns) | 1.489 | | | | | extracted |
| Checkerboard and walking-address words, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Read disturb, cells changed after all reads (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Sense offset sigma over cell current, 40 fixed seeds, untrimmed (at most 0.1) | | 0.0767 | | | | extracted |
| Read SNM at 1.08 V, -40 C / 105 C (at least 100 mV) | 241.1 / 192.6 | 263.8 / 224.3 | 217.7 / **161.8** | 261.8 / 217.9 | 221.3 / 168.4 | schematic (the bitcell is not drawn) |
| Sense step overshoot, up and back (at most 5%) | 0 | 0 | 0 | 0 | 0 | extracted |
| Power, alternating writes and reads at 125 MHz (at most 2.0 mW) | 1.522 | | | | | extracted |
| Standby leakage a bit, CLK low (at most 10 nA) | | | 9.43 | | | extracted |
| Model against transistors on read access (at most 10%) | 3.3 | | | | | model and extracted |
| Model, inverse checkerboard and March C- with a 3-sigma offset against every read, wrong bits (0) | 0 | 0 | 0 | 0 | 0 | model |

The controller's figures come from the CI run's command benches:

| Figure | Value | Source |
|---|---:|---|
| ctrl_sim failures: wrong read bits and protocol errors over 1344 reads and 1344 writes on each of the RTL and the routed netlist at typical, slow and fast delays (0) | 0 | Icarus |
| ctrl_sim reset unknowns, outputs X or Z after one CLK-low phase from all X (0) | 0 | Icarus |
| ctrl_flow violations, routing DRC and antenna (0) | 0 | stock OpenROAD flow |
| ctrl_flow worst setup slack, slow / fast, 5% derate (at least 0 ns) | 0.0572 / 0.3287 ns | OpenSTA on the routed layout |
| ctrl_flow worst hold slack, slow / fast, 5% derate (at least 0 ns) | 2.8824 / 3.5362 ns | OpenSTA on the routed layout |

## Read access against corner

![Read access per corner, schematic and extracted core](img/access_corners.png)

| Read access (ns) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---:|---:|---:|---:|---:|
| Schematic (`make access-schematic`, commit 0d14b71) | 1.287 | 2.102 | 0.981 | 1.726 | 1.586 |
| Extracted (CI run) | 1.489 | **2.469** | 1.132 | 2.039 | 1.821 |
| Model (CI run, bench `model`) | 1.439 | 2.383 | 1.094 | 1.963 | 1.767 |

The drawn core's wiring (288 fF in the column group's extraction, design notes, Drawn core,
attempt 3) costs 0.15 to 0.37 ns over the schematic. Every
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
ss_cold only. The model bench's own 40 samples at the other corners give 0.087 (tt), 0.128 (ff_hot),
0.148 (sf_hot) and 0.064 (fs_cold), and with an offset of 3 sigma against every read the model still
reads every pattern right at every corner.

![SO - SOB after SE, reads of 0 and 1 at tt](img/step_response.png)

The step response is the sensing path's SO - SOB after SE rises for a read of each value, from the
model bench's sense deck at tt (extracted core, CI run). It settles without ringing; the model
takes its transresistance and time constant from the read of 0.

## Standby leakage

Standby is CLK held low with the last read's state. At ff_hot (1.32 V, 105 C) the leakage bench
takes the mean supply current over the last 20 ns of a 1 us low phase (extracted, CI run):

| Part | Current (uA) |
|---|---:|
| Controller (routed netlist, 94 cells) | 1.150 |
| Bitcells (256) | 0.555 |
| Column circuits (precharge, mux, sense amplifier, restore, write drivers; with the cells' bitline leakage) | 0.710 |
| Whole macro, per bit | 9.43 nA |

## Real-number model

`model/altsen_model.sv` computes a read as the sum of named delays: CLK to WL and SE from the
controller chain bench, SO - SOB from the cell current and the sensing path's transresistance r_t and
time constant tau, the decision once the integral of SO - SOB reaches w_need (what the restore
needs, past the offset), and LAT and the output stage, all from the sensing path's deck. A read whose signal
does not clear the offset, or that decides after LAT closes, returns X or the wrong value.
Parameters per corner (CI run, bench `model`; each from its block bench at that corner):

| Parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---:|---:|---:|---:|---:|
| CLK to WL, t_clk_wl (ns) | 0.378 | 0.604 | 0.267 | 0.457 | 0.492 |
| CLK to SE, t_clk_se (ns) | 0.492 | 0.768 | 0.360 | 0.594 | 0.633 |
| CLK to LAT, t_clk_lat (ns) | 1.000 | 1.446 | 0.799 | 1.284 | 1.198 |
| CLK fall to LAT fall, t_clk_lat_fall (ns) | 0.116 | 0.180 | 0.085 | 0.146 | 0.143 |
| CLK fall to WL fall, t_clk_wl_fall (ns) | 0.340 | 0.546 | 0.244 | 0.431 | 0.433 |
| CLK fall to PCHB fall, t_clk_pchb_fall (ns) | 0.877 | 1.291 | 0.693 | 1.139 | 1.053 |
| Cell read current, i_cell (uA) | 60.0 | 33.1 | 83.7 | 35.9 | 49.3 |
| Transresistance, r_t (ohm) | 570 | 942 | 400 | 652 | 820 |
| Time constant, tau (ns) | 0.552 | 1.157 | 0.343 | 0.568 | 1.063 |
| Offset sigma over i_cell, offset_sigma | 0.0870 | 0.0780 | 0.1279 | 0.1481 | 0.0636 |
| Integral that the restore needs, w_need (V ns) | 0.00638 | 0.00848 | 0.00639 | 0.00713 | 0.00614 |
| LAT to Q rising / falling, t_lat_q (ns) | 0.244 / 0.194 | 0.408 / 0.317 | 0.168 / 0.141 | 0.311 / 0.260 | 0.312 / 0.244 |
| Decision to Q rising / falling, t_out (ns) | 0.244 / 0.421 | 0.408 / 0.720 | 0.168 / 0.296 | 0.311 / 0.659 | 0.312 / 0.511 |
| Model access, nominal cell (ns) | 1.439 | 2.383 | 1.094 | 1.963 | 1.767 |
| Model access, offset of 3 sigma against every read (ns) | 1.541 | 2.530 | 1.248 | 2.275 | 1.845 |
| Transistor access, extracted (ns) | 1.489 | 2.469 | 1.132 | 2.039 | 1.821 |
| Model inverse checkerboard and March C-, 3-sigma offset, wrong bits | 0 | 0 | 0 | 0 | 0 |

## Layout

![Drawn column group](colgroup_layout.png)

One column group (precharge x4, 4:1 column mux, sense amplifier and restore stage) is drawn from the
kit's PCells by `layout/colgroup.py`: 132.3 x 30.3 um (4004 um2, `make layout` in the CI run), DRC clean with the kit's deck and
LVS clean against its schematic (CI run, `signoff run signoff/colgroup.toml`). The four
cross-coupled sense PMOS sit in a common-centroid quad. The array, the write drivers and the
controller are not drawn in this release; the controller's routed layout exists only inside the flow.

## Plots

The PNG files in `doc/img/` are written by `doc/datasheet_plots.py` (`make datasheet`) from the CI
run's `build/signoff/altsen` and from `build/signoff/access-schematic`.
