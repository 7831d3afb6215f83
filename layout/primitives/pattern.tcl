# =============================================================================
# pattern.tcl    Unit placement patterns for mirrors, pairs and capacitors
# =============================================================================

namespace eval prim::pattern {
    namespace export mirror_row mirror_grid pair_row capacitor_map capacitor_names \
        centroid count

    # Capacitor letters; D is left out because it names the dummies.
    variable letters {A B C E F G H J}
    variable unit_limit 128
    variable cell_limit 256
    variable row_limit  16
    variable passes     12
    variable balance    2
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
# Capacitor maps
# -----------------------------------------------------------------------------

# One record {name count top bottom capacitor} a unit name. With both = 1 the
# upper-case half has its top plate on top and the lower-case half on bottom.
proc prim::pattern::capacitor_names {params} {
    variable letters
    variable unit_limit
    require $params caps
    set caps [dict get $params caps]
    if {[catch {llength $caps} length]} {
        fail caps "'$caps' is not a list of capacitors"
    }
    if {$length < 1 || $length > [llength $letters]} {
        fail caps "$length capacitors, expected 1 to [llength $letters]"
    }

    set records {}
    set joined  {}
    set index   0
    foreach cap $caps {
        incr index
        if {[catch {dict size $cap}]} {
            fail caps "capacitor $index is not a dictionary"
        }
        foreach key [dict keys $cap] {
            if {$key ni {top bottom units both}} {
                fail caps "capacitor $index has an unknown key '$key'"
            }
        }
        foreach key {top bottom units} {
            if {![dict exists $cap $key]} {
                fail caps "capacitor $index has no $key"
            }
        }
        set top    [dict get $cap top]
        set bottom [dict get $cap bottom]
        foreach net [list $top $bottom] {
            if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
                fail caps "capacitor $index: '$net' is not a net name"
            }
        }
        if {$top eq $bottom} {
            fail caps "capacitor $index has both plates on $top"
        }
        set pair [lsort [list $top $bottom]]
        set other [lsearch -exact $joined $pair]
        if {$other >= 0} {
            fail caps "capacitors [expr {$other + 1}] and $index join the same two nets"
        }
        lappend joined $pair

        set units [dict get $cap units]
        if {![is_decimal $units] || $units < 1 || $units > $unit_limit} {
            fail caps "capacitor $index: units '$units' is not an integer from 1 to $unit_limit"
        }
        set both 0
        if {[dict exists $cap both]} {
            set both [dict get $cap both]
            if {$both ni {0 1}} {
                fail caps "capacitor $index: both '$both' is not 0 or 1"
            }
        }

        set letter [lindex $letters [expr {$index - 1}]]
        if {$both} {
            if {$units % 2} {
                fail caps "capacitor $index is turned both ways, which needs an even unit count, not $units"
            }
            set half [expr {$units / 2}]
            lappend records [list $letter $half $top $bottom $index] \
                [list [string tolower $letter] $half $bottom $top $index]
        } else {
            lappend records [list $letter $units $top $bottom $index]
        }
    }
    return $records
}

# Weight of two neighbouring unit names: the same name, then two names whose
# plates share a net, which couple through the gap between them.
proc prim::pattern::affinity {records} {
    set weights [dict create]
    foreach a $records {
        lassign $a name_a - top_a bottom_a
        foreach b $records {
            lassign $b name_b - top_b bottom_b
            if {$name_a eq $name_b} {
                dict set weights $name_a,$name_b {4 1}
            } elseif {$top_a in [list $top_b $bottom_b] || $bottom_a in [list $top_b $bottom_b]} {
                dict set weights $name_a,$name_b {2 0}
            }
        }
    }
    dict set weights D,D {4 1}
    return $weights
}

# Side and corner neighbours of every cell of a rows x cols grid
proc prim::pattern::neighbours {rows cols} {
    set result {}
    for {set k 0} {$k < $rows * $cols} {incr k} {
        set r [expr {$k / $cols}]
        set c [expr {$k % $cols}]
        set sides {}
        set corners {}
        foreach {dr dc} {-1 0 1 0 0 -1 0 1} {
            set rr [expr {$r + $dr}]
            set cc [expr {$c + $dc}]
            if {$rr >= 0 && $rr < $rows && $cc >= 0 && $cc < $cols} {
                lappend sides [expr {$rr * $cols + $cc}]
            }
        }
        foreach {dr dc} {-1 -1 -1 1 1 -1 1 1} {
            set rr [expr {$r + $dr}]
            set cc [expr {$c + $dc}]
            if {$rr >= 0 && $rr < $rows && $cc >= 0 && $cc < $cols} {
                lappend corners [expr {$rr * $cols + $cc}]
            }
        }
        lappend result [list $sides $corners]
    }
    return $result
}

# Weighted count of like neighbours around the given cells, each pair once.
# Corner neighbours count only when corners is 1.
proc prim::pattern::local_cost {cells flat around weights {corners 1}} {
    set seen [dict create]
    set cost 0
    foreach k $cells {
        set name [lindex $flat $k]
        if {$name eq ""} {
            continue
        }
        lassign [lindex $around $k] side_cells corner_cells
        if {!$corners} {
            set corner_cells {}
        }
        foreach kind {0 1} list [list $side_cells $corner_cells] {
            foreach j $list {
                set other [lindex $flat $j]
                if {$other eq "" || [dict exists $seen $k,$j] || [dict exists $seen $j,$k]} {
                    continue
                }
                dict set seen $k,$j 1
                if {[dict exists $weights $name,$other]} {
                    incr cost [lindex [dict get $weights $name,$other] $kind]
                }
            }
        }
    }
    return $cost
}

# Orientation imbalance along the edges: for every capacitor turned both
# ways, the difference between its two halves' counts in the first column
# and in the last row. Those units show one side to the dummies, and the
# last column and first row repeat them in mirror image.
proc prim::pattern::edge_imbalance {flat rows cols turned} {
    set counts [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        dict incr counts column,[lindex $flat [expr {$r * $cols}]]
    }
    for {set c 0} {$c < $cols} {incr c} {
        dict incr counts row,[lindex $flat [expr {($rows - 1) * $cols + $c}]]
    }
    set total 0
    foreach line {column row} {
        foreach name $turned {
            set upper [expr {[dict exists $counts $line,$name] ? [dict get $counts $line,$name] : 0}]
            set lower $line,[string tolower $name]
            set lower [expr {[dict exists $counts $lower] ? [dict get $counts $lower] : 0}]
            incr total [expr {abs($upper - $lower)}]
        }
    }
    return $total
}

# Odd-count names paired with a later name of the same count, and the
# names left without a partner
proc prim::pattern::odd_pairs {records} {
    set pairs {}
    set single {}
    foreach record $records {
        lassign $record name count
        if {$count % 2 == 0} {
            continue
        }
        set partner [lsearch -exact -index 1 $single $count]
        if {$partner >= 0} {
            lappend pairs [list [lindex $single $partner 0] $name]
            set single [lreplace $single $partner $partner]
        } else {
            lappend single [list $name $count]
        }
    }
    return [list $pairs [lmap entry $single {lindex $entry 0}]]
}

# First-half cells of the mirror pairs nearest the centre, the centre cell
# itself left out
proc prim::pattern::central_pairs {rows cols number} {
    set middle_x [expr {($cols - 1) / 2.0}]
    set middle_y [expr {($rows - 1) / 2.0}]
    set cells [expr {$rows * $cols}]
    set ranked {}
    for {set k 0} {$k < $cells / 2} {incr k} {
        set dx [expr {$k % $cols - $middle_x}]
        set dy [expr {$k / $cols - $middle_y}]
        lappend ranked [list $k [expr {$dx * $dx + $dy * $dy}]]
    }
    set ranked [lsort -real -index 1 [lsort -integer -index 0 $ranked]]
    return [lmap entry [lrange $ranked 0 [expr {$number - 1}]] {lindex $entry 0}]
}

# Point-symmetric placement of capacitor units
# Each cell of the first half and its mirror image take one name, so every
# centroid lies at the centre. Two names of the same odd count are the
# exception: their odd units take a mirror pair of cells next to the centre,
# one each, so that their centroids lie on either side of it, point-mirrored
# into each other. A name left with an odd count takes the centre cell.
# Names are dealt out in proportion along the first half, each pick avoiding
# like side neighbours, and then swapped pairwise while that lowers the
# weighted count of like side and corner neighbours plus the edge imbalance.
# The deal ignores corners, because a corner next to an odd centre would
# otherwise push the other names into the corners.
proc prim::pattern::capacitor_map {params} {
    variable cell_limit
    variable row_limit
    variable passes
    variable balance
    require $params {caps rows dummy}
    set records [capacitor_names $params]
    set dummy [dict get $params dummy]
    if {$dummy ni {unit strip}} {
        fail dummy "'$dummy' is not unit or strip"
    }

    # Counts, odd pairs and the centre cell
    set total 0
    foreach record $records {
        incr total [lindex $record 1]
    }
    lassign [odd_pairs $records] pairs odd
    if {[llength $odd] > 1} {
        fail caps "unit names [join $odd {, }] have odd counts that no other name matches, and only one can take the centre"
    }
    if {$total > $cell_limit} {
        fail caps "$total units, more than $cell_limit"
    }
    set high [expr {min($row_limit, $total)}]
    set rows [integer $params rows "an integer from 1 to $high" "\$value >= 1 && \$value <= $high"]
    set cols [expr {($total + $rows - 1) / $rows}]
    if {[llength $odd]} {
        if {$rows % 2 == 0} {
            fail rows "the odd count of [lindex $odd 0] needs a centre cell, which $rows rows do not have"
        }
        if {$cols % 2 == 0} {
            incr cols
        }
    }
    set cells [expr {$rows * $cols}]
    set spare [expr {$cells - $total}]
    set half  [expr {$cells / 2}]

    # Names with their counts in the first half
    set pool {}
    foreach record $records {
        lassign $record name count
        if {$count >= 2} {
            lappend pool $name [expr {$count / 2}]
        }
    }
    if {$spare >= 2} {
        lappend pool D [expr {$spare / 2}]
    }
    set flat [lrepeat $cells ""]
    if {$cells % 2} {
        lset flat $half [expr {[llength $odd] ? [lindex $odd 0] : "D"}]
    }
    set pinned [dict create]
    foreach k [central_pairs $rows $cols [llength $pairs]] pair $pairs {
        lassign $pair first second
        lset flat $k $first
        lset flat [expr {$cells - 1 - $k}] $second
        dict set pinned $k 1
    }

    set weights [affinity $records]
    set around  [neighbours $rows $cols]

    # Proportional deal
    set placed [dict create]
    foreach {name count} $pool {
        dict set placed $name 0
    }
    for {set k 0} {$k < $half} {incr k} {
        if {[dict exists $pinned $k]} {
            continue
        }
        set mirror [expr {$cells - 1 - $k}]
        set best {}
        foreach {name count} $pool {
            set done [dict get $placed $name]
            if {$done >= $count} {
                continue
            }
            lset flat $k $name
            lset flat $mirror $name
            set cost [local_cost [list $k $mirror] $flat $around $weights 0]
            lset flat $k ""
            lset flat $mirror ""
            set lag [expr {double($k + 1) * $count / $half - $done}]
            if {$best eq {} || $cost < [lindex $best 1]
                    || ($cost == [lindex $best 1] && $lag > [lindex $best 2] + 1e-9)} {
                set best [list $name $cost $lag]
            }
        }
        set name [lindex $best 0]
        lset flat $k $name
        lset flat $mirror $name
        dict incr placed $name
    }

    # Pairwise swaps
    set turned {}
    foreach record $records {
        set name [lindex $record 0]
        if {[string is lower $name]} {
            lappend turned [string toupper $name]
        }
    }
    set edge [dict create]
    for {set k 0} {$k < $cells} {incr k} {
        if {$k % $cols == 0 || $k / $cols == $rows - 1 || $k % $cols == $cols - 1 || $k / $cols == 0} {
            dict set edge $k 1
        }
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set improved 0
        for {set i 0} {$i < $half} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $half} {incr j} {
                set a [lindex $flat $i]
                set b [lindex $flat $j]
                if {$a eq $b || [dict exists $pinned $i] || [dict exists $pinned $j]} {
                    continue
                }
                set touched [list $i $j [expr {$cells - 1 - $i}] [expr {$cells - 1 - $j}]]
                set border [expr {[dict exists $edge $i] || [dict exists $edge $j]}]
                set before [local_cost $touched $flat $around $weights]
                if {$border} {
                    incr before [expr {$balance * [edge_imbalance $flat $rows $cols $turned]}]
                }
                foreach {k name} [list $i $b $j $a] {
                    lset flat $k $name
                    lset flat [expr {$cells - 1 - $k}] $name
                }
                set after [local_cost $touched $flat $around $weights]
                if {$border} {
                    incr after [expr {$balance * [edge_imbalance $flat $rows $cols $turned]}]
                }
                if {$after < $before} {
                    set improved 1
                } else {
                    foreach {k name} [list $i $a $j $b] {
                        lset flat $k $name
                        lset flat [expr {$cells - 1 - $k}] $name
                    }
                }
            }
        }
        if {!$improved} {
            break
        }
    }

    # Rows and the dummy ring
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $flat [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]]
    }
    if {$dummy eq "strip"} {
        return $grid
    }
    set border [lrepeat [expr {$cols + 2}] D]
    set result [list $border]
    foreach row $grid {
        lappend result [concat D $row D]
    }
    lappend result $border
    return $result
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
