* colmux4: 4:1 column mux of one bit
.subckt colmux4 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 DL DLB VDD VSS
* PMOS 32/0.13, about 90 ohm: 5 mV at the csa's bias at ss_cold, so that most of the cell
* current reaches the csa. NMOS 2.0/0.13, as wide as the write driver in series with it.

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
