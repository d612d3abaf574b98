* bitcell: 6T SRAM cell of Altsen, sg13_lv devices, ordinary logic rules.
* Node q faces BL; a stored 1 is q high. Reading a 1, qb is low and the cell sinks current from BLB.
* The cell is two equal halves (an inverter with its access device), so that the noise-margin bench
* can open the loop on the very devices that the array uses.
* All devices at minimum L = 0.13 um: in this kit Vth falls as L grows, so a longer L would leak more
* (design review R7).
* Junction areas: each access device shares its bitline contact with the cell above or below, so the
* bitline diffusion is half a contacted region (0.17 um long) a cell; the inner diffusion between
* access and pull-down devices is shared and uncontacted (0.20 um long) and is split between them.
.subckt bitcell BL BLB WL VDD VSS
XH1 BL  WL q  qb VDD VSS bitcell_half
XH2 BLB WL qb q  VDD VSS bitcell_half
.ends bitcell

* One half: the inverter IN -> OUT and the access device from BIT to OUT.
.subckt bitcell_half BIT WL OUT IN VDD VSS
* access: 0.20/0.13, the weak side of the read ratio; sets the read current: 61 uA at tt, 33 uA at
* ss_cold, 50 uA at fs_cold, 86 uA at ff_hot with the bitlines 40 mV below VDD (hand runs, schematic)
XMA BIT WL  OUT VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.034p pd=0.74u as=0.040p ps=0.80u
* pull-down: 0.42/0.13, a cell ratio of 2.1 against the access device (at least 2, for read SNM)
XMN OUT IN  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.084p pd=1.24u as=0.071p ps=1.18u
* pull-up: minimum 0.15/0.13, weak against the access device, mux and write driver so that a write wins
XMP OUT IN  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.030p pd=0.70u as=0.026p ps=0.64u
.ends bitcell_half
