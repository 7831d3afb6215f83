# =============================================================================
# bandpass_datasheet.test    Tests for the band-pass datasheet table writer
# =============================================================================

# The fixture holds the values, report and printed figures of one sign-off
# run of signoff/bandpass.toml, with the bench logs cut to the figures that
# the writer reads and kept as run.txt.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bandpass_datasheet]
set writer  [file join $root doc bandpass_datasheet.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Runs the writer in a copy of the fixture and of the configuration after
# the edits, {relative-path script} pairs; returns {status output}.
proc write_tables {{edits {}}} {
    global fixture writer root
    set folder [exec mktemp -d]
    try {
        file copy [file join $fixture run] $folder
        file mkdir [file join $folder signoff]
        foreach name {bandpass.limits.toml bandpass.toml} {
            file copy [file join $root signoff $name] [file join $folder signoff]
        }
        foreach text [glob [file join $folder run spec * * run.txt]] {
            file rename $text [file join [file dirname $text] run.log]
        }
        foreach {path script} $edits {
            apply [list {path} $script] [file join $folder $path]
        }
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh $writer "fixture run" run 2>@1} output]
        cd $here
        return [list $status $output]
    } finally {
        file delete -force $folder
    }
}

proc row {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end]
        }
    }
    return "no row"
}

proc append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test bandpass_datasheet-1.1 {the rows carry their limit and a figure at every corner} -body {
    lassign [write_tables] status text
    list $status [row $text f0_low] [row $text tail_headroom]
} -result {0 {max 1000 Hz 524 389 730 509 559} {min 4 7.81 7.19 8.49 7.68 8.04}}

test bandpass_datasheet-1.2 {a row whose bench is not written reads not run} -body {
    lassign [write_tables] status text
    list $status [row $text thd_1k]
} -result {0 {min 0.010 V not run not run not run not run not run}}

test bandpass_datasheet-1.3 {corners, benches and faults are not taken for rows} -body {
    lassign [write_tables] status text
    set text [string range $text 0 [string first "The settings table" $text]]
    set rows [lmap line [split $text \n] {
        if {[regexp {^(tune|supply|ringdown|loop_mirror_halved) } $line]} {set line} else continue
    }]
    list $status $rows
} -result {0 {}}

test bandpass_datasheet-1.4 {the settings table gives the codes that the tune bench found} -body {
    lassign [write_tables] status text
    list $status [lrange [row $text ss] 0 2]
} -result {0 {2 25 13}}

test bandpass_datasheet-1.5 {every fault has its status and the figure that caught it} -body {
    lassign [write_tables] status text
    list $status [lrange [row $text loop_mirror_halved] 0 4]
} -result {0 {pass caught by spec:f0_high/schematic: 7397.76}}

# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

test bandpass_datasheet-2.1 {a garbled values line stops the writer} -body {
    lassign [write_tables {run/spec/values.csv {append_line $path "f0_low,tt,fast,Hz,schematic"}}] status text
    list $status [string match "*garbled line*" $text]
} -result {1 1}

test bandpass_datasheet-2.2 {values without their header stop the writer} -body {
    lassign [write_tables {run/spec/values.csv {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [join [lrange $lines 1 end] \n]
        close $channel
    }}] status text
    list $status [string match "*does not start with the values header*" $text]
} -result {1 1}

test bandpass_datasheet-2.3 {a missing report stops the writer} -body {
    lassign [write_tables {run/report.json {file delete $path}}] status text
    list $status [string match "*report.json*" $text]
} -result {1 1}

test bandpass_datasheet-2.4 {a missing bench log stops the writer} -body {
    lassign [write_tables {run/spec/tune/cold/run.log {file delete $path}}] status text
    list $status [string match "*run.log*" $text]
} -result {1 1}

cleanupTests
