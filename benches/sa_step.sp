Altsen sa_step bench: current step into the sensing path, up and back down

XC0 BL0 BLB0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD VSS column
* the rest of the group, its write driver and Q's load (benches/group.sp)
.include benches/group.sp

* controls, 100 ps edges through kit buffers: CLK-low state until 1 ns, then PCHB and the
* unselected CS/CSB switch, SE rises at 1.25 ns and LAT at 1.7 ns, and all stay for the run
VPCHB  PPCHB 0 PWL(0 0 1n 0 1.1n {vdd})
VCLMPB PCLMPB 0 0
VCS0   PCS0 0 {vdd}
VCSB0  PCSB0 0 0
VCSU   PCSU 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
VCSBU  PCSBU 0 PWL(0 0 1n 0 1.1n {vdd})
VSE    PSE 0 PWL(0 0 1.25n 0 1.35n {vdd})
VLAT   PLAT 0 PWL(0 0 1.7n 0 1.8n {vdd})
XB1 PCHB PPCHB VDDL VSS sg13g2_buf_2
XB2 CLMPB PCLMPB VDDL VSS sg13g2_buf_2
XB3 CS0 PCS0 VDDL VSS sg13g2_buf_2
XB4 CSB0 PCSB0 VDDL VSS sg13g2_buf_2
XB5 CS1 PCSU VDDL VSS sg13g2_buf_2
XB6 CS2 PCSU VDDL VSS sg13g2_buf_2
XB7 CS3 PCSU VDDL VSS sg13g2_buf_2
XB8 CSB1 PCSBU VDDL VSS sg13g2_buf_2
XB9 CSB2 PCSBU VDDL VSS sg13g2_buf_2
XB10 CSB3 PCSBU VDDL VSS sg13g2_buf_2
XB11 SE PSE VDDL VSS sg13g2_buf_2
XB12 LAT PLAT VDDL VSS sg13g2_buf_2

* test current sink on BLB0: istep * v(STP) (gain set to the measured cell current in .control)
VSTP STP 0 PWL(0 0 6n 0 6.1n 1 16n 1 16.1n 0)
GSTEP BLB0 0 STP 0 40u

* the reference bitcell: holds a 1, wordline on, bitlines 40 mV below vdd, VSS on its own source
XCA ABL ABLB VDD VDD VSSA bitcell
VABL ABL 0 {vdd-0.04}
VABLB ABLB 0 {vdd-0.04}
VSSA VSSA 0 0
.ic v(xca.q)={vdd} v(xca.qb)=0

.control
save vssa#branch v(xg.so) v(xg.sob) v(q)
* 1) the reference cell's read current
tran 10p 0.4n
let icell = vssa#branch[length(time)-1]
let icell_ua = icell * 1e6
echo "sa_step: reference cell read current $&icell_ua uA"
alter gstep gain = icell
* overshoot_pct is the worse overshoot of SO - SOB past its settled level over the step. A loop
* that latched does not come back, so a return beyond 2% of the step, a step under 1 mV or a failed
* measure prints 100 or more, never a small value. A loop with gain just over one holds only a small
* state at zero input (M3/M4 at 8 um came back within 4.9% of a 190 mV step), hence 2% and not 10%.
* 2) the step, with a 20 ps step cap: at ss_cold the default cap of 5 ps took 2.5 times as long and
* gave the same step and overshoot to three digits
tran 5p 26n 0 20p
let vd = v(xg.so) - v(xg.sob)
let d0 = -1e3
let d1 = -1e3
let d2 = -1e3
let dmax = -1e3
let dmin = 1e3
meas tran d0 find vd at=5.9n
meas tran d1 find vd at=15.9n
meas tran d2 find vd at=25.9n
meas tran dmax max vd from=6n to=15.9n
meas tran dmin min vd from=16n to=25.9n
let ok = 1
if d0 < -1
  let ok = 0
end
if d1 < -1
  let ok = 0
end
if d2 < -1
  let ok = 0
end
if dmax < -1
  let ok = 0
end
if dmin > 1
  let ok = 0
end
let stepv = d1 - d0
let res = 100
if ok
  if abs(stepv) > 1e-3
    let ovup = 100 * (dmax - d1) / stepv
    let ovdn = 100 * (d2 - dmin) / stepv
    let back = 100 * abs(d2 - d0) / abs(stepv)
    let step_mv = stepv * 1e3
    echo "sa_step: step $&step_mv mV, back to within $&back %, overshoot up $&ovup %, down $&ovdn %"
    if back > 2
      let res = 100 + back
      echo "sa_step: SO-SOB did not come back after the down step (a loop that latched)"
    else
      let res = max(ovup, ovdn)
      if res < 0
        let res = 0
      end
    end
  else
    echo "sa_step: the step moved SO-SOB by under 1 mV"
  end
else
  echo "sa_step: a measure failed"
end
echo "overshoot_pct = $&res"
.endc
.end
