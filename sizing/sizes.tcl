# =============================================================================
# sizes.tcl    Schematic netlist held to the sizes file
# =============================================================================

# Run from the project root:
# tclsh sizing/sizes.tcl sizing/bandpass.sizes build/netlist/bandpass.spice

namespace eval sizes {
    variable prefix    sky130_fd_pr__
    variable models    {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt cap_mim_m3_1 res_xhigh_po_0p35}
    variable resistor  res_xhigh_po_0p35
    variable capacitor cap_mim_m3_1

    # The resistor body width is set by the model, not by a parameter
    variable resistor_w 0.35
}

# -----------------------------------------------------------------------------
# Errors and values
# -----------------------------------------------------------------------------

# Every error carries the code SIZES KIND, so callers and tests can tell a
# missing file from a garbled one.
proc sizes::fail {kind message} {
    return -code error -errorcode [list SIZES $kind] $message
}

# Plain decimal numbers only, so that hex, nan, inf and SPICE scale suffixes
# such as 4u are refused.
proc sizes::number {value} {
    regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc sizes::positive {value} {
    expr {[number $value] && $value > 0}
}

proc sizes::count {value} {
    expr {[regexp {^\+?[0-9]+$} $value] && [scan $value %d] > 0}
}

proc sizes::unquote {value} {
    if {[regexp {^'(.*)'$|^"(.*)"$|^\{(.*)\}$} $value -> single double brace]} {
        return [string trim "$single$double$brace"]
    }
    return $value
}

proc sizes::read_lines {path what} {
    if {![file isfile $path]} {
        fail MISSING "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# -----------------------------------------------------------------------------
# Sizes file
# -----------------------------------------------------------------------------

proc sizes::read_sizes {path} {
    variable models
    variable resistor
    variable resistor_w

    set result [dict create]
    set line_number 0
    foreach line [read_lines $path "sizes file"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$line_number"

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            fail GARBLED "$where: [llength $fields] fields, not 7 (cell device model w l nf mult)"
        }
        lassign $fields cell device model w l nf mult
        if {[string first / $cell$device] >= 0} {
            fail GARBLED "$where: cell and device names must not hold a slash"
        }
        if {$model ni $models} {
            fail MODEL "$where: unknown model $model (known: $models)"
        }
        foreach name {w l} {
            if {![positive [set $name]]} {
                fail GARBLED "$where: $name of [set $name] is not a positive number"
            }
        }
        foreach name {nf mult} {
            if {![count [set $name]]} {
                fail GARBLED "$where: $name of [set $name] is not a positive integer"
            }
        }
        if {$model eq $resistor && abs($w - $resistor_w) > 1e-9} {
            fail GARBLED "$where: the width of $resistor is fixed at $resistor_w um, not $w"
        }

        set key $cell/$device
        if {[dict exists $result $key]} {
            fail REPEATED "$where: $key is listed twice"
        }
        dict set result $key [dict create model $model w $w l $l \
            nf [scan $nf %d] mult [scan $mult %d]]
    }

    if {[dict size $result] == 0} {
        fail EMPTY "$path lists no device"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

# Statements with their first line numbers, with continuation lines joined
# and comments and control blocks dropped
proc sizes::statements {path} {
    set result {}
    set line_number 0
    set control 0
    foreach line [read_lines $path netlist] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                fail GARBLED "$path:$line_number: continuation line with nothing to continue"
            }
            if {!$control} {
                lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            }
            continue
        }

        set word [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
        } elseif {!$control} {
            lappend result [list $line_number $line]
        }
    }
    return $result
}

# Positional words and parameters of one instance line. Parameter keys are
# folded to lower case because SPICE ignores their case.
proc sizes::split_instance {where line} {
    if {[regexp -all {'} $line] % 2 || [regexp -all {"} $line] % 2} {
        fail GARBLED "$where: unbalanced quote"
    }
    set words {}
    set params [dict create]
    set pattern {([^\s='"]+)\s*=\s*('[^']*'|"[^"]*"|\{[^\}]*\}|[^\s='"]+)|(\S+)}
    foreach {match key value word} [regexp -all -inline $pattern $line] {
        if {$word ne ""} {
            if {[dict size $params] > 0} {
                fail GARBLED "$where: word $word after the parameters"
            }
            lappend words $word
            continue
        }
        set key [string tolower $key]
        set value [unquote $value]
        if {[dict exists $params $key] && [dict get $params $key] ne $value} {
            fail GARBLED "$where: $key is given twice"
        }
        dict set params $key $value
    }
    return [list $words $params]
}

# Size fields of one kit device from its parameters
proc sizes::device_sizes {where model params} {
    variable models
    variable resistor
    variable resistor_w
    variable capacitor

    # A kit model outside the list is kept by name alone, so the comparison
    # reports the model rather than failing on its parameters.
    set result [dict create model $model w "" l "" nf "" mult ""]
    if {$model ni $models} {
        foreach name {w l nf} {
            if {[dict exists $params $name]} {
                dict set result $name [dict get $params $name]
            }
        }
        return $result
    }

    set needed {w l}
    if {$model eq $resistor} {
        set needed {l}
    }
    foreach name $needed {
        if {![dict exists $params $name]} {
            fail GARBLED "$where: $model without [string toupper $name]"
        }
        set value [dict get $params $name]
        if {![positive $value]} {
            fail GARBLED "$where: [string toupper $name] of $value is not a positive number in um"
        }
        dict set result $name $value
    }
    if {$model eq $resistor} {
        if {[dict exists $params w]} {
            set w [dict get $params w]
            if {![number $w] || abs($w - $resistor_w) > 1e-9} {
                fail GARBLED "$where: the width of $resistor is fixed at $resistor_w um, not $w"
            }
        }
        dict set result w $resistor_w
    }

    set nf 1
    if {$model ne $resistor && $model ne $capacitor && [dict exists $params nf]} {
        set nf [dict get $params nf]
        if {![count $nf]} {
            fail GARBLED "$where: nf of $nf is not a positive integer"
        }
    }
    dict set result nf [scan $nf %d]

    # Multiplier keys that must agree
    set keys {m mult}
    if {$model eq $capacitor} {
        lappend keys mf
    }
    set given {}
    foreach key $keys {
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
            if {![count $value]} {
                fail GARBLED "$where: $key of $value is not a positive integer"
            }
            lappend given $key [scan $value %d]
        }
    }
    set values [lsort -unique -integer [dict values $given]]
    if {[llength $values] > 1} {
        set pairs [lmap {key value} $given {string cat $key = $value}]
        fail GARBLED "$where: multipliers disagree ([join $pairs])"
    }
    dict set result mult [expr {[llength $values] ? [lindex $values 0] : 1}]
    return $result
}

# Kit devices keyed by cell and instance name without its X. Devices
# outside every .subckt belong to the cell top.
proc sizes::read_netlist {path} {
    variable prefix

    set result [dict create]
    set cells {}
    set cell top
    foreach statement [statements $path] {
        lassign $statement line_number line
        set where "$path:$line_number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        # Hierarchy
        if {$first eq ".subckt"} {
            if {$cell ne "top"} {
                fail GARBLED "$where: .subckt inside $cell"
            }
            if {[llength $words] < 2} {
                fail GARBLED "$where: .subckt without a name"
            }
            set cell [lindex $words 1]
            if {$cell in $cells} {
                fail REPEATED "$where: cell $cell is defined twice"
            }
            lappend cells $cell
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq "top"} {
                fail GARBLED "$where: .ends outside a .subckt"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                fail GARBLED "$where: .ends [lindex $words 1] closes $cell"
            }
            set cell top
            continue
        }
        if {$first eq ".end"} {
            break
        }
        if {[string index $first 0] ne "x"} {
            continue
        }

        # Kit devices
        lassign [split_instance $where $line] positional params
        if {[llength $positional] < 2} {
            fail GARBLED "$where: instance without a model or cell"
        }
        set model [lindex $positional end]
        if {![regexp -nocase "^${prefix}(.+)\$" $model -> model]} {
            continue
        }
        set instance [lindex $positional 0]
        set key $cell/[string range $instance 1 end]
        if {[dict exists $result $key]} {
            fail REPEATED "$where: $instance appears twice in $cell"
        }
        dict set result $key [device_sizes "$where: $instance" [string tolower $model] $params]
    }

    if {$cell ne "top"} {
        fail GARBLED "$path: .subckt $cell is not closed by .ends"
    }
    if {[dict size $result] == 0} {
        fail EMPTY "$path holds no kit device"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

# Mismatch messages in key order, empty when the netlist agrees. Widths and
# lengths agree within a relative tolerance of the sizes file's value.
proc sizes::compare {sizes netlist {tolerance 0.01}} {
    variable resistor
    if {![number $tolerance]} {
        fail USAGE "tolerance of $tolerance is not a number"
    }

    set messages {}
    set keys [lsort -unique -dictionary [concat [dict keys $sizes] [dict keys $netlist]]]
    foreach key $keys {
        if {![dict exists $netlist $key]} {
            lappend messages "$key: in the sizes file, missing from the netlist"
            continue
        }
        if {![dict exists $sizes $key]} {
            lappend messages "$key: in the netlist, missing from the sizes file"
            continue
        }
        set expected [dict get $sizes $key]
        set found [dict get $netlist $key]

        set model [dict get $expected model]
        if {[dict get $found model] ne $model} {
            lappend messages "$key: model $model in sizes, [dict get $found model] in netlist"
            continue
        }
        set dimensions {w l}
        if {$model eq $resistor} {
            set dimensions {l}
        }
        foreach name $dimensions {
            set want [dict get $expected $name]
            set have [dict get $found $name]
            set deviation [expr {($have - $want) / double($want)}]
            if {abs($deviation) > $tolerance} {
                lappend messages [format "%s: %s %s in sizes, %s in netlist (%+.2f%%)" \
                    $key $name $want $have [expr {100 * $deviation}]]
            }
        }
        foreach name {nf mult} {
            set want [dict get $expected $name]
            set have [dict get $found $name]
            if {$have != $want} {
                lappend messages "$key: $name $want in sizes, $have in netlist"
            }
        }
    }
    return $messages
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

# Prints the mismatches and returns the exit status
proc sizes::main {arguments} {
    if {[llength $arguments] != 2} {
        fail USAGE "usage: tclsh sizing/sizes.tcl SIZES NETLIST"
    }
    lassign $arguments sizes_path netlist_path
    set sizes [read_sizes $sizes_path]
    set netlist [read_netlist $netlist_path]

    set messages [compare $sizes $netlist]
    foreach message $messages {
        puts $message
    }
    set count [llength $messages]
    if {$count > 0} {
        puts "sizes: $count [expr {$count == 1 ? "mismatch" : "mismatches"}]"
        return 1
    }
    puts "sizes: [dict size $sizes] devices agree"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizes::main $argv} status]} {
        puts stderr "sizes.tcl: $status"
        exit 1
    }
    exit $status
}
