# =============================================================================
# mirror.tcl    Writes the mirror ratio testbench
# =============================================================================

# Run from the project root: tclsh benches/mirror.tcl build/bench/mirror.spice
#
# Every mirror cell of the sweep gets its reference current from an ideal
# source and its output held at the reference voltage by a unity VCVS, so the
# ratio is measured at equal drain voltages. Both currents per unit are run in
# one ngspice session. The mirror chosen by mirror_cell also prints its plain
# ratio at the lower current, once, because a mismatch row takes one value a
# sample.

set root [pwd]
source [file join [file dirname [info script]] .. layout sweep_check.tcl]
source [file join $root layout sweep.tcl]
sweep_check $sweep

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/mirror.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]

set currents {100n 1u}

set instances {}
set measures {}
set ratios {}
set index 0
foreach {cell generator params} $sweep {
    if {$generator ni {mirror_interdigitated mirror_centroid}} {
        continue
    }
    incr index
    lassign [dict get $params ratio] reference outputs
    set nominal [expr {double($outputs) / $reference}]
    if {[string index [dict get $params type] 0] eq "p"} {
        set rail vdd
        set source "Iref$index ref$index 0 {iunit*$reference}"
    } else {
        set rail 0
        set source "Iref$index vdd ref$index {iunit*$reference}"
    }
    lappend instances "* $cell, ratio $reference:$outputs" \
        "X$index ref$index out$index $rail $cell" \
        $source \
        "Ehold$index hold$index 0 ref$index 0 1" \
        "Vout$index hold$index out$index 0"
    lappend measures \
        "  let ratio_error = abs(abs(i(Vout$index)) / ($reference * \$iu) / $nominal - 1)" \
        "  print ratio_error"
    lappend ratios \
        "    if \$cell = $index" \
        "      let ratio = abs(i(Vout$index)) / ($reference * \$iu)" \
        "      print ratio" \
        "    end"
}
if {$index == 0} {
    puts stderr "mirror.tcl: the sweep holds no mirror cell"
    exit 1
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* mirror ratio testbench, written by benches/mirror.tcl from layout/sweep.tcl"
puts $channel ""
puts $channel ".param iunit = 100n"
puts $channel ".param mirror_cell = 1"
puts $channel "Vdd vdd 0 {vdd}"
puts $channel "Vselect select 0 {mirror_cell}"
puts $channel ""
puts $channel [join $instances \n]
puts $channel ""
puts $channel ".control"
puts $channel "foreach iu $currents"
puts $channel "  alterparam iunit = \$iu"
puts $channel "  reset"
puts $channel "  op"
puts $channel [join $measures \n]
puts $channel "  if \$iu = [lindex $currents 0]"
puts $channel "    let selected = v(select)"
puts $channel "    set cell = \"\$&selected\""
puts $channel "    if \$cell < 1 | \$cell > $index"
puts $channel "      echo error: mirror_cell \$cell is out of range"
puts $channel "    end"
puts $channel [join $ratios \n]
puts $channel "  end"
puts $channel "end"
puts $channel ".endc"
puts $channel ""
puts $channel ".end"
close $channel
