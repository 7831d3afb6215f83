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

# Distinct drains of the busiest row
proc busiest {grid} {
    tcl::mathfunc::max {*}[lmap row $grid {
        lassign $row left slots right
        llength [lsort -unique [lsearch -all -inline -not -exact [concat $left $slots $right] D]]
    }]
}

test map-1.11 {a grouped deal places the weights exactly and mirrors them} -body {
    set grid [prim::weights::map {10 20 40 80 160} 10 1 grouped]
    set mirrored [prim::weights::map {12 24 48} 4 1 grouped]
    set flat [concat {*}[lmap row $mirrored {lindex $row 1}]]
    list [lmap k {0 1 2 3 4} {prim::weights::units $grid $k}] [expr {$flat eq [lreverse $flat]}] \
        [lmap k {1 2 3 4} {near [prim::weights::centroid $grid $k]}]
} -result {{10 20 40 80 160} 1 {1 1 1 1}}

test map-1.12 {a grouped deal keeps fewer drains in a row than a spread one} -body {
    set weights {2 4 8 16 4 8 16 32 8 16 32 64 16 32 64 128}
    list [busiest [prim::weights::map $weights 12]] [busiest [prim::weights::map $weights 12 1 grouped]]
} -result {11 7}

test arrange-1.9 {a grouped deal reaches the stacked columns too} -body {
    set records [prim::weights::records {{units 4 stacked 1} {units 8 stacked 1} 8 16}]
    set grid [dict get [prim::weights::arrange $records 4 grouped] grid]
    lmap k {0 1 2 3} {prim::weights::units $grid $k}
} -result {4 8 8 16}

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
    list [catch {prim::weights::map [lrepeat 32 2] 2}] \
         [lindex [failure {prim::weights::map [lrepeat 33 2] 2}] 0]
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

test refuse-1.11 {a deal that is neither spread nor grouped} -body {
    list [catch {prim::weights::map {2 4} 2 1 spread}] [failure {prim::weights::map {2 4} 2 1 group}]
} -result {0 {deal {deal: 'group' is not one of spread, grouped}}}

test refuse-1.10 {a weight absent from a map has no centroid} -body {
    lindex [failure {prim::weights::centroid [prim::weights::map {2 4} 2] 5}] 0
} -result index

# -----------------------------------------------------------------------------
# Weights in their full form
# -----------------------------------------------------------------------------

test records-1.1 {a unit count is a plain weight behind one switch on f<k>} -body {
    prim::weights::records {3 {units 4}}
} -result {{units 3 stacked 0 gates f0} {units 4 stacked 0 gates f1}}

test records-1.2 {a dictionary gives stacking and switch gate nets} -body {
    prim::weights::records {{units 2 stacked 1 gates {f0 q0}} {gates {f1 q0} units 4}}
} -result {{units 2 stacked 1 gates {f0 q0}} {units 4 stacked 0 gates {f1 q0}}}

test records-1.3 {stacked units count twice against the unit limit} -body {
    list [catch {prim::weights::records {{units 2048 stacked 1}}}] \
         [failure {prim::weights::records {{units 2048 stacked 1} 1}}]
} -result {0 {weights {weights: 4097 units, more than 4096}}}

set refused {
    unknown-key   {{units 2 stack 1}}                 "weight 0 has the unknown key 'stack' (units, stacked, gates)"
    no-units      {2 {stacked 1 gates f1}}            "weight 1 has no units"
    garbled       {{units 2 stacked}}                 "weight 0, 'units 2 stacked', is neither a unit count nor a dictionary"
    zero-units    {{units 0}}                         "'0' is not a unit count of at least 1"
    stacked-odd   {{units 3 stacked 1}}               "weight 0 is stacked with 3 units; a stacked slot holds two, so the count must be even"
    stacked-two   {{units 2 stacked 2}}               "weight 0: stacked is '2', not 0 or 1"
    no-gates      {{units 2 gates {}}}                "weight 0: gates '' is not a list of 1 to 4 switch gate nets"
    many-gates    {{units 2 gates {a b c d e}}}       "weight 0: gates 'a b c d e' is not a list of 1 to 4 switch gate nets"
    gate-upper    {{units 2 gates F0}}                "weight 0: gate net 'F0' is not a lower-case name"
    gate-out      {{units 2 gates out}}               "weight 0: gate net 'out' is a net of the array itself"
    gate-drain    {2 {units 2 gates d0}}              "weight 1: gate net 'd0' is a net of the array itself"
    gate-stack    {{units 2 gates u1}}                "weight 0: gate net 'u1' is a net of the array itself"
    gate-chain    {{units 2 gates {f0 s0_1}}}         "weight 0: gate net 's0_1' is a net of the array itself"
}
foreach {id weights message} $refused {
    test records-refuse-$id "weights refused: $id" -body [list failure [list prim::weights::records $weights]] \
        -result [list weights "weights: $message"]
}

test records-refuse-count {33 weights are past the limit} -body {
    list [llength [prim::weights::records [lrepeat 32 2]]] [failure {prim::weights::records [lrepeat 33 2]}]
} -result [list 32 [list weights "weights: '[lrepeat 33 2]' is not a list of 1 to 32 weights"]]

# -----------------------------------------------------------------------------
# Arrangement of plain and stacked weights
# -----------------------------------------------------------------------------

proc arranged {weights rows} {
    set records [prim::weights::records $weights]
    prim::weights::arrange $records $rows
}

test arrange-1.1 {plain weights alone are the map itself} -body {
    set a [arranged {10 20 40 80 160} 10]
    list [expr {[dict get $a grid] eq [prim::weights::map {10 20 40 80 160} 10]}] \
        [lsort -unique [dict get $a kinds]]
} -result {1 plain}

test arrange-1.2 {the block's loss tail: stacked columns between the plain halves} -body {
    set a [arranged {{units 6 stacked 1} {units 12 stacked 1} 12 24 48} 6]
    dict get $a kinds
} -result {plain plain plain stacked plain stacked plain plain plain}

test arrange-1.3 {every weight of the loss tail has its units} -body {
    set grid [dict get [arranged {{units 6 stacked 1} {units 12 stacked 1} 12 24 48} 6] grid]
    lmap k {0 1 2 3 4} {prim::weights::units $grid $k}
} -result {6 12 12 24 48}

test arrange-1.4 {stacked weights stay in stacked columns, plain ones in plain columns} -body {
    set records [prim::weights::records {{units 6 stacked 1} {units 12 stacked 1} 12 24 48}]
    set a [prim::weights::arrange $records 6]
    set wrong 0
    foreach row [dict get $a grid] {
        foreach name [lindex $row 1] kind [dict get $a kinds] {
            if {$name ne "D" && [dict get [lindex $records $name] stacked] != ($kind eq "stacked")} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test arrange-1.5 {two odd column counts: the plain map takes one column more} -body {
    # 3 stacked slots on 2 rows take 2 columns, 6 plain slots 3, so the
    # stacked count is even and the plain one stays odd; with 1 stacked
    # slot both are odd and the plain map grows to 4 columns.
    list [dict get [arranged {{units 6 stacked 1} 12} 2] kinds] \
         [dict get [arranged {{units 2 stacked 1} 12} 2] kinds]
} -result {{plain stacked plain stacked plain} {plain plain stacked plain plain}}

test arrange-1.6 {weights with an even slot count share the centre of a mixed array} -body {
    set a [arranged {{units 4 stacked 1} {units 8 stacked 1} 8 16 32} 4]
    lmap k {0 1 2 3 4} {near [prim::weights::centroid [dict get $a grid] $k [dict get $a kinds]]}
} -result {1 1 1 1 1}

test arrange-1.7 {stacked weights alone} -body {
    set a [arranged {{units 2 stacked 1} {units 4 stacked 1}} 2]
    list [dict get $a kinds] [lmap k {0 1} {prim::weights::units [dict get $a grid] $k}]
} -result {{stacked stacked} {2 4}}

test arrange-1.8 {the centroid reads stacked columns four fingers wide} -body {
    # one row pair: stacked slot of weight 0 in the middle, plain slots of
    # weight 1 either side; weight 0's drain sits on the centre
    set grid {{{} {1 0 1} {}} {{} {1 0 1} {}}}
    prim::weights::centroid $grid 0 {plain stacked plain}
} -result {0.0 0.0}

# -----------------------------------------------------------------------------
# Stripes
# -----------------------------------------------------------------------------

test stripes-1.1 {sources alternate with drains and dummies end each row} -body {
    prim::mirror_array::stripes {{} {0 D 1} {}} 1
} -result {vss vss d0 vss vss vss d1 vss vss}

test stripes-1.2 {a half slot puts its weight's drain on the end stripes} -body {
    prim::mirror_array::stripes {2 {0 1} {}} 2
} -result {d2 d2 vss d0 vss d1 vss vss vss}

test stripes-1.5 {a stacked slot is vss u d u vss, a stacked spare all vss} -body {
    prim::mirror_array::stripes {{} {0 D 1} {}} 1 {plain stacked stacked}
} -result {vss vss d0 vss vss vss vss vss u1 d1 u1 vss vss}

test stripes-1.6 {source columns skip the middle stripe of a stacked column} -body {
    prim::mirror_array::sources 1 {plain stacked plain}
} -result {1 3 7 9}

test stripes-1.7 {a row's tracks are its drain and stack nets} -body {
    prim::mirror_array::row_nets {vss vss d0 vss u1 d1 u1 vss d10 vss}
} -result {d0 d1 d10 u1}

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

test netlist-1.6 {a stacked weight is MT over MU on its own stack net} -body {
    multipliers [prim::netlist::spice mirror_array arr {type nlvt w 2 l 2 weights {{units 6 stacked 1} {units 12 stacked 1} 12 24 48} rows 6}]
} -result {MT4 {d4 gate vss} 48 MS4 {out f4 d4} 1 MT3 {d3 gate vss} 24 MS3 {out f3 d3} 1 MT2 {d2 gate vss} 12 MS2 {out f2 d2} 1 MT1 {d1 gate u1} 12 MU1 {u1 gate vss} 12 MS1 {out f1 d1} 1 MT0 {d0 gate u0} 6 MU0 {u0 gate vss} 6 MS0 {out f0 d0} 1 DUMMY {vss gate vss} 24}

test netlist-1.7 {dummies of the loss tail, by hand} -body {
    # 3 + 6 stacked slots on 6 rows take 2 columns with 3 spares of four
    # fingers; 42 plain slots take 7 columns with none spare; 12 row ends
    # of one finger
    lrange [multipliers [prim::netlist::spice mirror_array arr {type nlvt w 2 l 2 weights {{units 6 stacked 1} {units 12 stacked 1} 12 24 48} rows 6}]] end-2 end
} -result {DUMMY {vss gate vss} 24}

test netlist-1.8 {a chain of switches, nearest the drain first} -body {
    lrange [multipliers [prim::netlist::spice mirror_array arr {type nlvt w 1 l 1 weights {{units 2 stacked 1 gates {f0 q0}} {units 4 gates {f1 q0}}} rows 2}]] 0 8
} -result {MT1 {d1 gate vss} 4 MS1_1 {s1_1 f1 d1} 1 MS1_2 {out q0 s1_1} 1}

test netlist-1.9 {switch gate ports: first switches by falling name, then the second ones} -body {
    set weights {}
    foreach f {0 1 2 3 4} {
        foreach q {0 1 2 3} {
            lappend weights [list units 2 stacked [expr {$f == 0}] gates [list f$f q$q]]
        }
    }
    lindex [prim::netlist::devices mirror_array [list type nlvt w 1 l 1 weights $weights rows 8]] 0
} -result {out gate vss f4 f3 f2 f1 f0 q3 q2 q1 q0}

test netlist-1.10 {the long form of plain weights writes the same deck as unit counts} -body {
    expr {[prim::netlist::spice mirror_array arr {type nlvt w 1 l 2 weights {10 20 40 80 160} rows 10}] eq
          [prim::netlist::spice mirror_array arr {type nlvt w 1 l 2 rows 10 weights {
              {units 10 gates f0} {units 20 stacked 0} {units 40} {units 80 gates f3} {units 160}}}]}
} -result 1

test netlist-1.11 {a column of two switches writes the same deck as a row} -body {
    set weights {{units 2 stacked 1 gates {f0 q0}} {units 4 gates {f1 q0}} {units 8 gates {f1 q1}}}
    expr {[prim::netlist::spice mirror_array arr [list type nlvt w 1 l 1 rows 2 weights $weights]] eq
          [prim::netlist::spice mirror_array arr [list type nlvt w 1 l 1 rows 2 weights $weights chains column deal grouped]]}
} -result 1

test netlist-1.12 {a column holds two switches, not three} -body {
    list [catch {prim::netlist::spice mirror_array arr {type nlvt w 1 l 1 rows 2 chains column weights {{units 2 gates {f0 q0}}}}}] \
        [failure {prim::netlist::spice mirror_array arr {type nlvt w 1 l 1 rows 2 chains column weights {{units 2 gates {f0 q0 p0}}}}}]
} -result {0 {chains {chains: a column holds two switches, not 'f0 q0 p0'}}}

test netlist-1.13 {a gate net of both rows of a column is refused} -body {
    failure {prim::netlist::spice mirror_array arr {type nlvt w 1 l 1 rows 2 chains column weights {
        {units 2 gates {f0 q0}} {units 4 gates {q0 f1}}}}}
} -result {chains {chains: gate net 'q0' drives switches in both rows of a column}}

test netlist-1.14 {garbled chains and deal values are refused} -body {
    list [lindex [failure {prim::netlist::spice mirror_array arr {type nlvt w 1 l 1 rows 2 weights {2 4} chains columns}}] 0] \
         [lindex [failure {prim::netlist::spice mirror_array arr {type nlvt w 1 l 1 rows 2 weights {2 4} deal "\{grouped"}}] 0]
} -result {chains deal}

test netlist-1.5 {a switch shorter than the project's least L is refused by the switch key} -body {
    lindex [failure {prim::netlist::spice mirror_array arr {type nlvt w 1 l 2 weights {2 4} rows 2 switch {0.42 0.3}}}] 0
} -result switch

cleanupTests
