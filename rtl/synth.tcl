yosys -import

set cells_root $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells_root/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $cells_root/spice/sky130_fd_sc_hd.spice
set out_dir build/synth

# SYNTHESIS
read_liberty -lib $liberty
read_verilog -sv rtl/boule_sar_ctrl.sv
synth -top boule_sar_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $out_dir/boule_sar_ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out_dir/boule_sar_ctrl.v

# SPICE WRAPPER
# Kit pin order comes from the kit's own netlist, which is included at
# simulation time and never copied here.
set pin_order [dict create]
set handle [open $kit_spice]
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [regexp -all -inline {\S+} $pins]
    }
}
close $handle

proc net_name {text} {
    set text [string trim [string trimleft [string trim $text] "\\"]]
    if {[regexp {'} $text]} {
        error "constant $text left in the netlist"
    }
    return [string map {[ _ ] {}} $text]
}

set handle [open $out_dir/boule_sar_ctrl.v]
set verilog [read $handle]
close $handle

set inputs {sample rst_n test}
foreach bit {0 1 2 3 4 5 6 7 8 9} { lappend inputs force_code_$bit }
lappend inputs ready comp
set outputs {}
foreach group {dac dac_n} {
    foreach bit {0 1 2 3 4 5 6 7 8 9} { lappend outputs ${group}_$bit }
}
lappend outputs clkreq
foreach bit {0 1 2 3 4 5 6 7 8 9} { lappend outputs data_$bit }
lappend outputs eoc decision

set supply [dict create VPWR vddd VPB vddd VGND vssd VNB vssd]
set lines {}
lappend lines "* Synthesized boule_sar_ctrl as kit cells, written by rtl/synth.tcl"
lappend lines ""
lappend lines ".subckt boule_sar_ctrl_gates [join $inputs] [join $outputs] vddd vssd"
set count 0
foreach {match cell instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $verilog] {
    set connections [dict create]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        dict set connections $pin [net_name $net]
    }
    set nodes {}
    foreach pin [dict get $pin_order $cell] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [dict get $connections $pin]
        } else {
            lappend nodes "open_[net_name $instance]_$pin"
        }
    }
    lappend lines "X[net_name $instance] [join $nodes] $cell"
    incr count
}
if {$count == 0} {
    error "no kit cells found in $out_dir/boule_sar_ctrl.v"
}
lappend lines ".ends boule_sar_ctrl_gates"
lappend lines ""

# Same interface cells as the co-simulation view
set view_inputs {sample rst_n test}
foreach bit {0 1 2 3 4 5 6 7 8 9} { lappend view_inputs force$bit }
lappend view_inputs ready comp
set view_outputs {}
foreach group {dac dacn} {
    foreach bit {0 1 2 3 4 5 6 7 8 9} { lappend view_outputs $group$bit }
}
lappend view_outputs clkreq
foreach bit {0 1 2 3 4 5 6 7 8 9} { lappend view_outputs data$bit }
lappend view_outputs eoc decision

lappend lines ".subckt boule_sar_ctrl_view [join $view_inputs] [join $view_outputs] vddd vssd"
set core_nodes {}
foreach pin $view_inputs net $inputs {
    lappend lines "Xin_$pin $pin vssd vssd vddd vddd ${net}_core sky130_fd_sc_hd__buf_1"
    lappend core_nodes ${net}_core
}
# The dac ports drive the drawn array's long bus lines, so they take buf_4 as in the co-simulated view.
foreach pin $view_outputs net $outputs {
    set port_cell [expr {[string match dac* $pin] ? "sky130_fd_sc_hd__buf_4" : "sky130_fd_sc_hd__buf_2"}]
    lappend lines "Xout_$pin ${net}_core vssd vssd vddd vddd $pin $port_cell"
    lappend core_nodes ${net}_core
}
lappend lines "Xgates [join $core_nodes] vddd vssd boule_sar_ctrl_gates"
lappend lines ".ends boule_sar_ctrl_view"

set handle [open $out_dir/boule_sar_ctrl_gates.spice w]
puts $handle [join $lines "\n"]
close $handle
