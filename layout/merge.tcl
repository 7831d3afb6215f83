# =============================================================================
# merge.tcl    Merges parallel fingers of an extracted netlist
# =============================================================================

# Run from the project root: tclsh layout/merge.tcl INPUT OUTPUT

# A merged device gets both m and mult. ngspice multiplies the device by m,
# but the kit divides the mismatch sigma by sqrt(l*w*mult), and without mult
# the whole group would take the sigma of one finger.

namespace eval merge {
    variable transistor {^sky130_fd_pr__\w*[np]fet_}
    variable junction   {ad as pd ps}
    variable size       {w l}
    variable scales     {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

# Value of a SPICE number such as 0.58, 2e-15 or 5.1f; an error otherwise
proc merge::number {text} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} \
            $text -> mantissa suffix]} {
        error "\"$text\" is no number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "\"$text\" has an unknown scale"
}

# Physical lines joined into logical ones, each {first-line-number text physical-lines}
proc merge::logical_lines {text} {
    set result {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $result] == 0} {
                error "line $number: a continuation line with no line before it"
            }
            lassign [lindex $result end] first joined physical
            lset result end [list $first "$joined $rest" [concat $physical [list $line]]]
        } else {
            lappend result [list $number $line [list $line]]
        }
    }
    return $result
}

# Tokens of a device line, without an inline comment
proc merge::tokens {text} {
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string index $word 0] eq "\$" || [string index $word 0] eq ";"} {
            break
        }
        lappend words $word
    }
    return $words
}

# A subcircuit instance as {name nets model params}, params a dict with keys
# in lower case and in the order written
proc merge::instance {words} {
    set positional {}
    set params [dict create]
    foreach word $words {
        if {[string first = $word] < 0} {
            if {[dict size $params] > 0} {
                error "\"$word\" follows the parameters"
            }
            lappend positional $word
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            error "\"$word\" is no parameter"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "parameter $key is given twice"
        }
        dict set params $key $value
    }
    if {[llength $positional] < 3} {
        error "an instance needs a name, nets and a model"
    }
    return [list [lindex $positional 0] [lrange $positional 1 end-1] [lindex $positional end] $params]
}

# A transistor as a dict: name, nets, model, params and their values
proc merge::transistor {name nets model params} {
    variable junction
    variable size
    if {[llength $nets] != 4} {
        error "transistor $name has [llength $nets] nets, not d g s b"
    }
    set wanted [concat $junction $size]
    foreach key [dict keys $params] {
        if {$key ni $wanted} {
            error "transistor $name has parameter $key, which cannot be merged"
        }
    }
    set values [dict create]
    foreach key $wanted {
        if {![dict exists $params $key]} {
            error "transistor $name has no $key"
        }
        dict set values $key [number [dict get $params $key]]
    }
    return [dict create name $name nets $nets model $model params $params values $values]
}

# Nets d g s b with d and s in sorted order. The kit's transistors are
# symmetric, so fingers written with d and s exchanged join one group.
proc merge::channel {nets} {
    lassign $nets drain gate source body
    if {[string compare $drain $source] > 0} {
        return [list $source $gate $drain $body]
    }
    return $nets
}

# Values of a finger as seen from the nets of its group's first finger:
# ad with as and pd with ps exchanged when its d is the first finger's s
proc merge::oriented {device first} {
    set values [dict get $device values]
    set drain [lindex [dict get $device nets] 0]
    if {$drain eq [lindex [dict get $first nets] 0]} {
        return $values
    }
    return [dict merge $values [dict create \
        ad [dict get $values as] as [dict get $values ad] \
        pd [dict get $values ps] ps [dict get $values pd]]]
}

# Reads a netlist into a list of items: {text PHYSICAL-LINES} for a line that
# is copied, {device KEY TRANSISTOR} for a transistor.
proc merge::parse {text} {
    variable transistor
    set items {}
    set subcircuit ""
    set count 0
    foreach entry [logical_lines $text] {
        lassign $entry number line physical
        set words [tokens $line]
        set head [string tolower [lindex $words 0]]
        if {[catch {
            switch -glob -- $head {
                "" - "\\**" {
                    lappend items [list text $physical]
                }
                .subckt {
                    if {$subcircuit ne ""} {
                        error "subcircuit [lindex $words 1] inside $subcircuit"
                    }
                    if {[llength $words] < 2} {
                        error "a subcircuit with no name"
                    }
                    set subcircuit [lindex $words 1]
                    incr count
                    lappend items [list text $physical]
                }
                .ends {
                    if {$subcircuit eq ""} {
                        error ".ends with no subcircuit"
                    }
                    set subcircuit ""
                    lappend items [list text $physical]
                }
                .end {
                    lappend items [list text $physical]
                }
                c* - r* {
                    if {[llength $words] < 4} {
                        error "an element needs a name, two nets and a value"
                    }
                    number [lindex $words 3]
                    foreach word [lrange $words 4 end] {
                        if {![regexp {^[A-Za-z_]\w*=\S+$} $word]} {
                            error "\"$word\" is no parameter"
                        }
                    }
                    lappend items [list text $physical]
                }
                x* {
                    lassign [instance $words] name nets model params
                    if {![regexp $transistor $model]} {
                        lappend items [list text $physical]
                    } elseif {$subcircuit eq ""} {
                        error "transistor $name outside a subcircuit"
                    } else {
                        set device [transistor $name $nets $model $params]
                        set values [dict get $device values]
                        set key [list $count [string tolower $model] \
                            [dict get $values w] [dict get $values l] {*}[channel $nets]]
                        lappend items [list device $key $device]
                    }
                }
                default {
                    error "no element or command that can be read"
                }
            }
        } message]} {
            error "line $number: $message"
        }
    }
    if {$subcircuit ne ""} {
        error "subcircuit $subcircuit has no .ends"
    }
    if {$count == 0} {
        error "no subcircuit"
    }
    return $items
}

# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

proc merge::format_value {value} {
    return [format %.8g $value]
}

# The merged netlist, with each group written where its first device stood
proc merge::merge {items} {
    variable junction
    set groups [dict create]
    foreach item $items {
        lassign $item kind key device
        if {$kind eq "device"} {
            dict lappend groups $key $device
        }
    }

    set lines {}
    foreach item $items {
        lassign $item kind key device
        if {$kind eq "text"} {
            lappend lines {*}$key
            continue
        }
        if {![dict exists $groups $key]} {
            continue
        }
        set members [dict get $groups $key]
        dict unset groups $key
        set count [llength $members]

        set params [dict get $device params]
        set oriented [lmap member $members {oriented $member $device}]
        foreach name $junction {
            set total 0.0
            foreach values $oriented {
                set total [expr {$total + [dict get $values $name]}]
            }
            dict set params $name [format_value [expr {$total / $count}]]
        }
        dict set params m $count
        dict set params mult $count

        set words [list [dict get $device name] {*}[dict get $device nets] [dict get $device model]]
        dict for {name value} $params {
            lappend words $name=$value
        }
        lappend lines [join $words]
    }
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc merge::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl INPUT OUTPUT"
        exit 2
    }
    lassign $arguments input output

    if {[catch {
        set channel [open $input r]
        set text [read $channel]
        close $channel
        set merged "* merged by layout/merge.tcl from $input\n[merge [parse $text]]"
    } message]} {
        puts stderr "merge.tcl: $input: $message"
        exit 1
    }

    # The whole netlist is written to a side file and moved into place, so
    # that a failed write leaves no partial netlist behind.
    set partial $output.partial
    if {[catch {
        file mkdir [file dirname $output]
        set channel [open $partial w]
        puts -nonewline $channel $merged
        close $channel
        file rename -force $partial $output
    } message]} {
        file delete -force $partial
        puts stderr "merge.tcl: $output: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    merge::main $argv
}
