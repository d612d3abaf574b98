Altsen controller: timing chain margins on transistors, one write cycle then one read cycle
* Development bench of altsen_ctrl (the generated gate netlist on the kit's transistor-level cells).
* Run from the repo root after `make ctrl`. Corner: edit the .lib section, vdd and .temp (the
* specification's corners: tt 1.2 V 25 C, ss 1.08 V -40 C, ff 1.32 V 105 C, ...).
*
* Cycle: 8 ns, 50% duty, CLK low first (R8). CLK low 0-4 ns, write cycle high 4-8 ns, low 8-12 ns,
* read cycle high 12-16 ns, low 16-20 ns. Inputs change at the CLK fall (8 ns), as in every bench.
*   write: A = 5  (row 1, column 1), WE = 1, D = 0101 (D0, D2 = 1: WDB0, WDB2, WD1, WD3 rise)
*   read:  A = 46 (row 11, column 2), WE = 0, D = 1010
* Margins (ns, from 50% crossings; CLK is the macro's CLK pin, after the bench's buf_8):
*   wl_rise_ns              CLK rise to WL11 rise (read)
*   lat_after_wl_ns         WL11 rise to LAT rise (read)
*   lat_fall_before_wl_ns   LAT fall to WL11 fall (read)
*   wl_fall_before_pchb_ns  WL11 fall to PCHB fall (read); _w_ the same in the write cycle (WL1)
*   wd_fall_before_pchb_ns  WD1 fall to PCHB fall (write); se_ the same for SE (read)
*   wl_fall_before_open_ns  WL11 fall to the latch gate's rise (the latches open, read)
*   hold_ns                 CLK rise to the WE latch closing: the fall of GATE_BB inside the kit's
*                           sg13g2_dlhq_1 (two inverters after GATE), which turns off the last
*                           device of its input path; hold_pin_ns: CLK rise to the GATE pins' fall
*                           (net lg)
*   cs_fall_before_wl_ns    unselected CS0 fall to WL11 rise (read); cs_fall_before_wd_ns: CS0 fall
*                           to WD1 rise (write)
*   pchb_rise_before_wl_ns  PCHB rise to WL11 rise (read)
* Sanity: wl0_max (row 0 never selected), se_max_w and lat_max_w (write cycle) must stay near 0.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include build/ctrl/altsen_ctrl.sp
.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4

* The macro's supply, and a separate one for the bench drivers (so the macro's current is its own).
VDD vdd 0 {vdd}
VDB vdb 0 {vdd}

* Sources: PWL, 100 ps edges; CLK through sg13g2_buf_8, the other inputs through sg13g2_buf_1.
VCK ckp 0 PWL(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
XBCK clk ckp vdb 0 sg13g2_buf_8
* low in both cycles: A4; high in both: A2; changes at 8 ns: the others
VA0 a0p 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
VA1 a1p 0 PWL(0 0 8n 0 8.1n {vdd})
VA2 a2p 0 {vdd}
VA3 a3p 0 PWL(0 0 8n 0 8.1n {vdd})
VA4 a4p 0 0
VA5 a5p 0 PWL(0 0 8n 0 8.1n {vdd})
VD0 d0p 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
VD1 d1p 0 PWL(0 0 8n 0 8.1n {vdd})
VD2 d2p 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
VD3 d3p 0 PWL(0 0 8n 0 8.1n {vdd})
VWE wep 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
XBA0 a0 a0p vdb 0 sg13g2_buf_1
XBA1 a1 a1p vdb 0 sg13g2_buf_1
XBA2 a2 a2p vdb 0 sg13g2_buf_1
XBA3 a3 a3p vdb 0 sg13g2_buf_1
XBA4 a4 a4p vdb 0 sg13g2_buf_1
XBA5 a5 a5p vdb 0 sg13g2_buf_1
XBD0 d0 d0p vdb 0 sg13g2_buf_1
XBD1 d1 d1p vdb 0 sg13g2_buf_1
XBD2 d2 d2p vdb 0 sg13g2_buf_1
XBD3 d3 d3p vdb 0 sg13g2_buf_1
XBWE we wep vdb 0 sg13g2_buf_1

XDUT clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 pchb clmpb se lat
+ wd0 wd1 wd2 wd3 wdb0 wdb1 wdb2 wdb3 vdd 0 altsen_ctrl

* Loads: the architecture's estimates (WL 16 cells and wire; PCHB 16 columns of precharge;
* CLMPB 16 clamps; SE the four csa enables; LAT the four restore latches; CS/CSB four mux gates each;
* WD/WDB one write driver gate and wire).
CWL0 wl0 0 30f
CWL1 wl1 0 30f
CWL2 wl2 0 30f
CWL3 wl3 0 30f
CWL4 wl4 0 30f
CWL5 wl5 0 30f
CWL6 wl6 0 30f
CWL7 wl7 0 30f
CWL8 wl8 0 30f
CWL9 wl9 0 30f
CWL10 wl10 0 30f
CWL11 wl11 0 30f
CWL12 wl12 0 30f
CWL13 wl13 0 30f
CWL14 wl14 0 30f
CWL15 wl15 0 30f
CPCHB pchb 0 150f
CCLMPB clmpb 0 100f
CSE se 0 60f
CLAT lat 0 20f
CCS0 cs0 0 40f
CCS1 cs1 0 40f
CCS2 cs2 0 40f
CCS3 cs3 0 40f
CCSB0 csb0 0 40f
CCSB1 csb1 0 40f
CCSB2 csb2 0 40f
CCSB3 csb3 0 40f
CWD0 wd0 0 10f
CWD1 wd1 0 10f
CWD2 wd2 0 10f
CWD3 wd3 0 10f
CWDB0 wdb0 0 10f
CWDB1 wdb1 0 10f
CWDB2 wdb2 0 10f
CWDB3 wdb3 0 10f

* Measures in the control block, each one TRIG/TARG on the waveforms (none uses another's
* result); a measure that fails leaves its vector undefined, so ngspice prints an error and its
* _ns line prints no number (never a stale one). Thresholds: half the macro's supply.
.control
set num_threads=1
save clk vdd wl0 wl1 wl11 lat se pchb wd1 cs0 xdut.lg xdut.xu_lwe.gate_bb
tran 5p 20n
let vh = v(vdd)[0]/2
meas tran wl_rise TRIG v(clk) VAL=$&vh RISE=2 TARG v(wl11) VAL=$&vh RISE=1
meas tran wl_rise_w TRIG v(clk) VAL=$&vh RISE=1 TARG v(wl1) VAL=$&vh RISE=1
meas tran lat_after_wl TRIG v(wl11) VAL=$&vh RISE=1 TARG v(lat) VAL=$&vh RISE=1
meas tran lat_fall_before_wl TRIG v(lat) VAL=$&vh FALL=1 TARG v(wl11) VAL=$&vh FALL=1
meas tran wl_fall_before_pchb TRIG v(wl11) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=2
meas tran wl_fall_before_pchb_w TRIG v(wl1) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=1
meas tran wd_fall_before_pchb TRIG v(wd1) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=1
meas tran se_fall_before_pchb TRIG v(se) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=2
meas tran wl_fall_before_open TRIG v(wl11) VAL=$&vh FALL=1 TARG v(xdut.lg) VAL=$&vh RISE=2
meas tran hold TRIG v(clk) VAL=$&vh RISE=2 TARG v(xdut.xu_lwe.gate_bb) VAL=$&vh FALL=2
meas tran hold_pin TRIG v(clk) VAL=$&vh RISE=2 TARG v(xdut.lg) VAL=$&vh FALL=2
meas tran cs_fall_before_wl TRIG v(cs0) VAL=$&vh FALL=2 TARG v(wl11) VAL=$&vh RISE=1
meas tran cs_fall_before_wd TRIG v(cs0) VAL=$&vh FALL=1 TARG v(wd1) VAL=$&vh RISE=1
meas tran pchb_rise_before_wl TRIG v(pchb) VAL=$&vh RISE=2 TARG v(wl11) VAL=$&vh RISE=1
meas tran wl0_max MAX v(wl0)
meas tran se_max_w MAX v(se) FROM=0 TO=11n
meas tran lat_max_w MAX v(lat) FROM=0 TO=11n
let wl_rise_ns = wl_rise*1e9
let wl_rise_w_ns = wl_rise_w*1e9
let lat_after_wl_ns = lat_after_wl*1e9
let lat_fall_before_wl_ns = lat_fall_before_wl*1e9
let wl_fall_before_pchb_ns = wl_fall_before_pchb*1e9
let wl_fall_before_pchb_w_ns = wl_fall_before_pchb_w*1e9
let wd_fall_before_pchb_ns = wd_fall_before_pchb*1e9
let se_fall_before_pchb_ns = se_fall_before_pchb*1e9
let wl_fall_before_open_ns = wl_fall_before_open*1e9
let hold_ns = hold*1e9
let hold_pin_ns = hold_pin*1e9
let cs_fall_before_wl_ns = cs_fall_before_wl*1e9
let cs_fall_before_wd_ns = cs_fall_before_wd*1e9
let pchb_rise_before_wl_ns = pchb_rise_before_wl*1e9
echo wl_rise_ns = $&wl_rise_ns
echo wl_rise_w_ns = $&wl_rise_w_ns
echo lat_after_wl_ns = $&lat_after_wl_ns
echo lat_fall_before_wl_ns = $&lat_fall_before_wl_ns
echo wl_fall_before_pchb_ns = $&wl_fall_before_pchb_ns
echo wl_fall_before_pchb_w_ns = $&wl_fall_before_pchb_w_ns
echo wd_fall_before_pchb_ns = $&wd_fall_before_pchb_ns
echo se_fall_before_pchb_ns = $&se_fall_before_pchb_ns
echo wl_fall_before_open_ns = $&wl_fall_before_open_ns
echo hold_ns = $&hold_ns
echo hold_pin_ns = $&hold_pin_ns
echo cs_fall_before_wl_ns = $&cs_fall_before_wl_ns
echo cs_fall_before_wd_ns = $&cs_fall_before_wd_ns
echo pchb_rise_before_wl_ns = $&pchb_rise_before_wl_ns
echo wl0_max = $&wl0_max
echo se_max_w = $&se_max_w
echo lat_max_w = $&lat_max_w
.endc

.end
