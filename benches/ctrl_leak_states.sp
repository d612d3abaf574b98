Altsen ctrl_leak_states bench: the controller's standby current in every idle pin state
* Development bench, run by hand after `make ctrl`: ngspice -b benches/ctrl_leak_states.sp, with the
* kit's .spiceinit. CLK stays low, so the input latches follow the pins, and each of the 2048
* states of A, D and WE gets its own operating point at ff, 1.32 V, 105 C. The outputs are
* unloaded, because the column groups' leakage depends on the pins only through CS.

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/ctrl/altsen_ctrl.sp
.param vdd=1.32
.temp 105

* supply and pins
VDD vdd 0 {vdd}
VCLK clk 0 0
VA0 a0 0 0
VA1 a1 0 0
VA2 a2 0 0
VA3 a3 0 0
VA4 a4 0 0
VA5 a5 0 0
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VWE we 0 0

XC clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 we wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 pchb clmpb se lat wd0 wd1 wd2 wd3 wdb0 wdb1
+ wdb2 wdb3 vdd 0 altsen_ctrl

* Step through the states: bits 0-5 are A0-A5, bits 6-9 D0-D3 and bit 10 WE. Each line printed is
* "state A D WE leak_na".
.control
let s = 0
while s < 2048
  let a = s - 64 * floor(s / 64)
  let d = floor(s / 64) - 16 * floor(s / 1024)
  let w = floor(s / 1024)
  let k = 0
  while k < 6
    let bit = floor(a / 2^k) - 2 * floor(a / 2^(k + 1))
    let level = bit * 1.32
    alter VA$&k dc = level
    let k = k + 1
  end
  let k = 0
  while k < 4
    let bit = floor(d / 2^k) - 2 * floor(d / 2^(k + 1))
    let level = bit * 1.32
    alter VD$&k dc = level
    let k = k + 1
  end
  let level = w * 1.32
  alter VWE dc = level
  op
  let leak = -i(vdd) * 1e9
  echo state $&s $&a $&d $&w $&leak
  destroy all
  let s = s + 1
end
.endc
.end
