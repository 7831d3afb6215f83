# =============================================================================
# pattern.tcl    Unit placement patterns for mirrors and pairs
# =============================================================================

namespace eval prim::pattern {
    namespace export mirror_row mirror_grid pair_row centroid count
}

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

proc prim::pattern::fail {name text} {
    return -code error -level 2 -errorcode [list PRIM PARAM $name] "$name: $text"
}

proc prim::pattern::require {params keys} {
    if {[catch {dict size $params}]} {
        fail params "not a dictionary"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail $key missing
        }
    }
}

# Use a regexp rather than string is integer, which also accepts hex, a
# leading plus sign and surrounding blanks.
proc prim::pattern::is_decimal {value} {
    return [regexp {^-?(0|[1-9][0-9]*)$} $value]
}

proc prim::pattern::integer {params key allowed test} {
    set value [dict get $params $key]
    if {![is_decimal $value] || ![expr $test]} {
        fail $key "'$value' is not $allowed"
    }
    return $value
}

proc prim::pattern::ratio {params} {
    set ratio [dict get $params ratio]
    set allowed "a pair {reference output} of integers >= 1"
    if {[catch {llength $ratio} length] || $length != 2} {
        fail ratio "'$ratio' is not $allowed"
    }
    foreach count $ratio {
        if {![is_decimal $count] || $count < 1} {
            fail ratio "'$ratio' is not $allowed"
        }
    }
    return $ratio
}

# -----------------------------------------------------------------------------
# Spreading
# -----------------------------------------------------------------------------

# Even spread, symmetric about the middle
# A tie rounds away from the middle so that both halves round alike. An odd
# count in an even length has no symmetric spread and must be rejected first.
proc prim::pattern::spread {count length} {
    set slots {}
    set denominator [expr {2 * $count}]
    for {set i 0} {$i < $count} {incr i} {
        set numerator [expr {(2 * $i + 1) * $length - $count}]
        set slot      [expr {$numerator / $denominator}]
        set twice     [expr {2 * ($numerator % $denominator)}]
        if {$twice > $denominator
                || ($twice == $denominator && 2 * $slot + 1 > $length - 1)} {
            incr slot
        }
        lappend slots $slot
    }
    return $slots
}

# Row spacings with cost {touching deviation offset}
# Phase is in quarters of a spacing.
proc prim::pattern::choices {cols count phase} {
    set result {}
    set seen   {}
    for {set shift 0} {$shift < $cols} {incr shift} {
        set slots     {}
        set deviation 0
        set offset    0
        for {set j 0} {$j < $count} {incr j} {
            set x [expr {($j * $cols + $shift) / $count}]
            lappend slots $x
            incr deviation [expr {abs(4 * $count * $x + 2 * $count - (4 * $j + $phase) * $cols)}]
            incr offset [expr {(2 * $x + 1 - $cols) ** 2}]
        }
        if {$slots in $seen} {
            continue
        }
        lappend seen $slots
        set touching 0
        foreach x $slots {
            if {$x + 1 in $slots} {
                incr touching
            }
        }
        lappend result [list [list [expr {2 * $touching}] $deviation $offset] $slots]
    }
    return $result
}

proc prim::pattern::stacked {upper lower} {
    set found 0
    foreach x $upper {
        if {$x in $lower} {
            incr found
        }
    }
    return $found
}

proc prim::pattern::add_cost {cost extra} {
    return [lmap a $cost b $extra {expr {$a + $b}}]
}

proc prim::pattern::cheaper {cost best} {
    foreach a $cost b $best {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

# Upper rows, innermost first
# Contacts are counted twice because the lower half repeats them. The mirror
# line of an even row count is the exception, as it is crossed once.
proc prim::pattern::outer_rows {cols rows inner} {
    set paths {}
    set level 0
    foreach spec $rows {
        lassign $spec count phase
        set next {}
        foreach choice [choices $cols $count $phase] {
            lassign $choice cost slots
            if {$level == 0} {
                if {$inner eq "mirror"} {
                    set below [lmap x $slots {expr {$cols - 1 - $x}}]
                    set link  [stacked $slots $below]
                } else {
                    set link  [expr {2 * [stacked $slots $inner]}]
                }
                set best  [add_cost $cost [list $link 0 0]]
                set trail [list $slots]
            } else {
                set best {}
                foreach path $paths {
                    lassign $path path_cost path_trail
                    set total [add_cost $path_cost $cost]
                    set link  [expr {2 * [stacked $slots [lindex $path_trail end]]}]
                    set total [add_cost $total [list $link 0 0]]
                    if {$best eq {} || [cheaper $total $best]} {
                        set best  $total
                        set trail [concat $path_trail [list $slots]]
                    }
                }
            }
            lappend next [list $best $trail]
        }
        set paths $next
        incr level
    }

    # Cheapest path
    set best {}
    foreach path $paths {
        if {$best eq {} || [cheaper [lindex $path 0] [lindex $best 0]]} {
            set best $path
        }
    }
    return [lindex $best 1]
}

proc prim::pattern::fill_row {length slots unit other} {
    set row [lrepeat $length $other]
    foreach slot $slots {
        lset row $slot $unit
    }
    return $row
}

# Sparser net first, R on a tie
proc prim::pattern::minority {reference output} {
    if {$reference <= $output} {
        return [list R O $reference]
    }
    return [list O R $output]
}

# -----------------------------------------------------------------------------
# Mirror patterns
# -----------------------------------------------------------------------------

proc prim::pattern::mirror_row {params} {
    require $params {ratio dummies}
    lassign [ratio $params] reference output
    set dummies [integer $params dummies "an integer >= 0" {$value >= 0}]
    if {$reference % 2 && $output % 2} {
        fail ratio "both counts of {$reference $output} are odd and no one-row common centroid exists"
    }

    set length [expr {$reference + $output}]
    lassign [minority $reference $output] unit other count
    set row  [fill_row $length [spread $count $length] $unit $other]
    set ends [lrepeat $dummies D]
    return [list [concat $ends $row $ends]]
}

proc prim::pattern::mirror_grid {params} {
    require $params {ratio rows dummies}
    lassign [ratio $params] reference output
    set rows  [integer $params rows "an integer >= 1" {$value >= 1}]
    set ring  [integer $params dummies "an integer >= 0" {$value >= 0}]
    set total [expr {$reference + $output}]
    if {$total % $rows} {
        fail rows "$rows does not divide the $total units of ratio {$reference $output}"
    }
    set cols [expr {$total / $rows}]
    if {($reference % 2 || $output % 2) && !($rows % 2 && $cols % 2)} {
        fail ratio "an odd count in {$reference $output} needs an odd number of rows and columns, not $rows x $cols"
    }

    lassign [minority $reference $output] unit other count

    # Units per row
    set per_row [lrepeat $rows 0]
    foreach slot [spread $count $total] {
        set r [expr {$slot / $cols}]
        lset per_row $r [expr {[lindex $per_row $r] + 1}]
    }

    # Middle row
    set grid [lrepeat $rows {}]
    set half [expr {$rows / 2}]
    if {$rows % 2} {
        set inner [spread [lindex $per_row $half] $cols]
        lset grid $half [fill_row $cols $inner $unit $other]
    } else {
        set inner "mirror"
    }

    # Outer rows, point-mirrored
    # The ideal phase steps by half a spacing per row away from the middle,
    # which gives a checkerboard when both nets have the same count.
    set specs {}
    for {set r [expr {$half - 1}]} {$r >= 0} {incr r -1} {
        lappend specs [list [lindex $per_row $r] [expr {($rows + 1 - 2 * $r) % 4}]]
    }
    set r $half
    foreach slots [outer_rows $cols $specs $inner] {
        incr r -1
        set row [fill_row $cols $slots $unit $other]
        lset grid $r $row
        lset grid [expr {$rows - 1 - $r}] [lreverse $row]
    }

    # Dummy ring
    set edge   [lrepeat $ring D]
    set border [lrepeat $ring [lrepeat [expr {$cols + 2 * $ring}] D]]
    set result $border
    foreach row $grid {
        lappend result [concat $edge $row $edge]
    }
    return [concat $result $border]
}

# -----------------------------------------------------------------------------
# Pair patterns
# -----------------------------------------------------------------------------

proc prim::pattern::pair_row {params} {
    require $params {units dummies tail}
    set even    "an even integer >= 2"
    set units   [integer $params units $even {$value >= 2 && $value % 2 == 0}]
    set dummies [integer $params dummies "an integer >= 0" {$value >= 0}]
    set tail    [integer $params tail "0 or 1" {$value == 0 || $value == 1}]
    set tail_units 0
    if {$tail} {
        require $params tail_units
        set tail_units [integer $params tail_units $even {$value >= 2 && $value % 2 == 0}]
    }

    # Row assembly
    set ends  [lrepeat $dummies D]
    set tails [lrepeat [expr {$tail_units / 2}] T]
    set pair  {}
    for {set i 0} {$i < $units / 2} {incr i} {
        lappend pair A B B A
    }
    return [list [concat $ends $tails $pair $tails $ends]]
}

# -----------------------------------------------------------------------------
# Grid queries
# -----------------------------------------------------------------------------

proc prim::pattern::centroid {grid name} {
    set found 0
    set sum_x 0
    set sum_y 0
    set y     0
    foreach row $grid {
        foreach x [lsearch -exact -all $row $name] {
            incr found
            incr sum_x $x
            incr sum_y $y
        }
        incr y
    }
    if {$found == 0} {
        fail name "not in grid"
    }
    return [list [expr {double($sum_x) / $found}] [expr {double($sum_y) / $found}]]
}

proc prim::pattern::count {grid name} {
    set found 0
    foreach row $grid {
        incr found [llength [lsearch -exact -all $row $name]]
    }
    return $found
}
