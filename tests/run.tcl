# =============================================================================
# run.tcl    Test runner for the primitive library
# =============================================================================

# Run from the project root: tclsh tests/run.tcl

namespace eval runner {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable time_limit 600
    variable grace      30
}

# -----------------------------------------------------------------------------
# Output parsing
# -----------------------------------------------------------------------------

# Reads the tcltest output of one file. A summary that is missing, repeated,
# garbled or at odds with the named failures makes the file's status broken.
proc runner::parse {text} {
    set result [dict create status ok reason "" \
        total 0 passed 0 skipped 0 failed 0 failures {} passes {}]
    set summaries {}
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict lappend result failures $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict lappend result passes $name
        } elseif {[regexp {^\S+:\s+Total\M} $line]} {
            lappend summaries $line
        }
    }

    if {[llength $summaries] == 0} {
        return [dict replace $result status broken reason "no summary line"]
    }
    if {[llength $summaries] > 1} {
        return [dict replace $result status broken reason "[llength $summaries] summary lines"]
    }
    set pattern {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    if {![regexp $pattern [lindex $summaries 0] -> total passed skipped failed]
            || $total != $passed + $skipped + $failed} {
        return [dict replace $result status broken reason "garbled summary line"]
    }
    set named [llength [dict get $result failures]]
    if {$named != $failed} {
        return [dict replace $result status broken \
            reason "summary gives $failed failed tests but $named are named"]
    }
    return [dict replace $result total $total passed $passed skipped $skipped failed $failed]
}

# Known misses, one "NAME reason" a line
proc runner::misses {text} {
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        if {$reason eq ""} {
            set reason "no reason given"
        }
        dict set result $name $reason
    }
    return $result
}

# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

# One file's result from its output and the reason its process failed, if any
proc runner::judge {file output exit_reason} {
    set summary [parse $output]
    set reasons {}
    if {$exit_reason ne ""} {
        lappend reasons $exit_reason
    }
    if {[dict get $summary status] ne "ok"} {
        lappend reasons [dict get $summary reason]
    }
    return [dict create file $file reason [join $reasons ", "] summary $summary]
}

proc runner::describe {result} {
    set summary [dict get $result summary]
    if {[dict get $summary status] ne "ok"} {
        return [format "%-28s no result" [dict get $result file]]
    }
    return [format "%-28s %4d passed %4d failed %4d skipped" [dict get $result file] \
        [dict get $summary passed] [dict get $summary failed] [dict get $summary skipped]]
}

# Failure lines and totals over every file. Listed misses that fail count
# in neither total, and a broken file counts as one failure.
proc runner::tally {results misses} {
    set lines {}
    set passed 0
    set failed 0
    set missed 0
    set passes {}
    set failures {}
    if {[llength $results] == 0} {
        lappend lines "no test file was found"
        incr failed
    }
    foreach result $results {
        set file [dict get $result file]
        set summary [dict get $result summary]
        if {[dict get $summary status] eq "ok"} {
            incr passed [dict get $summary passed]
            foreach name [dict get $summary failures] {
                lappend failures $name
                if {[dict exists $misses $name]} {
                    lappend lines "miss: $name ([dict get $misses $name])"
                    incr missed
                } else {
                    lappend lines "FAILED: $name ($file)"
                    incr failed
                }
            }
            lappend passes {*}[dict get $summary passes]
        }
        if {[dict get $result reason] ne ""} {
            lappend lines "file failed: $file ([dict get $result reason])"
            incr failed
        }
    }

    dict for {name reason} $misses {
        if {$name in $passes} {
            lappend lines "listed miss passes: $name"
        } elseif {$name ni $failures} {
            lappend lines "listed miss did not run: $name"
        }
    }
    return [dict create lines $lines passed $passed failed $failed missed $missed]
}

# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

# Returns the output and the reason the process failed, empty when it ended
# with status 0.
proc runner::execute {command folder} {
    variable time_limit
    variable grace
    set here [pwd]
    cd $folder
    try {
        set code [catch {
            exec timeout --kill-after=$grace $time_limit {*}$command < /dev/null 2>@1
        } output options]
    } finally {
        cd $here
    }
    if {$code == 0} {
        return [list $output ""]
    }
    regsub {\n?child (process exited abnormally|killed: [^\n]*)$} $output {} output

    lassign [dict get $options -errorcode] kind process status
    switch -- $kind {
        CHILDSTATUS {
            if {$status == 124 || $status == 128 + 9} {
                set reason "timed out after $time_limit s"
            } else {
                set reason "exit status $status"
            }
        }
        CHILDKILLED {
            set reason "killed by $status"
        }
        default {
            set reason "could not run: $output"
        }
    }
    return [list $output $reason]
}

# Magic reads a command-line file without the .tcl suffix as a layout, so
# each Magic test is sourced from a small script in its own folder.
proc runner::run_magic {path rcfile} {
    set folder [exec mktemp -d -t prim-test.XXXXXX]
    try {
        set script [file join $folder run.tcl]
        set channel [open $script w]
        puts $channel [list set test_file $path]
        puts $channel {if {[catch {source $test_file}]} {puts $::errorInfo; exit 1}}
        puts $channel {quit -noprompt}
        close $channel
        return [execute [list magic -dnull -noconsole -rcfile $rcfile $script] $folder]
    } finally {
        file delete -force $folder
    }
}

proc runner::main {} {
    global env
    variable root

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic cannot be started"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set rcfile [file join $env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]

    # Passing tests are named in the output, so that a listed miss which
    # passes can be told from one that did not run.
    set env(TCLTEST_OPTIONS) {-verbose {body error pass}}

    set listed [dict create]
    set misses_file [file join $root tests misses]
    if {[file exists $misses_file]} {
        set channel [open $misses_file r]
        set listed [misses [read $channel]]
        close $channel
    }

    set results {}
    foreach path [lsort [glob -nocomplain -directory [file join $root tests] *.test]] {
        set file [file join tests [file tail $path]]
        if {[string match *.magic.test $path]} {
            lassign [run_magic $path $rcfile] output reason
        } else {
            lassign [execute [list [info nameofexecutable] $path] $root] output reason
        }
        set result [judge $file $output $reason]
        puts [describe $result]
        lappend results $result
    }

    set tally [tally $results $listed]
    foreach line [dict get $tally lines] {
        puts $line
    }
    puts "known misses: [dict get $tally missed]"
    puts "[dict get $tally passed] passed, [dict get $tally failed] failed"
    exit [expr {[dict get $tally failed] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    runner::main
}
