# =============================================================================
# bandpass_cmloop.test    Common-mode margin against a step response
# =============================================================================

# Runs benches/cmloop.tcl on the schematic netlist at tt, then transients of
# the same netlist at f0 code 31 and Q codes 15 and 0. In each transient a
# step of 0.5 mV is placed in series with the vcm pin of node A's amplifier
# (xcma), and node A's line common mode is read. An overshoot of 2% or more
# is converted to a damping and a phase margin through the second-order
# closed loop, and held to 5 deg of the bench's margin. Below 2% the damping
# hangs on a fraction of a percent, so the bench's margin is only held above
# the 69 deg of a 2% overshoot less 5 deg, and the 10 to 90% rise time to
# 20% of that of the second-order loop with the bench's margin and
# crossover. With the netlist of this writing (12 diode units in node
# A's amplifier) both steps overshoot by less than 0.5%, so the rise times
# are compared.
#
# The step is placed at the amplifier's reference because there the line
# common mode follows T/(1 + T). A current step into the lines answers with
# Z/(1 + T), whose zero at the gate pole adds overshoot, and a voltage step
# at the break answers with Tv/(1 + Tv), which is split at once across the
# gate and output capacitances of the break.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches cmloop.tcl]
set netlist [file join $root build netlist bandpass.spice]
set scratch [exec mktemp -d -t bandpass-cmloop.XXXXXX]
set time_limit 300

set tolerance       5.0
set rise_tolerance  0.2
set overshoot_least 0.02
set step_size       0.5e-3
set step_time       2e-6
set step_stop       62e-6

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Models, temperature and vdd at tt, and ngspice's start-up settings as
# sign-off writes them
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set header [file join $scratch tt.header]
write_text $header [join [list \
    "* tt, 1 V, 27 C" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".option seed=1" \
    ".temp 27" \
    ".param vdd=1.0"] \n]\n
write_text [file join $scratch .spiceinit] [join {
    "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
} \n]\n
set env(SPICE_USERINIT_DIR) $scratch

# Printed "name = value" lines of a run, the first value of each
proc printed {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value] && ![dict exists $result $name]} {
            dict set result $name $value
        }
    }
    return $result
}

proc value {values name what} {
    if {![dict exists $values $name]} {
        error "$what printed no $name"
    }
    return [dict get $values $name]
}

# The bench at tt, run once for every case
set bench_figures ""
proc bench_figures {} {
    global bench_figures env root bench netlist header scratch time_limit
    if {$bench_figures ne ""} {
        return $bench_figures
    }
    set folder [file join $scratch bench]
    file mkdir $folder
    array set env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header \
        SIGNOFF_DIR $folder SIGNOFF_CORNER tt]
    set here [pwd]
    cd $root
    try {
        set code [catch {exec timeout --kill-after=10 $time_limit tclsh $bench 2>@1} output]
    } finally {
        cd $here
        array unset env SIGNOFF_*
    }
    if {$code != 0} {
        error "the bench failed at tt: $output"
    }
    set bench_figures [printed $output]
    return $bench_figures
}

proc bits {name code count} {
    set lines {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "V$name$bit $name$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return $lines
}

# Line common mode of node A before the step, at its peak and at the end,
# and the times at which it passes 10 and 90% of its rise
proc step_response {qcode} {
    global netlist header scratch step_size step_time step_stop time_limit
    set cells [read_text $netlist]
    set rise [expr {$step_time + 10e-9}]
    set probed [string map [list \
        "\nxcma vdd vss ap an vcm pga cap can bp_cmfb_a\n" \
        "\nxcma vdd vss ap an vcm_step pga cap can bp_cmfb_a\nVstep vcm_step vcm dc 0 pwl(0 0 $step_time 0 $rise $step_size)\n"] $cells]
    if {$probed eq $cells} {
        error "the netlist holds no line 'xcma vdd vss ap an vcm pga cap can bp_cmfb_a'"
    }

    set deck [list "* cmloop step of node A at tt, f0 code 31, Q code $qcode" [read_text $header] $probed]
    lappend deck "x1 vdd 0 vcm vcm outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0 bandpass"
    lappend deck "Vdd vdd 0 {vdd}" "C1 outp 0 1p" "C2 outn 0 1p"
    lappend deck {*}[bits f 31 5] {*}[bits q $qcode 4]
    lappend deck ".control" "tran 20n $step_stop 0 20n" \
        "let line = (v(x1.ap) + v(x1.an)) / 2" \
        "meas tran before find line at=[expr {$step_time - 100e-9}]" \
        "meas tran peak max line from=$step_time to=$step_stop" \
        "meas tran settled find line at=$step_stop" \
        "let level_10 = before + 0.1 * (settled - before)" \
        "let level_90 = before + 0.9 * (settled - before)" \
        "meas tran time_10 when line = level_10 rise = 1" \
        "meas tran time_90 when line = level_90 rise = 1" \
        ".endc" ".end"
    set path [file join $scratch step_q$qcode.spice]
    write_text $path [join $deck \n]\n

    set here [pwd]
    cd $scratch
    set code [catch {exec timeout --kill-after=10 $time_limit ngspice -b $path 2>@1} text]
    cd $here
    if {$code != 0} {
        error "ngspice failed on the step at Q code $qcode: [string range $text end-400 end]"
    }
    if {[regexp -line {^\s*(Error|error:).*$} $text line]} {
        error "ngspice reported on the step at Q code $qcode: $line"
    }
    set values [printed $text]
    set what "the step at Q code $qcode"
    set result [dict create]
    foreach name {before peak settled time_10 time_90} {
        dict set result $name [value $values $name $what]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Second-order loop
# -----------------------------------------------------------------------------

# Crossover over natural frequency, and phase margin, of the loop
# w^2 / (s (s + 2 z w)) with damping z
proc crossover_ratio {damping} {
    expr {sqrt(sqrt(1 + 4 * $damping ** 4) - 2 * $damping ** 2)}
}

proc margin_of {damping} {
    expr {atan(2 * $damping / [crossover_ratio $damping]) * 180 / acos(-1)}
}

proc damping_of_overshoot {overshoot} {
    set logarithm [expr {log($overshoot)}]
    expr {-$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}
}

# The margin rises with the damping, so the interval is halved 100 times.
proc damping_of_margin {margin} {
    set low 0.001
    set high 10.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[margin_of $middle] < $margin} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# Closed-loop step response at time t, in units of 1/w
proc response {damping time} {
    if {abs($damping - 1) < 1e-9} {
        return [expr {1 - exp(-$time) * (1 + $time)}]
    }
    if {$damping < 1} {
        set ringing [expr {sqrt(1 - $damping ** 2)}]
        return [expr {1 - exp(-$damping * $time)
            * (cos($ringing * $time) + $damping / $ringing * sin($ringing * $time))}]
    }
    set slow [expr {$damping - sqrt($damping ** 2 - 1)}]
    set fast [expr {$damping + sqrt($damping ** 2 - 1)}]
    expr {1 - ($fast * exp(-$slow * $time) - $slow * exp(-$fast * $time)) / ($fast - $slow)}
}

# 10 to 90% rise time in units of 1/w, on a grid of 0.001/w
proc rise_time {damping} {
    set times {}
    set level 0.1
    set previous 0.0
    for {set step 1} {$step <= 100000} {incr step} {
        set time [expr {$step * 1e-3}]
        set value [response $damping $time]
        if {$value >= $level} {
            lappend times [expr {$time - 1e-3 * ($value - $level) / ($value - $previous)}]
            if {[llength $times] == 2} {
                return [expr {[lindex $times 1] - [lindex $times 0]}]
            }
            set level 0.9
        }
        set previous $value
    }
    error "the second-order step with damping $damping does not reach 90% by 100/w"
}

# Bench figures of node A at f0 code 31 and what its step shows
proc compare {qcode suffix} {
    set step [step_response $qcode]
    dict with step {}
    set change [expr {$settled - $before}]
    if {$change <= 0} {
        error [format "the lines of node A moved by %.3g V after a rise of the reference" $change]
    }
    set figures [bench_figures]
    set margin [value $figures margin_a31$suffix "the bench"]
    set crossover [value $figures crossover_a31${suffix}_hz "the bench"]
    set damping [damping_of_margin $margin]
    set natural [expr {2 * acos(-1) * $crossover / [crossover_ratio $damping]}]
    set result [dict create margin $margin overshoot [expr {($peak - $settled) / $change}] \
        rise [expr {$time_90 - $time_10}] rise_hand [expr {[rise_time $damping] / $natural}]]
    if {[dict get $result overshoot] > 0} {
        dict set result step_margin [margin_of [damping_of_overshoot [dict get $result overshoot]]]
    }
    return $result
}

# The margin against the overshoot's, or the rise time against the hand
# rise time when the overshoot is below the least that can be read
proc agrees {qcode suffix} {
    global tolerance rise_tolerance overshoot_least
    set found [compare $qcode $suffix]
    dict with found {}
    if {$overshoot >= $overshoot_least} {
        return [list [expr {abs($step_margin - $margin) <= $tolerance}] [format \
            "bench %.1f deg, step %.1f deg from %.2f%% overshoot" $margin $step_margin [expr {100 * $overshoot}]]]
    }
    set floor [expr {[margin_of [damping_of_overshoot $overshoot_least]] - $tolerance}]
    list [expr {abs($rise / $rise_hand - 1) <= $rise_tolerance && $margin >= $floor}] [format \
        "overshoot %.2f%%, rise time %.3g s against %.3g s of the bench's %.1f deg (at least %.1f deg)" \
        [expr {100 * $overshoot}] $rise $rise_hand $margin $floor]
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

test bandpass_cmloop-1.1 {the bench prints every loop at tt and the least of their margins} -body {
    set figures [bench_figures]
    set margins {}
    foreach node {a b} {
        foreach name {1 31 1_q0 31_q0} {
            lappend margins [value $figures margin_$node$name "the bench"]
            value $figures crossover_$node${name}_hz "the bench"
            value $figures gain_$node${name}_db "the bench"
        }
    }
    expr {[value $figures phase_margin "the bench"] == [tcl::mathfunc::min {*}$margins]}
} -result 1

test bandpass_cmloop-1.2 {node A at f0 code 31, Q code 15 agrees with its step} -body {
    agrees 15 ""
} -match glob -result {1 *}

test bandpass_cmloop-1.3 {node A at f0 code 31, Q code 0 agrees with its step} -body {
    agrees 0 _q0
} -match glob -result {1 *}

file delete -force $scratch
cleanupTests
