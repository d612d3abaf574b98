# Altsen review table

Each finding of the design review of the architecture (R1..R9) and of the second review of the plan
(cases 1..4), with the test or run that closes it and its status now. Figures are from the
schematic (no layout exists yet) and name their run; "CI run" is the whole `signoff run
signoff/altsen.toml` of `.ci/run` recorded in the README's table of results.

## Design review of the architecture

| # | Finding | Test or run that closes it | Status now |
|---|---|---|---|
| R1 | Headroom of the quad at 1.08 V, -40 C, slow PMOS | `benches/csa_op.sp` at ss_cold and fs_cold (Vsg, overdrive, C(SO)/gm); read_access at every corner | Run by hand at both corners (Sensing path notes): overdrive 71/69 mV (M1/M3) at ss_cold and 89/86 mV at fs_cold; C(SO)/gm(M3) 0.32 ns at both, over the 0.3 ns target by 0.02 ns (the restore's larger input pair, taken for offset). read_access met at every corner, worst 2.896 ns at ss_cold (CI run of 5ffe576). Open on the 0.3 ns target. |
| R2 | Stability: loop gain, damping, a latched loop passing a one-way step | sense_stability (sa_step, up and back down, fails above a 2% return error) at every corner | overshoot_pct 0 at all five corners (hand runs and the CI run); the bench was shown to catch a loop of gain 1.95 that a 10% return bound passed (Sensing path notes). Closed on the schematic. |
| R3 | Restore and latch timed by SE alone: early decision, glitch, hold race | controller output LAT (after WL, falls first); access bench reads the same value twice and opposite values back to back, on the last crossing of Q; LAT margins printed; checkerboard | LAT rises after WL by 0.469 ns or more and falls before WL by 0.181 ns or more at every corner, all reads right, including the same value twice and opposite values back to back (access bench, CI run of 5ffe576); checkerboard 0 errors at every corner. Closed on the schematic. |
| R4 | Logic order folded by synthesis; input latches opening while the row closes | named kit cells kept through synthesis (rtl/altsen_ctrl.sv); margins measured on transistors by the access bench; checkerboard with the address changing at the falling edge; ctrl_sim on the gate netlist | Chain margins positive at seven corners in `benches/ctrl_chain.sp` (Controller notes) and printed by the access bench at every corner: WL falls before PCHB by 0.437 ns or more (CI run of 5ffe576). ctrl_sim not built (pending). |
| R5 | Offset: restore inputs dominate | sense_offset, 40 samples at ss_cold; shares from runs with one part mismatched (outside CI) | sigma 0.0959 of Icell (40 samples at ss_cold, CI run of 5ffe576; limit 0.1); shares restore 2.0 uA, csa 1.7 uA, precharge 0.46 uA of input current (10 seeds each, hand runs). Met by 4%. |
| R6 | CI time of the whole-macro transient | seconds a cycle on a 4-cycle run at tt; checkerboard wall time at each corner | 4-cycle run at tt: 96 s, about 11 s a cycle after a 36 s operating point (hand run, schematic, before the restore's standby fix); checkerboard 27 to 31 min a corner, whole CI run 31 min 35 s (CI run of 5ffe576). Solver settings in benches/make_decks.py. Closed. |
| R7 | Leakage budget; bench drivers on the macro's supply; L pointing the wrong way | standby_leakage at ff_hot with the controller's and the array's currents printed apart; bench drivers on VDDB; bitcell at minimum L | standby_leakage missed: 22.4 nA a bit at ff_hot; controller 1.95 uA, array and column circuits 3.79 uA, printed apart (CI run of 5ffe576). Bench drivers on VDDB; bitcell at minimum L. Open (pending, attempt 1 of 3). |
| R8 | Undefined state before the first CLK-low phase | controller_reset (reset_unknowns = 0); every whole-macro deck starts with CLK low | Every deck starts with CLK low (benches/make_decks.py). controller_reset not built (ctrl_sim pending). |
| R9 | Read stability lowest at fs hot | read_snm at -40 C and 105 C at every corner; checkerboard flips at fs, 1.08 V, 105 C once outside CI | read_snm in the CI run at both temperatures at every corner. Checkerboard at fs, 1.08 V, 105 C (`signoff sim ... checkerboard --corner fs_cold --at temp=105`, schematic, once outside CI): 0 errors, 0 flips. Closed on the schematic. |

## Second review of the plan

The four cases were found by reading the plan; each is entered here in the project's words, with
what was done.

| # | Case | What was done | Status |
|---|---|---|---|
| 1 | Every checkerboard word has four equal bits, so data bits swapped between the controller and the groups would pass every transistor row. | The checkerboard bench, after its 64 reads and the flip check, writes 0001, 0010, 0100 and 1000 to words 0, 21, 42 and 63 and reads them back; wrong bits count in checkerboard.errors. The access bench also writes 0101 and 1010. | Fixed (benches/make_decks.py). |
| 2 | No transistor bench overwrites a cell that holds the opposite value; sf at 1.08 V, -40 C is the hardest write and was in no run. | Every cell of the checkerboard bench starts, by .ic, at the complement of its checkerboard value; the access bench's written cells start opposite too. sf, 1.08 V, -40 C is added to the crossings. | Fixed. Checkerboard at sf, 1.08 V, -40 C (`signoff sim ... checkerboard --corner sf_hot --at temp=-40`, schematic, once outside CI): 0 errors, 0 flips. |
| 3 | Setup and hold are promised but never exercised: benches change inputs at the falling edge. | Hold time fixed at 0.1 ns, no longer than the fastest clock-to-Q of sg13g2_dfrbp_1 (0.119 ns, fast Liberty); the access bench's reads 6 to 9 have inputs valid only from 0.5 ns before CLK to 0.1 ns after it, with a write of the complement to another word on either side, at every corner. | Fixed: all eight reads right at every corner, including the four windowed ones (access bench, CI run of 5ffe576). |
| 4 | read_access can pass on a core with neither extraction nor wire loads, if it stays in the configuration of kind models. | Wire estimates stay in colgroup.sp while colgroup is a schematic. The rule that the whole-macro access bench runs in the analog configuration with the extracted colgroup at every corner is written into the pending item for the drawn core. | Not built yet (pending: colgroup_layout, access_extracted). |
