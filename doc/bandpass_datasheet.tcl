# =============================================================================
# bandpass_datasheet.tcl    Band-pass result tables from a sign-off run
# =============================================================================

# Run from the project root after 'make':
# tclsh doc/bandpass_datasheet.tcl RUN ?FOLDER? > doc/bandpass_results.rst

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

namespace eval bandpass_sheet {
    variable corners {tt ss ff cold hot}
}

# Limits of every [[spec]] row of a limits file, as {name {min max unit}}
proc bandpass_sheet::limits {path} {
    set result [dict create]
    set name ""
    set block ""
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^\s*\[\[?(\w+)\]\]?} $line -> block]} {
            set name ""
        } elseif {$block eq "spec" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            dict set result $name [dict create min "" max "" unit "" stretch 0]
        } elseif {$name ne "" && [regexp {^\s*(min|max|unit|stretch)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            dict set result $name $key $value
        }
    }
    if {[dict size $result] == 0} {
        error "datasheet: $path holds no spec row"
    }
    return $result
}

# Values of values.csv as {row {corner value}}
proc bandpass_sheet::values {path} {
    set lines [split [string trim [datasheet::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the values header"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: $path: garbled line '$line'"
        }
        lassign $fields row where value
        dict set result $row $where $value
    }
    return $result
}

proc bandpass_sheet::bound {limit} {
    set parts {}
    if {[dict get $limit min] ne ""} {
        lappend parts "min [dict get $limit min]"
    }
    if {[dict get $limit max] ne ""} {
        lappend parts "max [dict get $limit max]"
    }
    return [join $parts ", "]
}

proc bandpass_sheet::last {folder bench corner name} {
    set values [datasheet::printed [file join $folder spec $bench $corner run.log] $name]
    if {[llength $values] == 0} {
        return "none"
    }
    return [datasheet::figure [lindex $values end]]
}

proc bandpass_sheet::main {root run folder} {
    variable corners
    set limits [limits [file join $root signoff bandpass.limits.toml]]
    set own [limits [file join $root signoff bandpass.toml]]
    set values [values [file join $folder spec values.csv]]
    set report [datasheet::report [file join $folder report.json]]

    set rows {}
    foreach name [concat [dict keys $limits] [dict keys $own]] {
        set limit [expr {[dict exists $limits $name] ? [dict get $limits $name] : [dict get $own $name]}]
        set row [list $name [bound $limit] [dict get $limit unit]]
        foreach corner $corners {
            if {[dict exists $values $name $corner]} {
                lappend row [datasheet::figure [dict get $values $name $corner]]
            } else {
                lappend row "not run"
            }
        }
        lappend rows $row
    }

    set settings {}
    foreach corner $corners {
        lappend settings [list $corner \
            [last $folder tune $corner code_1k] [last $folder tune $corner code_8k] \
            [last $folder tune $corner code_q5] [last $folder tune $corner q_spread] \
            [last $folder ringdown $corner q_ring] [last $folder supply $corner tail_vds] \
            [last $folder supply $corner cm_offset_a] [last $folder supply $corner cm_offset_b]]
    }

    set faults {}
    if {[dict exists $report checks faults items]} {
        foreach item [dict get $report checks faults items] {
            set outcome [lindex [split [dict get $item text] ";"] 0]
            lappend faults [list [dict get $item name] [dict get $item status] $outcome]
        }
    }

    set text {}
    lappend text ".. Written by doc/bandpass_datasheet.tcl from the run: $run." \
        ".. Run 'make datasheet' after 'make' to write it again." "" \
        "The verdict of the run was ``SIGNOFF [dict get $report verdict]``." ""
    lappend text "The row table gives each row of the specification and the project's" \
        "own tail_headroom at every corner. \"not run\" marks a row whose bench is" \
        "not written yet." "" \
        [datasheet::table [concat Row Limit Unit $corners] $rows] ""
    lappend text "The settings table gives the codes that the tune bench found, the" \
        "spread of Q over the f0 codes at Q code 15, the ringdown Q at f0 code 31," \
        "the least loop-tail VDS in V and the common-mode amplifiers' offsets in V." "" \
        [datasheet::table {Corner "1 kHz" "8 kHz" "Q of 5" "Q spread" q_ring "Tail VDS" "Offset A" "Offset B"} $settings] ""
    lappend text "The fault table gives each planted fault's status and the first" \
        "figure that caught it." "" \
        [datasheet::table {Fault Status Outcome} $faults]
    return [join $text \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::command doc/bandpass_datasheet.tcl bandpass_sheet::main build/signoff/bandpass $argv
}
