* csa: four-PMOS current-mode sense amplifier of one Altsen bit, after the cross-coupled current
* conveyor of "A 1.26 ns access time current-mode sense amplifier design for SRAMs" (sections 2.1 and
* 2.2), here in PMOS with sources on the data lines and the loop gain held below one.
* M1/M2 cross-coupled, sources on DL/DLB, drains SO/SOB; M3/M4 diode-connected from SO/SOB to the
* enable node X; MEN pulls X to VSS while SE is high. The loop DL-M1-SOB-M4-X-M3-SO-M2-DLB keeps DL
* and DLB at nearly one voltage, so the cell current on one line flows into the csa rather than the
* clamps, and SO-SOB is the current difference over gm(M3).
* Loop gain: M5/M6 are diodes from DL/DLB into SO/SOB, a bleed beside M1/M2 that flows only while
* the enable is on (SE). With W3 = W1 + W5 one side runs at one current density, so gm scales with
* width in any inversion and A = gm1/(gm3 + gm5) = 1/(1 + 2 W5/W1) = 0.88 by width; 0.91 at the read
* operating point at ss_cold (csa_op). A current ratio, so it holds where the quad runs near
* threshold (R2); below one it cannot latch.
* Headroom (R1): VDD - clamp - mux - enable = Vsg(M1) + Vsg(M3). L = 0.3 um is past the short-channel
* rise of |Vth| (0.47 V at 0.2 um, 0.45 V at 0.3 um, ss_cold, hand run of one device) and keeps the
* gate capacitance per current low (it grows with L squared).
* Matched devices are separate instances (never m=), so that each draws its own mismatch.
.subckt csa DL DLB SE SO SOB VDD VSS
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
* enable: 10/0.13, 4 fingers: 6 mV at ss_cold, 19 mV at tt (csa_op)
XMEN X SE VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
* SO/SOB equaliser while SE is low: 2.0/0.13
XMEQ SO SE SOB VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
* estimated n-well capacitance of M3/M4 (wells tied to SO/SOB; no layout yet): a well of about
* 45 um2 and 27 um of edge at about 0.05 fF/um2 and 0.36 fF/um (the kit's deep-n-well junction
* figures, reverse biased by about 0.5 V)
CW3 SO  VSS 12f
CW4 SOB VSS 12f
.ends csa
