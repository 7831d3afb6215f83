# =============================================================================
# capacitor.tcl    Writes the capacitor array testbench
# =============================================================================

# Run from the project root: tclsh benches/capacitor.tcl build/bench/capacitor.spice
#
# Every net of every copy sits on a zero-volt source, so it is at AC ground
# unless its source is the one driven. Each measurement gets a copy of the
# cell of its own, so that one AC point gives every figure in one plot: the
# current into the bottom net's source with the top net driven is the
# coupling between the two nets, wiring included, and the currents into the
# dummy net's source with either plate driven give the plate imbalance.
#
# A grounded capacitor, whose bottom plate is the dummy net, reads every
# parasitic of its top net to the substrate and the dummies as well. Its
# ratio error is therefore taken only against the array's first grounded
# capacitor, and its excess over its units of the first floating
# capacitor's measured unit is printed as grounded_error, which no limit
# judges.

set root [pwd]
source [file join [file dirname [info script]] .. layout sweep_check.tcl]
source [file join $root layout sweep.tcl]
sweep_check $sweep

set library [file join [file dirname [info script]] .. layout primitives]
foreach part {params pattern generators ring capacitor} {
    source [file join $library $part.tcl]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/capacitor.tcl OUTPUT"
    exit 2
}
set output [lindex $argv 0]

set frequency 1e6
set omega [format %.10e [expr {2 * acos(-1) * $frequency}]]

# -----------------------------------------------------------------------------
# Copies and measures
# -----------------------------------------------------------------------------

# One copy of a cell with every net on its own source, the driven one at AC 1
proc copy {cell ports tag driven} {
    set nodes [lmap net $ports {format "%s_%s" $tag $net}]
    set lines [list "X$tag [join $nodes] $cell"]
    foreach net $ports node $nodes {
        set ac [expr {$net eq $driven ? 1 : 0}]
        lappend lines "V${tag}_$net $node 0 dc 0 ac $ac"
    }
    return $lines
}

set instances {}
set measures {}
set index 0
foreach {cell generator params} $sweep {
    if {$generator ne "capacitor_array"} {
        continue
    }
    incr index
    if {[catch {prim::capacitor_array::plan $params} plan]} {
        puts stderr "capacitor.tcl: $cell: $plan"
        exit 1
    }
    set ports [lmap {net direction} [dict get $plan ports] {set net}]
    set rail [dict get $plan rail]
    lappend instances "* $cell"

    set first [dict create floating {} grounded {}]
    set grounded {}
    set number 0
    foreach cap [dict get $plan params caps] {
        incr number
        set top [dict get $cap top]
        set bottom [dict get $cap bottom]
        set units [dict get $cap units]
        set kind [expr {$bottom eq $rail ? "grounded" : "floating"}]
        set tag c${index}k$number
        lappend instances {*}[copy $cell $ports $tag $top]
        lappend measures \
            "let capacitance = abs(imag(i(V${tag}_$bottom))) / $omega" \
            "print capacitance" \
            "let c$tag = capacitance"
        if {[dict get $first $kind] eq ""} {
            dict set first $kind [list $tag $units]
        } else {
            lassign [dict get $first $kind] first_tag first_units
            lappend measures \
                "let ratio_error = abs((c$tag / c$first_tag) / ($units / $first_units) - 1)" \
                "print ratio_error"
        }
        if {$kind eq "grounded"} {
            lappend grounded [list $tag $units]
        }

        if {[dict exists $cap both] && [dict get $cap both]} {
            lappend instances {*}[copy $cell $ports ${tag}b $bottom]
            lappend measures \
                "let plate_imbalance = abs(imag(i(V${tag}_$rail)) - imag(i(V${tag}b_$rail))) / $omega / c$tag" \
                "print plate_imbalance"
        }
    }

    # Grounded capacitors over the floating unit
    if {[dict get $first floating] ne ""} {
        lassign [dict get $first floating] first_tag first_units
        foreach entry $grounded {
            lassign $entry tag units
            lappend measures \
                "let grounded_error = c$tag / ($units * c$first_tag / $first_units) - 1" \
                "print grounded_error"
        }
    }
}
if {$index == 0} {
    puts stderr "capacitor.tcl: the sweep holds no capacitor_array cell"
    exit 1
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* capacitor array testbench, written by benches/capacitor.tcl from layout/sweep.tcl"
puts $channel ""
puts $channel [join $instances \n]
puts $channel ""
puts $channel ".control"
puts $channel "ac lin 1 $frequency $frequency"
puts $channel [join $measures \n]
puts $channel ".endc"
puts $channel ""
puts $channel ".end"
close $channel
