# =============================================================================
# pattern.test    Tests for unit placement patterns
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. layout primitives pattern.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc mirror_row {ratio dummies} {
    prim::pattern::mirror_row [dict create ratio $ratio dummies $dummies]
}

proc mirror_grid {ratio rows dummies} {
    prim::pattern::mirror_grid [dict create ratio $ratio rows $rows dummies $dummies]
}

proc pair_row {units dummies tail {tail_units ""}} {
    set params [dict create units $units dummies $dummies tail $tail]
    if {$tail_units ne ""} {
        dict set params tail_units $tail_units
    }
    prim::pattern::pair_row $params
}

# Grid with a ring of the given width removed
proc active {grid width} {
    set last [expr {[llength $grid] - 1 - $width}]
    lmap row [lrange $grid $width $last] {
        lrange $row $width [expr {[llength $row] - 1 - $width}]
    }
}

# Mean position of the active area in grid coordinates
proc area_centre {grid width} {
    set rows [expr {[llength $grid] - 2 * $width}]
    set cols [expr {[llength [lindex $grid 0]] - 2 * $width}]
    set sum_x 0
    set sum_y 0
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            incr sum_x [expr {$x + $width}]
            incr sum_y [expr {$y + $width}]
        }
    }
    set cells [expr {$rows * $cols}]
    list [expr {double($sum_x) / $cells}] [expr {double($sum_y) / $cells}]
}

proc near {a b} {
    foreach u $a v $b {
        if {abs($u - $v) > 1e-9} {
            return 0
        }
    }
    return 1
}

proc rectangular {grid} {
    set width [llength [lindex $grid 0]]
    foreach row $grid {
        if {[llength $row] != $width} {
            return 0
        }
    }
    return 1
}

# Ring positions without D and inner positions with D
proc ring_faults {grid width} {
    set faults {}
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set on_ring [expr {$y < $width || $y >= $rows - $width
                || $x < $width || $x >= $cols - $width}]
            set dummy [expr {[lindex $grid $y $x] eq "D"}]
            if {$on_ring != $dummy} {
                lappend faults [list $y $x]
            }
        }
    }
    return $faults
}

proc point_symmetric {grid} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set twin [lindex $grid [expr {$rows - 1 - $y}] [expr {$cols - 1 - $x}]]
            if {[lindex $grid $y $x] ne $twin} {
                return 0
            }
        }
    }
    return 1
}

# Longest run of one unit name along a row
proc longest_run {row name} {
    set longest 0
    set run 0
    foreach unit $row {
        set run [expr {$unit eq $name ? $run + 1 : 0}]
        set longest [expr {max($longest, $run)}]
    }
    return $longest
}

# Mirror grid faults
proc mirror_faults {grid ratio width} {
    lassign $ratio reference output
    set faults {}
    if {![rectangular $grid]} {
        return [list "not rectangular"]
    }
    if {[llength [ring_faults $grid $width]]} {
        lappend faults "dummy ring"
    }
    set inside [active $grid $width]
    if {![point_symmetric $inside]} {
        lappend faults "not point-symmetric"
    }
    if {[prim::pattern::count $grid R] != $reference} {
        lappend faults "R count"
    }
    if {[prim::pattern::count $grid O] != $output} {
        lappend faults "O count"
    }
    set centre [area_centre $grid $width]
    foreach name {R O} {
        if {![near [prim::pattern::centroid $grid $name] $centre]} {
            lappend faults "$name centroid"
        }
    }
    return $faults
}

proc failure {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

# -----------------------------------------------------------------------------
# mirror_row
# -----------------------------------------------------------------------------

test mirror_row-1.1 {ratio 1:4 puts the reference in the centre} -body {
    mirror_row {1 4} 0
} -result {{O O R O O}}

test mirror_row-1.2 {ratio 2:3 alternates} -body {
    mirror_row {2 3} 0
} -result {{O R O R O}}

test mirror_row-1.3 {ratio 2:2 is a palindrome of two pairs} -body {
    expr {[mirror_row {2 2} 0] in {{{R O O R}} {{O R R O}}}}
} -result 1

test mirror_row-1.4 {ratio 4:4 alternates without runs of three} -body {
    set row [lindex [mirror_row {4 4} 0] 0]
    list [expr {max([longest_run $row R], [longest_run $row O]) <= 2}] \
        [prim::pattern::count [list $row] R] [expr {$row eq [lreverse $row]}]
} -result {1 4 1}

test mirror_row-1.5 {ratio 2:6 keeps the reference units apart} -body {
    set row [lindex [mirror_row {2 6} 0] 0]
    list [longest_run $row R] [lsearch -all $row R]
} -result {1 {1 6}}

test mirror_row-1.6 {dummies sit at both ends} -body {
    mirror_row {1 4} 2
} -result {{D D O O R O O D D}}

test mirror_row-1.7 {the larger reference count also spreads} -body {
    mirror_row {4 1} 0
} -result {{R R O R R}}

test mirror_row-2.1 {palindrome, counts, centroids and ends over many ratios} -body {
    set faults {}
    foreach ratio {{1 4} {2 3} {2 2} {4 4} {2 6} {1 8} {3 6} {6 2} {4 1} {1 2} {5 2} {2 10} {7 4}} {
        foreach dummies {0 1 3} {
            set grid [mirror_row $ratio $dummies]
            set row  [lindex $grid 0]
            set total [expr {[lindex $ratio 0] + [lindex $ratio 1]}]
            if {[llength $grid] != 1 || [llength $row] != $total + 2 * $dummies} {
                lappend faults "$ratio/$dummies size"
                continue
            }
            if {$row ne [lreverse $row]} {
                lappend faults "$ratio/$dummies not a palindrome"
            }
            set ends [lrepeat $dummies D]
            if {[lrange $row 0 $dummies-1] ne $ends
                    || [lrange $row end-[expr {$dummies - 1}] end] ne $ends} {
                lappend faults "$ratio/$dummies ends"
            }
            if {[prim::pattern::count $grid D] != 2 * $dummies} {
                lappend faults "$ratio/$dummies dummy count"
            }
            foreach name {R O} expected $ratio {
                if {[prim::pattern::count $grid $name] != $expected} {
                    lappend faults "$ratio/$dummies $name count"
                }
            }
            set centre [list [expr {$dummies + ($total - 1) / 2.0}] 0.0]
            foreach name {R O} {
                if {![near [prim::pattern::centroid $grid $name] $centre]} {
                    lappend faults "$ratio/$dummies $name centroid"
                }
            }
        }
    }
    set faults
} -result {}

test mirror_row-2.2 {the sparser net never has two units side by side} -body {
    set faults {}
    foreach ratio {{1 4} {2 3} {2 6} {1 8} {3 6} {2 10} {4 6} {6 2} {3 4}} {
        lassign $ratio reference output
        set sparse [expr {$reference <= $output ? "R" : "O"}]
        set row [lindex [mirror_row $ratio 0] 0]
        if {[longest_run $row $sparse] > 1} {
            lappend faults $ratio
        }
    }
    set faults
} -result {}

# -----------------------------------------------------------------------------
# mirror_grid
# -----------------------------------------------------------------------------

test mirror_grid-1.1 {ratio 2:6 in two rows with a ring} -body {
    mirror_grid {2 6} 2 1
} -result {{D D D D D D} {D O O R O D} {D O R O O D} {D D D D D D}}

test mirror_grid-1.2 {ratio 1:8 in three rows puts the reference in the centre} -body {
    mirror_grid {1 8} 3 1
} -result {{D D D D D} {D O O O D} {D O R O D} {D O O O D} {D D D D D}}

test mirror_grid-1.3 {ratio 3:6 in three rows places one reference per row and column} -body {
    set grid [mirror_grid {3 6} 3 0]
    set rows {}
    set cols {}
    for {set i 0} {$i < 3} {incr i} {
        lappend rows [prim::pattern::count [list [lindex $grid $i]] R]
        lappend cols [prim::pattern::count [lmap row $grid {lindex $row $i}] R]
    }
    list $rows $cols [mirror_faults $grid {3 6} 0]
} -result {{1 1 1} {1 1 1} {}}

test mirror_grid-1.4 {ratio 2:2 in two rows is a checkerboard} -body {
    mirror_grid {2 2} 2 0
} -result {{O R} {R O}}

test mirror_grid-1.5 {ratio 4:4 in two rows is a checkerboard} -body {
    set grid [mirror_grid {4 4} 2 0]
    set faults {}
    for {set y 0} {$y < 2} {incr y} {
        for {set x 0} {$x < 4} {incr x} {
            if {[lindex $grid $y $x] eq [lindex $grid [expr {1 - $y}] $x]} {
                lappend faults [list $y $x]
            }
        }
    }
    list $faults [longest_run [lindex $grid 0] R] [mirror_faults $grid {4 4} 0]
} -result {{} 1 {}}

test mirror_grid-1.6 {one row matches mirror_row} -body {
    expr {[mirror_grid {2 6} 1 0] eq [mirror_row {2 6} 0]}
} -result 1

test mirror_grid-1.7 {ratio 2:6 spreads the reference over both rows} -body {
    set grid [mirror_grid {2 6} 2 0]
    list [prim::pattern::count [lrange $grid 0 0] R] [prim::pattern::count [lrange $grid 1 1] R]
} -result {1 1}

test mirror_grid-1.8 {a ring of width two covers every edge position} -body {
    set grid [mirror_grid {2 6} 2 2]
    list [llength $grid] [llength [lindex $grid 0]] [ring_faults $grid 2] [prim::pattern::count $grid D]
} -result {6 8 {} 40}

test mirror_grid-2.1 {symmetry, counts, centroids and ring over many shapes} -body {
    set faults {}
    foreach {ratio rows} {
        {2 6} 2   {1 8} 3   {3 6} 3   {2 2} 2   {2 2} 1   {4 4} 2
        {4 4} 4   {1 4} 1   {2 3} 1   {2 3} 5   {6 6} 3   {6 6} 4
        {8 8} 4   {2 10} 3  {4 12} 4  {3 12} 3  {5 20} 5  {2 14} 2
        {12 12} 4 {6 2} 2   {9 6} 3   {4 8} 3   {1 24} 5  {8 1} 3
    } {
        foreach dummies {0 1 2} {
            set grid [mirror_grid $ratio $rows $dummies]
            set total [expr {[lindex $ratio 0] + [lindex $ratio 1]}]
            set cols [expr {$total / $rows}]
            if {[llength $grid] != $rows + 2 * $dummies
                    || [llength [lindex $grid 0]] != $cols + 2 * $dummies} {
                lappend faults "$ratio/$rows/$dummies size"
                continue
            }
            foreach fault [mirror_faults $grid $ratio $dummies] {
                lappend faults "$ratio/$rows/$dummies $fault"
            }
        }
    }
    set faults
} -result {}

test mirror_grid-2.2 {rows differ by at most one unit of the sparser net} -body {
    set faults {}
    foreach {ratio rows} {{2 6} 2 {3 6} 3 {4 12} 4 {2 10} 3 {5 20} 5 {12 12} 4 {6 6} 4} {
        lassign $ratio reference output
        set sparse [expr {$reference <= $output ? "R" : "O"}]
        set counts [lmap row [mirror_grid $ratio $rows 0] {
            prim::pattern::count [list $row] $sparse
        }]
        if {[tcl::mathfunc::max {*}$counts] - [tcl::mathfunc::min {*}$counts] > 1} {
            lappend faults "$ratio/$rows $counts"
        }
    }
    set faults
} -result {}

# -----------------------------------------------------------------------------
# pair_row
# -----------------------------------------------------------------------------

test pair_row-1.1 {two units per side} -body {
    pair_row 2 0 0
} -result {{A B B A}}

test pair_row-1.2 {four units per side repeat the ABBA block} -body {
    pair_row 4 0 0
} -result {{A B B A A B B A}}

test pair_row-1.3 {tail units sit between the dummies and the pair} -body {
    pair_row 2 1 1 2
} -result {{D T A B B A T D}}

test pair_row-1.4 {tail_units is ignored without a tail} -body {
    pair_row 2 1 0 4
} -result {{D A B B A D}}

test pair_row-2.1 {symmetry, ABBA blocks, counts and ends over many sizes} -body {
    set faults {}
    foreach units {2 4 6 8} {
        foreach dummies {0 1 2} {
            foreach {tail tail_units} {0 "" 1 2 1 4 1 6} {
                set grid [pair_row $units $dummies $tail $tail_units]
                set row  [lindex $grid 0]
                set tails [expr {$tail ? $tail_units / 2 : 0}]
                set case "$units/$dummies/$tail/$tail_units"
                if {$row ne [lreverse $row]} {
                    lappend faults "$case not symmetric"
                }
                set ends [lrepeat $dummies D]
                if {[lrange $row 0 $dummies-1] ne $ends
                        || [lrange $row end-[expr {$dummies - 1}] end] ne $ends} {
                    lappend faults "$case ends"
                }
                set t_ends [lrepeat $tails T]
                set start [expr {$dummies + $tails}]
                if {[lrange $row $dummies $start-1] ne $t_ends
                        || [lrange $row end-[expr {$start - 1}] end-$dummies] ne $t_ends} {
                    lappend faults "$case tails"
                }
                set pair [lrange $row $start end-$start]
                if {$pair ne [concat {*}[lrepeat [expr {$units / 2}] {A B B A}]]} {
                    lappend faults "$case not ABBA"
                }
                foreach {name expected} [list A $units B $units T [expr {2 * $tails}] D [expr {2 * $dummies}]] {
                    if {[prim::pattern::count $grid $name] != $expected} {
                        lappend faults "$case $name count"
                    }
                }
                set centre [list [expr {([llength $row] - 1) / 2.0}] 0.0]
                foreach name {A B} {
                    if {![near [prim::pattern::centroid $grid $name] $centre]} {
                        lappend faults "$case $name centroid"
                    }
                }
            }
        }
    }
    set faults
} -result {}

# -----------------------------------------------------------------------------
# centroid and count
# -----------------------------------------------------------------------------

test centroid-1.1 {mean column and mean row} -body {
    prim::pattern::centroid {{A B C} {C B A} {A A A}} A
} -result {1.0 1.4}

test centroid-1.2 {a one-row grid has row zero} -body {
    prim::pattern::centroid {{D T A B B A T D}} T
} -result {3.5 0.0}

test count-1.1 {counts every occurrence} -body {
    list [prim::pattern::count {{A B C} {C B A} {A A A}} A] \
        [prim::pattern::count {{A B}} Z] [prim::pattern::count {} A]
} -result {5 0 0}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

# Message and errorCode test per case
set cases {
    row-odd-pair        mirror_row   {ratio {1 1} dummies 1}                  ratio       "*both counts*odd*no one-row common centroid*"
    row-odd-both        mirror_row   {ratio {1 3} dummies 1}                  ratio       "*both counts*odd*"
    row-zero            mirror_row   {ratio {0 4} dummies 1}                  ratio       "*>= 1*"
    row-zero-single     mirror_row   {ratio 0 dummies 1}                      ratio       "*integers >= 1*"
    row-negative        mirror_row   {ratio {-1 4} dummies 1}                 ratio       "*>= 1*"
    row-non-integer     mirror_row   {ratio {1 x} dummies 1}                  ratio       "*integers >= 1*"
    row-fraction        mirror_row   {ratio {1 2.5} dummies 1}                ratio       "*integers >= 1*"
    row-three-values    mirror_row   {ratio {1 2 3} dummies 1}                ratio       "*pair*"
    row-bad-list        mirror_row   {ratio "\{1 2" dummies 1}                ratio       "*integers >= 1*"
    row-no-ratio        mirror_row   {dummies 1}                              ratio       "missing"
    row-no-dummies      mirror_row   {ratio {1 4}}                            dummies     "missing"
    row-dummies-low     mirror_row   {ratio {1 4} dummies -1}                 dummies     "*>= 0*"
    row-dummies-text    mirror_row   {ratio {1 4} dummies one}                dummies     "*integer*"
    row-dummies-hex     mirror_row   {ratio {1 4} dummies 0x1}                dummies     "*integer*"
    grid-no-divide      mirror_grid  {ratio {2 6} rows 3 dummies 1}           rows        "*does not divide*"
    grid-no-divide-big  mirror_grid  {ratio {1 4} rows 6 dummies 1}           rows        "*does not divide*"
    grid-odd-even-rows  mirror_grid  {ratio {1 3} rows 2 dummies 1}           ratio       "*odd count*odd number of rows and columns*"
    grid-odd-even-cols  mirror_grid  {ratio {1 5} rows 3 dummies 1}           ratio       "*odd number of rows and columns*"
    grid-odd-one-row    mirror_grid  {ratio {3 5} rows 1 dummies 0}           ratio       "*odd number of rows and columns*"
    grid-zero           mirror_grid  {ratio {0 8} rows 2 dummies 1}           ratio       "*>= 1*"
    grid-non-integer    mirror_grid  {ratio {1 x} rows 1 dummies 1}           ratio       "*integers*"
    grid-rows-zero      mirror_grid  {ratio {2 6} rows 0 dummies 1}           rows        "*>= 1*"
    grid-rows-text      mirror_grid  {ratio {2 6} rows two dummies 1}         rows        "*integer*"
    grid-no-ratio       mirror_grid  {rows 2 dummies 1}                       ratio       "missing"
    grid-no-rows        mirror_grid  {ratio {2 6} dummies 1}                  rows        "missing"
    grid-no-dummies     mirror_grid  {ratio {2 6} rows 2}                     dummies     "missing"
    grid-dummies-low    mirror_grid  {ratio {2 6} rows 2 dummies -2}          dummies     "*>= 0*"
    pair-odd-units      pair_row     {units 3 dummies 1 tail 0}               units       "*even integer >= 2*"
    pair-zero-units     pair_row     {units 0 dummies 1 tail 0}               units       "*even integer >= 2*"
    pair-text-units     pair_row     {units two dummies 1 tail 0}             units       "*even integer*"
    pair-no-units       pair_row     {dummies 1 tail 0}                       units       "missing"
    pair-no-dummies     pair_row     {units 2 tail 0}                         dummies     "missing"
    pair-no-tail        pair_row     {units 2 dummies 1}                      tail        "missing"
    pair-tail-two       pair_row     {units 2 dummies 1 tail 2}               tail        "*0 or 1*"
    pair-odd-tail       pair_row     {units 2 dummies 1 tail 1 tail_units 3}  tail_units  "*even integer >= 2*"
    pair-zero-tail      pair_row     {units 2 dummies 1 tail 1 tail_units 0}  tail_units  "*even integer >= 2*"
    pair-no-tail-units  pair_row     {units 2 dummies 1 tail 1}               tail_units  "missing"
    pair-not-dict       pair_row     {units 2 dummies}                        params      "*dictionary*"
}

foreach {id command params key detail} $cases {
    test failure-$id.message "$command fails on $key with message" \
        -body [list prim::pattern::$command $params] \
        -returnCodes error -match glob -result "$key: $detail"

    test failure-$id.code "$command fails on $key with errorCode" \
        -body [list failure [list prim::pattern::$command $params]] \
        -match glob -result [list [list PRIM PARAM $key] *]
}

test failure-centroid.message {centroid of an absent unit} -body {
    prim::pattern::centroid {{A B B A}} T
} -returnCodes error -result {name: not in grid}

test failure-centroid.code {centroid of an absent unit sets errorCode} -body {
    lindex [failure {prim::pattern::centroid {{A B B A}} T}] 0
} -result {PRIM PARAM name}

test failure-order.1 {parameters are checked in key order before any placement} -body {
    lindex [failure {prim::pattern::mirror_grid {ratio {1 3} rows 0 dummies 1}}] 0
} -result {PRIM PARAM rows}

cleanupTests
