# =============================================================================
# weights.tcl    Placement map of weighted current arrays
# =============================================================================

namespace eval prim::weights {
    variable weight_limit 32
    variable unit_limit   4096
    variable row_limit    32
    variable slot_limit   128
    variable stage_limit  4
    variable keys         {units stacked gates}
    variable deals        {spread grouped}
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

# Weights of a current array in their full form. Each weight is a unit
# count, or a dictionary {units N ?stacked 0|1? ?gates {NET ...}?}. A
# stacked weight has N units in series over N more (MT over MU), so it
# carries half the current of N plain units; N must be even. gates names
# the switches in series from the weight's drain to the output, nearest
# the drain first, by the net of each switch's gate; the default is one
# switch on f<k>, k being the weight's place in the list. Returns a list
# of {units stacked gates} dictionaries.
proc prim::weights::records {weights} {
    variable weight_limit
    variable unit_limit
    variable stage_limit
    variable keys
    if {[catch {llength $weights} count] || $count < 1 || $count > $weight_limit} {
        fail weights "'$weights' is not a list of 1 to $weight_limit weights"
    }
    set records {}
    set total 0
    set k 0
    foreach weight $weights {
        if {[llength $weight] == 1} {
            set record [dict create units $weight]
        } elseif {[catch {dict size $weight}]} {
            fail weights "weight $k, '$weight', is neither a unit count nor a dictionary"
        } else {
            set record $weight
            dict for {key value} $record {
                if {$key ni $keys} {
                    fail weights "weight $k has the unknown key '$key' ([join $keys {, }])"
                }
            }
            if {![dict exists $record units]} {
                fail weights "weight $k has no units"
            }
        }
        set record [dict merge [dict create units "" stacked 0 gates f$k] $record]
        set units [dict get $record units]
        if {![regexp {^[1-9][0-9]*$} $units]} {
            fail weights "'$units' is not a unit count of at least 1"
        }
        set stacked [dict get $record stacked]
        if {$stacked ni {0 1}} {
            fail weights "weight $k: stacked is '$stacked', not 0 or 1"
        }
        if {$stacked && $units % 2} {
            fail weights "weight $k is stacked with $units units; a stacked slot holds two, so the count must be even"
        }
        set gates [dict get $record gates]
        if {[catch {llength $gates} stages] || $stages < 1 || $stages > $stage_limit} {
            fail weights "weight $k: gates '$gates' is not a list of 1 to $stage_limit switch gate nets"
        }
        foreach net $gates {
            if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
                fail weights "weight $k: gate net '$net' is not a lower-case name"
            }
            if {$net in {out gate vss} || [regexp {^(d[0-9]+|u[0-9]+|s[0-9]+_[0-9]+)$} $net]} {
                fail weights "weight $k: gate net '$net' is a net of the array itself"
            }
        }
        incr total [expr {$stacked ? 2 * $units : $units}]
        lappend records [dict create units $units stacked $stacked gates $gates]
        incr k
    }
    if {$total > $unit_limit} {
        fail weights "$total units, more than $unit_limit"
    }
    return $records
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
# the middle rows, again in mirrored pairs. DEAL spread hands out the other
# pairs in proportion, so every weight spreads over the whole array;
# grouped gives each weight one run of cells in row order, which keeps the
# drains of a row, and so its tracks, to a few weights.
proc prim::weights::map {weights rows {least 1} {deal spread}} {
    variable slot_limit
    variable deals
    check $weights $rows
    if {$deal ni $deals} {
        fail deal "'$deal' is not one of [join $deals {, }]"
    }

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
    set columns [expr {max(1, $least, ($full + $rows - 1) / $rows)}]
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

    # Deal over the rest, in row order
    set open {}
    for {set k 0} {$k < $half} {incr k} {
        if {[lindex $flat $k] eq ""} {
            lappend open $k
        }
    }
    set total [llength $open]
    set placed [lrepeat [llength $weights] 0]
    if {$deal eq "grouped"} {
        # each weight's pairs in one run, so that a row holds few drains
        set next 0
        set index 0
        foreach count $pairs {
            foreach k [lrange $open $next [expr {$next + $count - 1}]] {
                lset flat $k $index
                lset flat [expr {$cells - 1 - $k}] $index
            }
            lset placed $index $count
            incr next $count
            incr index
        }
        set open {}
    }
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

# Map of weights in their full form. A stacked slot is four fingers with
# stripes vss, u, d, u, vss, so stacked and plain slots cannot share a
# column: the source stripes run through every row as metal1 columns. The
# plain and the stacked weights are therefore mapped apart, each mirrored
# through its own centre, and the stacked columns are set in the middle of
# the plain ones. When both column counts are odd, the plain map takes one
# column more, so that both centres fall on the array's centre. Returns
# {grid GRID kinds KINDS}: GRID as map gives it for DEAL, with the weights' own
# indices, and KINDS the kind of every column, plain or stacked.
proc prim::weights::arrange {records rows {deal spread}} {
    set plain {}
    set stacked {}
    set index 0
    foreach record $records {
        if {[dict get $record stacked]} {
            lappend stacked $index
        } else {
            lappend plain $index
        }
        incr index
    }

    set stacked_grid {}
    set stacked_columns 0
    if {[llength $stacked]} {
        set stacked_grid [map [lmap k $stacked {dict get [lindex $records $k] units}] $rows 1 $deal]
        set stacked_columns [llength [lindex $stacked_grid 0 1]]
    }
    set plain_grid {}
    set plain_columns 0
    if {[llength $plain]} {
        set counts [lmap k $plain {dict get [lindex $records $k] units}]
        set full 0
        foreach units $counts {
            incr full [expr {$units / 2}]
        }
        check $counts $rows
        set least [expr {max(1, ($full + $rows - 1) / $rows)}]
        if {$least % 2 && $stacked_columns % 2} {
            incr least
        }
        set plain_grid [map $counts $rows $least $deal]
        set plain_columns [llength [lindex $plain_grid 0 1]]
    }

    # Column order: plain halves either side of the stacked columns; an odd
    # plain column sits in the centre with the stacked columns split round it.
    set order {}
    set half [expr {$plain_columns / 2}]
    set split [expr {$stacked_columns / 2}]
    if {$plain_columns % 2 == 0} {
        for {set c 0} {$c < $half} {incr c} {lappend order [list plain $c]}
        for {set c 0} {$c < $stacked_columns} {incr c} {lappend order [list stacked $c]}
        for {set c $half} {$c < $plain_columns} {incr c} {lappend order [list plain $c]}
    } else {
        for {set c 0} {$c < $half} {incr c} {lappend order [list plain $c]}
        for {set c 0} {$c < $split} {incr c} {lappend order [list stacked $c]}
        lappend order [list plain $half]
        for {set c $split} {$c < $stacked_columns} {incr c} {lappend order [list stacked $c]}
        for {set c [expr {$half + 1}]} {$c < $plain_columns} {incr c} {lappend order [list plain $c]}
    }

    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set left ""
        set right ""
        if {[llength $plain]} {
            lassign [lindex $plain_grid $r] left - right
            if {$left ne ""} {
                set left [lindex $plain $left]
            }
            if {$right ne ""} {
                set right [lindex $plain $right]
            }
        }
        set slots {}
        foreach entry $order {
            lassign $entry kind c
            if {$kind eq "plain"} {
                set name [lindex $plain_grid $r 1 $c]
                set indices $plain
            } else {
                set name [lindex $stacked_grid $r 1 $c]
                set indices $stacked
            }
            lappend slots [expr {$name eq "D" ? "D" : [lindex $indices $name]}]
        }
        lappend grid [list $left $slots $right]
    }
    return [dict create grid $grid kinds [lmap entry $order {lindex $entry 0}]]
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
# to each drain stripe; the array's centre is {0 0}. KINDS gives the kind
# of every column (plain, two fingers, or stacked, four), all plain if
# empty; a slot of either kind counts two units at its drain stripe.
proc prim::weights::centroid {grid index {kinds {}}} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0 1]]
    if {$kinds eq ""} {
        set kinds [lrepeat $columns plain]
    }
    set width 0
    set centres {}
    foreach kind $kinds {
        set fingers [expr {$kind eq "stacked" ? 4 : 2}]
        lappend centres [expr {$width + $fingers / 2.0}]
        incr width $fingers
    }
    set middle [expr {$width / 2.0}]
    set sum_x 0.0
    set sum_y 0.0
    set found 0
    set r 0
    foreach row $grid {
        lassign $row left slots right
        set y [expr {$r - ($rows - 1) / 2.0}]
        foreach name $slots centre $centres {
            if {$name eq $index} {
                set sum_x [expr {$sum_x + 2 * ($centre - $middle)}]
                set sum_y [expr {$sum_y + 2 * $y}]
                incr found 2
            }
        }
        foreach name [list $left $right] x [list [expr {-$middle - 0.5}] [expr {$middle + 0.5}]] {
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
