Altsen model: one mismatch sample of the sensing path's offset

XC0 BL0 BLB0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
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

ITEST BLB0 0 0

.control
set wr_singlescale
set wr_vecnames
save v(q)
dc ITEST -60u 60u 0.5u
wrdata offset.txt v(q)
.endc
.end
