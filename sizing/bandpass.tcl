# =============================================================================
# bandpass.tcl    Device sizes of the band-pass filter
# =============================================================================

# Run from the project root: tclsh sizing/bandpass.tcl GMID_FOLDER > sizing/bandpass.sizes
# GMID_FOLDER holds the tables that sizing/gmid.tcl writes (build/gmid).

set bandpass_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $bandpass_root sizing gmid.tcl]
source [file join $bandpass_root layout primitives primitives.tcl]
source [file join $bandpass_root layout bandpass arrays.tcl]
unset bandpass_root

namespace eval bandpass {

    # -------------------------------------------------------------------------
    # Design point
    # -------------------------------------------------------------------------

    # Currents and ratios of the signal core and bias (A, V, Hz). Tail
    # weights are counted in main-line units, and a common-mode device
    # carries cm_current of them. The loss and negative tails' weights of
    # the f0 bits listed as stacked are drawn as stacked units, because the
    # lowest f0 codes set the least damping over mismatch.
    variable design {
        f0_top          13.4e3
        iref            18e-9
        k               8
        loop_units      5
        loss_units      3
        input_units     1
        cm_current      4.5
        follower_units  6
        r_top           0.80
        cm_centre       0.75
        replica         2
        feed            0.25
        feed_negative   0.5
        shift           0.2
        loss_stacked    {0 1}
        negative_stacked {0}
    }

    # Factors measured on the schematic at tt. reference is Iref over
    # UT ln(K)/R; transconductance is a loop pair's Gm over the table's
    # gm/ID times It/4 over the code range.
    variable measured {
        reference       1.098
        transconductance 1.0
    }

    # Capacitors in 15 um MIM units. Each node's floating units are split in
    # two halves turned opposite ways.
    variable capacitor {
        unit            15
        floating        8
        grounded_a      2
        grounded_b      2
        area            2.0e-15
        perimeter       0.19e-15
    }

    # Lengths and fixed widths (um)
    # Every tail and its diode are copies of one unit of their gate line, so
    # that their ratios do not depend on the width bins of the model.
    variable fixed {
        unit_w          2
        tail_l          2
        line_unit_w     1
        line_unit_l     1
        negative_unit_w 0.42
        negative_unit_l 2
        pair_l          4
        loop_w          16
        loss_w          8
        negative_w      8
        input_w         4
        cm_w            4
        load_unit_w     0.42
        load_a_unit_w   1.26
        load_l          8
        load_a_units    5
        load_b_units    5
        reference_w     9.5
        mirror_w        38
        mirror_l        8
        replica_l       4
        switch_w        0.42
        switch_l        1
        negative_switch_l 2
        follower_w      5
        follower_l      0.9
        narrow_w        0.42
        start_sense_l   4
        start_leak_l    0.35
        start_inject_l  1
    }

    # res_xhigh_po_0p35 body at tt, from the kit's model (ohm per um)
    variable sheet 7380.0
    variable ut    0.025852
    variable bits  5
    variable qbits 4
}

# -----------------------------------------------------------------------------
# Derived quantities
# -----------------------------------------------------------------------------

proc bandpass::value {name} {
    foreach scalar {bits qbits} {
        variable $scalar
    }
    if {$name in {bits qbits}} {
        return [set $name]
    }
    foreach table {design measured capacitor fixed} {
        variable $table
        if {[dict exists [set $table] $name]} {
            return [dict get [set $table] $name]
        }
    }
    error "no design value $name"
}

proc bandpass::unit_capacitance {} {
    set side [value unit]
    expr {[value area] * $side * $side + [value perimeter] * 4 * $side}
}

# Geometric mean of the two nodes' differential capacitance, which sets f0
proc bandpass::node_capacitance {} {
    set unit [unit_capacitance]
    set node_a [expr {[value floating] * $unit + [value grounded_a] * $unit / 2.0}]
    set node_b [expr {[value floating] * $unit + [value grounded_b] * $unit / 2.0}]
    expr {sqrt($node_a * $node_b)}
}

# Loop tail current at code 31. gm/ID depends on the pair's current density,
# so the current is found by a few fixed-point steps.
proc bandpass::loop_top {library} {
    set codes [expr {(1 << [value bits]) - 1}]
    set c [node_capacitance]
    set current 100e-9
    for {set step 0} {$step < 8} {incr step} {
        set density [expr {$current / 2.0 / [value loop_w]}]
        set gm_id [lindex [gmid::density $library nlvt [value pair_l] $density] 2]
        set gm_id [expr {$gm_id * [value transconductance]}]
        set current [expr {8 * acos(-1) * [value f0_top] * $c / $gm_id}]
    }
    return $current
}

proc bandpass::round {value} {
    format %.4g $value
}

# COUNT copies of one unit device. The model picks its bin by the total
# width, so copies (not fingers) keep every ratio on one bin.
proc bandpass::copies {cell name model w l count} {
    list $cell $name $model $w $l 1 $count
}

# Rows of one tail weight of COUNT units. A stacked weight holds twice as
# many units in pairs in series (MT over MU), which carry the same current
# with four times the gate area.
proc bandpass::weight {cell tag model unit count stacked} {
    if {!$stacked} {
        return [list [copies $cell MT$tag $model {*}$unit $count]]
    }
    list [copies $cell MT$tag $model {*}$unit [expr {2 * $count}]] \
        [copies $cell MU$tag $model {*}$unit [expr {2 * $count}]]
}

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

proc bandpass::sizes {library} {
    variable sheet
    variable ut
    set codes [expr {(1 << [value bits]) - 1}]
    set qcodes [expr {(1 << [value qbits]) - 1}]
    set top [loop_top $library]
    set loop_unit [expr {$top / $codes}]
    set unit_current [expr {$loop_unit / [value loop_units]}]
    set pair_current [expr {$top / 2.0}]
    set n nfet_01v8_lvt
    set p pfet_01v8_lvt
    set unit [list [value unit_w] [value tail_l]]
    set line_unit [list [value line_unit_w] [value line_unit_l]]
    set negative [list [value negative_unit_w] [value negative_unit_l]]
    set switch [list [value switch_w] [value switch_l] 1 1]
    set negative_switch [list [value switch_w] [value negative_switch_l] 1 1]

    # Gate-line diodes. The common-mode and negative lines are fed by a
    # fraction of Iref, and the main diode is rounded so that the
    # common-mode diode holds a whole number of units; R then sets Iref to
    # that diode's current.
    set cm_current [expr {[value cm_current] * $unit_current}]
    set cm_units [expr {int(round([value feed] * [value iref] / $cm_current))}]
    set step [expr {[value cm_current] / [value feed]}]
    if {abs($step - round($step)) > 1e-9} {
        error "cm_current over feed ($step) is not a whole number of main units"
    }
    set diode_units [expr {$cm_units * int(round($step))}]
    set iref [expr {$diode_units * $unit_current}]
    set feed_current [expr {[value feed] * $iref}]
    set negative_feed [expr {[value feed_negative] * $iref}]

    # A unit on the negative pair's line carries r_top/15 of a loss unit, so
    # that Q code 15 sets Gx = r_top Gl.
    set negative_unit [expr {[value r_top] / $qcodes * [value loss_units] * $unit_current}]
    set negative_units [expr {int(round($negative_feed / $negative_unit))}]

    # Line currents of nodes A and B over the common-mode amplifier's diode,
    # in main units, with Gx at cm_centre of Gl
    set loss [value loss_units]
    set line_a [expr {([value loop_units] + $loss * (1 + [value cm_centre]) + [value input_units]) / 2.0}]
    set line_b [expr {[value loop_units] / 2.0}]
    set diode_a [expr {int(round([value load_a_units] * [value cm_current] / $line_a))}]
    set diode_b [expr {int(round([value load_b_units] * [value cm_current] / $line_b))}]

    set replica [expr {[value replica] * $iref}]
    set resistance [expr {[value reference] * $ut * log([value k]) / $iref}]
    set shift_resistance [expr {[value shift] / $replica}]

    set rows {}

    # Reference and start-up
    set w [value reference_w]
    lappend rows [list bp_reference MN1 $n $w 4 1 1]
    lappend rows [list bp_reference MN2 $n $w 4 1 [value k]]
    set mirror [list [value mirror_w] [value mirror_l] 1]
    set feed [list [round [expr {[value feed] * [value mirror_w]}]] [value mirror_l] 1]
    set negative_feed_size [list [round [expr {[value feed_negative] * [value mirror_w]}]] [value mirror_l] 1]
    lappend rows [list bp_reference MP1 $p {*}$mirror 1]
    lappend rows [list bp_reference MP2 $p {*}$mirror 1]
    lappend rows [list bp_reference MP3 $p {*}$mirror 1]
    # The Vcm replica's copy is the mirror device at half its length, which
    # needs no precision. It carries about 2.5 Iref at tt rather than the
    # nominal 2, so the shift is near 0.25 V and the tails gain headroom.
    lappend rows [list bp_reference MP4 $p [value mirror_w] [value replica_l] 1 1]
    lappend rows [list bp_reference MP5 $p {*}$negative_feed_size 1]
    lappend rows [list bp_reference MP6 $p {*}$feed 1]
    lappend rows [list bp_reference R1 res_xhigh_po_0p35 0.35 [round [expr {$resistance / $sheet}]] 1 1]
    lappend rows [list bp_reference R2 res_xhigh_po_0p35 0.35 [round [expr {$shift_resistance / $sheet}]] 1 1]

    # Gate lines, each diode held at its tails' drain voltage by a cascode
    # at the current density of the pair that its tails feed
    set cascode [expr {[value loop_w] / $pair_current}]
    set cm_pair [expr {$codes * $cm_current / 2.0}]
    lappend rows [copies bp_reference MD $n {*}$unit $diode_units]
    lappend rows [list bp_reference MC $n [round [expr {$cascode * $iref}]] [value pair_l] 1 1]
    lappend rows [list bp_reference MS $n {*}$switch]
    lappend rows [copies bp_reference MDX $n {*}$negative $negative_units]
    lappend rows [list bp_reference MCX $n [round [expr {$cascode * $negative_feed}]] [value pair_l] 1 1]
    lappend rows [list bp_reference MSX $n {*}$switch]
    lappend rows [copies bp_reference MDC $n {*}$line_unit $cm_units]
    lappend rows [list bp_reference MCC $n [round [expr {[value cm_w] * $feed_current / $cm_pair}]] [value pair_l] 1 1]
    lappend rows [list bp_reference MSC $n {*}$switch]
    lappend rows [list bp_reference MR $n [round [expr {$cascode * $replica}]] [value pair_l] 1 1]
    lappend rows [list bp_reference MS1 $p [value narrow_w] [value start_sense_l] 1 1]
    lappend rows [list bp_reference MS2 $n [value narrow_w] [value start_leak_l] 1 1]
    lappend rows [list bp_reference MS3 $p [value narrow_w] [value start_inject_l] 1 1]

    # Signal core
    foreach name {M11 M12 M21 M22} {
        lappend rows [list bp_core $name $n [value loop_w] [value pair_l] 1 1]
    }
    foreach name {MI1 MI2} {
        lappend rows [list bp_core $name $n [value input_w] [value pair_l] 1 1]
    }
    foreach name {ML1 ML2} {
        lappend rows [list bp_core $name $n [value loss_w] [value pair_l] 1 1]
    }
    foreach name {MX1 MX2} {
        lappend rows [list bp_core $name $n [value negative_w] [value pair_l] 1 1]
    }
    set load [value load_unit_w]
    set load_a [value load_a_unit_w]
    foreach name {MA1 MA2} {
        lappend rows [copies bp_core $name $p $load_a [value load_l] [value load_a_units]]
    }
    foreach name {MB1 MB2} {
        lappend rows [copies bp_core $name $p $load [value load_l] [value load_b_units]]
    }
    set side [value unit]
    set half [expr {[value floating] / 2}]
    foreach name {CA1 CA2 CB1 CB2} {
        lappend rows [list bp_core $name cap_mim_m3_1 $side $side 1 $half]
    }
    foreach name {CA3 CA4} {
        lappend rows [list bp_core $name cap_mim_m3_1 $side $side 1 [value grounded_a]]
    }
    foreach name {CB3 CB4} {
        lappend rows [list bp_core $name cap_mim_m3_1 $side $side 1 [value grounded_b]]
    }

    # Common-mode amplifiers
    foreach name {M1 M2 M3 M4} {
        lappend rows [list bp_cmfb_a $name $n [value cm_w] [value pair_l] 1 1]
        lappend rows [list bp_cmfb_b $name $n [value cm_w] [value pair_l] 1 1]
    }
    lappend rows [copies bp_cmfb_a MP $p $load_a [value load_l] $diode_a]
    lappend rows [copies bp_cmfb_b MP $p $load [value load_l] $diode_b]

    # Tail arrays, weight k of 2^k units behind one switch. The two loop
    # tails are cells of their own, so that each can be changed alone.
    foreach {cell units} [list bp_tail_loop1 [value loop_units] bp_tail_loop2 [value loop_units] \
            bp_tail_loss $loss bp_tail_input [value input_units]] {
        for {set bit 0} {$bit < [value bits]} {incr bit} {
            set stack [expr {$cell eq "bp_tail_loss" && $bit in [value loss_stacked]}]
            lappend rows {*}[weight $cell $bit $n $unit [expr {$units << $bit}] $stack]
            lappend rows [list $cell MS$bit $n {*}$switch]
        }
    }
    for {set bit 0} {$bit < [value bits]} {incr bit} {
        lappend rows [copies bp_tail_cm MT$bit $n {*}$line_unit [expr {1 << $bit}]]
        lappend rows [list bp_tail_cm MS$bit $n {*}$switch]
    }
    for {set bit 0} {$bit < [value bits]} {incr bit} {
        set stack [expr {$bit in [value negative_stacked]}]
        for {set qbit 0} {$qbit < [value qbits]} {incr qbit} {
            lappend rows {*}[weight bp_tail_negative $bit$qbit $n $negative [expr {1 << ($bit + $qbit)}] $stack]
            lappend rows [list bp_tail_negative MF$bit$qbit $n {*}$negative_switch]
            lappend rows [list bp_tail_negative MQ$bit$qbit $n {*}$negative_switch]
        }
    }

    # Dummies of the cells drawn as current arrays, which sit on the gate
    # line and so must be in the schematic for LVS
    set table [dict create]
    foreach row $rows {
        lassign $row cell name model w l nf mult
        dict set table $cell/$name [dict create model $model w $w l $l nf $nf mult $mult]
    }
    set drawn [block::array_cells]
    set placed {}
    foreach row $rows next [lrange $rows 1 end] {
        set cell [lindex $row 0]
        lappend placed $row
        if {$cell in $drawn && [lindex $next 0] ne $cell} {
            lappend placed {*}[block::tail_dummies $table $cell]
        }
    }
    set rows $placed

    # Output followers, on the common-mode line
    lappend rows [list bp_follower MF nfet_03v3_nvt [value follower_w] [value follower_l] 1 1]
    lappend rows [copies bp_follower MT $n {*}$line_unit [value follower_units]]

    return [dict create rows $rows top $top loop_unit $loop_unit negative_unit $negative_unit \
        capacitance [node_capacitance] resistance $resistance iref $iref]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

proc bandpass::write {result} {
    set lines {}
    lappend lines [string repeat = 77]
    lappend lines "bandpass.sizes    Device sizes of the band-pass filter"
    lappend lines [string repeat = 77]
    lappend lines ""
    lappend lines "Written by sizing/bandpass.tcl from the gm/ID tables; run 'make sizes'."
    lappend lines [format "Loop tail at code 31 %.4g A, code unit %.4g A, node C %.4g F, Iref %.4g A, R %.4g ohm" \
        [dict get $result top] [dict get $result loop_unit] [dict get $result capacitance] \
        [dict get $result iref] [dict get $result resistance]]
    lappend lines ""
    lappend lines [format "%-18s %-7s %-19s %8s %8s %4s %5s" cell device model w l nf mult]
    set text [lmap line $lines {expr {$line eq "" ? "#" : "# $line"}}]
    foreach row [dict get $result rows] {
        lappend text [format "%-18s %-7s %-19s %8s %8s %4s %5s" {*}$row]
    }
    return [join $text \n]
}

proc bandpass::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh sizing/bandpass.tcl GMID_FOLDER"
    }
    set library [gmid::library [file join [lindex $arguments 0] tt]]
    puts [write [sizes $library]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bandpass::main $argv} message]} {
        puts stderr "bandpass: $message"
        exit 1
    }
}
