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
netlist runs on the kit cells' transistors in every whole-macro bench. One column group (precharge
x4, column mux, sense amplifier and restore stage) is drawn from the kit's PCells by
`layout/colgroup.py`; it is DRC and LVS clean, and every macro bench simulates its extraction.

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
 | colgroup x4 (the drawn core)          |      |
 | precharge x4 -> colmux4 -> DL/DLB <-------+------+ wdrv x4
 |   csa -> SO/SOB -> restore (LAT) -> Q[i]  |
 +-------------------------------------------+
```

## Results

Figures from the CI run: `.ci/run` in a fresh clone of d2990ec with an empty HOME, 2026-12-24,
35 min 41 s on 8 cores, exit 0. `signoff run signoff/colgroup.toml` ended SIGNOFF PASS and
`signoff run signoff/altsen.toml` SIGNOFF OPEN, with exactly the rows of `signoff/pending` open.
"Extracted" is the whole macro with the drawn column group's extraction, as CI judges it.
"Schematic" is the same bench with the blocks' schematics and their wire estimates, from a
`signoff sim` run before the core was drawn.

| Row (limit) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Read access, extracted (at most 3.0 ns; stretch 2.0 ns at tt) | 2.119 | **3.638, missed** | 1.597 | 2.969 | 2.633 |
| Read access, schematic with wire estimates | 1.368 | 2.254 | 1.031 | 1.860 | 1.672 |
| Checkerboard and walking-address words, wrong bits, extracted (0) | 0 | 0 | 0 | 0 | 0 |
| Read disturb, cells changed, extracted (0) | 0 | 0 | 0 | 0 | 0 |
| Read SNM at 1.08 V, -40 C / 105 C, schematic (at least 100 mV) | 249 / 216 | 260 / 235 | 238 / 198 | 272 / 242 | 227 / 190 |
| Sense-amplifier step overshoot, up and back down, extracted (at most 5%) | 0 | 0 | 0 | 0 | 0 |
| Sense offset sigma over cell current, 40 fixed seeds, extracted (at most 0.1) | | 0.0750 | | | |
| Power, alternating writes and reads, extracted (at most 2.0 mW) | 1.591 | | | | |
| Standby leakage a bit, extracted (at most 10 nA) | | | **12.82, missed** | | |
| Model against transistors; controller bench, reset, flow | not built yet (pending) | | | | |

Access is CLK to the last 50% crossing of Q into one sg13g2_dfrbp_1 D input and 20 fF of wire,
over eight reads with opposite data back to back. Every read was right at every corner, and at
ff, 1.32 V, -40 C (1.362 ns, extracted, `signoff sim`). With 10 fixed mismatch seeds at ss_cold
(`make access-mismatch`, extracted) every read was right and access ranged from 3.608 to 4.173 ns.
Standby leakage splits into the controller 1.113 uA, the bitcells 0.769 uA and the column circuits
1.400 uA. The drawn core measures 4963 um2 with 544 fF of wiring. It has zero DRC errors and an LVS
match of 75 devices and 25 ports. The kit rules LU.b and wide-line spacing, measured on it by
`layout/rules.py`, show zero violations. Both planted faults were caught in the same run: the
bitcell fault by read_snm and the layout fault by LVS. The pytest suite passed 122 tests.

![Drawn column group](doc/colgroup_layout.png)

Why the extracted access misses: the drawn core routes every net on one Metal4 channel, which puts
58 fF on SO and DL and 32 to 36 fF on the restore's inner nodes against estimates of 1 to 5 fF.
`signoff/pending` has the row with its attempt and the next step; `doc/design-notes.md` has the
sensing path's second cut and its waveforms at ss_cold.

## Two commands on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, KLayout and the sign-off
command `signoff`, a tool that the project needs and does not contain (`signoff help` tells what it
checks). Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

Run the macro at the typical corner. It builds the controller and the drawn core, writes two words,
reads them eight times and prints the access time, the wrong bits read and the timing chain's
margins (3 min 19 s and 2.119 ns, extracted, in a fresh clone of 56ad966):

    make typical

Run every test. This is the command that `.ci/run` calls: it installs pytest and numpy with pip
where they are missing, runs the known-answer tests, measures the two kit rules on the drawn core,
then runs `signoff run` whole on `signoff/colgroup.toml` and `signoff/altsen.toml`:

    make check

`.ci/run` also installs make if it is missing, checks the tools above and prints `signoff/pending`.
Outside CI, `make access-mismatch` runs the access bench at ss_cold with 10 fixed mismatch seeds.

## Files

- `spice/`: the leaf blocks bitcell, precharge, colmux4, csa, restore, wdrv (one subcircuit a file,
  each size with its reason), and the levels array.sp, colgroup.sp and altsen.sp.
- `layout/colgroup.py`: the drawn core from the kit's PCells (`make layout`), its picture
  (`layout/colgroup_png.py`, `make layout-png`), and `layout/rules.py`, the LU.b and wide-line
  spacing measurement.
- `rtl/altsen_ctrl.sv`: the controller with its kept timing chain; `flow/synth.tcl` (Yosys) and
  `flow/ctrl_spice.py`, the generator of its SPICE level (`make ctrl` writes build/ctrl/).
- `benches/`: plain ngspice decks. The whole-macro decks (access, checkerboard, power, leakage) are
  written by `benches/make_decks.py` and committed; sa_offset, sa_step, snm and csa_op are
  hand-written and share the group fixture benches/group.sp; ctrl_chain.sp runs the controller alone.
- `meas/`: Python measurements of access, offset and noise margin, with known-answer tests in
  `tests/`; `tests/cases/` holds the test inputs written here and `tests/faults/` the planted faults.
- `signoff/`: `altsen.toml` (the macro, kind models) and `colgroup.toml` (the drawn core, kind
  analog), each with an exact copy of its locked limits, and `pending`.
- `doc/design-notes.md` (each design failure met, its cause and fix) and `doc/design_review.rst` (the
  review findings, their fixes and the runs that cover them).
