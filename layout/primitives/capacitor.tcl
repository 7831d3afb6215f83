# =============================================================================
# capacitor.tcl    MIM capacitor arrays with dummies and tap ring
# =============================================================================

namespace eval prim::capacitor_array {
    variable model    sky130_fd_pr__cap_mim_m3_1
    variable unit_min 2.0
    variable unit_max 30.0

    # -------------------------------------------------------------------------
    # Pitches (um)
    # -------------------------------------------------------------------------

    # Bottom plates keep 1.2 um to each other and to unrelated metal3.
    variable plate_gap    1.2
    variable clearance    1.2
    variable track_width  0.4
    variable track_space  0.3
    variable stub_width   0.4
    variable stub_overlap 0.2
    variable via3_size    0.32
    variable via2_size    0.28
    variable via1_size    0.26
    variable bus_width    0.4
    variable bus_pitch    0.8
    variable bus_gap      1.2
    variable bus_least    1.0
    variable ring_margin  1.0

    # Dummy strips of the capm.1 minimum width, tied beyond one end
    variable strip_width  1.0
    variable strip_margin 0.2
    variable tie_offset   0.26
    variable tie_end      0.55

    variable units [dict create]
}

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

proc prim::capacitor_array::check_unit {params} {
    variable unit_min
    variable unit_max
    set unit [dict get $params unit]
    if {[catch {llength $unit} length] || $length != 2} {
        prim::params::fail unit "expected {w l} in um, got '$unit'"
    }
    foreach value $unit {
        if {![string is double -strict $value]} {
            prim::params::fail unit "'$value' is not a number"
        }
        if {$value < $unit_min - 1e-9 || $value > $unit_max + 1e-9} {
            prim::params::fail unit "$value is out of range ([format %g $unit_min] to [format %g $unit_max] um)"
        }
        if {abs(round($value * 100.0) - $value * 100.0) > 1e-6} {
            prim::params::fail unit "$value is off the 0.01 um grid"
        }
    }
    return [lmap value $unit {expr {round($value * 100.0) / 100.0}}]
}

# Nets in order of first appearance, top plate before bottom, the dummy net
# left out
proc prim::capacitor_array::nets_of {records rail} {
    set nets {}
    foreach record $records {
        lassign $record name count top bottom
        if {[string is upper $name]} {
            foreach net [list $top $bottom] {
                if {$net ne $rail && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}

# Bus side of every net, with the two plates of each capacitor on opposite
# sides, so that no track of one plate passes under the bus of the other.
# A grounded plate has no bus, as the dummy net's tracks end on the ring.
proc prim::capacitor_array::sides {records nets rail} {
    set floating {}
    foreach record $records {
        if {$rail ni [lrange $record 2 3]} {
            lappend floating $record
        }
    }
    set side [dict create]
    foreach seed $nets {
        if {[dict exists $side $seed]} {
            continue
        }
        dict set side $seed left
        for {set pass 0} {$pass < [llength $nets]} {incr pass} {
            foreach record $floating {
                lassign $record name count top bottom
                foreach {known other} [list $top $bottom $bottom $top] {
                    if {[dict exists $side $known] && ![dict exists $side $other]} {
                        dict set side $other [expr {[dict get $side $known] eq "left" ? "right" : "left"}]
                    }
                }
            }
        }
    }
    foreach record $floating {
        lassign $record name count top bottom
        if {[dict get $side $top] eq [dict get $side $bottom]} {
            prim::params::fail caps "the capacitors close a loop of an odd number of nets, so $top and $bottom cannot be wired from opposite sides"
        }
    }
    return $side
}

# Nets other than the dummy net that more than one capacitor uses
proc prim::capacitor_array::shared {records rail} {
    set users [dict create]
    foreach record $records {
        lassign $record name count top bottom capacitor
        foreach net [list $top $bottom] {
            if {$net eq $rail} {
                continue
            }
            if {![dict exists $users $net] || $capacitor ni [dict get $users $net]} {
                dict lappend users $net $capacitor
            }
        }
    }
    return [dict keys [dict filter $users script {net list} {expr {[llength $list] > 1}}]]
}

# Track order in every channel, bottom up: rail, shared nets, rail, the
# other nets of one bus side, rail, those of the other side, rail, shared
# nets in reverse, rail. A channel serves the row below and the row above,
# and a shared net has a track at each edge, so that its stubs from either
# row stop on the first track of their net and cross no other capacitor's
# track. The other stubs cross the whole channel. The two plates of every
# capacitor then have like neighbours, the rail on one side and the other
# capacitors' plates of their own side on the other. The side holding
# shared nets comes first.
proc prim::capacitor_array::track_order {records nets sides rail} {
    set common [shared $records $rail]
    set groups [dict create left {} right {}]
    foreach net $nets {
        if {$net ni $common} {
            dict lappend groups [dict get $sides $net] $net
        }
    }
    set first left
    if {[llength $common]} {
        set first [dict get $sides [lindex $common 0]]
    }
    set second [expr {$first eq "left" ? "right" : "left"}]
    set order [concat [list $rail] $common [list $rail] [dict get $groups $first] [list $rail] \
        [dict get $groups $second] [list $rail] [lreverse $common] [list $rail]]
    set tracks {}
    foreach net $order {
        if {$net ne $rail || [lindex $tracks end] ne $rail} {
            lappend tracks $net
        }
    }
    return $tracks
}

# Every check runs here, before any cell is loaded.
proc prim::capacitor_array::plan {params} {
    variable model
    set params [prim::with_defaults capacitor_array $params]
    prim::params::require $params {unit caps rows dummy dummy_net device}
    set device [dict get $params device]
    if {$device ne $model} {
        prim::params::fail device "unknown device '$device' (only $model)"
    }
    set unit [check_unit $params]
    set grid [prim::pattern::capacitor_map [dict create caps [dict get $params caps] \
        rows [dict get $params rows] dummy [dict get $params dummy]]]
    set records [prim::pattern::capacitor_names $params]

    # A grounded capacitor has its bottom plate on the dummy net. A top plate
    # there is refused, as it would leave the signal on the bottom plate,
    # which faces the substrate.
    set rail [dict get $params dummy_net]
    if {![regexp {^[a-z][a-z0-9_]*$} $rail]} {
        prim::params::fail dummy_net "'$rail' is not a net name"
    }
    foreach record $records {
        lassign $record name count top bottom capacitor
        if {$top eq $rail} {
            prim::params::fail dummy_net "capacitor $capacitor has a top plate on $rail, where only a bottom plate may sit"
        }
    }
    set nets [nets_of $records $rail]
    prim::check_ring_width $params

    set names [dict create D [list $rail $rail]]
    set grounded {}
    foreach record $records {
        lassign $record name count top bottom capacitor
        dict set names $name [list $top $bottom]
        if {$bottom eq $rail && $capacitor ni $grounded} {
            lappend grounded $capacitor
        }
    }
    set sides [sides $records $nets $rail]
    set ports {}
    foreach net [concat $nets [list $rail]] {
        lappend ports $net inout
    }
    return [dict create \
        params   $params \
        unit     $unit \
        grid     $grid \
        names    $names \
        nets     $nets \
        sides    $sides \
        tracks   [track_order $records $nets $sides $rail] \
        shared   [shared $records $rail] \
        grounded $grounded \
        dummy    [dict get $params dummy] \
        rail     $rail \
        ports    $ports]
}

# -----------------------------------------------------------------------------
# Unit capacitor from the kit generator
# -----------------------------------------------------------------------------

proc prim::capacitor_array::bbox {rects} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        set box [list [expr {min([lindex $box 0], [lindex $r 0])}] \
                      [expr {min([lindex $box 1], [lindex $r 1])}] \
                      [expr {max([lindex $box 2], [lindex $r 2])}] \
                      [expr {max([lindex $box 3], [lindex $r 3])}]]
    }
    return $box
}

# Draws one unit in a cell of its own and reads back, relative to the lower
# left corner of its bottom plate, where the kit put the plates and contacts.
proc prim::capacitor_array::unit {w l} {
    variable units
    variable model
    set name [string map {. p} [format "prim_capm_w%s_l%s" [format %g $w] [format %g $l]]]
    if {[dict exists $units $name]} {
        return [dict get $units $name]
    }

    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nx 1 ny 1]]
    save $name

    set shapes [prim::draw::read_shapes $name.mag]
    foreach layer {metal3 mimcap mimcapcontact via3} {
        if {![dict exists $shapes $layer]} {
            error "unit $name: the kit drew no $layer"
        }
    }
    lassign [bbox [dict get $shapes metal3]] x0 y0 x1 y1
    set relative [dict create name $name origin [list $x0 $y0] size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
    foreach {key layer grow} {mimcap mimcap 0 top mimcapcontact 0.005 contact via3 0} {
        lassign [bbox [dict get $shapes $layer]] a b c d
        dict set relative $key [list [expr {$a - $grow - $x0}] [expr {$b - $grow - $y0}] \
                                     [expr {$c + $grow - $x0}] [expr {$d + $grow - $y0}]]
    }
    dict set units $name $relative
    return $relative
}

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

proc prim::capacitor_array::via {layer x y} {
    variable via3_size
    variable via2_size
    variable via1_size
    set size [dict get [dict create via3 $via3_size via2 $via2_size via1 $via1_size] $layer]
    prim::draw::square $layer $x $y $size
}

# A dummy strip with both plates tied together through a via beyond one end:
# the right end (x), the left end (-x), the top end (y) or the bottom end
# (-y). Returns the centre of the tie.
proc prim::capacitor_array::strip {x1 y1 x2 y2 along} {
    variable strip_margin
    variable tie_offset
    variable tie_end
    variable via3_size
    set m $strip_margin
    set half [expr {$via3_size / 2.0 + 0.005}]
    prim::draw::rect mimcap $x1 $y1 $x2 $y2
    prim::draw::rect mimcc [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    prim::draw::rect metal4 [expr {$x1 + $m - 0.005}] [expr {$y1 + $m - 0.005}] \
                            [expr {$x2 - $m + 0.005}] [expr {$y2 - $m + 0.005}]
    if {$along eq "x"} {
        set tx [expr {$x2 + $tie_offset}]
        set ty [expr {($y1 + $y2) / 2.0}]
        prim::draw::rect metal3 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $tie_end}] [expr {$y2 + $m}]
        prim::draw::rect metal4 [expr {$x2 - $m}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
    } elseif {$along eq "-x"} {
        set tx [expr {$x1 - $tie_offset}]
        set ty [expr {($y1 + $y2) / 2.0}]
        prim::draw::rect metal3 [expr {$x1 - $tie_end}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
        prim::draw::rect metal4 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$x1 + $m}] [expr {$ty + $half}]
    } elseif {$along eq "y"} {
        set tx [expr {($x1 + $x2) / 2.0}]
        set ty [expr {$y2 + $tie_offset}]
        prim::draw::rect metal3 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $tie_end}]
        prim::draw::rect metal4 [expr {$tx - $half}] [expr {$y2 - $m}] [expr {$tx + $half}] [expr {$ty + $half}]
    } else {
        set tx [expr {($x1 + $x2) / 2.0}]
        set ty [expr {$y1 - $tie_offset}]
        prim::draw::rect metal3 [expr {$x1 - $m}] [expr {$y1 - $tie_end}] [expr {$x2 + $m}] [expr {$y2 + $m}]
        prim::draw::rect metal4 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$y1 + $m}]
    }
    via via3 $tx $ty
    return [list $tx $ty]
}

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

# Vertical stack, by level from the bottom: level b holds grid row
# rows - 1 - b, and a channel is keyed by the level of its lower row. Every
# channel lists its tracks bottom up as {net y}; lines lists every metal3
# line of the array, the rail lines along the strips included.
proc prim::capacitor_array::stack {plan plate_h} {
    variable plate_gap
    variable clearance
    variable track_width
    variable track_space
    variable strip_width
    variable strip_margin

    set grid   [dict get $plan grid]
    set rail   [dict get $plan rail]
    set tracks [dict get $plan tracks]
    set strips [expr {[dict get $plan dummy] eq "strip"}]
    set rows   [llength $grid]
    set strip_h [expr {$strip_width + 2 * $strip_margin}]
    set track_pitch [expr {$track_width + $track_space}]

    set lines  {}
    set row_y  [dict create]
    set channel [dict create]
    set bottom_strip 0.0
    set y 0.0
    if {$strips} {
        lappend lines [list $rail [expr {$track_width / 2.0}]]
        set bottom_strip $track_width
        set y [expr {$bottom_strip + $strip_h + $plate_gap}]
    }
    for {set b 0} {$b < $rows} {incr b 2} {
        dict set row_y $b $y
        set used 0
        foreach level [list $b [expr {$b + 1}]] {
            if {$level < $rows && [llength [lsearch -all -not -exact [lindex $grid [expr {$rows - 1 - $level}]] D]]} {
                set used 1
            }
        }
        set ty [expr {$y + $plate_h + $clearance + $track_width / 2.0}]
        set list {}
        foreach net [expr {$used ? $tracks : [list $rail]}] {
            lappend list [list $net $ty]
            lappend lines [list $net $ty]
            set ty [expr {$ty + $track_pitch}]
        }
        dict set channel $b $list
        set y [expr {$ty - $track_pitch + $track_width / 2.0 + $clearance}]
        if {$b + 1 < $rows} {
            dict set row_y [expr {$b + 1}] $y
            set y [expr {$y + $plate_h + $plate_gap}]
        }
    }
    set top_strip $y
    set top_line {}
    if {$rows % 2} {
        set top_line [lindex [dict get $channel [expr {$rows - 1}]] end 1]
        set top [expr {$strips ? $y + $strip_h : $y}]
    } elseif {$strips} {
        set top_line [expr {$y + $strip_h + $track_width / 2.0}]
        lappend lines [list $rail $top_line]
        set top [expr {$y + $strip_h + $track_width}]
    } else {
        set top [expr {$y - $plate_gap}]
    }
    return [dict create lines $lines row_y $row_y channel $channel bottom_strip $bottom_strip \
        top_strip $top_strip top_line $top_line top $top]
}

# Rows are stacked bottom up in pairs around a channel of metal3 tracks:
# the lower row of a pair sends its stubs up into the channel and the upper
# row sends them down. A row left over at the top has a channel of its own.
# Every unit has two metal4 stubs, one from its top plate and one from its
# bottom plate contact, and drops a via onto its own net's track. Each stub
# crosses the whole channel, whatever its net, so the wiring capacitance of
# a net grows with its unit count. Stubs of a shared net or of the dummy net
# are the exception and stop on their net's track at the edge of their own
# row, because crossing the other capacitors' tracks would add to their
# capacitance on every unit of the array. Tracks end on metal4 buses, the
# two plates of a floating capacitor on opposite sides, and rail tracks end
# on the tap ring.
#
# Alternate columns are mirrored, so that bottom plate contacts face each
# other and top plates face each other across every column gap. A top plate
# never faces a neighbour's bottom contact, whose coupling would depend on
# the neighbour. The two rows of a pair are mirrored the other way round, and
# top plate stubs leave from the middle of the plate, so that the stubs of
# the two rows keep 1.46 um apart in the channel down to 2 um units. Rows
# facing each other across the gap between pairs are mirrored alike.
proc prim::capacitor_array::draw {cell plan} {
    variable plate_gap
    variable track_width
    variable stub_width
    variable stub_overlap
    variable bus_width
    variable bus_pitch
    variable bus_gap
    variable bus_least
    variable ring_margin
    variable strip_width
    variable strip_margin

    lassign [dict get $plan unit] w l
    set unit [unit $w $l]
    lassign [dict get $unit origin] ox oy
    lassign [dict get $unit size] plate_w plate_h
    lassign [dict get $unit mimcap] mx1 my1 mx2 my2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    lassign [dict get $unit contact] cx1 cy1 cx2 cy2
    set contact_x [expr {($cx1 + $cx2) / 2.0}]

    set grid   [dict get $plan grid]
    set names  [dict get $plan names]
    set rail   [dict get $plan rail]
    set sides  [dict get $plan sides]
    set common [dict get $plan shared]
    set strips [expr {[dict get $plan dummy] eq "strip"}]
    set rows   [llength $grid]
    set cols   [llength [lindex $grid 0]]
    set pitch_x [expr {$plate_w + $plate_gap}]
    set right   [expr {($cols - 1) * $pitch_x + $plate_w}]
    set strip_h [expr {$strip_width + 2 * $strip_margin}]

    set stack [stack $plan $plate_h]
    foreach key {lines row_y channel bottom_strip top_strip top_line top} {
        set $key [dict get $stack $key]
    }

    # Horizontal extent and buses
    set edge_left 0.0
    set edge_right $right
    if {$strips} {
        set edge_left [expr {-$plate_gap - $strip_h}]
        set edge_right [expr {$right + $plate_gap + $strip_h}]
    }
    set bus_x [dict create]
    set count [dict create left 0 right 0]
    foreach net [dict get $plan nets] {
        set side [dict get $sides $net]
        set k [dict get $count $side]
        if {$side eq "left"} {
            dict set bus_x $net [expr {$edge_left - $bus_gap - $bus_width / 2.0 - $k * $bus_pitch}]
        } else {
            dict set bus_x $net [expr {$edge_right + $bus_gap + $bus_width / 2.0 + $k * $bus_pitch}]
        }
        dict incr count $side
    }
    set outer_left [expr {$edge_left - ([dict get $count left] ? $bus_gap + [dict get $count left] * $bus_pitch : 0)}]
    set outer_right [expr {$edge_right + ([dict get $count right] ? $bus_gap + [dict get $count right] * $bus_pitch : 0)}]
    set inner [lmap value [list [expr {$outer_left - $ring_margin}] [expr {-$ring_margin}] \
        [expr {$outer_right + $ring_margin}] [expr {$top + $ring_margin}]] {prim::draw::snap $value}]

    load $cell -silent

    # Units and stubs
    for {set b 0} {$b < $rows} {incr b} {
        set i [expr {$rows - 1 - $b}]
        set y0 [dict get $row_y $b]
        set up [expr {$b % 2 == 0}]
        set list [dict get $channel [expr {$b - $b % 2}]]
        set nets [lmap track $list {lindex $track 0}]
        if {$up} {
            set far [expr {[lindex $list end 1] + $track_width / 2.0}]
        } else {
            set far [expr {[lindex $list 0 1] - $track_width / 2.0}]
        }
        for {set j 0} {$j < $cols} {incr j} {
            set x0 [expr {$j * $pitch_x}]
            set top_x [expr {($tx1 + $tx2) / 2.0}]
            set bottom_x $contact_x
            box 0 0 0 0
            if {($j + ($b + 1) / 2) % 2} {
                getcell [dict get $unit name] h child 0 0 parent \
                    [prim::draw::um [expr {$x0 + $ox + $plate_w}]] [prim::draw::um [expr {$y0 - $oy}]]
                set top_x [expr {$plate_w - $top_x}]
                set bottom_x [expr {$plate_w - $bottom_x}]
            } else {
                getcell [dict get $unit name] child 0 0 parent \
                    [prim::draw::um [expr {$x0 - $ox}]] [prim::draw::um [expr {$y0 - $oy}]]
            }

            lassign [dict get $names [lindex $grid $i $j]] top_net bottom_net
            foreach x [list [expr {$x0 + $top_x}] [expr {$x0 + $bottom_x}]] \
                    near [list $ty2 $cy2] low [list $ty1 $cy1] net [list $top_net $bottom_net] {
                set found [lsearch -all -exact $nets $net]
                set stops [expr {$net eq $rail || $net in $common}]
                if {$up} {
                    set y [lindex $list [lindex $found 0] 1]
                    set start [expr {$y0 + $near - $stub_overlap}]
                    set end [expr {$stops ? $y + $track_width / 2.0 : $far}]
                } else {
                    set y [lindex $list [lindex $found end] 1]
                    set start [expr {$y0 + $low + $stub_overlap}]
                    set end [expr {$stops ? $y - $track_width / 2.0 : $far}]
                }
                prim::draw::rect metal4 [expr {$x - $stub_width / 2.0}] $start \
                                        [expr {$x + $stub_width / 2.0}] $end
                via via3 $x $y
            }
        }
    }

    # Dummy strips, tied to the nearest rail track
    if {$strips} {
        set bottom_line [lindex $lines 0 1]
        set top_level [expr {$rows - 1}]
        for {set j 0} {$j < $cols} {incr j} {
            set x0 [expr {$j * $pitch_x}]
            foreach base [list [expr {$bottom_strip + $strip_margin}] [expr {$top_strip + $strip_margin}]] \
                    line [list $bottom_line $top_line] level [list 0 $top_level] {
                set mirrored [expr {($j + ($level + 1) / 2) % 2}]
                set x1 [expr {$mirrored ? $plate_w - $mx2 : $mx1}]
                set x2 [expr {$mirrored ? $plate_w - $mx1 : $mx2}]
                lassign [strip [expr {$x0 + $x1}] $base [expr {$x0 + $x2}] \
                    [expr {$base + $strip_width}] [expr {$mirrored ? "-x" : "x"}]] tie_x tie_y
                prim::draw::rect metal3 [expr {$tie_x - $track_width / 2.0}] $line \
                                        [expr {$tie_x + $track_width / 2.0}] $tie_y
            }
        }
        for {set b 0} {$b < $rows} {incr b} {
            set y0 [dict get $row_y $b]
            if {$b % 2} {
                set line [lindex [dict get $channel [expr {$b - 1}]] end 1]
            } else {
                set line [lindex [dict get $channel $b] 0 1]
            }
            foreach base [list [expr {-$plate_gap - $strip_margin - $strip_width}] \
                               [expr {$right + $plate_gap + $strip_margin}]] {
                lassign [strip $base [expr {$y0 + $my1}] [expr {$base + $strip_width}] \
                    [expr {$y0 + $my2}] [expr {$b % 2 ? "-y" : "y"}]] tie_x tie_y
                prim::draw::rect metal3 [expr {$tie_x - $track_width / 2.0}] $tie_y \
                                        [expr {$tie_x + $track_width / 2.0}] $line
            }
        }
    }

    # Tracks, and rail tracks down to the ring
    set ring_width [dict get $plan params ring_width]
    set ring_left  [expr {[lindex $inner 0] - $ring_width / 2.0}]
    set ring_right [expr {[lindex $inner 2] + $ring_width / 2.0}]
    set drop_left  [expr {$outer_left - $ring_margin / 2.0}]
    set drop_right [expr {$outer_right + $ring_margin / 2.0}]
    set spans [dict create]
    foreach line $lines {
        lassign $line net y
        if {$net eq $rail} {
            set x1 $drop_left
            set x2 $drop_right
            foreach drop [list $drop_left $drop_right] ring [list $ring_left $ring_right] {
                via via2 $drop $y
                prim::draw::rect metal2 [expr {min($drop, $ring) - $track_width / 2.0}] [expr {$y - $track_width / 2.0}] \
                                        [expr {max($drop, $ring) + $track_width / 2.0}] [expr {$y + $track_width / 2.0}]
                via via1 $ring $y
            }
        } else {
            set x [dict get $bus_x $net]
            if {[dict get $sides $net] eq "left"} {
                set x1 $x
                set x2 $right
            } else {
                set x1 0.0
                set x2 $x
            }
            via via3 $x $y
            dict lappend spans $net $y
        }
        prim::draw::rect metal3 [expr {$x1 - $track_width / 2.0}] [expr {$y - $track_width / 2.0}] \
                                [expr {$x2 + $track_width / 2.0}] [expr {$y + $track_width / 2.0}]
    }

    # Buses and their labels
    set index 1
    foreach net [dict get $plan nets] {
        set x [dict get $bus_x $net]
        set ys [dict get $spans $net]
        set x1 [expr {$x - $bus_width / 2.0}]
        set x2 [expr {$x + $bus_width / 2.0}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2.0}]
        set short [expr {max(0.0, $bus_least - ($y2 - $y1)) / 2.0}]
        set y1 [expr {$y1 - $short}]
        set y2 [expr {$y2 + $short}]
        prim::draw::rect metal4 $x1 $y1 $x2 $y2
        prim::draw::pin $net $index metal4 $x1 $y1 $x2 $y2
        incr index
    }

    prim::ring::outline p $inner $ring_width $rail $index
    return $inner
}

# -----------------------------------------------------------------------------
# Generator
# -----------------------------------------------------------------------------

proc prim::capacitor_array {cell params} {
    set plan [prim::capacitor_array::plan $params]
    prim::capacitor_array::draw $cell $plan
    return [dict get $plan ports]
}
