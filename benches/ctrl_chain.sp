Altsen ctrl_chain bench: the controller's timing chain on transistors
* Development bench, run by hand after `make ctrl`: ngspice -b benches/ctrl_chain.sp. Set the
* corner in the .lib line, vdd and .temp.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include spice/precharge.sp
.include spice/colmux4.sp
.include spice/csa.sp
.include spice/restore.sp
.include spice/wdrv.sp
.include spice/colgroup.sp
.include build/ctrl/altsen_ctrl.sp
.param vdd=1.2
.temp 25
.options method=gear reltol=1e-4

* supplies: the macro's, and the bench drivers' apart
VDD vdd 0 {vdd}
VDB vdb 0 {vdd}

* sources with 100 ps edges; CLK through sg13g2_buf_8, the other inputs through sg13g2_buf_1.
* A write of 0101 to word 5 (row 1, column 1) in 4-8 ns, then a read of word 46 (row 11, column 2)
* in 12-16 ns, whose inputs change 0.5 ns before the edge.
VCK ckp 0 PWL(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
XBCK clk ckp vdb 0 sg13g2_buf_8
VA0 a0p 0 PWL(0 {vdd} 11.4n {vdd} 11.5n 0)
VA1 a1p 0 PWL(0 0 11.4n 0 11.5n {vdd})
VA2 a2p 0 {vdd}
VA3 a3p 0 PWL(0 0 11.4n 0 11.5n {vdd})
VA4 a4p 0 0
VA5 a5p 0 PWL(0 0 11.4n 0 11.5n {vdd})
VD0 d0p 0 PWL(0 {vdd} 11.4n {vdd} 11.5n 0)
VD1 d1p 0 PWL(0 0 11.4n 0 11.5n {vdd})
VD2 d2p 0 PWL(0 {vdd} 11.4n {vdd} 11.5n 0)
VD3 d3p 0 PWL(0 0 11.4n 0 11.5n {vdd})
VWE wep 0 PWL(0 {vdd} 11.4n {vdd} 11.5n 0)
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

* the controller
XDUT clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 pchb clmpb se lat
+ wd0 wd1 wd2 wd3 wdb0 wdb1 wdb2 wdb3 vdd 0 altsen_ctrl

* wordlines: 20 fF each, 16 access gates and 8 fF of wire
CWL0 wl0 0 20f
CWL1 wl1 0 20f
CWL2 wl2 0 20f
CWL3 wl3 0 20f
CWL4 wl4 0 20f
CWL5 wl5 0 20f
CWL6 wl6 0 20f
CWL7 wl7 0 20f
CWL8 wl8 0 20f
CWL9 wl9 0 20f
CWL10 wl10 0 20f
CWL11 wl11 0 20f
CWL12 wl12 0 20f
CWL13 wl13 0 20f
CWL14 wl14 0 20f
CWL15 wl15 0 20f

* column groups, write drivers, bitlines (50 fF: 16 junctions and 10 fF of wire) and Q loads
XG0 bl0_0 blb0_0 bl0_1 blb0_1 bl0_2 blb0_2 bl0_3 blb0_3 pchb clmpb
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 se lat dl0 dlb0 q0 vdd 0 colgroup
XW0 dl0 dlb0 wd0 wdb0 0 wdrv
CQ0 q0 0 25f
CB0_0 bl0_0 0 50f
CBB0_0 blb0_0 0 50f
CB0_1 bl0_1 0 50f
CBB0_1 blb0_1 0 50f
CB0_2 bl0_2 0 50f
CBB0_2 blb0_2 0 50f
CB0_3 bl0_3 0 50f
CBB0_3 blb0_3 0 50f
XG1 bl1_0 blb1_0 bl1_1 blb1_1 bl1_2 blb1_2 bl1_3 blb1_3 pchb clmpb
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 se lat dl1 dlb1 q1 vdd 0 colgroup
XW1 dl1 dlb1 wd1 wdb1 0 wdrv
CQ1 q1 0 25f
CB1_0 bl1_0 0 50f
CBB1_0 blb1_0 0 50f
CB1_1 bl1_1 0 50f
CBB1_1 blb1_1 0 50f
CB1_2 bl1_2 0 50f
CBB1_2 blb1_2 0 50f
CB1_3 bl1_3 0 50f
CBB1_3 blb1_3 0 50f
XG2 bl2_0 blb2_0 bl2_1 blb2_1 bl2_2 blb2_2 bl2_3 blb2_3 pchb clmpb
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 se lat dl2 dlb2 q2 vdd 0 colgroup
XW2 dl2 dlb2 wd2 wdb2 0 wdrv
CQ2 q2 0 25f
CB2_0 bl2_0 0 50f
CBB2_0 blb2_0 0 50f
CB2_1 bl2_1 0 50f
CBB2_1 blb2_1 0 50f
CB2_2 bl2_2 0 50f
CBB2_2 blb2_2 0 50f
CB2_3 bl2_3 0 50f
CBB2_3 blb2_3 0 50f
XG3 bl3_0 blb3_0 bl3_1 blb3_1 bl3_2 blb3_2 bl3_3 blb3_3 pchb clmpb
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 se lat dl3 dlb3 q3 vdd 0 colgroup
XW3 dl3 dlb3 wd3 wdb3 0 wdrv
CQ3 q3 0 25f
CB3_0 bl3_0 0 50f
CBB3_0 blb3_0 0 50f
CB3_1 bl3_1 0 50f
CBB3_1 blb3_1 0 50f
CB3_2 bl3_2 0 50f
CBB3_2 blb3_2 0 50f
CB3_3 bl3_3 0 50f
CBB3_3 blb3_3 0 50f

* top-level wire estimates of spice/altsen.sp
CWPCHB pchb 0 14f
CWCLMPB clmpb 0 14f
CWSE se 0 14f
CWLAT lat 0 14f
CWCS0 cs0 0 14f
CWCS1 cs1 0 14f
CWCS2 cs2 0 14f
CWCS3 cs3 0 14f
CWCSB0 csb0 0 14f
CWCSB1 csb1 0 14f
CWCSB2 csb2 0 14f
CWCSB3 csb3 0 14f
CWWD0 wd0 0 6f
CWWDB0 wdb0 0 6f
CWWD1 wd1 0 6f
CWWDB1 wdb1 0 6f
CWWD2 wd2 0 6f
CWWDB2 wdb2 0 6f
CWWD3 wd3 0 6f
CWWDB3 wdb3 0 6f

* Measures in the control block, each one TRIG/TARG on the waveforms (none uses another's
* result); a measure that fails leaves its vector undefined, so ngspice prints an error and its
* _ns line prints no number.
.control
set num_threads=1
save clk vdd wl0 wl1 wl11 lat se pchb wd1 cs1 csb1 xdut.lgr xdut.xu_lwe.gate_bb
tran 5p 20n
let vh = v(vdd)[0]/2
let vc = v(vdd)[0] - 0.3
let v10 = v(vdd)[0]/10
let v90 = v(vdd)[0]*0.9
meas tran wl_rise TRIG v(clk) VAL=$&vh RISE=2 TARG v(wl11) VAL=$&vh RISE=1
meas tran wd_rise TRIG v(clk) VAL=$&vh RISE=1 TARG v(wd1) VAL=$&vh RISE=1
meas tran lat_after_wl TRIG v(wl11) VAL=$&vh RISE=1 TARG v(lat) VAL=$&vh RISE=1
meas tran lat_fall_before_wl TRIG v(lat) VAL=$&vh FALL=1 TARG v(wl11) VAL=$&vh FALL=1
meas tran wl_fall_before_pchb TRIG v(wl11) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=2
meas tran wl_fall_before_pchb_w TRIG v(wl1) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=1
meas tran wd_fall_before_pchb TRIG v(wd1) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=1
meas tran se_fall_before_pchb TRIG v(se) VAL=$&vh FALL=1 TARG v(pchb) VAL=$&vh FALL=2
meas tran wl_fall_before_open TRIG v(wl11) VAL=$&vh FALL=1 TARG v(xdut.lgr) VAL=$&vh RISE=2
meas tran hold TRIG v(clk) VAL=$&vh RISE=2 TARG v(xdut.xu_lwe.gate_bb) VAL=$&vh FALL=2
meas tran pchb_rise_before_wl TRIG v(pchb) VAL=$&vh RISE=2 TARG v(wl11) VAL=$&vh RISE=1
meas tran se_after_wl TRIG v(wl11) VAL=$&vh RISE=1 TARG v(se) VAL=$&vh RISE=1
meas tran se_rise TRIG v(se) VAL=$&v10 RISE=1 TARG v(se) VAL=$&v90 RISE=1
meas tran csb1_before_wl TRIG v(csb1) VAL=$&vc RISE=1 TD=9n TARG v(wl11) VAL=$&vh RISE=1
meas tran cs1_before_wl TRIG v(cs1) VAL=0.3 FALL=1 TD=9n TARG v(wl11) VAL=$&vh RISE=1
meas tran wl0_max MAX v(wl0)
meas tran se_max_w MAX v(se) FROM=0 TO=11n
meas tran lat_max_w MAX v(lat) FROM=0 TO=11n
let wl_rise_ns = wl_rise*1e9
let wd_rise_ns = wd_rise*1e9
let lat_after_wl_ns = lat_after_wl*1e9
let lat_fall_before_wl_ns = lat_fall_before_wl*1e9
let wl_fall_before_pchb_ns = wl_fall_before_pchb*1e9
let wl_fall_before_pchb_w_ns = wl_fall_before_pchb_w*1e9
let wd_fall_before_pchb_ns = wd_fall_before_pchb*1e9
let se_fall_before_pchb_ns = se_fall_before_pchb*1e9
let wl_fall_before_open_ns = wl_fall_before_open*1e9
let hold_ns = hold*1e9
let pchb_rise_before_wl_ns = pchb_rise_before_wl*1e9
let se_after_wl_ns = se_after_wl*1e9
let se_rise_ns = se_rise*1e9
let csb1_before_wl_ns = csb1_before_wl*1e9
let cs1_before_wl_ns = cs1_before_wl*1e9
echo wl_rise_ns = $&wl_rise_ns
echo wd_rise_ns = $&wd_rise_ns
echo lat_after_wl_ns = $&lat_after_wl_ns
echo lat_fall_before_wl_ns = $&lat_fall_before_wl_ns
echo wl_fall_before_pchb_ns = $&wl_fall_before_pchb_ns
echo wl_fall_before_pchb_w_ns = $&wl_fall_before_pchb_w_ns
echo wd_fall_before_pchb_ns = $&wd_fall_before_pchb_ns
echo se_fall_before_pchb_ns = $&se_fall_before_pchb_ns
echo wl_fall_before_open_ns = $&wl_fall_before_open_ns
echo hold_ns = $&hold_ns
echo pchb_rise_before_wl_ns = $&pchb_rise_before_wl_ns
echo se_after_wl_ns = $&se_after_wl_ns
echo se_rise_ns = $&se_rise_ns
echo csb1_before_wl_ns = $&csb1_before_wl_ns
echo cs1_before_wl_ns = $&cs1_before_wl_ns
echo wl0_max = $&wl0_max
echo se_max_w = $&se_max_w
echo lat_max_w = $&lat_max_w
.endc

.end
