* colgroup: one column group of Altsen (the core to be drawn): four precharge columns, the 4:1 column
* mux, the current-mode sense amplifier and the restore stage. The write driver hangs on DL/DLB
* outside the group. A level: included by decks, never listed as a cell.
* No wire loads here: the drawn core (layout/colgroup.py) is simulated from its extraction, which
* replaced the estimates of DL/DLB (5 fF) and SO/SOB (1.2 fF).
.subckt colgroup BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL DLB Q VDD VSS
XP0 BL0 BLB0 PCHB CLMPB VDD precharge
XP1 BL1 BLB1 PCHB CLMPB VDD precharge
XP2 BL2 BLB2 PCHB CLMPB VDD precharge
XP3 BL3 BLB3 PCHB CLMPB VDD precharge
XM BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 DL DLB VDD VSS colmux4
XS DL DLB SE SO SOB VDD VSS csa
XR SO SOB SE LAT Q VDD VSS restore
.ends colgroup
