* wdrv: NMOS write driver of one bit
.subckt wdrv DL DLB WD WDB VSS
* each side two 4.0/0.13 in series, in place of one 2.0/0.13 that pulled a bitline of about 60 fF
* through the mux's NMOS below the cell's trip point within about 1 ns at ss_cold; the checkerboard
* still writes every word at every corner (CI run of 604bdaa). The stack leaks half as much in
* standby (3.5 against 7.5 nA a side, an operating point at ff_hot by hand on the schematic).
XMW0 DL  WD  NW0 VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
XMS0 NW0 WD  VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
XMW1 DLB WDB NW1 VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
XMS1 NW1 WDB VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
.ends wdrv
