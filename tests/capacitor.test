# =============================================================================
# capacitor.test    Tests for the capacitor placement map and channels
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

foreach part {params pattern generators ring capacitor} {
    source [file join [file dirname [info script]] .. layout primitives $part.tcl]
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc cap {top bottom units {both 0}} {
    dict create top $top bottom $bottom units $units both $both
}

proc capmap {caps rows {dummy unit}} {
    prim::pattern::capacitor_map [dict create caps $caps rows $rows dummy $dummy]
}

proc failure {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

proc near {a b} {
    foreach u $a v $b {
        if {abs($u - $v) > 1e-9} {
            return 0
        }
    }
    return 1
}

proc names {grid} {
    lsort -unique [concat {*}$grid]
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

# Cells whose mirror image holds another name, as sorted name pairs
proc mirror_pairs {grid} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set pairs {}
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set a [lindex $grid $y $x]
            set b [lindex $grid [expr {$rows - 1 - $y}] [expr {$cols - 1 - $x}]]
            if {$a ne $b} {
                lappend pairs [lsort [list $a $b]]
            }
        }
    }
    return $pairs
}

proc point_symmetric {grid} {
    expr {[llength [mirror_pairs $grid]] == 0}
}

# Cells of the outer ring that are not D
proc ring_faults {grid} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set faults {}
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set edge [expr {$y == 0 || $y == $rows - 1 || $x == 0 || $x == $cols - 1}]
            if {$edge && [lindex $grid $y $x] ne "D"} {
                lappend faults [list $y $x]
            }
        }
    }
    return $faults
}

# Pairs of side neighbours for which the test holds
proc side_pairs {grid test} {
    set found 0
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set a [lindex $grid $y $x]
            foreach {dy dx} {0 1 1 0} {
                set yy [expr {$y + $dy}]
                set xx [expr {$x + $dx}]
                if {$yy < $rows && $xx < $cols && [apply $test $a [lindex $grid $yy $xx]]} {
                    incr found
                }
            }
        }
    }
    return $found
}

set same_name {{a b} {expr {$a eq $b && $a ne "D"}}}
set same_cap  {{a b} {expr {$a ne "D" && [string toupper $a] eq [string toupper $b]}}}

# A 2x2 square of one name, or three of one name in a line
proc blocks {grid} {
    set faults {}
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set a [lindex $grid $y $x]
            if {$a eq "D"} {
                continue
            }
            if {$y + 1 < $rows && $x + 1 < $cols && [lindex $grid $y [expr {$x + 1}]] eq $a
                    && [lindex $grid [expr {$y + 1}] $x] eq $a && [lindex $grid [expr {$y + 1}] [expr {$x + 1}]] eq $a} {
                lappend faults "square $a at $y $x"
            }
            if {$x + 2 < $cols && [lindex $grid $y [expr {$x + 1}]] eq $a && [lindex $grid $y [expr {$x + 2}]] eq $a} {
                lappend faults "row $a at $y $x"
            }
            if {$y + 2 < $rows && [lindex $grid [expr {$y + 1}] $x] eq $a && [lindex $grid [expr {$y + 2}] $x] eq $a} {
                lappend faults "column $a at $y $x"
            }
        }
    }
    return $faults
}

# Shape, symmetry, counts and centroids of a map against its request. Only
# names of equal odd counts may stand in each other's mirror image, once
# each, and their centroids must then be each other's mirror image.
proc map_faults {caps grid dummy} {
    set faults {}
    if {![rectangular $grid]} {
        return [list "not rectangular"]
    }
    set paired {}
    foreach pair [lsort -unique [mirror_pairs $grid]] {
        lassign $pair a b
        set count [prim::pattern::count $grid $a]
        if {$count % 2 == 0 || $count != [prim::pattern::count $grid $b]
                || [llength [lsearch -all -exact [mirror_pairs $grid] $pair]] != 2} {
            lappend faults "not point-symmetric"
        }
        lappend paired $a $b
    }
    if {$dummy eq "unit" && [llength [ring_faults $grid]]} {
        lappend faults "dummy ring"
    }
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set centre [list [expr {($cols - 1) / 2.0}] [expr {($rows - 1) / 2.0}]]
    set letters {A B C E F G H J}
    set expected [dict create]
    set total 0
    foreach cap $caps letter [lrange $letters 0 [llength $caps]-1] {
        set units [dict get $cap units]
        incr total $units
        if {[dict get $cap both]} {
            dict set expected $letter [expr {$units / 2}]
            dict set expected [string tolower $letter] [expr {$units / 2}]
        } else {
            dict set expected $letter $units
        }
    }
    dict set expected D [expr {$rows * $cols - $total}]
    dict for {name count} $expected {
        if {[prim::pattern::count $grid $name] != $count} {
            lappend faults "$name count [prim::pattern::count $grid $name], not $count"
        }
        if {$count && $name ni $paired && ![near [prim::pattern::centroid $grid $name] $centre]} {
            lappend faults "$name centroid"
        }
    }
    foreach {a b} $paired {
        set mean [lmap u [prim::pattern::centroid $grid $a] v [prim::pattern::centroid $grid $b] {
            expr {($u + $v) / 2.0}
        }]
        if {![near $mean $centre]} {
            lappend faults "$a $b centroids"
        }
    }
    foreach name [names $grid] {
        if {![dict exists $expected $name]} {
            lappend faults "stray name $name"
        }
    }
    return $faults
}

# -----------------------------------------------------------------------------
# Requests
# -----------------------------------------------------------------------------

set requests [list \
    floating_8u   [list [cap ap an 8 1] [cap bp bn 8 1]]                        4 strip \
    ratio_124     [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4]]          3 unit \
    ratio_1248    [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4] [cap t8 com 8]] 5 strip \
    floating_4u   [list [cap ap an 4 1] [cap bp bn 4 1]]                        2 unit \
    single_both   [list [cap p n 8 1]]                                          2 strip \
    ratio_31      [list [cap x1 com 2] [cap x3 com 6]]                          2 strip \
    mixed         [list [cap p n 4 1] [cap g vss2 4]]                           2 unit \
    odd_centre    [list [cap a b 5] [cap c d 4]]                                3 unit \
    spare_centre  [list [cap a b 4] [cap c d 4]]                                3 unit \
    one_row       [list [cap t1 com 1] [cap t2 com 2]]                          1 strip \
    large         [list [cap ap an 64 1] [cap bp bn 64 1]]                      8 strip \
    node_a        [list [cap ap an 64 1] [cap ap vss 9] [cap an vss 9]]         6 strip \
    odd_halves    [list [cap p n 6 1]]                                          2 strip \
    pair_centre   [list [cap a z 9] [cap b z 9] [cap c z 1]]                    3 unit \
]

# -----------------------------------------------------------------------------
# Symmetry, counts and centroids
# -----------------------------------------------------------------------------

test capmap-1.1 {every request gives a rectangular point-symmetric map with exact counts and centroids} -body {
    set faults {}
    foreach {id caps rows dummy} $requests {
        set grid [capmap $caps $rows $dummy]
        foreach fault [map_faults $caps $grid $dummy] {
            lappend faults "$id: $fault"
        }
    }
    set faults
} -result {}

test capmap-1.2 {1:2:4 in three rows puts the single unit in the centre and the ring around} -body {
    capmap [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4]] 3
} -result {{D D D D D} {D C D C D} {D B A B D} {D C D C D} {D D D D D}}

test capmap-1.3 {two floating capacitors turned both ways fill four rows of four} -body {
    set grid [capmap [list [cap ap an 8 1] [cap bp bn 8 1]] 4 strip]
    list [llength $grid] [llength [lindex $grid 0]] \
        [lmap name {A a B b} {prim::pattern::count $grid $name}] [names $grid]
} -result {4 4 {4 4 4 4} {A B a b}}

test capmap-1.4 {strip dummies leave no ring and no dummy inside a full grid} -body {
    set grid [capmap [list [cap ap an 8 1] [cap bp bn 8 1]] 4 strip]
    prim::pattern::count $grid D
} -result 0

test capmap-1.5 {a ring of dummy units surrounds the array} -body {
    set grid [capmap [list [cap ap an 4 1] [cap bp bn 4 1]] 2 unit]
    list [llength $grid] [llength [lindex $grid 0]] [ring_faults $grid] [prim::pattern::count $grid D]
} -result {4 6 {} 16}

test capmap-1.6 {a spare cell takes the centre when every count is even} -body {
    set grid [capmap [list [cap a b 4] [cap c d 4]] 3 unit]
    list [lindex $grid 2 2] [prim::pattern::count $grid D] [llength [lindex $grid 0]]
} -result {D 17 5}

test capmap-1.7 {an odd count widens an even column count to find a centre} -body {
    set grid [capmap [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4] [cap t8 com 8]] 3 strip]
    list [llength $grid] [llength [lindex $grid 0]] [lindex $grid 1 2] [prim::pattern::count $grid D]
} -result {3 5 A 0}

test capmap-1.8 {the same request gives the same map} -body {
    set caps [list [cap ap an 16 1] [cap bp bn 16 1] [cap g vss2 4]]
    expr {[capmap $caps 6 strip] eq [capmap $caps 6 strip]}
} -result 1

# -----------------------------------------------------------------------------
# Interleaving
# -----------------------------------------------------------------------------

test capmap-2.1 {no unit name stands beside itself where it holds at most half the cells} -body {
    set faults {}
    foreach {id caps rows dummy} $requests {
        if {$id in {single_both ratio_31 one_row odd_halves pair_centre node_a}} {
            continue
        }
        set grid [capmap $caps $rows $dummy]
        set found [side_pairs $grid $::same_name]
        if {$found} {
            lappend faults "$id: $found"
        }
    }
    set faults
} -result {}

test capmap-2.2 {floating capacitors alternate with each other like a checkerboard} -body {
    lmap {caps rows dummy} [list \
        [list [cap ap an 8 1] [cap bp bn 8 1]] 4 strip \
        [list [cap ap an 4 1] [cap bp bn 4 1]] 2 unit \
        [list [cap ap an 64 1] [cap bp bn 64 1]] 8 strip] {
        side_pairs [capmap $caps $rows $dummy] $::same_cap
    }
} -result {0 0 0}

test capmap-2.3 {no map holds a square of one name or three in a line} -body {
    set faults {}
    foreach {id caps rows dummy} $requests {
        if {$id in {single_both ratio_31 one_row odd_halves pair_centre node_a}} {
            continue
        }
        foreach fault [blocks [capmap $caps $rows $dummy]] {
            lappend faults "$id: $fault"
        }
    }
    set faults
} -result {}

test capmap-2.4 {each name of the floating array appears in every row} -body {
    set grid [capmap [list [cap ap an 8 1] [cap bp bn 8 1]] 4 strip]
    lmap name {A a B b} {
        llength [lmap row $grid {expr {$name in $row ? 1 : [continue]}}]
    }
} -result {4 4 4 4}

test capmap-2.5 {both halves of a capacitor turned both ways are spread alike} -body {
    set grid [capmap [list [cap p n 8 1]] 2 strip]
    list [prim::pattern::count $grid A] [prim::pattern::count $grid a] [side_pairs $grid $::same_name]
} -result {4 4 0}

# -----------------------------------------------------------------------------
# Odd counts
# -----------------------------------------------------------------------------

test capodd-1.1 {two grounded capacitors of nine units take the mirror pair next to the centre} -body {
    set grid [capmap [list [cap ap an 64 1] [cap ap vss 9] [cap an vss 9]] 6 strip]
    list [llength $grid] [llength [lindex $grid 0]] [lindex $grid 2 6] [lindex $grid 3 7] \
        [lmap name {A a B C D} {prim::pattern::count $grid $name}] [lsort -unique [mirror_pairs $grid]]
} -result {6 14 B C {32 32 9 9 2} {{B C}}}

test capodd-1.2 {the paired centroids lie one cell over the count from the centre, mirrored} -body {
    set grid [capmap [list [cap ap an 64 1] [cap ap vss 9] [cap an vss 9]] 6 strip]
    list [prim::pattern::centroid $grid A] [lmap name {B C} {
        lmap value [prim::pattern::centroid $grid $name] {format %.4f $value}
    }]
} -result {{6.5 2.5} {{6.4444 2.4444} {6.5556 2.5556}}}

test capodd-1.3 {a pair needs no centre cell, so an even row count is accepted} -body {
    set grid [capmap [list [cap a z 9] [cap b z 9]] 2 unit]
    list [llength $grid] [llength [lindex $grid 0]] [lsort -unique [mirror_pairs $grid]]
} -result {4 11 {{A B}}}

test capodd-1.4 {the odd halves of a capacitor turned both ways pair off} -body {
    set grid [capmap [list [cap p n 6 1]] 2 strip]
    list [prim::pattern::count $grid A] [prim::pattern::count $grid a] [lsort -unique [mirror_pairs $grid]]
} -result {3 3 {{A a}}}

test capodd-1.5 {an odd count left over takes the centre beside a pair} -body {
    set grid [capmap [list [cap a z 9] [cap b z 9] [cap c z 1]] 3 unit]
    list [lindex $grid 2 4] [lsort -unique [mirror_pairs $grid]]
} -result {C {{A B}}}

test capodd-1.6 {a second pair takes the next mirror pair of cells} -body {
    set grid [capmap [list [cap a z 9] [cap b z 9] [cap c z 5] [cap e z 5]] 4 unit]
    lsort -unique [mirror_pairs $grid]
} -result {{A B} {C E}}

test capodd-1.7 {nine and nine pair off, nine and seven do not} -body {
    list [llength [capmap [list [cap a z 9] [cap b z 9]] 2 unit]] \
         [lindex [failure {capmap [list [cap a z 9] [cap b z 7]] 2 unit}] 0]
} -result {4 {PRIM PARAM caps}}

# Listed in tests/misses: the swaps stop in a local minimum for this map.
test capodd-2.1 {node A's map sets no unit beside a unit of its own name} -body {
    side_pairs [capmap [list [cap ap an 64 1] [cap ap vss 9] [cap an vss 9]] 6 strip] $::same_name
} -result 0

test capodd-1.8 {the centre pairs are the nearest mirror pairs, nearest first} -body {
    list [prim::pattern::central_pairs 6 14 2] [prim::pattern::central_pairs 3 5 2]
} -result {{34 35} {2 6}}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

proc plan {caps rows {dummy strip}} {
    prim::capacitor_array::plan [dict create unit {8 8} rows $rows dummy $dummy caps $caps]
}

# Channels of a plan, each as its lower level and its track nets
proc channels {plan} {
    set stack [prim::capacitor_array::stack $plan 8.4]
    set result {}
    dict for {level list} [dict get $stack channel] {
        lappend result $level [lmap track $list {lindex $track 0}]
    }
    return $result
}

test capchan-1.1 {two rows share each channel, so eight rows have four channels} -body {
    set plan [plan [list [cap ap an 64 1] [cap bp bn 64 1]] 8]
    dict keys [dict get [prim::capacitor_array::stack $plan 8.4] channel]
} -result {0 2 4 6}

test capchan-1.2 {a row left over at the top has a channel of its own} -body {
    set plan [plan [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4] [cap t8 com 8]] 3]
    dict keys [dict get [prim::capacitor_array::stack $plan 8.4] channel]
} -result {0 2}

test capchan-1.3 {floating capacitors keep rail, one side, rail, the other side, rail} -body {
    dict get [plan [list [cap ap an 8 1] [cap bp bn 8 1]] 4] tracks
} -result {vss ap bp vss an bn vss}

test capchan-1.4 {a shared net has a track at each edge of the channel} -body {
    dict get [plan [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4]] 3 unit] tracks
} -result {vss com vss t1 t2 t4 vss com vss}

test capchan-1.5 {node A's nets are both shared, and the edge copies mirror each other} -body {
    set plan [plan [list [cap ap an 64 1] [cap ap vss 9] [cap an vss 9]] 6]
    list [dict get $plan tracks] [dict get $plan shared] [dict get $plan sides]
} -result {{vss ap an vss an ap vss} {ap an} {ap left an right}}

test capchan-1.6 {rows keep 1.2 um to the channel, and the rows of a pair face it from both sides} -body {
    set plan [plan [list [cap ap an 8 1] [cap bp bn 8 1]] 4]
    set stack [prim::capacitor_array::stack $plan 8.4]
    set row_y [dict get $stack row_y]
    set list [dict get $stack channel 0]
    list [format %.2f [expr {[lindex $list 0 1] - 0.2 - ([dict get $row_y 0] + 8.4)}]] \
         [format %.2f [expr {[dict get $row_y 1] - ([lindex $list end 1] + 0.2)}]] \
         [format %.2f [expr {[dict get $row_y 2] - ([dict get $row_y 1] + 8.4)}]] \
         [format %.2f [expr {[lindex $list 1 1] - [lindex $list 0 1]}]]
} -result {1.20 1.20 1.20 0.70}

test capchan-1.7 {a channel between rows of dummies holds the rail alone} -body {
    channels [plan [list [cap t1 com 1] [cap t2 com 2] [cap t4 com 4]] 3 unit]
} -result {0 {vss com vss t1 t2 t4 vss com vss} 2 {vss com vss t1 t2 t4 vss com vss} 4 vss}

test capchan-1.8 {strips add a rail line below the array and, over an upper row, above it} -body {
    set stack [prim::capacitor_array::stack [plan [list [cap ap an 8 1] [cap bp bn 8 1]] 4] 8.4]
    list [llength [dict get $stack lines]] [lindex [dict get $stack lines] 0] \
         [format %.2f [dict get $stack top_line]] [format %.2f [dict get $stack top]]
} -result {16 {vss 0.2} 54.60 54.80}

# -----------------------------------------------------------------------------
# Grounded capacitors
# -----------------------------------------------------------------------------

test capground-1.1 {a grounded capacitor has no bus of the dummy net and names it once among the ports} -body {
    set plan [plan [list [cap x vss 4]] 2]
    list [dict get $plan nets] [dict get $plan sides] [dict get $plan tracks] \
        [dict get $plan ports] [dict get $plan grounded]
} -result {x {x left} {vss x vss} {x inout vss inout} 1}

test capground-1.2 {grounded capacitors close no loop of nets} -body {
    dict get [plan [list [cap a b 4] [cap a vss 2] [cap b vss 2]] 2] sides
} -result {a left b right}

test capground-1.3 {a grounded capacitor under its own dummy net name} -body {
    set plan [prim::capacitor_array::plan {unit {8 8} rows 2 dummy_net gnd caps {{top x bottom gnd units 4}}}]
    list [dict get $plan ports] [dict get $plan names]
} -result {{x inout gnd inout} {D {gnd gnd} A {x gnd}}}

set refused [list \
    top-on-rail     {unit {8 8} rows 2 caps {{top vss bottom x units 4}}}                dummy_net "*capacitor 1 has a top plate on vss*" \
    both-on-rail    {unit {8 8} rows 2 caps {{top a bottom b units 4} {top x bottom vss units 4 both 1}}} dummy_net "*capacitor 2 has a top plate on vss*" \
    renamed-rail    {unit {8 8} rows 2 dummy_net gnd caps {{top gnd bottom x units 4}}}  dummy_net "*top plate on gnd*" \
    garbled-rail    {unit {8 8} rows 2 dummy_net Vss caps {{top x bottom y units 4}}}    dummy_net "*'Vss' is not a net name" \
]

foreach {id params key detail} $refused {
    test capground-bad-$id "a request with $id fails naming $key" \
        -body [list failure [list prim::capacitor_array::plan $params]] \
        -match glob -result [list [list PRIM PARAM $key] "$key: $detail"]
}

# -----------------------------------------------------------------------------
# Unit names
# -----------------------------------------------------------------------------

test capnames-1.1 {a capacitor turned both ways gives a lower-case half with its plates swapped} -body {
    prim::pattern::capacitor_names [dict create caps [list [cap ap an 8 1] [cap bp bn 4]]]
} -result {{A 4 ap an 1} {a 4 an ap 1} {B 4 bp bn 2}}

test capnames-1.2 {the fourth capacitor skips D, which names the dummies} -body {
    lmap record [prim::pattern::capacitor_names [dict create caps [list \
        [cap a z 2] [cap b z 2] [cap c z 2] [cap d z 2] [cap e z 2 1]]]] {lindex $record 0}
} -result {A B C E F f}

test capnames-1.3 {both may be left out and means 0} -body {
    prim::pattern::capacitor_names [dict create caps {{top a bottom b units 3}}]
} -result {{A 3 a b 1}}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

test caplimit-1.1 {128 units in one capacitor are accepted, 129 are not} -body {
    list [llength [capmap [list [cap a b 128]] 16 strip]] \
         [lindex [failure {capmap [list [cap a b 129]] 16 strip}] 0]
} -result {16 {PRIM PARAM caps}}

test caplimit-1.2 {256 units in all are accepted, 257 are not} -body {
    list [prim::pattern::count [capmap [list [cap a b 128] [cap c d 128]] 16 strip] D] \
         [lindex [failure {capmap [list [cap a b 128] [cap c d 128] [cap e f 1]] 15 strip}] 0]
} -result {0 {PRIM PARAM caps}}

test caplimit-1.3 {sixteen rows are accepted, seventeen are not} -body {
    list [llength [capmap [list [cap a b 16] [cap c d 16]] 16 strip]] \
         [failure {capmap [list [cap a b 16] [cap c d 16]] 17 strip}]
} -result {16 {{PRIM PARAM rows} {rows: '17' is not an integer from 1 to 16}}}

test caplimit-1.4 {rows may not exceed the unit count} -body {
    list [llength [capmap [list [cap a b 2] [cap c d 2]] 4 strip]] \
         [failure {capmap [list [cap a b 2] [cap c d 2]] 5 strip}]
} -result {4 {{PRIM PARAM rows} {rows: '5' is not an integer from 1 to 4}}}

test caplimit-1.5 {eight capacitors are accepted, nine are not} -body {
    set caps [lmap net {a b c d e f g h} {cap $net z 2}]
    list [llength [capmap $caps 4 strip]] \
         [lindex [failure {capmap [concat $caps [list [cap i z 2]]] 4 strip}] 0]
} -result {4 {PRIM PARAM caps}}

# -----------------------------------------------------------------------------
# Rejected requests
# -----------------------------------------------------------------------------

set cases [list \
    two-odd           [dict create caps [list [cap a b 1] [cap c d 3]] rows 1 dummy unit]             caps  "*A, B have odd counts*" \
    both-odd-units    [dict create caps [list [cap a b 7 1]] rows 1 dummy unit]                       caps  "*needs an even unit count, not 7" \
    odd-unmatched     [dict create caps [list [cap a z 9] [cap b z 7]] rows 2 dummy unit]            caps  "*A, B have odd counts that no other name matches*" \
    pair-and-two      [dict create caps [list [cap a z 9] [cap b z 9] [cap c z 7] [cap e z 5]] rows 3 dummy unit] caps "*C, E have odd counts*" \
    pair-single-even  [dict create caps [list [cap a z 9] [cap b z 9] [cap c z 1]] rows 2 dummy unit] rows "*odd count of C needs a centre cell*" \
    odd-even-rows     [dict create caps [list [cap t1 c 1] [cap t2 c 2] [cap t4 c 4]] rows 2 dummy unit] rows "*needs a centre cell*" \
    rows-zero         [dict create caps [list [cap a b 4]] rows 0 dummy unit]                         rows  "*not an integer from 1 to 4" \
    rows-negative     [dict create caps [list [cap a b 4]] rows -1 dummy unit]                        rows  "*not an integer*" \
    rows-garbled      [dict create caps [list [cap a b 4]] rows 2x dummy unit]                        rows  "*not an integer*" \
    rows-hex          [dict create caps [list [cap a b 4]] rows 0x2 dummy unit]                       rows  "*not an integer*" \
    no-caps           [dict create rows 1 dummy unit]                                                 caps  missing \
    no-rows           [dict create caps [list [cap a b 4]] dummy unit]                                rows  missing \
    no-dummy          [dict create caps [list [cap a b 4]] rows 1]                                    dummy missing \
    no-units          [dict create caps {{top a bottom b}} rows 1 dummy unit]                         caps  "*capacitor 1 has no units" \
    no-top            [dict create caps {{bottom b units 2}} rows 1 dummy unit]                       caps  "*capacitor 1 has no top" \
    no-bottom         [dict create caps [list [cap a b 2] {top c units 2}] rows 1 dummy unit]         caps  "*capacitor 2 has no bottom" \
    empty-caps        [dict create caps {} rows 1 dummy unit]                                         caps  "*0 capacitors*" \
    garbled-caps      [dict create caps {top "a} rows 1 dummy unit]                                    caps  "*is not a list of capacitors" \
    garbled-cap       [dict create caps {{top a bottom}} rows 1 dummy unit]                           caps  "*not a dictionary" \
    garbled-units     [dict create caps {{top a bottom b units 2.5}} rows 1 dummy unit]               caps  "*units '2.5'*" \
    zero-units        [dict create caps {{top a bottom b units 0}} rows 1 dummy unit]                 caps  "*units '0'*" \
    garbled-both      [dict create caps {{top a bottom b units 2 both yes}} rows 1 dummy unit]        caps  "*both 'yes'*" \
    both-two          [dict create caps {{top a bottom b units 2 both 2}} rows 1 dummy unit]          caps  "*both '2'*" \
    same-plates       [dict create caps {{top a bottom a units 2}} rows 1 dummy unit]                 caps  "*both plates on a" \
    bad-net           [dict create caps {{top A1 bottom b units 2}} rows 1 dummy unit]                caps  "*'A1' is not a net name" \
    same-nets         [dict create caps [list [cap a b 2] [cap b a 2]] rows 1 dummy unit]             caps  "*capacitors 1 and 2 join the same two nets" \
    unknown-key       [dict create caps {{top a bottom b units 2 width 3}} rows 1 dummy unit]         caps  "*unknown key 'width'" \
    bad-dummy         [dict create caps [list [cap a b 2]] rows 1 dummy ring]                         dummy "*'ring' is not unit or strip" \
    garbled-params    "\{caps"                                                                        params "not a dictionary" \
]

foreach {id params key detail} $cases {
    test capbad-$id "a request with $id fails naming $key" \
        -body [list failure [list prim::pattern::capacitor_map $params]] \
        -match glob -result [list [list PRIM PARAM $key] "$key: $detail"]
}

cleanupTests
