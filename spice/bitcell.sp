* bitcell: 6T SRAM cell
.subckt bitcell BL BLB WL VDD VSS
XH1 BL  WL q  qb VDD VSS bitcell_half
XH2 BLB WL qb q  VDD VSS bitcell_half
.ends bitcell

* one half: inverter IN to OUT and its access device from BIT; the noise-margin bench opens the
* cell's loop on these very halves
.subckt bitcell_half BIT WL OUT IN VDD VSS
* access 0.20/0.13, the weak side of the read ratio; bitline contact shared with the next cell
XMA BIT WL  OUT VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=0.034p pd=0.74u as=0.040p ps=0.80u
* pull-down 0.42/0.13: cell ratio 2.1, for read SNM
XMN OUT IN  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.084p pd=1.24u as=0.071p ps=1.18u
* pull-up 0.15/0.25, weak against the access device, mux and write driver so that a write wins.
* L of 0.25 cuts its off current at ff_hot from 8.1 to 1.4 nA/um, most of the cell's standby share.
XMP OUT IN  VDD VDD sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.030p pd=0.70u as=0.026p ps=0.64u
.ends bitcell_half
