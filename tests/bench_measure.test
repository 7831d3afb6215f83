# =============================================================================
# bench_measure.test    Tune and ringdown figures of an ideal filter
# =============================================================================

# Each case runs the top level of a band-pass testbench on an ideal filter
# whose f0 and Q follow known laws of the codes, and compares the printed
# figures with the values those laws give by hand.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bench]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t bench-measure-test.XXXXXX]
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

# Runs a testbench from the project root on a stand-in filter with the given
# parameters and returns the printed figures and the ngspice error lines. The
# edits are applied to the testbench's top level.
proc run_deck {name bench filter parameters {edits {}}} {
    global root scratch time_limit
    set top [top_level $bench]
    set edited [string map $edits $top]
    if {[llength $edits] > 0 && $edited eq $top} {
        error "the edits found nothing to change in $bench"
    }
    set lines [list $edited ".param vdd=1.0"]
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    lappend lines [read_text [file join $::fixture $filter]] .end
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
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create figures $figures errors $errors]
}

# Runs are shared between cases, and each is made only when a case needs it.
set runs [dict create]
proc once {name bench filter parameters {edits {}}} {
    global runs
    if {![dict exists $runs $name]} {
        dict set runs $name [run_deck $name $bench $filter $parameters $edits]
    }
    return [dict get $runs $name]
}

proc figure {run name} {
    if {![dict exists $run figures $name]} {
        error "$name was not printed"
    }
    return [lindex [dict get $run figures $name] end]
}

# Figures that are absent or off their expected values by more than the
# tolerance, as a list of short descriptions
proc mismatches {run expected tolerance} {
    set result {}
    dict for {name value} $expected {
        if {![dict exists $run figures $name]} {
            lappend result "$name absent"
            continue
        }
        set read [figure $run $name]
        if {abs($read - $value) > $tolerance * abs($value)} {
            lappend result [format "%s %.6g against %.6g" $name $read $value]
        }
    }
    return $result
}

# "refused" when the run printed an ngspice error or none of the figures
proc refused {run names} {
    if {[llength [dict get $run errors]] > 0} {
        return refused
    }
    set printed {}
    foreach name $names {
        if {[dict exists $run figures $name]} {
            lappend printed $name
        }
    }
    if {[llength $printed] == 0} {
        return refused
    }
    return "printed $printed without error"
}

proc with {law args} {
    dict replace $law {*}$args
}

# -----------------------------------------------------------------------------
# Hand results
# -----------------------------------------------------------------------------

proc frequency {law code} {
    expr {[dict get $law f_offset] + [dict get $law f_step] * $code}
}

proc quality {law code q} {
    dict with law {}
    expr {$q_low * $q_ratio ** $q * $q_bend ** ($q * ($q - 1) / 2.0)
        * (1 + $q_tilt * ($code - 1) / 30.0)}
}

# Tune figures of a law, from their definitions. The Q of 5 code is -1 when
# no Q code reaches 5, and is found at the one setting when the other is
# missing.
proc hand {law} {
    set code_1k 0
    set code_8k 0
    for {set code 1} {$code <= 31} {incr code} {
        set f0 [frequency $law $code]
        if {$f0 <= 1000} {
            set code_1k $code
        }
        if {$f0 >= 8000 && $code_8k == 0} {
            set code_8k $code
        }
    }
    set settings {}
    foreach code [list $code_1k $code_8k] {
        if {$code > 0} {
            lappend settings $code
        }
    }

    set code_q5 -1
    for {set q 15} {$q >= 0} {incr q -1} {
        set lowest Inf
        foreach code $settings {
            set lowest [expr {min($lowest, [quality $law $code $q])}]
        }
        if {$lowest >= 5} {
            set code_q5 $q
        }
    }

    set q_step 0
    foreach code $settings {
        for {set q 0} {$q < 15} {incr q} {
            set low [quality $law $code $q]
            if {$low < 5} {
                set q_step [expr {max($q_step, [quality $law $code [expr {$q + 1}]] / $low)}]
            }
        }
    }

    set q_max 0
    set q_min Inf
    for {set code 1} {$code <= 31} {incr code} {
        set q_max [expr {max($q_max, [quality $law $code 15])}]
        set q_min [expr {min($q_min, [quality $law $code 15])}]
    }

    set result [dict create \
        code_1k       $code_1k \
        code_8k       $code_8k \
        code_q5       $code_q5 \
        f0_lowest_hz  [frequency $law 1] \
        f0_highest_hz [frequency $law 31] \
        q_31_top      [quality $law 31 15] \
        q_spread      [expr {$q_max / $q_min}]]
    if {$code_1k > 0 && $code_8k > 0} {
        dict set result f0_1k_hz  [frequency $law $code_1k]
        dict set result f0_8k_hz  [frequency $law $code_8k]
        dict set result q_lowest  [expr {max([quality $law $code_1k 0], [quality $law $code_8k 0])}]
        dict set result q_highest [expr {min([quality $law $code_1k 15], [quality $law $code_8k 15])}]
        dict set result q_top     [dict get $result q_highest]
        dict set result q_step    $q_step
        if {$code_q5 >= 0} {
            dict set result q_8k_q5 [quality $law $code_8k $code_q5]
        }
    }
    return $result
}

proc pick {dictionary args} {
    set result [dict create]
    foreach key $args {
        dict set result $key [dict get $dictionary $key]
    }
    return $result
}

# Envelope of cycle 8 over cycle 1
proc envelope_ratio {q} {
    expr {exp(-7 * acos(-1) / $q)}
}

proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "$text is no SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# Points a decade of the fine AC sweep of tune.ctl. That sweep starts at
# half of the coarse centre, so its grid is taken from 1 Hz.
proc sweep {} {
    set text [read_text [file join $::root benches tune.ctl]]
    if {![regexp -line {^\s*ac\s+dec\s+(\d+)\s+\$band_low\s+\$band_high\s*$} $text -> points]} {
        error "tune.ctl holds no fine ac dec sweep"
    }
    return [list $points 1.0]
}

# Point of the tune sweep nearest a frequency
proc sweep_point {frequency} {
    lassign [sweep] points start
    set step [expr {round(log10($frequency / $start) * $points)}]
    expr {$start * 10 ** (double($step) / $points)}
}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

# The settings, codes 2 and 20, sit on points of the fine grid, so that
# their sampled peak is the true one.
set nominal [dict create \
    f_step   [expr {[sweep_point 815] / 2}] \
    f_offset 0 \
    q_low    0.8 \
    q_ratio  1.08 \
    q_bend   1.01 \
    q_tilt   0.25 \
    c_node   1e-6 \
    cm_level 0.5 \
    cm_swing 0 \
    cm_tilt  0 \
    cm_supply 0]

set falling [with $nominal q_tilt -0.25]

# f0 on both sides of each threshold, at codes 3 and 24
proc straddle {law low high} {
    set f_step [expr {($high - $low) / 21.0}]
    with $law f_step $f_step f_offset [expr {$low - 3 * $f_step}]
}

# Q at Q code 8 the same at every f0 code
proc level_q {law q8} {
    with $law q_tilt 0 q_ratio 1.2 q_bend 1 q_low [expr {$q8 / 1.2 ** 8}]
}

set ringing [dict create \
    f_step   300 \
    f_offset 0 \
    q_low    29 \
    q_ratio  1 \
    q_bend   1 \
    q_tilt   0 \
    c_node   1e-6 \
    cm_level 0.5 \
    cm_swing 0 \
    cm_tilt  0 \
    cm_supply 0]

set both_settings {
    code_1k code_8k f0_1k_hz f0_8k_hz q_8k_q5 q_lowest q_highest q_top q_step
}
set every_figure [concat $both_settings code_q5 f0_lowest_hz f0_highest_hz q_31_top q_spread]

proc tune_run {name law {edits {}}} {
    once tune_$name tune ideal_bandpass.spice $law $edits
}

# -----------------------------------------------------------------------------
# Tune, nominal law
# -----------------------------------------------------------------------------

test tune-1.1 {the nominal law puts the settings at codes 2 and 20} -body {
    lmap key {code_1k code_8k} {dict get [hand $nominal] $key}
} -result {2 20}

test tune-1.2 {the settings codes follow f0 = f_step x code} -body {
    set run [tune_run nominal $nominal]
    concat [mismatches $run [pick [hand $nominal] code_1k code_8k] 0] \
        [mismatches $run {f_code_first 1 f_code_last 31} 0]
} -result {}

test tune-1.3 {f0 at the first, last and settings codes} -body {
    mismatches [tune_run nominal $nominal] [pick [hand $nominal] \
        f0_lowest_hz f0_highest_hz f0_1k_hz f0_8k_hz] 0.01
} -result {}

test tune-1.4 {the Q of 5 code and Q there at the 8 kHz setting} -body {
    set run [tune_run nominal $nominal]
    concat [mismatches $run [pick [hand $nominal] code_q5] 0] \
        [mismatches $run [pick [hand $nominal] q_8k_q5] 0.01]
} -result {}

test tune-1.5 {Q at the lowest and highest Q codes} -body {
    mismatches [tune_run nominal $nominal] [pick [hand $nominal] \
        q_lowest q_highest q_top] 0.01
} -result {}

# The ratio of adjacent Q codes rises by 1% a code, so the largest below a
# Q of 5 is that of the last code below 5, and the next is 1% higher.
test tune-1.6 {q_step is the largest ratio below a Q of 5} -body {
    mismatches [tune_run nominal $nominal] [pick [hand $nominal] q_step] 0.005
} -result {}

test tune-1.7 {q_spread over the f0 codes at Q code 15} -body {
    mismatches [tune_run nominal $nominal] [pick [hand $nominal] q_spread] 0.01
} -result {}

# Near a Q of 9 the -3 dB points, interpolated linearly between points of
# the sweep, lie about 1% too far apart, so this figure is held to 2%.
test tune-1.8 {Q at f0 code 31 and Q code 15} -body {
    mismatches [tune_run nominal $nominal] [pick [hand $nominal] q_31_top] 0.02
} -result {}

# -----------------------------------------------------------------------------
# Tune, thresholds
# -----------------------------------------------------------------------------

test tune-2.1 {f0 of 999 Hz is the 1 kHz setting} -body {
    mismatches [tune_run below [straddle $nominal 999 7990]] {code_1k 3} 0
} -result {}

test tune-2.2 {f0 of 1001 Hz is not the 1 kHz setting} -body {
    mismatches [tune_run above [straddle $nominal 1001 8010]] {code_1k 2} 0
} -result {}

test tune-2.3 {f0 of 7990 Hz is not the 8 kHz setting} -body {
    mismatches [tune_run below [straddle $nominal 999 7990]] {code_8k 25} 0
} -result {}

test tune-2.4 {f0 of 8010 Hz is the 8 kHz setting} -body {
    mismatches [tune_run above [straddle $nominal 1001 8010]] {code_8k 24} 0
} -result {}

test tune-2.5 {a Q of 4.98 at Q code 8 moves the Q of 5 code to 9} -body {
    mismatches [tune_run q498 [level_q $nominal 4.98]] {code_q5 9} 0
} -result {}

test tune-2.6 {a Q of 5.02 at Q code 8 makes it the Q of 5 code} -body {
    mismatches [tune_run q502 [level_q $nominal 5.02]] {code_q5 8} 0
} -result {}

# Both settings lie half a step between points of the sweep, the worst
# place, where the sampled peak is 0.7% below the true one.
test tune-2.7 {a Q of 5.02 between sweep points makes Q code 8 the Q of 5 code} -body {
    set between [expr {[dict get $nominal f_step] * 10 ** (0.5 / [lindex [sweep] 0])}]
    set law [with [level_q $nominal 5.02] f_step $between]
    set run [tune_run q502_between $law]
    concat [mismatches $run {code_1k 2 code_8k 20} 0] [mismatches $run {code_q5 8} 0]
} -result {}

test tune-2.8 {a Q of 5 at Q code 0 makes code 0 the Q of 5 code} -body {
    set law [with $nominal q_low 5.5 q_ratio 1.05 q_bend 1 q_tilt 0]
    set run [tune_run q5_first $law]
    concat [mismatches $run {code_q5 0} 0] [mismatches $run [pick [hand $law] q_lowest] 0.01]
} -result {}

# -----------------------------------------------------------------------------
# Tune, worst of the two settings
# -----------------------------------------------------------------------------

test tune-3.1 {the settings differ in Q by more than 10% both ways} -body {
    lmap law [list $nominal $falling] q {0 15} {
        expr {abs(log([quality $law 20 $q] / [quality $law 2 $q])) > 0.1}
    }
} -result {1 1}

test tune-3.2 {q_lowest is the 8 kHz setting's Q when that is larger} -body {
    mismatches [tune_run nominal $nominal] [dict create q_lowest [quality $nominal 20 0]] 0.01
} -result {}

test tune-3.3 {q_lowest is the 1 kHz setting's Q when that is larger} -body {
    mismatches [tune_run falling $falling] [dict create q_lowest [quality $falling 2 0]] 0.01
} -result {}

test tune-3.4 {q_highest is the 1 kHz setting's Q when that is smaller} -body {
    mismatches [tune_run nominal $nominal] [dict create q_highest [quality $nominal 2 15]] 0.01
} -result {}

test tune-3.5 {q_highest is the 8 kHz setting's Q when that is smaller} -body {
    mismatches [tune_run falling $falling] [dict create q_highest [quality $falling 20 15]] 0.01
} -result {}

# Taken at one setting alone, the Q of 5 code would be 13 at the 8 kHz
# setting of the nominal law and 14 at the 1 kHz setting of the falling one.
test tune-3.6 {the Q of 5 code holds at both settings} -body {
    lmap law [list $nominal $falling] name {nominal falling} {
        concat [dict get [hand $law] code_q5] [mismatches [tune_run $name $law] [pick [hand $law] code_q5] 0]
    }
} -result {14 15}

test tune-3.7 {q_step and q_spread with Q falling over the f0 codes} -body {
    mismatches [tune_run falling $falling] [pick [hand $falling] q_step q_spread] 0.01
} -result {}

# -----------------------------------------------------------------------------
# Tune, missing or garbled input
# -----------------------------------------------------------------------------

test tune-4.1 {a filter without a resonance stops the run} -body {
    set run [once tune_flat tune flat_bandpass.spice {cm_level 0.5}]
    refused $run $every_figure
} -result refused

test tune-4.2 {a testbench whose outp is not wired to the filter stops the run} -body {
    set run [tune_run unwired $nominal {"x1 vdd 0 inp inn outp " "x1 vdd 0 inp inn unwired "}]
    refused $run $every_figure
} -result refused

test tune-4.3 {no f0 code at 8 kHz leaves out every figure of both settings} -body {
    set law [with $nominal f_step 200]
    set run [tune_run short $law]
    list [dict get [hand $law] code_8k] [refused $run $both_settings] \
        [mismatches $run {f_code_first 1 f_code_last 31} 0]
} -result {0 refused {}}

# The Q of 5 code and the range ends need only one setting, so a range short
# of 8 kHz prints them and fails on f0_highest_hz.
test tune-4.4 {no f0 code at 8 kHz still gives the range ends} -body {
    set law [with $nominal f_step 200]
    mismatches [tune_run short $law] \
        [pick [hand $law] code_q5 f0_lowest_hz f0_highest_hz] 0.01
} -result {}

test tune-4.5 {no Q code at 5 keeps the settings codes} -body {
    set law [with $nominal q_ratio 1.05 q_bend 1]
    set run [tune_run no_q5 $law]
    set wrong {}
    foreach name {code_1k code_8k} {
        if {[dict exists $run figures $name] && [figure $run $name] != [dict get [hand $law] $name]} {
            lappend wrong "$name [figure $run $name]"
        }
    }
    list [dict get [hand $law] code_q5] $wrong [refused $run {code_q5 q_lowest q_highest q_step}]
} -result {-1 {} refused}

# -----------------------------------------------------------------------------
# Ringdown
# -----------------------------------------------------------------------------

# Q of 29 and 35 give envelope ratios of 0.468 and 0.533, either side of 0.5.
proc ring_run {name law} {
    once ringdown_$name ringdown ideal_bandpass.spice $law
}

set rising_ring  [with $ringing q_tilt [expr {6 / 29.0}]]
set falling_ring [with $ringing q_low 35 q_tilt [expr {-6 / 35.0}]]

test ringdown-1.1 {growth at a Q of 29 reads just under 0.5} -body {
    set run [ring_run level $ringing]
    list [expr {[envelope_ratio 29] < 0.5}] \
        [mismatches $run [dict create growth [envelope_ratio 29]] 0.03]
} -result {1 {}}

test ringdown-1.2 {q_ring and q_ring_1 at a Q of 29} -body {
    mismatches [ring_run level $ringing] {q_ring 29 q_ring_1 29} 0.05
} -result {}

test ringdown-1.3 {a held vcm gives no common-mode ripple} -body {
    expr {abs([figure [ring_run level $ringing] cm_ripple]) < 1e-6}
} -result 1

test ringdown-2.1 {growth is that of f0 code 31 when its Q is the highest} -body {
    set run [ring_run rising $rising_ring]
    list [expr {[envelope_ratio 35] > 0.5}] \
        [mismatches $run [dict create growth [envelope_ratio 35]] 0.03]
} -result {1 {}}

test ringdown-2.2 {growth is that of f0 code 1 when its Q is the highest} -body {
    mismatches [ring_run falling $falling_ring] [dict create growth [envelope_ratio 35]] 0.03
} -result {}

test ringdown-2.3 {q_ring is read at f0 code 31 and q_ring_1 at code 1} -body {
    concat [mismatches [ring_run rising $rising_ring] {q_ring 35 q_ring_1 29} 0.05] \
        [mismatches [ring_run falling $falling_ring] {q_ring 29 q_ring_1 35} 0.05]
} -result {}

test ringdown-3.1 {a loop with negative loss grows} -body {
    set run [ring_run growing [with $ringing q_low -30]]
    list [expr {[figure $run growth] > 1}] \
        [mismatches $run [dict create growth [envelope_ratio -30]] 0.03]
} -result {1 {}}

test ringdown-4.1 {a filter without a resonance stops the run} -body {
    set run [once ringdown_flat ringdown flat_bandpass.spice {cm_level 0.5}]
    refused $run {growth q_ring q_ring_1 cm_ripple}
} -result refused

# -----------------------------------------------------------------------------
# Ringdown common mode
# -----------------------------------------------------------------------------

# A common-mode sine at f0 of 0.45 or 0.55 mV gives 0.9 or 1.1 mV peak to
# peak, either side of the 1 mV of cm_quiet.
test ringdown-5.1 {a common-mode sine of 0.9 mV peak to peak reads 0.9 mV} -body {
    mismatches [ring_run swing_low [with $ringing cm_swing 0.45e-3]] {cm_ripple 0.9e-3} 0.03
} -result {}

test ringdown-5.2 {a common-mode sine of 1.1 mV peak to peak reads 1.1 mV} -body {
    mismatches [ring_run swing_high [with $ringing cm_swing 0.55e-3]] {cm_ripple 1.1e-3} 0.03
} -result {}

test ringdown-5.3 {cm_ripple is the largest over the codes in both orders} -body {
    concat \
        [mismatches [ring_run swing_rising [with $ringing cm_swing 0.3e-3 cm_tilt 1]] {cm_ripple 1.2e-3} 0.03] \
        [mismatches [ring_run swing_falling [with $ringing cm_swing 0.6e-3 cm_tilt -0.5]] {cm_ripple 1.2e-3} 0.03]
} -result {}

test ringdown-5.4 {a common mode that follows vdd by 0.1 moves by 1 mV after the step} -body {
    mismatches [ring_run supply [with $ringing cm_supply 0.1]] {cm_shift 1e-3} 0.03
} -result {}

file delete -force $scratch
cleanupTests
