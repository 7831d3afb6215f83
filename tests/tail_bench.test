# =============================================================================
# tail_bench.test    Tail testbench writer and its figures
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tail]
source [file join $root benches tail.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc writer {sizes} {
    set folder [exec mktemp -d]
    try {
        set deck [file join $folder tail.spice]
        set code [catch {exec tclsh [file join $::root benches tail.tcl] $sizes $deck 2>@1} output]
        list $code $output
    } finally {
        file delete -force $folder
    }
}

proc project_deck {} {
    tail::deck [sizes::read_sizes [file join $::root sizing bandpass.sizes]]
}

# Sets the count of DEVICE in CELL of a schematic netlist
proc plant {netlist cell device count} {
    set lines [split $netlist \n]
    set inside 0
    set done 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {[string match .ends* $line]} {
            set inside 0
        } elseif {$inside && [string match "X$device *" $line]} {
            for {set j $i} {$j < [llength $lines]} {incr j} {
                set text [lindex $lines $j]
                if {[regsub {mult=\d+ m=\d+} $text "mult=$count m=$count" text]} {
                    lset lines $j $text
                    set done 1
                    break
                }
            }
        }
    }
    if {!$done} {
        error "no $device in $cell"
    }
    join $lines \n
}

# Runs the project's tail bench at tt on the schematic netlist with the
# given edits, and returns every printed name with its values
proc run_tail {edits} {
    global env root
    set netlist [read_text [file join $root build netlist bandpass.spice]]
    foreach {cell device count} $edits {
        set netlist [plant $netlist $cell $device $count]
    }
    set start [string first ".subckt bp_reference " $netlist]
    set folder [exec mktemp -d]
    try {
        set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
        set body [lrange [split [project_deck] \n] 1 end]
        write_text [file join $folder run.sp] \
            "* tail bench check\n.lib $library tt\n.param vdd=1.0\n[string range $netlist $start end]\n[join $body \n]"
        set here [pwd]
        cd $folder
        catch {exec ngspice -b run.sp 2>@1} output
        cd $here
        if {[regexp -line {^\s*(Error|error:).*$} $output line]} {
            error "ngspice: $line"
        }
        set values [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict lappend values $name $value
            }
        }
        return $values
    } finally {
        file delete -force $folder
    }
}

# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

test tail-1.1 {every weight of the six tail cells is measured once} -body {
    set deck [project_deck]
    list [regexp -all -line {^\s+let weight_\w+ =} $deck] \
        [regexp -all -line {^\s+let weight_negative_\w+ =} $deck] \
        [regexp -all -line {^\s+let weight_loss_\w+ =} $deck]
} -result {45 20 5}

test tail-1.2 {a stacked weight counts its series pairs as half a unit} -body {
    set deck [project_deck]
    list [regexp -line {weight_loss_0 = current_loss_0 / \(3 \*} $deck] \
        [regexp -line {weight_loss_2 = current_loss_2 / \(12 \*} $deck]
} -result {1 1}

test tail-1.3 {a product weight is on only while its f and q inputs are both high} -body {
    set deck [project_deck]
    list [regexp {v\(f2_6\)\*v\(q1_6\) \* v\(x6\.a21\) / vdd\*vdd} $deck] \
        [regexp -line {^Vq1_6 q1_6 0 } $deck] [regexp -line {^X6 out6 gatex 0 f4_6 f3_6 f2_6 f1_6 f0_6 q3_6 q2_6 q1_6 q0_6 bp_tail_negative$} $deck]
} -result {1 1 1}

test tail-1.4 {a missing sizes file fails} -body {
    lassign [writer [file join $cases no_such.sizes]] code output
    list $code [string match {*is missing*} $output]
} -result {1 1}

test tail-1.5 {a stacked weight with an odd count of series units fails} -body {
    lassign [writer [file join $cases odd_stack.sizes]] code output
    list $code [string match {*bp_tail_loss/MT0 is stacked but has an odd count 5*} $output]
} -result {1 1}

test tail-1.6 {a weight without its switch fails} -body {
    lassign [writer [file join $cases no_switch.sizes]] code output
    list $code [string match {*bp_tail_input/MT2 has no switch row*} $output]
} -result {1 1}

test tail-1.7 {a product weight with one of its two switches fails} -body {
    lassign [writer [file join $cases no_second_switch.sizes]] code output
    list $code [string match {*bp_tail_negative/MF21 has no matching MQ21*} $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# Figures against hand results
# -----------------------------------------------------------------------------

# Loop tail 1 gets an 81st unit in its 80-unit weight, and the input tail
# loses one of the eight units of its weight 3. The bench must read about
# 81/80 - 1 = +0.0125 and 7/8 - 1 = -0.125 there, and the other loop tail's
# weight 4 must be its current over 80 unit currents.
set planted [list bp_tail_loop1 MT4 81 bp_tail_input MT3 7]
set tail_values ""
proc planted_run {} {
    global tail_values planted
    if {$tail_values eq ""} {
        set tail_values [run_tail $planted]
    }
    return $tail_values
}

test tail-2.1 {a weight's figure is its current over its units times the unit current} -body {
    set values [planted_run]
    set current [dict get $values current_loop2_4]
    set unit [dict get $values unit_gate]
    set figure [dict get $values weight_loop2_4]
    set hand [expr {$current / (80 * $unit) - 1}]
    list [expr {abs($hand - $figure) < 1e-6}] [expr {abs($figure) < 0.01}] \
        [expr {$unit > 1e-10 && $unit < 1e-9}]
} -result {1 1 1}

test tail-2.2 {one unit more in an 80-unit weight reads +1/80} -body {
    set figure [dict get [planted_run] weight_loop1_4]
    expr {abs($figure - 0.0125) < 0.0005}
} -result 1

test tail-2.3 {one unit fewer in an 8-unit weight reads -1/8} -body {
    set figure [dict get [planted_run] weight_input_3]
    expr {abs($figure + 0.125) < 0.002}
} -result 1

test tail-2.4 {tail_error holds the magnitude of every judged weight, the planted ones among them} -body {
    set values [planted_run]
    set errors [dict get $values tail_error]
    list [llength $errors] [expr {[tcl::mathfunc::max {*}$errors] >= 0.124}] \
        [llength [dict get $values product_error]]
} -result {25 1 20}

cleanupTests
