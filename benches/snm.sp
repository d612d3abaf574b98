* Altsen snm bench
* Models, temperature and .param vdd come from the sign-off tool's corner.
.include spice/bitcell.sp
.include spice/precharge.sp

VDD vdd 0 {vdd}
VWL wl 0 {vdd}
* precharge and equaliser off, clamps on: the read state of a column
VPCHB pchb 0 {vdd}
VCLMPB clmpb 0 0
XPRE bl blb pchb clmpb vdd precharge

* the two halves of the array's cell with the loop opened on one swept vin, so qa and qb give the
* butterfly. No csa or mux is attached: this is the half-selected column, whose bitlines rest
* highest on their clamps, the worse case for read stability.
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
