# =============================================================================
# bandpass.tcl    Device sizes of the band-pass filter
# =============================================================================

# Run from the project root: tclsh sizing/bandpass.tcl GMID_FOLDER > sizing/bandpass.sizes
# GMID_FOLDER holds the tables that sizing/gmid.tcl writes (build/gmid).

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

namespace eval bandpass {

    # -------------------------------------------------------------------------
    # Design point
    # -------------------------------------------------------------------------

    # Currents and ratios of the signal core and bias (A, V, Hz)
    variable design {
        f0_top          13.4e3
        iref            20e-9
        k               8
        loop_units    10
        loss_units    6
        input_units   2
        cm_units      9
        follower_units 30
        r_top           0.88
        cm_centre       0.75
        replica         40e-9
        shift           0.2
    }

    # Factors measured on the schematic at tt. reference is Iref over
    # UT ln(K)/R; transconductance is a loop pair's Gm over the table's
    # gm/ID times It/4 over the code range.
    variable measured {
        reference       1.098
        transconductance 1.0
    }

    # Capacitors in 8 um MIM units. Each node's floating units are split in
    # two halves turned opposite ways.
    variable capacitor {
        unit            8
        floating        64
        grounded_a      9
        grounded_b      6
        area            2.0e-15
        perimeter       0.19e-15
    }

    # Lengths and fixed widths (um)
    # Every tail and its diode are copies of one unit, so that their ratios
    # do not depend on the width bins of the model.
    variable fixed {
        unit_w        1
        tail_l          2
        pair_l          4
        loop_w          16
        loss_w          8
        negative_w      8
        input_w         4
        cm_w            4
        load_unit_w   0.42
        load_l          8
        load_a_units  15
        load_b_units  5
        reference_w     19
        mirror_w        38
        mirror_l        8
        switch_w        0.42
        switch_l        1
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
    set unit_w [value unit_w]
    set l [value tail_l]
    set switch [list [value switch_w] [value switch_l] 1 1]

    # Gate-line diodes. A unit on the negative pair's line carries r_top/15
    # of a loss unit, so that code 15 sets Gx = r_top Gl.
    set diode_units [expr {int(round([value iref] / $unit_current))}]
    set negative_unit [expr {[value r_top] / $qcodes * [value loss_units] * $unit_current}]
    set negative_units [expr {int(round([value iref] / $negative_unit))}]

    # Line currents of nodes A and B over the common-mode amplifier's diode,
    # in loop units, with Gx at cm_centre of Gl
    set loss [value loss_units]
    set line_a [expr {([value loop_units] + $loss * (1 + [value cm_centre]) + [value input_units]) / 2.0}]
    set line_b [expr {[value loop_units] / 2.0}]
    set diode_a [expr {int(round([value load_a_units] * [value cm_units] / $line_a))}]
    set diode_b [expr {int(round([value load_b_units] * [value cm_units] / $line_b))}]

    set resistance [expr {[value reference] * $ut * log([value k]) / [value iref]}]
    set shift_resistance [expr {[value shift] / [value replica]}]

    set rows {}

    # Reference, start-up, gate lines and Vcm replica
    set w [value reference_w]
    lappend rows [list bp_reference MN1 $n $w 4 1 1]
    lappend rows [list bp_reference MN2 $n $w 4 1 [value k]]
    set mirror [list [value mirror_w] [value mirror_l] 1]
    lappend rows [list bp_reference MP1 $p {*}$mirror 1]
    lappend rows [list bp_reference MP2 $p {*}$mirror 1]
    lappend rows [list bp_reference MP3 $p {*}$mirror 1]
    lappend rows [list bp_reference MP4 $p {*}$mirror [expr {round([value replica] / [value iref])}]]
    lappend rows [list bp_reference MP5 $p {*}$mirror 1]
    lappend rows [list bp_reference R1 res_xhigh_po_0p35 0.35 [round [expr {$resistance / $sheet}]] 1 1]
    lappend rows [list bp_reference R2 res_xhigh_po_0p35 0.35 [round [expr {$shift_resistance / $sheet}]] 1 1]
    lappend rows [copies bp_reference MD $n $unit_w $l $diode_units]
    lappend rows [copies bp_reference MDX $n $unit_w $l $negative_units]
    lappend rows [list bp_reference MC $n [round [expr {[value loop_w] * [value iref] / $pair_current}]] [value pair_l] 1 1]
    lappend rows [list bp_reference MS $n {*}$switch]
    lappend rows [list bp_reference MCX $n [round [expr {[value loop_w] * [value iref] / $pair_current}]] [value pair_l] 1 1]
    lappend rows [list bp_reference MSX $n {*}$switch]
    lappend rows [list bp_reference MR $n [round [expr {[value loop_w] * [value replica] / $pair_current}]] [value pair_l] 1 1]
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
    foreach name {MA1 MA2} {
        lappend rows [copies bp_core $name $p $load [value load_l] [value load_a_units]]
    }
    foreach name {MB1 MB2} {
        lappend rows [copies bp_core $name $p $load [value load_l] [value load_b_units]]
    }
    set unit [value unit]
    set half [expr {[value floating] / 2}]
    foreach name {CA1 CA2 CB1 CB2} {
        lappend rows [list bp_core $name cap_mim_m3_1 $unit $unit 1 $half]
    }
    foreach name {CA3 CA4} {
        lappend rows [list bp_core $name cap_mim_m3_1 $unit $unit 1 [value grounded_a]]
    }
    foreach name {CB3 CB4} {
        lappend rows [list bp_core $name cap_mim_m3_1 $unit $unit 1 [value grounded_b]]
    }

    # Common-mode amplifiers
    foreach name {M1 M2 M3 M4} {
        lappend rows [list bp_cmfb_a $name $n [value cm_w] [value pair_l] 1 1]
        lappend rows [list bp_cmfb_b $name $n [value cm_w] [value pair_l] 1 1]
    }
    lappend rows [copies bp_cmfb_a MP $p $load [value load_l] $diode_a]
    lappend rows [copies bp_cmfb_b MP $p $load [value load_l] $diode_b]

    # Tail arrays, weight k of 2^k units behind one switch
    foreach {cell units} [list bp_tail_loop [value loop_units] bp_tail_loss $loss \
            bp_tail_input [value input_units] bp_tail_cm [value cm_units]] {
        for {set bit 0} {$bit < [value bits]} {incr bit} {
            lappend rows [copies $cell MT$bit $n $unit_w $l [expr {$units << $bit}]]
            lappend rows [list $cell MS$bit $n {*}$switch]
        }
    }
    for {set bit 0} {$bit < [value bits]} {incr bit} {
        for {set qbit 0} {$qbit < [value qbits]} {incr qbit} {
            lappend rows [copies bp_tail_negative MT$bit$qbit $n $unit_w $l [expr {1 << ($bit + $qbit)}]]
            lappend rows [list bp_tail_negative MF$bit$qbit $n {*}$switch]
            lappend rows [list bp_tail_negative MQ$bit$qbit $n {*}$switch]
        }
    }

    # Output followers
    lappend rows [list bp_follower MF nfet_03v3_nvt [value follower_w] [value follower_l] 1 1]
    lappend rows [copies bp_follower MT $n $unit_w $l [value follower_units]]

    return [dict create rows $rows top $top loop_unit $loop_unit negative_unit $negative_unit \
        capacitance [node_capacitance] resistance $resistance]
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
    lappend lines [format "Loop tail at code 31 %.4g A, unit %.4g A, node C %.4g F, R %.4g ohm" \
        [dict get $result top] [dict get $result loop_unit] [dict get $result capacitance] \
        [dict get $result resistance]]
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
