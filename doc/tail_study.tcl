# =============================================================================
# tail_study.tcl    Input tail's least weight against its switches at 85 C
# =============================================================================

# Run from the project root after make: tclsh doc/tail_study.tcl FOLDER
#
# Runs the tail bench on the schematic at tt and 85 C with the input tail's
# switches as drawn, lengthened, and with the four switches that are off
# while weight 0 is on left out, and prints the least weight's figure of
# each variant. The variants change the schematic netlist only.

namespace eval study {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cell     bp_tail_input
    variable lengths  {4 8}
    variable temp     85
}

proc study::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing, run make first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc study::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Statements of one subcircuit with continuation lines joined
proc study::subcircuit {netlist cell} {
    set start [string first ".subckt $cell " $netlist]
    if {$start < 0} {
        error "the netlist has no subcircuit $cell"
    }
    set end [string first ".ends" $netlist $start]
    if {$end < 0} {
        error "subcircuit $cell has no .ends"
    }
    list $start $end
}

# The netlist with every switch MSk of the cell at length L, or with the
# switches of weights 1 and up left out when L is "none"
proc study::variant {netlist cell length} {
    lassign [subcircuit $netlist $cell] start end
    set body [string range $netlist $start [expr {$end - 1}]]
    set lines {}
    set skip 0
    set changed 0
    foreach line [split $body \n] {
        if {$skip && [string index $line 0] eq "+"} {
            continue
        }
        set skip 0
        if {[regexp {^XMS([0-9]+) } $line -> bit]} {
            if {$length eq "none"} {
                if {$bit > 0} {
                    set skip 1
                    incr changed
                    continue
                }
            } elseif {[regsub { L=[0-9.]+ } $line " L=$length " line]} {
                incr changed
            } else {
                error "switch XMS$bit of $cell has no L"
            }
        }
        lappend lines $line
    }
    if {$changed == 0} {
        error "$cell has no switch to change"
    }
    string cat [string range $netlist 0 [expr {$start - 1}]] [join $lines \n] [string range $netlist $end end]
}

proc study::figure {output name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
        return $value
    }
    error "ngspice printed no $name"
}

proc study::main {arguments} {
    global env
    variable root
    variable cell
    variable lengths
    variable temp
    if {[llength $arguments] != 1} {
        error "usage: tclsh doc/tail_study.tcl FOLDER"
    }
    set folder [lindex $arguments 0]
    file mkdir $folder
    set netlist [read_text [file join $root build netlist bandpass.spice]]
    set deck [read_text [file join $root build bench tail.spice]]
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set start [string first ".subckt bp_reference " $netlist]

    puts [format "%-12s %s" variant weight_input_0]
    foreach length [concat as_drawn $lengths none] {
        set text $netlist
        if {$length ne "as_drawn"} {
            set text [variant $netlist $cell $length]
        }
        set path [file join $folder switch_$length.sp]
        write_text $path "* tail study, input tail switches $length\n.lib $library tt\n.temp $temp\n.param vdd=1.0\n[string range $text $start end]\n$body\n"
        if {[catch {exec ngspice -b $path 2>@1} output] && ![string match *weight_input_0* $output]} {
            error "ngspice failed on $path"
        }
        if {[regexp -line {^\s*(Error|error:).*$} $output line]} {
            error "ngspice: $line"
        }
        puts [format "%-12s %+.4f" $length [figure $output weight_input_0]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "tail_study.tcl: $message"
        exit 1
    }
}
