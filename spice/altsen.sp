* altsen: the whole macro, 64 words of 4 bits (a level, included by decks)
.subckt altsen_core CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE Q0 Q1 Q2 Q3 VDDC VDDA VDDP VSS
XCTRL CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3 PCHB CLMPB SE LAT
+ WD0 WD1 WD2 WD3 WDB0 WDB1 WDB2 WDB3 VDDC VSS altsen_ctrl
XARR BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS array
XG0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL0 DLB0 Q0 VDDP VSS colgroup
XG1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL1 DLB1 Q1 VDDP VSS colgroup
XG2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL2 DLB2 Q2 VDDP VSS colgroup
XG3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 PCHB CLMPB CS0 CS1 CS2 CS3 CSB0 CSB1 CSB2 CSB3
+ SE LAT DL3 DLB3 Q3 VDDP VSS colgroup
XW0 DL0 DLB0 WD0 WDB0 VSS wdrv
XW1 DL1 DLB1 WD1 WDB1 VSS wdrv
XW2 DL2 DLB2 WD2 WDB2 VSS wdrv
XW3 DL3 DLB3 WD3 WDB3 VSS wdrv
* estimated top-level wires (see above)
CWPCHB PCHB VSS 14f
CWCLMPB CLMPB VSS 14f
CWSE SE VSS 14f
CWLAT LAT VSS 14f
CWCS0 CS0 VSS 14f
CWCS1 CS1 VSS 14f
CWCS2 CS2 VSS 14f
CWCS3 CS3 VSS 14f
CWCSB0 CSB0 VSS 14f
CWCSB1 CSB1 VSS 14f
CWCSB2 CSB2 VSS 14f
CWCSB3 CSB3 VSS 14f
CWWD0 WD0 VSS 6f
CWWD1 WD1 VSS 6f
CWWD2 WD2 VSS 6f
CWWD3 WD3 VSS 6f
CWWDB0 WDB0 VSS 6f
CWWDB1 WDB1 VSS 6f
CWWDB2 WDB2 VSS 6f
CWWDB3 WDB3 VSS 6f
.ends altsen_core

.subckt altsen CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE Q0 Q1 Q2 Q3 VDD VSS
XCORE CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE Q0 Q1 Q2 Q3 VDD VDD VDD VSS altsen_core
.ends altsen
