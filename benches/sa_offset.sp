Altsen sa_offset bench: input-referred current offset of one sensing path

* column 0's cells on their own 0 V source: the read current of its open cell flows through it
VSSC0 VSSC0 0 0

XC0 BL0 BLB0 WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSSC0 column
* the rest of the group, its write driver and Q's load (benches/group.sp)
.include benches/group.sp

* read state through kit buffers (static here)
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
* row 0 of column 0: low for the sweep, opened for the cell current
VWL0 PWL0 0 0
XB13 WL0 PWL0 VDDL VSS sg13g2_buf_2

* test current sink on BLB0
ITEST BLB0 0 0

* the cell read holds a 1; the others of column 0 hold a checkerboard (none left
* metastable to draw current through the same source)
.ic v(xc0.x0.q)={vdd} v(xc0.x0.qb)=0 v(xc0.x1.q)={vdd} v(xc0.x1.qb)=0 v(xc0.x2.q)=0 v(xc0.x2.qb)={vdd} v(xc0.x3.q)={vdd} v(xc0.x3.qb)=0
.ic v(xc0.x4.q)=0 v(xc0.x4.qb)={vdd} v(xc0.x5.q)={vdd} v(xc0.x5.qb)=0 v(xc0.x6.q)=0 v(xc0.x6.qb)={vdd} v(xc0.x7.q)={vdd} v(xc0.x7.qb)=0
.ic v(xc0.x8.q)=0 v(xc0.x8.qb)={vdd} v(xc0.x9.q)={vdd} v(xc0.x9.qb)=0 v(xc0.x10.q)=0 v(xc0.x10.qb)={vdd} v(xc0.x11.q)={vdd} v(xc0.x11.qb)=0
.ic v(xc0.x12.q)=0 v(xc0.x12.qb)={vdd} v(xc0.x13.q)={vdd} v(xc0.x13.qb)=0 v(xc0.x14.q)=0 v(xc0.x14.qb)={vdd} v(xc0.x15.q)={vdd} v(xc0.x15.qb)=0

.control
set wr_singlescale
set wr_vecnames
save v(q) v(vdd) vssc0#branch
* sweep a test current with every wordline low, over the whole range in 2 uA steps and then in
* 0.1 uA steps around the crossing; q crosses vdd/2 at the offset
dc ITEST -50u 50u 2u
wrdata offset_coarse.txt v(q)
let vhalf = v(vdd)[0] / 2
meas dc coarse_crossing_a when v(q)=$&vhalf
let fine_low = coarse_crossing_a - 2u
let fine_high = coarse_crossing_a + 2u
dc ITEST $&fine_low $&fine_high 0.1u
wrdata offset_sweep.txt v(q)
* read the open cell's current through its column's own VSS source
alter ITEST dc = 0
let vddv = v(vdd)[0]
alter VWL0 dc = vddv
tran 100p 3n
let icell = vssc0#branch
wrdata offset_icell.txt icell
let icell_end = icell[length(icell)-1]
echo "sa_offset: cell read current $&icell_end A"
.endc
.end
