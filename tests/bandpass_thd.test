# =============================================================================
# bandpass_thd.test    Band-pass distortion against the pairs' tanh law
# =============================================================================

# Runs benches/thd.ctl on the schematic netlist at tt at the 8 kHz setting
# alone, and compares its THD and compression with a hand calculation from
# the operating point of the same run. The codes and the models come from
# the tune run of the last sign-off, so this needs 'make' first; a missing
# log is a failure. f0 is measured again here, as settings.ctl measures it.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

set runs       [file join $root build signoff bandpass spec]
set netlist    [file join $root build netlist bandpass.spice]
set scratch    [exec mktemp -d -t bandpass-thd.XXXXXX]
set time_limit 300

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

proc tune_figure {name} {
    set values [datasheet::printed [file join $::runs tune tt run.log] $name]
    if {[llength $values] == 0} {
        error "tune at tt printed no $name"
    }
    return [lindex $values end]
}

# Models, temperature and vdd at tt, as sign-off wrote them
proc header {} {
    set lines {}
    foreach line [lrange [split [read_text [file join $::runs tune tt run.sp]] \n] 1 end] {
        if {[string match ".include cells.spice" $line]} {
            break
        }
        lappend lines $line
    }
    return $lines
}

# Lines of the thd testbench before its first subcircuit
proc top_level {} {
    set path [file join $::root build bench thd.spice]
    if {![file exists $path]} {
        error "$path is missing, run make build/bench/thd.spice"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match {\* expanding*} $line]} {
            break
        }
        lappend lines $line
    }
    return $lines
}

proc code_lines {fcode qcode} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vf$bit dc = [expr {($fcode >> $bit) & 1 ? {rail} : 0}]"
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vq$bit dc = [expr {($qcode >> $bit) & 1 ? {rail} : 0}]"
    }
    return $lines
}

proc device {cell name quantity {type nfet_01v8_lvt}} {
    return "@m.x1.$cell.x$name.msky130_fd_pr__$type\[$quantity\]"
}

# Stands in for settings.ctl: the plot $store with the 8 kHz setting alone
# and its f0 from the -3 dB points of a fine AC sweep, as settings.ctl finds
# it.
# ngspice runs a control block that begins an included file with empty
# variables, so each script here starts with a comment line.
proc store_script {fcode qcode} {
    set lines {
        "* settings stand-in at the 8 kHz setting"
        ".control"
        "set noaskquit"
        "op"
        "let supply = v(vdd)"
        "set rail = \"$&supply\""
        "setplot new"
        "set store = $curplot"
        "let rail = $rail"
        "let code_1k = 0"
    }
    lappend lines "let code_8k = $fcode" "let code_q5 = $qcode" "let f0_table = vector(512) * 0"
    lappend lines {*}[code_lines $fcode $qcode]
    lappend lines {*}{
        "ac dec 20 50 100k"
        "set sweep = $curplot"
        "let gain = mag(v(outp) - v(outn))"
        "meas ac coarse_peak max gain"
        "let coarse_edge = coarse_peak / sqrt(2)"
        "meas ac coarse_lower when gain = coarse_edge cross = 1"
        "meas ac coarse_upper when gain = coarse_edge cross = 2"
        "let low = sqrt(coarse_lower * coarse_upper) / 2"
        "let high = 4 * low"
        "set band_low = \"$&low\""
        "set band_high = \"$&high\""
        "setplot $store"
        "destroy $sweep"
        "ac dec 500 $band_low $band_high"
        "set sweep = $curplot"
        "let gain = mag(v(outp) - v(outn))"
        "meas ac gain_peak max gain"
        "let gain_edge = gain_peak / sqrt(2)"
        "meas ac f_lower when gain = gain_edge cross = 1"
        "meas ac f_upper when gain = gain_edge cross = 2"
        "let f_centre = sqrt(f_lower * f_upper)"
        "setplot $store"
        "let f0_table[16 * code_8k + code_q5] = {$sweep}.f_centre"
        "destroy $sweep"
        ".endc"
    }
    return [join $lines \n]
}

# Operating point after the bench, at the same codes with the input at rest
set quantities {}
foreach name {m11 m21 mi1 ml1 mx1} {
    foreach quantity {id gm gds} {
        lappend quantities ${quantity}_$name [device xcore $name $quantity]
    }
}
lappend quantities \
    gds_ma1      [device xcore ma1 gds pfet_01v8_lvt] \
    gds_mb1      [device xcore mb1 gds pfet_01v8_lvt] \
    c_float_a    "@c.x1.xcore.xca1.c1\[capacitance\]" \
    c_ground_a   "@c.x1.xcore.xca3.c1\[capacitance\]" \
    c_float_b    "@c.x1.xcore.xcb1.c1\[capacitance\]" \
    c_ground_b   "@c.x1.xcore.xcb3.c1\[capacitance\]" \
    gm_follower  [device xoutp mf gm nfet_03v3_nvt] \
    gmbs_follower [device xoutp mf gmbs nfet_03v3_nvt] \
    gds_follower [device xoutp mf gds nfet_03v3_nvt] \
    gds_tail     [device xoutp mt gds]

proc point_script {fcode qcode} {
    set lines [list "* operating point at the 8 kHz setting" ".control" {setplot $store}]
    lappend lines {*}[code_lines $fcode $qcode] "op"
    foreach {name expression} $::quantities {
        lappend lines "let $name = $expression" "print $name"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# Runs the bench at the 8 kHz setting and returns the printed figures.
# Any ngspice error, or a missing figure or quantity, is raised.
proc run_bench {} {
    global root scratch time_limit
    set fcode [expr {int([tune_figure code_8k])}]
    set qcode [expr {int([tune_figure code_q5])}]
    write_text [file join $scratch store.ctl] [store_script $fcode $qcode]\n
    write_text [file join $scratch point.ctl] [point_script $fcode $qcode]\n

    set top [join [top_level] \n]
    set edited [string map [list ".include benches/settings.ctl" ".include [file join $scratch store.ctl]"] $top]
    if {$edited eq $top} {
        error "the thd testbench does not include benches/settings.ctl"
    }
    set deck [list "* bandpass thd at the 8 kHz setting, tt" {*}[header]]
    lappend deck ".include $::netlist" $edited ".include [file join $scratch point.ctl]" .end
    set path [file join $scratch thd.spice]
    write_text $path [join $deck \n]\n

    set here [pwd]
    cd $root
    try {
        set code [catch {exec timeout --kill-after=10 $time_limit ngspice -b $path 2>@1} output]
    } finally {
        cd $here
    }
    if {$code} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    if {[regexp -line {^\s*(Error|error:).*$} $output line]} {
        error "ngspice: $line"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name [concat [dict keys $::quantities] thd_10mv_8k thd_32mv_8k gain_10mv_8k gain_32mv_8k f0_8k] {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the run printed no $name"
        }
    }
    return $figures
}

set bench_run {}
proc bench {} {
    global bench_run
    if {$bench_run eq {}} {
        set bench_run [run_bench]
    }
    return $bench_run
}

# -----------------------------------------------------------------------------
# Complex numbers as {real imaginary}
# -----------------------------------------------------------------------------

proc c_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc c_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc c_scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc c_abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

# A pair with tail It passes a differential current It/2 tanh(v/(2 n UT)),
# with Gm = It/(4 n UT) = gm/2 of one device and 2 n UT = 2 id/gm. The
# fundamental of a sine of peak x (2 n UT) is Gm v times this factor.
proc describing {x} {
    if {$x == 0} {
        return 1.0
    }
    set steps 400
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set angle [expr {($step + 0.5) * acos(-1) / $steps}]
        set sum [expr {$sum + tanh($x * cos($angle)) * cos($angle)}]
    }
    expr {2.0 * $sum / $steps / $x}
}

# Differential conductances and capacitances of nodes A and B. Every pair's
# Gm is half a device's gm. The drain conductances, those of the loss and
# negative pairs included, are kept apart in go_a and go_b, because they
# do not compress with the signal.
proc circuit {point} {
    dict with point {
        set result [dict create \
            gm1    [expr {$gm_m11 / 2}] \
            gm2    [expr {$gm_m21 / 2}] \
            gin    [expr {$gm_mi1 / 2}] \
            gl     [expr {$gm_ml1 / 2}] \
            gx     [expr {$gm_mx1 / 2}] \
            go_a   [expr {($gds_ml1 - $gds_mx1 + $gds_m11 + $gds_mi1 + $gds_ma1) / 2}] \
            go_b   [expr {($gds_m21 + $gds_mb1) / 2}] \
            c_a    [expr {2 * $c_float_a + $c_ground_a / 2}] \
            c_b    [expr {2 * $c_float_b + $c_ground_b / 2}]]
        foreach name {m11 m21 mi1 ml1 mx1} {
            dict set result scale_$name [expr {[set gm_$name] / (2 * [set id_$name])}]
        }
        dict set result follower_g [expr {$gm_follower + $gmbs_follower + $gds_follower + $gds_tail}]
        dict set result follower_gm $gm_follower
    }
    return $result
}

# Node voltages at angular frequency w for currents into A and B, with the
# pairs' Gm scaled by the factors given
proc node_voltages {circuit w current_a current_b {factors {}}} {
    dict with circuit {}
    set f [dict merge {m1 1 m2 1 l 1 x 1} $factors]
    set a11 [list [expr {$gl * [dict get $f l] - $gx * [dict get $f x] + $go_a}] [expr {$w * $c_a}]]
    set a12 [list [expr {$gm1 * [dict get $f m1]}] 0]
    set a21 [list [expr {-$gm2 * [dict get $f m2]}] 0]
    set a22 [list $go_b [expr {$w * $c_b}]]
    set determinant [c_sub [c_mul $a11 $a22] [c_mul $a12 $a21]]
    set va [c_div [c_sub [c_mul $current_a $a22] [c_mul $a12 $current_b]] $determinant]
    set vb [c_div [c_sub [c_mul $a11 $current_b] [c_mul $a21 $current_a]] $determinant]
    list $va $vb
}

# Third-harmonic current of a pair driven by the phasor v, as a phasor at
# 3 w: -Gm v^3 (1/(2 n UT))^2 / 12, from the x^3/3 term of tanh
proc third {gm scale v} {
    c_scale [c_mul $v [c_mul $v $v]] [expr {-$gm * $scale ** 2 / 12}]
}

# Drive of the given peak at the hand model's own f0. The fundamental is
# balanced with every pair at its tanh describing function, in 60 damped
# steps, because the loop pairs detune the resonator by about 25 degrees at
# 32 mV and the linear phasors would misplace their harmonics. The
# third-harmonic currents of all five pairs then drive the linear resonator
# at 3 f0, and the follower's gain into 1 pF at f0 and 3 f0 is applied.
# Returns the THD in percent and |VA| at f0.
proc hand {circuit amplitude} {
    dict with circuit {}
    set w [expr {sqrt($gm1 * $gm2 / ($c_a * $c_b))}]
    set drive [list [expr {$gin * $amplitude}] 0]
    lassign [node_voltages $circuit $w $drive {0 0}] va vb
    for {set step 0} {$step < 60} {incr step} {
        set factors [dict create \
            m1 [describing [expr {[c_abs $vb] * $scale_m11}]] \
            m2 [describing [expr {[c_abs $va] * $scale_m21}]] \
            l  [describing [expr {[c_abs $va] * $scale_ml1}]] \
            x  [describing [expr {[c_abs $va] * $scale_mx1}]]]
        set input [c_scale $drive [describing [expr {$amplitude * $scale_mi1}]]]
        lassign [node_voltages $circuit $w $input {0 0} $factors] va_new vb_new
        set va [c_scale [c_add $va $va_new] 0.5]
        set vb [c_scale [c_add $vb $vb_new] 0.5]
    }

    # Currents into A: input and loss-pair terms have the sign of their
    # linear currents Gin vin and -Gl va, Gm1 of -Gm1 vb, Gx of +Gx va.
    set vin [list $amplitude 0]
    set current_a [third $gin $scale_mi1 $vin]
    set current_a [c_sub $current_a [third $gm1 $scale_m11 $vb]]
    set current_a [c_sub $current_a [third $gl $scale_ml1 $va]]
    set current_a [c_add $current_a [third $gx $scale_mx1 $va]]
    set current_b [third $gm2 $scale_m21 $va]
    set va3 [lindex [node_voltages $circuit [expr {3 * $w}] $current_a $current_b] 0]

    set follower_1 [c_abs [c_div [list $follower_gm 0] [list $follower_g [expr {$w * 1e-12}]]]]
    set follower_3 [c_abs [c_div [list $follower_gm 0] [list $follower_g [expr {3 * $w * 1e-12}]]]]
    list [expr {100 * [c_abs $va3] * $follower_3 / ([c_abs $va] * $follower_1)}] [c_abs $va]
}

proc ratio_check {measured hand tolerance} {
    set ratio [expr {$measured / $hand}]
    list [expr {abs($ratio - 1) < $tolerance}] [format %.3f $ratio]
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

test bandpass_thd-1.1 {the describing function of tanh is 1 at rest and 1 - x^2/4 for small x} -body {
    list [describing 0] [format %.5f [describing 0.1]] [format %.5f [expr {1 - 0.01 / 4}]]
} -result {1.0 0.99751 0.99750}

# A factor of 2 in THD lies far outside 30%. The hand result keeps only the
# cubic term of tanh, which is about 10% off at 32 mV.
test bandpass_thd-1.2 {THD at 32 mV and the 8 kHz setting lies within 30% of the tanh law} -body {
    set run [bench]
    set circuit [circuit $run]
    ratio_check [dict get $run thd_32mv_8k] [lindex [hand $circuit 0.032] 0] 0.30
} -match glob -result {1 *}

# At 10 mV the residue of the start-up transient adds a few percent to the
# bench's reading.
test bandpass_thd-1.3 {THD at 10 mV and the 8 kHz setting lies within 30% of the tanh law} -body {
    set run [bench]
    set circuit [circuit $run]
    ratio_check [dict get $run thd_10mv_8k] [lindex [hand $circuit 0.010] 0] 0.30
} -match glob -result {1 *}

# The gain falls by about 11% from 10 to 32 mV, mostly through the input
# pair and the detuning of the loop, so 5% holds the fall within half.
test bandpass_thd-1.4 {the gain at 32 mV over that at 10 mV lies within 5% of the tanh law} -body {
    set run [bench]
    set circuit [circuit $run]
    set measured [expr {[dict get $run gain_32mv_8k] / [dict get $run gain_10mv_8k]}]
    set expected [expr {[lindex [hand $circuit 0.032] 1] / 0.032 / ([lindex [hand $circuit 0.010] 1] / 0.010)}]
    ratio_check $measured $expected 0.05
} -match glob -result {1 *}

file delete -force $scratch
cleanupTests
