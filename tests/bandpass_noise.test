# =============================================================================
# bandpass_noise.test    Band-pass noise against the shot noise of its pairs
# =============================================================================

# Takes the settings and the kit header from the tune bench of the last
# sign-off run at tt, so it needs 'make' first, and a missing log is a
# failure.
# The noise bench's own script then runs on the schematic netlist at the
# 1 kHz setting, and separate ngspice runs give the operating point and the
# noise of single devices at the same bias.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set runs    [file join $root build signoff bandpass spec]
set netlist [file join $root build netlist bandpass.spice]
set scratch [exec mktemp -d -t bandpass-noise.XXXXXX]

set charge 1.602176634e-19

# Excess of the kit's drain current noise over 2 q I at the 1 kHz setting,
# tt, rounded from the 2.18 and 0.54 that single devices at that bias gave
# in bandpass_noise-1.1 and 1.2. The nfet_01v8_lvt pairs run in weak
# inversion and the pfet_01v8_lvt load units in moderate inversion. At the
# 8 kHz setting the same check gave 1.84 and 0.61, so the values hold for
# the 1 kHz setting only.
set excess_nfet 2.2
set excess_pfet 0.55

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc read_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Last value printed as "name = number" in a text
proc printed {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] == 0} {
        error "no $name was printed"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        error "$name = '$value' is not a number"
    }
    return $value
}

proc figure {bench corner name} {
    printed [read_text [file join $::runs $bench $corner run.log]] $name
}

# Models, temperature and vdd of a corner, as sign-off wrote them
proc header {corner} {
    set lines {}
    foreach line [lrange [split [read_text [file join $::runs tune $corner run.sp]] \n] 1 end] {
        if {[string match ".include cells.spice" $line]} {
            break
        }
        lappend lines $line
    }
    return $lines
}

proc bits {name code count} {
    set lines {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend lines "V$name$bit $name$bit 0 [expr {($code >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return $lines
}

# Runs a deck in a folder and returns its output; a failed run is an error
proc simulate {name lines folder} {
    set path [file join $::scratch $name.spice]
    write_text $path [join $lines \n]
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec timeout --kill-after=10 300 ngspice -b $path 2>@1} text]
    } finally {
        cd $here
    }
    if {$code} {
        error "ngspice failed on $name: [string range $text end-400 end]"
    }
    return $text
}

# The filter at two codes with its inputs on vcm
proc filter_deck {title fcode qcode} {
    set deck [list "* $title" {*}[header tt]]
    lappend deck ".include $::netlist"
    lappend deck "x1 vdd 0 inp inn outp outn vcm f4 f3 f2 f1 f0 q3 q2 q1 q0 bandpass"
    lappend deck "Vdd vdd 0 {vdd}" "C1 outp 0 1p" "C2 outn 0 1p"
    lappend deck "Vinp inp vcm dc 0 ac 0.5" "Vinn inn vcm dc 0 ac -0.5"
    lappend deck {*}[bits f $fcode 5] {*}[bits q $qcode 4]
    return $deck
}

proc device {name quantity {type nfet_01v8_lvt}} {
    return "@m.x1.xcore.x$name.msky130_fd_pr__$type\[$quantity\]"
}

# W, L and mult of a device of the core, from the netlist
proc size {name} {
    set name [string toupper $name]
    set text [read_text $::netlist]
    if {![regexp -line "^X$name \[^\\n\]*(?:\\n\\+\[^\\n\]*)*" $text line]} {
        error "the netlist holds no X$name"
    }
    set result {}
    foreach key {W L mult} {
        if {![regexp "\\m$key=(\[0-9.\]+)" $line -> value]} {
            error "X$name gives no $key"
        }
        dict set result $key $value
    }
    return $result
}

# Runs are shared between cases, and each is made only when a case needs it.
set results [dict create]
proc once {run} {
    global results
    if {![dict exists $results $run]} {
        dict set results $run [$run]
    }
    return [dict get $results $run]
}

# -----------------------------------------------------------------------------
# Runs at the 1 kHz setting
# -----------------------------------------------------------------------------

proc setting {} {
    dict create code [expr {int([figure tune tt code_1k])}] \
        q5 [expr {int([figure tune tt code_q5])}] f0 [figure tune tt f0_1k_hz]
}

# Drain currents of every device on nodes A and B, the input and loop pairs'
# gm, node B's capacitors and the terminals of M11 and MA1
proc operating_point {} {
    set at [setting]
    dict with at {}
    set quantities {}
    foreach name {m11 m12 mi1 mi2 ml1 ml2 mx1 mx2 m21 m22} {
        lappend quantities id_$name [device $name id] gm_$name [device $name gm]
    }
    foreach name {ma1 ma2 mb1 mb2} {
        lappend quantities id_$name [device $name id pfet_01v8_lvt]
    }
    foreach name {cb1 cb2 cb3 cb4} {
        lappend quantities c_$name "@c.x1.xcore.x$name.c1\[capacitance\]"
    }
    foreach node {ap bp t1 pga} {
        lappend quantities v_$node v(x1.$node)
    }
    lappend quantities v_vdd v(vdd)

    set deck [filter_deck "bandpass operating point at tt" $code $q5]
    lappend deck ".control" "op"
    foreach {name expression} $quantities {
        lappend deck "let $name = $expression" "print $name"
    }
    lappend deck ".endc" ".end"
    set text [simulate operating_point $deck $::scratch]
    set result {}
    foreach {name expression} $quantities {
        dict set result $name [expr {abs([printed $text $name])}]
    }
    return $result
}

# Drain current and its noise density at f0 of one unit of M11 and of MA1,
# each held at the terminal voltages it has in the filter
proc single_devices {} {
    set point [once operating_point]
    set f0 [dict get [setting] f0]
    set nfet [size m11]
    set pfet [size ma1]
    set deck [list "* single devices at the 1 kHz setting, tt" {*}[header tt]]
    dict with point {
        lappend deck "Vgn gn 0 dc $v_bp ac 1" "Vdn dn 0 $v_ap" "Vsn sn 0 $v_t1" "Vmn dn mn 0"
        lappend deck "Vgp gp 0 dc $v_pga ac 1" "Vdp dp 0 $v_ap" "Vsp sp 0 $v_vdd" "Vmp dp mp 0"
    }
    lappend deck "XMN mn gn sn 0 sky130_fd_pr__nfet_01v8_lvt L=[dict get $nfet L] W=[dict get $nfet W] nf=1"
    lappend deck "XMP mp gp sp sp sky130_fd_pr__pfet_01v8_lvt L=[dict get $pfet L] W=[dict get $pfet W] nf=1"
    lappend deck "Hn on 0 Vmn 1" "Hp op 0 Vmp 1"
    lappend deck ".control" "op"
    lappend deck "let current_nfet = abs(i(vmn))" "let current_pfet = abs(i(vmp))"
    lappend deck "print current_nfet current_pfet"
    # A noise run of one point gives no plot of totals, so each takes three
    # points with f0 in the middle.
    set band "lin 3 [expr {0.9 * $f0}] [expr {1.1 * $f0}]"
    lappend deck "noise v(on) vgn $band" "setplot previous"
    lappend deck "let density_nfet = onoise_spectrum\[1\]^2" "print density_nfet"
    lappend deck "noise v(op) vgp $band" "setplot previous"
    lappend deck "let density_pfet = onoise_spectrum\[1\]^2" "print density_pfet"
    lappend deck ".endc" ".end"
    set text [simulate single_devices $deck $::scratch]
    set result [dict create point $point nfet $nfet pfet $pfet]
    foreach name {current_nfet current_pfet density_nfet density_pfet} {
        dict set result $name [printed $text $name]
    }
    return $result
}

# Integrated output noise of every device over the band, with the total
proc contributions {} {
    set at [setting]
    dict with at {}
    set lower [expr {$f0 / 1.2}]
    set upper [expr {$f0 * 1.2}]
    set deck [filter_deck "bandpass noise contributions at tt" $code $q5]
    lappend deck ".control" "noise v(outp, outn) vinp dec 100 $lower $upper 1" "print all" ".endc" ".end"
    set text [simulate contributions $deck $::scratch]
    set result [dict create]
    foreach {line name value} [regexp -all -inline -line {^onoise_total\.(\S+) = (\S+)$} $text] {
        dict set result $name $value
    }
    dict set result total [printed $text onoise_total]
    return $result
}

# The noise bench's script on the netlist, with the settings that tune
# found. The 8 kHz setting is left out to keep the run short.
proc bench {} {
    set at [setting]
    dict with at {}
    set path [file join $::root build bench noise.spice]
    set top {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {[string match {\* expanding*} $line]} {
            break
        }
        lappend top $line
    }
    # An included file that opens with .control runs with $curplot empty in
    # ngspice 45, so the settings file opens with a comment line.
    set settings [file join $::scratch settings.ctl]
    write_text $settings [join [list "* settings found by tune at tt" ".control" "set noaskquit" "op" "let supply = v(vdd)" \
        {set rail = "$&supply"} "setplot new" {set store = $curplot} {let rail = $rail} \
        "let code_1k = $code" "let code_8k = 0" "let code_q5 = $q5" ".endc"] \n]
    set edited [string map [list ".include benches/settings.ctl" ".include $settings"] [join $top \n]]
    if {$edited eq [join $top \n]} {
        error "the noise testbench does not include benches/settings.ctl"
    }
    set deck [list "* bandpass noise bench at tt" {*}[header tt] ".include $::netlist" $edited .end]
    set text [simulate bench $deck $::root]
    if {[regexp -line {^\s*(Error|error:).*$} $text line]} {
        error "the noise bench failed: $line"
    }
    set result [dict create]
    foreach name {f_lower_1k f_upper_1k onoise_1k vin_1k} {
        dict set result $name [printed $text $name]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Hand result
# -----------------------------------------------------------------------------

# Every device on a line of node A adds its shot noise, times the kit's
# excess, to the node's current. Half the difference of the two lines'
# currents drives the node differentially, as Gin vin does, with Gin a
# quarter of the input pair's gm sum. Node B's devices add through Gm1
# over B's impedance at f0, where B's differential capacitance dominates.
proc hand {point band} {
    global charge excess_nfet excess_pfet
    dict with point {
        set node_a [expr {$excess_nfet * ($id_m11 + $id_m12 + $id_mi1 + $id_mi2
            + $id_ml1 + $id_ml2 + $id_mx1 + $id_mx2) + $excess_pfet * ($id_ma1 + $id_ma2)}]
        set node_b [expr {$excess_nfet * ($id_m21 + $id_m22) + $excess_pfet * ($id_mb1 + $id_mb2)}]
        set gin [expr {($gm_mi1 + $gm_mi2) / 4.0}]
        set gm1 [expr {($gm_m11 + $gm_m12) / 4.0}]
        set c_b [expr {$c_cb1 + $c_cb2 + ($c_cb3 + $c_cb4) / 4.0}]
    }
    dict with band {
        set f0 [expr {sqrt($f_lower_1k * $f_upper_1k)}]
        set width [expr {$f_upper_1k - $f_lower_1k}]
    }
    set transfer [expr {$gm1 / (2 * acos(-1) * $f0 * $c_b)}]
    set density [expr {2 * $charge * ($node_a + $transfer ** 2 * $node_b) / 4.0 / $gin ** 2}]
    dict create vin [expr {sqrt($density * $width)}] transfer $transfer
}

# -----------------------------------------------------------------------------
# Kit noise
# -----------------------------------------------------------------------------

test bandpass_noise-1.1 {a loop-pair nfet at its 1 kHz bias gives the stated excess over 2qI within 10%} -body {
    set run [once single_devices]
    dict with run {
        set bias [expr {abs($current_nfet / [dict get $point id_m11] - 1)}]
        set excess [expr {$density_nfet / (2 * $charge * $current_nfet)}]
    }
    list [expr {$bias < 0.01}] [expr {abs($excess / $excess_nfet - 1) < 0.10}] [format %.3f $excess]
} -match glob -result {1 1 *}

test bandpass_noise-1.2 {a load pfet unit of node A at its 1 kHz bias gives the stated excess over 2qI within 10%} -body {
    set run [once single_devices]
    dict with run {
        set unit [expr {[dict get $point id_ma1] / [dict get $pfet mult]}]
        set bias [expr {abs($current_pfet / $unit - 1)}]
        set excess [expr {$density_pfet / (2 * $charge * $current_pfet)}]
    }
    list [expr {$bias < 0.01}] [expr {abs($excess / $excess_pfet - 1) < 0.10}] [format %.3f $excess]
} -match glob -result {1 1 *}

# A fully-on switch can carry negative thermal noise in the kit's models,
# which lowers the total without making it nan, so every device's part is
# read.
test bandpass_noise-1.3 {no device adds negative or nan noise at the 1 kHz setting} -body {
    set run [once contributions]
    set bad {}
    dict for {name value} $run {
        if {![regexp {^[0-9.]+(e[-+]?[0-9]+)?$} $value] || ![string is double -strict $value]} {
            lappend bad "$name $value"
        }
    }
    list [expr {[dict size $run] > 100}] $bad
} -result {1 {}}

test bandpass_noise-1.4 {Gm1 and Gm2 carry about half of the output noise power} -body {
    set run [once contributions]
    set loop 0
    foreach name {m11 m12 m21 m22} {
        set loop [expr {$loop + [dict get $run m.x1.xcore.x$name.msky130_fd_pr__nfet_01v8_lvt] ** 2}]
    }
    set share [expr {$loop / [dict get $run total] ** 2}]
    list [expr {$share > 0.4 && $share < 0.6}] [format %.3f $share]
} -match glob -result {1 *}

# -----------------------------------------------------------------------------
# Input-referred noise
# -----------------------------------------------------------------------------

# The hand result leaves out the followers, which gave below 1% of the
# output noise power at the 1 kHz setting (about 5% at the 8 kHz setting).
test bandpass_noise-2.1 {vin_1k at tt lies within 10% of the shot noise at nodes A and B over Gin} -body {
    set band [once bench]
    set hand [hand [once operating_point] $band]
    set ratio [expr {[dict get $band vin_1k] / [dict get $hand vin]}]
    list [expr {abs($ratio - 1) < 0.10}] [format %.3f $ratio] \
        [format %.3g [dict get $band vin_1k]] [format %.3f [dict get $hand transfer]]
} -match glob -result {1 * * *}

file delete -force $scratch
cleanupTests
