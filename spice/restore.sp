* restore: restore stage, latch and output buffer of one bit
.subckt restore SO SOB SE LAT Q VDD VSS

* SE inverter
XSIP SEB SE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSIN SEB SE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* stage 1: NMOS pair into PMOS diodes with cross-coupled PMOS
* input pair 64/0.5, 32 um2 each: the restore takes most of the offset budget at SO
XR1 A1 SO  T1 VSS sg13_lv_nmos w=64u l=0.5u ng=8
XR2 A2 SOB T1 VSS sg13_lv_nmos w=64u l=0.5u ng=8
* tail 5/0.5 at full Vgs: about 590 uA for the whole restore at tt. A 6/0.13 switch here drew
* 1.3 mA and took the macro to 2.5 mW. The 8/0.13 switch under it holds the long device's drain
* low in standby; a long tail alone added about 120 nA a group at ff_hot.
XRT1 T1 SE T0 VSS sg13_lv_nmos w=5u l=0.5u ng=1
XRT0 T0 SE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* diodes 8/0.4 and cross-coupled 5.6/0.4: k = 0.7 at one length, below regeneration; 3.2 um2
* diodes for matching
XP1 A1 A1 VDD VDD sg13_lv_pmos w=8u l=0.4u ng=1
XP2 A2 A2 VDD VDD sg13_lv_pmos w=8u l=0.4u ng=1
XP3 A1 A2 VDD VDD sg13_lv_pmos w=5.6u l=0.4u ng=1
XP4 A2 A1 VDD VDD sg13_lv_pmos w=5.6u l=0.4u ng=1
* equalise A1/A2 while SE is low. With no tail current they rest high, and stage 2 starts off,
* so B leaves VSS only once the pair pulls one side down.
XAEQ A1 SE A2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* stage 2: PMOS pair into an NMOS mirror, B low for SO > SOB
* pair 4/0.4 mirrors half the stage-1 diode current
XR3 M A1 T2 VDD sg13_lv_pmos w=4u l=0.4u ng=1
XR4 B A2 T2 VDD sg13_lv_pmos w=4u l=0.4u ng=1
XRT2 T2 SEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* mirror 2/0.45: at balance B sits at the next inverter's threshold, so B rises and falls
* equally fast (about 0.69 ns each way after a 20 mV reversal at ss_cold, restore alone)
XN5 M M VSS VSS sg13_lv_nmos w=2u l=0.45u ng=1
XN6 B M VSS VSS sg13_lv_nmos w=2u l=0.45u ng=1
* hold B low while SE is low. Held high, B fed the mirror backwards through XR4, T2 and
* XR3 in standby (213 uA a bit at ff_hot).
XN7 B SEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* B to B1
XI1P B1 B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N B1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch, transparent while LAT is high
XLP LATB LAT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XLN LATB LAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN L LAT  B1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XTP L LATB B1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XILP LB L VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XILN LB L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* clocked keeper LB to L, on while LAT is low
XKP1 K1 LB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKP2 L  LAT K1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKN2 L  LATB K2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKN1 K2 LB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* output buffer into one flip-flop D input and 20 fF of wire
XBP Q LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBN Q LB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends restore
