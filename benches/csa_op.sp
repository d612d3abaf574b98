Altsen csa_op bench: operating point of the csa in one sensing path
* Development bench, not judged. The operating point is a settled transient, because an .op of the
* array can land on a metastable cell.

* four columns; only column 0's row 0 open
XC0 BL0 BLB0 WLON 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
* the rest of the group, its write driver and Q's load (benches/group.sp)
.include benches/group.sp
VWL WLON 0 {vdd}

VPCHB PCHB 0 {vdd}
VCLMPB CLMPB 0 0
VCS0 CS0 0 {vdd}
VCS1 CS1 0 0
VCS2 CS2 0 0
VCS3 CS3 0 0
VCSB0 CSB0 0 0
VCSB1 CSB1 0 {vdd}
VCSB2 CSB2 0 {vdd}
VCSB3 CSB3 0 {vdd}
VSE SE 0 {vdd}
VLAT LAT 0 {vdd}

* probe copy for C(SO), driven at the op voltages of XG (set in the control block)
XSP PDL PDLB VDD VDD PSO PSOB VDD VSS csa
XRP PSO PSOB VDD VDD PQ VDD VSS restore
CWPSO PSO 0 1.2f
CWPSOB PSOB 0 1.2f
CPQ PQ 0 20f
VPDL PDL 0 {vdd}
VPDLB PDLB 0 {vdd}
VPSO PSO 0 0.5 ac 1
VPSOB PSOB 0 0.5

.ic v(xc0.x0.q)={vdd} v(xc0.x0.qb)=0 v(xc0.x1.q)={vdd} v(xc0.x1.qb)=0 v(xc0.x2.q)=0 v(xc0.x2.qb)={vdd} v(xc0.x3.q)={vdd} v(xc0.x3.qb)=0
.ic v(xc0.x4.q)=0 v(xc0.x4.qb)={vdd} v(xc0.x5.q)={vdd} v(xc0.x5.qb)=0 v(xc0.x6.q)=0 v(xc0.x6.qb)={vdd} v(xc0.x7.q)={vdd} v(xc0.x7.qb)=0
.ic v(xc0.x8.q)=0 v(xc0.x8.qb)={vdd} v(xc0.x9.q)={vdd} v(xc0.x9.qb)=0 v(xc0.x10.q)=0 v(xc0.x10.qb)={vdd} v(xc0.x11.q)={vdd} v(xc0.x11.qb)=0
.ic v(xc0.x12.q)=0 v(xc0.x12.qb)={vdd} v(xc0.x13.q)={vdd} v(xc0.x13.qb)=0 v(xc0.x14.q)=0 v(xc0.x14.qb)={vdd} v(xc0.x15.q)={vdd} v(xc0.x15.qb)=0
.ic v(xc1.x0.q)={vdd} v(xc1.x0.qb)=0 v(xc1.x1.q)=0 v(xc1.x1.qb)={vdd} v(xc1.x2.q)={vdd} v(xc1.x2.qb)=0 v(xc1.x3.q)=0 v(xc1.x3.qb)={vdd}
.ic v(xc1.x4.q)={vdd} v(xc1.x4.qb)=0 v(xc1.x5.q)=0 v(xc1.x5.qb)={vdd} v(xc1.x6.q)={vdd} v(xc1.x6.qb)=0 v(xc1.x7.q)=0 v(xc1.x7.qb)={vdd}
.ic v(xc1.x8.q)={vdd} v(xc1.x8.qb)=0 v(xc1.x9.q)=0 v(xc1.x9.qb)={vdd} v(xc1.x10.q)={vdd} v(xc1.x10.qb)=0 v(xc1.x11.q)=0 v(xc1.x11.qb)={vdd}
.ic v(xc1.x12.q)={vdd} v(xc1.x12.qb)=0 v(xc1.x13.q)=0 v(xc1.x13.qb)={vdd} v(xc1.x14.q)={vdd} v(xc1.x14.qb)=0 v(xc1.x15.q)=0 v(xc1.x15.qb)={vdd}
.ic v(xc2.x0.q)=0 v(xc2.x0.qb)={vdd} v(xc2.x1.q)={vdd} v(xc2.x1.qb)=0 v(xc2.x2.q)=0 v(xc2.x2.qb)={vdd} v(xc2.x3.q)={vdd} v(xc2.x3.qb)=0
.ic v(xc2.x4.q)=0 v(xc2.x4.qb)={vdd} v(xc2.x5.q)={vdd} v(xc2.x5.qb)=0 v(xc2.x6.q)=0 v(xc2.x6.qb)={vdd} v(xc2.x7.q)={vdd} v(xc2.x7.qb)=0
.ic v(xc2.x8.q)=0 v(xc2.x8.qb)={vdd} v(xc2.x9.q)={vdd} v(xc2.x9.qb)=0 v(xc2.x10.q)=0 v(xc2.x10.qb)={vdd} v(xc2.x11.q)={vdd} v(xc2.x11.qb)=0
.ic v(xc2.x12.q)=0 v(xc2.x12.qb)={vdd} v(xc2.x13.q)={vdd} v(xc2.x13.qb)=0 v(xc2.x14.q)=0 v(xc2.x14.qb)={vdd} v(xc2.x15.q)={vdd} v(xc2.x15.qb)=0
.ic v(xc3.x0.q)={vdd} v(xc3.x0.qb)=0 v(xc3.x1.q)=0 v(xc3.x1.qb)={vdd} v(xc3.x2.q)={vdd} v(xc3.x2.qb)=0 v(xc3.x3.q)=0 v(xc3.x3.qb)={vdd}
.ic v(xc3.x4.q)={vdd} v(xc3.x4.qb)=0 v(xc3.x5.q)=0 v(xc3.x5.qb)={vdd} v(xc3.x6.q)={vdd} v(xc3.x6.qb)=0 v(xc3.x7.q)=0 v(xc3.x7.qb)={vdd}
.ic v(xc3.x8.q)={vdd} v(xc3.x8.qb)=0 v(xc3.x9.q)=0 v(xc3.x9.qb)={vdd} v(xc3.x10.q)={vdd} v(xc3.x10.qb)=0 v(xc3.x11.q)=0 v(xc3.x11.qb)={vdd}
.ic v(xc3.x12.q)={vdd} v(xc3.x12.qb)=0 v(xc3.x13.q)=0 v(xc3.x13.qb)={vdd} v(xc3.x14.q)={vdd} v(xc3.x14.qb)=0 v(xc3.x15.q)=0 v(xc3.x15.qb)={vdd}

.control
save vpso#branch v(dl) v(dlb) v(xg.so) v(xg.sob) v(xg.xs.x) v(vdd) v(bl0) v(blb0) v(q)
tran 20p 6n
let n = length(time) - 1
let vdl = v(dl)[n]
let vdlb = v(dlb)[n]
let vso = v(xg.so)[n]
let vsob = v(xg.sob)[n]
let vx = v(xg.xs.x)[n]
let vddv = v(vdd)[n]
let gm1 = @n.xg.xs.xm1.nsg13_lv_pmos[gm]
let gm2 = @n.xg.xs.xm2.nsg13_lv_pmos[gm]
let gm3 = @n.xg.xs.xm3.nsg13_lv_pmos[gm]
let gm4 = @n.xg.xs.xm4.nsg13_lv_pmos[gm]
let gm5 = @n.xg.xs.xm5.nsg13_lv_pmos[gm]
let id1 = @n.xg.xs.xm1.nsg13_lv_pmos[ids]
let id2 = @n.xg.xs.xm2.nsg13_lv_pmos[ids]
let id3 = @n.xg.xs.xm3.nsg13_lv_pmos[ids]
let id4 = @n.xg.xs.xm4.nsg13_lv_pmos[ids]
let id5 = @n.xg.xs.xm5.nsg13_lv_pmos[ids]
let id6 = @n.xg.xs.xm6.nsg13_lv_pmos[ids]
let icell = @n.xc0.x0.xh2.xma.nsg13_lv_nmos[ids]
let m1_vsg = vdl - vsob
let m2_vsg = vdlb - vso
let m3_vsg = vso - vx
let m4_vsg = vsob - vx
let m1_ov = m1_vsg - @n.xg.xs.xm1.nsg13_lv_pmos[vth]
let m2_ov = m2_vsg - @n.xg.xs.xm2.nsg13_lv_pmos[vth]
let m3_ov = m3_vsg - @n.xg.xs.xm3.nsg13_lv_pmos[vth]
let m4_ov = m4_vsg - @n.xg.xs.xm4.nsg13_lv_pmos[vth]
echo "m1_vsg = $&m1_vsg m1_ov = $&m1_ov m1_gm = $&gm1 m1_i = $&id1"
echo "m2_vsg = $&m2_vsg m2_ov = $&m2_ov m2_gm = $&gm2 m2_i = $&id2"
echo "m3_vsg = $&m3_vsg m3_ov = $&m3_ov m3_gm = $&gm3 m3_i = $&id3"
echo "m4_vsg = $&m4_vsg m4_ov = $&m4_ov m4_gm = $&gm4 m4_i = $&id4"
echo "m5_gm = $&gm5 m5_i = $&id5 m6_i = $&id6"
let loop_gain = gm1 / (gm3 + gm5)
echo "loop_gain = $&loop_gain"
let clamp_bl = vddv - v(bl0)[n]
let clamp_blb = vddv - v(blb0)[n]
let mux_dl = v(bl0)[n] - vdl
let mux_dlb = v(blb0)[n] - vdlb
echo "clamp_drop_bl = $&clamp_bl clamp_drop_blb = $&clamp_blb"
echo "mux_drop_dl = $&mux_dl mux_drop_dlb = $&mux_dlb"
echo "enable_drop = $&vx"
let so_sob = vso - vsob
let dl_dlb = vdl - vdlb
echo "so = $&vso sob = $&vsob so_minus_sob = $&so_sob dl_minus_dlb = $&dl_dlb"
let idiff = id1 + id5 - id2 - id6
let share = idiff / icell
let isup = id3 + id4
let qv = v(q)[n]
echo "icell = $&icell csa_diff_current = $&idiff share = $&share"
echo "csa_current = $&isup q = $&qv"
* C(SO): the probe copy at the same voltages, an ac source on PSO
alter VPDL dc = vdl
alter VPDLB dc = vdlb
alter VPSO dc = vso
alter VPSOB dc = vsob
ac lin 1 10meg 10meg
let c_so = imag(-i(vpso)) / (2 * pi * 10e6)
set cso = "$&c_so"
echo "c_so = $cso"
setplot tran1
let tau3 = $cso / gm3 * 1e9
let tau4 = $cso / gm4 * 1e9
echo "c_so_over_gm3_ns = $&tau3 c_so_over_gm4_ns = $&tau4"
.endc
.end
