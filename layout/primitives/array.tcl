# =============================================================================
# array.tcl    Weighted current arrays with series switches
# =============================================================================

namespace eval prim::mirror_array {

    # -------------------------------------------------------------------------
    # Pitches (um)
    # -------------------------------------------------------------------------

    variable track_width  0.26
    variable track_pitch  0.40
    variable pad_half     0.17
    variable metal_space  0.14
    variable poly_space   0.21
    variable stripe_width 0.23
    variable bus_width    0.26
    variable bus_pitch    0.60
    variable bus_gap      0.60
    variable switch_pitch 2.60
    variable switch_gap   0.40
    variable stage_gap    0.40
    variable pad_area     0.09
    variable ring_margin  0.60
    variable contact      0.17
    variable tap_width    0.41
    variable tap_space    0.30
    variable tap_reach_limit 14.0

    variable rows_cache [dict create]
}

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

# Every check runs here, before any cell is loaded.
proc prim::mirror_array::plan {params} {
    set params [prim::with_defaults mirror_array $params]
    prim::params::require $params {type w l weights rows switch dummies deal chains}
    set device [prim::params::device [dict merge $params {nf 1}]]
    if {[dict get $device type] ne "nlvt"} {
        prim::params::fail type "a current array is drawn in nlvt only, with NMOS switches"
    }
    set switch [dict get $params switch]
    if {[catch {llength $switch} length] || $length != 2} {
        prim::params::fail switch "expected {w l} in um, got '$switch'"
    }
    lassign $switch switch_w switch_l
    if {[catch {prim::params::device [dict create type nlvt w $switch_w l $switch_l nf 1]} switch_device]} {
        prim::params::fail switch $switch_device
    }
    set dummies [prim::params::integer $params dummies 1 4]
    prim::check_ring_width $params

    set records [prim::weights::records [dict get $params weights]]
    set chains [dict get $params chains]
    if {$chains ni {row column}} {
        prim::params::fail chains "'$chains' is not row or column"
    }
    if {$chains eq "column"} {
        set firsts {}
        foreach record $records {
            if {[llength [dict get $record gates]] > 2} {
                prim::params::fail chains "a column holds two switches, not '[dict get $record gates]'"
            }
            lappend firsts [lindex [dict get $record gates] 0]
        }
        foreach record $records {
            set net [lindex [dict get $record gates] 1]
            if {$net ne "" && $net in $firsts} {
                prim::params::fail chains "gate net '$net' drives switches in both rows of a column"
            }
        }
    }
    set rows [dict get $params rows]
    set arrangement [prim::weights::arrange $records $rows [dict get $params deal]]
    set grid [dict get $arrangement grid]

    # A row end that holds the odd unit of a weight needs one stripe more
    # than its dummies, and every row is as long as the others.
    set ends $dummies
    foreach record $records {
        if {![dict get $record stacked] && [dict get $record units] % 2} {
            set ends [expr {$dummies + 1}]
        }
    }

    set ports [list out inout gate input vss inout]
    foreach net [gate_ports $records] {
        lappend ports $net input
    }
    return [dict create \
        params  $params \
        device  $device \
        switch  $switch_device \
        weights [lmap record $records {dict get $record units}] \
        records $records \
        grid    $grid \
        kinds   [dict get $arrangement kinds] \
        ends    $ends \
        ports   $ports]
}

# Switch gate nets in port order: those of the switches nearest the drains
# first, and within one place in the chains by falling name, so that one
# switch a weight gives f<n-1> down to f0.
proc prim::mirror_array::gate_ports {records} {
    set stages [tcl::mathfunc::max {*}[lmap record $records {llength [dict get $record gates]}]]
    set result {}
    for {set j 0} {$j < $stages} {incr j} {
        set here {}
        foreach record $records {
            set net [lindex [dict get $record gates] $j]
            if {$net ne "" && $net ni $result && $net ni $here} {
                lappend here $net
            }
        }
        lappend result {*}[lsort -dictionary -decreasing $here]
    }
    return $result
}

# Net of every stripe of one row, left to right. KINDS gives the kind of
# every column, all plain if empty: a plain slot is vss d vss, a stacked
# one vss u d u vss, and neighbouring slots share their vss stripe.
proc prim::mirror_array::stripes {row dummies {kinds {}}} {
    lassign $row left slots right
    if {$kinds eq ""} {
        set kinds [lrepeat [llength $slots] plain]
    }
    set nets {}
    set end [expr {$left eq "" ? "vss" : "d$left"}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend nets $end
    }
    lappend nets vss
    foreach name $slots kind $kinds {
        if {$kind eq "stacked"} {
            if {$name eq "D"} {
                lappend nets vss vss vss vss
            } else {
                lappend nets u$name d$name u$name vss
            }
        } else {
            lappend nets [expr {$name eq "D" ? "vss" : "d$name"}] vss
        }
    }
    set end [expr {$right eq "" ? "vss" : "d$right"}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend nets $end
    }
    return $nets
}

# Stripe indices of the source columns: the vss stripes between slots
proc prim::mirror_array::sources {dummies kinds} {
    set i $dummies
    set result [list $i]
    foreach kind $kinds {
        incr i [expr {$kind eq "stacked" ? 4 : 2}]
        lappend result $i
    }
    return $result
}

# Drain and stack nets of one row in weight order
proc prim::mirror_array::row_nets {nets} {
    set drains [lsort -unique [lsearch -all -inline -regexp $nets {^[du][0-9]+$}]]
    return [lsort -dictionary $drains]
}

# -----------------------------------------------------------------------------
# Row device from the kit generator
# -----------------------------------------------------------------------------

# One row is one kit device of nf fingers, without gate vias, so that its
# gate contacts can be joined on local interconnect. Stripe positions and
# the diffusion, contact and poly extents are read back from the saved cell.
proc prim::mirror_array::row_device {device nf} {
    variable rows_cache
    set model [dict get $device model]
    set name [string map {. p} [format "prim_row_%s_w%s_l%s_nf%d" [dict get $device type] \
        [dict get $device w] [dict get $device l] $nf]]
    if {[dict exists $rows_cache $name]} {
        return [dict get $rows_cache $name]
    }
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [dict create \
        w [dict get $device w] l [dict get $device l] nf $nf m 1 guard 0 \
        topc 1 botc 0 full_metal 1 viagate 0]]
    save $name

    set shapes [prim::draw::read_shapes $name.mag]
    foreach layer {ndiffc polycont poly} {
        if {![dict exists $shapes $layer]} {
            error "row $name: the kit drew no $layer"
        }
    }
    set stripes [lsort -real [lmap r [dict get $shapes ndiffc] {
        expr {([lindex $r 0] + [lindex $r 2]) / 2.0}
    }]]
    if {[llength $stripes] != $nf + 1} {
        error "row $name: [llength $stripes] stripes for $nf fingers"
    }
    lassign [prim::capacitor_array::bbox [dict get $shapes ndiff]] dx1 dy1 dx2 dy2
    lassign [prim::capacitor_array::bbox [dict get $shapes polycont]] cx1 cy1 cx2 cy2
    lassign [prim::capacitor_array::bbox [dict get $shapes poly]] px1 py1 px2 py2
    set geometry [dict create name $name stripes $stripes diff [list $dx1 $dy1 $dx2 $dy2] \
        contact [list $cx1 $cy1 $cx2 $cy2] poly [list $px1 $py1 $px2 $py2]]
    dict set rows_cache $name $geometry
    return $geometry
}

# Reach of a row's stripes past its diffusion to its last track
proc prim::mirror_array::extension {tracks height} {
    variable track_pitch
    variable pad_half
    if {$tracks == 0} {
        return 0.0
    }
    return [expr {max(0.0, 2 * $pad_half + ($tracks - 1) * $track_pitch - $height)}]
}

# -----------------------------------------------------------------------------
# Painting helpers
# -----------------------------------------------------------------------------

proc prim::mirror_array::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    prim::draw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
                            [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc prim::mirror_array::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    prim::draw::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
                            [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Local interconnect to metal1 contact
proc prim::mirror_array::viali {x y} {
    variable contact
    prim::draw::rect locali [expr {$x - $contact / 2.0}] [expr {$y - $contact / 2.0 - 0.08}] \
                            [expr {$x + $contact / 2.0}] [expr {$y + $contact / 2.0 + 0.08}]
    prim::draw::square viali $x $y $contact
    prim::draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

# Metal1 of a switch's gate contact, from its saved unit cell: the
# bounding box of the metal1 above its diffusion, in the unit's frame.
proc prim::mirror_array::gate_pad {switch} {
    set shapes [prim::draw::read_shapes [dict get $switch name].mag]
    set top [lindex [dict get $switch diff] 1]
    set box {1e9 1e9 -1e9 -1e9}
    foreach r [dict get $shapes metal1] {
        lassign $r x1 y1 x2 y2
        if {$y1 < $top} {
            continue
        }
        set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
                      [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
    }
    if {[lindex $box 0] > [lindex $box 2]} {
        error "switch [dict get $switch name]: no metal1 on its gate contact"
    }
    return $box
}

# Vertical placement of the rows. Rows come in pairs that share one line of
# gate contacts: the lower row of a pair has its contacts on top, the upper
# row is its mirror image. Each row's tracks run over its diffusion and
# away from the gate line, and the gap between two pairs holds the tracks
# of both rows beside it. With TAPS, every gap is wide enough for a
# substrate tap strip in its middle, and one more strip lies below the
# lowest row. Returns the rows, each {lower bottom top tracks}, with
# tracks a dictionary of net and track centre, and the straps, strips and
# metal extents.
proc prim::mirror_array::place_rows {row tracks_of taps} {
    variable track_pitch
    variable pad_half
    variable metal_space
    variable poly_space
    variable tap_width
    variable tap_space

    lassign [dict get $row diff] dx1 dy1 dx2 dy2
    lassign [dict get $row contact] cx1 cy1 cx2 cy2
    lassign [dict get $row poly] px1 py1 px2 py2
    set height [expr {$dy2 - $dy1}]
    set flip [expr {$cy1 + $cy2}]
    set rows [llength $tracks_of]
    set clear [expr {max($tap_space, $dy1 - $py1 + $poly_space)}]
    set tap_gap [expr {2 * $clear + $tap_width}]

    # origin of the lower row of every pair
    set origins {}
    set strips {}
    set y [expr {-$dy1 + [extension [llength [lindex $tracks_of 0]] $height]}]
    for {set p 0} {$p < $rows / 2} {incr p} {
        lappend origins $y
        if {$p == $rows / 2 - 1} {
            break
        }
        set upper_top [expr {$y + $flip - $dy1}]
        set gap [expr {$poly_space + 2 * ($dy1 - $py1)}]
        set rise [extension [llength [lindex $tracks_of [expr {2 * $p + 1}]]] $height]
        set fall [extension [llength [lindex $tracks_of [expr {2 * $p + 2}]]] $height]
        set needed [expr {$rise + $fall + ($rise > 0 || $fall > 0 ? $metal_space : 0.0)}]
        set gap [expr {max($gap, $needed, $metal_space)}]
        if {$taps} {
            set gap [prim::draw::snap [expr {max($gap, $tap_gap)}]]
            lappend strips [prim::draw::snap [expr {$upper_top + $gap / 2.0}]]
        }
        set y [expr {$upper_top + $gap - $dy1}]
    }

    set placed {}
    set straps {}
    set bottom_metal 1e9
    set top_metal -1e9
    set column_low 1e9
    set column_high -1e9
    for {set r 0} {$r < $rows} {incr r} {
        set lower [expr {$r % 2 == 0}]
        set origin [lindex $origins [expr {$r / 2}]]
        if {$lower} {
            set bottom [expr {$origin + $dy1}]
            set top [expr {$origin + $dy2}]
            lappend straps [expr {$origin + ($cy1 + $cy2) / 2.0}]
        } else {
            set bottom [expr {$origin + $flip - $dy2}]
            set top [expr {$origin + $flip - $dy1}]
        }
        set column_low [expr {min($column_low, $bottom)}]
        set column_high [expr {max($column_high, $top)}]
        set track_y [dict create]
        set i 0
        foreach net [lindex $tracks_of $r] {
            if {$lower} {
                set ty [expr {$top - $pad_half - $i * $track_pitch}]
            } else {
                set ty [expr {$bottom + $pad_half + $i * $track_pitch}]
            }
            dict set track_y $net $ty
            set bottom_metal [expr {min($bottom_metal, $ty - $pad_half)}]
            set top_metal [expr {max($top_metal, $ty + $pad_half)}]
            incr i
        }
        lappend placed [list $lower $origin $bottom $top $track_y]
    }
    set bottom_metal [expr {min($bottom_metal, $column_low + $py1 - $dy1)}]
    set top_metal [expr {max($top_metal, $column_high + $dy1 - $py1)}]
    if {$taps} {
        set strip [prim::draw::snap [expr {$column_low - $clear - $tap_width / 2.0}]]
        set strips [linsert $strips 0 $strip]
        set bottom_metal [expr {min($bottom_metal, $strip - $tap_width / 2.0)}]
    }
    return [dict create rows $placed straps $straps strips $strips bottom_metal $bottom_metal \
        top_metal $top_metal column_low $column_low column_high $column_high]
}

# Worst distance of any n-diffusion of the array to a substrate contact:
# the ring's contact lines, and the strips {y x1 x2} that span an area's
# whole width. AREAS are the diffusion boxes {x1 y1 x2 y2}; a point's
# distance to a contact line is taken along x or y, as the latch-up rule
# grows the contacts square.
proc prim::mirror_array::tap_reach {areas inner ring_width strips} {
    lassign $inner ix1 iy1 ix2 iy2
    set half [expr {$ring_width / 2.0}]
    set left [expr {$ix1 - $half}]
    set right [expr {$ix2 + $half}]
    set worst 0.0
    foreach area $areas {
        lassign $area ax1 ay1 ax2 ay2
        # along x, from the ring's sides
        set middle [expr {($left + $right) / 2.0}]
        set x [expr {min(max($middle, $ax1), $ax2)}]
        set across [expr {min($x - $left, $right - $x)}]
        # along y, from the nearest lines below and above the area
        set lines [list [expr {$iy1 - $half}] [expr {$iy2 + $half}]]
        foreach strip $strips {
            lassign $strip y x1 x2
            if {$x1 <= $ax1 && $x2 >= $ax2} {
                lappend lines $y
            }
        }
        set below -1e9
        set above 1e9
        foreach line $lines {
            if {$line <= $ay1} {
                set below [expr {max($below, $line)}]
            }
            if {$line >= $ay2} {
                set above [expr {min($above, $line)}]
            }
        }
        set along [expr {min($ay2 - $below, $above - $ay1)}]
        set worst [expr {max($worst, min($across, $along))}]
    }
    return $worst
}

# Every source stripe sits at the same x in every row, so the sources run
# through the whole array as metal1 columns up to the ring; a stacked
# column keeps its middle stripe for its drain. Drain and stack stripes
# reach metal2 tracks of their own row; the lower row of a pair routes
# down, the upper one up. Tracks end on metal1 buses at the left, and each
# drain bus runs down to the source of its first switch below the array.
# The switches of one weight stand in a chain, each drain joined to the
# next source on metal1, and the last drain reaches the out track. In a
# column the second switch stands in a second row, with the drain and out
# tracks between the two. A switch gate net of one switch is a pin on its
# gate contact; one shared by several switches is a metal2 track between
# the switches and the array, or below the second row.
# An array whose n-diffusion would lie too far from the ring's contacts
# gets substrate tap strips between its row pairs and below it, tied to the
# source columns.
proc prim::mirror_array::draw {cell plan} {
    variable track_width
    variable track_pitch
    variable pad_half
    variable stripe_width
    variable bus_width
    variable bus_pitch
    variable bus_gap
    variable switch_pitch
    variable switch_gap
    variable stage_gap
    variable pad_area
    variable ring_margin
    variable tap_width
    variable tap_reach_limit
    variable contact
    variable metal_space

    set device  [dict get $plan device]
    set dummies [dict get $plan ends]
    set grid    [dict get $plan grid]
    set kinds   [dict get $plan kinds]
    set records [dict get $plan records]
    set ring_width [dict get $plan params ring_width]
    set count   [llength $records]
    set rows    [llength $grid]
    set sources [sources $dummies $kinds]
    set nf      [expr {2 * $dummies + [lindex $sources end] - [lindex $sources 0]}]
    set row     [row_device $device $nf]
    set switch  [prim::draw::unit [dict get $plan switch]]

    set stripes [dict get $row stripes]
    lassign [dict get $row diff] dx1 dy1 dx2 dy2
    lassign [dict get $row contact] cx1 cy1 cx2 cy2
    lassign [dict get $row poly] px1 py1 px2 py2
    set flip [expr {$cy1 + $cy2}]
    set xs1 [lindex $stripes end]

    # Stripe nets and tracks of every row
    set nets_of {}
    set tracks_of {}
    foreach entry $grid {
        set nets [stripes $entry $dummies $kinds]
        lappend nets_of $nets
        lappend tracks_of [row_nets $nets]
    }

    # Buses at the left: gate, stacks, drains, out
    set gate_x [expr {$dx1 - $bus_gap - $bus_width / 2.0}]
    set bus_x [dict create gate $gate_x]
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        if {[dict get [lindex $records $k] stacked]} {
            lappend order u$k
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend order d$k
    }
    lappend order out
    set i 0
    foreach net $order {
        dict set bus_x $net [expr {$gate_x - [incr i] * $bus_pitch}]
    }
    set left_edge [expr {[dict get $bus_x out] - $bus_width / 2.0}]

    # Switch gate nets of more than one switch run on tracks above the
    # switches, the others end in a pin on their gate contact.
    set uses [dict create]
    foreach record $records {
        foreach net [dict get $record gates] {
            dict incr uses $net
        }
    }
    set shared {}
    foreach {net direction} [dict get $plan ports] {
        if {[dict exists $uses $net] && [dict get $uses $net] > 1} {
            lappend shared $net
        }
    }

    # A row of single switches starts at x = 0, below the middle of the
    # array, as the signed-off tiles were drawn. A row of chains is about
    # as wide as the array, so it moves left as far as it must to end with
    # the array, but not past the array's left end.
    lassign [dict get $switch box] sx1 sy1 sx2 sy2
    lassign [dict get $switch stripes] source drain
    set switch_diff [dict get $switch diff]
    set array_right [expr {$xs1 + $stripe_width}]
    set column [expr {[dict get $plan params chains] eq "column"}]
    set second_row 0
    foreach record $records {
        set second_row [expr {$second_row || ($column && [llength [dict get $record gates]] == 2)}]
    }
    if {$column} {
        # The second switch of a chain stands in a lower row, flipped and
        # moved right by one stripe pitch, so that the first one's drain
        # drops straight onto its source. Three stripe lines of a chain
        # cross the lanes between the two rows.
        set stage_pitch [expr {$drain - $source}]
        set chain_pitch [expr {ceil((2 * $stage_pitch + $bus_width + $metal_space) * 100.0 - 1e-6) / 100.0}]
        set row_width [expr {($count - 1) * $chain_pitch + $stage_pitch + $sx2 - $sx1}]
        set start [prim::draw::snap [expr {max($dx1, $array_right - $row_width)}]]
    } else {
        set stage_pitch [expr {$sx2 - $sx1 + $stage_gap}]
        set row_width [expr {($count - 1) * $switch_pitch + $sx2 - $sx1}]
        set chains 0
        foreach record $records {
            set extra [expr {[llength [dict get $record gates]] - 1}]
            set row_width [expr {$row_width + $extra * $stage_pitch}]
            incr chains [expr {$extra > 0}]
        }
        set start 0.0
        if {$chains && $row_width > $array_right} {
            set start [prim::draw::snap [expr {max($dx1, $array_right - $row_width)}]]
        }
    }
    set right_edge [expr {max($array_right, $start + $row_width)}]

    # Gate tracks above the first switches, and in a column below the second
    set below {}
    if {$column} {
        foreach record $records {
            set net [lindex [dict get $record gates] 1]
            if {$net in $shared && $net ni $below} {
                lappend below $net
            }
        }
        set shared [lmap net $shared {if {$net in $below} continue; set net}]
    }

    # Placement, with tap strips across the rows if the ring alone is too
    # far away
    set strip_x1 $dx1
    set strip_x2 $dx2
    foreach taps {0 1} {
        set placement [place_rows $row $tracks_of $taps]
        set bottom_metal [dict get $placement bottom_metal]
        set top_metal [dict get $placement top_metal]

        set gate_track [dict create]
        set y [expr {$bottom_metal - $switch_gap - $track_width / 2.0}]
        foreach net $shared {
            dict set gate_track $net $y
            set y [expr {$y - $track_pitch}]
        }
        set switch_top [expr {$bottom_metal - $switch_gap}]
        if {[llength $shared]} {
            set switch_top [expr {$y + $track_pitch - $track_width / 2.0 - $switch_gap}]
        }
        set switch_origin [expr {$switch_top - $sy2}]
        set switch_bottom [expr {$switch_origin + $sy1}]
        set lane [expr {$switch_bottom - $switch_gap - $track_width / 2.0}]
        set lowest [expr {$lane - $count * $track_pitch - $track_width / 2.0}]
        if {$second_row} {
            set second_origin [expr {$lowest - $switch_gap + $sy1}]
            set y [expr {$second_origin - $sy2 - $switch_gap - $track_width / 2.0}]
            set lowest [expr {$second_origin - $sy2}]
            foreach net $below {
                dict set gate_track $net $y
                set lowest [expr {$y - $track_width / 2.0}]
                set y [expr {$y - $track_pitch}]
            }
        }
        set inner [lmap value [list [expr {$left_edge - $ring_margin}] [expr {$lowest - $ring_margin}] \
            [expr {$right_edge + $ring_margin}] [expr {$top_metal + $ring_margin}]] {prim::draw::snap $value}]

        set areas {}
        foreach placed [dict get $placement rows] {
            lassign $placed lower origin bottom top
            lappend areas [list $dx1 $bottom $dx2 $top]
        }
        lappend areas [list $start [expr {$switch_origin + [lindex $switch_diff 0]}] \
            [expr {$start + $row_width}] [expr {$switch_origin + [lindex $switch_diff 1]}]]
        if {$second_row} {
            lappend areas [list $start [expr {$second_origin - [lindex $switch_diff 1]}] \
                [expr {$start + $row_width}] [expr {$second_origin - [lindex $switch_diff 0]}]]
        }
        set spans [lmap strip [dict get $placement strips] {list $strip $strip_x1 $strip_x2}]
        set reach [tap_reach $areas $inner $ring_width $spans]
        if {$reach <= $tap_reach_limit} {
            break
        }
        if {$taps} {
            error "mirror_array: n-diffusion lies [format %.1f $reach] um from a substrate contact even with tap strips"
        }
    }

    load $cell -silent

    # Rows, tracks and stripe connections
    set vias [dict create]
    set straps [dict get $placement straps]
    set first [lindex $sources 0]
    set final [lindex $sources end]
    foreach placed [dict get $placement rows] nets $nets_of {
        lassign $placed lower origin bottom top track_y
        box 0 0 0 0
        if {$lower} {
            getcell [dict get $row name] child 0 0 parent 0um [prim::draw::um $origin]
        } else {
            getcell [dict get $row name] v child 0 0 parent 0um [prim::draw::um [expr {$origin + $flip}]]
        }

        # stripes: interior sources are columns, drains drop a via
        set middle [expr {($bottom + $top) / 2.0}]
        set i 0
        foreach net $nets x $stripes {
            if {$net eq "vss" && $i in $sources} {
                incr i
                continue
            }
            if {$net eq "vss"} {
                # jump to the source stripe beside it at mid-height
                set neighbour [expr {$i < $first ? $first : ($i > $final ? $final : $i - 1)}]
                horizontal metal1 $middle $x [lindex $stripes $neighbour] $stripe_width
                incr i
                continue
            }
            set ty [dict get $track_y $net]
            vertical metal1 $x $ty [expr {$lower ? $top : $bottom}] $stripe_width
            prim::draw::via1 $x $ty
            dict lappend vias [list $net $ty] $x
            incr i
        }
    }

    # Gate line of every pair on local interconnect, to the gate bus
    foreach strap $straps {
        horizontal locali $strap $gate_x $px2 [expr {$cy2 - $cy1}]
        viali $gate_x $strap
    }

    # Tap strips across the rows, on the source columns
    set strips [dict get $placement strips]
    foreach strip $strips {
        foreach layer {psubdiff locali} {
            horizontal $layer $strip $strip_x1 $strip_x2 $tap_width
        }
        horizontal psubdiffcont $strip [expr {$strip_x1 + 0.12}] [expr {$strip_x2 - 0.12}] $contact
        foreach i $sources {
            prim::draw::square viali [lindex $stripes $i] $strip $contact
        }
    }

    # Switches below the array and its gate tracks, tracks below the switches
    set lanes [dict create out $lane]
    for {set k 0} {$k < $count} {incr k} {
        dict set lanes d$k [expr {$lane - ($k + 1) * $track_pitch}]
    }
    set middle_y [expr {([lindex $switch_diff 0] + [lindex $switch_diff 1]) / 2.0}]
    set gate_y [dict get $switch gate_y]
    lassign [gate_pad $switch] gx1 gy1 gx2 gy2
    set pad_width [expr {$gx2 - $gx1}]
    set pad_height [expr {$gy2 - $gy1}]
    set pad_rise 0.0
    if {$pad_width * $pad_height < $pad_area} {
        # the kit's contact of a short switch is below the metal1 area rule
        set pad_rise [expr {ceil($pad_area / $pad_width * 200.0 - 1e-6) / 200.0 - $pad_height}]
    }
    set gate_pads {}
    set gate_vias [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set gates [dict get [lindex $records $k] gates]
        set stages [llength $gates]
        set j 0
        set previous_y 0.0
        foreach net $gates {
            set origin_x [expr {$start + $j * $stage_pitch - $sx1}]
            box 0 0 0 0
            if {$column && $j == 1} {
                set origin_y $second_origin
                set sign -1.0
                getcell [dict get $switch name] v child 0 0 parent [prim::draw::um $origin_x] [prim::draw::um $origin_y]
            } else {
                set origin_y $switch_origin
                set sign 1.0
                getcell [dict get $switch name] child 0 0 parent [prim::draw::um $origin_x] [prim::draw::um $origin_y]
            }
            set stripe_y [expr {$origin_y + $sign * $middle_y}]
            set gy [expr {$origin_y + $sign * $gate_y}]
            if {$j == 0} {
                set x [expr {$origin_x + $source}]
                set ly [dict get $lanes d$k]
                vertical metal1 $x $stripe_y $ly $stripe_width
                prim::draw::via1 $x $ly
                dict lappend vias [list d$k $ly] $x
            } elseif {$column} {
                vertical metal1 [expr {$origin_x + $source}] $previous_y $stripe_y $stripe_width
            } else {
                horizontal metal1 $stripe_y [expr {$origin_x - $stage_pitch + $drain}] \
                    [expr {$origin_x + $source}] $stripe_width
            }
            if {$j == $stages - 1} {
                set x [expr {$origin_x + $drain}]
                set ly [dict get $lanes out]
                vertical metal1 $x $stripe_y $ly $stripe_width
                prim::draw::via1 $x $ly
                dict lappend vias [list out $ly] $x
            }
            set gx [expr {$origin_x + [lindex [dict get $switch gates] 0]}]
            if {[dict exists $gate_track $net]} {
                set ty [dict get $gate_track $net]
                vertical metal1 $gx $gy $ty $bus_width
                prim::draw::via1 $gx $ty
                dict lappend gate_vias $net $gx
            } else {
                if {$pad_rise > 0} {
                    set y1 [expr {$origin_y + $sign * $gy1}]
                    set y2 [expr {$origin_y + $sign * ($gy2 + $pad_rise)}]
                    prim::draw::rect metal1 [expr {$origin_x + $gx1}] [expr {min($y1, $y2)}] \
                        [expr {$origin_x + $gx2}] [expr {max($y1, $y2)}]
                }
                lappend gate_pads [list $net $gx $gy]
            }
            set previous_y $stripe_y
            incr j
        }
        if {$column} {
            set start [expr {$start + $chain_pitch}]
        } else {
            set start [expr {$start + ($stages - 1) * $stage_pitch + $switch_pitch}]
        }
    }

    # Tracks to their buses
    set spans [dict create]
    dict for {key xs} $vias {
        lassign $key net ty
        set x [dict get $bus_x $net]
        horizontal metal2 $ty $x [tcl::mathfunc::max {*}$xs] $track_width
        prim::draw::via1 $x $ty
        dict lappend spans $net $ty
    }

    # Source columns from the lowest row, or the lowest strip, up to the ring
    set column_low [dict get $placement column_low]
    if {[llength $strips]} {
        set column_low [expr {min($column_low, [lindex $strips 0] - $contact / 2.0 - 0.06)}]
    }
    foreach i $sources {
        vertical metal1 [lindex $stripes $i] $column_low [lindex $inner 3] $stripe_width
    }

    # Buses and labels
    set index 1
    foreach {net direction} [dict get $plan ports] {
        if {$net eq "vss"} {
            set rail_index $index
        } elseif {[dict exists $gate_track $net]} {
            set xs [dict get $gate_vias $net]
            set ty [dict get $gate_track $net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad_half}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad_half}]
            horizontal metal2 $ty $x1 $x2 $track_width
            prim::draw::pin $net $index metal2 $x1 [expr {$ty - $track_width / 2.0}] \
                $x2 [expr {$ty + $track_width / 2.0}]
        } elseif {[dict exists $uses $net]} {
            lassign [lsearch -index 0 -inline $gate_pads $net] - gx gy
            box [prim::draw::um [expr {$gx - 0.1}]] [prim::draw::um [expr {$gy - 0.1}]] \
                [prim::draw::um [expr {$gx + 0.1}]] [prim::draw::um [expr {$gy + 0.1}]]
            label $net c metal1
            port make $index
        } else {
            set x [dict get $bus_x $net]
            if {$net eq "gate"} {
                set ys $straps
            } else {
                set ys [dict get $spans $net]
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad_half}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad_half}]
            vertical metal1 $x $y1 $y2 $bus_width
            prim::draw::pin $net $index metal1 [expr {$x - $bus_width / 2.0}] $y1 \
                [expr {$x + $bus_width / 2.0}] $y2
        }
        incr index
    }
    foreach net [lrange $order 0 end-1] {
        set x [dict get $bus_x $net]
        set ys [dict get $spans $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad_half}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad_half}]
        vertical metal1 $x $y1 $y2 $bus_width
        box [prim::draw::um [expr {$x - $bus_width / 2.0}]] [prim::draw::um $y1] \
            [prim::draw::um [expr {$x + $bus_width / 2.0}]] [prim::draw::um $y2]
        label $net c metal1
    }

    prim::ring::outline p $inner $ring_width vss $rail_index
    return $inner
}

# -----------------------------------------------------------------------------
# Generator
# -----------------------------------------------------------------------------

proc prim::mirror_array {cell params} {
    set plan [prim::mirror_array::plan $params]
    prim::mirror_array::draw $cell $plan
    return [dict get $plan ports]
}
