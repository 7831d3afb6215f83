# =============================================================================
# bandpass_views.test    Band-pass sizes, schematics and bench code ranges
# =============================================================================

# The sizes and the schematics are generated and committed; these tests hold
# them to their generators. The code-range tests read the logs of the last
# sign-off run, so they need 'make' first; a missing log is a failure.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set runs    [file join $root build signoff bandpass spec]
set scratch [exec mktemp -d -t bandpass-views.XXXXXX]
source [file join $root doc datasheet.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Generated files
# -----------------------------------------------------------------------------

test bandpass_views-1.1 {sizing/bandpass.sizes is what the sizing script writes from the tables} -body {
    set written [exec tclsh [file join $root sizing bandpass.tcl] [file join $root build gmid]]
    expr {[string trimright $written] eq [string trimright [read_text [file join $root sizing bandpass.sizes]]]}
} -result 1

test bandpass_views-1.2 {every schematic and symbol is what xschem/draw.tcl writes from the sizes} -body {
    set folder [file join $scratch xschem]
    exec tclsh [file join $root xschem draw.tcl] [file join $root sizing bandpass.sizes] $folder
    set differ {}
    set written [lsort [glob -tails -directory $folder *.sch *.sym]]
    set committed [lsort [glob -tails -directory [file join $root xschem] *.sch *.sym]]
    foreach name $written {
        if {![file exists [file join $root xschem $name]]
                || [read_text [file join $folder $name]] ne [read_text [file join $root xschem $name]]} {
            lappend differ $name
        }
    }
    list [expr {$written eq $committed}] $differ
} -result {1 {}}

test bandpass_views-1.3 {the schematic netlist agrees with the sizes file} -body {
    exec tclsh [file join $root sizing sizes.tcl] [file join $root sizing bandpass.sizes] \
        [file join $root build netlist bandpass.spice]
} -match glob -result {sizes: * devices agree}

test bandpass_views-1.4 {a sizes file one device short is refused against the netlist} -body {
    set lines [split [read_text [file join $root sizing bandpass.sizes]] \n]
    set index [lsearch -regexp $lines {^bp_core\s+M11\s}]
    set path [file join $scratch short.sizes]
    set channel [open $path w]
    puts $channel [join [lreplace $lines $index $index] \n]
    close $channel
    list [catch {exec tclsh [file join $root sizing sizes.tcl] $path \
        [file join $root build netlist bandpass.spice]} message] [string match *bp_core/M11* $message]
} -result {1 1}

# -----------------------------------------------------------------------------
# Code ranges
# -----------------------------------------------------------------------------

# Code 0 is the off state, so no bench may start its f0 codes there.
proc printed {bench corner name} {
    datasheet::printed [file join $::runs $bench $corner run.log] $name
}

foreach corner {tt ss ff cold hot} index {1 2 3 4 5} {
    test bandpass_views-2.$index "the tune bench runs f0 codes 1 to 31 at $corner" -body {
        list [printed tune $corner f_code_first] [printed tune $corner f_code_last]
    } -match regexp -result {^1(\.0+)?(e\+0+)? 3\.10*e\+0*1$}
}

test bandpass_views-2.6 {the ringdown bench runs f0 codes 1, 2, 4, 8, 16 and 31 at tt} -body {
    set text [read_text [file join $runs ringdown tt run.log]]
    set codes {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^Index\s+codes\s*$} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^(\d+)\s+(\S+)} $line -> index value]} {
            lappend codes [expr {int($value)}]
        } elseif {$inside && [llength $codes] > 0} {
            break
        }
    }
    set codes
} -result {1 2 4 8 16 31}

test bandpass_views-2.7 {the supply bench takes an f0 code of 1 or more at every corner} -body {
    set least 99
    foreach corner {tt ss ff cold hot} {
        set code [lindex [printed supply $corner code_f] end]
        if {$code eq "" || $code < $least} {
            set least [expr {$code eq "" ? -1 : $code}]
        }
    }
    expr {$least >= 1}
} -result 1


# -----------------------------------------------------------------------------
# Common-mode amplifier offset
# -----------------------------------------------------------------------------

# Largest magnitude of the two amplifiers' offsets over the given logs. A
# log without both figures is an error, not a zero.
proc worst_offset {logs} {
    set worst 0.0
    foreach log $logs {
        foreach name {cm_offset_a cm_offset_b} {
            set values [datasheet::printed $log $name]
            if {[llength $values] == 0} {
                error "$log printed no $name"
            }
            foreach value $values {
                set worst [expr {max($worst, abs($value))}]
            }
        }
    }
    return $worst
}

proc offset_log {name a b} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel "cm_offset_a = $a\ncm_offset_b = $b"
    close $channel
    return $path
}

test bandpass_views-3.1 {the worst offset is the larger magnitude in either order} -body {
    list [worst_offset [list [offset_log first -9.9e-03 2e-03]]] \
        [worst_offset [list [offset_log second 2e-03 -9.9e-03]]] \
        [worst_offset [list [offset_log third 1e-03 1e-03] [offset_log fourth 0 1.01e-02]]]
} -result {0.0099 0.0099 0.0101}

test bandpass_views-3.2 {a log without an offset figure is refused} -body {
    set path [file join $scratch missing.log]
    set channel [open $path w]
    puts $channel "cm_offset_a = 1e-03"
    close $channel
    list [catch {worst_offset [list $path]} message] [string match "*printed no cm_offset_b" $message]
} -result {1 1}

test bandpass_views-3.3 {both common-mode amplifiers stay within 10 mV at the five corners} -body {
    set worst [worst_offset [lmap corner {tt ss ff cold hot} {file join $runs supply $corner run.log}]]
    list [expr {$worst < 0.010}] [format %.4f $worst]
} -match glob -result {1 *}

file delete -force $scratch
cleanupTests
