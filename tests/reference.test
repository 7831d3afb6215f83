# =============================================================================
# reference.test    Tests for the reference cell plan
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
foreach part {params pattern draw} {
    source [file join $root layout primitives $part.tcl]
}
source [file join $root sizing sizes.tcl]
source [file join $root layout bandpass reference.tcl]

set sizes [sizes::read_sizes [file join $root sizing bandpass.sizes]]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc failure {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

proc with {device key value} {
    set result $::sizes
    dict set result bp_reference/$device $key $value
    return $result
}

# Fingers drawn for every device, dummies left out
proc fingers {plans} {
    set result [dict create]
    dict for {cell plan} $plans {
        dict for {name entry} [dict get $plan units] {
            if {![string match D_* $name]} {
                dict incr result [lindex [split $name _] 0] [dict get $entry device nf]
            }
        }
    }
    return $result
}

proc units_of {plans device} {
    set result {}
    dict for {cell plan} $plans {
        dict for {name entry} [dict get $plan units] {
            if {[string match ${device}_* $name]} {
                lappend result [dict get $entry device nf]
            }
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Plans
# -----------------------------------------------------------------------------

test plan-1.1 {every finger of the sizes file is drawn} -body {
    set drawn [fingers [reference::plan $sizes]]
    set wrong {}
    foreach device [dict keys $reference::devices] {
        set fold [expr {[dict exists $reference::folds $device] ? [dict get $reference::folds $device] : 1}]
        if {[dict get $drawn $device] != $fold * [dict get $sizes bp_reference/$device mult]} {
            lappend wrong $device
        }
    }
    list [dict size $drawn] $wrong
} -result {21 {}}

test plan-1.2 {a third of the diode units reaches the plan} -body {
    set patched [with MD mult 18]
    dict set patched bp_reference/MDX mult 55
    dict set patched bp_reference/MDC mult 1
    set plans [reference::plan $patched]
    list [units_of $plans MD] [units_of $plans MDX] [units_of $plans MDC]
} -result {{9 9} {7 7 7 7 7 7 7 6} 1}

test plan-1.3 {units take the nets of their device} -body {
    set plans [reference::plan $sizes]
    set entry [dict get $plans bp_reference_mirror units MN2_1]
    list [dict get $entry d] [dict get $entry g] [dict get $entry s] \
        [expr {[dict get $entry device w] == [dict get $sizes bp_reference/MN2 w]}]
} -result {n2 n1 ns 1}

test plan-1.4 {dummies are tied to the ring's rail} -body {
    set entry [dict get [reference::plan $sizes] bp_reference_mirror units D_1]
    list [dict get $entry d] [dict get $entry g] [dict get $entry s] [dict get $entry device nf]
} -result {vss vss vss 1}

test plan-1.5 {the mirror row follows the ratio of the sizes file, its other devices after it} -body {
    set plans [reference::plan [with MN2 mult 4]]
    dict get $plans bp_reference_mirror grid
} -result {{D_1 MN2_1 MN2_2 MN1_1 MN2_3 MN2_4 D_2 MS2_1} MD_1 MD_2}

test plan-1.6 {a folded W keeps its total} -body {
    set entry [dict get [reference::plan [with MP1 w 38]] bp_reference_pmos_a units MP1_1]
    list [dict get $entry device w] [dict get $entry device nf]
} -result {19 1}

test plan-1.7 {resistors fold into an odd finger count of the drawn length} -body {
    set plan [reference::resistor_plan $sizes R1]
    set fingers [dict get $plan fingers]
    list [expr {$fingers % 2}] \
        [expr {abs($fingers * [dict get $plan l] + ($fingers - 1) * 0.35
            - [dict get $sizes bp_reference/R1 l]) < 0.005 * $fingers}]
} -result {1 1}

# -----------------------------------------------------------------------------
# Refused sizes
# -----------------------------------------------------------------------------

test refuse-1.1 {fewer units than places, just past the limit} -body {
    list [catch {reference::plan [with MD mult 2]}] [failure {reference::plan [with MD mult 1]}]
} -result {0 {{REFERENCE SIZES} {MD has 1 fingers for 2 places}}}

test refuse-1.2 {a finger width rounded by more than 0.5%, just past the limit} -body {
    list [catch {reference::plan [with MCC w 0.5025]}] \
        [lindex [failure {reference::plan [with MCC w 0.4975]}] 0]
} -result {0 {REFERENCE SIZES}}

test refuse-1.3 {a resistor too short to fold, just past the limit} -body {
    list [catch {reference::resistor_plan [with R1 l 0.7] R1}] \
        [failure {reference::resistor_plan [with R1 l 0.695] R1}]
} -result {0 {{REFERENCE SIZES} {bp_reference/R1: L = 0.695 um is too short to fold}}}

test refuse-1.4 {a missing device row} -body {
    failure {reference::plan [dict remove $sizes bp_reference/MR]}
} -result {{REFERENCE SIZES} {sizing/bandpass.sizes has no bp_reference/MR}}

test refuse-1.5 {a garbled device row} -body {
    list [failure {reference::plan [with MC w abc]}] [failure {reference::plan [dict replace $sizes bp_reference/MP1 w]}]
} -result {{{REFERENCE SIZES} {bp_reference/MC has w 'abc'}} {{REFERENCE SIZES} {bp_reference/MP1 has no model}}}

test refuse-1.6 {a PMOS device among NMOS units} -body {
    failure {reference::plan [with MS2 model pfet_01v8_lvt]}
} -result {{REFERENCE SIZES} {bp_reference_mirror: MS2 is not of the group's kind}}

test refuse-1.7 {a device of several fingers in the sizes file} -body {
    lindex [failure {reference::plan [with MC nf 2]}] 0
} -result {REFERENCE SIZES}

test refuse-1.8 {a resistor of another model or in parallel} -body {
    list [lindex [failure {reference::resistor_plan [with R2 model res_high_po_0p35] R2}] 0] \
         [lindex [failure {reference::resistor_plan [with R2 mult 2] R2}] 0]
} -result {{REFERENCE SIZES} {REFERENCE SIZES}}

test refuse-1.9 {a mirror of two odd counts has no one-row centroid, just past the limit} -body {
    list [catch {reference::plan [with MN2 mult 8]}] [lindex [failure {reference::plan [with MN2 mult 7]}] 0]
} -result {0 {REFERENCE SIZES}}

test refuse-1.10 {a missing sizes file} -body {
    lindex [failure {sizes::read_sizes [file join $root sizing no.sizes]}] 0
} -result {SIZES MISSING}

test refuse-1.11 {a line of three slots, just past the limit} -body {
    set plans [reference::plan $sizes]
    set saved $reference::floorplan
    set reference::floorplan [lreplace $saved 0 0 {bp_reference_pmos_a bp_reference_pmos_b}]
    set two [catch {reference::check_floorplan $plans}]
    set reference::floorplan [lreplace $saved 0 0 {bp_reference_pmos_a bp_reference_pmos_b bp_reference_cascode}]
    set three [failure {reference::check_floorplan $plans}]
    set reference::floorplan $saved
    list $two $three
} -result {0 {{REFERENCE SIZES} {floorplan: a line holds 3 slots}}}

test refuse-1.12 {a floorplan with an unknown, a doubled, a missing part or an empty slot} -body {
    set plans [reference::plan $sizes]
    set saved $reference::floorplan
    set result {}
    foreach line {
        {bp_reference_pmos_a bp_reference_pmos}
        {bp_reference_pmos_a bp_reference_pmos_a}
        {bp_reference_pmos_a}
        {bp_reference_pmos_a {}}
    } {
        set reference::floorplan [lreplace $saved 0 0 $line]
        lappend result [lindex [failure {reference::check_floorplan $plans}] 1]
    }
    set reference::floorplan $saved
    set result
} -result {{floorplan: bp_reference_pmos is neither a strip nor R} {floorplan: bp_reference_pmos_a is placed twice} {floorplan: bp_reference_pmos_b is placed nowhere} {floorplan: a slot holds no part}}

cleanupTests
