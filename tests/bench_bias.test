# =============================================================================
# bench_bias.test    Output bias check of the tune, ringdown and match benches
# =============================================================================

# Each case runs the top level of a band-pass testbench on an ideal filter
# whose lines are biased only above a given f0 code, and reads the bias
# check that the bench makes at its first operating code.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bench]
set benches {tune ringdown match}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t bench-bias-test.XXXXXX]
set time_limit 60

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

# Lines of a testbench before its first subcircuit, title line kept
proc top_level {bench} {
    set path [file join $::root build bench $bench.spice]
    if {![file exists $path]} {
        error "$path is missing, run make build/bench/$bench.spice"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match {\* expanding*} $line]} {
            break
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Runs ngspice on a deck from the project root and returns the printed
# figures and the error lines, a non-zero exit status among them.
proc simulate {name text} {
    global root scratch time_limit
    set deck [file join $scratch $name.spice]
    write_text $deck $text
    set here [pwd]
    cd $root
    try {
        set code [catch {
            exec timeout --kill-after=10 $time_limit ngspice -b $deck 2>@1
        } output options]
    } finally {
        cd $here
    }

    set errors {}
    if {$code != 0} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "ngspice could not be run: $output"
        }
        if {$status == 124 || $status == 128 + 9} {
            error "ngspice did not finish $name within $time_limit s"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        lappend errors "exit status $status"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create figures $figures errors $errors]
}

proc parameter_lines {parameters} {
    set lines {}
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    return $lines
}

# Runs a testbench on the floating stand-in with the given parameters. The
# edits are applied to the testbench's top level.
proc run_bench {name bench parameters {edits {}}} {
    set top [top_level $bench]
    set edited [string map $edits $top]
    if {[llength $edits] > 0 && $edited eq $top} {
        error "the edits found nothing to change in $bench"
    }
    set lines [list $edited ".param vdd=1.0" {*}[parameter_lines $parameters]]
    lappend lines [read_text [file join $::fixture floating_bandpass.spice]] .end
    simulate $name [join $lines \n]\n
}

# Runs are shared between cases, and each is made only when a case needs it.
set runs [dict create]
proc once {name bench parameters {edits {}}} {
    global runs
    set key ${bench}_$name
    if {![dict exists $runs $key]} {
        dict set runs $key [run_bench $key $bench $parameters $edits]
    }
    return [dict get $runs $key]
}

proc with {law args} {
    dict replace $law {*}$args
}

# Lines that the bias check printed
proc bias_errors {run} {
    lsearch -all -inline [dict get $run errors] "error: the outputs outp and outn are not both biased*"
}

# Names printed by one run and not alike in the other, as short descriptions
proc differences {run reference} {
    set result {}
    set printed [dict get $run figures]
    set expected [dict get $reference figures]
    dict for {name values} $expected {
        if {![dict exists $printed $name]} {
            lappend result "$name absent"
        } elseif {[dict get $printed $name] ne $values} {
            lappend result "$name [dict get $printed $name] against $values"
        }
    }
    dict for {name values} $printed {
        if {![dict exists $expected $name]} {
            lappend result "$name printed alone"
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

# The ideal filter of the tune and match tests, held at every code
set held [dict create \
    f_step      407.5 \
    f_offset    0 \
    q_low       0.8 \
    q_ratio     1.08 \
    q_bend      1.01 \
    q_tilt      0.25 \
    grow_code   0 \
    grow_q      1 \
    a_sign      1 \
    c_node      1e-6 \
    cm_level    0.5 \
    out_split   0 \
    float_code  -1 \
    float_level 0.6 \
    float_split 0.054]

# With every tail off, mismatch leakage can part the lines by some 50 mV at
# f0 code 0 while they lie within a few millivolts at f0 code 1. The second
# law floats codes 0 to 2, which covers the first code of every bench: f0
# code 1 for tune and ringdown, the 1 kHz setting (f0 code 2) for match.
set off_state [with $held float_code 0]
set code_one  [with $held float_code 2]

# Lower line 5 mV either side of 0.1 V, with outn or outp the lower
proc lower_line {law level split} {
    with $law cm_level [expr {$level + abs($split) / 2.0}] out_split $split
}

# -----------------------------------------------------------------------------
# Stand-in
# -----------------------------------------------------------------------------

proc stand_in_point {law} {
    set lines [list "* floating stand-in at f0 codes 0 and 1" ".param vdd=1.0" {*}[parameter_lines $law]]
    lappend lines [read_text [file join $::fixture floating_bandpass.spice]] \
        "x1 vdd 0 0 0 outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0 bandpass" "Vdd vdd 0 {vdd}"
    foreach source {f4 f3 f2 f1 f0 q3 q2 q1 q0} {
        lappend lines "V$source $source 0 0"
    }
    lappend lines .control
    foreach code {0 1} {
        lappend lines "alter vf0 dc = $code" op "let split_$code = v(outp) - v(outn)" \
            "let level_$code = v(vcm)" "print split_$code" "print level_$code"
    }
    lappend lines .endc .end
    set run [simulate stand_in_[dict get $law float_code] [join $lines \n]\n]
    if {[llength [dict get $run errors]] > 0} {
        error "the stand-in's operating point failed: [dict get $run errors]"
    }
    lmap name {split_0 level_0 split_1 level_1} {
        format %.3f [lindex [dict get $run figures $name] end]
    }
}

test bias-1.1 {the off-state stand-in floats at f0 code 0 and is held at f0 code 1} -body {
    stand_in_point $off_state
} -result {0.054 0.600 0.000 0.500}

test bias-1.2 {the code-one stand-in floats at f0 codes 0 and 1} -body {
    stand_in_point $code_one
} -result {0.054 0.600 0.054 0.600}

# -----------------------------------------------------------------------------
# Operating code
# -----------------------------------------------------------------------------

test bias-2.1 {a filter held at every code gives a valid run of every bench} -body {
    lmap bench $benches {
        dict get [once held $bench $held] errors
    }
} -result {{} {} {}}

test bias-2.2 {lines that float at f0 code 0 alone give a valid run of every bench} -body {
    lmap bench $benches {
        dict get [once off_state $bench $off_state] errors
    }
} -result {{} {} {}}

test bias-2.3 {lines that float at f0 code 0 alone leave every figure unchanged} -body {
    lmap bench $benches {
        differences [once off_state $bench $off_state] [once held $bench $held]
    }
} -result {{} {} {}}

test bias-2.4 {lines that float at each bench's first code stop it with the bias error} -body {
    lmap bench $benches {
        bias_errors [once code_one $bench $code_one]
    }
} -result [list \
    {{error: the outputs outp and outn are not both biased near the common mode at f0 code 1 and Q code 15}} \
    {{error: the outputs outp and outn are not both biased near the common mode at f0 code 1 and Q code 15}} \
    {{error: the outputs outp and outn are not both biased near the common mode at f0 code 2 and Q code 12}}]

test bias-2.5 {the match bench prints no figure of a filter unbiased at its 1 kHz setting} -body {
    set printed [dict keys [dict get [once code_one match $code_one] figures]]
    lmap name {code_1k code_8k code_q5 f0_1k f0_8k stable stable_codes damping_least code_worst} {
        if {$name ni $printed} continue
        set name
    }
} -result {}

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

test bias-3.1 {outp 45 mV above outn is biased} -body {
    lmap bench $benches {
        dict get [once split_45 $bench [with $held out_split 0.045]] errors
    }
} -result {{} {} {}}

test bias-3.2 {outp 55 mV above outn is not biased} -body {
    lmap bench $benches {
        llength [bias_errors [once split_55 $bench [with $held out_split 0.055]]]
    }
} -result {1 1 1}

test bias-3.3 {outp 55 mV below outn is not biased} -body {
    lmap bench $benches {
        llength [bias_errors [once split_minus_55 $bench [with $held out_split -0.055]]]
    }
} -result {1 1 1}

test bias-3.4 {a lower line at 105 mV is biased, whichever line is lower} -body {
    lmap bench $benches {
        concat [dict get [once outn_105 $bench [lower_line $held 0.105 0.04]] errors] \
            [dict get [once outp_105 $bench [lower_line $held 0.105 -0.04]] errors]
    }
} -result {{} {} {}}

test bias-3.5 {outn at 95 mV is not biased although outp is above 100 mV} -body {
    lmap bench $benches {
        llength [bias_errors [once outn_95 $bench [lower_line $held 0.095 0.04]]]
    }
} -result {1 1 1}

test bias-3.6 {outp at 95 mV is not biased although outn is above 100 mV} -body {
    lmap bench $benches {
        llength [bias_errors [once outp_95 $bench [lower_line $held 0.095 -0.04]]]
    }
} -result {1 1 1}

# -----------------------------------------------------------------------------
# Missing input
# -----------------------------------------------------------------------------

# The rail is read from vsupply before the first operating point, so a
# testbench without it cannot set the codes.
test bias-4.1 {a testbench without the supply source vsupply stops every bench} -body {
    lmap bench $benches {
        set run [once renamed $bench $held {"Vsupply supply 0 " "Vmain supply 0 "}]
        llength [lsearch -all [dict get $run errors] "*no such device*vsupply*"]
    }
} -result {1 1 1}

test bias-4.2 {a testbench whose outn is not wired to the filter stops every bench} -body {
    lmap bench $benches {
        set run [once unwired $bench $held {" outp outn vcm " " outp unwired vcm "}]
        llength [bias_errors $run]
    }
} -result {1 1 1}

file delete -force $scratch
cleanupTests
