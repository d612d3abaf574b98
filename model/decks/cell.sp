Altsen model: the bitcell's read current through one group's sensing path

* column 0 on its own VSS source, which carries the open cell's read current
VSSC0 VSSC0 0 0
XC0 BL0 BLB0 WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSSC0 column
.include benches/group.sp

* read state through kit buffers
VHI PHI 0 {vdd}
VLO PLO 0 0
XB1 PCHB PHI VDDL VSS sg13g2_buf_2
XB2 CLMPB PLO VDDL VSS sg13g2_buf_2
XB3 CS0 PHI VDDL VSS sg13g2_buf_2
XB4 CSB0 PLO VDDL VSS sg13g2_buf_2
XB5 CS1 PLO VDDL VSS sg13g2_buf_2
XB6 CS2 PLO VDDL VSS sg13g2_buf_2
XB7 CS3 PLO VDDL VSS sg13g2_buf_2
XB8 CSB1 PHI VDDL VSS sg13g2_buf_2
XB9 CSB2 PHI VDDL VSS sg13g2_buf_2
XB10 CSB3 PHI VDDL VSS sg13g2_buf_2
XB11 SE PHI VDDL VSS sg13g2_buf_2
XB12 LAT PHI VDDL VSS sg13g2_buf_2
VWL0 PWL0 0 PWL(0 0 0.5n 0 0.6n {vdd})
XB13 WL0 PWL0 VDDL VSS sg13g2_buf_2

.ic v(xc0.x0.q)={vdd} v(xc0.x0.qb)=0 v(xc0.x1.q)={vdd} v(xc0.x1.qb)=0 v(xc0.x2.q)=0 v(xc0.x2.qb)={vdd} v(xc0.x3.q)={vdd} v(xc0.x3.qb)=0
.ic v(xc0.x4.q)=0 v(xc0.x4.qb)={vdd} v(xc0.x5.q)={vdd} v(xc0.x5.qb)=0 v(xc0.x6.q)=0 v(xc0.x6.qb)={vdd} v(xc0.x7.q)={vdd} v(xc0.x7.qb)=0
.ic v(xc0.x8.q)=0 v(xc0.x8.qb)={vdd} v(xc0.x9.q)={vdd} v(xc0.x9.qb)=0 v(xc0.x10.q)=0 v(xc0.x10.qb)={vdd} v(xc0.x11.q)={vdd} v(xc0.x11.qb)=0
.ic v(xc0.x12.q)=0 v(xc0.x12.qb)={vdd} v(xc0.x13.q)={vdd} v(xc0.x13.qb)=0 v(xc0.x14.q)=0 v(xc0.x14.qb)={vdd} v(xc0.x15.q)={vdd} v(xc0.x15.qb)=0

.control
save vssc0#branch
tran 10p 4n
let icell = vssc0#branch[length(vssc0#branch) - 1]
echo "i_cell = $&icell"
.endc
.end
