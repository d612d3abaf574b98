* array: 16 x 16 bitcells as 16 columns (a level, included by decks)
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
* estimated bitline wire: about 40 um of Metal2 at 0.2 fF/um over 16 cells of 2.4 um, with
* coupling to the next bitline
XCWBL BL VSS cparasitic c=10f
XCWBLB BLB VSS cparasitic c=10f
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
* estimated wordline wire: about 32 um of poly strapped by Metal3 at 0.2 fF/um, with the
* driver's output wire
XCWWL0 WL0 VSS cparasitic c=8f
XCWWL1 WL1 VSS cparasitic c=8f
XCWWL2 WL2 VSS cparasitic c=8f
XCWWL3 WL3 VSS cparasitic c=8f
XCWWL4 WL4 VSS cparasitic c=8f
XCWWL5 WL5 VSS cparasitic c=8f
XCWWL6 WL6 VSS cparasitic c=8f
XCWWL7 WL7 VSS cparasitic c=8f
XCWWL8 WL8 VSS cparasitic c=8f
XCWWL9 WL9 VSS cparasitic c=8f
XCWWL10 WL10 VSS cparasitic c=8f
XCWWL11 WL11 VSS cparasitic c=8f
XCWWL12 WL12 VSS cparasitic c=8f
XCWWL13 WL13 VSS cparasitic c=8f
XCWWL14 WL14 VSS cparasitic c=8f
XCWWL15 WL15 VSS cparasitic c=8f
.ends array
