* array: the 16 x 16 bitcell array of Altsen, as 16 columns of 16 cells (a level: included by decks).
* Estimated wire loads (no layout yet), each with its basis:
*  bitline: 16 cells of about 2.4 um pitch, about 40 um of Metal2 at about 0.2 fF/um, plus coupling to
*    the neighbouring bitline: 10 fF on each of BL and BLB;
*  wordline: 16 cells of about 2.0 um pitch, about 32 um of poly strapped by Metal3 at about 0.2 fF/um
*    plus the driver's output wire: 8 fF on each WL.
* Junction areas of the access devices on the bitlines are in the bitcell itself.

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
X0 BL BLB WL0 VDD VSS bitcell
X1 BL BLB WL1 VDD VSS bitcell
X2 BL BLB WL2 VDD VSS bitcell
X3 BL BLB WL3 VDD VSS bitcell
X4 BL BLB WL4 VDD VSS bitcell
X5 BL BLB WL5 VDD VSS bitcell
X6 BL BLB WL6 VDD VSS bitcell
X7 BL BLB WL7 VDD VSS bitcell
X8 BL BLB WL8 VDD VSS bitcell
X9 BL BLB WL9 VDD VSS bitcell
X10 BL BLB WL10 VDD VSS bitcell
X11 BL BLB WL11 VDD VSS bitcell
X12 BL BLB WL12 VDD VSS bitcell
X13 BL BLB WL13 VDD VSS bitcell
X14 BL BLB WL14 VDD VSS bitcell
X15 BL BLB WL15 VDD VSS bitcell
* estimated bitline wire, 10 fF each (see above)
CWBL BL VSS 10f
CWBLB BLB VSS 10f
.ends column

.subckt array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XC0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
XC15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS column
* estimated wordline wire, 8 fF each (see above)
CWWL0 WL0 VSS 8f
CWWL1 WL1 VSS 8f
CWWL2 WL2 VSS 8f
CWWL3 WL3 VSS 8f
CWWL4 WL4 VSS 8f
CWWL5 WL5 VSS 8f
CWWL6 WL6 VSS 8f
CWWL7 WL7 VSS 8f
CWWL8 WL8 VSS 8f
CWWL9 WL9 VSS 8f
CWWL10 WL10 VSS 8f
CWWL11 WL11 VSS 8f
CWWL12 WL12 VSS 8f
CWWL13 WL13 VSS 8f
CWWL14 WL14 VSS 8f
CWWL15 WL15 VSS 8f
.ends array
