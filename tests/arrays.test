# =============================================================================
# arrays.test    Tests for the band-pass tail arrays read from the sizes file
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root layout primitives]
foreach part {params pattern weights generators ring capacitor array netlist} {
    source [file join $library $part.tcl]
}
source [file join $root sizing sizes.tcl]
source [file join $root layout bandpass arrays.tcl]

set sizes [sizes::read_sizes [file join $root sizing bandpass.sizes]]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc failure {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

# The sizes with one row changed, added or removed
proc edited {cell device {fields {}}} {
    set result $::sizes
    if {$fields eq ""} {
        dict unset result $cell/$device
    } elseif {[dict exists $result $cell/$device]} {
        dict set result $cell/$device [dict merge [dict get $result $cell/$device] $fields]
    } else {
        dict set result $cell/$device $fields
    }
    return $result
}

# -----------------------------------------------------------------------------
# Parameters from the sizes file
# -----------------------------------------------------------------------------

test params-1.1 {the loop tail keeps its plain weights behind one switch each} -body {
    set params [block::tail_params $sizes bp_tail_loop1]
    list [dict get $params rows] [lmap record [dict get $params weights] {dict values $record}]
} -result {8 {{5 0 f0} {10 0 f1} {20 0 f2} {40 0 f3} {80 0 f4}}}

test params-1.2 {the loss tail stacks weights 0 and 1} -body {
    set params [block::tail_params $sizes bp_tail_loss]
    lmap record [dict get $params weights] {dict values $record}
} -result {{6 1 f0} {12 1 f1} {12 0 f2} {24 0 f3} {48 0 f4}}

test params-1.3 {the product tail has 20 weights behind MF on f and MQ on q} -body {
    set params [block::tail_params $sizes bp_tail_negative]
    set weights [dict get $params weights]
    list [llength $weights] [dict values [lindex $weights 0]] [dict values [lindex $weights 5]] \
        [dict values [lindex $weights end]] [dict get $params w] [dict get $params l] [dict get $params switch]
} -result {20 {2 1 {f0 q0}} {4 0 {f1 q1}} {128 0 {f4 q3}} 0.42 2 {0.42 2}}

test params-1.4 {the product tail's ports follow its subcircuit} -body {
    lindex [prim::netlist::devices mirror_array [block::tail_params $sizes bp_tail_negative]] 0
} -result {out gate vss f4 f3 f2 f1 f0 q3 q2 q1 q0}

test params-1.5 {every array cell's dummy rows are those of the sizes file} -body {
    set wrong {}
    foreach cell [block::array_cells] {
        set drawn [lsort [lmap row [block::tail_dummies $sizes $cell] {lindex $row 1}]]
        set listed [lsort [lmap key [dict keys $sizes $cell/MDUMMY*] {lindex [split $key /] 1}]]
        if {$drawn ne $listed} {
            lappend wrong $cell
        }
        foreach row [block::tail_dummies $sizes $cell] {
            lassign $row - name model w l nf mult
            set size [dict get $sizes $cell/$name]
            if {[dict get $size mult] != $mult || [dict get $size w] != $w || [dict get $size l] != $l} {
                lappend wrong $cell/$name
            }
        }
    }
    set wrong
} -result {}

# The product tail's 12 rows hold 24 row-end fingers, 3 spare plain slots
# of two fingers and 9 spare stacked slots of four.
test params-1.6 {the loss and product tails' dummies} -body {
    list [block::tail_dummies $sizes bp_tail_loss] [block::tail_dummies $sizes bp_tail_negative]
} -result {{{bp_tail_loss MDUMMY nfet_01v8_lvt 2 2 1 24}} {{bp_tail_negative MDUMMY nfet_01v8_lvt 0.42 2 1 66}}}

test params-1.7 {the product tail is dealt in groups with its switches in columns} -body {
    set params [block::tail_params $sizes bp_tail_negative]
    list [dict get $params rows] [dict get $params deal] [dict get $params chains] [dict exists $params switches]
} -result {12 grouped column 0}

# -----------------------------------------------------------------------------
# Refused sizes
# -----------------------------------------------------------------------------

test refuse-1.1 {a stacked pair of unequal counts} -body {
    failure {block::tail_params [edited bp_tail_loss MU1 {mult 10}] bp_tail_loss}
} -result {{BLOCK SIZES} {bp_tail_loss/MU1 has mult 10, unlike MT1 (12)}}

test refuse-1.2 {a stacked unit of another size} -body {
    failure {block::tail_params [edited bp_tail_negative MU02 {w 2}] bp_tail_negative}
} -result {{BLOCK SIZES} {bp_tail_negative/MU02 is nfet_01v8_lvt 2 2 1, unlike MT00 (nfet_01v8_lvt 0.42 2 1)}}

test refuse-1.3 {a weight without its second switch} -body {
    failure {block::tail_params [edited bp_tail_negative MQ21] bp_tail_negative}
} -result {{BLOCK SIZES} {sizing/bandpass.sizes has no bp_tail_negative/MQ21}}

test refuse-1.4 {a row the array would leave out} -body {
    failure {block::tail_params [edited bp_tail_negative MX00 {model nfet_01v8_lvt w 1 l 1 nf 1 mult 1}] bp_tail_negative}
} -result {{BLOCK SIZES} {bp_tail_negative/MX00 is neither a unit, a switch nor a dummy of the array}}

test refuse-1.5 {a tag without one digit for each switch} -body {
    set edited [edited bp_tail_negative MT5 {model nfet_01v8_lvt w 0.42 l 2 nf 1 mult 2}]
    dict set edited bp_tail_negative/MF5 [dict get $sizes bp_tail_negative/MF00]
    dict set edited bp_tail_negative/MQ5 [dict get $sizes bp_tail_negative/MQ00]
    failure {block::tail_params $edited bp_tail_negative}
} -result {{BLOCK SIZES} {bp_tail_negative/MT5: a tag of 2 digits names the gates of its 2 switches}}

test refuse-1.6 {switches of two sizes} -body {
    failure {block::tail_params [edited bp_tail_negative MQ43 {l 4}] bp_tail_negative}
} -result {{BLOCK SIZES} {bp_tail_negative/MQ43 is nfet_01v8_lvt 0.42 4 1, unlike MF00 (nfet_01v8_lvt 0.42 2 1)}}

test refuse-1.7 {a cell not drawn as an array} -body {
    failure {block::tail_params $sizes bp_core}
} -result {{BLOCK SIZES} {bp_core is not drawn as a current array}}

cleanupTests
