Altsen model: the sensing path's response to a read current, and the output stage's delay

XC0 BL0 BLB0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
.include benches/group.sp

* controls through kit buffers, 100 ps edges
VPCHB PPCHB 0 PWL(0 0 4n 0 4.1n {vdd} 8.4n {vdd} 8.5n 0 12n 0 12.1n {vdd} 16.4n {vdd} 16.5n 0 20n 0 20.1n {vdd} 24.4n {vdd} 24.5n 0 28n 0 28.1n {vdd} 32.4n {vdd} 32.5n 0 36n 0 36.1n {vdd})
VSE PSE 0 PWL(0 0 4.3n 0 4.4n {vdd} 8.2n {vdd} 8.3n 0 12.3n 0 12.4n {vdd} 16.2n {vdd} 16.3n 0 20.3n 0 20.4n {vdd} 24.2n {vdd} 24.3n 0 28.3n 0 28.4n {vdd} 32.2n {vdd} 32.3n 0 36.3n 0 36.4n {vdd} 40.2n {vdd} 40.3n 0)
VLAT PLAT 0 PWL(0 0 4.3n 0 4.4n {vdd} 8n {vdd} 8.1n 0 12.3n 0 12.4n {vdd} 16n {vdd} 16.1n 0 20.3n 0 20.4n {vdd} 24n {vdd} 24.1n 0 31n 0 31.1n {vdd} 32n {vdd} 32.1n 0 39n 0 39.1n {vdd} 40n {vdd} 40.1n 0)
VHI PHI 0 {vdd}
VLO PLO 0 0
XB1 PCHB PPCHB VDDL VSS sg13g2_buf_2
XB2 CLMPB PLO VDDL VSS sg13g2_buf_2
XB3 CS0 PHI VDDL VSS sg13g2_buf_2
XB4 CSB0 PLO VDDL VSS sg13g2_buf_2
XB5 CS1 PLO VDDL VSS sg13g2_buf_2
XB6 CS2 PLO VDDL VSS sg13g2_buf_2
XB7 CS3 PLO VDDL VSS sg13g2_buf_2
XB8 CSB1 PHI VDDL VSS sg13g2_buf_2
XB9 CSB2 PHI VDDL VSS sg13g2_buf_2
XB10 CSB3 PHI VDDL VSS sg13g2_buf_2
XB11 SE PSE VDDL VSS sg13g2_buf_2
XB12 LAT PLAT VDDL VSS sg13g2_buf_2

* test current sinks of the cell's read current (i_step): on BLB0 a 1, on BL0 a 0, switched on with
* SE as a wordline's cell would be. Reads 1, 0, 1 with LAT open, then 0, 1 with LAT 2.7 ns late.
VS1 S1 0 PWL(0 0 4.3n 0 4.4n {vdd} 8.2n {vdd} 8.3n 0 20.3n 0 20.4n {vdd} 24.2n {vdd} 24.3n 0 36.3n 0 36.4n {vdd} 40.2n {vdd} 40.3n 0)
VS0 S0 0 PWL(0 0 12.3n 0 12.4n {vdd} 16.2n {vdd} 16.3n 0 28.3n 0 28.4n {vdd} 32.2n {vdd} 32.3n 0)
GS1 BLB0 0 S1 0 {i_step / vdd}
GS0 BL0 0 S0 0 {i_step / vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xg.so) v(xg.sob) v(xg.xr.b) v(q) v(se) v(lat)
* a 20 ps step cap in place of the default 10 ps: a third faster, every figure within 0.7% at tt
tran 10p 44n 0 20p
wrdata sense.txt v(xg.so) v(xg.sob) v(xg.xr.b) v(q) v(se) v(lat)
.endc
.end
