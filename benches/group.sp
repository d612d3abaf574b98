* Altsen group fixture: columns 1 to 3, the colgroup level, the write driver and Q's load
* Included after the deck's own column 0; the deck drives PCHB, CLMPB, CS0..3, CSB0..3, SE and LAT.
.include spice/bitcell.sp
.include spice/array.sp
.include spice/precharge.sp
.include spice/colmux4.sp
.include spice/csa.sp
.include spice/restore.sp
.include spice/wdrv.sp
.include spice/colgroup.sp

VDD VDD 0 {vdd}
VSS VSS 0 0
VDDL VDDL 0 {vdd}

XC1 BL1 BLB1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
XC2 BL2 BLB2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
XC3 BL3 BLB3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
XG BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL DLB Q VDD VSS colgroup
XW DL DLB VSS VSS VSS wdrv
XFF FFQ FFQN VSS Q VDDL VDDL VSS sg13g2_dfrbp_1
CWQ Q VSS 20f
