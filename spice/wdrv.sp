* wdrv: NMOS write driver of one bit
.subckt wdrv DL DLB WD WDB VSS
* 2.0/0.13: with the mux's NMOS in series it pulls a bitline of about 60 fF through the cell's
* pull-up below its trip point within about 1 ns at ss_cold
XMW0 DL  WD  VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMW1 DLB WDB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
.ends wdrv
