# Altsen

Altsen is a 256-bit single-port SRAM macro on IHP SG13G2: 16 wordlines by 16 columns, read and
written as 64 words of 4 bits at a 125 MHz clock, for the L1 scratchpads of small processor and
accelerator chips. It senses the cell's current rather than a bitline swing: a four-PMOS
cross-coupled current-mode sense amplifier sits on the data lines behind a 4:1 column mux and holds
them at nearly one voltage, so the cell current carries the data; a restore stage with PMOS
positive feedback, a latch and an output buffer turn it into logic levels. The technique follows "A
1.26 ns access time current-mode sense amplifier design for SRAMs" (Wang, Tseng, Li and Hu),
sections 2.1 and 2.2, here in PMOS with the loop gain set below one by a bleed current.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices (`spice/`); the controller
is SystemVerilog (`rtl/altsen_ctrl.sv`) synthesised by Yosys onto sg13g2_stdcell, and its gate
netlist runs on the kit cells' transistors in every whole-macro bench. This is a first cut: nothing
is drawn yet, and every figure below is from the schematic with junction areas and estimated wire
loads.

```
 CLK A[5:0] D[3:0] WE
 +-v----v-----v-----v--------------------------------------+
 | altsen_ctrl (sg13g2_stdcell gate netlist, on transistors) |
 | input latches, decoders, kept timing chain, WL drivers    |
 +--+-------------------+-------------------------+---------+
    | WL[15:0]          | PCHB CLMPB CS CSB SE LAT | WD[i] WDB[i]
 +--v----------------+  |                          |
 | array 16 x 16     |  |                          |
 +--------+----------+  |                          |
          | BL/BLB, 4 columns a bit                |
 +--------v--------------v------------------+      |
 | colgroup x4 (the core to be drawn)        |      |
 | precharge x4 -> colmux4 -> DL/DLB <-------+------+ wdrv x4
 |   csa -> SO/SOB -> restore (LAT) -> Q[i]  |
 +-------------------------------------------+
```

## Results

RESULTS_TABLE

## Two commands on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys and the sign-off command
`signoff`, a tool that the project needs and does not contain (`signoff help` tells what it
checks). Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

Run the macro at the typical corner (builds the controller, writes two words, reads them eight times,
prints the access time, the wrong bits read and the timing chain's margins; about 4 minutes):

    make typical

Run every test (the command that `.ci/run` calls: the known-answer tests with pytest, then the whole
`signoff run signoff/altsen.toml` over every corner; about an hour on 8 cores):

    make check

`.ci/run` installs what these use (make, rsync, pytest, numpy), builds everything from source, runs
`make check` and prints `signoff/pending`.

## Files

- `spice/`: the leaf blocks bitcell, precharge, colmux4, csa, restore, wdrv (one subcircuit a file,
  each size with its reason), and the levels array.sp, colgroup.sp and altsen.sp with the estimated
  wire loads and their basis.
- `rtl/altsen_ctrl.sv`: the controller with its kept timing chain; `flow/synth.tcl` (Yosys) and
  `flow/ctrl_spice.py`, the generator of its SPICE level (`make ctrl` writes build/ctrl/).
- `benches/`: plain ngspice decks. The whole-macro decks (access, checkerboard, power, leakage) are
  written by `benches/make_decks.py` and committed; sa_offset, sa_step, snm and csa_op are
  hand-written; ctrl_chain.sp runs the controller alone.
- `meas/`: Python measurements of access, offset and noise margin, with known-answer tests in
  `tests/`.
- `signoff/`: `altsen.toml` (benches and cells), `altsen.limits.toml` (an exact copy of the locked
  limits), `pending` (every row not met and every part not yet built, with its reason).
- `docs/design-notes.md` (each design failure met, its cause and fix) and `docs/review.md` (the
  review findings and the run that closes each).
