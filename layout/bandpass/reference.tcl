# =============================================================================
# reference.tcl    Band-pass reference cell from the sizes file
# =============================================================================

# The transistors are drawn as two groups of kit units with the library's
# array router, one in an n-well ring and one in a substrate ring, and the
# resistors with the kit's generator. Every size and unit count comes from
# sizing/bandpass.sizes; the tables below hold topology and layout choices.

namespace eval reference {

    # -------------------------------------------------------------------------
    # Topology (drain, gate, source)
    # -------------------------------------------------------------------------

    variable devices {
        MP1 {n2       n2    vdd}
        MP2 {n1       n2    vdd}
        MP3 {gate     n2    vdd}
        MP4 {vcm      n2    vdd}
        MP5 {gatex    n2    vdd}
        MP6 {gatec    n2    vdd}
        MS1 {start    n2    vdd}
        MS3 {n1       start vdd}
        MN1 {n1       n1    vss}
        MN2 {n2       n1    ns}
        MS2 {start    vss   vss}
        MD  {diode    gate  vss}
        MS  {cascode  vdd   diode}
        MC  {gate     vcm   cascode}
        MDX {diodex   gatex vss}
        MSX {cascodex vdd   diodex}
        MCX {gatex    vcm   cascodex}
        MDC {diodec   gatec vss}
        MSC {cascodec vdd   diodec}
        MCC {gatec    vcm   cascodec}
        MR  {vcm      vcm   shift}
    }
    variable resistors {
        R1 {vss ns}
        R2 {vss shift}
    }
    variable ports {vdd vss gate gatex gatec vcm}
    variable probes {n1 n2 ns}

    # -------------------------------------------------------------------------
    # Arrangement
    # -------------------------------------------------------------------------

    # Fingers that one device of W is folded into; every other device keeps
    # W in one finger. A device's fingers are shared out evenly over its
    # places in the rows below, and D is a dummy tied to the ring.
    variable folds {MP1 2 MP2 2 MP3 2 MP4 2 MR 2}
    variable groups {
        bp_reference_pmos_a {
            {MS1 MP1 MP2 MP3 MP5 MP4}
        }
        bp_reference_pmos_b {
            {MP4 MP6 MP3 MP2 MP1 MS3}
        }
        bp_reference_mirror {
            {D MN2 MN2 MN2 MN2 MN1 MN2 MN2 MN2 MN2 D}
            {MDC MS MSX MSC MS2}
        }
        bp_reference_diode {
            {MD}
            {MD}
            {MDX}
            {MDX}
        }
        bp_reference_diodex {
            {MDX}
            {MDX}
            {MC MCX MCC MR}
        }
    }

    # Resistor finger length (um) and routing pitches
    variable resistor_height 40.0
    variable resistor_gap    1.5
    variable cell_gap        1.5
    variable channel_pitch   0.6
    variable channel_width   0.28
    variable wire_width      0.33
    variable types {nfet_01v8_lvt nlvt pfet_01v8_lvt plvt}
}

proc reference::fail {message} {
    return -code error -level 2 -errorcode {REFERENCE SIZES} $message
}

proc reference::row {sizes device} {
    if {![dict exists $sizes bp_reference/$device]} {
        fail "sizing/bandpass.sizes has no bp_reference/$device"
    }
    dict get $sizes bp_reference/$device
}

# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

# Unit record of one device: type, width of one finger and its fingers
proc reference::unit {sizes device} {
    variable folds
    variable types
    set row [row $sizes $device]
    set model [dict get $row model]
    if {![dict exists $types $model]} {
        fail "bp_reference/$device is $model, which has no unit type"
    }
    if {[dict get $row nf] != 1} {
        fail "bp_reference/$device has nf [dict get $row nf]; fold it here instead"
    }
    set fold [expr {[dict exists $folds $device] ? [dict get $folds $device] : 1}]
    set w [dict get $row w]
    set finger [prim::draw::snap [expr {double($w) / $fold}]]
    if {abs($finger * $fold - $w) > 0.005 * $w} {
        fail "bp_reference/$device: W = $w um in $fold fingers is off the grid by more than 0.5%"
    }
    dict create type [dict get $types $model] w $finger l [dict get $row l] \
        fingers [expr {$fold * [dict get $row mult]}]
}

# Places of every device over all groups, and its unit record
proc reference::records {sizes} {
    variable devices
    variable groups
    set places [dict create]
    dict for {cell rows} $groups {
        foreach row $rows {
            foreach token $row {
                if {$token eq "D"} {
                    continue
                }
                if {![dict exists $devices $token]} {
                    fail "$cell: $token is not a device of bp_reference"
                }
                dict incr places $token
            }
        }
    }
    set records [dict create]
    foreach device [dict keys $devices] {
        if {![dict exists $places $device]} {
            fail "$device is placed in no group"
        }
        set record [unit $sizes $device]
        set count [dict get $places $device]
        if {[dict get $record fingers] < $count} {
            fail "$device has [dict get $record fingers] fingers for $count places"
        }
        dict set records $device [dict merge $record [dict create places $count]]
    }
    return $records
}

# Grid, unit map, rail and ports of one group. Seen counts the places
# already drawn, so that a device's fingers are shared out over groups.
proc reference::group_plan {cell records seenVar} {
    variable devices
    variable groups
    upvar 1 $seenVar seen
    set rows [dict get $groups $cell]

    set kind ""
    foreach row $rows {
        foreach token $row {
            if {$token eq "D"} {
                continue
            }
            set here [string index [dict get $records $token type] 0]
            if {$kind eq ""} {
                set kind $here
            } elseif {$here ne $kind} {
                fail "$cell: $token is not of the group's kind"
            }
        }
    }
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set ring [expr {$kind eq "n" ? "p" : "n"}]

    set grid {}
    set unitmap [dict create]
    set nets {}
    set dummies 0
    foreach row $rows {
        set names {}
        set first ""
        foreach token $row {
            if {$token ne "D" && $first eq ""} {
                set first $token
            }
        }
        foreach token $row {
            if {$token eq "D"} {
                set name D_[incr dummies]
                set record [dict get $records $first]
                set device [prim::params::device [dict create type [dict get $record type] \
                    w [dict get $record w] l [dict get $record l] nf 1]]
                dict set unitmap $name [dict create device $device g $rail d $rail s $rail]
            } else {
                set index [dict incr seen $token]
                set name ${token}_$index
                set record [dict get $records $token]
                set count [dict get $record places]
                set total [dict get $record fingers]
                set nf [expr {$total / $count + ($index <= $total % $count ? 1 : 0)}]
                set device [prim::params::device [dict create type [dict get $record type] \
                    w [dict get $record w] l [dict get $record l] nf $nf]]
                lassign [dict get $devices $token] d g s
                dict set unitmap $name [dict create device $device g $g d $d s $s]
                foreach net [list $g $d $s] {
                    if {$net ne $rail && $net ni $nets} {
                        lappend nets $net
                    }
                }
            }
            lappend names $name
        }
        lappend grid $names
    }

    set ports {}
    foreach net $nets {
        lappend ports $net inout
    }
    lappend ports $rail inout
    dict create grid $grid units $unitmap rail $rail ring $ring ports $ports
}

proc reference::plan {sizes} {
    variable groups
    set records [records $sizes]
    set seen [dict create]
    set plans [dict create]
    foreach cell [dict keys $groups] {
        dict set plans $cell [group_plan $cell $records seen]
    }
    return $plans
}

# Finger count and finger length of one resistor: the bends count one
# width each, as in the kit's value formula.
proc reference::resistor_plan {sizes device} {
    variable resistor_height
    set row [row $sizes $device]
    if {[dict get $row model] ne "res_xhigh_po_0p35" || [dict get $row mult] != 1} {
        fail "bp_reference/$device must be one res_xhigh_po_0p35"
    }
    set w [dict get $row w]
    set length [dict get $row l]
    set fingers [expr {int(ceil($length / $resistor_height))}]
    if {$fingers % 2 == 0} {
        incr fingers
    }
    set finger [prim::draw::snap [expr {($length - ($fingers - 1) * $w) / $fingers}]]
    if {$finger < 2 * $w} {
        fail "bp_reference/$device: L = $length um is too short to fold"
    }
    dict create fingers $fingers l $finger w $w
}

# -----------------------------------------------------------------------------
# Geometry read back from saved cells
# -----------------------------------------------------------------------------

proc reference::labels {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set result [dict create]
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^rlabel\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+(\S+)} \
                $line -> x1 y1 x2 y2 name]} {
            dict set result $name [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $result
}

proc reference::bbox {cell} {
    load $cell -silent
    select top cell
    lmap value [box values] {expr {$value * 0.005}}
}

# Saved rectangles are cut into tiles, so touching pieces are joined first.
proc reference::joined {rects} {
    set result {}
    foreach rect [lsort -real -index 0 $rects] {
        lassign $rect x1 y1 x2 y2
        set merged 0
        set index 0
        foreach other $result {
            lassign $other ox1 oy1 ox2 oy2
            if {$x1 <= $ox2 + 1e-6 && $x2 >= $ox1 - 1e-6 && $y1 <= $oy2 + 1e-6 && $y2 >= $oy1 - 1e-6} {
                lset result $index [list [expr {min($x1, $ox1)}] [expr {min($y1, $oy1)}] \
                    [expr {max($x2, $ox2)}] [expr {max($y2, $oy2)}]]
                set merged 1
                break
            }
            incr index
        }
        if {!$merged} {
            lappend result $rect
        }
    }
    return $result
}

# Via1 centres on the pin of every net: bus ends and, for the rail, the
# taps on the ring's left side, whose label Magic trims to the inner edge.
proc reference::exits {cell rail} {
    set shapes [prim::draw::read_shapes $cell.mag]
    set vias [joined [dict get $shapes via1]]
    set result [dict create]
    dict for {net rect} [labels $cell.mag] {
        lassign $rect x1 y1 x2 y2
        if {$net eq $rail} {
            set x [expr {$x1 + 0.25}]
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
        }
        set points {}
        foreach via $vias {
            set vx [expr {([lindex $via 0] + [lindex $via 2]) / 2.0}]
            set vy [expr {([lindex $via 1] + [lindex $via 3]) / 2.0}]
            if {abs($vx - $x) < 0.01 && $vy >= $y1 && $vy <= $y2} {
                lappend points [list $vx $vy]
            }
        }
        if {$points eq ""} {
            error "$cell: no via on the pin of $net"
        }
        dict set result $net [lsort -real -index 1 $points]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

# Via2 as Magic draws it: the cut with its metal2 enclosure, metal3 around
proc reference::via2 {x y} {
    prim::draw::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    prim::draw::square via2 $x $y 0.28
    prim::draw::square metal3 $x $y 0.33
}

# Local interconnect up to metal3 at one point
proc reference::stack {x y} {
    prim::draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    prim::draw::square viali $x $y 0.17
    prim::draw::rect metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    prim::draw::via1 $x $y
    via2 $x $y
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

proc reference::resistor {cell plan} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] [dict create \
        w [dict get $plan w] l [dict get $plan l] nx [dict get $plan fingers] \
        snake 1 guard 0]]
    save $cell
    set heads [lsort -real -index 1 [dict get [prim::draw::read_shapes $cell.mag] xpolycontact]]
    if {[llength $heads] != 2} {
        error "$cell: the kit drew [llength $heads] resistor heads"
    }
    return $heads
}

proc reference::draw {cell sizes} {
    variable groups
    variable resistors
    variable ports
    variable probes
    variable resistor_gap
    variable cell_gap
    variable channel_pitch
    variable channel_width
    variable wire_width

    # plans first, so that a bad sizes file draws nothing
    set plans [plan $sizes]
    set resistor_plans [dict create]
    foreach device [dict keys $resistors] {
        dict set resistor_plans $device [resistor_plan $sizes $device]
    }

    # groups and resistors as cells of their own
    set placed {}
    foreach group [dict keys $groups] {
        set plan [dict get $plans $group]
        prim::draw::array $group [dict get $plan grid] [dict get $plan units] \
            [dict get $plan rail] [dict get $plan ring] [dict get $plan ports]
        save $group
        lappend placed $group [exits $group [dict get $plan rail]]
    }
    set heads [dict create]
    foreach device [dict keys $resistors] {
        set name ${cell}_[string tolower $device]
        dict set heads $device [resistor $name [dict get $resistor_plans $device]]
    }

    # groups stacked downwards from the top, left edges aligned
    load $cell -silent
    set points {}
    set top 0.0
    foreach {group exits} $placed {
        lassign [bbox $group] x1 y1 x2 y2
        load $cell -silent
        set dx [expr {-$x1}]
        set dy [prim::draw::snap [expr {$top - $y2}]]
        box 0 0 0 0
        getcell $group child 0 0 parent [prim::draw::um $dx] [prim::draw::um $dy]
        dict for {net spots} $exits {
            lassign [lindex $spots end] x y
            lappend points [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        set top [expr {$dy + $y1 - $cell_gap}]
    }

    # resistors side by side below, each head lifted to its own wire
    set left 0.0
    set lift 0.6
    foreach device [dict keys $resistors] {
        set name ${cell}_[string tolower $device]
        lassign [bbox $name] x1 y1 x2 y2
        load $cell -silent
        set dx [prim::draw::snap [expr {$left - $x1}]]
        set dy [prim::draw::snap [expr {$top - $y2 - 2.0}]]
        box 0 0 0 0
        getcell $name child 0 0 parent [prim::draw::um $dx] [prim::draw::um $dy]
        lassign [dict get $resistors $device] low high
        lassign [dict get $heads $device] bottom upper
        foreach head [list $bottom $upper] net [list $low $high] side {-1 1} {
            lassign $head hx1 hy1 hx2 hy2
            set x [expr {($hx1 + $hx2) / 2.0 + $dx}]
            set end [expr {($side < 0 ? $hy1 : $hy2) + $dy}]
            set inner [expr {$end - $side * 0.3}]
            set y [expr {$side < 0 ? $end - 0.6 : $end + $lift}]
            prim::draw::rect locali [expr {$x - 0.085}] $inner [expr {$x + 0.085}] $y
            stack $x $y
            lappend points [list $net $x $y]
        }
        set lift [expr {$lift + 0.8}]
        set left [expr {$dx + $x2 + $resistor_gap}]
    }

    # channel at the left: one metal2 line a net, metal3 wires to it
    set nets {}
    foreach point $points {
        set net [lindex $point 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set channel [dict create]
    set x [expr {-$cell_gap - $channel_width / 2.0}]
    foreach net $nets {
        dict set channel $net $x
        set x [expr {$x - $channel_pitch}]
    }
    set spans [dict create]
    foreach point $points {
        lassign $point net x y
        set cx [dict get $channel $net]
        via2 $x $y
        via2 $cx $y
        prim::draw::rect metal3 $cx [expr {$y - $wire_width / 2.0}] $x [expr {$y + $wire_width / 2.0}]
        dict lappend spans $net $y
    }
    dict for {net ys} $spans {
        set cx [dict get $channel $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.14}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.14}]
        set half [expr {$channel_width / 2.0}]
        prim::draw::rect metal2 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    }

    # ports in the subcircuit's order, then the probed nets
    set index 1
    foreach net $ports {
        if {![dict exists $spans $net]} {
            error "port $net reaches no cell"
        }
        set cx [dict get $channel $net]
        set y [tcl::mathfunc::max {*}[dict get $spans $net]]
        prim::draw::pin $net $index metal2 [expr {$cx - 0.14}] [expr {$y - 0.14}] \
            [expr {$cx + 0.14}] [expr {$y + 0.14}]
        incr index
    }
    foreach net $probes {
        set cx [dict get $channel $net]
        set y [tcl::mathfunc::max {*}[dict get $spans $net]]
        box [prim::draw::um [expr {$cx - 0.14}]] [prim::draw::um [expr {$y - 0.14}]] \
            [prim::draw::um [expr {$cx + 0.14}]] [prim::draw::um [expr {$y + 0.14}]]
        label $net c metal2
    }
    return $ports
}
