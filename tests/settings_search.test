# =============================================================================
# settings_search.test    Short settings search against tune's rules
# =============================================================================

# Each case runs benches/settings.ctl in the top level of the noise
# testbench, without the noise bench, on an ideal filter whose f0 and Q
# follow known laws of the codes. The settings are compared with the codes
# that tune's rules give by hand, and with tune.ctl itself on the same filter.

package require tcltest 2
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set benches  [file join $root tests cases bench]
set settings [file join $root tests cases settings]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t settings-search-test.XXXXXX]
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

# The noise testbench with the settings search alone, or the tune testbench
proc bench_text {bench} {
    if {$bench eq "tune"} {
        return [top_level tune]
    }
    set top [top_level noise]
    set edited [string map {".include benches/noise.ctl\n" ""} $top]
    if {$edited eq $top || [string first ".include benches/settings.ctl" $edited] < 0} {
        error "the noise testbench does not include benches/settings.ctl and benches/noise.ctl"
    }
    return $edited
}

# Runs a testbench from the project root on a stand-in filter and returns
# the printed figures, the search's own notes (lines from "settings:"), the
# ngspice error lines and the number of AC points, two sweeps each.
proc run_deck {name bench filter parameters {edits {}}} {
    global root scratch time_limit
    set top [bench_text $bench]
    set edited [string map $edits $top]
    if {[llength $edits] > 0 && $edited eq $top} {
        error "the edits found nothing to change in $bench"
    }
    set lines [list $edited ".param vdd=1.0"]
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    lappend lines [read_text $filter] .end
    set deck [file join $scratch $name.spice]
    write_text $deck [join $lines \n]\n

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
    set notes {}
    set sweeps 0
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^settings: (.*)$} $line -> note]} {
            lappend notes $note
        } elseif {[regexp {^No\. of Data Rows : (\d+)} $line -> rows] && $rows > 1} {
            incr sweeps
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create figures $figures notes $notes errors $errors points [expr {$sweeps / 2}]]
}

# Runs are shared between cases, and each is made only when a case needs it.
set runs [dict create]
proc once {name law {edits {}} {bench settings} {filter ""}} {
    global runs
    if {$filter eq ""} {
        set filter [file join $::benches ideal_bandpass.spice]
    }
    if {![dict exists $runs $name]} {
        dict set runs $name [run_deck $name $bench $filter $law $edits]
    }
    return [dict get $runs $name]
}

proc figure {run name} {
    if {![dict exists $run figures $name]} {
        error "$name was not printed"
    }
    return [lindex [dict get $run figures $name] end]
}

# The codes that were printed, as whole numbers
proc codes {run} {
    set result {}
    foreach name {code_1k code_8k code_q5} {
        if {[dict exists $run figures $name]} {
            lappend result $name [expr {int(round([figure $run $name]))}]
        }
    }
    return $result
}

proc noted {run pattern} {
    llength [lsearch -all -glob [dict get $run notes] $pattern]
}

proc errors {run} {
    llength [dict get $run errors]
}

proc with {law args} {
    dict replace $law {*}$args
}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

# f0 codes 2 and 20 give 815 Hz and 8150 Hz, and Q code 8 has Q of 5.02.
set nominal [dict create \
    f_step    407.5 \
    f_offset  0 \
    q_low     [expr {5.02 / 1.2 ** 8}] \
    q_ratio   1.2 \
    q_bend    1 \
    q_tilt    0 \
    c_node    1e-6 \
    cm_level  0.5 \
    cm_swing  0 \
    cm_tilt   0 \
    cm_supply 0]

# A straight f0 law through f0 at code 2 and at code 20
proc line {f0_2 f0_20} {
    set step [expr {($f0_20 - $f0_2) / 18.0}]
    with $::nominal f_step $step f_offset [expr {$f0_2 - 2 * $step}]
}

# Q of a value at Q code 8 at one f0 code, with Q tilted over the codes
proc quality {code value tilt} {
    set scale [expr {1.2 ** 8 * (1 + $tilt * ($code - 1) / 30.0)}]
    with $::nominal q_tilt $tilt q_low [expr {$value / $scale}]
}

# f0 falls by 1% a Q code below 15, and Q falls with the f0 code, so the
# 8 kHz setting moves from code 20 at Q code 15 to 22 at the Q of 5 code 8.
# Q at code 22 and Q code 8 is then 4.93, so stage 4 gives code 9, and
# stage 5 moves the 8 kHz setting to code 21 at 8044 Hz, where tune stops.
set pulled [dict create \
    f_step      407.5 \
    f_offset    0 \
    f_pull      0.01 \
    q_low       [expr {5.05 / (1.2 ** 8 * 0.81)}] \
    q_ratio     1.2 \
    q_tilt      -0.3 \
    c_node      1e-6 \
    cm_level    0.5 \
    float_level 0.5]
set pulled_filter [file join $settings pulled_bandpass.spice]

# -----------------------------------------------------------------------------
# Settings and figures
# -----------------------------------------------------------------------------

test settings-1.1 {the nominal law gives codes 2, 20 and 8 and their f0 and Q} -body {
    set run [once nominal $nominal]
    list [codes $run] [format %.1f [figure $run f0_1k_hz]] [format %.1f [figure $run f0_8k_hz]] \
        [format %.2f [figure $run q_8k_q5]] [errors $run]
} -result {{code_1k 2 code_8k 20 code_q5 8} 815.0 8150.0 5.02 0}

test settings-1.2 {tune gives the same codes and figures on the nominal law} -body {
    set tune [once nominal_tune $nominal {} tune]
    set run [once nominal $nominal]
    list [expr {[codes $tune] eq [codes $run]}] \
        [lmap name {f0_1k_hz f0_8k_hz q_8k_q5} {expr {[figure $tune $name] == [figure $run $name]}}]
} -result {1 {1 1 1}}

# tune measures 125 points on this law.
test settings-1.3 {the search measures at most 24 points} -body {
    set points [dict get [once nominal $nominal] points]
    list [expr {$points > 0}] [expr {$points <= 24}]
} -result {1 1}

# -----------------------------------------------------------------------------
# Limits of each rule
# -----------------------------------------------------------------------------

test settings-2.1 {f0 of 998 Hz at code 2 and 8016 Hz at code 20 keeps codes 2 and 20} -body {
    codes [once inside [line 998 8016]]
} -result {code_1k 2 code_8k 20 code_q5 8}

test settings-2.2 {f0 of 1002 Hz at code 2 and 7984 Hz at code 20 gives codes 1 and 21} -body {
    codes [once outside [line 1002 7984]]
} -result {code_1k 1 code_8k 21 code_q5 8}

# With Q rising with the f0 code the 1 kHz setting needs the higher Q code,
# and with Q falling the 8 kHz setting does.
test settings-2.3 {Q of 5.01 at the 1 kHz setting, Q code 8, gives code 8} -body {
    codes [once q_inside_1k [quality 2 5.01 0.6]]
} -result {code_1k 2 code_8k 20 code_q5 8}

test settings-2.4 {Q of 4.99 at the 1 kHz setting, Q code 8, gives code 9} -body {
    codes [once q_outside_1k [quality 2 4.99 0.6]]
} -result {code_1k 2 code_8k 20 code_q5 9}

test settings-2.5 {Q of 5.01 at the 8 kHz setting, Q code 8, gives code 8} -body {
    codes [once q_inside_8k [quality 20 5.01 -0.6]]
} -result {code_1k 2 code_8k 20 code_q5 8}

test settings-2.6 {Q of 4.99 at the 8 kHz setting, Q code 8, gives code 9} -body {
    codes [once q_outside_8k [quality 20 4.99 -0.6]]
} -result {code_1k 2 code_8k 20 code_q5 9}

test settings-2.7 {each setting alone would take a lower Q code than the other} -body {
    set rising [quality 2 5.01 0.6]
    set falling [quality 20 5.01 -0.6]
    lmap law [list $rising $falling] {
        lmap code {2 20} {
            dict with law {}
            expr {$q_low * 1.2 ** 7 * (1 + $q_tilt * ($code - 1) / 30.0) >= 5}
        }
    }
} -result {{0 1} {1 0}}

# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------

test settings-3.1 {settings that move with the Q code end where the five stages end} -body {
    codes [once pulled $pulled {} settings $pulled_filter]
} -result {code_1k 2 code_8k 21 code_q5 9}

# tune.ctl would read Q at the moved 8 kHz setting from entries it never
# measured, so it says so and the run fails. Only its codes are compared.
test settings-3.2 {tune gives the same codes on the law that moves them} -body {
    set tune [once pulled_tune $pulled {} tune $pulled_filter]
    list [codes $tune] [expr {[codes $tune] eq [codes [once pulled $pulled {} settings $pulled_filter]]}]
} -result {{code_1k 2 code_8k 21 code_q5 9} 1}

test settings-3.3 {tune fails a run whose settings moved after the last Q code run} -body {
    set tune [once pulled_tune $pulled {} tune $pulled_filter]
    expr {"error: the settings moved in the last stage, so Q was not run at every Q code there" in [dict get $tune errors]}
} -result 1

# -----------------------------------------------------------------------------
# Missing settings
# -----------------------------------------------------------------------------

# With f0 steps of 190 Hz the 1 kHz setting is code 5 and code 31 gives
# 5890 Hz.
test settings-4.1 {no code at 8 kHz prints no 8 kHz setting, says so, and keeps the others} -body {
    set run [once short [with $nominal f_step 190]]
    list [codes $run] [dict exists $run figures f0_8k_hz] [noted $run "*no 8k setting*"] [errors $run]
} -result {{code_1k 5 code_q5 8} 0 1 0}

test settings-4.2 {no code at or below 1 kHz prints no 1 kHz setting and says so} -body {
    set run [once high [with $nominal f_step 300 f_offset 1150]]
    list [codes $run] [dict exists $run figures f0_1k_hz] [noted $run "*no 1k setting*"] [errors $run]
} -result {{code_8k 23 code_q5 8} 0 1 0}

test settings-4.3 {no Q code at 5 prints no Q of 5 code and says so} -body {
    set run [once no_q5 [with $nominal q_low 0.8 q_ratio 1.05]]
    list [codes $run] [dict exists $run figures q_8k_q5] [noted $run "*no Q of 5 code*"]
} -result {{code_1k 2 code_8k 20} 0 1}

test settings-4.4 {a range that misses both settings prints no code and three notes} -body {
    set run [once narrow [with $nominal f_step 100 f_offset 1500]]
    list [codes $run] [llength [dict get $run notes]]
} -result {{} 3}

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

proc refusals {run} {
    llength [lsearch -all -glob [dict get $run errors] "*no setting is found"]
}

test settings-5.1 {a filter without a resonance prints no code and says that no setting is found} -body {
    set run [once flat {cm_level 0.5} {} settings [file join $benches flat_bandpass.spice]]
    list [codes $run] [refusals $run]
} -result {{} 1}

test settings-5.2 {a testbench without the f0 code source vf4 prints no code and errors} -body {
    set run [once no_source $nominal {"Vf4 f4 0 0" "Rf4 f4 0 1"}]
    list [codes $run] [expr {[errors $run] > 1}] [refusals $run]
} -result {{} 1 1}

test settings-5.3 {outputs that sit at 0 V print an error} -body {
    set run [once unbiased [with $nominal cm_level 0]]
    llength [lsearch -all -glob [dict get $run errors] "*not both biased*"]
} -result 1

# With every tail off the lines float, so the check waits for the first
# probe, f0 code 16 at Q code 15.
test settings-5.4 {outputs that sit at 0 V at f0 code 0 alone print no error and the same codes} -body {
    set run [once floating [with $pulled float_level 0] {} settings $pulled_filter]
    list [dict get $run errors] [codes $run]
} -result {{} {code_1k 2 code_8k 21 code_q5 9}}

file delete -force $scratch
cleanupTests
