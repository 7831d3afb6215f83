# =============================================================================
# array.tcl    Writes the current array testbench
# =============================================================================

# Run from the project root: tclsh benches/array.tcl build/bench/array.spice
#
# A current array has no reference of its own. Its gate line comes from a
# diode of 16 units of the kit device, given as one instance whose mult
# scales its mismatch like 16 units, and one weight at a time is switched
# on by its code input. A high-gain source drives the array's output so that
# the drains of the weight that is on sit at the diode's voltage, and the
# switch's drop does not enter the ratio. The arrays run near the block's
# unit current (0.3 and 3 nA a unit), because a 0.42 um switch cannot pass
# the largest weight at the mirrors' 1 uA a unit. The leakage of the
# switches that are off stays in the figure, as it does in the block. Every
# array prints the plain ratio of its least weight at the lower current under
# a name of its own, so one run a sample serves every array. A weight behind
# several switches is selected by driving all of its switch gate nets; a
# gate net shared with other weights turns their first switches on too, but
# each of those has another switch off. A stacked weight of N units is held
# to N/2 units and prints array_stacked_error instead of array_error.

set root [pwd]
source [file join [file dirname [info script]] .. layout sweep_check.tcl]
source [file join $root layout sweep.tcl]
foreach part {params weights array} {
    source [file join $root layout primitives $part.tcl]
}
sweep_check $sweep

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/array.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]

set currents {0.3n 3n}
set diode    16
set gain     1000
set models   {nlvt sky130_fd_pr__nfet_01v8_lvt}

# -----------------------------------------------------------------------------
# Arrays
# -----------------------------------------------------------------------------

# A switch gate net of array a is at vdd while the selection, held to the
# array's last weight, is one of the weights whose switches it drives, and
# at 0 otherwise. With one switch a weight, code input k drives weight k.
proc code {weights count} {
    set terms [lmap k $weights {
        format "(1 - min(abs(min(select, %d) - %d), 1))" [expr {$count - 1}] $k
    }]
    return "{vdd * min([join $terms { + }], 1)}"
}

set instances {}
set measures {}
set ratios {}
set most 0
set index 0
foreach {cell generator params} $sweep {
    if {$generator ne "mirror_array"} {
        continue
    }
    incr index
    set type [dict get $params type]
    if {![dict exists $models $type]} {
        puts stderr "array.tcl: $cell: no diode device for type '$type'"
        exit 1
    }
    set records [prim::weights::records [dict get $params weights]]
    set count [llength $records]
    set most [expr {max($most, $count)}]

    # A stacked weight's units are pairs in series, each of half a unit's
    # current, so its nominal weight is half its unit count.
    set weights [lmap record $records {
        expr {[dict get $record stacked] ? [dict get $record units] / 2.0 : [dict get $record units]}
    }]
    set codes {}
    set sources {}
    foreach net [prim::mirror_array::gate_ports $records] {
        set driven {}
        for {set k 0} {$k < $count} {incr k} {
            if {$net in [dict get [lindex $records $k] gates]} {
                lappend driven $k
            }
        }
        lappend codes c${index}_$net
        lappend sources "Vc${index}_$net c${index}_$net 0 [code $driven $count]"
    }
    set drains {}
    for {set k 0} {$k < $count} {incr k} {
        lappend drains "(1 - min(abs(min(select, [expr {$count - 1}]) - $k), 1)) * v(x$index.d$k)"
    }
    lappend instances "* $cell, weights [join $weights :]" \
        "XD$index gate$index gate$index 0 0 [dict get $models $type] w=[dict get $params w] l=[dict get $params l] m=$diode mult=$diode" \
        "Iunit$index vdd gate$index {iunit * $diode}" \
        "X$index out$index gate$index 0 [join $codes] $cell" \
        {*}$sources \
        "Bhold$index hold$index 0 V = max(0, min(2, $gain * (v(gate$index) - ([join $drains { + }]))))" \
        "Vout$index hold$index out$index 0"

    # A stacked weight prints its error apart, as array_stacked_error: a
    # pair in series is not exactly one unit of twice the length, which is
    # the device's doing and not the layout's.
    lappend measures "    if k < $count"
    set k 0
    foreach units $weights record $records {
        set figure [expr {[dict get $record stacked] ? "array_stacked_error" : "array_error"}]
        lappend measures \
            "      if k = $k" \
            "        let $figure = abs(abs(i(Vout$index)) / ($units * \$iu) - 1)" \
            "        print $figure" \
            "      end"
        if {$k == 0} {
            lappend ratios \
                "    let array${index}_ratio = abs(i(Vout$index)) / ($units * \$iu)" \
                "    print array${index}_ratio"
        }
        incr k
    }
    lappend measures "    end"
}
if {$index == 0} {
    puts stderr "array.tcl: the sweep holds no mirror_array cell"
    exit 1
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* current array testbench, written by benches/array.tcl from layout/sweep.tcl"
puts $channel ""
puts $channel ".param iunit = [lindex $currents 0]"
puts $channel ".param select = 0"
puts $channel "Vdd vdd 0 {vdd}"
puts $channel ""
puts $channel [join $instances \n]
puts $channel ""
puts $channel ".control"
puts $channel "foreach iu $currents"
puts $channel "  let k = 0"
puts $channel "  while k < $most"
puts $channel "    alterparam iunit = \$iu"
puts $channel "    alterparam select = \$&k"
puts $channel "    reset"
puts $channel "    op"
puts $channel [join $measures \n]
puts $channel "    if \$iu = [lindex $currents 0] & k = 0"
puts $channel [join $ratios \n]
puts $channel "    end"
puts $channel "    let k = k + 1"
puts $channel "  end"
puts $channel "end"
puts $channel ".endc"
puts $channel ""
puts $channel ".end"
close $channel
