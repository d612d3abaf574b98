* precharge: precharge, equaliser and read clamps of one column
.subckt precharge BL BLB PCHB CLMPB VDD
* precharge 1.0/0.13, about 2 kohm: a written bitline of about 35 fF back from 0 V within the
* CLK-low phase (an estimate; the checkerboard's reads after writes pass at every corner)
XMPB  BL  PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMPBB BLB PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMEQ  BL  PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* clamps 3.0/0.13, about 0.85 kohm: 45 mV at ss_cold, so that their resistance stays about 5 times
* the csa's input resistance and 79% of the cell current reaches the csa. Matched, two instances.
XMCL  BL  CLMPB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XMCLB BLB CLMPB VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
.ends precharge
