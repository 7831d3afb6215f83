# =============================================================================
# weights.test    Tests for the current array map and netlist
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root layout primitives]
foreach part {params pattern weights generators ring capacitor array netlist} {
    source [file join $library $part.tcl]
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc counts {weights rows} {
    set grid [prim::weights::map $weights $rows]
    set result {}
    for {set k 0} {$k < [llength $weights]} {incr k} {
        lappend result [prim::weights::units $grid $k]
    }
    return $result
}

proc failure {script} {
    catch {uplevel 1 $script} message options
    list [lindex [dict get $options -errorcode] 2] $message
}

# Every row holds the same number of slots
proc even_rows {grid} {
    llength [lsort -unique [lmap row $grid {llength [lindex $row 1]}]]
}

proc near {pair {tolerance 1e-9}} {
    expr {abs([lindex $pair 0]) < $tolerance && abs([lindex $pair 1]) < $tolerance}
}

# Device name and multiplier of every line of a netlist
proc multipliers {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\sm=(\d+)$} $line -> name d g s multiplier]} {
            lappend result $name [list $d $g $s] $multiplier
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

test map-1.1 {the loop tail's weights are placed exactly} -body {
    counts {10 20 40 80 160} 10
} -result {10 20 40 80 160}

test map-1.2 {the common-mode tail's odd least weight is placed exactly} -body {
    counts {9 18 36 72 144} 10
} -result {9 18 36 72 144}

test map-1.3 {weights given largest first are placed exactly} -body {
    counts {160 80 40 20 10} 10
} -result {160 80 40 20 10}

test map-1.4 {unequal odd weights in both orders} -body {
    list [counts {3 5 7} 2] [counts {7 5 3} 2]
} -result {{3 5 7} {7 5 3}}

test map-1.5 {one unit alone takes a half slot} -body {
    set grid [prim::weights::map {1} 2]
    list [prim::weights::units $grid 0] [lindex $grid 0 0] [lindex $grid 0 1] [lindex $grid 1 1]
} -result {1 0 D D}

test map-1.6 {every row holds the same number of slots} -body {
    list [even_rows [prim::weights::map {10 20 40 80 160} 10]] \
         [even_rows [prim::weights::map {9 18 36 72 144} 8]] \
         [even_rows [prim::weights::map {1 2 3} 2]]
} -result {1 1 1}

test map-1.7 {weights with an even slot count share the array's centre} -body {
    set grid [prim::weights::map {10 20 40 80 160} 10]
    lmap k {1 2 3 4} {near [prim::weights::centroid $grid $k]}
} -result {1 1 1 1}

test map-1.8 {the odd slot left over lies next to the centre} -body {
    set grid [prim::weights::map {10 20 40 80 160} 10]
    lassign [prim::weights::centroid $grid 0] x y
    expr {abs($x) <= 1.0 && abs($y) <= 0.5}
} -result 1

test map-1.9 {slots mirror through the centre} -body {
    set grid [prim::weights::map {12 24 48} 4]
    set flat [concat {*}[lmap row $grid {lindex $row 1}]]
    set broken 0
    set last [expr {[llength $flat] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        incr broken [expr {[lindex $flat $i] ne [lindex $flat [expr {$last - $i}]]}]
    }
    set broken
} -result 0

test map-1.10 {spare slots are dummies at the outer corners} -body {
    set grid [prim::weights::map {10 20 40 80 160} 10]
    list [lindex $grid 0 1 0] [lindex $grid 0 1 end] [lindex $grid end 1 0] [lindex $grid end 1 end]
} -result {D D D D}

# -----------------------------------------------------------------------------
# Refused maps
# -----------------------------------------------------------------------------

test refuse-1.1 {odd row count} -body {
    failure {prim::weights::map {2 4} 3}
} -result {rows {rows: '3' is not an even row count from 2 to 32}}

test refuse-1.2 {row count just past its limit} -body {
    list [catch {prim::weights::map {64} 32}] [lindex [failure {prim::weights::map {64} 34}] 0]
} -result {0 rows}

test refuse-1.3 {zero units} -body {
    failure {prim::weights::map {0 4} 2}
} -result {weights {weights: '0' is not a unit count of at least 1}}

test refuse-1.4 {units just past the limit} -body {
    list [catch {prim::weights::map {4094 2} 32}] [failure {prim::weights::map {4095 2} 32}]
} -result {0 {weights {weights: 4097 units, more than 4096}}}

test refuse-1.5 {weight count just past the limit} -body {
    list [catch {prim::weights::map {2 2 2 2 2 2 2 2} 2}] \
         [lindex [failure {prim::weights::map {2 2 2 2 2 2 2 2 2} 2}] 0]
} -result {0 weights}

test refuse-1.6 {more odd counts than row ends} -body {
    list [catch {prim::weights::map {1 1 1 1} 2}] [failure {prim::weights::map {1 1 1 1 1} 2}]
} -result {0 {weights {weights: 5 odd unit counts, but 2 rows have only 4 row ends}}}

test refuse-1.7 {slots a row just past the limit} -body {
    list [catch {prim::weights::map {1024} 4}] [failure {prim::weights::map {1026} 4}]
} -result {0 {rows {rows: 4 rows need 129 slots a row, more than 128}}}

test refuse-1.8 {garbled weight list} -body {
    lindex [failure {prim::weights::map "\{2 4" 2}] 0
} -result weights

test refuse-1.9 {a weight that is no integer} -body {
    failure {prim::weights::map {2 4.5} 2}
} -result {weights {weights: '4.5' is not a unit count of at least 1}}

test refuse-1.10 {a weight absent from a map has no centroid} -body {
    lindex [failure {prim::weights::centroid [prim::weights::map {2 4} 2] 5}] 0
} -result index

# -----------------------------------------------------------------------------
# Stripes
# -----------------------------------------------------------------------------

test stripes-1.1 {sources alternate with drains and dummies end each row} -body {
    prim::mirror_array::stripes {{} {0 D 1} {}} 1
} -result {vss vss d0 vss vss vss d1 vss vss}

test stripes-1.2 {a half slot puts its weight's drain on the end stripes} -body {
    prim::mirror_array::stripes {2 {0 1} {}} 2
} -result {d2 d2 vss d0 vss d1 vss vss vss}

test stripes-1.3 {every row of a plan has as many stripes as the row device} -body {
    set plan [prim::mirror_array::plan {type nlvt w 1 l 2 weights {9 18 36 72 144} rows 10}]
    set ends [dict get $plan ends]
    set columns [llength [lindex [dict get $plan grid] 0 1]]
    lsort -unique [lmap row [dict get $plan grid] {
        expr {[llength [prim::mirror_array::stripes $row $ends]] - (2 * $ends + 2 * $columns + 1)}
    }]
} -result 0

test stripes-1.4 {the units drawn on the stripes add up to the weights} -body {
    set plan [prim::mirror_array::plan {type nlvt w 1 l 2 weights {9 18 36 72 144} rows 10}]
    set ends [dict get $plan ends]
    set found [dict create]
    foreach row [dict get $plan grid] {
        set nets [prim::mirror_array::stripes $row $ends]
        foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
            if {($a eq "vss") != ($b eq "vss")} {
                dict incr found [expr {$a eq "vss" ? $b : $a}]
            }
        }
    }
    lmap k {0 1 2 3 4} {dict get $found d$k}
} -result {9 18 36 72 144}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

test netlist-1.1 {the loop tail matches the block's subcircuit and its dummies} -body {
    multipliers [prim::netlist::spice mirror_array arr {type nlvt w 1 l 2 weights {10 20 40 80 160} rows 10}]
} -result {MT4 {d4 gate vss} 160 MS4 {out f4 d4} 1 MT3 {d3 gate vss} 80 MS3 {out f3 d3} 1 MT2 {d2 gate vss} 40 MS2 {out f2 d2} 1 MT1 {d1 gate vss} 20 MS1 {out f1 d1} 1 MT0 {d0 gate vss} 10 MS0 {out f0 d0} 1 DUMMY {vss gate vss} 30}

test netlist-1.2 {dummies of a map with two odd weights, by hand} -body {
    # weights 1 2 3 on 2 rows: 2 slots and no spare, so 4 row ends of 3
    # stripes each; the two odd weights take one end each with 2 dummies on
    # their drain, and the other two ends hold 3 dummies on vss each
    set lines [multipliers [prim::netlist::spice mirror_array arr {type nlvt w 0.42 l 0.5 weights {1 2 3} rows 2 dummies 2}]]
    list [lrange $lines 6 8] [lrange $lines 21 23] [lrange $lines end-2 end]
} -result {{DUMMY2 {d2 gate d2} 2} {DUMMY0 {d0 gate d0} 2} {DUMMY {vss gate vss} 6}}

test netlist-1.3 {ports follow the block's order} -body {
    lindex [prim::netlist::devices mirror_array {type nlvt w 1 l 2 weights {10 20 40 80 160} rows 10}] 0
} -result {out gate vss f4 f3 f2 f1 f0}

test netlist-1.4 {a pfet array is refused before any line is written} -body {
    failure {prim::netlist::spice mirror_array arr {type plvt w 1 l 2 weights {2 4} rows 2}}
} -result {type {type: a current array is drawn in nlvt only, with NMOS switches}}

test netlist-1.5 {a switch shorter than the project's least L is refused by the switch key} -body {
    lindex [failure {prim::netlist::spice mirror_array arr {type nlvt w 1 l 2 weights {2 4} rows 2 switch {0.42 0.3}}}] 0
} -result switch

cleanupTests
