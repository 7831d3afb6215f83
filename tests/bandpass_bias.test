# =============================================================================
# bandpass_bias.test    Match bench on a filter whose lines float when off
# =============================================================================

# Runs the match testbench of build/bench/match.spice on the schematic
# netlist at tt with a planted leak across node A, which parts the lines at
# f0 code 0 alone, so it needs 'make bench netlist' first.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build netlist bandpass.spice]
set bench   [file join $root build bench match.spice]
set leak    [file join $root tests cases bandpass_bias node_a_leak.spice]
set scratch [exec mktemp -d -t bandpass-bias.XXXXXX]

# The kit comes from the environment that make and CI export
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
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

# Lines of the testbench after its title and before its first subcircuit
proc top_level {} {
    set lines {}
    foreach line [lrange [split [read_text $::bench] \n] 1 end] {
        if {[string match {\* expanding*} $line]} {
            break
        }
        lappend lines $line
    }
    return $lines
}

# Runs the match bench with the leak and the edits applied to its top
# level, then an operating point with every code source at 0 V, and returns
# the printed figures and the error lines.
set runs [dict create]
proc leaky {name {edits {}}} {
    global runs root scratch
    if {[dict exists $runs $name]} {
        return [dict get $runs $name]
    }
    if {![file exists $::netlist]} {
        error "$::netlist is missing"
    }
    set top [join [top_level] \n]
    set edited [string map $edits $top]
    if {[llength $edits] > 0 && $edited eq $top} {
        error "the edits found nothing to change in the match testbench"
    }
    set deck [list "* match bench with a leak across node A" \
        ".lib [file join $::kit sky130.lib.spice] tt" ".temp 27" ".param vdd=1.0" \
        ".include $::netlist" $edited [read_text $::leak] .control]
    foreach source {vf4 vf3 vf2 vf1 vf0 vq3 vq2 vq1 vq0} {
        lappend deck "alter $source dc = 0"
    }
    lappend deck op "let off_split = v(outp) - v(outn)" "print off_split" .endc .end
    set path [file join $scratch $name.spice]
    write_text $path [join $deck \n]\n

    set here [pwd]
    cd $root
    try {
        set code [catch {
            exec timeout --kill-after=10 300 ngspice -b $path 2>@1
        } output options]
    } finally {
        cd $here
    }
    set errors {}
    if {$code != 0} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS" || $status == 124 || $status == 128 + 9} {
            error "ngspice did not finish $name: [string range $output end-400 end]"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        lappend errors "exit status $status"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    dict set runs $name [dict create figures $figures errors $errors]
    return [dict get $runs $name]
}

# -----------------------------------------------------------------------------
# Off state
# -----------------------------------------------------------------------------

# The case holds only while the leak parts the lines by more than 50 mV
# with every tail off.
test bandpass_bias-1.1 {the leak parts the lines by more than 50 mV at f0 code 0} -body {
    set figures [dict get [leaky running] figures]
    if {![dict exists $figures off_split]} {
        error "the off-state operating point printed no off_split"
    }
    set split [dict get $figures off_split]
    list [expr {abs($split) > 0.05}] [format %.4f $split]
} -match glob -result {1 *}

test bandpass_bias-1.2 {the match bench gives a valid run of the leaky filter} -body {
    dict get [leaky running] errors
} -result {}

test bandpass_bias-1.3 {the match bench prints every figure of the leaky filter} -body {
    set figures [dict get [leaky running] figures]
    lmap name {code_1k code_8k code_q5 f0_1k f0_8k stable stable_codes damping_least code_worst} {
        if {[dict exists $figures $name] && [string is double -strict [dict get $figures $name]]} continue
        set name
    }
} -result {}

# -----------------------------------------------------------------------------
# Operating code
# -----------------------------------------------------------------------------

# Code pins wired to ground keep the leaky filter off at every code, as at
# f0 code 0. With the Q pins left driven, the lines of an off filter can
# settle within the bias window, so the check would not see it.
test bandpass_bias-2.1 {a leaky filter held off at its 1 kHz setting stops the match bench} -body {
    set run [leaky held_off {" f4 f3 f2 f1 f0 q3 q2 q1 q0 " " 0 0 0 0 0 0 0 0 0 "}]
    lsearch -all -inline [dict get $run errors] "error: the outputs outp and outn are not both biased*"
} -result {{error: the outputs outp and outn are not both biased near the common mode at f0 code 2 and Q code 12}}

# The same filter with only the f0 pins grounded is off as well, but the Q
# switches give the leakage other paths and the lines can settle inside the
# window of the check.
test bandpass_bias-2.2 {a leaky filter off with the Q code driven stops the match bench} -body {
    set run [leaky f_held_off {" f4 f3 f2 f1 f0 " " 0 0 0 0 0 "}]
    lsearch -all -inline [dict get $run errors] "error: the outputs outp and outn are not both biased*"
} -result {{error: the outputs outp and outn are not both biased near the common mode at f0 code 2 and Q code 12}}

file delete -force $scratch
cleanupTests
