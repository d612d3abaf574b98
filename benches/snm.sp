* Altsen snm bench: bitcell read static noise margin, butterfly at the clamped read level
* The cell's loop is opened on the very halves that the array uses (bitcell_half in spice/bitcell.sp):
* both halves' inputs sit on one swept source vin, so qa = f1(vin) and qb = f2(vin) give the two
* curves of the butterfly. The wordline is on, the precharge is off (PCHB high) and the bitline clamps
* are on (CLMPB low), so each half's bitline rests where the real precharge block's clamp holds it
* while that half's access device draws its current. No csa or mux is attached: that is the
* half-selected column, whose bitlines stay higher than the selected one's, the worse case for read
* stability (architecture, read stability). The other 15 cells of the column only load the bitline,
* which does not matter in DC.
* meas/snm.py (the bench's post script) reads snm.txt and prints read_snm_mv, snm_lobe1_mv and
* snm_lobe2_mv. Models, temperature and .param vdd come from the sign-off tool's corner.
.include spice/bitcell.sp
.include spice/precharge.sp

VDD vdd 0 {vdd}
VWL wl 0 {vdd}
* precharge and equaliser off, clamps on: the read state of a column
VPCHB pchb 0 {vdd}
VCLMPB clmpb 0 0
XPRE bl blb pchb clmpb vdd precharge

* the two halves, loop opened: half 1 drives qa from BL's side, half 2 drives qb from BLB's side
XH1 bl  wl qa vin vdd 0 bitcell_half
XH2 blb wl qb vin vdd 0 bitcell_half
VIN vin 0 0

.dc VIN 0 {vdd} 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata snm.txt v(vin) v(qa) v(qb)
.endc
.end
