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

All figures are from the schematic (nothing is drawn or extracted yet), with junction areas and
estimated wire loads, from one run: `.ci/run` (the whole `signoff run signoff/altsen.toml`) on commit
5ffe576 in a clean clone, 2026-12-24, which ended `SIGNOFF OPEN` in 31 min 35 s on 8 cores.

| Row (limit) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Read access, CLK to the last 50% crossing of Q into a flip-flop and 20 fF (at most 3.0 ns; stretch 2.0 ns at tt) | 1.701 | 2.896 | 1.732 | 2.089 | 2.269 |
| Checkerboard, wrong bits of 64 words and 4 one-hot words (0) | 0 | 0 | 0 | 0 | 0 |
| Read disturb, cells changed after the 64 reads (0) | 0 | 0 | 0 | 0 | 0 |
| Read SNM at 1.08 V, -40 C / 105 C (at least 100 mV) | 249 / 216 | 260 / 235 | 238 / 198 | 272 / 242 | 227 / 190 |
| Sense-amplifier step overshoot, up and back down (at most 5%) | 0 | 0 | 0 | 0 | 0 |
| Sense offset sigma over cell current, 40 fixed seeds (at most 0.1) | | 0.0959 | | | |
| Power, alternating writes and reads at 125 MHz (at most 2.0 mW) | 1.64 | | | | |
| Standby leakage a bit, CLK low (at most 10 nA) | | | **22.4, missed** | | |
| Model against transistors; controller bench, reset, flow | not built yet (pending) | | | | |

The access bench also prints the timing chain's margins (ns, same run): LAT rises after WL by 0.548,
0.723, 0.469, 0.716 and 0.611; LAT falls before WL by 0.254, 0.407, 0.181, 0.314 and 0.331; WL falls
before PCHB by 0.519, 0.711, 0.437, 0.675 and 0.601 (tt, ss_cold, ff_hot, sf_hot, fs_cold). Its
reads 6 to 9 hold the inputs only from 0.5 ns before CLK to 0.1 ns after it: with 0.5 ns of setup
and 0.1 ns of hold all eight reads were right at every corner.
In standby at ff_hot (leakage bench, same run) the controller takes 1.95 uA and the array and column
circuits 3.79 uA.

Run times (review R6), schematic: a 4-cycle whole-macro run at tt took 96 s (36 s for the initial
operating point with every cell set, 52.9 s of transient for 38 ns, about 11 s a cycle; hand run of
the access deck cut to 38 ns, before CI and before the restore's standby fix of doc/design-notes.md). The checkerboard (136 cycles) took 29 min 13 s (tt),
28 min 57 s (ss_cold), 30 min 31 s (ff_hot), 27 min 21 s (sf_hot) and 27 min 57 s (fs_cold) in the
CI run, the five corners side by side. Outside CI, once: the checkerboard at sf, 1.08 V, -40 C
(hardest write) and at fs, 1.08 V, 105 C (weakest read stability) gave 0 errors and 0 flips
(`signoff sim ... --at temp=...`, schematic).

Not met: standby leakage (22.4 nA a bit against 10; first attempt recorded in `signoff/pending`).
Not built yet, and listed in `signoff/pending`: the real-number model, the controller's Icarus bench
and reset test, its stock OpenROAD flow, the drawn and extracted core (so read access is not yet
judged with the extracted core that the specification asks for), the four planted faults, the
datasheet and the replica-bitline sense enable of a later release.

## Two commands on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys and the sign-off command
`signoff`, a tool that the project needs and does not contain (`signoff help` tells what it
checks). Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`.

Run the macro at the typical corner (builds the controller, writes two words, reads them eight times,
prints the access time, the wrong bits read and the timing chain's margins; 3 min 38 s in a fresh
clone of 5ffe576):

    make typical

Run every test (the command that `.ci/run` calls: the known-answer tests with pytest, then the whole
`signoff run signoff/altsen.toml` over every corner; 32 minutes on 8 cores in the CI run above):

    make check

`.ci/run` installs what these use (make if missing, pytest, numpy), builds everything from source,
runs `make check` and prints `signoff/pending`.

## Files

- `spice/`: the leaf blocks bitcell, precharge, colmux4, csa, restore, wdrv (one subcircuit a file,
  each size with its reason), and the levels array.sp, colgroup.sp and altsen.sp with the estimated
  wire loads and their basis.
- `rtl/altsen_ctrl.sv`: the controller with its kept timing chain; `flow/synth.tcl` (Yosys) and
  `flow/ctrl_spice.py`, the generator of its SPICE level (`make ctrl` writes build/ctrl/).
- `benches/`: plain ngspice decks. The whole-macro decks (access, checkerboard, power, leakage) are
  written by `benches/make_decks.py` and committed; sa_offset, sa_step, snm and csa_op are
  hand-written and share the group fixture benches/group.sp; ctrl_chain.sp runs the controller alone.
- `meas/`: Python measurements of access, offset and noise margin, with known-answer tests in
  `tests/`.
- `signoff/`: `altsen.toml` (benches and cells), `altsen.limits.toml` (an exact copy of the locked
  limits), `pending` (every row not met and every part not yet built, with its reason).
- `doc/design-notes.md` (each design failure met, its cause and fix) and `doc/design_review.rst` (the
  review findings and the run that closes each).
