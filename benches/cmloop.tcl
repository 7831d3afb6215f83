# =============================================================================
# cmloop.tcl    Phase margin of the common-mode loops
# =============================================================================

# Sign-off runs this from the project root once a corner. Any error ends
# the run with status 1 and prints no phase_margin.

namespace eval cmloop {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable bench   [file join $root build bench cmloop.spice]
    variable control [file join $root benches cmloop.ctl]
    variable cell    bandpass

    # Node, net, loads' instance and pin, amplifier's instance and pin
    variable breaks {
        a pga xcore pga xcma pg
        b pgb xcore pgb xcmb pg
    }

    # f0 and Q codes of benches/cmloop.ctl, and the suffix of their figures
    variable jobs {
        1  15 ""
        31 15 ""
        1  0  _q0
        31 0  _q0
    }

    # Fewest points of a sweep, and the largest phase at its first point
    variable points_least 200
    variable phase_limit  30.0
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

proc cmloop::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc cmloop::read_text {path what} {
    if {![file isfile $path]} {
        error "the $what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "the $what $path is empty"
    }
    return $text
}

proc cmloop::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

# Physical lines joined with their continuation lines
proc cmloop::logical_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Nodes of an instance line, without its name, parameters and subcircuit
proc cmloop::instance_nodes {line} {
    set words {}
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend words $word
    }
    return [list [lrange $words 0 end-1] [lindex $words end]]
}

# Ports of every subcircuit, by name in lower case
proc cmloop::subcircuits {lines} {
    set result [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set result [string tolower [lindex $words 1]] $ports
        }
    }
    return $result
}

# Index of the cell's instance line with this name, or -1
proc cmloop::find_instance {lines first last name} {
    for {set index $first} {$index < $last} {incr index} {
        set word [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0]
        if {[string equal -nocase $word $name]} {
            return $index
        }
    }
    return -1
}

# The node on a pin of an instance line, after checking the pin's subcircuit
proc cmloop::pin_node {lines index subcircuits instance pin} {
    lassign [instance_nodes [lindex $lines $index]] nodes model
    set model [string tolower $model]
    if {![dict exists $subcircuits $model]} {
        error "the subcircuit $model of $instance is not in the netlist"
    }
    set ports [dict get $subcircuits $model]
    set position [lsearch -exact -nocase $ports $pin]
    if {$position < 0} {
        error "the subcircuit $model of $instance has no pin $pin"
    }
    if {[llength $nodes] != [llength $ports]} {
        error "$instance has [llength $nodes] nodes for the [llength $ports] pins of $model"
    }
    return [list $position [lindex $nodes $position]]
}

# The cell's netlist with the loads' gates of each node moved to the net
# NET_load, and the injection sources placed between NET_load and NET
proc cmloop::probe {text} {
    variable cell
    variable breaks
    set lines [logical_lines $text]
    set subcircuits [subcircuits $lines]

    set first -1
    set last -1
    foreach index [lsearch -all -regexp $lines {(?i)^\s*\.subckt\s}] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} [lindex $lines $index]] 1] $cell]} {
            set first $index
            break
        }
    }
    if {$first < 0} {
        error "the netlist holds no subcircuit $cell"
    }
    for {set index [expr {$first + 1}]} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {^\s*\.ends\M} [lindex $lines $index]]} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        error "the subcircuit $cell has no .ends"
    }

    set inserts {}
    foreach {node net loads load_pin amplifier amplifier_pin} $breaks {
        set load_index [find_instance $lines $first $last $loads]
        if {$load_index < 0} {
            error "$cell holds no instance $loads, so the loop of node [string toupper $node] cannot be broken"
        }
        set amplifier_index [find_instance $lines $first $last $amplifier]
        if {$amplifier_index < 0} {
            error "$cell holds no instance $amplifier, so the loop of node [string toupper $node] cannot be broken"
        }
        lassign [pin_node $lines $load_index $subcircuits $loads $load_pin] position load_net
        if {![string equal -nocase $load_net $net]} {
            error "pin $load_pin of $loads is on net $load_net, not on net $net"
        }
        lassign [pin_node $lines $amplifier_index $subcircuits $amplifier $amplifier_pin] - amplifier_net
        if {![string equal -nocase $amplifier_net $net]} {
            error "pin $amplifier_pin of $amplifier is on net $amplifier_net, not on net $net"
        }
        set forward ${net}_load
        for {set index $first} {$index <= $last} {incr index} {
            if {[lsearch -exact -nocase [regexp -all -inline {\S+} [lindex $lines $index]] $forward] >= 0} {
                error "$cell already holds a net $forward"
            }
        }

        # Only the loads' pin moves, so anything else on the net stays on the
        # amplifier's side of the break.
        set words [regexp -all -inline {\S+} [lindex $lines $load_index]]
        lset words [expr {$position + 1}] $forward
        lset lines $load_index [join $words " "]
        lappend inserts \
            "Vcmloop_$node $forward $net dc 0 ac 0" \
            "Icmloop_$node 0 $net dc 0 ac 0"
    }

    set lines [linsert $lines $last "* Common-mode loop breaks" {*}$inserts]
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Top level of the testbench, its subcircuits dropped and its control script
# included by full path, since ngspice runs in the working folder
proc cmloop::top_level {} {
    variable bench
    variable control
    variable cell
    if {![file isfile $bench]} {
        error "the testbench $bench is missing, run make build/bench/cmloop.spice"
    }
    set text [read_text $bench testbench]
    set lines {}
    foreach line [split $text \n] {
        if {[string match {\* expanding*} $line] || [regexp -nocase {^\s*\.subckt\s} $line]} {
            break
        }
        lappend lines $line
    }
    set includes [lsearch -all -regexp $lines {^\.include\s+benches/cmloop\.ctl\s*$}]
    if {[llength $includes] != 1} {
        error "the testbench $bench includes benches/cmloop.ctl [llength $includes] times, not once"
    }
    lset lines [lindex $includes 0] ".include $control"
    if {[lsearch -regexp $lines "(?i)^x1\\s.*\\s$cell\\s*$"] < 0} {
        error "the testbench $bench holds no instance x1 of $cell"
    }
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# Lines of an ngspice log that void its results
proc cmloop::log_errors {text} {
    set pattern {^\s*(?:(?:Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such (?:vector|command|device)|Unable to open|Undefined parameter|Too (?:few|many) parameters|singular matrix|could not be found}
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase -- $pattern $line]} {
            lappend result [string trim $line]
        }
    }
    return $result
}

proc cmloop::simulate {folder deck log} {
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b $deck > $log 2>@1} message]
    } finally {
        cd $here
    }
    set text ""
    if {[file isfile $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set errors [log_errors $text]
    if {[llength $errors] > 0} {
        error "ngspice reported: [lindex $errors 0], see $log"
    }
    if {$code != 0} {
        error "ngspice failed ($message), see $log"
    }
}

# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

# Frequency, magnitude and unwrapped phase in degrees from a wrdata file of
# the complex loop gain
proc cmloop::read_loop {path} {
    variable points_least
    if {![file isfile $path]} {
        error "the loop gain $path was not written"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[regexp {^\s*frequency\M} [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }

    set degrees [expr {180 / acos(-1)}]
    set result {}
    set previous ""
    set turns 0
    set number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$path: cannot read the line '$line'"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "$path: cannot read the line '$line'"
            }
        }
        lassign $words frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0 || $frequency <= 0} {
            error "$path: the loop gain at $frequency Hz is $real, $imaginary"
        }
        set phase [expr {atan2($imaginary, $real) * $degrees}]
        if {$previous ne ""} {
            if {$frequency <= [lindex $previous 0]} {
                error "$path: the frequencies do not rise at $frequency Hz"
            }
            set step [expr {$phase + 360 * $turns - [lindex $previous 2]}]
            set turns [expr {$turns - round($step / 360.0)}]
        }
        set previous [list $frequency $magnitude [expr {$phase + 360 * $turns}]]
        lappend result $previous
    }
    if {[llength $result] < $points_least} {
        error "$path holds [llength $result] points, fewer than $points_least"
    }
    return $result
}

# Low-frequency gain in dB, and the least margin over the crossings of
# |T| = 1 with its frequency. The crossings are interpolated in log f and
# log |T|, the phase linearly between the same points.
proc cmloop::margin {points label} {
    variable phase_limit
    lassign [lindex $points 0] low_frequency low_gain low_phase
    lassign [lindex $points end] high_frequency high_gain
    if {$low_gain <= 1} {
        error [format "the loop of %s has a gain of %.3g at %.3g Hz, not above 1" $label $low_gain $low_frequency]
    }
    if {abs($low_phase) > $phase_limit} {
        error [format "the loop of %s has a phase of %.1f deg at %.3g Hz, so it is no negative feedback there" \
            $label $low_phase $low_frequency]
    }
    if {$high_gain >= 1} {
        error [format "the loop gain of %s does not fall below 1 by %.3g Hz" $label $high_frequency]
    }

    set least ""
    foreach one [lrange $points 0 end-1] two [lrange $points 1 end] {
        lassign $one f1 g1 p1
        lassign $two f2 g2 p2
        if {($g1 >= 1) == ($g2 >= 1)} {
            continue
        }
        set fraction [expr {log($g1) / (log($g1) - log($g2))}]
        set frequency [expr {$f1 * ($f2 / $f1) ** $fraction}]
        set margin [expr {180 + $p1 + $fraction * ($p2 - $p1)}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $frequency]
        }
    }
    return [list [expr {20 * log10($low_gain)}] {*}$least]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc cmloop::main {} {
    variable breaks
    variable jobs

    set netlist [setting SIGNOFF_NETLIST]
    set header  [setting SIGNOFF_HEADER]
    set folder  [file normalize [setting SIGNOFF_DIR]]
    set corner  [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "an unnamed corner"}]
    if {![file isdirectory $folder]} {
        error "the working folder $folder is missing"
    }

    set header_text [read_text $header header]
    set cells [probe [read_text $netlist netlist]]
    set top [top_level]

    set deck [file join $folder cmloop.spice]
    write_text $deck [join [list "* cmloop at $corner" $header_text $cells $top .end] \n]\n
    foreach {node -  -  -  -  -} $breaks {
        foreach {fcode qcode -} $jobs {
            file delete [file join $folder loop_${node}_${fcode}_$qcode.txt]
        }
    }
    simulate $folder $deck [file join $folder cmloop.log]

    set failures {}
    set margins {}
    foreach {fcode qcode suffix} $jobs {
        foreach {node -  -  -  -  -} $breaks {
            set label "node [string toupper $node] at f0 code $fcode, Q code $qcode"
            set name $node$fcode$suffix
            if {[catch {
                margin [read_loop [file join $folder loop_${node}_${fcode}_$qcode.txt]] $label
            } found]} {
                lappend failures $found
                continue
            }
            lassign $found gain margin frequency
            puts [format "margin_%s = %.5g" $name $margin]
            puts [format "crossover_%s_hz = %.4g" $name $frequency]
            puts [format "gain_%s_db = %.4g" $name $gain]
            lappend margins $margin
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\nerror: "]
    }
    puts [format "phase_margin = %.5g" [tcl::mathfunc::min {*}$margins]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cmloop::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
