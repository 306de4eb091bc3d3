yosys -import

set spice_out [expr {$argc > 0 ? [lindex $argv 0] : "analog/wake_sequencer.spice"}]
set verilog_out [expr {$argc > 1 ? [lindex $argv 1] : "build/seq/wake_sequencer.v"}]
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $cells/spice/sky130_fd_sc_hd.spice
set dont_use {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*}

# synthesis
read_liberty -lib $liberty
read_slang rtl/wake_sequencer.sv --top wake_sequencer
synth -top wake_sequencer -flatten
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
file mkdir [file dirname $verilog_out]
tee -o [file rootname $verilog_out].stat stat -liberty $liberty
write_verilog -noattr -noexpr $verilog_out

# port order of every kit cell
set port_order [dict create]
set subckt ""
set handle [open $cell_spice]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set subckt $name
        dict set port_order $name $ports
    } elseif {$subckt ne "" && [string index $line 0] eq "+"} {
        dict append port_order $subckt " [string range $line 1 end]"
    } else {
        set subckt ""
    }
}
close $handle

proc net_name {net} {
    set net [string trim $net " \\"]
    if {[regexp {^[0-9]+'[bhd]} $net]} {
        error "constant $net left on a cell pin"
    }
    return [string map {[ _ ] "" . _ $ _} $net]
}

# netlist from the mapped verilog
set handle [open $verilog_out]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text "" text

set aliases [dict create]
foreach {- left right} [regexp -all -inline {assign\s+([^=]+?)\s*=\s*([^;]+?)\s*;} $text] {
    dict set aliases [net_name $left] [net_name $right]
}
if {[dict size $aliases] > 0} {
    error "the mapped netlist joins nets by assign ([dict keys $aliases]): add buffers before writing SPICE"
}

set instances {}
set cell_count 0
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}
foreach {- type name body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
    if {![dict exists $port_order $type]} {
        error "no SPICE subcircuit for $type"
    }
    set pins [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        dict set pins $pin $net
    }
    incr cell_count
    set line "x$cell_count"
    foreach port [dict get $port_order $type] {
        if {[dict exists $supplies $port]} {
            append line " [dict get $supplies $port]"
        } elseif {[dict exists $pins $port] && [string trim [dict get $pins $port]] ne ""} {
            append line " [net_name [dict get $pins $port]]"
        } else {
            append line " open_${cell_count}_[string tolower $port]"
        }
    }
    lappend instances "$line $type"
}

set handle [open $spice_out w]
puts $handle "* generated from rtl/wake_sequencer.sv by make sequencer-update (scripts/synth_sequencer.tcl); do not edit"
puts $handle "* $cell_count sky130_fd_sc_hd cells, mapped at tt_025C_1v80"
puts $handle ".subckt wake_sequencer clk en bias_on csa_rst csa_clear boost ready vdd vss"
foreach line $instances {
    puts $handle $line
}
puts $handle ".ends"
close $handle
puts "wrote $spice_out with $cell_count cells"
