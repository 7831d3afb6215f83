# =============================================================================
# bandpass_match.test    Reference unit current and its spread by hand
# =============================================================================

# Runs the bias deck of build/bench/bias.spice with the kit's tt models,
# once without and once with mismatch, and an operating point of the
# schematic netlist, so it needs 'make bench netlist' first.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build netlist bandpass.spice]
set bench   [file join $root build bench bias.spice]
set scratch [exec mktemp -d -t bandpass-match.XXXXXX]

# The kit comes from the environment that make and CI export
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc header {library} {
    list ".lib [file join $::kit sky130.lib.spice] $library" ".option seed=1" \
        ".temp 27" ".param vdd=1.0"
}

# Runs a deck from the project root and returns the value of every name
proc simulate {name deck names} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set here [pwd]
    cd $::root
    set code [catch {exec timeout --kill-after=10 300 ngspice -b $path 2>@1} text]
    cd $here
    if {$code} {
        error "ngspice failed on $name: [string range $text end-400 end]"
    }
    if {[regexp -line {^\s*(Error|error:).*$} $text line]} {
        error "$name: $line"
    }
    set result {}
    foreach quantity $names {
        if {![regexp -line "^$quantity = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$name printed no $quantity"
        }
        dict set result $quantity $value
    }
    return $result
}

proc device {path quantity {type nfet_01v8_lvt}} {
    return "@m.$path.msky130_fd_pr__$type\[$quantity\]"
}

# Instance lines of a subcircuit, continuation lines joined
proc instances {text cell} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set result [dict create]
    foreach line [split $text \n] {
        if {[string match ".subckt $cell *" $line]} {
            set inside 1
            set found 1
        } elseif {$inside && [string match .ends* $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(X\w+)\s} $line -> name]} {
            dict set result $name $line
        }
    }
    if {!$found} {
        error "no subcircuit $cell"
    }
    return $result
}

# W, L and mult of one instance
proc size {text cell name} {
    set lines [instances $text $cell]
    if {![dict exists $lines $name]} {
        error "$cell holds no $name"
    }
    set line [dict get $lines $name]
    set result [dict create]
    foreach key {W L mult} {
        if {![regexp "\\m$key=(\[0-9.eE+-\]+)" $line -> value]} {
            error "$cell $name gives no $key"
        }
        dict set result $key $value
    }
    return $result
}

# Mismatch coefficient of the kit
proc coefficient {name} {
    set text [read_text [file join $::kit continuous models_global.spice]]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "models_global.spice gives no $name"
    }
    return $value
}

# Units of the loop tail at f0 code 31
proc tail_units {text} {
    set units 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr units [dict get [size $text bp_tail_loop1 XMT$bit] mult]
    }
    return $units
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

set points [dict create]

# Bias deck with the library given. The second control block reads the
# operating point of copy 1 for the hand estimate.
proc bias {library} {
    global points
    if {[dict exists $points bias_$library]} {
        return [dict get $points bias_$library]
    }
    set lines [lrange [split [read_text $::bench] \n] 1 end]
    set lines [lsearch -all -inline -not -exact $lines .end]
    set deck [list "* bias at $library" {*}[header $library] {*}$lines]
    set names {unit_mean unit_copies}
    if {$library eq "tt_mm"} {
        lappend names unit_sigma
    } else {
        lappend deck .control
        foreach name {mp1 mp3} {
            lappend deck "let g_$name = [device xreference1.x$name gm pfet_01v8_lvt] / [device xreference1.x$name id pfet_01v8_lvt]"
        }
        foreach name {mn1 md} {
            lappend deck "let g_$name = [device xreference1.x$name gm] / [device xreference1.x$name id]"
        }
        lappend deck "let v_r = v(xreference1.ns)" "print g_mp1 g_mp3 g_mn1 g_md v_r" .endc
        lappend names unit_sigma g_mp1 g_mp3 g_mn1 g_md v_r
    }
    lappend deck .end
    dict set points bias_$library [simulate bias_$library $deck $names]
    return [dict get $points bias_$library]
}

# Loop-tail current of the whole filter over its units, at f0 code 31 and
# Q code 0, from the device currents of both loop tails
proc filter_unit {} {
    global points
    if {[dict exists $points filter]} {
        return [dict get $points filter]
    }
    set deck [list "* bandpass loop tails at f0 code 31" {*}[header tt] ".include $::netlist"]
    lappend deck "x1 vdd 0 vcm vcm outp outn vcm vdd vdd vdd vdd vdd 0 0 0 0 bandpass"
    lappend deck "Vdd vdd 0 {vdd}" "C1 outp 0 1p" "C2 outn 0 1p" .control op
    set names {}
    foreach cell {xtail1 xtail2} {
        set terms {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend terms [device x1.$cell.xmt$bit id]
        }
        lappend deck "let current_$cell = [join $terms { + }]" "print current_$cell"
        lappend names current_$cell
    }
    lappend deck .endc .end
    set point [simulate filter $deck $names]
    set units [tail_units [read_text $::netlist]]
    set unit [expr {([dict get $point current_xtail1] + [dict get $point current_xtail2]) / (2.0 * $units)}]
    dict set points filter $unit
    return $unit
}

# -----------------------------------------------------------------------------
# Hand estimate
# -----------------------------------------------------------------------------

# Every device's VT error reaches the unit current through its gm/ID at
# the operating point. The K pair and the PMOS pair inside the reference
# move the drop on R, V_R, which sets Iref. MP1 also sets the copy to the
# gate line with MP3, so its two terms add. The gate-line diode MD and the
# tail's own units compare VT directly, and R scales Iref by its own error.
proc hand_sigma {} {
    set text [read_text $::bench]
    set point [bias tt]
    set ut [expr {8.617333e-5 * 300.15}]
    set n_coefficient [coefficient sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt]
    set p_coefficient [coefficient sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt]
    set r_coefficient [coefficient sw_mm_sky130_fd_pr__res_xhigh_po]

    dict with point {}
    set loop [expr {$ut / $v_r}]
    set weights [dict create \
        XMP1 [list $p_coefficient [expr {$g_mp1 * $loop + $g_mp3}]] \
        XMP2 [list $p_coefficient [expr {$g_mp1 * $loop}]] \
        XMP3 [list $p_coefficient $g_mp3] \
        XMN1 [list $n_coefficient [expr {$g_mn1 * $loop}]] \
        XMN2 [list $n_coefficient [expr {$g_mn1 * $loop}]] \
        XMD  [list $n_coefficient $g_md]]

    set variance 0.0
    dict for {name weight} $weights {
        lassign $weight pelgrom sensitivity
        set device [size $text bp_reference $name]
        dict with device {}
        set sigma [expr {$pelgrom / sqrt($W * $L * $mult)}]
        set variance [expr {$variance + ($sensitivity * $sigma) ** 2}]
    }

    set unit [size $text bp_tail_loop1 XMT0]
    set sigma [expr {$n_coefficient / sqrt([dict get $unit W] * [dict get $unit L] * [tail_units $text])}]
    set variance [expr {$variance + ($g_md * $sigma) ** 2}]

    set instances [instances $text bp_reference]
    if {![regexp {res_xhigh_po_0p35 L=([0-9.]+)} [dict get $instances XR1] -> length]} {
        error "XR1 is no res_xhigh_po_0p35 with a length"
    }
    set variance [expr {$variance + ($r_coefficient / sqrt(0.35 * $length)) ** 2}]
    return [expr {sqrt($variance)}]
}

# -----------------------------------------------------------------------------
# Unit current
# -----------------------------------------------------------------------------

test bandpass_match-1.1 {the bias deck without mismatch reads every copy alike} -body {
    set point [bias tt]
    list [expr {round([dict get $point unit_copies])}] [expr {abs([dict get $point unit_sigma]) < 1e-6}]
} -result {30 1}

test bandpass_match-1.2 {the bias deck's unit current lies within 3% of the filter's loop tails} -body {
    set ratio [expr {[dict get [bias tt] unit_mean] / [filter_unit]}]
    list [expr {abs($ratio - 1) < 0.03}] [format %.4f $ratio]
} -match glob -result {1 *}

# -----------------------------------------------------------------------------
# Spread of the unit current
# -----------------------------------------------------------------------------

# The sample sigma of 30 copies carries a standard error of about 13%, so
# a window of 0.7 to 1.4 holds it and still catches a factor of 2.
test bandpass_match-2.1 {sigma of the unit current over 30 copies agrees with the Pelgrom estimate} -body {
    set point [bias tt_mm]
    set ratio [expr {[dict get $point unit_sigma] / [hand_sigma]}]
    list [expr {round([dict get $point unit_copies])}] [expr {$ratio > 0.7 && $ratio < 1.4}] \
        [format %.4f [dict get $point unit_sigma]] [format %.4f [hand_sigma]]
} -match glob -result {30 1 * *}

file delete -force $scratch
cleanupTests
