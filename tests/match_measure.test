# =============================================================================
# match_measure.test    Match and bias deck figures of ideal stand-ins
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bench]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t match-measure-test.XXXXXX]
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

# Runs a testbench from the project root on a stand-in with the given
# parameters and returns the printed figures and the ngspice error lines.
# The edits are applied to the testbench's top level.
proc run_deck {name bench standin parameters {edits {}}} {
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
    lappend lines [read_text [file join $::fixture $standin]] .end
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
proc once {name bench standin parameters {edits {}}} {
    global runs
    if {![dict exists $runs $name]} {
        dict set runs $name [run_deck $name $bench $standin $parameters $edits]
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

# "refused" when the run printed an error and none of the figures
proc refused {run names} {
    set printed {}
    foreach name $names {
        if {[dict exists $run figures $name]} {
            lappend printed $name
        }
    }
    if {[llength $printed] > 0} {
        return "printed $printed"
    }
    if {[llength [dict get $run errors]] == 0} {
        return "no error"
    }
    return refused
}

proc with {law args} {
    dict replace $law {*}$args
}

# -----------------------------------------------------------------------------
# Hand results
# -----------------------------------------------------------------------------

# The fixed codes as the deck writes them
proc fixed_codes {} {
    set text [read_text [file join $::root benches match.ctl]]
    set codes [dict create]
    foreach name {code_1k code_8k code_q5} {
        if {![regexp -line "^set $name = (\\d+)\\s*$" $text -> value]} {
            error "match.ctl sets no $name"
        }
        dict set codes $name $value
    }
    return $codes
}

proc frequency {law code} {
    expr {[dict get $law f_offset] + [dict get $law f_step] * $code}
}

proc quality {law code q} {
    dict with law {}
    if {$code == $grow_code} {
        return $grow_q
    }
    expr {$q_low * $q_ratio ** $q * $q_bend ** ($q * ($q - 1) / 2.0)
        * (1 + $q_tilt * ($code - 1) / 30.0)}
}

# Stability figures at Q code 15: the count of codes with positive Q, and
# the least 1/Q with its code, the first one on a tie
proc hand_stability {law} {
    set count 0
    set least Inf
    set worst 0
    for {set code 1} {$code <= 31} {incr code} {
        set damping [expr {1.0 / [quality $law $code 15]}]
        if {$damping > 0} {
            incr count
        }
        if {$damping < $least} {
            set least $damping
            set worst $code
        }
    }
    dict create stable [expr {$count == 31}] stable_codes $count \
        damping_least $least code_worst $worst
}

proc pick {dictionary args} {
    set result [dict create]
    foreach key $args {
        dict set result $key [dict get $dictionary $key]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

set nominal [dict create \
    f_step    407.5 \
    f_offset  0 \
    q_low     0.8 \
    q_ratio   1.08 \
    q_bend    1.01 \
    q_tilt    0.25 \
    grow_code 0 \
    grow_q    1 \
    a_sign    1 \
    c_node    1e-6 \
    cm_level  0.5]

set falling [with $nominal q_tilt -0.25]

# Q of the same size at every code, either side of the onset
proc level_q {law q} {
    with $law q_low $q q_ratio 1 q_bend 1 q_tilt 0
}

set stability_figures {stable stable_codes damping_least code_worst}

proc match_run {name law {edits {}}} {
    once match_$name match node_bandpass.spice $law $edits
}

# -----------------------------------------------------------------------------
# f0 at the fixed codes
# -----------------------------------------------------------------------------

test match-1.1 {the printed codes are those written in the deck} -body {
    mismatches [match_run nominal $nominal] [fixed_codes] 0
} -result {}

test match-1.2 {f0 at the 1 kHz and 8 kHz codes reads f_step x code} -body {
    set codes [fixed_codes]
    set expected [dict create \
        f0_1k [frequency $nominal [dict get $codes code_1k]] \
        f0_8k [frequency $nominal [dict get $codes code_8k]]]
    mismatches [match_run nominal $nominal] $expected 0.01
} -result {}

test match-1.3 {f0 at the fixed codes follows an offset law} -body {
    set codes [fixed_codes]
    set law [with $nominal f_offset 300]
    set expected [dict create \
        f0_1k [frequency $law [dict get $codes code_1k]] \
        f0_8k [frequency $law [dict get $codes code_8k]]]
    mismatches [match_run offset $law] $expected 0.01
} -result {}

# -----------------------------------------------------------------------------
# Stability, worst code in both orders
# -----------------------------------------------------------------------------

test match-2.1 {a resonator that decays at every code is stable} -body {
    mismatches [match_run nominal $nominal] {stable 1 stable_codes 31} 0
} -result {}

test match-2.2 {the least damping is 1/Q at f0 code 31 when Q rises with the code} -body {
    set hand [hand_stability $nominal]
    set run [match_run nominal $nominal]
    concat [dict get $hand code_worst] [mismatches $run [pick $hand code_worst] 0] \
        [mismatches $run [pick $hand damping_least] 0.01]
} -result 31

test match-2.3 {the least damping is 1/Q at f0 code 1 when Q falls with the code} -body {
    set hand [hand_stability $falling]
    set run [match_run falling $falling]
    concat [dict get $hand code_worst] [mismatches $run [pick $hand code_worst] 0] \
        [mismatches $run [pick $hand damping_least] 0.01]
} -result 1

test match-2.4 {node A lines turned over do not change the verdict} -body {
    set run [match_run turned [with $nominal a_sign -1]]
    concat [mismatches $run {stable 1 stable_codes 31} 0] \
        [mismatches $run [pick [hand_stability $nominal] damping_least] 0.01]
} -result {}

# -----------------------------------------------------------------------------
# Stability, onset of oscillation
# -----------------------------------------------------------------------------

test match-3.1 {a Q of 200 at every code, just short of the onset, is stable} -body {
    set run [match_run q200 [level_q $nominal 200]]
    concat [mismatches $run {stable 1 stable_codes 31} 0] \
        [mismatches $run {damping_least 0.005} 0.02]
} -result {}

test match-3.2 {a Q of -200 at every code, just past the onset, is not stable} -body {
    set run [match_run q_minus200 [level_q $nominal -200]]
    concat [mismatches $run {stable 0 stable_codes 0} 0] \
        [mismatches $run {damping_least -0.005} 0.02]
} -result {}

test match-3.3 {a loop that grows at f0 code 31 alone is not stable} -body {
    set law [with $nominal grow_code 31 grow_q -200]
    set run [match_run grow_31 $law]
    concat [mismatches $run {stable 0 stable_codes 30 code_worst 31} 0] \
        [mismatches $run {damping_least -0.005} 0.02]
} -result {}

test match-3.4 {a loop that grows at f0 code 1 alone is not stable} -body {
    set law [with $nominal grow_code 1 grow_q -200]
    set run [match_run grow_1 $law]
    concat [mismatches $run {stable 0 stable_codes 30 code_worst 1} 0] \
        [mismatches $run {damping_least -0.005} 0.02]
} -result {}

test match-3.5 {a Q of 200 at f0 code 31 alone is stable and is the worst code} -body {
    set law [with $nominal grow_code 31 grow_q 200]
    set run [match_run peak_31 $law]
    concat [mismatches $run {stable 1 stable_codes 31 code_worst 31} 0] \
        [mismatches $run {damping_least 0.005} 0.02]
} -result {}

test match-3.6 {a loop that grows at f0 code 16 with node A turned over is not stable} -body {
    set law [with $nominal grow_code 16 grow_q -200 a_sign -1]
    mismatches [match_run turned_grow_16 $law] {stable 0 stable_codes 30 code_worst 16} 0
} -result {}

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

test match-4.1 {a filter without node A lines prints no stability figure} -body {
    set run [once match_no_node match ideal_bandpass.spice \
        [dict merge $nominal {cm_swing 0 cm_tilt 0 cm_supply 0}]]
    refused $run $stability_figures
} -result refused

test match-4.2 {a testbench whose outp is not wired to the filter prints no figure} -body {
    set run [match_run unwired $nominal {"x1 vdd 0 inp inn outp " "x1 vdd 0 inp inn unwired "}]
    refused $run [concat $stability_figures f0_1k f0_8k]
} -result refused

# f0 code 31 lies at 155 kHz, past the end of the sweep, so its peak sits on
# the last point and its phase cannot be read.
test match-4.3 {a resonance beyond the sweep prints no stability figure} -body {
    set run [match_run beyond [with $nominal f_step 5000]]
    refused $run $stability_figures
} -result refused

# -----------------------------------------------------------------------------
# Bias deck
# -----------------------------------------------------------------------------

set unit_current 1e-10

# Instance edits that set the gate level of some reference copies
proc levels {settings} {
    set edits {}
    dict for {copy level} $settings {
        set line "xreference$copy vdd 0 gate$copy gatex$copy gatec$copy vcm$copy bp_reference"
        lappend edits "$line\n" "$line level=$level\n"
    }
    return $edits
}

proc bias_run {name settings {edits {}}} {
    once bias_$name bias ideal_reference.spice [dict create unit_current $::unit_current] \
        [concat [levels $settings] $edits]
}

# Mean and sample standard deviation over the mean of 30 unit currents
proc hand_bias {settings} {
    set values {}
    for {set copy 1} {$copy <= 30} {incr copy} {
        set level 1.0
        if {[dict exists $settings $copy]} {
            set level [dict get $settings $copy]
        }
        lappend values [expr {$::unit_current * $level}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    dict create unit_mean $mean unit_sigma [expr {sqrt($sum / 29.0) / $mean}] unit_copies 30
}

test bias-1.1 {equal copies give the unit current and no spread} -body {
    set run [bias_run equal {}]
    list [mismatches $run [dict create unit_mean $unit_current unit_copies 30] 1e-6] \
        [expr {abs([figure $run unit_sigma]) < 1e-9}]
} -result {{} 1}

test bias-1.2 {unequal copies give the sample sigma over the mean} -body {
    set settings {1 1.3 30 0.8}
    mismatches [bias_run unequal $settings] [hand_bias $settings] 1e-4
} -result {}

test bias-1.3 {the same copies in the other order give the same figures} -body {
    set settings {1 0.8 30 1.3}
    mismatches [bias_run reversed $settings] [hand_bias $settings] 1e-4
} -result {}

# Copy 7 at 0.12 of the others lies above a tenth of the mean, 0.097, and
# at 0.08 below it.
test bias-2.1 {a copy at 0.12 of the others is biased} -body {
    set settings {7 0.12}
    set run [bias_run above_tenth $settings]
    list [dict get $run errors] [mismatches $run [hand_bias $settings] 1e-4]
} -result {{} {}}

test bias-2.2 {a copy at 0.08 of the others is not biased} -body {
    set run [bias_run below_tenth {7 0.08}]
    list [refused $run {unit_sigma unit_mean}] [mismatches $run {unit_copies 29} 0] \
        [lsearch -inline -all [dict get $run errors] "*copy 7 *"]
} -result {refused {} {{error: copy 7 of the reference is not biased}}}

test bias-2.3 {an unbiased first copy or last copy is named} -body {
    lmap copy {1 30} {
        set run [bias_run off_$copy [dict create $copy 0]]
        list [refused $run {unit_sigma unit_mean}] \
            [llength [lsearch -all [dict get $run errors] "*copy $copy of*"]]
    }
} -result {{refused 1} {refused 1}}

# The renamed source still holds the drain, so the operating point runs and
# only the current of copy 12 cannot be read.
test bias-3.1 {a copy whose drain source is renamed fails} -body {
    set run [bias_run renamed {} {"Vdrain12 drain12 " "Vsink12 drain12 "}]
    list [refused $run {unit_sigma unit_mean}] \
        [llength [lsearch -all [dict get $run errors] "*copy 12 of*"]]
} -result {refused 1}

test bias-3.2 {a copy whose drain is left open fails} -body {
    set run [bias_run open {} {"Vdrain12 drain12 " "*Vdrain12 drain12 "}]
    refused $run {unit_sigma unit_mean}
} -result refused

file delete -force $scratch
cleanupTests
