# =============================================================================
# datasheet.test    Tests for the primitive datasheet table writer
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases datasheet]
set writer  [file join $root doc datasheet.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Runs the writer in a copy of the fixture after the edits, a list of
# {relative-path script} pairs run on the copy; returns {status output}. The
# fixture's bench logs are kept as run.txt and named run.log in the copy, as
# signoff names them.
proc write_tables {{edits {}}} {
    global fixture writer
    set folder [exec mktemp -d]
    try {
        file copy [file join $fixture layout] [file join $fixture run] $folder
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

proc row {text cell} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $cell} {
            return [lrange $line 1 end]
        }
    }
    return "no row"
}

proc replace_line {path old new} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "nothing to replace in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
}

proc tables {} {
    once tables {write_tables}
}

set outputs [dict create]
proc once {key script} {
    global outputs
    if {![dict exists $outputs $key]} {
        dict set outputs $key [uplevel 1 $script]
    }
    return [dict get $outputs $key]
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test datasheet-1.1 {the fixture writes every table and names its run} -body {
    lassign [tables] status text
    list $status [string match "*from the run: fixture run.*" $text] \
        [string match "*``SIGNOFF OPEN``*" $text]
} -result {0 1 1}

# mir_a has its larger error at 1 uA at tt and at 100 nA at ss, mir_b the
# other way round.
test datasheet-1.2 {a mirror's worst error is taken from either current} -body {
    lassign [tables] status text
    list [row $text mir_a] [row $text mir_b]
} -result {{1:2 0.003 0.0005 0.0007 0.05} {2:2 0.002 0.0006 0.0007 0.02}}

test datasheet-1.3 {a pair's balance per corner and its offset sigma in mV} -body {
    lassign [tables] status text
    row $text pair_a
} -result {0.00015 0.00025 0.00015 1.2}

# cap_r's two ratio errors come in one order at tt and the other at ss.
test datasheet-1.4 {an array's worst ratio error is taken from either capacitor} -body {
    lassign [tables] status text
    row $text cap_r
} -result {1:2:4 0.004 0.004 0.002 0.100 one way}

test datasheet-1.5 {the worst plate imbalance is taken from either capacitor} -body {
    lassign [tables] status text
    row $text cap_f
} -result {2:2 0.0003 0.0003 0.0003 0.200 0.002}

test datasheet-1.7 {the worst plate imbalance is kept when it comes first} -body {
    lassign [write_tables {run/spec/capacitor/tt/run.log {
        replace_line $path "plate_imbalance = 1.0e-03" "plate_imbalance = 3.0e-03"
    }}] status text
    lindex [row $text cap_f] end
} -result 0.003

test datasheet-1.6 {a cell without its companion mismatch row says so} -body {
    lassign [write_tables {run/spec/values.csv {
        replace_line $path "mirror_sigma_cells,\"tt mirror_cell=2, sigma/mean of 30 samples\",0.02,,layout\n" ""
    }}] status text
    list $status [lindex [row $text mir_b] end-1] [lindex [row $text mir_b] end]
} -result {0 not run}

# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

test datasheet-1.8 {an array's worst error comes from either current and any weight} -body {
    lassign [write_tables] status text
    list [row $text arr_a] [row $text arr_b]
} -result {{2:4 0.006 0.007 0.0018 0.04} {3:5:7 0.009 0.008 0.002 not run}}

test datasheet-1.9 {an array's worst error is kept when the other array's is larger} -body {
    lassign [write_tables {run/spec/array/ff/run.log {
        replace_line $path "array_error = 1.8000e-03" "array_error = 2.5000e-03"
    }}] status text
    list [row $text arr_a] [row $text arr_b]
} -result {{2:4 0.006 0.007 0.0025 0.04} {3:5:7 0.009 0.008 0.002 not run}}

test datasheet-2.8 {a missing array log stops the writer} -body {
    lassign [write_tables {run/spec/array/ss/run.log {file delete $path}}] status text
    list $status [string match "*array/ss/run.log is missing*" $text]
} -result {1 1}

test datasheet-2.9 {an array log with a value too few stops the writer} -body {
    lassign [write_tables {run/spec/array/tt/run.log {
        replace_line $path "array_error = 9.0000e-03\n" ""
    }}] status text
    list $status [string match "*array_error at tt has 9 values, not 10*" $text]
} -result {1 1}

test datasheet-2.10 {a garbled array value stops the writer} -body {
    lassign [write_tables {run/spec/array/ff/run.log {
        replace_line $path "array_error = 1.5000e-03" "array_error = nan"
    }}] status text
    list $status [string match "*is not a number*" $text]
} -result {1 1}

test datasheet-2.1 {a missing bench log stops the writer} -body {
    lassign [write_tables {run/spec/pair/ff/run.log {file delete $path}}] status text
    list $status [string match "*run.log is missing*" $text]
} -result {1 1}

test datasheet-2.2 {a garbled value stops the writer} -body {
    lassign [write_tables {run/spec/mirror/ss/run.log {
        replace_line $path "ratio_error = 1.0e-04" "ratio_error = 1.0e-0x"
    }}] status text
    list $status [string match "*is not a number*" $text]
} -result {1 1}

test datasheet-2.3 {a log with a value too few stops the writer} -body {
    lassign [write_tables {run/spec/capacitor/ff/run.log {
        replace_line $path "plate_imbalance = 2.0e-03\n" ""
    }}] status text
    list $status [string match "*plate_imbalance at ff has 1 values, not 2*" $text]
} -result {1 1}

test datasheet-2.4 {a report without a cell's area stops the writer} -body {
    lassign [write_tables {run/report.json {
        replace_line $path {"cap_f.area_um2": 900.25} {"cap_g.area_um2": 900.25}
    }}] status text
    list $status [string match "*no area of cap_f*" $text]
} -result {1 1}

test datasheet-2.5 {a mismatch table with another header stops the writer} -body {
    lassign [write_tables {run/spec/values.csv {
        replace_line $path "row,where,value" "row,place,value"
    }}] status text
    list $status [string match "*unknown header*" $text]
} -result {1 1}

test datasheet-2.6 {a mismatch value that is no number stops the writer} -body {
    lassign [write_tables {run/spec/values.csv {
        replace_line $path ",0.0012,V," ",nan?,V,"
    }}] status text
    list $status [string match "*has no value*" $text]
} -result {1 1}

test datasheet-2.7 {a missing run argument is refused} -body {
    catch {exec tclsh $writer 2>@1} text
    string match "usage:*" $text
} -result 1

cleanupTests
