# =============================================================================
# weights.tcl    Placement map of weighted current arrays
# =============================================================================

namespace eval prim::weights {
    variable weight_limit 8
    variable unit_limit   4096
    variable row_limit    32
    variable slot_limit   128
}

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

proc prim::weights::fail {name text} {
    return -code error -level 2 -errorcode [list PRIM PARAM $name] "$name: $text"
}

proc prim::weights::check {weights rows} {
    variable weight_limit
    variable unit_limit
    variable row_limit
    if {[catch {llength $weights} count] || $count < 1 || $count > $weight_limit} {
        fail weights "'$weights' is not a list of 1 to $weight_limit unit counts"
    }
    set total 0
    foreach units $weights {
        if {![regexp {^[1-9][0-9]*$} $units]} {
            fail weights "'$units' is not a unit count of at least 1"
        }
        incr total $units
    }
    if {$total > $unit_limit} {
        fail weights "$total units, more than $unit_limit"
    }
    if {![regexp {^[1-9][0-9]*$} $rows] || $rows % 2 || $rows > $row_limit} {
        fail rows "'$rows' is not an even row count from 2 to $row_limit"
    }
    set odd 0
    foreach units $weights {
        incr odd [expr {$units % 2}]
    }
    if {$odd > 2 * $rows} {
        fail weights "$odd odd unit counts, but $rows rows have only [expr {2 * $rows}] row ends"
    }
    return $total
}

# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

# A slot is one drain stripe between two source stripes, so it holds two
# units of one weight; a spare slot (D) has its drain on the rail. A weight
# with an odd count takes one half slot at a row end, where the outer
# finger becomes a dummy shorted on its drain. Slots are placed in pairs
# mirrored through the array's centre, so a weight whose slot count is even
# has its centroid there. The odd slots left over are paired with spares or
# with each other next to the centre, and the half slots sit at the ends of
# the middle rows, again in mirrored pairs.
proc prim::weights::map {weights rows} {
    variable slot_limit
    check $weights $rows

    # Slots of every weight and the row length
    set full 0
    set pairs {}
    set singles {}
    set index 0
    foreach units $weights {
        set slots [expr {$units / 2}]
        incr full $slots
        lappend pairs [expr {$slots / 2}]
        if {$slots % 2} {
            lappend singles $index
        }
        incr index
    }
    set columns [expr {max(1, ($full + $rows - 1) / $rows)}]
    if {$columns > $slot_limit} {
        fail rows "$rows rows need $columns slots a row, more than $slot_limit"
    }
    set cells [expr {$rows * $columns}]
    set half [expr {$cells / 2}]
    set spares [expr {$cells - $full}]

    # Mirrored pairs of mixed names, then dummy pairs
    # Singles and spares have the same parity, so whichever is left over
    # after pairing them with each other pairs up on its own.
    set mixed {}
    set shared [expr {min([llength $singles], $spares)}]
    foreach index [lrange $singles 0 [expr {$shared - 1}]] {
        lappend mixed [list $index D]
    }
    foreach {first second} [lrange $singles $shared end] {
        lappend mixed [list $first $second]
    }
    set dummy_pairs [expr {($spares - $shared) / 2}]

    # Cells of the first half by distance from the centre
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_col [expr {($columns - 1) / 2.0}]
    set ranked {}
    for {set k 0} {$k < $half} {incr k} {
        set r [expr {$k / $columns}]
        set c [expr {$k % $columns}]
        lappend ranked [list $k [expr {($r - $centre_row) ** 2 + (($c - $centre_col) / 2.0) ** 2}]]
    }
    set ranked [lmap entry [lsort -real -index 1 $ranked] {lindex $entry 0}]
    set inner [lrange $ranked 0 [expr {[llength $mixed] - 1}]]
    set outer [lrange $ranked end-[expr {$dummy_pairs - 1}] end]
    if {$dummy_pairs == 0} {
        set outer {}
    }

    set flat [lrepeat $cells ""]
    foreach k $inner names $mixed {
        lset flat $k [lindex $names 0]
        lset flat [expr {$cells - 1 - $k}] [lindex $names 1]
    }
    foreach k $outer {
        lset flat $k D
        lset flat [expr {$cells - 1 - $k}] D
    }

    # Proportional deal over the rest, in row order
    set open {}
    for {set k 0} {$k < $half} {incr k} {
        if {[lindex $flat $k] eq ""} {
            lappend open $k
        }
    }
    set total [llength $open]
    set placed [lrepeat [llength $weights] 0]
    set step 0
    foreach k $open {
        incr step
        set best -1
        set best_lag 0
        foreach count $pairs done $placed index [lsearch -all $weights *] {
            if {$done >= $count} {
                continue
            }
            set lag [expr {double($step) * $count / $total - $done}]
            if {$best < 0 || $lag > $best_lag + 1e-9} {
                set best $index
                set best_lag $lag
            }
        }
        if {$best < 0} {
            error "weights: internal error, more open slots than pairs"
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lset flat $k $best
        lset flat [expr {$cells - 1 - $k}] $best
    }
    if {$placed ne $pairs} {
        error "weights: internal error, pairs left unplaced"
    }

    # Half slots at the ends of the middle rows
    set ends [lrepeat $rows {"" ""}]
    set positions {}
    for {set j 0} {$j < $rows / 2} {incr j} {
        set upper [expr {$rows / 2 - 1 - $j}]
        set lower [expr {$rows / 2 + $j}]
        lappend positions [list $upper 0] [list $lower 1] [list $upper 1] [list $lower 0]
    }
    set next 0
    set index 0
    foreach units $weights {
        if {$units % 2} {
            lassign [lindex $positions $next] r side
            lset ends $r $side $index
            incr next
        }
        incr index
    }

    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [list [lindex $ends $r 0] \
            [lrange $flat [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] \
            [lindex $ends $r 1]]
    }
    return $grid
}

# -----------------------------------------------------------------------------
# Queries
# -----------------------------------------------------------------------------

# Units of one weight in a map
proc prim::weights::units {grid index} {
    set found 0
    foreach row $grid {
        lassign $row left slots right
        incr found [expr {2 * [llength [lsearch -exact -all $slots $index]]}]
        incr found [expr {($left eq $index) + ($right eq $index)}]
    }
    return $found
}

# Centroid of one weight in finger pitches and rows, taking the finger next
# to each drain stripe; the array's centre is {0 0}.
proc prim::weights::centroid {grid index} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0 1]]
    set sum_x 0.0
    set sum_y 0.0
    set found 0
    set r 0
    foreach row $grid {
        lassign $row left slots right
        set y [expr {$r - ($rows - 1) / 2.0}]
        set c 0
        foreach name $slots {
            if {$name eq $index} {
                set sum_x [expr {$sum_x + 2 * (2 * $c + 1 - $columns)}]
                set sum_y [expr {$sum_y + 2 * $y}]
                incr found 2
            }
            incr c
        }
        foreach name [list $left $right] x [list [expr {-$columns - 0.5}] [expr {$columns + 0.5}]] {
            if {$name eq $index} {
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
                incr found
            }
        }
        incr r
    }
    if {$found == 0} {
        fail index "weight $index is not in the map"
    }
    return [list [expr {$sum_x / $found}] [expr {$sum_y / $found}]]
}
