Altsen design review
====================

Each finding of the three review rounds is one row: the failing case, its severity, the fix or the
reason for none, the test or run that covers it, and its status now. R1 to R9 come from the review
of the architecture, cases 1 to 4 from the second review of the plan, and F1 to F6 from the review
of the first cut. Severity is *high* where a row of the specification would be missed, *medium*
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
     - Clamp, mux and enable drops cut (45, 5 and 6 mV at ss_cold), long channels, M3/M4 wells on
       their sources.
     - csa_op at ss_cold and fs_cold; read_access at every corner.
     - Overdrive 71 mV (M1) at ss_cold. C(SO)/gm(M3) is 0.44 ns at ss_cold and 0.47 ns at fs_cold,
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
       netlist at typical, slow and fast delays (CI run of 0d14b71), and the planted LAT fault is
       caught with 5376.
   * - R5
     - Offset dominated by small restore inputs: about 0.2 to 0.3 of the cell current.
     - high
     - Restore inputs of 32 um2 each, loads of 3.2 um2, budget in millivolts at SO.
     - sense_offset, 40 seeds at ss_cold.
     - 0.0842 of the cell current on the schematic (``signoff sim``, 40 seeds) and 0.0767 on the
       extracted core (CI run of 0d14b71); met.
   * - R6
     - CI time of the whole-macro transient.
     - medium
     - Gear, KLU, a 0.2 ns step cap, only the read nodes saved.
     - Checkerboard wall time at each corner, in the README.
     - Recorded at every landing; see F5.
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
       (ctrl_sim, CI run of 0d14b71).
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
     - Closed. Extracted, with the third drawn core and the routed controller: 2.469 ns at
       ss_cold (CI run of 0d14b71); schematic 2.102 ns (``make access-schematic`` on 0d14b71).
       The first drawn core gave 3.638 ns; its channel wiring was cut from 544 to 288 fF in
       attempts 2 and 3 (design notes, Drawn core). Waveforms in the design notes.
   * - F2
     - Standby leakage 22.4 nA a bit against 10 at ff_hot.
     - high
     - Attempts 2 to 4: wordline and column drivers sized to their loads, the restore's long tail
       stacked under a minimum-L switch, parts printed apart, the bitcell pull-up lengthened and the
       controller's row decoder predecoded.
     - standby_leakage at ff_hot.
     - Closed by attempts 3 and 4 (the 1 us standby window, the bitcell pull-up at L 0.25, a
       predecoded row decoder and SE's ``buf_8``): 9.43 nA a bit on the extracted core (CI run
       of 0d14b71).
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
     - A walking-address tail in the checkerboard (words 0, 1, 2, 4, 8, 16, 32).
     - Checkerboard at every corner; ``tests/test_checkerboard_replay.py`` replays the stimulus against a
       behavioural memory with each fault planted.
     - Closed: the replay catches every planted fault.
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
