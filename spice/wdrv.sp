* wdrv: NMOS write driver of one bit, on the data lines behind the column mux.
* WD high pulls DL low (writes a 0); WDB high pulls DLB low (writes a 1). The precharge and the
* column mux hold the other line high.
.subckt wdrv DL DLB WD WDB VSS
* 2.0/0.13: with the mux's NMOS in series it must pull a bitline (about 60 fF with its cells and
* wire) through the cell's 0.15 um pull-up to below the cell's trip point within about 1 ns at ss_cold
XMW0 DL  WD  VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMW1 DLB WDB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
.ends wdrv
