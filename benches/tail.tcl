# =============================================================================
# tail.tcl    Writes the band-pass tail testbench
# =============================================================================

# Run from the project root: tclsh benches/tail.tcl ?SIZES? OUTPUT
#
# The reference drives its three gate lines, and every tail cell hangs on
# its own line as in the block. One weight of each cell is switched on at a
# time, and a high-gain source on the cell's output holds that weight's
# drain at the drain voltage of its line's diode, so the switch drop does
# not enter the figure. The unit current of a line is the current of one
# unit of the line's diode device on the same gate, with its drain at the
# same voltage. Each weight's current is printed as current_CELL_TAG, and
# its ratio to its units times that unit current, less one, as
# weight_CELL_TAG. The magnitude of the latter is tail_error (loop, input,
# loss and common-mode tails) or product_error (negative pair tail). A
# stacked weight counts each series pair as half a unit.

namespace eval tail {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable gain 1000

    # Gate line, its diode device and the net of the diode's drain
    variable lines {
        gate  MD  diode
        gatex MDX diodex
        gatec MDC diodec
    }

    # Cell, its line and the figure that judges it
    variable cells {
        bp_tail_loop1    gate  tail_error
        bp_tail_loop2    gate  tail_error
        bp_tail_input    gate  tail_error
        bp_tail_loss     gate  tail_error
        bp_tail_cm       gatec tail_error
        bp_tail_negative gatex product_error
    }

    variable models {nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt}
}

source [file join $tail::root sizing sizes.tcl]

# -----------------------------------------------------------------------------
# Weights from the sizes file
# -----------------------------------------------------------------------------

# Weights of one cell in switch order: tag, units, drain net and the code
# inputs that must all be high to switch it on. A weight with an MF row has
# two switches in series (f bit, then q bit); otherwise one (MS, f bit).
proc tail::weights {sizes cell} {
    set result {}
    set tags {}
    foreach key [dict keys $sizes $cell/MT*] {
        lappend tags [string range $key [string length $cell/MT] end]
    }
    if {$tags eq ""} {
        error "sizes file has no $cell/MT row"
    }
    foreach tag [lsort -dictionary $tags] {
        set count [dict get $sizes $cell/MT$tag mult]
        if {[dict exists $sizes $cell/MU$tag]} {
            if {$count % 2} {
                error "$cell/MT$tag is stacked but has an odd count $count"
            }
            set count [expr {$count / 2}]
        }
        if {[dict exists $sizes $cell/MF$tag]} {
            if {![regexp {^([0-9])([0-9])$} $tag -> f q] || ![dict exists $sizes $cell/MQ$tag]} {
                error "$cell/MF$tag has no matching MQ$tag"
            }
            lappend result [list $tag $count a$tag [list f$f q$q]]
        } elseif {[dict exists $sizes $cell/MS$tag] && [regexp {^[0-9]$} $tag]} {
            lappend result [list $tag $count d$tag [list f$tag]]
        } else {
            error "$cell/MT$tag has no switch row"
        }
    }
    return $result
}

# Code inputs of a cell's port list
proc tail::codes {sizes cell} {
    set names {}
    foreach weight [weights $sizes $cell] {
        lappend names {*}[lindex $weight 3]
    }
    set names [lsort -unique $names]
    set result {}
    foreach prefix {f q} {
        foreach name [lsort -decreasing -dictionary $names] {
            if {[string index $name 0] eq $prefix} {
                lappend result $name
            }
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc tail::deck {sizes} {
    variable lines
    variable cells
    variable gain
    variable models

    set body {}
    set measures {}
    set most 0

    lappend body "* reference"
    lappend body "Xref vdd 0 gate gatex gatec vcm bp_reference"
    foreach {line diode drain} $lines {
        set unit [dict get $sizes bp_reference/$diode]
        set model [dict get $models [dict get $unit model]]
        lappend body "XU$line unit$line $line 0 0 $model w=[dict get $unit w] l=[dict get $unit l] m=1" \
            "Bunit$line hunit$line 0 V = v(xref.$drain)" \
            "Vunit$line hunit$line unit$line 0"
    }

    set index 0
    foreach {cell line figure} $cells {
        incr index
        set weights [weights $sizes $cell]
        set count [llength $weights]
        set most [expr {max($most, $count)}]
        set drain [lindex $lines [expr {[lsearch -exact $lines $line] + 2}]]

        # Codes: input NAME of cell INDEX is high while the selected weight
        # needs it
        set ports {}
        foreach name [codes $sizes $cell] {
            set selected {}
            set k 0
            foreach weight $weights {
                if {$name in [lindex $weight 3]} {
                    lappend selected "(1 - min(abs(select - $k), 1))"
                }
                incr k
            }
            lappend body "V${name}_$index ${name}_$index 0 {vdd * ([join $selected { + }])}"
            lappend ports ${name}_$index
        }

        set sum {}
        foreach weight $weights {
            lassign $weight tag units net inputs
            set product [join [lmap name $inputs {format "v(%s_%d)" $name $index}] *]
            lappend sum "$product * v(x$index.$net) / [join [lrepeat [llength $inputs] {vdd}] *]"
        }
        lappend body "* $cell on $line" \
            "X$index out$index $line 0 [join $ports] $cell" \
            "Bhold$index hold$index 0 V = max(0, min(2, v(xref.$drain) + $gain * (v(xref.$drain) - ([join $sum { + }]))))" \
            "Vout$index hold$index out$index 0"

        set short [string map {bp_tail_ ""} $cell]
        lappend measures "  * $cell"
        set k 0
        foreach weight $weights {
            lassign $weight tag units
            lappend measures \
                "  if k = $k" \
                "    let current_${short}_$tag = abs(i(Vout$index))" \
                "    let weight_${short}_$tag = current_${short}_$tag / ($units * abs(i(Vunit$line))) - 1" \
                "    print current_${short}_$tag" \
                "    let $figure = abs(weight_${short}_$tag)" \
                "    print weight_${short}_$tag" \
                "    print $figure" \
                "  end"
            incr k
        }
    }

    set text {}
    lappend text "* tail testbench, written by benches/tail.tcl from sizing/bandpass.sizes" ""
    lappend text ".param select = 0" "Vdd vdd 0 {vdd}" ""
    lappend text {*}$body ""
    lappend text ".control" "let k = 0" "while k < $most" \
        "  alterparam select = \$&k" "  reset" "  op"
    lappend text "  if k = 0"
    foreach {line diode drain} $lines {
        lappend text "    let unit_$line = abs(i(Vunit$line))" "    print unit_$line"
    }
    lappend text "  end"
    lappend text {*}$measures
    lappend text "  let k = k + 1" "end" ".endc" "" ".end"
    return [join $text \n]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc tail::main {arguments} {
    variable root
    switch -- [llength $arguments] {
        1 {
            set path [file join $root sizing bandpass.sizes]
            set output [lindex $arguments 0]
        }
        2 {
            lassign $arguments path output
        }
        default {
            error "usage: tclsh benches/tail.tcl ?SIZES? OUTPUT"
        }
    }
    set text [deck [sizes::read_sizes $path]]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tail::main $argv} message]} {
        puts stderr "tail.tcl: $message"
        exit 1
    }
}
