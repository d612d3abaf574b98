* restore: voltage-mode restore stage, latch and output buffer of one Altsen bit.
* Stage 1 (the restore stage): NMOS pair on SO/SOB with PMOS loads, a diode and a cross-coupled
*   device on each side. The cross-coupled pair's positive feedback (k = W(cross)/W(diode) = 0.6,
*   one length, so k holds at every corner) raises the gain to about 10 but stays below
*   regeneration, so A1/A2 track SO/SOB with no hysteresis. While SE is low the loads' header is off
*   and A1/A2 sit at VSS (equalised, no static current); when SE rises the diodes, at full Vsg,
*   charge them to the operating point.
* Stage 2: a PMOS pair on A1/A2 (biased as a mirror of the stage-1 diodes) into an NMOS mirror
*   gives one rail-to-rail node B, low for SO > SOB; B is held low while SE is low. Its offset and
*   the loads' offset reach SO divided by stage 1's gain.
* Latch: transmission gate, transparent while LAT is high; a clocked inverter holds L while LAT is low.
* Buffer: LB to Q, into one sg13g2_dfrbp_1 D input and about 20 fF of wire.
* Q = 1 when SO > SOB, that is when the cell sinks current from DLB (a stored 1).
* Offset (R5): with 12 um2 inputs the restore alone had a sigma of about 1.6 mV at SO (20 fixed
* seeds, ss_cold, SO/SOB at 0.515 V, hand runs); in the whole path at ss_cold the restore's share
* was 2.0 uA of input current (10 seeds, only the restore mismatched), the csa's 1.7 uA.
.subckt restore SO SOB SE LAT Q VDD VSS
* SE inverter, 2/1: it drives the header and the stage-2 tail
XSIP SEB SE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSIN SEB SE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- stage 1 ---
* input pair 32/0.5, 4 fingers (16 um2 each, more than the 12 um2 of R5, since the whole path only
* just meets the offset row), W/L 64 so it runs in moderate inversion against loads in strong
* inversion
XR1 A1 SO  T1 VSS sg13_lv_nmos w=32u l=0.5u ng=4
XR2 A2 SOB T1 VSS sg13_lv_nmos w=32u l=0.5u ng=4
* tail 1.5/0.5 at full Vgs: limits the pair to about 50 uA a side at ss_cold (restore-only .op)
XRT1 T1 SE VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
* header of the loads, on while SE is high
XPH VL SEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* loads: diodes 6/0.5 (3 um2), cross-coupled 3.6/0.5 (k = 0.6)
XP1 A1 A1 VL VDD sg13_lv_pmos w=6u l=0.5u ng=1
XP2 A2 A2 VL VDD sg13_lv_pmos w=6u l=0.5u ng=1
XP3 A1 A2 VL VDD sg13_lv_pmos w=3.6u l=0.5u ng=1
XP4 A2 A1 VL VDD sg13_lv_pmos w=3.6u l=0.5u ng=1
* A1/A2 to VSS while SE is low (equalised, and the start point from which the diodes wake fast)
XNPD1 A1 SEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNPD2 A2 SEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- stage 2 ---
* PMOS pair 4/0.5 (same length as the diodes it mirrors: about 25 uA a side at ss_cold)
XR3 M A1 T2 VDD sg13_lv_pmos w=4u l=0.5u ng=1
XR4 B A2 T2 VDD sg13_lv_pmos w=4u l=0.5u ng=1
XRT2 T2 SEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* NMOS mirror 2/0.5 (1 um2 each; B sits near the next inverter's threshold at balance)
XN5 M M VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XN6 B M VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
* hold B low while SE is low (no floating node). Held high instead (a PMOS from VDD), B fed the
* mirror backwards through R4, T2 and R3, whose gates A1/A2 sit at VSS in standby: 213 uA a bit at
* ff_hot (hand run of one group in standby, schematic). Held low, B, T2 and M all rest at VSS.
XN7 B SEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- B to B1 ---
XI1P B1 B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N B1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* --- latch ---
XLP LATB LAT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XLN LATB LAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN L LAT  B1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XTP L LATB B1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XILP LB L VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XILN LB L VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* clocked keeper LB -> L, on while LAT is low (minimum devices)
XKP1 K1 LB  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKP2 L  LAT K1  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XKN2 L  LATB K2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKN1 K2 LB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- output buffer, 2/1: into the flip-flop's D input and 20 fF ---
XBP Q LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBN Q LB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends restore
