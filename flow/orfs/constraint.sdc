# Altsen controller constraints

# Clock at the slow end of its edge range, where the latches' hold is worst, so that the flow
# repairs against it. corners.tcl also times the sharp end.
create_clock -name CLK -period 8.0 -waveform {0.0 4.0} [get_ports CLK]
set_input_transition 0.2 [get_ports CLK]

# No clock tree is built. CLK reaches the latches and outputs through the kept chain, whose
# delays are real from the first step on.
set_propagated_clock [all_clocks]

# Inputs are stable from 0.5 ns before the rise to 0.1 ns after it
set inputs [get_ports {A[*] D[*] WE}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -clock CLK -max 7.5 $inputs
set_input_delay -clock CLK -min 0.1 $inputs

# The input latches close when CLK rises, through pin B of their gates u_lgr, u_lgc and u_lgd. dC
# rises later into NORs whose outputs are already low, so its arc would time the closing about
# 1 ns late and hide the hold.
set_disable_timing -from A -to Y [get_cells {u_lgr u_lgc u_lgd}]

# Array loads, gates and estimated wire (pF)
set_load 0.020 [get_ports {WL[*]}]
set_load 0.035 [get_ports {CS[*]}]
set_load 0.300 [get_ports {CSB[*]}]
set_load 0.120 [get_ports PCHB]
set_load 0.120 [get_ports CLMPB]
set_load 0.130 [get_ports SE]
set_load 0.020 [get_ports LAT]
set_load 0.020 [get_ports {WD[*] WDB[*]}]

# Chain outputs settle within the half period in which they switch
set_max_delay 4.0 -from [get_ports CLK] -to [all_outputs]

# Unselected columns close before a wordline or write driver opens. Only the closing edges are
# checked, because a column that opens late only delays the read, which the access bench times.
foreach open [get_ports {WL[*] WD[*] WDB[*]}] {
  foreach column [get_ports {CSB[*]}] {
    set_data_check -rise_from $open -rise_to $column -setup 0.0
  }
  foreach column [get_ports {CS[*]}] {
    set_data_check -rise_from $open -fall_to $column -setup 0.0
  }
}

# Decoded inputs settle before the chain opens their gate. wlenb falling opens the wordline,
# write-data and SE gates, act rising the CLMPB gate and dB rising (after CLK) the LAT gate.
# Their hold side is left to the access bench. The latches open only when dC falls, but STA
# takes the earlier arc through CLK into the NOR that drives their gate.
for {set r 0} {$r < 16} {incr r} {
  set_data_check -fall_from [get_pins "g_wl\[$r\].u_d/B"] -to [get_pins "g_wl\[$r\].u_d/A"] -setup 0.0
}
for {set i 0} {$i < 4} {incr i} {
  foreach gate {u_d0 u_d1} {
    foreach pin {A B} {
      set_data_check -fall_from [get_pins "g_wd\[$i\].$gate/C"] \
        -to [get_pins "g_wd\[$i\].$gate/$pin"] -setup 0.0
    }
  }
}
set_data_check -fall_from [get_pins u_sea/B] -to [get_pins u_sea/A] -setup 0.0
set_data_check -rise_from [get_pins u_clmpn/A] -to [get_pins u_clmpn/B] -setup 0.0
set_data_check -rise_from [get_pins u_latn/B] -to [get_pins u_latn/C] -setup 0.0

# OpenSTA times a data check in the cycle that launches its data. The decoded signals are
# launched while CLK is low and must meet the next rising edge's chain, so every check captured
# by CLK is made single-cycle, which is already the default for the latches.
set_multicycle_path -setup 1 -to [get_clocks CLK]

# 5% derate at each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
