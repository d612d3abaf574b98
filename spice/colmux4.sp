* colmux4: 4:1 column mux of one Altsen bit, transmission gates from BLk/BLBk to DL/DLB.
* CSk high and CSBk low select column k. The controller opens all four while precharging (CLK low),
* and only the selected one after. Reading, the lines sit near VDD, where the NMOS is off: the PMOS
* alone carries the read current (and the csa's bias). Writing, the NMOS passes the write driver's low.
* Sizes, for every column:
*  PMOS 32/0.13 (8 fingers): about 90 ohm at 1.04 V Vsg, 5 mV at the csa's bias of about
*    50 uA a side at ss_cold (csa_op; R1 budget 10 mV): a low mux resistance keeps the share of the
*    cell current that reaches the csa high;
*  NMOS 2.0/0.13 (2 fingers): as wide as the write driver's NMOS in series with it, so that the pair
*    pulls a bitline through the cell's pull-up (wdrv.sp).
.subckt colmux4 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 DL DLB VDD VSS
* column 0
XP0  BL0  CSB0 DL  VDD sg13_lv_pmos w=32u l=0.13u ng=8
XPB0 BLB0 CSB0 DLB VDD sg13_lv_pmos w=32u l=0.13u ng=8
XN0  BL0  CS0  DL  VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XNB0 BLB0 CS0  DLB VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* column 1
XP1  BL1  CSB1 DL  VDD sg13_lv_pmos w=32u l=0.13u ng=8
XPB1 BLB1 CSB1 DLB VDD sg13_lv_pmos w=32u l=0.13u ng=8
XN1  BL1  CS1  DL  VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XNB1 BLB1 CS1  DLB VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* column 2
XP2  BL2  CSB2 DL  VDD sg13_lv_pmos w=32u l=0.13u ng=8
XPB2 BLB2 CSB2 DLB VDD sg13_lv_pmos w=32u l=0.13u ng=8
XN2  BL2  CS2  DL  VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XNB2 BLB2 CS2  DLB VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* column 3
XP3  BL3  CSB3 DL  VDD sg13_lv_pmos w=32u l=0.13u ng=8
XPB3 BLB3 CSB3 DLB VDD sg13_lv_pmos w=32u l=0.13u ng=8
XN3  BL3  CS3  DL  VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XNB3 BLB3 CS3  DLB VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
.ends colmux4
