# =============================================================================
# netlist.tcl    Schematic netlists written from generator parameters
# =============================================================================

# Device counts are worked out here from the parameters alone, apart from the
# placement patterns, so that LVS compares two independent views.

namespace eval prim::netlist {}

proc prim::netlist::line {name d g s b device multiplier} {
    return [format "X%-6s %s %s %s %s %s w=%s l=%s m=%d" $name $d $g $s $b \
        [dict get $device model] [dict get $device w] [dict get $device l] $multiplier]
}

proc prim::netlist::capacitor {name top bottom model w l multiplier} {
    return [format "X%-6s %s %s %s w=%s l=%s m=%d" $name $top $bottom $model \
        [format %g $w] [format %g $l] $multiplier]
}

proc prim::netlist::rail {device} {
    return [expr {[dict get $device kind] eq "n" ? "vss" : "vdd"}]
}

# The generator's own checks run first, so that no deck is written for a
# request the generator refuses; only the counts below are worked out here.
proc prim::netlist::devices {generator params} {
    if {$generator in {device mirror_interdigitated mirror_centroid pair capacitor_array mirror_array}} {
        prim::${generator}::plan $params
    }
    set params [prim::with_defaults $generator $params]
    switch -- $generator {
        device {
            set device [prim::params::device $params]
            return [list [list d g s b] \
                [list [line M d g s b $device [dict get $device nf]]]]
        }
        mirror_interdigitated - mirror_centroid {
            set device [prim::params::device $params]
            set rail [rail $device]
            lassign [dict get $params ratio] reference output
            set nf [dict get $device nf]
            set dummies [dict get $params dummies]
            if {$generator eq "mirror_interdigitated"} {
                set unit_nf [expr {$reference % 2 && $output % 2 ? $nf / 2 : $nf}]
                set dummy_fingers [expr {2 * $dummies * $unit_nf}]
            } else {
                set rows [dict get $params rows]
                set columns [expr {($reference + $output) / $rows}]
                set ring [expr {($rows + 2 * $dummies) * ($columns + 2 * $dummies) - $rows * $columns}]
                set dummy_fingers [expr {$ring * $nf}]
            }
            return [list [list ref out $rail] [list \
                [line REF ref ref $rail $rail $device [expr {$reference * $nf}]] \
                [line OUT out ref $rail $rail $device [expr {$output * $nf}]] \
                [line DUMMY $rail $rail $rail $rail $device $dummy_fingers]]]
        }
        pair {
            set device [prim::params::device $params]
            set rail [rail $device]
            set nf [dict get $device nf]
            set fingers [expr {[dict get $params units] * $nf}]
            set lines [list \
                [line A outa ina tail $rail $device $fingers] \
                [line B outb inb tail $rail $device $fingers] \
                [line DUMMY $rail $rail $rail $rail $device [expr {2 * [dict get $params dummies] * $nf}]]]
            set ports {ina inb outa outb tail}
            if {[dict get $params tail]} {
                set tail_device [prim::params::device [dict merge $params [dict create nf [dict get $params tail_nf]]]]
                lappend lines [line TAIL tail vbias $rail $rail $tail_device \
                    [expr {[dict get $params tail_units] * [dict get $params tail_nf]}]]
                lappend ports vbias
            }
            lappend ports $rail
            return [list $ports $lines]
        }
        capacitor_array {
            set model [dict get $params device]
            lassign [lmap value [dict get $params unit] {expr {double($value)}}] w l
            set rail [dict get $params dummy_net]
            set ports {}
            set lines {}
            set total 0
            set odd [dict create]
            set letters {A B C E F G H J}
            foreach cap [dict get $params caps] letter [lrange $letters 0 [llength [dict get $params caps]]-1] {
                set top [dict get $cap top]
                set bottom [dict get $cap bottom]
                set units [dict get $cap units]
                foreach net [list $top $bottom] {
                    if {$net ni $ports && $net ne $rail} {
                        lappend ports $net
                    }
                }
                if {[dict exists $cap both] && [dict get $cap both]} {
                    set half [expr {$units / 2}]
                    lappend lines [capacitor $letter $top $bottom $model $w $l $half] \
                        [capacitor ${letter}_T $bottom $top $model $w $l $half]
                    dict incr odd $half 2
                } else {
                    lappend lines [capacitor $letter $top $bottom $model $w $l $units]
                    dict incr odd $units
                }
                incr total $units
            }

            # Odd counts of the same size pair off, and one left over needs a
            # centre cell. Dummy units fill the last row and, as a ring, the
            # edge; strips of 1 um line the edge instead of the ring.
            set single 0
            dict for {units names} $odd {
                incr single [expr {$units % 2 && $names % 2}]
            }
            set rows [dict get $params rows]
            set columns [expr {($total + $rows - 1) / $rows}]
            if {$single && $columns % 2 == 0} {
                incr columns
            }
            set spare [expr {$rows * $columns - $total}]
            if {[dict get $params dummy] eq "unit"} {
                incr spare [expr {2 * ($rows + $columns) + 4}]
            } else {
                lappend lines [capacitor STRIPX $rail $rail $model $w 1 [expr {2 * $columns}]] \
                    [capacitor STRIPY $rail $rail $model 1 $l [expr {2 * $rows}]]
            }
            if {$spare} {
                lappend lines [capacitor DUMMY $rail $rail $model $w $l $spare]
            }
            lappend ports $rail
            return [list $ports $lines]
        }
        mirror_array {
            # Every row ends in dummy fingers on the gate line with both
            # sides on vss, or on the drain of a weight whose odd unit sits
            # at that end; spare slots are two more such fingers on vss, or
            # four in a column of stacked slots. Stacked and plain slots
            # fill columns of their own, and when both column counts are odd
            # the plain ones take one column more.
            set device [prim::params::device [dict merge $params {nf 1}]]
            lassign [dict get $params switch] switch_w switch_l
            set switch [prim::params::device [dict create type nlvt w $switch_w l $switch_l nf 1]]
            set records [prim::weights::records [dict get $params weights]]
            set rows [dict get $params rows]
            set dummies [dict get $params dummies]
            set slots 0
            set blocks 0
            set odd 0
            set plain 0
            set stacked 0
            foreach record $records {
                set units [dict get $record units]
                if {[dict get $record stacked]} {
                    incr blocks [expr {$units / 2}]
                    incr stacked
                } else {
                    incr slots [expr {$units / 2}]
                    incr odd [expr {$units % 2}]
                    incr plain
                }
            }
            set stacked_columns [expr {$stacked ? max(1, ($blocks + $rows - 1) / $rows) : 0}]
            set columns [expr {$plain ? max(1, ($slots + $rows - 1) / $rows) : 0}]
            if {$columns % 2 && $stacked_columns % 2} {
                incr columns
            }
            set spare [expr {$rows * $columns - $slots}]
            set spare_blocks [expr {$rows * $stacked_columns - $blocks}]
            set ends [expr {$dummies + ($odd > 0)}]
            set ports [list out gate vss {*}[prim::mirror_array::gate_ports $records]]
            set lines {}
            for {set k [expr {[llength $records] - 1}]} {$k >= 0} {incr k -1} {
                set record [lindex $records $k]
                set units [dict get $record units]
                if {[dict get $record stacked]} {
                    lappend lines [line MT$k d$k gate u$k vss $device $units] \
                        [line MU$k u$k gate vss vss $device $units]
                } else {
                    lappend lines [line MT$k d$k gate vss vss $device $units]
                }
                set gates [dict get $record gates]
                set stages [llength $gates]
                if {$stages == 1} {
                    lappend lines [line MS$k out $gates d$k vss $switch 1]
                } else {
                    set from d$k
                    set j 0
                    foreach net $gates {
                        incr j
                        set to [expr {$j == $stages ? "out" : "s${k}_$j"}]
                        lappend lines [line MS${k}_$j $to $net $from vss $switch 1]
                        set from $to
                    }
                }
                if {![dict get $record stacked] && $units % 2} {
                    lappend lines [line DUMMY$k d$k gate d$k vss $device $dummies]
                }
            }
            lappend lines [line DUMMY vss gate vss vss $device \
                [expr {(2 * $rows - $odd) * $ends + 2 * $spare + 4 * $spare_blocks}]]
            return [list $ports $lines]
        }
        ring_substrate - ring_nwell {
            prim::ring::check $params
            prim::ring::probe [expr {$generator eq "ring_substrate" ? "p" : "n"}] $params
            set net [dict get $params net]
            if {![dict exists $params probe]} {
                return [list [list $net] {}]
            }
            set device [prim::params::device [dict get $params probe]]
            return [list [list d g s $net] [list [line M d g s $net $device [dict get $device nf]]]]
        }
        default {
            prim::params::fail generator "unknown generator '$generator'"
        }
    }
}

proc prim::netlist::spice {generator cell params} {
    lassign [devices $generator $params] ports lines
    set text "* $cell    written by layout/primitives/netlist.tcl from its parameters\n"
    append text ".subckt $cell [join $ports]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    return $text
}
