# =============================================================================
# capacitance.test    Extracted array capacitance against a hand result
# =============================================================================

# Reads the capacitor bench's log of the last sign-off run, so it needs 'make'
# first; a missing log is a failure. The hand result counts 2 fF/um2 of plate
# and 0.19 fF/um of edge per unit. The kit model signoff simulates takes
# 2 fF/um2 over (w + 0.15)(l + 0.15) instead, and the extracted wiring and
# Magic's metal4 to metal3 overlap through the MIM add about 5%, so the
# extracted value reads about 4% above the hand result for 8 um units.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout sweep.tcl]

source [file join $root doc datasheet.tcl]

set log [file join $root build signoff primitives spec capacitor tt run.log]

# The bench prints the arrays in sweep order, each capacitor's capacitance
# first, so the first value is the first capacitor of the first array.
proc first_array {} {
    foreach {cell generator params} $::sweep {
        if {$generator eq "capacitor_array"} {
            return [list $cell $params]
        }
    }
    error "the sweep holds no capacitor_array cell"
}

proc hand_capacitance {params} {
    lassign [dict get $params unit] w l
    set units [dict get [lindex [dict get $params caps] 0] units]
    return [expr {$units * (2e-15 * $w * $l + 0.19e-15 * 2 * ($w + $l))}]
}

test capacitance-1.1 {the first array is the 8 um floating pair of 8 units a side} -body {
    lassign [first_array] cell params
    list $cell [dict get $params unit] [dict get [lindex [dict get $params caps] 0] units]
} -result {cap_ab_8u {8 8} 8}

test capacitance-1.2 {the hand result of 8 units of 8 um is 1.0726 pF} -body {
    format %.4e [hand_capacitance [lindex [first_array] 1]]
} -result 1.0726e-12

test capacitance-1.3 {the extracted capacitance at tt lies within 8% of the hand result} -body {
    set values [datasheet::printed $log capacitance]
    set ratio [expr {[lindex $values 0] / [hand_capacitance [lindex [first_array] 1]]}]
    list [expr {[llength $values] > 0}] [expr {$ratio > 0.92 && $ratio < 1.08}] [format %.3f $ratio]
} -match glob -result {1 1 *}

cleanupTests
