# =============================================================================
# pair.tcl    Writes the differential pair testbench
# =============================================================================

# Run from the project root: tclsh benches/pair.tcl build/bench/pair.spice
#
# Every pair cell of the sweep runs at the same current per finger, its gates
# on a common-mode source and its drains held by zero-volt sources that sense
# the currents. A tail device in the cell is biased by a diode of one tail
# finger in the bench, so the tail carries the cell's current at every corner.

set root [pwd]
source [file join [file dirname [info script]] .. layout sweep_check.tcl]
source [file join $root layout sweep.tcl]
sweep_check $sweep

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/pair.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]

# -----------------------------------------------------------------------------
# Bias
# -----------------------------------------------------------------------------

# Gate and drain levels as fractions of vdd: NMOS, then PMOS
set levels {
    n {gate 0.6 drain 0.9}
    p {gate 0.3 drain 0.1}
}
set sweep_span 0.1
set sweep_step 0.0005

# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

set instances {}
set balances {}
set offsets {}
set index 0
foreach {cell generator params} $sweep {
    if {$generator ne "pair"} {
        continue
    }
    incr index
    set type [dict get $params type]
    set kind [expr {[string index $type 0] eq "p" ? "p" : "n"}]
    set rail [expr {$kind eq "p" ? "vdd" : "0"}]
    set units [expr {[dict exists $params units] ? [dict get $params units] : 2}]
    set fingers [expr {$units * [dict get $params nf]}]
    set model [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8_lvt"}]
    set gate [dict get $levels $kind gate]
    set drain [dict get $levels $kind drain]

    lappend instances "* $cell, $fingers fingers a side" \
        "Vcm$index cm$index 0 {$gate*vdd}" \
        "Ea$index ina$index cm$index vid 0 0.5" \
        "Eb$index inb$index cm$index vid 0 -0.5" \
        "Vsa$index da$index outa$index 0" \
        "Vsb$index db$index outb$index 0" \
        "Vda$index da$index 0 {$drain*vdd}" \
        "Vdb$index db$index 0 {$drain*vdd}"
    set tail_current "{2*$fingers*iunit}"
    if {[dict get $params tail]} {
        set tail_fingers [expr {[dict get $params tail_units] * [dict get $params tail_nf]}]
        set per_finger "{2*$fingers*iunit/$tail_fingers}"
        lappend instances \
            "X$index ina$index inb$index outa$index outb$index tail$index bias$index $rail $cell" \
            "XD$index bias$index bias$index $rail $rail $model w=[dict get $params w] l=[dict get $params l] m=1"
        if {$kind eq "p"} {
            lappend instances "Ibias$index bias$index 0 $per_finger"
        } else {
            lappend instances "Ibias$index vdd bias$index $per_finger"
        }
    } else {
        lappend instances "X$index ina$index inb$index outa$index outb$index tail$index $rail $cell"
        if {$kind eq "p"} {
            lappend instances "Itail$index vdd tail$index $tail_current"
        } else {
            lappend instances "Itail$index tail$index 0 $tail_current"
        }
    }

    lappend balances \
        "  let balance = abs((i(Vsa$index) - i(Vsb$index)) / (i(Vsa$index) + i(Vsb$index)))" \
        "  print balance"
    lappend offsets \
        "  let difference$index = i(Vsa$index) - i(Vsb$index)" \
        "  if \$cell = $index" \
        "    meas dc offset$index when difference$index = 0" \
        "    let offset = offset$index" \
        "    print offset" \
        "  end"
}
if {$index == 0} {
    puts stderr "pair.tcl: the sweep holds no pair cell"
    exit 1
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Only the pair chosen by pair_cell prints its offset, because a mismatch row
# takes one value a sample.
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* differential pair testbench, written by benches/pair.tcl from layout/sweep.tcl"
puts $channel ""
puts $channel ".param iunit = 50n"
puts $channel ".param pair_cell = 1"
puts $channel "Vdd vdd 0 {vdd}"
puts $channel "Vid vid 0 0"
puts $channel "Vselect select 0 {pair_cell}"
puts $channel ""
puts $channel [join $instances \n]
puts $channel ""
puts $channel ".control"
puts $channel "op"
puts $channel [join $balances \n]
puts $channel "let selected = v(select)"
puts $channel "set cell = \"\$&selected\""
puts $channel "if \$cell < 1 | \$cell > $index"
puts $channel "  echo error: pair_cell \$cell is out of range"
puts $channel "end"
puts $channel "dc Vid -$sweep_span $sweep_span $sweep_step"
puts $channel [join $offsets \n]
puts $channel ".endc"
puts $channel ""
puts $channel ".end"
close $channel
