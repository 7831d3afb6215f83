# =============================================================================
# tail_study.test    Switch variants of the tail study
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc tail_study.tcl]

proc read_case {name} {
    set channel [open [file join $::root tests cases tail_study $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc switch_lines {text cell} {
    lassign [study::subcircuit $text $cell] start end
    regexp -all -inline -line {^XMS\d+ .*$} [string range $text $start $end]
}

test study-1.1 {every switch of the input tail takes the new length, and no other cell's} -body {
    set text [study::variant [read_case input.spice] bp_tail_input 8]
    list [lmap line [switch_lines $text bp_tail_input] {regexp { L=8 } $line}] \
        [lmap line [switch_lines $text bp_tail_loop1] {regexp { L=1 } $line}] \
        [lmap line [switch_lines $text bp_tail_cm] {regexp { L=1 } $line}]
} -result {{1 1} {1 1} 1}

test study-1.2 {the switches of weights 1 and up leave with their continuation lines, weight 0's stays} -body {
    set text [study::variant [read_case input.spice] bp_tail_input none]
    lassign [study::subcircuit $text bp_tail_input] start end
    set body [string range $text $start $end]
    list [llength [switch_lines $text bp_tail_input]] [regexp {XMS0 out f0 d0} $body] \
        [regexp -all -line {^\+} $body] [llength [switch_lines $text bp_tail_loop1]]
} -result {1 1 3 2}

test study-1.3 {a netlist without the cell fails} -body {
    catch {study::variant [read_case input.spice] bp_tail_loss 8} message
    set message
} -result {the netlist has no subcircuit bp_tail_loss}

test study-1.4 {a cell without switches fails} -body {
    set text [string map {XMS X} [read_case input.spice]]
    catch {study::variant $text bp_tail_input 8} message
    set message
} -result {bp_tail_input has no switch to change}

test study-1.5 {a switch without a length fails} -body {
    set text [string map {{XMS0 out f0 d0 vss sky130_fd_pr__nfet_01v8_lvt L=1} {XMS0 out f0 d0 vss sky130_fd_pr__nfet_01v8_lvt}} [read_case input.spice]]
    catch {study::variant $text bp_tail_input 8} message
    set message
} -result {switch XMS0 of bp_tail_input has no L}

test study-1.6 {a missing input fails} -body {
    catch {study::read_text [file join $root build no_such.spice]} message
    string match {*no_such.spice is missing*} $message
} -result 1

test study-1.7 {a figure that ngspice did not print fails} -body {
    catch {study::figure "weight_loop1_0 = 1e-3\n" weight_input_0} message
    list [study::figure "weight_input_0 = 2.5e-02\n" weight_input_0] $message
} -result {2.5e-02 {ngspice printed no weight_input_0}}

cleanupTests
