* precharge: bitline precharge, equaliser and read clamps of one Altsen column.
* PCHB low: precharge BL and BLB to VDD and equalise them (CLK-low phase, after a write the written
* line comes back from 0 V). CLMPB low: two PMOS clamps hold the lines near VDD while reading and feed
* the cell current and the csa's bias current through the column mux; off (CLMPB high) while writing.
* A clamp is a triode PMOS with its gate at 0 V, so its resistance (about 2.5 kohm um at 30 mV in
* every corner, from a hand run of one device) hardly moves with the corner, while the csa's bias
* current does: the drop grows with the bias at the fast corners (about 0.1 V at tt, 0.17 V at
* ff_hot, csa_op), and the bitlines read lower there.
.subckt precharge BL BLB PCHB CLMPB VDD
* precharge: 1.0/0.13 each, about 2 kohm: a bitline of about 35 fF back from 0 V in well under 1 ns
* (an estimate, not yet run)
XMPB  BL  PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMPBB BLB PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* equaliser: 0.5/0.13, takes out what is left of the write swing between BL and BLB
XMEQ  BL  PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* clamps: 3.0/0.13 each, about 0.85 kohm: 45 mV at the csa's bias of about 50 uA a side at ss_cold
* (csa_op), above the R1 budget of 30 mV so that the clamps' resistance stays about 5 times the csa's
* differential input resistance (850 and 160 ohm) and 79% of the cell current reaches the csa (csa_op,
* ss_cold);
* matched pair, so two instances
XMCL  BL  CLMPB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XMCLB BLB CLMPB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
.ends precharge
