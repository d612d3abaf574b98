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
figures must be taken again with the real block:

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
