Altsen design review
====================

Each finding of the four review rounds is one row: the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and its status now. R1 to R9 come from the review
of the architecture, cases 1 to 4 from the second review of the plan, F1 to F6 from the review of
the first cut, G1 to G9 from the review of the first release, and H1 to H6 from the review of the
checks in their hardest state. Severity is *high* where a row of the specification would be missed, *medium*
where a row passes only by chance or a check would not see a fault, and *low* for margins and
usability.

Figures name their run. "CI run" is the whole ``.ci/run`` in a fresh clone, recorded in the README;
"hand run" is a deck run by hand on the schematic, recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Status
   * - R1
     - Headroom of the quad at 1.08 V, -40 C, slow PMOS: about 20 mV of overdrive and C(SO)/gm of
       1 to 2 ns with the first budget.
     - high
     - Clamp, mux and enable drops cut (44, 4 and 13 mV at ss_cold; the enable's standby switch of
       G2 took its drop from 6 to 13 mV), long channels, M3/M4 wells on their sources.
     - csa_op at ss_cold and fs_cold; read_access at every corner.
     - C(SO)/gm(M3) is 0.42 ns at ss_cold and 0.47 ns at fs_cold, loop gain 0.91 (``signoff sim
       signoff/altsen.toml csa_op --corner ss_cold --schematic`` and fs_cold, commit 03adb2a),
       over the 0.3 ns target, because the restore's input pair grew to 32 um2 for offset (F1);
       read_access is the row that judges it.
   * - R2
     - Stability: a loop gain near one rings, and a loop that latches shows no overshoot on a
       one-way step.
     - high
     - Loop gain 0.91 set by a current ratio (bleed diodes M5/M6); sa_step steps up and back and
       fails above a 2% return error.
     - sense_stability at every corner, schematic (altsen) and extracted (colgroup).
     - 0% at every corner and at the crossings; closed.
   * - R3
     - Restore and latch timed by SE alone: early decision, glitch, hold race.
     - high
     - Controller output LAT, after WL and falling first; the restore tracks below regeneration;
       access on the last crossing of Q.
     - Access bench: same value twice and opposite values back to back; LAT margins at every
       corner; checkerboard.
     - Closed; margins in the README's table.
   * - R4
     - Synthesis folds the logic order; input latches open while the row closes.
     - high
     - Phases from named kit cells kept through synthesis; PCHB falls and the latches open only
       after WL, SE and WD have fallen.
     - Chain margins printed by the access bench at every corner; checkerboard with the address
       changing at the falling edge.
     - Closed on transistors and in Icarus: ctrl_sim found 0 failures on the RTL and on the routed
       netlist at typical, slow and fast delays (CI runs of 0d14b71 and 604bdaa), and the planted LAT fault is
       caught with 5376.
   * - R5
     - Offset dominated by small restore inputs: about 0.2 to 0.3 of the cell current.
     - high
     - Restore inputs of 32 um2 each, loads of 3.2 um2, budget in millivolts at SO.
     - sense_offset, 40 seeds at ss_cold.
     - Met: 0.0936 of the cell current on the extracted core (CI run of 604bdaa), 0.0766 on the
       schematic (``signoff sim signoff/altsen.toml sa_offset --corner ss_cold --schematic``,
       commit 469496a). The extracted figure was 0.0767 before the enable's switch of G2 shifted
       the fixed-seed draw; the switch itself does not move it (design notes, Sensing path).
   * - R6
     - CI time of the whole-macro transient.
     - medium
     - Gear, KLU, a 0.2 ns step cap, only the read nodes saved; looser settings read wrong or
       stopped (design notes, CI time).
     - Checkerboard wall time at each corner, in the README; each bench's time in the design notes.
     - Recorded at every landing; see F5. 184.0 CPU-minutes in the CI run of 68e9c2f, over the
       170 that the next two issues need; listed in ``signoff/pending``.
   * - R7
     - Leakage budget: bench drivers on the macro's supply, longer L leaking more.
     - high
     - Bench drivers on a supply of their own; every off device at minimum L or stacked; parts
       printed apart.
     - standby_leakage at ff_hot.
     - See F2.
   * - R8
     - Outputs undefined before the first CLK-low phase.
     - medium
     - No reset pin; every output defined after the first CLK-low phase; every bench starts with
       CLK low.
     - controller_reset in Icarus.
     - Closed: 0 outputs unknown after one CLK-low phase on the RTL and the routed netlist
       (ctrl_sim, CI runs of 0d14b71 and 604bdaa).
   * - R9
     - Read stability lowest at fs, hot, never run.
     - high
     - read_snm at -40 C and 105 C at every corner; checkerboard at fs, 1.08 V, 105 C once.
     - read_snm; the crossing run.
     - Closed on the schematic: read_snm at both temperatures in the CI run; checkerboard at fs,
       1.08 V, 105 C gave 0 errors and 0 flips (first cut).
   * - Case 1
     - Every checkerboard word has four equal bits, so swapped data bits pass.
     - medium
     - Words with unequal bits read back after the checkerboard; replaced by the walking-address
       tail of F4.
     - Checkerboard at every corner.
     - Closed with F4.
   * - Case 2
     - No bench overwrites a cell holding the opposite value; sf at 1.08 V, -40 C never run.
     - medium
     - Every cell starts at the complement of its checkerboard value.
     - Checkerboard; the crossing at sf, 1.08 V, -40 C.
     - Closed: 0 errors, 0 flips at sf, 1.08 V, -40 C (first cut, once outside CI).
   * - Case 3
     - Setup and hold promised but never exercised.
     - medium
     - Windowed reads 6 to 9 with inputs valid from 0.5 ns before CLK to 0.1 ns after it; see F6.
     - Access bench at every corner.
     - Closed with F6.
   * - Case 4
     - read_access could pass on a core with neither extraction nor wire loads.
     - high
     - Wire estimates stay while the core is a schematic; once drawn, colgroup is listed with its
       layout and every macro bench simulates its extraction.
     - read_access and read_access_typical on the extracted core at every corner.
     - Closed: colgroup is listed with its layout in the macro's configuration, and the README
       gives both figures.
   * - F1
     - Read access 2.896 ns at ss_cold with no wire on the restore's inner nets; with them 3.05 ns
       and more after layout. SO/SOB start 80 mV apart, SE slow, B glitches and wanders.
     - high
     - Wire estimates on every inner net of the restore and on X; a 6/0.13 SO/SOB equaliser; a
       restore whose A nodes rest equalised near VDD, with short loads and a stacked tail; a
       stronger SE driver.
     - read_access at every corner; the waveform table in the design notes (Second cut).
     - Closed. Extracted, with the drawn core and the routed controller: 2.474 ns at ss_cold
       (CI run of 604bdaa) and 2.504 ns at ss, 1.08 V, 105 C (G5); schematic 2.111 ns (``make
       access-schematic`` on d42b003). The first drawn core gave 3.638 ns; its channel wiring was
       cut from 544 to 288 fF in attempts 2 and 3 (design notes, Drawn core). Waveforms in the
       design notes.
   * - F2
     - Standby leakage 22.4 nA a bit against 10 at ff_hot.
     - high
     - Attempts 2 to 4: wordline and column drivers sized to their loads, the restore's long tail
       stacked under a minimum-L switch, parts printed apart, the bitcell pull-up lengthened and the
       controller's row decoder predecoded.
     - standby_leakage at ff_hot.
     - Closed by attempts 3 and 4 (the 1 us standby window, the bitcell pull-up at L 0.25, a
       predecoded row decoder and SE's ``buf_8``): 9.43 nA a bit on the extracted core (CI run
       of 0d14b71), with the pins in the state that leaks least; in the worst state see G2.
   * - F3
     - The unselected columns' CSB closes after WD and WL rise at ff, 1.32 V, -40 C.
     - high
     - CSB driven for its real load; CSB saved and its margins to WL and WD printed.
     - Access bench at every corner and at ff, 1.32 V, -40 C.
     - CS now follows the latched address, so an unselected column closes when the address
       changes in the low phase. The last unselected CSB reaches vdd - 0.3 V at least 0.31 ns
       before WL at every corner on the schematic and 0.33 ns on the extracted core; before WD
       at least 2.5 ns. Closed.
   * - F4
     - A decoder that also selects w^2, w^8, w^16 or w^32 passes every transistor bench.
     - high
     - A walking address (words 0, 1, 2, 4, 8, 16, 32), first as a tail of the checkerboard and
       since H3 written and read back inside the input window in the access bench.
     - Access bench at every corner; ``tests/test_checkerboard_replay.py`` replays the access and
       checkerboard stimuli against a behavioural memory with each fault planted.
     - Closed: the replay of the access bench catches every planted fault.
   * - F5
     - CI over its 30-minute aim, R6 marked closed.
     - low
     - The whole CI time is measured and recorded at each landing, with each part's time.
     - The README's table of runs.
     - Recorded; over the aim where it is, as the README says.
   * - F6
     - The 0.1 ns hold was applied before the bench buffers, and read 9 repeated read 8.
     - medium
     - The windowed reads' inputs change at the pins 0.1 ns after CLK; read 9 has the opposite data.
     - Access bench at every corner.
     - All eight reads right at every corner and at ff, 1.32 V, -40 C, schematic and extracted.
       Closed.
   * - G1
     - controller_hold could not see the datasheet's 0.1 ns hold: the minimum input delay on CLK's
       falling edge let STA take the inputs as stable until CLK fell (a 4 ns hold, slack 2.88 ns),
       and the latches' closing was timed through dC's late arc rather than CLK.
     - medium
     - Inputs held 0.1 ns after the rising edge in the constraints; dC's arc into the latch gate
       disabled for timing and enabled again for the SDF (commit 3e10924).
     - ctrl_flow's hold slack (controller_hold) at slow and fast; Icarus with the slow SDF and the
       window narrowed by hand; the access bench's windowed reads at every corner and at ss,
       1.08 V, 105 C.
     - Closed. Hold slack 0.0429 ns slow and 0.0808 ns fast, setup 0.0703 and 0.3338 ns
       (``signoff sim signoff/altsen.toml ctrl_flow``, commit d42b003). Icarus passes with the
       inputs held 0.098 ns and fails at 0.096 ns: 2 to 4 ps at the pins, where STA has -0.5 ps
       before the latch's Liberty hold of -43.4 ps (design notes, Controller bench). Windowed reads
       right at every corner and at both crossings.
   * - G2
     - Standby leakage was taken with A, D and WE low, the state that leaks least; in the worst
       state it was 9.81 nA a bit, too near 10 for the replica column's 0.35 nA a bit.
     - high
     - A sweep of the controller's 2048 idle pin states (``benches/ctrl_leak_states.sp``) and the
       bench held in the worst, A = 63, D = 15, WE = 1; then a switch on PCHB under each csa
       enable, stacked write-driver pulls and CLMPB from an ``inv_2`` (design notes, Whole macro,
       attempts 5 and 6).
     - standby_leakage at ff_hot in the worst pin state; the datasheet states the state.
     - Closed. 9.04 nA a bit in the worst state, extracted (``signoff sim signoff/altsen.toml
       leakage --corner ff_hot``, commit d42b003): controller 1.228, bitcells 0.555, column
       circuits 0.532 uA; 195.6 nA under the 9.81 of be59401, so the replica's 90 nA leaves
       9.39 against the release's 9.5.
   * - G3
     - The model's control edges came from a deck of the whole macro, so a third of its tt
       access compared the macro with itself.
     - medium
     - ``model/decks/chain.sp`` is now the routed controller on its own loads: four column groups
       from the sign-off netlist, the write drivers, the read row's 16 cells with bitline wire
       and junction estimates, the other rows' access gates and wire estimates; the parameter
       file names each parameter's deck.
     - model_agreement at tt; ``tests/test_model.py`` checks that the control deck includes the
       controller alone and no level of the macro.
     - Closed. model_agreement at tt moved from 3.68% to 4.54% (``signoff sim
       signoff/altsen.toml model --corner tt``, commits d42b003 and 153297f, extracted core): the
       whole-macro access bench runs at reltol 1e-3, which times the control edges about 3% late
       (design notes, Model).
   * - G4
     - The n-wells of M3/M4 on SO/SOB, about 36 fF a side, are in neither the schematic nor the
       extraction, so every access figure is optimistic.
     - high
     - None in this issue: the next issue adds the wells' junction from the kit's data to the
       netlists that the benches simulate.
     - sa_step and access at ss_cold and tt with the wells in (next issue).
     - Open, next issue.
   * - G5
     - The datasheet quoted the five CI corners as the worst, while access at ss, 1.08 V, 105 C
       is later and the output hold at ff, 1.32 V, -40 C earlier.
     - low
     - Access run at both crossings on the extracted core; the datasheet quotes the worst access
       and least output hold over the corners and the crossings, each with its run.
     - The crossings table in the design notes; the datasheet's timing table.
     - Closed. 2.504 ns access at ss, 1.08 V, 105 C and 0.862 ns output hold at ff, 1.32 V,
       -40 C (``signoff sim signoff/altsen.toml access --corner ss_cold --at temp=105`` and
       ``--corner ff_hot --at temp=-40``, commit d42b003, extracted core).
   * - G6
     - The design notes ran to 1,100 lines and cited scratch folders as runs.
     - low
     - Condensed to the design's reasons and one short note a failure, each run by command and
       commit (116545c and this issue).
     - Reading the design notes.
     - Closed.
   * - G7
     - The column group is 134.5 um wide for four columns of a cell about 2.5 um wide, so the
       periphery can't sit under its array; about 77 um2 a bit.
     - medium
     - None in this release: a later release draws the bitcell and array and redraws the column
       group at the pitch of four columns.
     - Area figures from the drawn blocks' configurations (later release).
     - Open, later release.
   * - G8
     - The offset over the cell current was 0.128 at ff_hot and 0.148 at sf_hot (model bench), so
       a self-timed strobe must be timed against a signal of 56% of the cell current at 3 sigma.
       With the draw of G2's added device it is 0.131 and 0.159 (CI run of 604bdaa), 52%.
     - medium
     - None in this release: the replica release takes its strobe margin with the 3-sigma offset
       at every corner and 40 seeds at fs_cold and sf_hot.
     - The replica block bench's margin figures (later release).
     - Open, later release.
   * - G9
     - Read access under mismatch at ss_cold: 15 seeds spread from 2.42 to 2.87 ns, mean plus
       3 sigma 2.90 ns, before the wells of G4.
     - high
     - None in this issue: the next issue makes the decision faster (the restore's output stage
       and the sensing time constant) with the offset held.
     - ``make access-mismatch`` at ss_cold and at ss, 1.08 V, 105 C with the wells in, mean plus
       3 sigma at most 2.8 ns (next issue).
     - Open, next issue.
   * - H1
     - The sense offset misses its limit at the slow corner's hot end: 0.111 of the cell current
       at ss, 1.08 V, 105 C over the row's 40 seeds, against 0.0936 at -40 C.
     - high
     - None in this issue: the next issue adds the hot-end offset row and mends the sensing path.
     - sa_offset at ss, 1.08 V, 105 C as a row of the project's own (next issue).
     - Open, next issue.
   * - H2
     - The locked offset row holds only within its sampling error: 0.0883 over 80 seeds against
       0.0936 over the row's 40, and one added device moved the draw from 0.0767 to 0.0936.
     - medium
     - None in this issue: the next issue designs the path to 0.085 over 80 seeds at both ends of
       the slow corner.
     - The 80-seed make target at ss_cold and at ss, 1.08 V, 105 C (next issue).
     - Open, next issue.
   * - H3
     - The 0.1 ns hold held only for a sharp CLK edge (hold slack -0.050 ns with a 0.2 ns CLK
       transition), and the transistor benches moved only A1, A3 and A5 at an edge, with no
       windowed write.
     - high
     - The datasheet states a CLK transition of 0.04 to 0.2 ns (10 to 90%); ctrl_flow times setup
       and hold at 0.03 and 0.2 ns (Liberty's 20 to 80%) at slow and fast; the input latches close
       through three NORs with CLK on their faster pin. The access bench writes and reads the
       walking address with every address bit, every data bit and WE taking the other value outside
       the window, its pins driven through resistors so that each 50% crossing lies on the window,
       and CLK rising in 0.2 ns in half of those cycles.
     - ctrl_flow at both ends of the transition range; the access bench at every corner and at ss,
       1.08 V, 105 C and ff, 1.32 V, -40 C.
     - Closed. Worst setup 0.0715 ns and hold 0.0445 ns over both edges and corners (``signoff
       sim signoff/altsen.toml ctrl_flow``, commit d93d548, and the CI run of 68e9c2f; hold was
       -0.0502 ns at 6ca2e66). Every read right and no write lost at every corner (CI run of
       68e9c2f) and at both crossings (``signoff sim signoff/altsen.toml access --corner ss_cold
       --at temp=105`` and ``--corner ff_hot --at temp=-40``, commit defc926), extracted core.
   * - H4
     - The top-level lines (SE, LAT, PCHB, CLMPB, CS, CSB) carry a plain 14 fF where the drawn
       floorplan gives about 81 fF of corner-scaled wire; LAT's lead over WL's fall shrinks to
       0.149 ns at tt.
     - medium
     - None in this issue: the next issue estimates each line from the floorplan and sizes its
       driver.
     - Access at ss_cold, ss, 1.08 V, 105 C and ff, 1.32 V, -40 C with lat_fall_before_wl_ns
       (next issue).
     - Open, next issue.
   * - H5
     - A full-swing glitch on Q passed the access bench, which took the last crossing and sampled
       Q before the next edge.
     - medium
     - ``meas.access`` counts as a wrong bit any Q crossing in a read whose bit holds, a second
       crossing in a read whose bit changes, and any crossing in a listed write.
     - ``tests/test_meas_access.py`` (the review's record, a second crossing, a write); the access
       bench at every corner.
     - Closed. The tests pass, and the access bench found no extra crossing at any corner or
       crossing (runs of H3).
   * - H6
     - Power at ff_hot is 2.47 mW against 1.55 at tt, and the datasheet quotes typical only.
     - low
     - None in this issue: the replica release quotes power at tt and ff_hot.
     - The replica release's power runs.
     - Open, replica release.
