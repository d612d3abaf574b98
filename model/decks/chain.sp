Altsen model: control timing from the controller on its own loads
* The second of two reads of word 0 is measured, from the CLK pin after the bench's buffer.

.include build/ctrl/altsen_ctrl.sp

* one column on the read row
.subckt bitline_pair BL BLB WL VDD VSS
X0 BL BLB WL VDD VSS bitcell
XCWBL BL VSS cparasitic c=10f
XCWBLB BLB VSS cparasitic c=10f
* the other 15 cells' access junctions, about 2.2 fF at tt
CJBL BL VSS 2f
CJBLB BLB VSS 2f
.ends bitline_pair

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* clock, two cycles
VCLK clks 0 PWL(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0)
XBCLK clk clks vddb 0 sg13g2_buf_8

* address 0, data 0, read
VLO los 0 0
XBA0 a0 los vddb 0 sg13g2_buf_1
XBA1 a1 los vddb 0 sg13g2_buf_1
XBA2 a2 los vddb 0 sg13g2_buf_1
XBA3 a3 los vddb 0 sg13g2_buf_1
XBA4 a4 los vddb 0 sg13g2_buf_1
XBA5 a5 los vddb 0 sg13g2_buf_1
XBD0 d0 los vddb 0 sg13g2_buf_1
XBD1 d1 los vddb 0 sg13g2_buf_1
XBD2 d2 los vddb 0 sg13g2_buf_1
XBD3 d3 los vddb 0 sg13g2_buf_1
XBWE we los vddb 0 sg13g2_buf_1

* the controller
XCTRL clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 pchb clmpb se lat
+ wd0 wd1 wd2 wd3 wdb0 wdb1 wdb2 wdb3 vdd 0 altsen_ctrl

* column groups and write drivers, from the sign-off netlist
XG0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pchb clmpb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se lat dl0 dlb0 q0 vdd 0 colgroup
XW0 dl0 dlb0 wd0 wdb0 0 wdrv
XG1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 pchb clmpb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se lat dl1 dlb1 q1 vdd 0 colgroup
XW1 dl1 dlb1 wd1 wdb1 0 wdrv
XG2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 pchb clmpb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se lat dl2 dlb2 q2 vdd 0 colgroup
XW2 dl2 dlb2 wd2 wdb2 0 wdrv
XG3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 pchb clmpb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3
+ se lat dl3 dlb3 q3 vdd 0 colgroup
XW3 dl3 dlb3 wd3 wdb3 0 wdrv

* the read row's 16 cells, in a checkerboard, on the bitlines
XBL0 bl0 blb0 wl0 vdd 0 bitline_pair
XBL1 bl1 blb1 wl0 vdd 0 bitline_pair
XBL2 bl2 blb2 wl0 vdd 0 bitline_pair
XBL3 bl3 blb3 wl0 vdd 0 bitline_pair
XBL4 bl4 blb4 wl0 vdd 0 bitline_pair
XBL5 bl5 blb5 wl0 vdd 0 bitline_pair
XBL6 bl6 blb6 wl0 vdd 0 bitline_pair
XBL7 bl7 blb7 wl0 vdd 0 bitline_pair
XBL8 bl8 blb8 wl0 vdd 0 bitline_pair
XBL9 bl9 blb9 wl0 vdd 0 bitline_pair
XBL10 bl10 blb10 wl0 vdd 0 bitline_pair
XBL11 bl11 blb11 wl0 vdd 0 bitline_pair
XBL12 bl12 blb12 wl0 vdd 0 bitline_pair
XBL13 bl13 blb13 wl0 vdd 0 bitline_pair
XBL14 bl14 blb14 wl0 vdd 0 bitline_pair
XBL15 bl15 blb15 wl0 vdd 0 bitline_pair
.ic v(xbl0.x0.q)=0 v(xbl0.x0.qb)={vdd}
.ic v(xbl1.x0.q)={vdd} v(xbl1.x0.qb)=0
.ic v(xbl2.x0.q)=0 v(xbl2.x0.qb)={vdd}
.ic v(xbl3.x0.q)={vdd} v(xbl3.x0.qb)=0
.ic v(xbl4.x0.q)=0 v(xbl4.x0.qb)={vdd}
.ic v(xbl5.x0.q)={vdd} v(xbl5.x0.qb)=0
.ic v(xbl6.x0.q)=0 v(xbl6.x0.qb)={vdd}
.ic v(xbl7.x0.q)={vdd} v(xbl7.x0.qb)=0
.ic v(xbl8.x0.q)=0 v(xbl8.x0.qb)={vdd}
.ic v(xbl9.x0.q)={vdd} v(xbl9.x0.qb)=0
.ic v(xbl10.x0.q)=0 v(xbl10.x0.qb)={vdd}
.ic v(xbl11.x0.q)={vdd} v(xbl11.x0.qb)=0
.ic v(xbl12.x0.q)=0 v(xbl12.x0.qb)={vdd}
.ic v(xbl13.x0.q)={vdd} v(xbl13.x0.qb)=0
.ic v(xbl14.x0.q)=0 v(xbl14.x0.qb)={vdd}
.ic v(xbl15.x0.q)={vdd} v(xbl15.x0.qb)=0

* wordline wire, and on each unread row its 32 access gates, 7.8 to 8.5 fF at tt
XCWL0 wl0 0 cparasitic c=8f
XCWL1 wl1 0 cparasitic c=8f
CGWL1 wl1 0 8f
XCWL2 wl2 0 cparasitic c=8f
CGWL2 wl2 0 8f
XCWL3 wl3 0 cparasitic c=8f
CGWL3 wl3 0 8f
XCWL4 wl4 0 cparasitic c=8f
CGWL4 wl4 0 8f
XCWL5 wl5 0 cparasitic c=8f
CGWL5 wl5 0 8f
XCWL6 wl6 0 cparasitic c=8f
CGWL6 wl6 0 8f
XCWL7 wl7 0 cparasitic c=8f
CGWL7 wl7 0 8f
XCWL8 wl8 0 cparasitic c=8f
CGWL8 wl8 0 8f
XCWL9 wl9 0 cparasitic c=8f
CGWL9 wl9 0 8f
XCWL10 wl10 0 cparasitic c=8f
CGWL10 wl10 0 8f
XCWL11 wl11 0 cparasitic c=8f
CGWL11 wl11 0 8f
XCWL12 wl12 0 cparasitic c=8f
CGWL12 wl12 0 8f
XCWL13 wl13 0 cparasitic c=8f
CGWL13 wl13 0 8f
XCWL14 wl14 0 cparasitic c=8f
CGWL14 wl14 0 8f
XCWL15 wl15 0 cparasitic c=8f
CGWL15 wl15 0 8f

* top-level wire estimates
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
CWWD1 wd1 0 6f
CWWD2 wd2 0 6f
CWWD3 wd3 0 6f
CWWDB0 wdb0 0 6f
CWWDB1 wdb1 0 6f
CWWDB2 wdb2 0 6f
CWWDB3 wdb3 0 6f

* each Q into one sg13g2_dfrbp_1 D input and 20 fF of wire
XL0 lq0 lqn0 0 q0 vddb vddb 0 sg13g2_dfrbp_1
CQ0 q0 0 20f
XL1 lq1 lqn1 0 q1 vddb vddb 0 sg13g2_dfrbp_1
CQ1 q1 0 20f
XL2 lq2 lqn2 0 q2 vddb vddb 0 sg13g2_dfrbp_1
CQ2 q2 0 20f
XL3 lq3 lqn3 0 q3 vddb vddb 0 sg13g2_dfrbp_1
CQ3 q3 0 20f

* Keep the sign-off's reltol=1e-4, as the other model decks do. At the whole-macro decks' 1e-3
* every edge comes out 2.9 to 3.9% later at tt, and at 1e-5 0.4 to 0.7% earlier (this deck in
* ngspice by hand at 153297f).
* At that reltol the sparse solver found no operating point at ss_cold (timestep too small at the
* first point); KLU with 1000 operating-point iterations found it. With the controller's three latch
* gates it failed again at ss_cold (singular matrix in a Q load's slave latch, which CLK = 0 leaves
* floating), so every node also gets 1 Tohm to ground; at tt that moves no edge by more than 0.3 ps.
.options klu itl1=1000 rshunt=1e12
.save v(vdd) v(clk) v(wl0) v(se) v(lat) v(pchb)

.control
tran 20p 20n 0 0.2n
let half = v(vdd)[0] / 2
meas tran wl_rise TRIG v(clk) VAL=$&half RISE=2 TARG v(wl0) VAL=$&half RISE=2
meas tran se_rise TRIG v(clk) VAL=$&half RISE=2 TARG v(se) VAL=$&half RISE=2
meas tran lat_rise TRIG v(clk) VAL=$&half RISE=2 TARG v(lat) VAL=$&half RISE=2
meas tran lat_fall TRIG v(clk) VAL=$&half FALL=2 TARG v(lat) VAL=$&half FALL=2
meas tran wl_fall TRIG v(clk) VAL=$&half FALL=2 TARG v(wl0) VAL=$&half FALL=2
meas tran pchb_fall TRIG v(clk) VAL=$&half FALL=2 TARG v(pchb) VAL=$&half FALL=2
let t_clk_wl = wl_rise * 1e9
let t_clk_se = se_rise * 1e9
let t_clk_lat = lat_rise * 1e9
let t_clk_lat_fall = lat_fall * 1e9
let t_clk_wl_fall = wl_fall * 1e9
let t_clk_pchb_fall = pchb_fall * 1e9
echo "t_clk_wl = $&t_clk_wl"
echo "t_clk_se = $&t_clk_se"
echo "t_clk_lat = $&t_clk_lat"
echo "t_clk_lat_fall = $&t_clk_lat_fall"
echo "t_clk_wl_fall = $&t_clk_wl_fall"
echo "t_clk_pchb_fall = $&t_clk_pchb_fall"
.endc
.end
