# =============================================================================
# cmloop_measure.test    Common-mode loop bench on two-pole stand-ins
# =============================================================================

# Each case runs benches/cmloop.tcl as sign-off would, on a stand-in cell
# whose common-mode loops have two poles placed by hand, and compares the
# printed figures with the margins of those poles.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases cmloop]
set bench   [file join $root benches cmloop.tcl]
set scratch [exec mktemp -d -t cmloop-measure.XXXXXX]
set time_limit 60

# The bench's procedures, for the cases that read its files directly
source $bench

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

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

# A header holding vdd and the loop parameters
proc header {name law} {
    set lines [list "* $name" ".param vdd=1.0"]
    dict for {parameter value} $law {
        lappend lines ".param $parameter=$value"
    }
    set path [file join $::scratch $name.header]
    write_text $path [join $lines \n]\n
    return $path
}

# The stand-in with edits applied, in the scratch folder
proc edited {name edits} {
    set text [read_text [file join $::cases loop_bandpass.spice]]
    set changed [string map $edits $text]
    if {$changed eq $text} {
        error "the edits found nothing to change in the stand-in"
    }
    set path [file join $::scratch $name.spice]
    write_text $path $changed
    return $path
}

# Runs the bench from the project root with the SIGNOFF_* variables of
# settings (an empty value unsets one), and returns its exit status, its
# figures and its error lines.
proc run_bench {name settings} {
    global env root bench time_limit
    set folder [file join $::scratch $name]
    file mkdir $folder
    set settings [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_CORNER $name] $settings]
    set saved [array get env SIGNOFF_*]
    dict for {key value} $settings {
        if {$value eq ""} {
            unset -nocomplain env($key)
        } else {
            set env($key) $value
        }
    }
    set here [pwd]
    cd $root
    try {
        set code [catch {exec timeout --kill-after=10 $time_limit tclsh $bench 2>@1} output options]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }

    set status 0
    if {$code != 0} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "the bench could not be run: $output"
        }
        if {$status == 124 || $status == 128 + 9} {
            error "the bench did not finish $name within $time_limit s"
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures [dict create]
    set errors {}
    foreach line [split $output \n] {
        if {[regexp {^error: (.*)$} $line -> message]} {
            lappend errors $message
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict lappend figures $figure $value
        }
    }
    return [dict create status $status figures $figures errors $errors]
}

# Runs are shared between cases, and each is made only when a case needs it.
set runs [dict create]
proc once {name settings} {
    global runs
    if {![dict exists $runs $name]} {
        dict set runs $name [run_bench $name $settings]
    }
    return [dict get $runs $name]
}

proc law_run {name law} {
    once $name [dict create \
        SIGNOFF_NETLIST [file join $::cases loop_bandpass.spice] \
        SIGNOFF_HEADER  [header $name $law]]
}

proc figure {run name} {
    if {![dict exists $run figures $name]} {
        error "$name was not printed"
    }
    return [lindex [dict get $run figures $name] end]
}

# Figures that are absent or off their expected values by more than the
# tolerance (absolute, or relative when given as N%)
proc mismatches {run expected tolerance} {
    set result {}
    dict for {name value} $expected {
        if {![dict exists $run figures $name]} {
            lappend result "$name absent"
            continue
        }
        set read [figure $run $name]
        set allowed $tolerance
        if {[regexp {^(.*)%$} $tolerance -> percent]} {
            set allowed [expr {$percent / 100.0 * abs($value)}]
        }
        if {abs($read - $value) > $allowed} {
            lappend result [format "%s %.6g against %.6g" $name $read $value]
        }
    }
    return $result
}

# "refused" when the run ended with an error, printed one and no phase_margin
proc refused {run} {
    set wrong {}
    if {[dict get $run status] == 0} {
        lappend wrong "exit status 0"
    }
    if {[llength [dict get $run errors]] == 0} {
        lappend wrong "no error"
    }
    if {[dict exists $run figures phase_margin]} {
        lappend wrong "phase_margin [figure $run phase_margin]"
    }
    if {[llength $wrong] == 0} {
        return refused
    }
    return [join $wrong ", "]
}

# Whether an error line of the run contains the text
proc says {run text} {
    expr {[lsearch -glob [dict get $run errors] "*$text*"] >= 0}
}

proc with {law args} {
    dict replace $law {*}$args
}

# -----------------------------------------------------------------------------
# Hand results
# -----------------------------------------------------------------------------

# Margin in degrees and crossover in Hz of T0 / ((1 + s/w1) (1 + s/w2)),
# poles given in Hz
proc two_pole {gain first second} {
    set a [expr {1.0 / ($first * $first * $second * $second)}]
    set b [expr {1.0 / ($first * $first) + 1.0 / ($second * $second)}]
    set c [expr {1.0 - $gain * $gain}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set phase [expr {atan($crossover / $first) + atan($crossover / $second)}]
    list [expr {180 - $phase * 180 / acos(-1)}] $crossover
}

# Poles of node N at f0 code f and Q code q, as the stand-in sets them
proc poles {law node fcode qcode} {
    dict with law {}
    set line [set line_pole_$node]
    set gate [set gate_pole_$node]
    list [expr {$gate * $fcode}] \
        [expr {$line * $fcode * (1 + $code_tilt * ($fcode - 1) / 30.0) * (1 + $q_tilt * (15 - $qcode) / 15.0)}]
}

# Every figure of a law
proc hand {law} {
    set result [dict create]
    set least Inf
    foreach {fcode qcode suffix} {1 15 "" 31 15 "" 1 0 _q0 31 0 _q0} {
        foreach node {a b} {
            set gain [dict get $law gain_$node]
            lassign [two_pole $gain {*}[poles $law $node $fcode $qcode]] margin crossover
            dict set result margin_$node$fcode$suffix $margin
            dict set result crossover_$node$fcode${suffix}_hz $crossover
            dict set result gain_$node$fcode${suffix}_db [expr {20 * log10($gain)}]
            set least [expr {min($least, $margin)}]
        }
    }
    dict set result phase_margin $least
    return $result
}

proc pick {dictionary pattern} {
    dict filter $dictionary key $pattern
}

# Gate pole that gives the margin at f0 code 1 with the line pole held,
# found by halving an interval in log frequency a fixed number of times
proc place {gain line margin} {
    set low [expr {log($line)}]
    set high [expr {log($line * 1e6)}]
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [two_pole $gain [expr {exp($middle)}] $line] 0] < $margin} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(($low + $high) / 2)}
}

# A law whose loops at f0 code 1 have margins of a and b degrees
proc law {a b args} {
    set result [dict create gain_a 100 line_pole_a 1000 gain_b 300 line_pole_b 700 code_tilt 0 q_tilt 0]
    dict set result gate_pole_a [place 100 1000 $a]
    dict set result gate_pole_b [place 300 700 $b]
    dict merge $result $args
}

# Margin read by a voltage injection alone between the stand-in's amplifier
# output (conductance and c_output) and the loads' gates (c_gate), found on
# a grid of 2000 points a decade
proc voltage_margin {law node} {
    set gain [dict get $law gain_$node]
    set gate [dict get $law gate_pole_$node]
    set line [dict get $law line_pole_$node]
    set share 0.25
    set output_pole [expr {$gate / (1 - $share)}]
    set previous ""
    for {set step 0} {$step < 20000} {incr step} {
        set f [expr {10 ** ($step / 2000.0)}]
        # Tv = (gain / (1 + j f/line) + j share f/gate) / (1 + j f/output_pole)
        set d [expr {1 + ($f / $line) ** 2}]
        set re [expr {$gain / $d}]
        set im [expr {-$gain * $f / $line / $d + $share * $f / $gate}]
        set dre 1.0
        set dim [expr {$f / $output_pole}]
        set norm [expr {$dre * $dre + $dim * $dim}]
        set tre [expr {($re * $dre + $im * $dim) / $norm}]
        set tim [expr {($im * $dre - $re * $dim) / $norm}]
        if {hypot($tre, $tim) < 1} {
            return [expr {180 + atan2($tim, $tre) * 180 / acos(-1)}]
        }
    }
    error "the voltage injection alone finds no crossover"
}

# -----------------------------------------------------------------------------
# Margins either side of 60 degrees
# -----------------------------------------------------------------------------

set above [law 60.2 60.2]
set below [law 59.8 59.8]

test cmloop_measure-1.1 {a margin of 60.2 deg reads 60.2 deg} -body {
    set run [law_run above $above]
    list [expr {[figure $run phase_margin] > 60}] \
        [mismatches $run [pick [hand $above] phase_margin] 0.05]
} -result {1 {}}

test cmloop_measure-1.2 {a margin of 59.8 deg reads 59.8 deg} -body {
    set run [law_run below $below]
    list [expr {[figure $run phase_margin] < 60}] \
        [mismatches $run [pick [hand $below] phase_margin] 0.05]
} -result {1 {}}

test cmloop_measure-1.3 {every loop prints its margin, crossover and gain} -body {
    set run [law_run above $above]
    set hand [hand $above]
    concat [mismatches $run [pick $hand margin_*] 0.05] \
        [mismatches $run [pick $hand crossover_*] 0.5%] \
        [mismatches $run [pick $hand gain_*] 0.01] \
        [expr {[dict get $run status] == 0 && [llength [dict get $run errors]] == 0}]
} -result 1

# The stand-in's amplifier output carries 3/4 of the capacitance at the
# break, so a voltage injection alone reads the first pole too high.
test cmloop_measure-1.4 {a voltage injection alone would misread the stand-in by over 5 deg} -body {
    set misread [expr {[voltage_margin $above a] - [dict get [hand $above] margin_a1]}]
    list [expr {$misread > 5}] [format %.1f $misread]
} -match glob -result {1 *}

# -----------------------------------------------------------------------------
# Least of the loops
# -----------------------------------------------------------------------------

test cmloop_measure-2.1 {phase_margin is node A's when node A is worse} -body {
    set law [law 50 70]
    mismatches [law_run a_worse $law] [pick [hand $law] {*margin*}] 0.05
} -result {}

test cmloop_measure-2.2 {phase_margin is node B's when node B is worse} -body {
    set law [law 70 50]
    mismatches [law_run b_worse $law] [pick [hand $law] {*margin*}] 0.05
} -result {}

# A tilt of 0.5 moves the line pole at f0 code 31 up by half, which costs
# margin, and one of -0.5 moves it down.
test cmloop_measure-2.3 {phase_margin is that of f0 code 31 when it is the least} -body {
    set law [law 65 65 code_tilt 0.5]
    set hand [hand $law]
    list [expr {[dict get $hand margin_a31] < [dict get $hand margin_a1] - 3}] \
        [mismatches [law_run code31_worse $law] [pick $hand {*margin*}] 0.05]
} -result {1 {}}

test cmloop_measure-2.4 {phase_margin is that of f0 code 1 when it is the least} -body {
    set law [law 65 65 code_tilt -0.5]
    set hand [hand $law]
    list [expr {[dict get $hand margin_a1] < [dict get $hand margin_a31] - 3}] \
        [mismatches [law_run code1_worse $law] [pick $hand {*margin*}] 0.05]
} -result {1 {}}

test cmloop_measure-2.5 {phase_margin is that of Q code 0 when it is the least} -body {
    set law [law 65 65 q_tilt 0.5]
    set hand [hand $law]
    list [expr {[dict get $hand margin_b1_q0] < [dict get $hand margin_b1] - 3}] \
        [mismatches [law_run q0_worse $law] [pick $hand {*margin*}] 0.05]
} -result {1 {}}

test cmloop_measure-2.6 {phase_margin is that of Q code 15 when it is the least} -body {
    set law [law 65 65 q_tilt -0.5]
    set hand [hand $law]
    list [expr {[dict get $hand margin_b1] < [dict get $hand margin_b1_q0] - 3}] \
        [mismatches [law_run q15_worse $law] [pick $hand {*margin*}] 0.05]
} -result {1 {}}

# Made-up sweeps with |T| crossing 1 midway in log between decades, at
# 31.6 Hz, 316 Hz and 3.16 kHz, where the margins are 20, 35 and 80 deg in
# the first and 100, 65 and 30 deg in the second.
set crossings_first {
    {1 10 0} {10 3 -150} {100 0.333333333333333 -170} {1000 3 -120}
    {10000 0.333333333333333 -80} {100000 0.01 -170}
}
set crossings_last {
    {1 10 0} {10 3 -60} {100 0.333333333333333 -100} {1000 3 -130}
    {10000 0.333333333333333 -170} {100000 0.01 -200}
}

test cmloop_measure-2.7 {the least margin over several crossings, in both orders} -body {
    lmap points [list $crossings_first $crossings_last] {
        lassign [cmloop::margin $points test] gain margin frequency
        format "%.2f %.4g" $margin $frequency
    }
} -result {{20.00 31.62} {30.00 3162}}

test cmloop_measure-2.8 {a single crossing gives its margin, frequency and gain} -body {
    lassign [cmloop::margin {{1 10 -1} {10 3 -20} {100 0.333333333333333 -100} {1000 0.01 -170}} test] gain margin frequency
    format "%.2f %.2f %.4g" $gain $margin $frequency
} -result {20.00 120.00 31.62}

# -----------------------------------------------------------------------------
# Loops without a crossover
# -----------------------------------------------------------------------------

test cmloop_measure-3.1 {a loop gain below 1 at low frequency prints no phase_margin} -body {
    set run [law_run low_gain [with $above gain_a 0.8]]
    list [refused $run] [says $run "not above 1"] [dict exists $run figures margin_b31]
} -result {refused 1 1}

test cmloop_measure-3.2 {a crossover above the sweep prints no phase_margin} -body {
    set run [law_run high_crossover [with $above line_pole_b 1e6 gate_pole_b 1e9 gain_b 1000]]
    list [refused $run] [says $run "does not fall below 1"] [dict exists $run figures margin_a31]
} -result {refused 1 1}

test cmloop_measure-3.3 {a loop with positive feedback prints no phase_margin} -body {
    set run [law_run positive [with $above gain_a -100]]
    list [refused $run] [says $run "no negative feedback"]
} -result {refused 1}

# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

test cmloop_measure-4.1 {a cell without the net pga stops the run} -body {
    set netlist [edited no_pga {
        "xcore vdd vss inp inn ap an bp bn t1 t2 tin tl tx pga pgb bp_core"
        "xcore vdd vss inp inn ap an bp bn t1 t2 tin tl tx gate_a pgb bp_core"
        "xcma vdd vss ap an vcm pga cap can bp_cmfb_a"
        "xcma vdd vss ap an vcm gate_a cap can bp_cmfb_a"
    }]
    set run [once no_pga [dict create SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [header no_pga $above]]]
    list [refused $run] [says $run "not on net pga"]
} -result {refused 1}

test cmloop_measure-4.2 {an amplifier that does not drive pgb stops the run} -body {
    set netlist [edited apart_pgb {
        "xcmb vdd vss bp bn vcm pgb cbp cbn bp_cmfb_b"
        "xcmb vdd vss bp bn vcm pgx cbp cbn bp_cmfb_b\nRapart pgx pgb 1"
    }]
    set run [once apart_pgb [dict create SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [header apart_pgb $above]]]
    list [refused $run] [says $run "pin pg of xcmb is on net pgx"]
} -result {refused 1}

test cmloop_measure-4.3 {a cell without the instance xcore stops the run} -body {
    set netlist [edited no_xcore {
        "xcore vdd vss inp inn ap an bp bn t1 t2 tin tl tx pga pgb bp_core"
        "xloads vdd vss inp inn ap an bp bn t1 t2 tin tl tx pga pgb bp_core"
    }]
    set run [once no_xcore [dict create SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [header no_xcore $above]]]
    list [refused $run] [says $run "no instance xcore"]
} -result {refused 1}

test cmloop_measure-4.4 {a missing header stops the run} -body {
    set run [once no_header [dict create \
        SIGNOFF_NETLIST [file join $cases loop_bandpass.spice] \
        SIGNOFF_HEADER  [file join $scratch absent.header]]]
    list [refused $run] [says $run "header"]
} -result {refused 1}

test cmloop_measure-4.5 {a missing netlist stops the run} -body {
    set run [once no_netlist [dict create \
        SIGNOFF_NETLIST [file join $scratch absent.spice] \
        SIGNOFF_HEADER  [header no_netlist $above]]]
    list [refused $run] [says $run "netlist"]
} -result {refused 1}

test cmloop_measure-4.6 {an unset SIGNOFF_DIR stops the run} -body {
    set run [once no_folder [dict create \
        SIGNOFF_NETLIST [file join $cases loop_bandpass.spice] \
        SIGNOFF_HEADER  [header no_folder $above] \
        SIGNOFF_DIR     ""]]
    list [refused $run] [says $run "SIGNOFF_DIR"]
} -result {refused 1}

test cmloop_measure-4.7 {a header without the loop parameters fails in ngspice} -body {
    set run [once no_parameters [dict create \
        SIGNOFF_NETLIST [file join $cases loop_bandpass.spice] \
        SIGNOFF_HEADER  [header no_parameters {}]]]
    list [refused $run] [says $run "ngspice"]
} -result {refused 1}

test cmloop_measure-4.8 {a truncated line of loop gain is refused} -body {
    list [catch {cmloop::read_loop [file join $cases truncated_loop.txt]} message] \
        [string match "*cannot read the line*" $message]
} -result {1 1}

test cmloop_measure-4.9 {a nan in the loop gain is refused} -body {
    list [catch {cmloop::read_loop [file join $cases nan_loop.txt]} message] \
        [string match "*cannot read the line*" $message]
} -result {1 1}

test cmloop_measure-4.10 {a missing loop gain file is refused} -body {
    list [catch {cmloop::read_loop [file join $scratch absent.txt]} message] \
        [string match "*was not written*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
