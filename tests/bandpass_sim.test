# =============================================================================
# bandpass_sim.test    Band-pass figures against operating-point hand results
# =============================================================================

# Reads the tune and ringdown logs of the last sign-off run, so it needs
# 'make' first; a missing log is a failure. Each hand result comes from a
# separate ngspice operating point of the schematic netlist, under the
# header that sign-off wrote for the same corner.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

set runs    [file join $root build signoff bandpass spec]
set netlist [file join $root build netlist bandpass.spice]
set scratch [exec mktemp -d -t bandpass-sim.XXXXXX]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc figure {bench corner name} {
    set values [datasheet::printed [file join $::runs $bench $corner run.log] $name]
    if {[llength $values] == 0} {
        error "$bench at $corner printed no $name"
    }
    return [lindex $values end]
}

# Models, temperature and vdd of a corner, as sign-off wrote them
proc header {corner} {
    set channel [open [file join $::runs tune $corner run.sp] r]
    set lines {}
    foreach line [lrange [split [read $channel] \n] 1 end] {
        if {[string match ".include cells.spice" $line]} {
            break
        }
        lappend lines $line
    }
    close $channel
    return $lines
}

proc bits {name code count} {
    set lines {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "V$name$bit $name$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return $lines
}

# Operating point of the filter at two codes; returns {name value ...}
proc operating_point {corner fcode qcode quantities} {
    set deck [list "* bandpass operating point at $corner" {*}[header $corner]]
    lappend deck ".include $::netlist"
    lappend deck "x1 vdd 0 vcm vcm outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0 bandpass"
    lappend deck "Vdd vdd 0 {vdd}" "C1 outp 0 1p" "C2 outn 0 1p"
    lappend deck {*}[bits f $fcode 5] {*}[bits q $qcode 4]
    lappend deck ".control" "op"
    foreach {name expression} $quantities {
        lappend deck "let $name = $expression" "print $name"
    }
    lappend deck ".endc" ".end"
    set path [file join $::scratch op_$corner.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $::scratch
    set code [catch {exec ngspice -b $path 2>@1} text]
    cd $here
    if {$code} {
        error "ngspice failed at $corner: [string range $text end-400 end]"
    }
    set result {}
    foreach {name expression} $quantities {
        if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "the operating point at $corner printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

proc device {cell name quantity {type nfet_01v8_lvt}} {
    return "@m.x1.$cell.x$name.msky130_fd_pr__$type\[$quantity\]"
}

proc core {name quantity {type nfet_01v8_lvt}} {
    device xcore [string tolower $name] $quantity $type
}

# -----------------------------------------------------------------------------
# Signal core at the 8 kHz setting, tt
# -----------------------------------------------------------------------------

# Gm of a pair is half a device's gm. A diode-connected loss device adds
# its gds to Gl, a cross-coupled device takes its gds from Gx, and the other
# drains on a line add gds/2 to the differential conductance of its node.
# Node A carries more grounded MIM than node B, so f0 takes sqrt(CA CB) and
# Q the factor sqrt(CA/CB).
proc core_figures {corner fcode qcode} {
    set quantities {}
    foreach name {M11 M12 M21 M22 ML1 MX1 MI2} {
        lappend quantities gm_[string tolower $name] [core $name gm] gds_[string tolower $name] [core $name gds]
    }
    lappend quantities gds_ma1 [core MA1 gds pfet_01v8_lvt] gds_mb1 [core MB1 gds pfet_01v8_lvt]
    lappend quantities c_float "@c.x1.xcore.xca1.c1\[capacitance\]"
    lappend quantities c_ground_a "@c.x1.xcore.xca3.c1\[capacitance\]"
    lappend quantities c_ground_b "@c.x1.xcore.xcb3.c1\[capacitance\]"
    set point [operating_point $corner $fcode $qcode $quantities]
    dict with point {
        set gm1 [expr {($gm_m11 + $gm_m12) / 4.0}]
        set gm2 [expr {($gm_m21 + $gm_m22) / 4.0}]
        set gl [expr {($gm_ml1 + $gds_ml1) / 2.0}]
        set gx [expr {($gm_mx1 - $gds_mx1) / 2.0}]
        set go_a [expr {($gds_m11 + $gds_mi2 + $gds_ma1) / 2.0}]
        set go_b [expr {($gds_m21 + $gds_mb1) / 2.0}]
        set c_a [expr {2 * $c_float + $c_ground_a / 2.0}]
        set c_b [expr {2 * $c_float + $c_ground_b / 2.0}]
    }
    set gm [expr {sqrt($gm1 * $gm2)}]
    set c [expr {sqrt($c_a * $c_b)}]
    set q [expr {$gm * sqrt($c_a / $c_b) / ($gl - $gx + $go_a + $go_b)}]
    dict create f0 [expr {$gm / (2 * acos(-1) * $c)}] q $q \
        gm $gm gl $gl gx $gx go [expr {$go_a + $go_b}] c $c
}

test bandpass_sim-1.1 {f0 at the 8 kHz setting lies within 10% of sqrt(Gm1 Gm2)/(2 pi C)} -body {
    set code [expr {int([figure tune tt code_8k])}]
    set q5 [expr {int([figure tune tt code_q5])}]
    set hand [core_figures tt $code $q5]
    set ratio [expr {[figure tune tt f0_8k_hz] / [dict get $hand f0]}]
    list [expr {abs($ratio - 1) < 0.10}] [format %.3f $ratio]
} -match glob -result {1 *}

test bandpass_sim-1.2 {Q at the 8 kHz setting and Q of 5 code lies within 10% of Gm/(Gl - Gx + Go)} -body {
    set code [expr {int([figure tune tt code_8k])}]
    set q5 [expr {int([figure tune tt code_q5])}]
    set hand [core_figures tt $code $q5]
    set ratio [expr {[figure tune tt q_8k_q5] / [dict get $hand q]}]
    list [expr {abs($ratio - 1) < 0.10}] [format %.3f $ratio]
} -match glob -result {1 *}

test bandpass_sim-1.3 {Q at the top codes lies within 10% of Gm/(Gl - Gx + Go)} -body {
    set hand [core_figures tt 31 15]
    set ratio [expr {[figure tune tt q_31_top] / [dict get $hand q]}]
    list [expr {abs($ratio - 1) < 0.10}] [format %.3f $ratio]
} -match glob -result {1 *}

test bandpass_sim-1.4 {the ringdown Q at f0 code 31 lies within 10% of the tune Q} -body {
    set ratio [expr {[figure ringdown tt q_ring] / [figure tune tt q_31_top]}]
    list [expr {abs($ratio - 1) < 0.10}] [format %.3f $ratio]
} -match glob -result {1 *}

# -----------------------------------------------------------------------------
# Reference current
# -----------------------------------------------------------------------------

# With every body on vss the K device's source settles near UT ln(K), so
# Iref runs about 10 to 15% above UT ln(K)/R. R is read from the
# resistor's own voltage and current.
proc reference_ratio {corner} {
    set quantities [list iref "[device xreference mn1 id]" \
        ik "[device xreference mp1 id pfet_01v8_lvt]" vr "v(x1.xreference.ns)"]
    set point [operating_point $corner 0 0 $quantities]
    set temperature [lindex [regexp -inline -line {^\.temp (\S+)} [join [header $corner] \n]] 1]
    set ut [expr {8.617333e-5 * ($temperature + 273.15)}]
    set r [expr {[dict get $point vr] / abs([dict get $point ik])}]
    expr {abs([dict get $point iref]) / ($ut * log(8) / $r)}
}

foreach corner {tt ss cold} index {1 2 3} {
    test bandpass_sim-2.$index "Iref at $corner lies 0 to 25% above UT ln(K)/R" -body {
        set ratio [reference_ratio $corner]
        list [expr {$ratio > 1.0 && $ratio < 1.25}] [format %.3f $ratio]
    } -match glob -result {1 *}
}

test bandpass_sim-2.4 {Iref at tt agrees with the factor that the sizing script uses} -body {
    set ratio [reference_ratio tt]
    list [expr {abs($ratio / 1.098 - 1) < 0.03}] [format %.3f $ratio]
} -match glob -result {1 *}

# -----------------------------------------------------------------------------
# Supply current and tail headroom
# -----------------------------------------------------------------------------

# Every tail is a count of units of its gate line's diode current: Iref/54
# on the main line, Iref/4 over 3 units on the common-mode line and Iref/2
# over 165 units on the negative pair's line. At f0 code c and Q code q the
# main line holds 10c (loop), 3c (loss) and 1c (input) units, the
# common-mode line 4c (common-mode tails) and 12 (followers), and the
# negative line c q units. The reference (2 Iref), the three gate-line
# stacks (1.75 Iref) and the Vcm replica (2 Iref by the PMOS ratio) draw
# 5.75 Iref.
proc hand_supply {iref c q} {
    expr {$iref / 54.0 * 14 * $c + $iref / 12.0 * (4 * $c + 12) + $iref / 330.0 * $c * $q + 5.75 * $iref}
}

test bandpass_sim-3.1 {idd_8k at tt lies within 10% of the count of units times Iref} -body {
    set code [expr {int([figure supply tt code_f])}]
    set q5 [expr {int([figure supply tt code_q])}]
    set point [operating_point tt $code $q5 [list iref [device xreference mn1 id]]]
    set ratio [expr {[figure supply tt idd_8k] / [hand_supply [dict get $point iref] $code $q5]}]
    list [expr {abs($ratio - 1) < 0.10}] [format %.3f $ratio]
} -match glob -result {1 *}

test bandpass_sim-3.2 {tail_vds at tt is the least VDS of the loop tails that are on} -body {
    set code [expr {int([figure supply tt code_f])}]
    set q5 [expr {int([figure supply tt code_q])}]
    set quantities {}
    foreach cell {xtail1 xtail2} {
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($code >> $bit) & 1} {
                lappend quantities vds_${cell}_$bit [device $cell mt$bit vds]
            }
        }
    }
    set point [operating_point tt $code $q5 $quantities]
    set least [tcl::mathfunc::min {*}[dict values $point]]
    set difference [expr {abs([figure supply tt tail_vds] - $least)}]
    list [expr {$difference < 1e-3}] [format %.4f $least]
} -match glob -result {1 *}

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

# vdd rises from 0 to its level in 100 us with every code at 0. The drop on
# R, which carries Iref, must reach its operating point within 2 ms, and the
# injector must then pass less than 1 nA.
proc start_up {corner} {
    set deck [list "* bandpass start-up at $corner" {*}[header $corner]]
    lappend deck ".include $::netlist"
    lappend deck "x1 vdd 0 vcm vcm outp outn vcm 0 0 0 0 0 0 0 0 0 bandpass"
    lappend deck "Vdd vdd 0 pwl 0 0 100u {vdd}" "C1 outp 0 1p" "C2 outn 0 1p"
    lappend deck ".control" "tran 1u 2m"
    lappend deck "meas tran drop_end find v(x1.xreference.ns) at = 1.99m"
    set level [lindex [regexp -inline -line {^\.param vdd=(\S+)} [join [header $corner] \n]] 1]
    lappend deck "alter @vdd\[pwl\] = \[ 0 $level 1 $level \]" "op"
    lappend deck "let drop_op = v(x1.xreference.ns)"
    lappend deck "let injector = [device xreference ms3 id pfet_01v8_lvt]"
    lappend deck "print drop_op injector"
    lappend deck ".endc" ".end"
    set path [file join $::scratch start_$corner.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $::scratch
    set code [catch {exec ngspice -b $path 2>@1} text]
    cd $here
    set result {}
    foreach name {drop_end drop_op injector} {
        if {$code || ![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value]} {
            error "the start-up run at $corner printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

foreach corner {tt cold} index {1 2} {
    test bandpass_sim-4.$index "the reference starts from 0 V at $corner and its injector then passes under 1 nA" -body {
        set run [start_up $corner]
        dict with run {
            set ratio [expr {$drop_end / $drop_op}]
        }
        list [expr {abs($ratio - 1) < 0.02}] [expr {abs([dict get $run injector]) < 1e-9}] \
            [format %.3f $ratio] [format %.3g [dict get $run injector]]
    } -match glob -result {1 1 * *}
}

file delete -force $scratch
cleanupTests
