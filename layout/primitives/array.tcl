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
    variable ring_margin  0.60
    variable contact      0.17

    variable rows_cache [dict create]
}

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

# Every check runs here, before any cell is loaded.
proc prim::mirror_array::plan {params} {
    set params [prim::with_defaults mirror_array $params]
    prim::params::require $params {type w l weights rows switch dummies}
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

    set weights [dict get $params weights]
    set rows [dict get $params rows]
    set grid [prim::weights::map $weights $rows]

    # A row end that holds the odd unit of a weight needs one stripe more
    # than its dummies, and every row is as long as the others.
    set ends $dummies
    foreach units $weights {
        if {$units % 2} {
            set ends [expr {$dummies + 1}]
        }
    }

    set ports [list out inout gate input vss inout]
    for {set k [expr {[llength $weights] - 1}]} {$k >= 0} {incr k -1} {
        lappend ports f$k input
    }
    return [dict create \
        params  $params \
        device  $device \
        switch  $switch_device \
        weights $weights \
        grid    $grid \
        ends    $ends \
        ports   $ports]
}

# Net of every stripe of one row, left to right
proc prim::mirror_array::stripes {row dummies} {
    lassign $row left slots right
    set nets {}
    set end [expr {$left eq "" ? "vss" : "d$left"}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend nets $end
    }
    lappend nets vss
    foreach name $slots {
        lappend nets [expr {$name eq "D" ? "vss" : "d$name"}] vss
    }
    set end [expr {$right eq "" ? "vss" : "d$right"}]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend nets $end
    }
    return $nets
}

# Drain nets of one row in weight order
proc prim::mirror_array::row_nets {nets} {
    set drains [lsort -unique [lsearch -all -inline -glob $nets d*]]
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

# Rows come in pairs that share one line of gate contacts: the lower row of
# a pair has its contacts on top, the upper row is its mirror image. Every
# source stripe sits at the same x in every row, so the sources run through
# the whole array as metal1 columns up to the ring. Drain stripes reach
# metal2 tracks of their own row, which run over the row's diffusion and
# away from the gate line; the lower row of a pair routes down, the upper
# one up. Tracks end on metal1 buses at the left, and each drain bus runs
# down to the source of its switch below the array.
proc prim::mirror_array::draw {cell plan} {
    variable track_width
    variable track_pitch
    variable pad_half
    variable metal_space
    variable poly_space
    variable stripe_width
    variable bus_width
    variable bus_pitch
    variable bus_gap
    variable switch_pitch
    variable switch_gap
    variable ring_margin

    set device  [dict get $plan device]
    set dummies [dict get $plan ends]
    set grid    [dict get $plan grid]
    set weights [dict get $plan weights]
    set count   [llength $weights]
    set rows    [llength $grid]
    set columns [llength [lindex $grid 0 1]]
    set nf      [expr {2 * $dummies + 2 * $columns}]
    set row     [row_device $device $nf]
    set switch  [prim::draw::unit [dict get $plan switch]]

    set stripes [dict get $row stripes]
    lassign [dict get $row diff] dx1 dy1 dx2 dy2
    lassign [dict get $row contact] cx1 cy1 cx2 cy2
    lassign [dict get $row poly] px1 py1 px2 py2
    set height [expr {$dy2 - $dy1}]
    set flip [expr {$cy1 + $cy2}]
    set xs0 [lindex $stripes 0]
    set xs1 [lindex $stripes end]

    # Stripe nets and tracks of every row
    set nets_of {}
    set tracks_of {}
    foreach entry $grid {
        set nets [stripes $entry $dummies]
        lappend nets_of $nets
        lappend tracks_of [row_nets $nets]
    }

    # Vertical placement: origin of the lower row of every pair
    set origins {}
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
        set y [expr {$upper_top + $gap - $dy1}]
    }

    load $cell -silent

    # Rows, tracks and stripe connections
    set vias [dict create]
    set straps {}
    set bottom_metal 1e9
    set top_metal -1e9
    set column_low 1e9
    set column_high -1e9
    for {set r 0} {$r < $rows} {incr r} {
        set p [expr {$r / 2}]
        set lower [expr {$r % 2 == 0}]
        set origin [lindex $origins $p]
        box 0 0 0 0
        if {$lower} {
            getcell [dict get $row name] child 0 0 parent 0um [prim::draw::um $origin]
            set bottom [expr {$origin + $dy1}]
            set top [expr {$origin + $dy2}]
            lappend straps [expr {$origin + ($cy1 + $cy2) / 2.0}]
        } else {
            set mirror [expr {$origin + $flip}]
            getcell [dict get $row name] v child 0 0 parent 0um [prim::draw::um $mirror]
            set bottom [expr {$mirror - $dy2}]
            set top [expr {$mirror - $dy1}]
        }
        set column_low [expr {min($column_low, $bottom)}]
        set column_high [expr {max($column_high, $top)}]

        # track centres, away from the gate line
        set tracks [lindex $tracks_of $r]
        set track_y [dict create]
        set i 0
        foreach net $tracks {
            if {$lower} {
                dict set track_y $net [expr {$top - $pad_half - $i * $track_pitch}]
            } else {
                dict set track_y $net [expr {$bottom + $pad_half + $i * $track_pitch}]
            }
            incr i
        }

        # stripes: interior sources are columns, drains drop a via
        set nets [lindex $nets_of $r]
        set middle [expr {($bottom + $top) / 2.0}]
        set last [expr {[llength $nets] - 1}]
        set i 0
        foreach net $nets x $stripes {
            set interior [expr {$i >= $dummies && $i <= $last - $dummies}]
            if {$net eq "vss" && $interior && ($i - $dummies) % 2 == 0} {
                incr i
                continue
            }
            if {$net eq "vss"} {
                # jump to the source stripe beside it at mid-height
                set neighbour [expr {$i < $dummies ? $dummies : ($i > $last - $dummies ? $last - $dummies : $i - 1)}]
                horizontal metal1 $middle $x [lindex $stripes $neighbour] $stripe_width
                incr i
                continue
            }
            set ty [dict get $track_y $net]
            vertical metal1 $x $ty [expr {$lower ? $top : $bottom}] $stripe_width
            prim::draw::via1 $x $ty
            dict lappend vias [list $net $ty] $x
            set bottom_metal [expr {min($bottom_metal, $ty - $pad_half)}]
            set top_metal [expr {max($top_metal, $ty + $pad_half)}]
            incr i
        }
    }
    set bottom_metal [expr {min($bottom_metal, $column_low + $py1 - $dy1)}]
    set top_metal [expr {max($top_metal, $column_high + $dy1 - $py1)}]

    # Buses at the left: gate, drains, out
    set diff_left [expr {$dx1}]
    set gate_x [expr {$diff_left - $bus_gap - $bus_width / 2.0}]
    set bus_x [dict create gate $gate_x]
    for {set k 0} {$k < $count} {incr k} {
        dict set bus_x d$k [expr {$gate_x - ($k + 1) * $bus_pitch}]
    }
    dict set bus_x out [expr {$gate_x - ($count + 1) * $bus_pitch}]
    set left_edge [expr {[dict get $bus_x out] - $bus_width / 2.0}]

    # Gate line of every pair on local interconnect, to the gate bus
    foreach strap $straps {
        horizontal locali $strap $gate_x $px2 [expr {$cy2 - $cy1}]
        viali $gate_x $strap
    }

    # Switches below the array, tracks below the switches
    lassign [dict get $switch box] sx1 sy1 sx2 sy2
    set switch_top [expr {$bottom_metal - $switch_gap}]
    set switch_origin [expr {$switch_top - $sy2}]
    set switch_diff [dict get $switch diff]
    set switch_bottom [expr {$switch_origin + $sy1}]
    set lane [expr {$switch_bottom - $switch_gap - $track_width / 2.0}]
    set lanes [dict create out $lane]
    for {set k 0} {$k < $count} {incr k} {
        dict set lanes d$k [expr {$lane - ($k + 1) * $track_pitch}]
    }
    set lowest [expr {$lane - $count * $track_pitch - $track_width / 2.0}]
    set gate_pads {}
    for {set k 0} {$k < $count} {incr k} {
        set origin_x [expr {$k * $switch_pitch - $sx1}]
        box 0 0 0 0
        getcell [dict get $switch name] child 0 0 parent [prim::draw::um $origin_x] [prim::draw::um $switch_origin]
        lassign [dict get $switch stripes] source drain
        set stripe_y [expr {$switch_origin + ([lindex $switch_diff 0] + [lindex $switch_diff 1]) / 2.0}]
        foreach sx [list $source $drain] net [list d$k out] {
            set x [expr {$origin_x + $sx}]
            set ly [dict get $lanes $net]
            vertical metal1 $x $stripe_y $ly $stripe_width
            prim::draw::via1 $x $ly
            dict lappend vias [list $net $ly] $x
        }
        set gx [expr {$origin_x + [lindex [dict get $switch gates] 0]}]
        set gy [expr {$switch_origin + [dict get $switch gate_y]}]
        lappend gate_pads [list $k $gx $gy]
    }
    set right_edge [expr {max($xs1 + $stripe_width, ($count - 1) * $switch_pitch + $sx2 - $sx1)}]

    # Tracks to their buses
    set spans [dict create]
    dict for {key xs} $vias {
        lassign $key net ty
        set x [dict get $bus_x $net]
        horizontal metal2 $ty $x [tcl::mathfunc::max {*}$xs] $track_width
        prim::draw::via1 $x $ty
        dict lappend spans $net $ty
    }

    # Ring outline
    set inner [lmap value [list [expr {$left_edge - $ring_margin}] [expr {$lowest - $ring_margin}] \
        [expr {$right_edge + $ring_margin}] [expr {$top_metal + $ring_margin}]] {prim::draw::snap $value}]

    # Source columns from the lowest row up to the ring
    set i 0
    set last [expr {[llength $stripes] - 1}]
    foreach x $stripes {
        if {$i >= $dummies && $i <= $last - $dummies && ($i - $dummies) % 2 == 0} {
            vertical metal1 $x $column_low [lindex $inner 3] $stripe_width
        }
        incr i
    }

    # Buses and labels
    set index 1
    foreach {net direction} [dict get $plan ports] {
        switch -glob -- $net {
            vss {
                set rail_index $index
            }
            f* {
                set k [string range $net 1 end]
                lassign [lsearch -index 0 -inline $gate_pads $k] - gx gy
                box [prim::draw::um [expr {$gx - 0.1}]] [prim::draw::um [expr {$gy - 0.1}]] \
                    [prim::draw::um [expr {$gx + 0.1}]] [prim::draw::um [expr {$gy + 0.1}]]
                label $net c metal1
                port make $index
            }
            default {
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
        }
        incr index
    }
    for {set k 0} {$k < $count} {incr k} {
        set x [dict get $bus_x d$k]
        set ys [dict get $spans d$k]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $pad_half}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $pad_half}]
        vertical metal1 $x $y1 $y2 $bus_width
        box [prim::draw::um [expr {$x - $bus_width / 2.0}]] [prim::draw::um $y1] \
            [prim::draw::um [expr {$x + $bus_width / 2.0}]] [prim::draw::um $y2]
        label d$k c metal1
    }

    prim::ring::outline p $inner [dict get $plan params ring_width] vss $rail_index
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
