* colgroup: one column group, the drawn core
* no wire estimates here: benches simulate the extraction of layout/colgroup.py
.subckt colgroup BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL DLB Q VDD VSS
XP0 BL0 BLB0 PCHB CLMPB VDD precharge
XP1 BL1 BLB1 PCHB CLMPB VDD precharge
XP2 BL2 BLB2 PCHB CLMPB VDD precharge
XP3 BL3 BLB3 PCHB CLMPB VDD precharge
XM BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 DL DLB VDD VSS colmux4
XS DL DLB SE PCHB SO SOB VDD VSS csa
XR SO SOB SE LAT Q VDD VSS restore
.ends colgroup
