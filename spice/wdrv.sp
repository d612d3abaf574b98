* wdrv: NMOS write driver of one bit
.subckt wdrv DL DLB WD WDB VSS
* each side two 4.0/0.13 in series, at least as strong as one 2.0/0.13, which pulled a bitline of
* about 60 fF through the mux's NMOS below the cell's trip point within about 1 ns at ss_cold.
* The stack leaks half as much in standby (3.5 against 7.5 nA a side at ff_hot).
XMW0 DL  WD  NW0 VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
XMS0 NW0 WD  VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
XMW1 DLB WDB NW1 VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
XMS1 NW1 WDB VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
.ends wdrv
