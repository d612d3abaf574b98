Altsen model: control timing into the macro's own loads
* The second of two reads of word 0 is measured, from the CLK pin after the bench's buffer.

.include spice/array.sp
.include build/ctrl/altsen_ctrl.sp
.include spice/altsen.sp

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

XMAC clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we q0 q1 q2 q3 vdd 0 altsen

* each Q into one sg13g2_dfrbp_1 D input and 20 fF of wire
XL0 lq0 lqn0 0 q0 vddb vddb 0 sg13g2_dfrbp_1
CW0 q0 0 20f
XL1 lq1 lqn1 0 q1 vddb vddb 0 sg13g2_dfrbp_1
CW1 q1 0 20f
XL2 lq2 lqn2 0 q2 vddb vddb 0 sg13g2_dfrbp_1
CW2 q2 0 20f
XL3 lq3 lqn3 0 q3 vddb vddb 0 sg13g2_dfrbp_1
CW3 q3 0 20f

.options method=gear reltol=1e-3 klu
.save v(vdd) v(clk) v(xmac.xcore.wl0) v(xmac.xcore.se) v(xmac.xcore.lat) v(xmac.xcore.pchb)

.control
tran 20p 20n 0 0.2n
let half = v(vdd)[0] / 2
meas tran wl_rise TRIG v(clk) VAL=$&half RISE=2 TARG v(xmac.xcore.wl0) VAL=$&half RISE=2
meas tran se_rise TRIG v(clk) VAL=$&half RISE=2 TARG v(xmac.xcore.se) VAL=$&half RISE=2
meas tran lat_rise TRIG v(clk) VAL=$&half RISE=2 TARG v(xmac.xcore.lat) VAL=$&half RISE=2
meas tran lat_fall TRIG v(clk) VAL=$&half FALL=2 TARG v(xmac.xcore.lat) VAL=$&half FALL=2
meas tran wl_fall TRIG v(clk) VAL=$&half FALL=2 TARG v(xmac.xcore.wl0) VAL=$&half FALL=2
meas tran pchb_fall TRIG v(clk) VAL=$&half FALL=2 TARG v(xmac.xcore.pchb) VAL=$&half FALL=2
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
