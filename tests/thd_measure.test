# =============================================================================
# thd_measure.test    Distortion figures of a filter with cubic outputs
# =============================================================================

# Each case runs the top level of the thd testbench, settings search included,
# on an ideal filter whose differential output is x - c x^3 of its resonator
# node x, and compares the printed figures with the values that law gives by
# hand. The 1 kHz setting (f0 code 2) has c = cubic_1k and the 8 kHz setting
# (code 20) c = cubic_8k.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bench]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t thd-measure-test.XXXXXX]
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

# Runs the thd testbench from the project root on a stand-in filter with the
# given parameters and returns the printed figures, the bench's own notes
# (lines from "thd:") and the ngspice error lines. The edits are applied to
# the testbench's top level.
proc run_deck {name filter parameters {edits {}}} {
    global root scratch time_limit
    set top [top_level thd]
    set edited [string map $edits $top]
    if {[llength $edits] > 0 && $edited eq $top} {
        error "the edits found nothing to change in thd"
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
    set notes {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^thd: } $line]} {
            lappend notes $line
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create figures $figures notes $notes errors $errors]
}

# Runs are shared between cases, and each is made only when a case needs it.
set runs [dict create]
proc once {name law {edits {}} {filter cubic_bandpass.spice}} {
    global runs
    if {![dict exists $runs $name]} {
        dict set runs $name [run_deck $name $filter $law $edits]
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

# Those of the names that were printed
proc printed {run names} {
    lmap name $names {
        if {![dict exists $run figures $name]} {
            continue
        }
        set name
    }
}

proc errors {run} {
    llength [dict get $run errors]
}

# Settings at which the bench itself, not the settings search, found the
# outputs unbiased
proc bias_errors {run} {
    set settings {}
    foreach line [dict get $run errors] {
        if {[regexp {not biased .* at the (\w+) setting$} $line -> setting]} {
            lappend settings $setting
        }
    }
    return $settings
}

proc noted {run pattern} {
    expr {[llength [lsearch -all -glob [dict get $run notes] $pattern]] > 0}
}

proc with {law args} {
    dict replace $law {*}$args
}

# -----------------------------------------------------------------------------
# Hand results
# -----------------------------------------------------------------------------

# A peak X at the node gives THD = (c X^2 / 4) / |1 - 3 c X^2 / 4| and a
# gain at f0 of |1 - 3 c X^2 / 4|, and the resonator's gain at f0 is 1.
set amplitudes {0.010 0.032 0.100 0.320}

proc thd_percent {c amplitude} {
    set u [expr {$c * $amplitude ** 2}]
    expr {100 * $u / 4 / abs(1 - 0.75 * $u)}
}

proc gain {c amplitude} {
    expr {abs(1 - 0.75 * $c * $amplitude ** 2)}
}

# c that puts 1% THD at the given peak
proc cubic {level} {
    expr {0.04 / 1.03 / $level ** 2}
}

# 1 dB compression point from the law, against the gain at 10 mV
proc compression {c} {
    set kept [expr {10 ** (-1 / 20.0) * [gain $c 0.010]}]
    expr {sqrt((1 - $kept) / (0.75 * $c))}
}

# The bench's rule for the 1% level applied to the law's THD at the grid
proc grid_level {c} {
    set values [lmap amplitude $::amplitudes {thd_percent $c $amplitude}]
    if {[lindex $values 0] >= 1} {
        set slope [expr {log([lindex $values 1] / [lindex $values 0]) / log(3.2)}]
        return [expr {0.010 * exp(log(1 / [lindex $values 0]) / $slope)}]
    }
    for {set index 1} {$index < 4} {incr index} {
        set above [lindex $values $index]
        if {$above >= 1} {
            set below [lindex $values $index-1]
            set low [lindex $::amplitudes $index-1]
            set high [lindex $::amplitudes $index]
            set share [expr {log(1 / $below) / log($above / $below)}]
            return [expr {$low * exp($share * log($high / $low))}]
        }
    }
    return 0.32
}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

# f0 codes 2 and 20 give 815 Hz and 8150 Hz, the 1 kHz and 8 kHz settings.
set nominal [dict create \
    f_step    407.5 \
    f_offset  0 \
    q_low     0.8 \
    q_ratio   1.08 \
    q_bend    1.01 \
    q_tilt    0.25 \
    c_node    1e-6 \
    cm_level  0.5 \
    cm_swing  0 \
    cm_tilt   0 \
    cm_supply 0 \
    cubic_1k  0 \
    cubic_8k  0]

# Law with the 1% level at the given peaks
proc levels {level_1k level_8k} {
    with $::nominal cubic_1k [cubic $level_1k] cubic_8k [cubic $level_8k]
}

proc thd_run {name law {edits {}}} {
    once $name $law $edits
}

set low_level      0.040
set high_level     0.120
set levels_rising  [levels $low_level $high_level]
set levels_falling [levels $high_level $low_level]
set levels_gentle  [levels 0.090 0.250]

set figures_1k {f0_1k level_1k compression_1k thd_10mv_1k thd_32mv_1k thd_100mv_1k thd_320mv_1k
    gain_10mv_1k gain_32mv_1k gain_100mv_1k gain_320mv_1k}
set figures_8k [string map {_1k _8k} $figures_1k]

# -----------------------------------------------------------------------------
# THD and gain at each amplitude
# -----------------------------------------------------------------------------

test thd-1.1 {the settings are f0 codes 2 and 20, driven at their own f0} -body {
    set run [thd_run rising $levels_rising]
    concat [mismatches $run {code_1k 2 code_8k 20} 0] \
        [mismatches $run {f0_1k 815 f0_8k 8150 f0_1k_hz 815 f0_8k_hz 8150} 0.001]
} -result {}

# The residue of the start-up transient adds up to about 0.02% to every
# reading at this Q, so only readings of the law above 0.5% are held to it.
# The gentle law keeps the gain at 320 mV above 0.6, where that residue
# moves it by less than 0.5%.
test thd-1.2 {THD above 0.5% follows the cubic law} -body {
    set run [thd_run gentle $levels_gentle]
    set expected {}
    foreach setting {1k 8k} level {0.090 0.250} {
        foreach amplitude $amplitudes label {10mv 32mv 100mv 320mv} {
            set value [thd_percent [cubic $level] $amplitude]
            if {$value > 0.5} {
                dict set expected thd_${label}_$setting $value
            }
        }
    }
    list [dict size $expected] [mismatches $run $expected 0.02]
} -result {3 {}}

test thd-1.3 {the gain at f0 at every amplitude follows the cubic law} -body {
    set run [thd_run gentle $levels_gentle]
    set expected {}
    foreach setting {1k 8k} level {0.090 0.250} {
        foreach amplitude $amplitudes label {10mv 32mv 100mv 320mv} {
            dict set expected gain_${label}_$setting [gain [cubic $level] $amplitude]
        }
    }
    mismatches $run $expected 0.005
} -result {}

test thd-1.4 {THD at 10 mV is small and positive} -body {
    set run [thd_run gentle $levels_gentle]
    lmap name {thd_10mv_1k thd_10mv_8k} {
        expr {[figure $run $name] > 0 && [figure $run $name] < 0.1}
    }
} -result {1 1}

# -----------------------------------------------------------------------------
# 1% level
# -----------------------------------------------------------------------------

# Log-log interpolation of a THD that grows as A^2 / (1 - 3 c A^2 / 4) reads
# at most about 1% below the law between grid points.
test thd-2.1 {a level between grid points lies within 2% of the law} -body {
    mismatches [thd_run gentle $levels_gentle] {level_1k 0.090 level_8k 0.250} 0.02
} -result {}

test thd-2.2 {the level is the bench's interpolation of the law's grid values} -body {
    set expected [dict create \
        level_1k [grid_level [cubic 0.090]] \
        level_8k [grid_level [cubic 0.250]]]
    mismatches [thd_run gentle $levels_gentle] $expected 0.005
} -result {}

test thd-2.3 {a level of 99 mV reads below 100 mV and within 1% of the law} -body {
    set run [thd_run grid_below [levels 0.099 0.099]]
    list [expr {[figure $run level_1k] < 0.100}] [mismatches $run {level_1k 0.099} 0.01]
} -result {1 {}}

test thd-2.4 {a level of 101 mV reads above 100 mV and within 1% of the law} -body {
    set run [thd_run grid_above [levels 0.101 0.101]]
    list [expr {[figure $run level_1k] > 0.100}] [mismatches $run {level_1k 0.101} 0.01]
} -result {1 {}}

test thd-2.5 {a level of 316 mV is read, not bounded} -body {
    set run [thd_run top_inside [levels 0.316 0.316]]
    list [mismatches $run {level_8k 0.316} 0.01] [noted $run "*level_8k is a lower bound*"]
} -result {{} 0}

test thd-2.6 {a level of 330 mV prints 0.32 as a lower bound} -body {
    set run [thd_run top_outside [levels 0.330 0.330]]
    list [mismatches $run {level_8k 0.32} 0] [noted $run "*level_8k is a lower bound*"]
} -result {{} 1}

test thd-2.7 {no distortion at all prints 0.32 as a lower bound at both settings} -body {
    set run [thd_run linear $nominal]
    list [mismatches $run {level_1k 0.32 level_8k 0.32} 0] [errors $run]
} -result {{} 0}

# The row's limit is 10 mV, so 10.2 mV must pass it and 9.8 mV fail it.
test thd-2.8 {a level of 10.2 mV reads at least 10 mV} -body {
    set run [thd_run bottom_inside [levels 0.0102 0.0102]]
    list [expr {[figure $run level_1k] >= 0.010}] [mismatches $run {level_1k 0.0102} 0.01]
} -result {1 {}}

test thd-2.9 {a level of 9.8 mV reads below 10 mV, extrapolated from 10 and 32 mV} -body {
    set run [thd_run bottom_outside [levels 0.0098 0.0098]]
    list [expr {[figure $run level_1k] < 0.010}] [mismatches $run {level_1k 0.0098} 0.01]
} -result {1 {}}

# At 5 mV the output folds over by 32 mV, so the extrapolation is rough,
# but it must stay below 10 mV.
test thd-2.10 {a level of 5 mV reads well below 10 mV} -body {
    set run [thd_run bottom_far [levels 0.005 0.005]]
    set level [figure $run level_8k]
    expr {$level > 0 && $level < 0.008}
} -result 1

# -----------------------------------------------------------------------------
# Settings in both orders
# -----------------------------------------------------------------------------

test thd-3.1 {the laws' cubic terms differ by a factor of 9 both ways} -body {
    list [format %.3f [expr {[dict get $levels_rising cubic_1k] / [dict get $levels_rising cubic_8k]}]] \
        [format %.3f [expr {[dict get $levels_falling cubic_8k] / [dict get $levels_falling cubic_1k]}]]
} -result {9.000 9.000}

test thd-3.2 {level_1k and level_8k each follow their own setting, rising} -body {
    mismatches [thd_run rising $levels_rising] [dict create level_1k $low_level level_8k $high_level] 0.02
} -result {}

test thd-3.3 {level_1k and level_8k each follow their own setting, falling} -body {
    mismatches [thd_run falling $levels_falling] [dict create level_1k $high_level level_8k $low_level] 0.02
} -result {}

test thd-3.4 {compression_1k and compression_8k each follow their own setting, both orders} -body {
    set rising [dict create \
        compression_1k [compression [cubic $low_level]] \
        compression_8k [compression [cubic $high_level]]]
    set falling [dict create \
        compression_1k [compression [cubic $high_level]] \
        compression_8k [compression [cubic $low_level]]]
    concat [mismatches [thd_run rising $levels_rising] $rising 0.03] \
        [mismatches [thd_run falling $levels_falling] $falling 0.03]
} -result {}

# -----------------------------------------------------------------------------
# 1 dB compression
# -----------------------------------------------------------------------------

# c of 1% THD at 13 mV puts 1 dB of compression at 26.8 mV, in the first
# interval, where the loss is taken as A^2 - (10 mV)^2.
test thd-4.1 {a compression point between 10 and 32 mV lies within 3% of the law} -body {
    set law [levels 0.013 0.013]
    set expected [compression [cubic 0.013]]
    list [format %.4f $expected] \
        [mismatches [thd_run compression_low $law] [dict create compression_1k $expected compression_8k $expected] 0.03]
} -result {0.0268 {}}

test thd-4.2 {no compression up to 320 mV prints 0.32 as a lower bound} -body {
    set run [thd_run linear $nominal]
    list [mismatches $run {compression_1k 0.32 compression_8k 0.32} 0] \
        [noted $run "*compression_1k is a lower bound*"]
} -result {{} 1}

# -----------------------------------------------------------------------------
# Missing settings and unusable outputs
# -----------------------------------------------------------------------------

test thd-5.1 {no f0 code at 8 kHz prints level_1k alone} -body {
    set run [thd_run short [with $levels_rising f_step 200]]
    list [printed $run $figures_8k] [mismatches $run [dict create level_1k $low_level] 0.02] \
        [noted $run "*no 8k setting*"]
} -result {{} {} 1}

test thd-5.2 {no Q of 5 code prints no level} -body {
    set run [thd_run no_q5 [with $levels_rising q_ratio 1.05 q_bend 1]]
    list [printed $run [concat $figures_1k $figures_8k]] [noted $run "*no Q of 5 code*"]
} -result {{} 1}

test thd-5.3 {a filter without a resonance prints no level} -body {
    set run [once flat {cm_level 0.5} {} flat_bandpass.spice]
    printed $run [concat $figures_1k $figures_8k]
} -result {}

# With outp unwired the testbench's outp sits at 0 V, and outn alone still
# carries a clean half of the signal.
test thd-5.4 {an unwired outp prints no level and an error at each setting} -body {
    set run [thd_run unwired $levels_rising {"x1 vdd 0 inp inn outp " "x1 vdd 0 inp inn unwired "}]
    list [printed $run {level_1k level_8k compression_1k compression_8k}] [bias_errors $run]
} -result {{} {1k 8k}}

test thd-5.5 {outputs that sit at 0 V print no level and an error at each setting} -body {
    set run [thd_run unbiased [with $levels_rising cm_level 0]]
    list [printed $run {level_1k level_8k compression_1k compression_8k}] [bias_errors $run]
} -result {{} {1k 8k}}

file delete -force $scratch
cleanupTests
