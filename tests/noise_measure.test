# =============================================================================
# noise_measure.test    Noise figures of an ideal filter with known noise
# =============================================================================

# Each case runs the top level of the noise testbench, settings.ctl
# included, on an ideal filter whose input-referred noise density is flat
# and known, and compares the printed figures with the values that follow by
# hand.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bench]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t noise-measure-test.XXXXXX]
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

# Lines of the noise testbench before its first subcircuit, title line kept
proc top_level {} {
    set path [file join $::root build bench noise.spice]
    if {![file exists $path]} {
        error "$path is missing, run make build/bench/noise.spice"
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

# Runs the noise testbench from the project root on the stand-in filter with
# the given parameters and returns the printed figures, the ngspice error
# lines and the bench's own notes. The edits are applied to the top level.
proc run_deck {name filter parameters {edits {}}} {
    global root scratch time_limit
    set top [top_level]
    set edited [string map $edits $top]
    if {[llength $edits] > 0 && $edited eq $top} {
        error "the edits found nothing to change in the noise testbench"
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
        } elseif {[regexp {^noise: (.*)$} $line -> note]} {
            lappend notes $note
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create figures $figures errors $errors notes $notes]
}

# Runs are shared between cases, and each is made only when a case needs it.
set runs [dict create]
proc once {name law {edits {}} {filter noisy_bandpass.spice}} {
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

# The figures of a list that were printed
proc printed {run names} {
    set result {}
    foreach name $names {
        if {[dict exists $run figures $name]} {
            lappend result $name
        }
    }
    return $result
}

# "refused" when the run printed an ngspice error or none of the figures
proc refused {run names} {
    if {[llength [dict get $run errors]] > 0} {
        return refused
    }
    set shown [printed $run $names]
    if {[llength $shown] == 0} {
        return refused
    }
    return "printed $shown without error"
}

proc with {law args} {
    dict replace $law {*}$args
}

# Upper limit of a row of the locked specification table
proc limit {row} {
    set text [read_text [file join $::root signoff bandpass.limits.toml]]
    set pattern "name\\s*=\\s*\"$row\"\[^\\\[\]*?\\nmax\\s*=\\s*(\\S+)"
    if {![regexp $pattern $text -> value]} {
        error "the limits table gives no max for $row"
    }
    return [expr {double($value)}]
}

# -----------------------------------------------------------------------------
# Hand results
# -----------------------------------------------------------------------------

# ngspice's default temperature, 27 C
set boltzmann   1.380649e-23
set temperature 300.15

proc frequency {law code} {
    expr {[dict get $law f_offset] + [dict get $law f_step] * $code}
}

proc quality {law code q} {
    dict with law {}
    expr {$q_low * $q_ratio ** $q * $q_bend ** ($q * ($q - 1) / 2.0)
        * (1 + $q_tilt * ($code - 1) / 30.0)}
}

# Input-referred density at an f0 code, in V^2/Hz
proc density {law code} {
    expr {4 * $::boltzmann * $::temperature * [dict get $law r_noise]
        * $code ** (2.0 * [dict get $law noise_power])}
}

# The -3 dB band of a second-order band-pass is exactly f0/Q wide, and the
# output noise over it is pi/4 of the input noise times the gain at f0.
proc hand {law code q suffix} {
    set f0 [frequency $law $code]
    set quality [quality $law $code $q]
    set vin [expr {sqrt([density $law $code] * $f0 / $quality)}]
    dict create \
        vin_$suffix    $vin \
        onoise_$suffix [expr {[dict get $law out_gain] * sqrt(acos(-1) / 4) * $vin}] \
        width_$suffix  [expr {$f0 / $quality}] \
        centre_$suffix $f0
}

# Band widths and centres from the printed edges, as a run of their own
proc edges {run suffixes} {
    set figures [dict create]
    foreach suffix $suffixes {
        if {![dict exists $run figures f_lower_$suffix] || ![dict exists $run figures f_upper_$suffix]} {
            continue
        }
        set lower [figure $run f_lower_$suffix]
        set upper [figure $run f_upper_$suffix]
        dict set figures width_$suffix [expr {$upper - $lower}]
        dict set figures centre_$suffix [expr {sqrt($lower * $upper)}]
    }
    dict create figures $figures errors {} notes {}
}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

# The settings are f0 codes 2 and 20 (815 and 8150 Hz), and Q code 8 is the
# Q of 5 code with Q of 5.02 at both. noise_power of -0.5 gives both
# settings the same vin, 0 a vin at 8 kHz sqrt(10) times that at 1 kHz, and
# -1 the reverse.
set nominal [dict create \
    f_step      407.5 \
    f_offset    0 \
    q_low       [expr {5.02 / 1.2 ** 8}] \
    q_ratio     1.2 \
    q_bend      1 \
    q_tilt      0 \
    c_node      1e-6 \
    cm_level    0.5 \
    r_noise     1e10 \
    noise_power 0 \
    out_gain    1]

set falling [with $nominal noise_power -1]

# r_noise that puts vin at both settings at a given value
proc level {law vin} {
    set law [with $law noise_power -0.5 r_noise 1]
    set unit [dict get [hand $law 2 8 1k] vin_1k]
    with $law r_noise [expr {($vin / $unit) ** 2}]
}

set noise_figures {vin_1k vin_8k onoise_1k onoise_8k f_lower_1k f_upper_1k f_lower_8k f_upper_8k}

# The figures met the hand values within 0.05% in the runs of this file. A
# tolerance of 0.2% still sees the part of a grid step at the band's upper
# edge that a plain sum over the noise points leaves out.
set tolerance 0.002

# -----------------------------------------------------------------------------
# Integral over the band
# -----------------------------------------------------------------------------

test noise-1.1 {the nominal law puts the settings at codes 2 and 20 and the Q of 5 code at 8} -body {
    mismatches [once nominal $nominal] {code_1k 2 code_8k 20 code_q5 8} 0
} -result {}

test noise-1.2 {the band edges lie f0/Q apart around f0} -body {
    set run [edges [once nominal $nominal] {1k 8k}]
    set expected [dict merge [hand $nominal 2 8 1k] [hand $nominal 20 8 8k]]
    mismatches $run [dict filter $expected key width_* centre_*] $tolerance
} -result {}

test noise-1.3 {vin at both settings is sqrt(4 k T R f0 / Q)} -body {
    set expected [dict merge [hand $nominal 2 8 1k] [hand $nominal 20 8 8k]]
    mismatches [once nominal $nominal] [dict filter $expected key vin_*] $tolerance
} -result {}

test noise-1.4 {onoise is the output noise over the band} -body {
    set expected [dict merge [hand $nominal 2 8 1k] [hand $nominal 20 8 8k]]
    mismatches [once nominal $nominal] [dict filter $expected key onoise_*] $tolerance
} -result {}

# Without the division by the gain the figure would be 4 times too high.
test noise-1.5 {a gain of 4 at f0 leaves vin and scales onoise by 4} -body {
    set law [with $nominal out_gain 4]
    set expected [dict merge [hand $law 2 8 1k] [hand $law 20 8 8k]]
    mismatches [once gain $law] [dict filter $expected key vin_* onoise_*] $tolerance
} -result {}

# -----------------------------------------------------------------------------
# Limit
# -----------------------------------------------------------------------------

test noise-2.1 {both rows hold the same limit} -body {
    expr {[limit noise_1k] == [limit noise_8k]}
} -result 1

test noise-2.2 {vin 1% past the limit reads past it at both settings} -body {
    set high [expr {1.01 * [limit noise_1k]}]
    set run [once past [level $nominal $high]]
    list [mismatches $run [dict create vin_1k $high vin_8k $high] $tolerance] \
        [expr {[figure $run vin_1k] > [limit noise_1k]}] \
        [expr {[figure $run vin_8k] > [limit noise_8k]}]
} -result {{} 1 1}

test noise-2.3 {vin 1% inside the limit reads inside it at both settings} -body {
    set low [expr {0.99 * [limit noise_1k]}]
    set run [once inside [level $nominal $low]]
    list [mismatches $run [dict create vin_1k $low vin_8k $low] $tolerance] \
        [expr {[figure $run vin_1k] < [limit noise_1k]}] \
        [expr {[figure $run vin_8k] < [limit noise_8k]}]
} -result {{} 1 1}

# -----------------------------------------------------------------------------
# Each figure at its own setting
# -----------------------------------------------------------------------------

test noise-3.1 {the settings differ in vin by sqrt(10) both ways} -body {
    lmap law [list $nominal $falling] {
        format %.3f [expr {[dict get [hand $law 20 8 8k] vin_8k] / [dict get [hand $law 2 8 1k] vin_1k]}]
    }
} -result {3.162 0.316}

test noise-3.2 {vin_8k above vin_1k reads at its own setting} -body {
    set expected [dict merge [hand $nominal 2 8 1k] [hand $nominal 20 8 8k]]
    mismatches [once nominal $nominal] [dict filter $expected key vin_*] $tolerance
} -result {}

test noise-3.3 {vin_1k above vin_8k reads at its own setting} -body {
    set expected [dict merge [hand $falling 2 8 1k] [hand $falling 20 8 8k]]
    mismatches [once falling $falling] [dict filter $expected key vin_* onoise_*] $tolerance
} -result {}

# -----------------------------------------------------------------------------
# Missing settings
# -----------------------------------------------------------------------------

# With f0 steps of 190 Hz the 1 kHz setting is code 5 and no code reaches
# 8 kHz.
test noise-4.1 {no 8 kHz setting leaves out vin_8k, says why, and keeps vin_1k} -body {
    set law [with $nominal f_step 190]
    set run [once short $law]
    list [mismatches $run [dict filter [hand $law 5 8 1k] key vin_*] $tolerance] \
        [printed $run {vin_8k onoise_8k f_lower_8k f_upper_8k}] \
        [llength [lsearch -all -glob [dict get $run notes] "*no 8k setting*"]]
} -result {{} {} 1}

test noise-4.2 {no Q code at 5 leaves out both figures and says why} -body {
    set run [once no_q5 [with $nominal q_low 0.8 q_ratio 1.05]]
    list [printed $run $noise_figures] \
        [llength [lsearch -all -glob [dict get $run notes] "*no Q of 5 code*"]]
} -result {{} 2}

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

test noise-5.1 {a testbench whose outp is not wired to the filter stops the run} -body {
    refused [once unwired $nominal {"x1 vdd 0 inp inn outp " "x1 vdd 0 inp inn unwired "}] $noise_figures
} -result refused

test noise-5.2 {outputs without bias print no figure and an error} -body {
    set run [once unbiased [with $nominal cm_level 0]]
    list [printed $run $noise_figures] [expr {[llength [dict get $run errors]] > 0}]
} -result {{} 1}

test noise-5.3 {a negative noise density prints no figure and an error} -body {
    set run [once negative [with $nominal r_noise -1e10]]
    list [printed $run $noise_figures] [expr {[llength [dict get $run errors]] > 0}]
} -result {{} 1}

test noise-5.4 {a testbench without the noise input source stops the run} -body {
    refused [once no_source $nominal {"Vinp inp vcm dc 0 ac 0.5" "Rinp inp vcm 1"}] $noise_figures
} -result refused

file delete -force $scratch
cleanupTests
