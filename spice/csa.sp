* csa: current-mode sense amplifier of one bit
.subckt csa DL DLB SE PCHB SO SOB VDD VSS
* M1/M2: 43/0.3, 8 fingers: with M5 about 50 uA a side at ss_cold, about 1.5 cell currents
* (csa_op); 12.9 um2 each for the R5 share of the pair
XM1 SO  SOB DL  VDD sg13_lv_pmos w=43u l=0.3u ng=8
XM2 SOB SO  DLB VDD sg13_lv_pmos w=43u l=0.3u ng=8
* M5/M6: bleed diodes 3/0.3; W5/W1 = 0.07 sets A
XM5 SO  SO  DL  VDD sg13_lv_pmos w=3u l=0.3u ng=1
XM6 SOB SOB DLB VDD sg13_lv_pmos w=3u l=0.3u ng=1
* M3/M4: 46/0.3 = W1 + W5; wells on their sources (no body effect, so the stack fits the headroom)
XM3 X X SO  SO  sg13_lv_pmos w=46u l=0.3u ng=8
XM4 X X SOB SOB sg13_lv_pmos w=46u l=0.3u ng=8
* enable: 8/0.13 on SE under a 12/0.13 switch on PCHB, which rises before SE in a read and is low
* in standby. In standby the pair leaks 8 nA at ff_hot, where the enable alone leaked 44 nA out of
* DL's precharge through the open column. The pair drops 13 mV at ss_cold and 36 mV at tt (csa_op).
XMOFF X PCHB XE VSS sg13_lv_nmos w=12u l=0.13u ng=4
XMEN XE SE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* equalise SO/SOB while SE is low: 6/0.13. With X floating, M1/M2 alone form a latch that
* regenerates the last read's difference; a 2/0.13 device left 85 mV at ss_cold.
XMEQ SO SE SOB VDD sg13_lv_pmos w=6u l=0.13u ng=2
.ends csa
