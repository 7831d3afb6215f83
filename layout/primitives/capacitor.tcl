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
    variable track_space  0.4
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

# Nets in order of first appearance, top plate before bottom
proc prim::capacitor_array::nets_of {records} {
    set nets {}
    foreach record $records {
        lassign $record name count top bottom
        if {[string is upper $name]} {
            foreach net [list $top $bottom] {
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}

# Bus side of every net, with the two plates of each capacitor on opposite
# sides, so that no track of one plate passes under the bus of the other.
proc prim::capacitor_array::sides {records nets} {
    set side [dict create]
    foreach seed $nets {
        if {[dict exists $side $seed]} {
            continue
        }
        dict set side $seed left
        for {set pass 0} {$pass < [llength $nets]} {incr pass} {
            foreach record $records {
                lassign $record name count top bottom
                foreach {known other} [list $top $bottom $bottom $top] {
                    if {[dict exists $side $known] && ![dict exists $side $other]} {
                        dict set side $other [expr {[dict get $side $known] eq "left" ? "right" : "left"}]
                    }
                }
            }
        }
    }
    foreach record $records {
        lassign $record name count top bottom
        if {[dict get $side $top] eq [dict get $side $bottom]} {
            prim::params::fail caps "the capacitors close a loop of an odd number of nets, so $top and $bottom cannot be wired from opposite sides"
        }
    }
    return $side
}

# Nets that more than one capacitor uses
proc prim::capacitor_array::shared {records} {
    set users [dict create]
    foreach record $records {
        lassign $record name count top bottom capacitor
        foreach net [list $top $bottom] {
            if {![dict exists $users $net] || $capacitor ni [dict get $users $net]} {
                dict lappend users $net $capacitor
            }
        }
    }
    return [dict keys [dict filter $users script {net list} {expr {[llength $list] > 1}}]]
}

# Track order in every channel: the nets of one bus side, a rail track, the
# nets of the other side, with rail tracks at both edges. The two plates of
# every capacitor then have like neighbours, the rail on one side and the
# other capacitors' plates of their own side on the other. The side holding
# shared nets comes first, shared nets at its start.
proc prim::capacitor_array::track_order {records nets sides rail} {
    set common [shared $records]
    set groups [dict create left {} right {}]
    foreach net [concat $common $nets] {
        set side [dict get $sides $net]
        if {$net ni [dict get $groups $side]} {
            dict lappend groups $side $net
        }
    }
    set first left
    if {[llength $common]} {
        set first [dict get $sides [lindex $common 0]]
    }
    set second [expr {$first eq "left" ? "right" : "left"}]
    return [concat [list $rail] [dict get $groups $first] [list $rail] [dict get $groups $second] [list $rail]]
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
    set nets [nets_of $records]

    set rail [dict get $params dummy_net]
    if {![regexp {^[a-z][a-z0-9_]*$} $rail]} {
        prim::params::fail dummy_net "'$rail' is not a net name"
    }
    if {$rail in $nets} {
        prim::params::fail dummy_net "$rail is also a capacitor net"
    }
    prim::check_ring_width $params

    set names [dict create D [list $rail $rail]]
    foreach record $records {
        lassign $record name count top bottom
        dict set names $name [list $top $bottom]
    }
    set sides [sides $records $nets]
    set ports {}
    foreach net [concat $nets [list $rail]] {
        lappend ports $net inout
    }
    return [dict create \
        params $params \
        unit   $unit \
        grid   $grid \
        names  $names \
        nets   $nets \
        sides  $sides \
        tracks [track_order $records $nets $sides $rail] \
        shared [shared $records] \
        dummy  [dict get $params dummy] \
        rail   $rail \
        ports  $ports]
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
# the right end (x), the left end (-x) or the top end (y). Returns the centre
# of the tie.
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
    } else {
        set tx [expr {($x1 + $x2) / 2.0}]
        set ty [expr {$y2 + $tie_offset}]
        prim::draw::rect metal3 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $tie_end}]
        prim::draw::rect metal4 [expr {$tx - $half}] [expr {$y2 - $m}] [expr {$tx + $half}] [expr {$ty + $half}]
    }
    via via3 $tx $ty
    return [list $tx $ty]
}

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

# Rows are stacked bottom up, each with a channel of metal3 tracks above it.
# Every unit sends two metal4 stubs up across the whole channel, one from
# its top plate and one from its bottom plate contact, and drops a via onto
# its own net's track. Each stub thus crosses every track once, whatever its
# net, so the wiring capacitance of a net grows with its unit count. A net
# that several capacitors share is the exception: its track comes first and
# its stubs stop there, because crossing the other capacitors' tracks would
# add to their capacitance on every unit of the array. Tracks end on metal4
# buses, the two plates of a capacitor on opposite sides, and rail tracks
# end on the tap ring.
#
# Odd columns are mirrored, so that bottom plate contacts face each other
# and top plates face each other across every column gap. A top plate never
# faces a neighbour's bottom plate contact, whose coupling would depend on
# the neighbour.
proc prim::capacitor_array::draw {cell plan} {
    variable plate_gap
    variable clearance
    variable track_width
    variable track_space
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
    set tracks [dict get $plan tracks]
    set sides  [dict get $plan sides]
    set common [dict get $plan shared]
    set strips [expr {[dict get $plan dummy] eq "strip"}]
    set rows   [llength $grid]
    set cols   [llength [lindex $grid 0]]
    set pitch_x [expr {$plate_w + $plate_gap}]
    set right   [expr {($cols - 1) * $pitch_x + $plate_w}]
    set strip_h [expr {$strip_width + 2 * $strip_margin}]
    set track_pitch [expr {$track_width + $track_space}]

    # Vertical stack
    set lines  {}
    set row_y  [dict create]
    set channel [dict create]
    set y 0.0
    if {$strips} {
        lappend lines [list $rail [expr {$track_width / 2.0}]]
        set bottom_strip [expr {$track_width + $clearance}]
        set y [expr {$bottom_strip + $strip_h + $plate_gap}]
    }
    for {set i [expr {$rows - 1}]} {$i >= 0} {incr i -1} {
        dict set row_y $i $y
        set used [expr {[llength [lsearch -all -not -exact [lindex $grid $i] D]] > 0}]
        set ty [expr {$y + $plate_h + $clearance + $track_width / 2.0}]
        set list {}
        foreach net [expr {$used ? $tracks : [list $rail]}] {
            lappend list [list $net $ty]
            lappend lines [list $net $ty]
            set ty [expr {$ty + $track_pitch}]
        }
        dict set channel $i $list
        set y [expr {$ty - $track_pitch + $track_width / 2.0 + $clearance}]
    }
    set top_strip $y
    if {$strips} {
        set y [expr {$y + $strip_h}]
    }
    set top $y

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
    for {set i 0} {$i < $rows} {incr i} {
        set y0 [dict get $row_y $i]
        set list [dict get $channel $i]
        set stub_top [expr {[lindex $list end 1] + $track_width / 2.0}]
        set nets [lmap track $list {lindex $track 0}]
        for {set j 0} {$j < $cols} {incr j} {
            set x0 [expr {$j * $pitch_x}]
            set top_x [expr {$tx2 - $stub_width / 2.0}]
            set bottom_x $contact_x
            box 0 0 0 0
            if {$j % 2} {
                getcell [dict get $unit name] h child 0 0 parent \
                    [prim::draw::um [expr {$x0 + $ox + $plate_w}]] [prim::draw::um [expr {$y0 - $oy}]]
                set top_x [expr {$plate_w - $top_x}]
                set bottom_x [expr {$plate_w - $bottom_x}]
            } else {
                getcell [dict get $unit name] child 0 0 parent \
                    [prim::draw::um [expr {$x0 - $ox}]] [prim::draw::um [expr {$y0 - $oy}]]
            }

            lassign [dict get $names [lindex $grid $i $j]] top_net bottom_net
            foreach x [list [expr {$x0 + $top_x}] [expr {$x0 + $bottom_x}]] base [list $ty2 $cy2] \
                    net [list $top_net $bottom_net] {
                set y [lindex $list [lsearch -exact $nets $net] 1]
                set end [expr {$net in $common ? $y + $track_width / 2.0 : $stub_top}]
                prim::draw::rect metal4 [expr {$x - $stub_width / 2.0}] [expr {$y0 + $base - $stub_overlap}] \
                                        [expr {$x + $stub_width / 2.0}] $end
                via via3 $x $y
            }
        }
    }

    # Dummy strips, tied to the nearest rail track
    if {$strips} {
        set bottom_line [lindex $lines 0 1]
        set top_line [lindex [dict get $channel 0] end 1]
        for {set j 0} {$j < $cols} {incr j} {
            set x0 [expr {$j * $pitch_x}]
            set along [expr {$j % 2 ? "-x" : "x"}]
            set x1 [expr {$j % 2 ? $plate_w - $mx2 : $mx1}]
            set x2 [expr {$j % 2 ? $plate_w - $mx1 : $mx2}]
            foreach base [list [expr {$bottom_strip + $strip_margin}] [expr {$top_strip + $strip_margin}]] \
                    line [list $bottom_line $top_line] {
                lassign [strip [expr {$x0 + $x1}] $base [expr {$x0 + $x2}] \
                    [expr {$base + $strip_width}] $along] tie_x tie_y
                prim::draw::rect metal3 [expr {$tie_x - $track_width / 2.0}] $line \
                                        [expr {$tie_x + $track_width / 2.0}] $tie_y
            }
        }
        for {set i 0} {$i < $rows} {incr i} {
            set y0 [dict get $row_y $i]
            set line [lindex [dict get $channel $i] 0 1]
            foreach base [list [expr {-$plate_gap - $strip_margin - $strip_width}] \
                               [expr {$right + $plate_gap + $strip_margin}]] {
                lassign [strip $base [expr {$y0 + $my1}] [expr {$base + $strip_width}] \
                    [expr {$y0 + $my2}] y] tie_x tie_y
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
