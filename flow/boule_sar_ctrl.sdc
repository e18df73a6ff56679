# Constraints of the asynchronous SAR control (rtl/boule_sar_ctrl.sv).
#
# Every time is a figure of flow/allowance.py: the allowance is the comparator's replica
# timed with one Liberty file, and the loop times are ngspice runs of the comparator with the
# kit cells as transistors at that file's process, supply and temperature, read from
# build/flow/allowance.tcl. The flow bench loads one corner at a time and sets
# boule_corner to its Liberty file; the flow, which loads slow and fast together,
# takes the slow corner's figures.
if {![info exists ::boule_corner]} {
  set ::boule_corner ss_n40C_1v60
}
if {![info exists ::boule_times]} {
  set ::boule_times $::env(BOULE_TIMES)
}
source $::boule_times
foreach figure {allowance period high lead start} {
  set $figure [set ::boule_${figure}_ns($::boule_corner)]
}

# CONV GATE
set step_driver [get_pins -of_objects [get_nets step] -filter "direction == output"]
if {[llength $step_driver] != 1} {
  error "no single driver of the net step"
}

# eoc closes the conv gate at the last step, so the gate, the register and the nor gate of
# conv form a loop. It is cut at the gate's enable arc, where conv would enter the clock, so
# that the paths from eoc to conv and clkreq stay timed. The enable is the gate's input that
# is not reached from the ready port through buffers; it is found before any timing runs,
# since the first timing would cut the loop elsewhere. The release of hold reaches the
# enable no later than it reaches clkreq, which is bounded below, and the pulse that eoc
# shortens is judged by the flow bench.
proc boule_from_ready {pin} {
  for {set hop 0} {$hop < 8} {incr hop} {
    set net [get_nets -of_objects $pin]
    foreach port [get_ports -quiet -of_objects $net] {
      if {[get_full_name $port] == "ready"} {
        return 1
      }
    }
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    set inputs [get_pins -quiet -of_objects [get_cells -quiet -of_objects $driver] -filter "direction == input"]
    if {[llength $driver] != 1 || [llength $inputs] != 1} {
      return 0
    }
    set pin $inputs
  }
  return 0
}
set step_cell [get_cells -of_objects $step_driver]
set step_enable {}
foreach pin [get_pins -of_objects $step_cell -filter "direction == input"] {
  if {![boule_from_ready $pin]} {
    lappend step_enable [get_property $pin lib_pin_name]
    set ::boule_step_enable [get_full_name $pin]
  }
}
if {[llength $step_enable] != 1} {
  error "the conv gate has no single enable"
}
set ::boule_step_driver [get_full_name $step_driver]
set_disable_timing -from $step_enable -to [get_property $step_driver lib_pin_name] $step_cell

# CLOCKS
# Ready clocks the register through the conv gate (step = ready & conv). Its period is the
# shortest ready-to-ready time of the comparator's own loop, and its high time the shortest
# ready pulse.
create_clock -name ready -period $period -waveform [list 0 $high] [get_ports ready]

# Behind the gate OpenSTA would trace the clock's late latency through the enable's register,
# so the gate's output carries a combinational generated clock, the master of every register.
create_generated_clock -name step -combinational -source [get_ports ready] $step_driver

set trial_ports [get_ports {dac[*] dac_n[*] clkreq}]
set result_ports [get_ports {data[*] eoc decision}]
set hold_ports [get_ports {sample rst_n}]
set static_ports [get_ports {test force_code[*]}]

# PORTS
# Ready leaves the comparator through a dlygate4sd1_1. The decision comes from an output
# stage of a 0.84 um pfet over a 0.42 um nfet, which inv_1 stands for. The other inputs come
# from the chip's logic. Each dac line carries about 120 fF of driver gates and bus wiring in
# the drawn array; clkreq drives the comparator's and2b_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__dlygate4sd1_1 -pin X [get_ports ready]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sample rst_n test force_code[*]}]
set_load 0.120 [get_ports {dac[*] dac_n[*]}]
set_load 0.005 [get_ports clkreq]
set_load 0.010 $result_ports

# The decision settles no later than the given lead before ready rises at the comparator, and
# then holds until the next decision, one ready period on.
set_input_delay -clock ready [expr {$period - $lead}] [get_ports comp]

# The other ports are bounded by set_max_delay below. A zero input or output delay gives each
# a clock and counts its bounds from the port's change.
set_input_delay -clock ready 0 [concat $hold_ports $static_ports]
set_output_delay -clock ready 0 [concat $trial_ports $result_ports]

# READY TO THE PORTS
# The comparator's loop clock waits for its replica of this path (the conv gate, a two-level
# clkbuf_16 tree, a register, the force mux and a buf_16 into a dac line's load, with two delay
# cells of margin), so each step must reach the dac and clkreq within the replica's delay,
# timed in the same Liberty file with the early derate.
# The results must settle within one ready period.
set_max_delay $allowance -from [all_registers -clock_pins] -to $trial_ports
set_max_delay $period -from [all_registers -clock_pins] -to $result_ports
# Of the registers only eoc reaches clkreq, and a step only sets eoc (hold clears it), so a
# step never raises clkreq.
set_false_path -from [all_registers -clock_pins] -rise_to [get_ports clkreq]

# SET AND RESET
# hold = sample | ~rst_n sets and resets the register and closes the conv gate. It falls
# only while ready is low: clkreq is low from eoc or reset until then, so the comparator
# idles. Its release must reach the register's set and reset pins, with their recovery time,
# before the first ready rise, which comes no sooner than the start time after clkreq rises
# (the bound counts from the port, which leaves out the control's own path to clkreq). In
# test mode the dac follows force_code as hold falls, and it must settle within the replica's
# delay, as for a step.
set hold_pins [get_pins -of_objects [all_registers] -filter "name == SET_B || name == RESET_B"]
set_max_delay $start -from $hold_ports -to $hold_pins
set_max_delay $allowance -from $hold_ports -to $trial_ports
set_max_delay $period -from $hold_ports -to $result_ports
# Removal is not timed: hold rises only after eoc and stays high through sampling, so its
# release comes a whole tracking time after the last ready rise.
set_false_path -hold -from $hold_ports

# TEST MODE
# test and force_code are set while the converter samples and stay fixed through a
# conversion; they must settle within one ready period. No hold check applies.
set_max_delay $period -from $static_ports
set_false_path -hold -from $static_ports

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
