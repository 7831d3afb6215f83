# =============================================================================
# datasheet.tcl    Characterisation tables of the primitive sweep
# =============================================================================

# Run from the project root after a whole sign-off run:
#   tclsh doc/datasheet.tcl RUN ?FOLDER? > doc/primitives_results.rst
# RUN names the run in the output, for example the commit it was made on, and
# FOLDER is signoff's folder of that run (build/signoff/primitives).
# Corner figures are read from the bench logs of that run, in the order the
# bench writers print them; the mismatch figures and areas are signoff's own.

package require json
package require csv

set root [pwd]
source [file join [file dirname [info script]] .. layout sweep_check.tcl]

namespace eval datasheet {
    variable corners {tt ss ff}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

proc datasheet::read_text {path} {
    if {![file readable $path]} {
        error "datasheet: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Values printed as "name = number", in order; a value that is no number
# stops the writer, because a row would be misread.
proc datasheet::printed {path name} {
    variable number
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)" $line -> value]} {
            if {![regexp "^$number\$" $value] || ![string is double -strict $value]} {
                error "datasheet: $path: $name = '$value' is not a number"
            }
            lappend values $value
        }
    }
    return $values
}

proc datasheet::expect {values count what} {
    if {[llength $values] != $count} {
        error "datasheet: $what has [llength $values] values, not $count"
    }
    return $values
}

# Mismatch figures of one row and its per-cell companion, by cell index
proc datasheet::sigmas {csv_path row parameter} {
    set result [dict create]
    set lines [split [string trim [read_text $csv_path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $csv_path has an unknown header"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value
        if {![string is double -strict $value]} {
            error "datasheet: $csv_path: '$line' has no value"
        }
        if {$name eq $row} {
            dict set result 1 $value
        } elseif {$name eq "${row}_cells"} {
            if {![regexp "$parameter=(\\d+)" $where -> index]} {
                error "datasheet: $csv_path: '$line' names no $parameter"
            }
            dict set result $index $value
        }
    }
    return $result
}

proc datasheet::report {path} {
    set report [json::json2dict [read_text $path]]
    foreach key {verdict figures} {
        if {![dict exists $report $key]} {
            error "datasheet: $path has no $key"
        }
    }
    return $report
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

proc datasheet::table {headers rows} {
    set widths [lmap header $headers {string length $header}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    lappend lines [join [lmap width $widths cell $headers {format %-*s $width $cell}] " "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] " "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc datasheet::figure {value} {
    return [format %.3g $value]
}

proc datasheet::worst {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc datasheet::cells {sweep generators} {
    return [lmap {cell generator params} $sweep {
        if {$generator ni $generators} continue
        list $cell $params
    }]
}

proc datasheet::mirror_rows {sweep folder csv} {
    variable corners
    set mirrors [cells $sweep {mirror_interdigitated mirror_centroid}]
    set count [llength $mirrors]
    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [expect \
            [printed [file join $folder mirror $corner run.log] ratio_error] \
            [expr {2 * $count}] "mirror ratio_error at $corner"]
    }
    set sigma [sigmas $csv mirror_sigma mirror_cell]
    set rows {}
    set index 0
    foreach entry $mirrors {
        lassign $entry cell params
        set row [list $cell [join [dict get $params ratio] :]]
        foreach corner $corners {
            set values [dict get $by_corner $corner]
            lappend row [figure [worst [list [lindex $values $index] [lindex $values [expr {$index + $count}]]]]]
        }
        incr index
        lappend row [expr {[dict exists $sigma $index] ? [figure [dict get $sigma $index]] : "not run"}]
        lappend rows $row
    }
    return $rows
}

# Whether each weight of an array is stacked: a weight is a unit count or a
# dictionary that may say stacked 1.
proc datasheet::stacked_flags {params} {
    lmap weight [dict get $params weights] {
        expr {[llength $weight] > 1 && [dict exists $weight stacked] && [dict get $weight stacked]}
    }
}

# Weights of an array as the table shows them, stacked ones marked s
proc datasheet::weight_text {params} {
    join [lmap weight [dict get $params weights] stacked [stacked_flags $params] {
        set units [expr {[llength $weight] > 1 ? [dict get $weight units] : $weight}]
        expr {$stacked ? "${units}s" : $units}
    }] :
}

# The array bench steps the selected weight and prints, at each current, the
# error of every array that has that weight, stacked weights apart.
proc datasheet::array_rows {sweep folder csv} {
    variable corners
    set arrays [cells $sweep mirror_array]
    set flags [lmap entry $arrays {stacked_flags [lindex $entry 1]}]
    set counts [lmap entry $flags {llength $entry}]
    set total 0
    foreach entry $flags {
        incr total [llength [lsearch -all -exact $entry 0]]
    }
    if {$total == 0} {
        return {}
    }
    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [expect \
            [printed [file join $folder array $corner run.log] array_error] \
            [expr {2 * $total}] "array array_error at $corner"]
    }
    set owners {}
    for {set k 0} {$k < [tcl::mathfunc::max 0 {*}$counts]} {incr k} {
        set index 0
        foreach entry $flags {
            if {$k < [llength $entry] && ![lindex $entry $k]} {
                lappend owners $index
            }
            incr index
        }
    }
    set sigma [dict create]
    set lines [split [string trim [read_text $csv]] \n]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value
        if {[regexp {^array_sigma_(.+)$} $name -> cell]} {
            if {![string is double -strict $value]} {
                error "datasheet: $csv: '$line' has no value"
            }
            dict set sigma $cell $value
        }
    }
    set rows {}
    set index 0
    foreach entry $arrays {
        lassign $entry cell params
        set row [list $cell [weight_text $params]]
        set positions [lsearch -all -exact [concat $owners $owners] $index]
        foreach corner $corners {
            set values [dict get $by_corner $corner]
            lappend row [figure [worst [lmap position $positions {lindex $values $position}]]]
        }
        lappend row [expr {[dict exists $sigma $cell] ? [figure [dict get $sigma $cell]] : "not run"}]
        lappend rows $row
        incr index
    }
    return $rows
}

proc datasheet::pair_rows {sweep folder csv} {
    variable corners
    set pairs [cells $sweep pair]
    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [expect \
            [printed [file join $folder pair $corner run.log] balance] \
            [llength $pairs] "pair balance at $corner"]
    }
    set sigma [sigmas $csv pair_offset pair_cell]
    set rows {}
    set index 0
    foreach entry $pairs {
        lassign $entry cell params
        set row [list $cell]
        foreach corner $corners {
            lappend row [figure [lindex [dict get $by_corner $corner] $index]]
        }
        incr index
        lappend row [expr {[dict exists $sigma $index] ? [format %.2f [expr {1e3 * [dict get $sigma $index]}]] : "not run"}]
        lappend rows $row
    }
    return $rows
}

# Ratio errors of one array: one for every floating capacitor after the
# first, and one for every grounded capacitor, on the dummy net, after the
# first grounded one
proc datasheet::ratio_count {params} {
    set rail [expr {[dict exists $params dummy_net] ? [dict get $params dummy_net] : "vss"}]
    set kinds [dict create]
    foreach cap [dict get $params caps] {
        dict incr kinds [expr {[dict get $cap bottom] eq $rail}]
    }
    return [expr {[llength [dict get $params caps]] - [dict size $kinds]}]
}

# The capacitor bench prints one capacitance a capacitor, the ratio errors
# above, and one plate_imbalance for every capacitor drawn both ways.
proc datasheet::capacitor_rows {sweep folder} {
    variable corners
    set arrays [cells $sweep capacitor_array]
    set expected [dict create capacitance 0 ratio_error 0 plate_imbalance 0]
    foreach entry $arrays {
        set caps [dict get [lindex $entry 1] caps]
        dict incr expected capacitance [llength $caps]
        dict incr expected ratio_error [ratio_count [lindex $entry 1]]
        foreach cap $caps {
            if {[dict exists $cap both] && [dict get $cap both]} {
                dict incr expected plate_imbalance
            }
        }
    }
    set by_corner [dict create]
    foreach corner $corners {
        set log [file join $folder capacitor $corner run.log]
        dict for {name count} $expected {
            dict set by_corner $corner $name [expect [printed $log $name] $count "capacitor $name at $corner"]
        }
    }

    set rows {}
    set positions [dict create capacitance 0 ratio_error 0 plate_imbalance 0]
    foreach entry $arrays {
        lassign $entry cell params
        set caps [dict get $params caps]
        set flipped 0
        foreach cap $caps {
            incr flipped [expr {[dict exists $cap both] && [dict get $cap both]}]
        }
        set row [list $cell [join [lmap cap $caps {dict get $cap units}] :]]
        set ratios [ratio_count $params]
        foreach corner $corners {
            set start [dict get $positions ratio_error]
            set values [lrange [dict get $by_corner $corner ratio_error] $start [expr {$start + $ratios - 1}]]
            lappend row [expr {$ratios ? [figure [worst $values]] : "none"}]
        }
        set start [dict get $positions capacitance]
        set first [lindex [dict get $by_corner tt capacitance] $start]
        lappend row [format %.3f [expr {1e12 * $first}]]
        if {$flipped} {
            set start [dict get $positions plate_imbalance]
            set values [lrange [dict get $by_corner tt plate_imbalance] $start [expr {$start + $flipped - 1}]]
            lappend row [figure [worst $values]]
        } else {
            lappend row "one way"
        }
        dict incr positions capacitance [llength $caps]
        dict incr positions ratio_error $ratios
        dict incr positions plate_imbalance $flipped
        lappend rows $row
    }
    return $rows
}

proc datasheet::area_rows {sweep report} {
    set figures [dict get $report figures]
    return [lmap {cell generator params} $sweep {
        set key $cell.area_um2
        if {![dict exists $figures $key]} {
            error "datasheet: the report has no area of $cell"
        }
        list $cell $generator [format %.1f [dict get $figures $key]]
    }]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc datasheet::main {root run folder} {
    source [file join $root layout sweep.tcl]
    sweep_check $sweep
    set report [report [file join $folder report.json]]
    set csv [file join $folder spec values.csv]
    set spec [file join $folder spec]

    set mirror [mirror_rows $sweep $spec $csv]
    set pair [pair_rows $sweep $spec $csv]
    set arrays [array_rows $sweep $spec $csv]
    set capacitor [capacitor_rows $sweep $spec]
    set area [area_rows $sweep $report]

    set text {}
    lappend text ".. Written by doc/datasheet.tcl from the run: $run." \
        ".. Run 'make datasheet' after 'make' to write it again." "" \
        "The verdict of the run was ``SIGNOFF [dict get $report verdict]``." ""
    lappend text "The mirror table gives each cell's worst ratio error of the two" \
        "currents per corner and the sigma over mean of its ratio at tt." "" \
        [table {Cell Ratio tt ss ff "Sigma/mean"} $mirror] ""
    if {[llength $arrays]} {
        lappend text "The current array table gives each array's worst output error of the" \
            "two currents per corner and the sigma over mean of its least weight at tt." "" \
            [table {Cell Weights tt ss ff "Sigma/mean"} $arrays] ""
    }
    lappend text "The pair table gives each cell's balance per corner and the sigma of" \
        "its input offset at tt, in mV." "" \
        [table {Cell tt ss ff "Offset sigma (mV)"} $pair] ""
    lappend text "The capacitor table gives each array's worst ratio error per corner," \
        "the extracted capacitance of its first capacitor at tt in pF, and the" \
        "worst plate imbalance at tt of the capacitors drawn both ways." "" \
        [table {Cell Units tt ss ff "C1 (pF)" "Plate imbalance"} $capacitor] ""
    lappend text "The area table gives each cell's bounding box as signoff reports it." "" \
        [table {Cell Generator "Area (um2)"} $area]
    return [join $text \n]
}

# Command-line entry of a table writer: RUN ?FOLDER?, the tables on stdout
proc datasheet::command {script writer folder arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh $script RUN ?FOLDER?"
        exit 2
    }
    if {[llength $arguments] == 2} {
        set folder [lindex $arguments 1]
    }
    if {[catch {$writer $::root [lindex $arguments 0] $folder} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::command doc/datasheet.tcl datasheet::main build/signoff/primitives $argv
}
