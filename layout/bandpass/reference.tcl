# =============================================================================
# reference.tcl    Band-pass reference cell from the sizes file
# =============================================================================

# The transistors are drawn as strips of kit units, each strip in its own
# n-well or substrate ring, and the resistors with the kit's generator.
# Every size and unit count comes from sizing/bandpass.sizes; the tables
# below hold topology and layout choices only.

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
    variable probes {n1 n2 ns diode diodex diodec}

    # -------------------------------------------------------------------------
    # Arrangement
    # -------------------------------------------------------------------------

    # Fingers that one device of W is folded into; every other device keeps
    # W in one finger. A device's fingers are shared out evenly over its
    # places in the rows below, and D is a dummy tied to the ring. A row
    # {mirror A B} is the library's interdigitated mirror row of A and B,
    # one finger a place, and any devices after B follow it in the row.
    variable folds {MP1 2 MP2 2 MP3 2 MP4 2 MR 2}
    variable groups {
        bp_reference_pmos_a {
            {MS1 MP1 MP2 MP3 MP5 MP4}
        }
        bp_reference_pmos_b {
            {MP4 MP6 MP3 MP2 MP1 MS3}
        }
        bp_reference_mirror {
            {mirror MN1 MN2 MS2}
            {MD}
            {MD}
        }
        bp_reference_diode {
            {MDX}
            {MDX}
            {MDX}
            {MDX}
            {MDX}
            {MDX}
            {MDX}
            {MDX}
        }
        bp_reference_cascode {
            {MC MCX MCC MR}
            {MS MSX MSC MDC}
        }
    }

    # Strips and the resistor block (R) in lines from the top, each line of
    # two slots from the left, each slot a stack of parts from the top. Only
    # two slots fit a line: the first reaches the channel on metal2, the
    # second on metal4 over it.
    variable floorplan {
        {bp_reference_pmos_a bp_reference_pmos_b}
        {{R bp_reference_mirror} {bp_reference_cascode bp_reference_diode}}
    }

    # Resistor finger length and spacings (um). The finger length folds the
    # resistor block to the mirror strip's width. Slots of a line stand
    # further apart than lines and stacked parts, for the n-well spacing of
    # two PMOS strips.
    variable resistor_height 17.5
    variable resistor_gap    1.5
    variable cell_gap        0.5
    variable part_gap        1.0

    # Strip pitches (um). The row gap keeps the last track of a row a track
    # pitch from the first track of the next, as the metal3 pads at the exit
    # of a second slot need.
    variable track_width  0.32
    variable track_pitch  0.65
    variable stub_width   0.26
    variable unit_gap     0.50
    variable track_gap    0.15
    variable row_gap      0.35
    variable ring_margin  0.40
    variable ring_width   0.50
    variable column_width 0.33
    variable column_pitch 0.63
    variable wire_width   0.33

    # Unit types of the kit models
    variable types {nfet_01v8_lvt nlvt pfet_01v8_lvt plvt}
}

proc reference::fail {message} {
    return -code error -level 2 -errorcode {REFERENCE SIZES} $message
}

proc reference::row {sizes device} {
    if {[catch {dict exists $sizes bp_reference/$device} found] || !$found} {
        fail "sizing/bandpass.sizes has no bp_reference/$device"
    }
    set row [dict get $sizes bp_reference/$device]
    foreach key {model w l nf mult} {
        if {[catch {dict get $row $key} value]} {
            fail "bp_reference/$device has no $key"
        }
        if {$key ne "model" && !([string is double -strict $value] && $value > 0)} {
            fail "bp_reference/$device has $key '$value'"
        }
    }
    return $row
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
    set finger [format %g [prim::draw::snap [expr {double($w) / $fold}]]]
    if {abs($finger * $fold - $w) > 0.005 * $w} {
        fail "bp_reference/$device: W = $w um in $fold fingers is off the grid by more than 0.5%"
    }
    dict create type [dict get $types $model] w $finger l [dict get $row l] \
        fingers [expr {$fold * [dict get $row mult]}]
}

# Rows of one group with the mirror rows laid out from the sizes
proc reference::rows_of {sizes cell} {
    variable groups
    set result {}
    foreach row [dict get $groups $cell] {
        if {[lindex $row 0] ne "mirror"} {
            lappend result $row
            continue
        }
        lassign $row - reference output
        set ratio [lmap device [list $reference $output] {dict get [unit $sizes $device] fingers}]
        if {[catch {prim::pattern::mirror_row [dict create ratio $ratio dummies 1]} pattern]} {
            fail "$cell: $reference and $output: $pattern"
        }
        lappend result [concat [lmap token [lindex $pattern 0] {
            string map [list R $reference O $output] $token
        }] [lrange $row 3 end]]
    }
    return $result
}

# Places of every device over all groups, and its unit record
proc reference::records {sizes} {
    variable devices
    variable groups
    set places [dict create]
    foreach cell [dict keys $groups] {
        foreach row [rows_of $sizes $cell] {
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

# Grid, unit map, rail and ring of one group. Seen counts the places
# already drawn, so that a device's fingers are shared out over groups.
proc reference::group_plan {cell rows records seenVar} {
    variable devices
    upvar 1 $seenVar seen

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
                dict incr seen $token
                set index [dict get $seen $token]
                set name ${token}_$index
                set record [dict get $records $token]
                set count [dict get $record places]
                set total [dict get $record fingers]
                set nf [expr {$total / $count + ($index <= $total % $count ? 1 : 0)}]
                set device [prim::params::device [dict create type [dict get $record type] \
                    w [dict get $record w] l [dict get $record l] nf $nf]]
                lassign [dict get $devices $token] d g s
                dict set unitmap $name [dict create device $device g $g d $d s $s]
            }
            lappend names $name
        }
        lappend grid $names
    }

    dict create grid $grid units $unitmap rail $rail ring $ring
}

# LVS holds W only to 1%, so every device's drawn fingers are counted here.
proc reference::plan {sizes} {
    variable groups
    set records [records $sizes]
    set seen [dict create]
    set plans [dict create]
    set drawn [dict create]
    foreach cell [dict keys $groups] {
        set plan [group_plan $cell [rows_of $sizes $cell] $records seen]
        dict for {name entry} [dict get $plan units] {
            if {![string match D_* $name]} {
                dict incr drawn [lindex [split $name _] 0] [dict get $entry device nf]
            }
        }
        dict set plans $cell $plan
    }
    dict for {device record} $records {
        if {[dict get $drawn $device] != [dict get $record fingers]} {
            fail "$device: [dict get $drawn $device] fingers drawn for [dict get $record fingers]"
        }
    }
    return $plans
}

# The kit draws a snake about its centre, so a finger length off the 0.01 um
# grid leaves half-grid edges that Magic extracts several um long.
proc reference::even {value} {
    format %.2f [expr {round($value * 100.0) / 100.0}]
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
    set finger [expr {($length - ($fingers - 1) * $w) / $fingers}]
    if {$finger < 2 * $w - 1e-9} {
        fail "bp_reference/$device: L = $length um is too short to fold"
    }
    dict create fingers $fingers l [even $finger] w $w
}

# Every strip and the resistor block once, in lines of one or two slots
proc reference::check_floorplan {plans} {
    variable floorplan
    set placed [dict create]
    foreach line $floorplan {
        if {[llength $line] < 1 || [llength $line] > 2} {
            fail "floorplan: a line holds [llength $line] slots"
        }
        foreach slot $line {
            if {[llength $slot] < 1} {
                fail "floorplan: a slot holds no part"
            }
            foreach part $slot {
                if {$part ne "R" && ![dict exists $plans $part]} {
                    fail "floorplan: $part is neither a strip nor R"
                }
                if {[dict exists $placed $part]} {
                    fail "floorplan: $part is placed twice"
                }
                dict set placed $part 1
            }
        }
    }
    foreach part [concat R [dict keys $plans]] {
        if {![dict exists $placed $part]} {
            fail "floorplan: $part is placed nowhere"
        }
    }
}

# -----------------------------------------------------------------------------
# Painting
# -----------------------------------------------------------------------------

# Bounding box in um; the sky130A internal unit is 5 nm.
proc reference::bbox {cell} {
    load $cell -silent
    select top cell
    lmap value [box values] {expr {$value * 0.005}}
}

proc reference::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    prim::draw::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc reference::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    prim::draw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Magic draws a via2 cut with its metal2 enclosure (0.28 um) and a via3 cut
# with its metal3 enclosure (0.32 um); the wider metal takes the rest.
proc reference::via2 {x y} {
    prim::draw::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    prim::draw::square via2 $x $y 0.28
}

proc reference::via3 {x y} {
    prim::draw::square via3 $x $y 0.32
    prim::draw::square metal4 $x $y 0.33
}

# Metal2 up to metal4 at one point. The metal3 pad is long enough for the
# metal3 minimum area and low enough for tracks 0.65 um apart.
proc reference::lift {x y} {
    via2 $x $y
    prim::draw::rect metal3 [expr {$x - 0.38}] [expr {$y - 0.165}] [expr {$x + 0.38}] [expr {$y + 0.165}]
    via3 $x $y
}

# Local interconnect up to metal2 at one point
proc reference::stack {x y} {
    prim::draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    prim::draw::square viali $x $y 0.17
    prim::draw::rect metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    prim::draw::via1 $x $y
}

# -----------------------------------------------------------------------------
# Strips
# -----------------------------------------------------------------------------

# Side tracks of one row. Units stand on one diffusion edge (y = 0 here);
# track i runs over the diffusion at 0.2 + i pitches and is reached by every
# stripe at least that high. Nets of the lowest units take the lowest
# tracks, and a net that no free track over the diffusion suits runs below.
proc reference::side_tracks {units} {
    variable track_pitch
    set lowest [dict create]
    foreach unit $units {
        set height [dict get $unit height]
        foreach net [list [dict get $unit s] [dict get $unit d]] {
            if {![dict exists $lowest $net] || $height < [dict get $lowest $net]} {
                dict set lowest $net $height
            }
        }
    }
    set order [lsort -stride 2 -index 1 -real [lsort -stride 2 -index 0 $lowest]]
    set tracks [dict create]
    set over 0
    set under 0
    foreach {net height} $order {
        set y [expr {0.2 + $over * $track_pitch}]
        if {$y <= $height - 0.17} {
            dict set tracks $net $y
            incr over
        } else {
            dict set tracks $net [expr {-0.45 - $under * $track_pitch}]
            incr under
        }
    }
    return $tracks
}

# Draws one strip: rows of units from the top down, gate tracks above each
# row, side tracks over and below it, all on metal2 and running out through
# the ring's left side. Returns the tracks as {net y} and the exit x.
proc reference::strip {cell plan} {
    variable track_width
    variable track_pitch
    variable stub_width
    variable unit_gap
    variable track_gap
    variable row_gap
    variable ring_margin
    variable ring_width

    set rail [dict get $plan rail]
    set unitmap [dict get $plan units]
    set geometry [dict create]
    dict for {name entry} $unitmap {
        dict set geometry $name [prim::draw::unit [dict get $entry device]]
    }

    load $cell -silent
    set tracks {}
    set cursor 0.0
    set right -1e9
    set bottom_edge 0.0
    foreach row [dict get $plan grid] {
        # units with their diffusion height
        set units {}
        set gate_nets {}
        set top 0.0
        foreach name $row {
            set entry [dict get $unitmap $name]
            set unit [dict get $geometry $name]
            lassign [dict get $unit diff] dy1 dy2
            lappend units [dict merge $entry $unit [dict create height [expr {$dy2 - $dy1}]]]
            set top [expr {max($top, [lindex [dict get $unit box] 3] - $dy1)}]
            if {[dict get $entry g] ni $gate_nets} {
                lappend gate_nets [dict get $entry g]
            }
        }
        set side [side_tracks $units]

        # row origin: the diffusion edge sits below the gate tracks
        set gate_count [llength $gate_nets]
        set base [prim::draw::snap [expr {$cursor - $track_width / 2.0 \
            - ($gate_count - 1) * $track_pitch - $track_width / 2.0 - $track_gap - $top}]]
        set gate_y [dict create]
        set k 0
        foreach net $gate_nets {
            dict set gate_y $net [expr {$base + $top + $track_gap + $track_width / 2.0 \
                + ($gate_count - 1 - $k) * $track_pitch}]
            incr k
        }

        set vias [dict create]
        set x 0.0
        set lowest $base
        foreach unit $units {
            lassign [dict get $unit box] bx1 by1 bx2 by2
            lassign [dict get $unit diff] dy1 dy2
            set origin_x [prim::draw::snap [expr {$x - $bx1}]]
            set origin_y [prim::draw::snap [expr {$base - $dy1}]]
            box 0 0 0 0
            getcell [dict get $unit name] child 0 0 parent [prim::draw::um $origin_x] [prim::draw::um $origin_y]
            set lowest [expr {min($lowest, $origin_y + $by1)}]

            # gate stubs up to the gate track
            set net [dict get $unit g]
            set ty [dict get $gate_y $net]
            foreach gx [dict get $unit gates] {
                set xs [expr {$origin_x + $gx}]
                vertical metal1 $xs [expr {$origin_y + [dict get $unit gate_y]}] $ty $stub_width
                prim::draw::via1 $xs $ty
                dict lappend vias [list $net $ty] $xs
            }

            # stripes, source first, to their side tracks
            set index 0
            foreach sx [dict get $unit stripes] {
                set net [dict get $unit [expr {$index % 2 ? "d" : "s"}]]
                set ty [expr {$base + [dict get $side $net]}]
                set xs [expr {$origin_x + $sx}]
                if {$ty < $base + 0.17} {
                    vertical metal1 $xs [expr {$base + 0.1}] $ty $stub_width
                }
                prim::draw::via1 $xs $ty
                dict lappend vias [list $net $ty] $xs
                incr index
            }
            set x [expr {$origin_x + $bx2 + $unit_gap}]
            set right [expr {max($right, $origin_x + $bx2)}]
        }
        dict for {key xs} $vias {
            lappend tracks [list {*}$key [tcl::mathfunc::max {*}$xs]]
            set lowest [expr {min($lowest, [lindex $key 1] - $track_width / 2.0)}]
        }
        set cursor [expr {$lowest - $row_gap}]
        set bottom_edge $lowest
    }

    # ring, rail taps on its left side, tracks out through it
    set inner [lmap value [list [expr {-$ring_margin}] [expr {$bottom_edge - $ring_margin}] \
        [expr {$right + $ring_margin}] $ring_margin] {prim::draw::snap $value}]
    set tap_x [expr {[lindex $inner 0] - $ring_width / 2.0}]
    set exit [prim::draw::snap [expr {[lindex $inner 0] - $ring_width - 0.5}]]
    set result {}
    foreach track $tracks {
        lassign $track net y xmax
        if {$net eq $rail} {
            prim::draw::via1 $tap_x $y
        }
        horizontal metal2 $y $exit [expr {$xmax + 0.17}] $track_width
        lappend result [list $net $y]
    }
    prim::ring::outline [dict get $plan ring] $inner $ring_width $rail 1
    save $cell
    return [dict create tracks $result exit $exit]
}

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

proc reference::snake {cell plan} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] [dict create \
        w [dict get $plan w] l [dict get $plan l] nx [dict get $plan fingers] \
        snake 1 guard 0]]
    save $cell
}

# Body length of a drawn resistor as Magic extracts it
proc reference::extracted_length {cell} {
    load $cell -silent
    extract all
    ext2spice lvs
    ext2spice
    set channel [open $cell.spice r]
    set text [read $channel]
    close $channel
    if {![regexp {res_xhigh_po_0p35\s+l=([0-9.]+)} $text -> length]} {
        error "$cell: no resistor in the extracted netlist"
    }
    return $length
}

# Magic counts the bends of a snake by its own rule, so a trial is drawn
# and extracted first, and the finger length is corrected by the length
# missed over all fingers. The extracted length grows by the finger count
# for each um of finger length.
proc reference::resistor {cell plan length} {
    snake ${cell}_trial $plan
    set missed [expr {$length - [extracted_length ${cell}_trial]}]
    set fingers [dict get $plan fingers]
    dict set plan l [even [expr {[dict get $plan l] + $missed / $fingers}]]
    snake $cell $plan
    set heads [lsort -real -index 1 [dict get [prim::draw::read_shapes $cell.mag] xpolycontact]]
    if {[llength $heads] != 2} {
        error "$cell: the kit drew [llength $heads] resistor heads"
    }
    return $heads
}

# Resistors side by side with their tops at y = 0. Each head is taken up to
# metal2 on a wire of its own, one pitch further out for each resistor, so
# that the wires of the later resistors pass the heads of the earlier ones.
proc reference::resistor_block {cell sizes} {
    variable resistors
    variable resistor_gap
    variable track_pitch
    variable track_width
    set placed {}
    set left 0.0
    set lowest 0.0
    foreach device [dict keys $resistors] {
        set name ${cell}_[string tolower $device]
        set heads [resistor $name [resistor_plan $sizes $device] [dict get [row $sizes $device] l]]
        lassign [bbox $name] x1 y1 x2 y2
        set dx [prim::draw::snap [expr {$left - $x1}]]
        set dy [prim::draw::snap [expr {-$y2}]]
        lappend placed $device $name $heads $dx $dy
        set left [expr {$dx + $x2 + $resistor_gap}]
        set lowest [expr {min($lowest, [lindex [lindex $heads 0] 1] + $dy)}]
    }

    load ${cell}_resistors -silent
    set ends {}
    set step 0
    foreach {device name heads dx dy} $placed {
        box 0 0 0 0
        getcell $name child 0 0 parent [prim::draw::um $dx] [prim::draw::um $dy]
        foreach head $heads net [dict get $resistors $device] side {-1 1} {
            lassign $head hx1 hy1 hx2 hy2
            set x [expr {($hx1 + $hx2) / 2.0 + $dx}]
            if {$side < 0} {
                set end [expr {$hy1 + $dy}]
                set y [expr {$lowest - 0.6 - $step * $track_pitch}]
            } else {
                set end [expr {$hy2 + $dy}]
                set y [expr {$end + 0.6 + $step * $track_pitch}]
            }
            set y [prim::draw::snap $y]
            prim::draw::rect locali [expr {$x - 0.085}] [expr {$end - $side * 0.3}] [expr {$x + 0.085}] $y
            stack $x $y
            lappend ends [list $net $y $x]
        }
        incr step
    }
    set exit -0.5
    set tracks {}
    foreach end $ends {
        lassign $end net y x
        horizontal metal2 $y $exit [expr {$x + 0.17}] $track_width
        lappend tracks [list $net $y]
    }
    save ${cell}_resistors
    return [dict create tracks $tracks exit $exit]
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

# Channel columns at the left, one metal3 line a net; nets whose spans do
# not meet share a column.
proc reference::columns {spans} {
    variable column_pitch
    variable cell_gap
    variable column_width
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set result [dict create]
    foreach entry $order {
        lassign $entry net low high
        set column -1
        for {set c 0} {$c < [llength $ends]} {incr c} {
            if {[lindex $ends $c] < $low - 1.2} {
                set column $c
                break
            }
        }
        if {$column < 0} {
            set column [llength $ends]
            lappend ends $high
        } else {
            lset ends $column $high
        }
        dict set result $net [expr {-$cell_gap - $column_width / 2.0 - $column * $column_pitch}]
    }
    return $result
}

# A net of one part is joined on metal3 just inside the part's ring, one
# column a net, clear of the metal3 pads at the part's exit.
proc reference::local_columns {local exit} {
    variable column_pitch
    variable wire_width
    set x [expr {$exit + 1.0}]
    dict for {net ys} $local {
        if {[llength $ys] < 2} {
            continue
        }
        foreach y $ys {
            horizontal metal2 $y $exit [expr {$x + 0.2}] 0.32
            via2 $x $y
        }
        vertical metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] $wire_width
        set x [expr {$x + $column_pitch}]
    }
}

proc reference::draw {cell sizes} {
    variable resistors
    variable floorplan
    variable ports
    variable probes
    variable cell_gap
    variable part_gap
    variable column_width
    variable wire_width

    # every plan before any drawing
    set plans [plan $sizes]
    foreach device [dict keys $resistors] {
        resistor_plan $sizes $device
    }
    check_floorplan $plans
    set drawn [dict create]
    foreach line $floorplan {
        foreach part [concat {*}$line] {
            if {$part eq "R"} {
                set name ${cell}_resistors
                dict set drawn $name [resistor_block $cell $sizes]
            } else {
                dict set drawn $part [strip $part [dict get $plans $part]]
            }
        }
    }

    # nets that stay inside one part
    set owners [dict create]
    dict for {name part} $drawn {
        foreach track [dict get $part tracks] {
            set net [lindex $track 0]
            if {![dict exists $owners $net] || $name ni [dict get $owners $net]} {
                dict lappend owners $net $name
            }
        }
    }

    # lines from the top down, each slot right of the one before
    load $cell -silent
    set points {}
    set top 0.0
    foreach line $floorplan {
        set left 0.0
        set lowest $top
        set layer metal2
        foreach slot $line {
            set slot_top $top
            set slot_right $left
            foreach part $slot {
                set name [expr {$part eq "R" ? "${cell}_resistors" : $part}]
                lassign [bbox $name] x1 y1 x2 y2
                load $cell -silent
                set dx [prim::draw::snap [expr {$left - $x1}]]
                set dy [prim::draw::snap [expr {$slot_top - $y2}]]
                box 0 0 0 0
                getcell $name child 0 0 parent [prim::draw::um $dx] [prim::draw::um $dy]
                set exit [expr {[dict get $drawn $name exit] + $dx}]
                set local [dict create]
                foreach track [dict get $drawn $name tracks] {
                    lassign $track net y
                    set y [expr {$y + $dy}]
                    if {[llength [dict get $owners $net]] == 1 && $net ni [concat $ports $probes]} {
                        dict lappend local $net $y
                    } else {
                        lappend points [list $net $y $exit $layer]
                    }
                }
                local_columns $local $exit
                set slot_top [expr {$dy + $y1 - $cell_gap}]
                set slot_right [expr {max($slot_right, $dx + $x2)}]
                set lowest [expr {min($lowest, $dy + $y1)}]
            }
            set left [expr {$slot_right + $part_gap}]
            set layer metal4
        }
        set top [expr {$lowest - $cell_gap}]
    }

    # channel
    set spans [dict create]
    foreach point $points {
        lassign $point net y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set spans $net [list $y $y]
        }
    }
    set channel [columns $spans]
    foreach point $points {
        lassign $point net y exit layer
        set cx [dict get $channel $net]
        if {$layer eq "metal2"} {
            horizontal metal2 $y $cx $exit 0.32
            via2 $cx $y
        } else {
            lift $exit $y
            horizontal metal4 $y $cx $exit $wire_width
            via3 $cx $y
        }
    }
    # A column of one point still meets the metal3 minimum area.
    dict for {net span} $spans {
        lassign $span low high
        vertical metal3 [dict get $channel $net] [expr {$low - 0.37}] [expr {$high + 0.37}] $column_width
    }

    # ports in the subcircuit's order, then the probed nets
    set index 1
    foreach net [concat $ports $probes] {
        if {![dict exists $spans $net]} {
            error "net $net reaches no strip"
        }
        set cx [dict get $channel $net]
        set y [lindex [dict get $spans $net] 1]
        box [prim::draw::um [expr {$cx - 0.15}]] [prim::draw::um [expr {$y - 0.15}]] \
            [prim::draw::um [expr {$cx + 0.15}]] [prim::draw::um [expr {$y + 0.15}]]
        label $net c metal3
        if {$net in $ports} {
            port make $index
            incr index
        }
    }
    return $ports
}
