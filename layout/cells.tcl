# =============================================================================
# cells.tcl    Drawn cells of a sign-off configuration
# =============================================================================

# Run from the project root: tclsh layout/cells.tcl CONFIG
# Prints the name of every [[cell]] of CONFIG, one a line.

namespace eval cells {}

proc cells::fail {message} {
    return -code error -errorcode {CELLS GARBLED} $message
}

# Value of a TOML string, or the text as written for any other value
proc cells::value {text} {
    if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string index $text 0] eq "\""} {
        fail "$text is no plain string"
    }
    return $text
}

# Every [[cell]] table of a configuration as a dict of its keys, in the
# order written, each with a name and a layout. An empty layout is a cell
# not drawn yet, which is read but not listed.
proc cells::read_cells {path} {
    if {![file isfile $path]} {
        fail "configuration $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    set table ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$line_number"
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[[A-Za-z_][\w.]*\]$} $line] && ![regexp {^\[\[[A-Za-z_][\w.]*\]\]$} $line]} {
                fail "$where: $line is no table header"
            }
            set table $line
            if {$table eq "\[\[cell\]\]"} {
                lappend result [dict create]
            }
            continue
        }
        if {$table ne "\[\[cell\]\]"} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(\S.*)$} $line -> key text]} {
            fail "$where: a cell line that is no key and value"
        }
        set cell [lindex $result end]
        if {[dict exists $cell $key]} {
            fail "$where: $key is given twice"
        }
        if {[catch {value $text} value]} {
            fail "$where: $value"
        }
        lset result end [dict set cell $key $value]
    }

    set names {}
    foreach cell $result {
        if {![dict exists $cell name] || [dict get $cell name] eq ""} {
            fail "$path: a cell has no name"
        }
        if {![dict exists $cell layout]} {
            fail "$path: cell [dict get $cell name] has no layout"
        }
        set name [dict get $cell name]
        if {$name in $names} {
            fail "$path: cell $name is listed twice"
        }
        lappend names $name
    }
    return $result
}

# Cells of a configuration that have a layout
proc cells::drawn {path} {
    set result {}
    foreach cell [read_cells $path] {
        if {[dict get $cell layout] ne ""} {
            lappend result $cell
        }
    }
    return $result
}

proc cells::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh layout/cells.tcl CONFIG"
        exit 2
    }
    if {[catch {drawn [lindex $arguments 0]} cells]} {
        puts stderr "cells.tcl: $cells"
        exit 1
    }
    foreach cell $cells {
        puts [dict get $cell name]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cells::main $argv
}
