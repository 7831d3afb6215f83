# =============================================================================
# area.tcl    Area budget of the band-pass block from drawn cells
# =============================================================================

# Run from the project root after layout/area_measure.tcl:
#   tclsh layout/area.tcl RUN ?-measurements F? ?-sizes F? ?-schematic F? ?-netlists DIR? ?-cells CONFIG?

source [file join [file dirname [file normalize [info script]]] .. sizing sizes.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval area {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable target 42500
    variable limit  50000

    # The plan gives guard rings, wiring and spacing 9500 um2 against
    # 33000 um2 for the four device regions, and that proportion is kept,
    # because no part of the block is placed yet to measure it from.
    variable share 0.29

    # A drawn subcell holds its own rings and wiring, and the top cell adds
    # placement space and the wiring between subcells, taken as this share
    # of the drawn subcells until the top cell is drawn.
    variable placement_share 0.15

    # Regions whose drawn subcells are held to their joint budget
    variable bias_regions {tails reference}

    # Regions with the plan's own budget, in the plan's order
    variable regions {
        capacitors  14000  {capacitor arrays of A and B}
        tails        9000  {tail arrays, gate-line diodes and switches}
        reference    5000  {reference and its resistors}
        pairs        5000  {pairs, loads, common-mode amplifiers and followers}
        rings        9500  {guard rings, wiring and spacing}
    }

    # Every device of the sizes file falls under the first rule whose
    # pattern matches cell/device and whose model pattern matches its model.
    # units: count times the tile's area a unit. inside: switches and dummies
    # within the unit area of their array tile. gate: gate area over the tile's gate density.
    # resistor: drawn by area_measure.tcl.
    variable rules {
        capacitors  {bp_core/CA*}                            *       units     cap_node            {node A}
        capacitors  {bp_core/CB*}                            *       units     cap_node            {node B}
        tails       {bp_tail_loop1/MT* bp_tail_loop2/MT*}    *       units     arr_loop_tail       {loop tails}
        tails       {bp_tail_loss/MT* bp_tail_loss/MU*}      *       units     arr_loop_tail       {loss tail}
        tails       {bp_tail_input/MT*}                      *       units     arr_loop_tail       {input tail}
        tails       {bp_reference/MD}                        *       units     arr_loop_tail       {main gate-line diode}
        tails       {bp_tail_cm/MT*}                         *       units     arr_cm_tail         {common-mode tails}
        tails       {bp_follower/MT}                         *       units     arr_cm_tail         {follower tails}
        tails       {bp_reference/MDC}                       *       units     arr_cm_tail         {common-mode gate-line diode}
        tails       {bp_tail_negative/MT* bp_tail_negative/MU*}
                                                             *       units     arr_negative_tail   {negative pair's product tail}
        tails       {bp_reference/MDX}                       *       units     arr_negative_tail   {product gate-line diode}
        tails       {bp_tail_*/MS* bp_tail_negative/M[FQ]*}  *       inside    -                   {switches}
        tails       {bp_tail_*/MDUMMY*}                      *       inside    -                   {dummies}
        reference   {bp_reference/R*}                        *       resistor  -                   {resistors}
        reference   {bp_reference/M*}                        pfet_*  gate      mid_plvt_2to4       {reference PMOS}
        reference   {bp_reference/M*}                        nfet_*  gate      mid_nlvt_1to8       {reference NMOS}
        pairs       {bp_core/MA* bp_cmfb_a/MP}               *       gate      mid_plvt_load_a     {loads and amplifier diode of A}
        pairs       {bp_core/MB* bp_cmfb_b/MP}               *       gate      mid_plvt_load_b     {loads and amplifier diode of B}
        pairs       {bp_core/M* bp_cmfb_*/M* bp_follower/MF} *       gate      pair_plvt_large     {pairs, amplifiers and followers}
    }

    # Dense capacitor tile of the first lever, reported beside the budget
    variable dense_tile cap_dense_20u

    # Body width and the kit's spacing between resistor bodies (0.35 and
    # 0.48 um), for the segment count of a serpentine near a square
    variable resistor_pitch 0.83
}

# -----------------------------------------------------------------------------
# Errors and files
# -----------------------------------------------------------------------------

proc area::fail {kind message} {
    return -code error -errorcode [list AREA $kind] $message
}

proc area::read_text {path what} {
    if {![file isfile $path]} {
        fail MISSING "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc area::tiles {} {
    variable rules
    variable dense_tile
    set result [list $dense_tile]
    foreach {region patterns models method tile label} $rules {
        if {$tile ne "-" && $tile ni $result} {
            lappend result $tile
        }
    }
    return $result
}

# Resistors of the sizes file as {key length} pairs
proc area::resistors {sizes} {
    set result {}
    dict for {key device} $sizes {
        if {[dict get $device model] eq $sizes::resistor} {
            lappend result $key [dict get $device l]
        }
    }
    return $result
}

# Serpentine of segments near a square box, at the kit's resistor pitch
proc area::segments {length} {
    variable resistor_pitch
    return [expr {max(1, round(sqrt($length / $resistor_pitch)))}]
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# Lines of area_measure.tcl:
#   tile NAME WIDTH HEIGHT
#   cell NAME WIDTH HEIGHT
#   resistor CELL/DEVICE WIDTH HEIGHT SEGMENTS LENGTH
proc area::read_measurements {path} {
    set tiles [dict create]
    set cells [dict create]
    set resistors [dict create]
    set line_number 0
    foreach line [split [read_text $path measurements] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$line_number"
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {$kind ni {tile cell resistor}} {
            fail GARBLED "$where: neither a tile, a cell nor a resistor line"
        }
        if {[llength $fields] != ($kind eq "resistor" ? 6 : 4)} {
            fail GARBLED "$where: $kind line of [llength $fields] fields"
        }
        if {$kind eq "resistor"} {
            lassign [lrange $fields 4 end] segments length
            if {![sizes::count $segments] || ![sizes::positive $length]} {
                fail GARBLED "$where: segments and length must be a count and a length"
            }
        }
        foreach value [lrange $fields 2 3] {
            if {![sizes::positive $value]} {
                fail GARBLED "$where: $value is not a positive size in um"
            }
        }
        set name [lindex $fields 1]
        if {[dict exists $tiles $name] || [dict exists $cells $name] || [dict exists $resistors $name]} {
            fail GARBLED "$where: $name is measured twice"
        }
        lassign [lrange $fields 2 3] width height
        if {$kind eq "tile"} {
            dict set tiles $name [dict create width $width height $height]
        } elseif {$kind eq "cell"} {
            dict set cells $name [dict create width $width height $height]
        } else {
            dict set resistors $name [dict create width $width height $height \
                segments $segments length $length]
        }
    }
    return [dict create tiles $tiles cells $cells resistors $resistors]
}

# Drawn subcells of the configuration, each of which must be measured
proc area::drawn_cells {config measurements} {
    if {[catch {cells::drawn $config} cells]} {
        fail GARBLED $cells
    }
    set names [lmap cell $cells {dict get $cell name}]
    set measured [dict get $measurements cells]
    foreach name $names {
        if {![dict exists $measured $name]} {
            fail MISSING "cell $name is listed as drawn in $config but has no measurement"
        }
    }
    foreach name [dict keys $measured] {
        if {$name ni $names} {
            fail STALE "cell $name is measured but not listed as drawn in $config"
        }
    }
    return $names
}

# Instance count of every symbol of the top schematic, by cell name
proc area::read_instances {path} {
    set result [dict create]
    foreach line [split [read_text $path schematic] \n] {
        if {[regexp {^C \{([^\}]+)\}} $line -> symbol]} {
            dict incr result [file rootname [file tail $symbol]]
        }
    }
    return $result
}

# Transistors and capacitors of a tile's netlist. Dummies are left out: a
# transistor with drain and source on one net (its gate may sit on the
# array's gate line) or a capacitor with both plates on one net.
proc area::read_tile_netlist {path} {
    set result {}
    foreach line [split [read_text $path "tile netlist"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set params [dict create m 1]
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        if {![regexp "^$sizes::prefix\(.+\)\$" $model -> model]} {
            continue
        }
        set nets [lrange $positional 0 end-1]
        if {[string match *fet* $model]} {
            set dummy [expr {[lindex $nets 0] eq [lindex $nets 2]}]
        } else {
            set dummy [expr {[llength [lsort -unique $nets]] == 1}]
        }
        if {$dummy} {
            continue
        }
        foreach key {w l m} {
            if {![dict exists $params $key] || ![sizes::positive [dict get $params $key]]} {
                fail GARBLED "$path: [lindex $words 0] has no positive $key"
            }
        }
        lappend result [dict create model $model w [dict get $params w] \
            l [dict get $params l] m [dict get $params m]]
    }
    if {[llength $result] == 0} {
        fail EMPTY "tile netlist $path holds no active device"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Tiles
# -----------------------------------------------------------------------------

proc area::same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

proc area::tile_area {measurements tile} {
    set tiles [dict get $measurements tiles]
    if {![dict exists $tiles $tile]} {
        fail MISSING "tile $tile has no measurement (build/gds/$tile.gds not measured)"
    }
    set size [dict get $tiles $tile]
    return [expr {[dict get $size width] * [dict get $size height]}]
}

# Units of a tile of the given model and size
proc area::tile_units {devices tile model w l} {
    set count 0
    foreach device $devices {
        if {[dict get $device model] eq $model && [same [dict get $device w] $w]
                && [same [dict get $device l] $l]} {
            incr count [dict get $device m]
        }
    }
    if {$count == 0} {
        fail UNIT "tile $tile holds no $model unit of $w by $l um"
    }
    return $count
}

proc area::gate_area {devices} {
    set total 0.0
    foreach device $devices {
        if {[string match *fet* [dict get $device model]]} {
            set total [expr {$total + [dict get $device w] * [dict get $device l] * [dict get $device m]}]
        }
    }
    return $total
}

# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------

proc area::rule_of {key model} {
    variable rules
    set index 0
    foreach {region patterns models method tile label} $rules {
        if {[string match $models $model]} {
            foreach pattern $patterns {
                if {[string match $pattern $key]} {
                    return [list $index $region $method $tile $label]
                }
            }
        }
        incr index
    }
    fail RULE "$key ($model) of the sizes file falls under no region"
}

proc area::estimate {measurements netlists method tile label devices} {
    switch -- $method {
        units    {return [units_part $measurements $netlists $tile $label $devices]}
        gate     {return [gate_part $measurements $netlists $tile $label $devices]}
        resistor {return [resistor_part $measurements $label $devices]}
        inside   {return [inside_part $label $devices]}
    }
}

# Parts of every region, each with its figure and derivation. A drawn
# subcell takes the place of its devices' tile estimates.
proc area::budget {measurements sizes instances netlists {drawn {}}} {
    variable regions
    variable share
    variable placement_share

    # Devices grouped by part, or by drawn subcell
    set groups [dict create]
    set cells [dict create]
    set held {}
    dict for {key device} $sizes {
        set cell [lindex [split $key /] 0]
        if {![dict exists $instances $cell]} {
            fail INSTANCE "cell $cell of the sizes file has no instance in the schematic"
        }
        set rule [rule_of $key [dict get $device model]]
        lappend held [lindex $rule 1]
        set device [dict merge $device [dict create key $key copies [dict get $instances $cell]]]
        if {$cell in $drawn} {
            dict lappend cells $cell [list $rule $device]
        } else {
            dict lappend groups $rule $device
        }
    }

    set parts [dict create]
    foreach {region plan title} $regions {
        dict set parts $region {}
    }
    foreach group [lsort -integer -index 0 [dict keys $groups]] {
        lassign $group index region method tile label
        dict lappend parts $region [estimate $measurements $netlists $method $tile $label \
            [dict get $groups $group]]
    }
    foreach cell $drawn {
        if {![dict exists $cells $cell]} {
            fail INSTANCE "drawn cell $cell has no device in the sizes file"
        }
        set part [drawn_part $measurements $netlists $cell [dict get $cells $cell]]
        dict lappend parts [dict get $part region] $part
    }

    # Rings, wiring and spacing on the device regions
    set tiled 0.0
    set placed 0.0
    foreach {region plan title} $regions {
        if {$region ne "rings" && $region ni $held} {
            fail EMPTY "no device of the sizes file falls in the region $title"
        }
        foreach part [dict get $parts $region] {
            if {[dict exists $part cell]} {
                set placed [expr {$placed + [dict get $part area]}]
            } else {
                set tiled [expr {$tiled + [dict get $part area]}]
            }
        }
    }
    set rings [list [dict create label "share of the device regions" tiles {} \
        area [expr {$share * $tiled}] \
        derivation [format "%.0f%% of %.0f um2 on tiles" [expr {100 * $share}] $tiled]]]
    if {$placed > 0} {
        lappend rings [dict create label "placement of the drawn subcells" tiles {} \
            area [expr {$placement_share * $placed}] \
            derivation [format "%.0f%% of %.0f um2 of drawn subcells" [expr {100 * $placement_share}] $placed]]
    }
    dict set parts rings $rings
    return $parts
}

# A drawn subcell as a part of the region where its tile estimate is
# largest, the earlier region in the plan's order on a tie
proc area::drawn_part {measurements netlists cell entries} {
    variable regions
    set groups [dict create]
    foreach entry $entries {
        lassign $entry rule device
        dict lappend groups $rule $device
    }
    set estimates [dict create]
    dict for {rule devices} $groups {
        lassign $rule index region method tile label
        set part [estimate $measurements $netlists $method $tile $label $devices]
        if {![dict exists $estimates $region]} {
            dict set estimates $region 0.0
        }
        dict set estimates $region [expr {[dict get $estimates $region] + [dict get $part area]}]
    }
    set chosen ""
    foreach {region plan title} $regions {
        if {[dict exists $estimates $region]
                && ($chosen eq "" || [dict get $estimates $region] > [dict get $estimates $chosen])} {
            set chosen $region
        }
    }
    set estimate [tcl::mathop::+ {*}[dict values $estimates]]

    set size [dict get $measurements cells $cell]
    set copies [dict get [lindex $entries 0 1] copies]
    set width [dict get $size width]
    set height [dict get $size height]
    set area [expr {$width * $height * $copies}]
    return [dict create label "$cell (drawn)" tiles {} cell $cell region $chosen \
        area $area estimate $estimate \
        derivation [format "%d x %.2f by %.2f um, against %.0f um2 on tiles" \
            $copies $width $height $estimate]]
}

proc area::copies {devices} {
    set total 0
    foreach device $devices {
        incr total [expr {[dict get $device mult] * [dict get $device copies]}]
    }
    return $total
}

proc area::units_part {measurements netlists tile label devices} {
    set tile_devices [read_tile_netlist [file join $netlists $tile.spice]]
    set first [lindex $devices 0]
    set model [dict get $first model]
    foreach device $devices {
        if {[dict get $device model] ne $model || ![same [dict get $device w] [dict get $first w]]
                || ![same [dict get $device l] [dict get $first l]]} {
            fail UNIT [format "%s: %s (%s/%s um) and %s (%s/%s um) are not one unit" $label \
                [dict get $first key] [dict get $first w] [dict get $first l] \
                [dict get $device key] [dict get $device w] [dict get $device l]]
        }
        if {[dict get $device nf] != 1} {
            fail UNIT "[dict get $device key] has [dict get $device nf] fingers, a unit has one"
        }
    }
    set w [dict get $first w]
    set l [dict get $first l]
    set tile_units [tile_units $tile_devices $tile $model $w $l]
    set tile_area [tile_area $measurements $tile]
    set unit_area [expr {$tile_area / $tile_units}]
    set count [copies $devices]
    return [dict create label $label tiles [list $tile] area [expr {$count * $unit_area}] \
        derivation [format "%d units x %.2f um2 a unit (%s, %.0f um2 over %d units of %s/%s um)" \
            $count $unit_area $tile $tile_area $tile_units $w $l]]
}

proc area::gate_part {measurements netlists tile label devices} {
    set gate 0.0
    foreach device $devices {
        set gate [expr {$gate + [dict get $device w] * [dict get $device l]
            * [dict get $device mult] * [dict get $device copies]}]
    }
    set tile_gate [gate_area [read_tile_netlist [file join $netlists $tile.spice]]]
    set tile_area [tile_area $measurements $tile]
    set density [expr {$tile_gate / $tile_area}]
    if {$density <= 0} {
        fail UNIT "tile $tile holds no gate"
    }
    return [dict create label $label tiles [list $tile] area [expr {$gate / $density}] \
        derivation [format "%.0f um2 of gate / %.1f%% gate density (%s, %.0f um2 of gate in %.0f um2)" \
            $gate [expr {100 * $density}] $tile $tile_gate $tile_area]]
}

proc area::resistor_part {measurements label devices} {
    set resistors [dict get $measurements resistors]
    set total 0.0
    set pieces {}
    foreach device $devices {
        set key [dict get $device key]
        if {![dict exists $resistors $key]} {
            fail MISSING "resistor $key was not drawn by area_measure.tcl"
        }
        set drawn [dict get $resistors $key]
        set length [dict get $device l]
        if {abs([dict get $drawn length] - $length) > 0.005 * $length} {
            fail STALE "resistor $key was drawn at [dict get $drawn length] um, the sizes file gives $length um"
        }
        set area [expr {[dict get $drawn width] * [dict get $drawn height] * [dict get $device mult] * [dict get $device copies]}]
        set total [expr {$total + $area}]
        lappend pieces [format "%s %.0f um2 (%s um in %d segments)" [lindex [split $key /] 1] \
            $area $length [dict get $drawn segments]]
    }
    return [dict create label $label tiles {res_xhigh_po_0p35} area $total \
        derivation "drawn with the kit generator: [join $pieces {, }]"]
}

proc area::inside_part {label devices} {
    return [dict create label $label tiles {} area 0.0 \
        derivation [format "%d %s, inside the array tiles' unit area" [copies $devices] $label]]
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

proc area::verdict {total} {
    variable target
    variable limit
    if {$total > $target} {
        return [format "over: the total of %d um2 is %d um2 above the budget target of %d um2 (limit %d um2)" \
            $total [expr {$total - $target}] $target $limit]
    }
    return [format "within: the total of %d um2 is %d um2 below the budget target of %d um2 (limit %d um2)" \
        $total [expr {$target - $total}] $target $limit]
}

proc area::region_area {parts region} {
    set area 0.0
    foreach part [dict get $parts $region] {
        set area [expr {$area + [dict get $part area]}]
    }
    return $area
}

proc area::plate_area {devices} {
    set total 0.0
    foreach device $devices {
        if {[string match cap_* [dict get $device model]]} {
            set total [expr {$total + [dict get $device w] * [dict get $device l] * [dict get $device m]}]
        }
    }
    return $total
}

# Capacitor region at the dense tile's plate density, at equal plate area
proc area::lever {measurements sizes instances netlists parts} {
    variable dense_tile
    set plate 0.0
    dict for {key device} $sizes {
        if {[lindex [rule_of $key [dict get $device model]] 1] eq "capacitors"} {
            set cell [lindex [split $key /] 0]
            set plate [expr {$plate + [dict get $device w] * [dict get $device l]
                * [dict get $device mult] * [dict get $instances $cell]}]
        }
    }
    set tile_plate [plate_area [read_tile_netlist [file join $netlists $dense_tile.spice]]]
    if {$tile_plate <= 0} {
        fail UNIT "tile $dense_tile holds no capacitor"
    }
    set density [expr {$tile_plate / [tile_area $measurements $dense_tile]}]
    set drawn [region_area $parts capacitors]
    return [format "lever: at the %.0f%% plate density of %s the capacitor arrays' %.0f um2 of plate would take %.0f um2, against %.0f um2 at %.0f%% as drawn" \
        [expr {100 * $density}] $dense_tile $plate [expr {$plate / $density}] $drawn [expr {100 * $plate / $drawn}]]
}

# Drawn subcells of the bias regions against the regions' joint budget
proc area::bias {parts} {
    variable regions
    variable bias_regions
    set budget 0
    set titles {}
    set drawn {}
    set drawn_area 0.0
    set tiled_area 0.0
    foreach {region plan title} $regions {
        if {$region ni $bias_regions} {
            continue
        }
        incr budget $plan
        foreach part [dict get $parts $region] {
            if {[dict exists $part cell]} {
                lappend drawn [dict get $part cell]
                set drawn_area [expr {$drawn_area + [dict get $part area]}]
            } else {
                set tiled_area [expr {$tiled_area + [dict get $part area]}]
            }
        }
    }
    if {[llength $drawn] == 0} {
        return [format "bias: no subcell of the tail and reference regions is drawn yet (budget %d um2)" $budget]
    }
    set drawn_area [expr {round($drawn_area)}]
    if {$drawn_area > $budget} {
        set verdict [format "%d um2 over" [expr {$drawn_area - $budget}]]
    } else {
        set verdict [format "%d um2 below" [expr {$budget - $drawn_area}]]
    }
    return [format "bias: the drawn %s take %d um2 against the %d um2 of the tail and reference regions, %s, and %.0f um2 more is still on tiles" \
        [join $drawn {, }] $drawn_area $budget $verdict $tiled_area]
}

# Drawn subcells and tiles of a region, as the report names them
proc area::sources {parts region} {
    set cells {}
    set tiles {}
    foreach part [dict get $parts $region] {
        if {[dict exists $part cell]} {
            lappend cells [dict get $part cell]
        }
        foreach tile [dict get $part tiles] {
            if {$tile ni $tiles} {
                lappend tiles $tile
            }
        }
    }
    set pieces {}
    if {[llength $cells] > 0} {
        lappend pieces "drawn [join $cells {, }]"
    }
    if {[llength $tiles] > 0} {
        lappend pieces "tiles [join $tiles {, }]"
    }
    if {[llength $pieces] == 0} {
        return "no tile"
    }
    return [join $pieces {; }]
}

proc area::report {parts run {lever ""}} {
    variable regions
    set lines {}
    lappend lines "Area budget of bandpass from drawn cells and tiles, $run" ""
    lappend lines [format "%-52s %9s %9s  %s" region area_um2 plan_um2 "cells, tiles and run"]

    set total 0.0
    foreach {region plan title} $regions {
        set area [region_area $parts $region]
        set total [expr {$total + $area}]
        lappend lines [format "%-52s %9.0f %9d  %s, %s" $title $area $plan [sources $parts $region] $run]
        foreach part [dict get $parts $region] {
            lappend lines [format "    %-48s %9.0f            %s" [dict get $part label] \
                [dict get $part area] [dict get $part derivation]]
        }
    }

    set total [expr {round($total)}]
    lappend lines [format "%-52s %9d %9d" total $total $::area::target] ""
    if {$lever ne ""} {
        lappend lines $lever
    }
    lappend lines [bias $parts]
    lappend lines [verdict $total]
    lappend lines "area_budget_um2 = $total"
    return $lines
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc area::main {arguments} {
    variable root
    if {[llength $arguments] % 2 == 0} {
        fail USAGE "usage: tclsh layout/area.tcl RUN ?-measurements F? ?-sizes F? ?-schematic F? ?-netlists DIR? ?-cells CONFIG?"
    }
    set options [dict create \
        -measurements [file join $root build area tiles.txt] \
        -sizes        [file join $root sizing bandpass.sizes] \
        -schematic    [file join $root xschem bandpass.sch] \
        -netlists     [file join $root build netlist] \
        -cells        [file join $root signoff bandpass.toml]]
    set run [lindex $arguments 0]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            fail USAGE "unknown option $key"
        }
        dict set options $key $value
    }

    set sizes [sizes::read_sizes [dict get $options -sizes]]
    set measurements [read_measurements [dict get $options -measurements]]
    set instances [read_instances [dict get $options -schematic]]
    set netlists [dict get $options -netlists]
    set drawn [drawn_cells [dict get $options -cells] $measurements]
    set parts [budget $measurements $sizes $instances $netlists $drawn]
    set lever [lever $measurements $sizes $instances $netlists $parts]
    foreach line [report $parts $run $lever] {
        puts $line
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {area::main $argv} status]} {
        puts stderr "area.tcl: $status"
        exit 1
    }
    exit $status
}
