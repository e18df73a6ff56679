# Timing of the routed control with one Liberty file loaded, for the flow bench.
# Reads the final database, the constraints with this corner's loop times and the
# flow's parasitics, then prints "name = value" lines and leaves reports in BOULE_DIR.
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set out $::env(BOULE_DIR)
set ::boule_corner $::env(BOULE_CORNER)
set ::boule_times $::env(BOULE_TIMES)

read_liberty $lib_dir/sky130_fd_sc_hd__$::boule_corner.lib
read_db $::env(BOULE_ODB)
read_sdc $::env(BOULE_SDC)
read_spef $::env(BOULE_SPEF)
set_propagated_clock [all_clocks]

proc figure {name value} {
  puts "$name = $value"
}

# CONV GATE
# conv is the multi-input gate behind the buffers that feed the gate's enable.
set enable [get_pins $::boule_step_enable]
set conv [get_pins -of_objects [get_nets -of_objects $enable] -filter "direction == output"]
while {[llength [get_pins -of_objects [get_cells -of_objects $conv] -filter "direction == input"]] == 1} {
  set conv [get_pins -of_objects [get_nets -of_objects \
    [get_pins -of_objects [get_cells -of_objects $conv] -filter "direction == input"]] -filter "direction == output"]
}
# The timer would cut the loop of the gate, the eoc register and conv at its own choice of
# arc, which can be conv's arc from eoc. The enable is disconnected here instead, where the
# constraints already disable its arc, so that eoc's path to conv and clkreq is timed.
disconnect_pin [get_full_name [get_nets -of_objects $enable]] $enable
report_disabled_edges > $out/disabled.rpt
set handle [open $out/disabled.rpt]
figure loop_cuts [llength [lsearch -all [split [read $handle] "\n"] "* loop"]]
close $handle

# CHECKS
# check_setup reports unclocked registers, unconstrained endpoints, loops and the like.
check_setup -verbose > $out/check_setup.rpt
set handle [open $out/check_setup.rpt]
figure check_setup_lines [llength [split [string trim [read $handle]] "\n"]]
close $handle

figure setup_slack [worst_slack -max]
# Latest clock arrival at a register, from the ready port through the conv gate and the tree
set latency {}
foreach pin [all_registers -clock_pins] {
  lappend latency [get_property $pin arrival_max_rise]
}
if {[llength $latency] == 0} {
  error "no register clock pins"
}
figure clock_latency [tcl::mathfunc::max {*}$latency]
figure hold_slack [worst_slack -min]
figure slew_violations [sta::max_slew_violation_count]
figure cap_violations [sta::max_capacitance_violation_count]

# READY TO EACH TRIAL PORT, on each edge that a step launches, with the derate
foreach port [get_ports {dac[*] dac_n[*] clkreq}] {
  set name [get_full_name $port]
  set found 0
  foreach edge {rise fall} {
    set path [find_timing_paths -from [get_clocks step] -${edge}_to $port -path_delay max]
    if {[llength $path] == 1} {
      figure "arrival $name $edge" [get_property [lindex [get_property $path points] end] arrival]
      incr found
    }
  }
  if {$found == 0} {
    error "no path from step to $name"
  }
}

# PULSES
# The registers' pulse-width checks against the shortest ready pulse, and the last step's
# pulse, which ends when eoc has risen and conv has fallen (earliest arrival at the conv gate's
# driver), counted from the latest rise of the gate's output. Leaving out the gate's own fall
# delay makes that pulse short, not long.
report_check_types -min_pulse_width -verbose -max_count 1000 > $out/pulse.rpt
set handle [open $out/pulse.rpt]
set required {}
set high {}
set slacks {}
foreach line [split [read $handle] "\n"] {
  if {[regexp {^\s*([-0-9.]+)\s+required pulse width \((high|low)\)} $line -> value level]} {
    lappend required $value
    if {$level == "high"} {
      lappend high $value
    }
  }
  if {[regexp {^\s*([-0-9.]+)\s+slack} $line -> value]} {
    lappend slacks $value
  }
}
close $handle
if {[llength $required] == 0 || [llength $slacks] != [llength $required]} {
  error "no register pulse-width checks in $out/pulse.rpt"
}
figure pulse_slack [tcl::mathfunc::min {*}$slacks]
set last [find_timing_paths -from [get_clocks step] -fall_to [get_ports clkreq] -path_delay min -unconstrained]
set conv_fall {}
foreach point [get_property $last points] {
  if {[get_full_name [get_property $point pin]] == [get_full_name $conv]} {
    set conv_fall [get_property $point arrival]
  }
}
if {$conv_fall == {}} {
  error "the earliest path from step to clkreq misses conv"
}
set opening [get_property [get_pins $::boule_step_driver] arrival_max_rise]
figure last_pulse [expr {$conv_fall - $opening}]
figure last_pulse_required [tcl::mathfunc::max {*}$high]

# ANTENNAS of the routed database; the log carries the net and pin counts too.
figure antenna_nets [check_antennas]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -violators > $out/electrical.rpt
