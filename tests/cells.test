# =============================================================================
# cells.test    Tests for the drawn cells of a configuration
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases cells]
set script [file join $root layout cells.tcl]
source $script

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Exit status and output of the command-line entry
proc entry {args} {
    if {[catch {exec tclsh $::script {*}$args 2>@1} output details]} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex [dict get $details -errorcode] 2] $output]
    }
    return [list 0 $output]
}

proc case {name} {
    file join $::cases $name.toml
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

test cells-1.1 {every cell table is read in order with its keys, other tables left out} -body {
    set cells [cells::read_cells [case two]]
    list [llength $cells] [dict get [lindex $cells 0] name] [dict get [lindex $cells 0] extracted] \
        [lindex $cells 1]
} -result [list 2 bp_tail_cm {$merged_bp_tail_cm} {name bp_tail_loop1 layout build/bandpass/gds/bp_tail_loop1.gds}]

test cells-1.2 {a configuration with no cell table gives no cell} -body {
    cells::read_cells [case none]
} -result {}

test cells-1.3 {the command prints the names one a line} -body {
    entry [case two]
} -result {0 {bp_tail_cm
bp_tail_loop1}}

test cells-1.5 {a cell with an empty layout is read but neither drawn nor printed} -body {
    list [llength [cells::read_cells [case undrawn]]] \
        [lmap cell [cells::drawn [case undrawn]] {dict get $cell name}] [entry [case undrawn]]
} -result {2 bp_tail_cm {0 bp_tail_cm}}

test cells-1.4 {the project's band-pass configuration names its drawn tail cells} -body {
    lmap cell [cells::read_cells [file join $root signoff bandpass.toml]] {
        string match bp_* [dict get $cell name]
    }
} -match glob -result {1 1 1 1*}

# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

test cells-2.1 {every garbled configuration fails and is named} -body {
    lmap name {garbled_header garbled_layout garbled_line garbled_string garbled_twice} {
        lassign [entry [case $name]] status output
        list $name $status [string match "cells.tcl: *$name.toml*: *" $output]
    }
} -result [lmap name {garbled_header garbled_layout garbled_line garbled_string garbled_twice} {
    list $name 1 1
}]

test cells-2.2 {a cell line is named by its number} -body {
    entry [case garbled_line]
} -result [list 1 "cells.tcl: [case garbled_line]:7: a cell line that is no key and value"]

test cells-2.3 {a missing configuration fails} -body {
    entry [case absent]
} -result [list 1 "cells.tcl: configuration [case absent] is missing"]

test cells-2.4 {a wrong argument count is refused} -body {
    list [lindex [entry] 0] [lindex [entry [case two] [case none]] 0]
} -result {2 2}

cleanupTests
