# =============================================================================
# draw.tcl    Unit devices, routing tracks and arrays in Magic
# =============================================================================

namespace eval prim::draw {

    # -------------------------------------------------------------------------
    # Pitches (um)
    # -------------------------------------------------------------------------

    variable track_width  0.32
    variable track_pitch  0.70
    variable via_size     0.26
    variable via_long     0.34
    variable stub_width   0.26
    variable bus_width    0.40
    variable bus_pitch    0.80
    variable unit_gap     0.50
    variable track_gap    0.40
    variable row_gap      0.50
    variable ring_margin  0.60

    variable units [dict create]
}

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

proc prim::draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc prim::draw::um {value} {
    return [format %.3fum [snap $value]]
}

proc prim::draw::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc prim::draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The wider metal of each side meets the one-direction via enclosure.
proc prim::draw::via1 {x y} {
    variable via_size
    variable via_long
    set half [expr {$via_size / 2.0}]
    set long [expr {$via_long / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    rect metal2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    square via1 $x $y $via_size
}

proc prim::draw::pin {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# -----------------------------------------------------------------------------
# Unit devices from the kit generator
# -----------------------------------------------------------------------------

proc prim::draw::unit_name {device} {
    set name [format "prim_%s_w%s_l%s_nf%d" [dict get $device type] \
        [dict get $device w] [dict get $device l] [dict get $device nf]]
    return [string map {. p} $name]
}

# Draws one unit in a cell of its own, with gate contacts on top only, and
# reads back where the kit generator put the contacts.
proc prim::draw::unit {device} {
    variable units
    set name [unit_name $device]
    if {[dict exists $units $name]} {
        return [dict get $units $name]
    }

    set model [dict get $device model]
    set drawn [dict merge [sky130::${model}_defaults] [dict create \
        w [dict get $device w] l [dict get $device l] nf [dict get $device nf] \
        m 1 guard 0 topc 1 botc 0 full_metal 1]]
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw $drawn
    save $name

    set geometry [dict merge [read_unit $name.mag] [dict create name $name]]
    dict set units $name $geometry
    return $geometry
}

# Rectangles of a saved cell in um, keyed by layer
proc prim::draw::read_shapes {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

proc prim::draw::read_unit {path} {
    set shapes [read_shapes $path]

    # outline and diffusion extent
    set box {1e9 1e9 -1e9 -1e9}
    set diff {1e9 -1e9}
    dict for {name rects} $shapes {
        if {$name in {checkpaint nwell}} {
            continue
        }
        foreach r $rects {
            set box [list [expr {min([lindex $box 0], [lindex $r 0])}] \
                          [expr {min([lindex $box 1], [lindex $r 1])}] \
                          [expr {max([lindex $box 2], [lindex $r 2])}] \
                          [expr {max([lindex $box 3], [lindex $r 3])}]]
            if {[string match *diff $name]} {
                set diff [list [expr {min([lindex $diff 0], [lindex $r 1])}] \
                               [expr {max([lindex $diff 1], [lindex $r 3])}]]
            }
        }
    }
    if {[lindex $diff 0] > [lindex $diff 1] || ![dict exists $shapes viali]} {
        error "unit $path: no diffusion or contacts were drawn"
    }

    # source and drain stripes, gate contacts
    set stripes {}
    set gates {}
    set gate_y ""
    foreach r [dict get $shapes viali] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y > [lindex $diff 0] && $y < [lindex $diff 1]} {
            lappend stripes $x
        } elseif {$y >= [lindex $diff 1]} {
            lappend gates $x
            set gate_y $y
        }
    }
    set stripes [lsort -real -unique $stripes]
    set gates [lsort -real -unique $gates]
    return [dict create box $box diff $diff stripes $stripes gates $gates gate_y $gate_y]
}

# -----------------------------------------------------------------------------
# Arrays
# -----------------------------------------------------------------------------

# Places a grid of units, routes every terminal to metal2 tracks above and
# below its row, joins each net's tracks on a metal1 bus at the left, and
# closes the tap ring around it. A unit map entry gives device, g, d and s;
# stripes alternate source and drain from the left.
proc prim::draw::array {cell grid unitmap rail kind ports {ring_width 0.5} {least {0 0}}} {
    variable track_width
    variable track_pitch
    variable stub_width
    variable bus_width
    variable bus_pitch
    variable unit_gap
    variable track_gap
    variable row_gap
    variable ring_margin

    # unit cells
    set geometry [dict create]
    dict for {unitname entry} $unitmap {
        dict set geometry $unitname [unit [dict get $entry device]]
    }

    load $cell -silent
    set tracks {}
    set ytop 0.0
    set xright -1e9
    set ybottom 0.0
    set ycursor 0.0

    foreach row $grid {
        # nets of this row
        set gate_nets {}
        set side_nets {}
        foreach unitname $row {
            set entry [dict get $unitmap $unitname]
            if {[dict get $entry g] ni $gate_nets} {
                lappend gate_nets [dict get $entry g]
            }
            foreach net [list [dict get $entry s] [dict get $entry d]] {
                if {$net ni $side_nets} {
                    lappend side_nets $net
                }
            }
        }

        # gate tracks, units, source and drain tracks
        set gate_y [dict create]
        set y [expr {$ycursor - $track_width / 2.0}]
        foreach net $gate_nets {
            dict set gate_y $net $y
            set y [expr {$y - $track_pitch}]
        }
        set last_gate [expr {$y + $track_pitch}]
        set top 0.0
        set bottom 0.0
        foreach unitname $row {
            set box [dict get $geometry $unitname box]
            set top [expr {max($top, [lindex $box 3])}]
            set bottom [expr {min($bottom, [lindex $box 1])}]
        }
        set origin_y [snap [expr {$last_gate - $track_width / 2.0 - $track_gap - $top}]]
        set side_y [dict create]
        set y [expr {$origin_y + $bottom - $track_gap - $track_width / 2.0}]
        foreach net $side_nets {
            dict set side_y $net $y
            set y [expr {$y - $track_pitch}]
        }
        set ycursor [expr {$y + $track_pitch - $track_width / 2.0 - $row_gap}]

        set x 0.0
        set vias [dict create]
        foreach unitname $row {
            set entry [dict get $unitmap $unitname]
            set unit [dict get $geometry $unitname]
            lassign [dict get $unit box] bx1 by1 bx2 by2
            set origin_x [snap [expr {$x - $bx1}]]
            box 0 0 0 0
            getcell [dict get $unit name] child 0 0 parent [um $origin_x] [um $origin_y]

            # gate stubs up to the gate track
            set track [dict get $gate_y [dict get $entry g]]
            foreach gx [dict get $unit gates] {
                set xs [expr {$origin_x + $gx}]
                set ys [expr {$origin_y + [dict get $unit gate_y]}]
                rect metal1 [expr {$xs - $stub_width / 2.0}] $ys [expr {$xs + $stub_width / 2.0}] $track
                via1 $xs $track
                dict lappend vias [list [dict get $entry g] $track] $xs
            }

            # source and drain stubs down to their tracks
            set index 0
            lassign [dict get $unit diff] dy1 dy2
            foreach sx [dict get $unit stripes] {
                set net [dict get $entry [expr {$index % 2 ? "d" : "s"}]]
                set track [dict get $side_y $net]
                set xs [expr {$origin_x + $sx}]
                set ys [expr {$origin_y + ($dy1 + $dy2) / 2.0}]
                rect metal1 [expr {$xs - $stub_width / 2.0}] $ys [expr {$xs + $stub_width / 2.0}] $track
                via1 $xs $track
                dict lappend vias [list $net $track] $xs
                incr index
            }
            set x [expr {$origin_x + $bx2 + $unit_gap}]
            set xright [expr {max($xright, $origin_x + $bx2)}]
        }
        dict for {key xs} $vias {
            lappend tracks [list {*}$key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set ybottom [expr {$ycursor + $row_gap}]
    }

    # metal1 buses at the left
    set buses [dict create]
    set bus_x [expr {-$unit_gap - $bus_width / 2.0}]
    foreach net [dict keys $ports] {
        if {$net eq $rail} {
            continue
        }
        dict set buses $net $bus_x
        set bus_x [expr {$bus_x - $bus_pitch}]
    }
    set xleft [expr {$bus_x + $bus_pitch - $bus_width / 2.0}]

    # ring outline
    set inner [list [expr {$xleft - $ring_margin}] [expr {$ybottom - $ring_margin}] \
                    [expr {$xright + $ring_margin}] [expr {$ytop + $ring_margin}]]
    lassign $least least_width least_height
    if {[lindex $inner 2] - [lindex $inner 0] < $least_width} {
        lset inner 2 [expr {[lindex $inner 0] + $least_width}]
    }
    if {[lindex $inner 3] - [lindex $inner 1] < $least_height} {
        lset inner 1 [expr {[lindex $inner 3] - $least_height}]
    }
    set inner [lmap value $inner {snap $value}]
    set ring_left [expr {[lindex $inner 0] - $ring_width / 2.0}]
    set ring_right [expr {[lindex $inner 2] + $ring_width / 2.0}]

    # tracks
    set spans [dict create]
    foreach track $tracks {
        lassign $track net y x1 x2
        if {$net eq $rail} {
            set x1 $ring_left
            set x2 $ring_right
            via1 $x1 $y
            via1 $x2 $y
        } else {
            if {![dict exists $buses $net]} {
                error "net $net has no port"
            }
            set x1 [dict get $buses $net]
            via1 $x1 $y
            dict lappend spans $net $y
        }
        rect metal2 [expr {$x1 - $track_width / 2.0}] [expr {$y - $track_width / 2.0}] \
                    [expr {$x2 + $track_width / 2.0}] [expr {$y + $track_width / 2.0}]
    }

    # buses and their labels
    set index 1
    dict for {net direction} $ports {
        if {$net eq $rail} {
            set rail_index $index
        } else {
            if {![dict exists $spans $net]} {
                error "port $net is not connected to any unit"
            }
            set ys [dict get $spans $net]
            set x [dict get $buses $net]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - $track_width / 2.0}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + $track_width / 2.0}]
            rect metal1 [expr {$x - $bus_width / 2.0}] $y1 [expr {$x + $bus_width / 2.0}] $y2
            pin $net $index metal1 [expr {$x - $bus_width / 2.0}] $y1 [expr {$x + $bus_width / 2.0}] $y2
        }
        incr index
    }

    prim::ring::outline $kind $inner $ring_width $rail $rail_index
    return $inner
}
