# =============================================================================
# gmid.tcl    gm/ID tables of the kit devices and width queries
# =============================================================================

# Run from the project root: tclsh sizing/gmid.tcl OUTDIR ?-devices LIST?
# ?-lengths LIST? ?-corners LIST? ?-vds VOLTS?

namespace eval gmid {
    variable banner  "# gm/ID table written by sizing/gmid.tcl"
    variable vdd     1.0
    variable vds     0.3
    variable first   -0.6
    variable last    1.0
    variable step    0.005
    variable jobs    2
    variable timeout 300

    # Device types as the primitive library names them
    variable devices {
        nlvt    {model sky130_fd_pr__nfet_01v8_lvt  polarity n  w 4  lengths {0.35 1 2 4 8}  start  0.0}
        plvt    {model sky130_fd_pr__pfet_01v8_lvt  polarity p  w 4  lengths {0.35 1 2 4 8}  start  0.0}
        nnative {model sky130_fd_pr__nfet_03v3_nvt  polarity n  w 5  lengths {0.5 0.9}       start -0.6}
    }

    variable corners {
        tt   {process tt  temp  27}
        ss   {process ss  temp  27}
        ff   {process ff  temp  27}
        cold {process tt  temp -40}
        hot  {process tt  temp  85}
    }

    variable quantities {id gm gds vth cgg}
    variable columns    {id_w gm_id gds_id vth cgg_w}
    variable units      {A/um 1/V 1/V V F/um}
    variable keys       {device model l w vds corner process temp vdd rows columns units}
}

# -----------------------------------------------------------------------------
# Errors and names
# -----------------------------------------------------------------------------

# Every error carries the code GMID KIND, so callers and tests can tell a
# garbled file from a query outside the table.
proc gmid::fail {kind message} {
    return -code error -errorcode [list GMID $kind] $message
}

proc gmid::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc gmid::tag {l} {
    string map {. p} [format %g $l]
}

proc gmid::gate_name {polarity} {
    expr {$polarity eq "p" ? "vsg" : "vgs"}
}

proc gmid::device {type} {
    variable devices
    if {![dict exists $devices $type]} {
        fail DEVICE "unknown device $type (known: [dict keys $devices])"
    }
    dict get $devices $type
}

# -----------------------------------------------------------------------------
# Sweep deck
# -----------------------------------------------------------------------------

proc gmid::instance {type l} {
    return "x${type}_l[tag $l]"
}

proc gmid::vector {type l quantity} {
    set model [dict get [device $type] model]
    return "@m.[instance $type $l].m$model\[$quantity\]"
}

proc gmid::library_file {process} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail SETUP "PDK_ROOT is not set, so the kit models cannot be found"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set path [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {
        fail SETUP "kit model library $path is missing"
    }
    return $path
}

# One deck per corner holds every device and length on one shared gate
# sweep. The PMOS gate and drain are mirrored about vdd by unity VCVS, so
# the sweep voltage is VSG and the drain sits VDS below vdd. The default
# reltol leaves errors of a few 1e-4 in ID along a sweep, which a finite
# difference over a few millivolts turns into percent, so it is tightened.
proc gmid::deck {corner selection folder} {
    variable corners
    variable vdd
    variable vds
    variable first
    variable last
    variable step
    variable quantities

    set process [dict get $corners $corner process]
    set temp    [dict get $corners $corner temp]
    set lines [list \
        "* gm/ID sweep at corner $corner, written by sizing/gmid.tcl" \
        "" \
        ".lib [library_file $process] $process" \
        ".temp $temp" \
        ".option reltol=1e-6 abstol=1e-18" \
        "" \
        "Vdd  vdd 0 $vdd" \
        "Vg   g   0 0" \
        "Vd   dn  0 $vds" \
        "Egp  gp  0 vdd g  1" \
        "Edp  dp  0 vdd dn 1" \
        ""]

    set saves {}
    set writes {}
    foreach {type lengths} $selection {
        set params [device $type]
        set model [dict get $params model]
        set w [dict get $params w]
        foreach l $lengths {
            set name [instance $type $l]
            if {[dict get $params polarity] eq "p"} {
                lappend lines "$name dp gp vdd vdd $model w=$w l=$l"
            } else {
                lappend lines "$name dn g 0 0 $model w=$w l=$l"
            }
            # ngspice answers an unsaved device vector with a constant, so
            # every vector that is written is saved by name.
            set vectors [lmap quantity $quantities {vector $type $l $quantity}]
            lappend saves ".save [join $vectors]"
            set data [file join $folder ${type}_l[tag $l].data]
            lappend writes "wrdata $data [join $vectors]"
        }
    }

    lappend lines "" {*}$saves "" \
        ".control" \
        "dc Vg $first $last $step" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=9" \
        {*}$writes \
        ".endc" \
        "" \
        ".end"
    return [join $lines \n]\n
}

# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

proc gmid::collect {name channel} {
    variable output
    variable completed
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind process code
        switch -- $kind {
            CHILDSTATUS {set status $code}
            CHILDKILLED {set status "killed by $code"}
            default     {set status $message}
        }
    }
    lappend completed [list $name $status]
}

# Runs every deck, at most $jobs at a time, and returns a dictionary of
# name to {status output}.
proc gmid::run_decks {decks} {
    variable jobs
    variable timeout
    variable output
    variable completed

    array unset output
    set completed {}
    set pending $decks
    set running 0
    set results [dict create]
    set total [expr {[llength $decks] / 2}]
    for {set done 0} {$done < $total} {} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending name deck]
            set output($name) ""
            set command [list timeout $timeout ngspice -b $deck]
            if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
                fail NGSPICE "ngspice could not be started: $channel"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list gmid::collect $name $channel]
            incr running
        }
        vwait gmid::completed
        foreach entry $completed {
            lassign $entry name status
            dict set results $name [list $status $output($name)]
            incr running -1
            incr done
        }
        set completed {}
    }
    return $results
}

# ngspice exits with status 0 after most run-time errors, so its output is
# read for them as well.
proc gmid::check_log {name status text} {
    if {$status eq "124"} {
        fail NGSPICE "ngspice timed out on corner $name"
    }
    if {$status ne "0"} {
        fail NGSPICE "ngspice failed on corner $name (status $status):\n$text"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error|not available|no such|singular|too small|aborted|cannot} $line]} {
            fail NGSPICE "ngspice reported on corner $name: [string trim $line]"
        }
    }
}

# -----------------------------------------------------------------------------
# Reading sweeps and writing tables
# -----------------------------------------------------------------------------

proc gmid::read_sweep {path vectors points} {
    variable first
    variable step
    if {![file exists $path]} {
        fail NGSPICE "ngspice wrote no data to $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [lrange [lindex $lines 0] 1 end]
    foreach vector $vectors {
        if {[string tolower $vector] ni $names} {
            fail NGSPICE "vector $vector is missing from $path"
        }
    }
    if {[llength $names] != [llength $vectors]} {
        fail NGSPICE "$path holds [llength $names] vectors, not [llength $vectors]"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        fail NGSPICE "$path holds [llength $rows] points, not $points"
    }

    set result {}
    set index 0
    foreach row $rows {
        if {[llength $row] != [llength $vectors] + 1} {
            fail NGSPICE "$path, point $index: [llength $row] values"
        }
        foreach value $row {
            if {![finite $value]} {
                fail NGSPICE "$path, point $index: value $value is not finite"
            }
        }
        set gate [expr {$first + $index * $step}]
        if {abs([lindex $row 0] - $gate) > 1e-6} {
            fail NGSPICE "$path, point $index: sweep at [lindex $row 0] V, not $gate V"
        }
        lappend result [list [format %.4f $gate] {*}[lrange $row 1 end]]
        incr index
    }
    return $result
}

proc gmid::table_rows {type sweep} {
    set params [device $type]
    set w [dict get $params w]
    set start [dict get $params start]
    set rows {}
    foreach point $sweep {
        lassign $point gate id gm gds vth cgg
        if {$gate < $start - 1e-9} {
            continue
        }
        foreach {name value} [list id $id gm $gm gds $gds cgg $cgg] {
            if {$value <= 0} {
                fail NGSPICE "$type at $gate V: $name of $value is not positive"
            }
        }
        set row [list $gate [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] \
            $vth [expr {$cgg / $w}]]
        foreach value $row {
            if {![finite $value]} {
                fail NGSPICE "$type at $gate V: value $value is not finite"
            }
        }
        lappend rows $row
    }
    return $rows
}

proc gmid::write_table {path type l corner rows} {
    variable banner
    variable corners
    variable vds
    variable vdd
    variable columns
    variable units
    set params [device $type]
    set header [list \
        device  $type \
        model   [dict get $params model] \
        l       [format %g $l] \
        w       [dict get $params w] \
        vds     $vds \
        corner  $corner \
        process [dict get $corners $corner process] \
        temp    [dict get $corners $corner temp] \
        vdd     $vdd \
        rows    [llength $rows] \
        columns [list [gate_name [dict get $params polarity]] {*}$columns] \
        units   [list V {*}$units]]

    set channel [open $path w]
    puts $channel $banner
    foreach {key value} $header {
        puts $channel [format "# %-8s %s" $key $value]
    }
    foreach row $rows {
        lassign $row gate id_w gm_id gds_id vth cgg_w
        puts $channel [format "%8.4f %16.9e %16.9e %16.9e %16.9e %16.9e" \
            $gate $id_w $gm_id $gds_id $vth $cgg_w]
    }
    puts $channel "# end"
    close $channel
}

# -----------------------------------------------------------------------------
# Table files
# -----------------------------------------------------------------------------

proc gmid::load {path} {
    variable banner
    variable keys
    variable columns
    variable units
    variable corners

    if {![file isfile $path]} {
        fail MISSING "table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]

    if {[string trim $text] eq ""} {
        fail TRUNCATED "$path is empty"
    }
    if {[lindex $lines 0] ne $banner} {
        fail HEADER "$path: first line is not \"$banner\""
    }
    if {[string trim [lindex $lines end]] ne "# end"} {
        fail TRUNCATED "$path: the closing \"# end\" line is missing"
    }

    set header [dict create]
    set rows {}
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^#\s*(\S+)\s+(.*)$} $line -> key value]} {
            if {$key ni $keys || [dict exists $header $key]} {
                fail HEADER "$path: header line \"$line\" is unknown or repeated"
            }
            if {[llength $rows] > 0} {
                fail GARBLED "$path: header line \"$line\" among the rows"
            }
            dict set header $key [string trim $value]
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            fail GARBLED "$path: row \"$line\" does not hold 6 values"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail GARBLED "$path: row \"$line\" holds $value"
            }
            if {![finite $value]} {
                fail FINITE "$path: row \"$line\" holds $value"
            }
        }
        lappend rows $line
    }

    foreach key $keys {
        if {![dict exists $header $key]} {
            fail HEADER "$path: header has no $key"
        }
    }
    set type [dict get $header device]
    if {[catch {device $type} params]} {
        fail HEADER "$path: unknown device $type"
    }
    if {[dict get $header model] ne [dict get $params model]} {
        fail HEADER "$path: model [dict get $header model] is not that of $type"
    }
    foreach key {l w vds temp vdd rows} {
        if {![finite [dict get $header $key]]} {
            fail HEADER "$path: $key is [dict get $header $key]"
        }
    }
    if {[dict get $header l] <= 0 || [dict get $header w] <= 0} {
        fail HEADER "$path: l and w must be positive"
    }
    if {![dict exists $corners [dict get $header corner]]} {
        fail HEADER "$path: unknown corner [dict get $header corner]"
    }
    set expected [list [gate_name [dict get $params polarity]] {*}$columns]
    if {[dict get $header columns] ne $expected} {
        fail HEADER "$path: columns are \"[dict get $header columns]\", not \"$expected\""
    }
    if {[dict get $header units] ne [list V {*}$units]} {
        fail HEADER "$path: units are \"[dict get $header units]\""
    }
    if {[llength $rows] != [dict get $header rows]} {
        fail TRUNCATED "$path: [llength $rows] rows, the header gives [dict get $header rows]"
    }
    if {[llength $rows] < 3} {
        fail TRUNCATED "$path: [llength $rows] rows are too few"
    }

    check_rows $path $rows
    dict set header rows $rows
    dict set header path $path
    dict set header peak [peak $rows]
    return $header
}

# The gate voltage and ID/W rise strictly, every quantity but vth is
# positive, and gm/ID falls from its peak to the last row.
proc gmid::check_rows {path rows} {
    set previous {}
    foreach row $rows {
        lassign $row gate id_w gm_id gds_id vth cgg_w
        foreach name {id_w gm_id gds_id cgg_w} {
            if {[set $name] <= 0} {
                fail VALUE "$path: $name at $gate V is not positive"
            }
        }
        if {$previous ne ""} {
            lassign $previous last_gate last_id_w
            if {$gate <= $last_gate} {
                fail MONOTONIC "$path: gate voltage falls or repeats at $gate V"
            }
            if {$id_w <= $last_id_w} {
                fail MONOTONIC "$path: id_w falls or repeats at $gate V"
            }
        }
        set previous $row
    }

    set peak [peak $rows]
    set last_gm_id Inf
    foreach row [lrange $rows $peak end] {
        lassign $row gate id_w gm_id
        if {$gm_id > $last_gm_id} {
            fail MONOTONIC "$path: gm_id rises at $gate V, above its peak"
        }
        set last_gm_id $gm_id
    }
}

# Index of the weak-inversion plateau, the first row of largest gm/ID
proc gmid::peak {rows} {
    set best 0
    set index 0
    foreach row $rows {
        if {[lindex $row 2] > [lindex $rows $best 2]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Every table of one corner in a folder, as device, then L, then table
proc gmid::library {folder} {
    set paths [lsort [glob -nocomplain -directory $folder *.tab]]
    if {[llength $paths] == 0} {
        fail MISSING "no table in $folder"
    }
    set tables [dict create]
    set corner ""
    foreach path $paths {
        set table [load $path]
        if {$corner eq ""} {
            set corner [dict get $table corner]
        } elseif {[dict get $table corner] ne $corner} {
            fail HEADER "$path: corner [dict get $table corner] among tables of $corner"
        }
        set type [dict get $table device]
        set l [format %g [dict get $table l]]
        if {[dict exists $tables $type $l]} {
            fail HEADER "$path: a second table of $type at L = $l um"
        }
        dict set tables $type $l $table
    }
    return [dict create corner $corner tables $tables]
}

# -----------------------------------------------------------------------------
# Queries
# -----------------------------------------------------------------------------

proc gmid::table {library type l} {
    set tables [dict get $library tables]
    if {![dict exists $tables $type]} {
        fail DEVICE "no table of device $type (tables of: [dict keys $tables])"
    }
    if {![finite $l]} {
        fail LENGTH "L of $l is not a number"
    }
    dict for {length table} [dict get $tables $type] {
        if {abs($length - $l) < 1e-6} {
            return $table
        }
    }
    fail LENGTH "no table of $type at L = $l um (lengths: [dict keys [dict get $tables $type]])"
}

proc gmid::positive {name value} {
    if {![finite $value] || $value <= 0} {
        fail ARGUMENT "$name of $value is not a positive number"
    }
}

# Row values between rows k and k + 1 at fraction f, with ID/W interpolated
# in its logarithm because it is exponential in weak inversion.
proc gmid::blend {rows k f} {
    set lower [lindex $rows $k]
    set upper [lindex $rows [expr {$k + 1}]]
    set result {}
    foreach a $lower b $upper index {0 1 2 3 4 5} {
        if {$index == 1} {
            lappend result [expr {exp(log($a) + $f * (log($b) - log($a)))}]
        } else {
            lappend result [expr {$a + $f * ($b - $a)}]
        }
    }
    return $result
}

proc gmid::describe {row id} {
    lassign $row gate id_w gm_id gds_id vth cgg_w
    set w [expr {$id / $id_w}]
    dict create w $w gate $gate id_w $id_w gm_id $gm_id gm [expr {$gm_id * $id}] \
        gds [expr {$gds_id * $id}] early [expr {1.0 / $gds_id}] vth $vth \
        cgg [expr {$cgg_w * $w}]
}

# W (um) and the operating point of a device that carries ID (A) at a gm/ID
# target (1/V). The target must lie between the plateau and the last row.
proc gmid::width {library type l id target} {
    positive ID $id
    positive gm/ID $target
    set table [table $library $type $l]
    set rows [dict get $table rows]
    set peak [dict get $table peak]
    set top [lindex $rows $peak 2]
    set bottom [lindex $rows end 2]
    if {$target > $top} {
        fail RANGE "gm/ID of $target /V lies above the weak-inversion plateau of $type at L = $l um ($top /V)"
    }
    if {$target < $bottom} {
        fail RANGE "gm/ID of $target /V lies below the strong-inversion end of $type at L = $l um ($bottom /V)"
    }

    for {set k $peak} {$k < [llength $rows] - 1} {incr k} {
        set a [lindex $rows $k 2]
        set b [lindex $rows [expr {$k + 1}] 2]
        if {$target <= $a && $target >= $b} {
            set f [expr {$a == $b ? 0.0 : ($a - $target) / ($a - $b)}]
            return [describe [blend $rows $k $f] $id]
        }
    }
    return [describe [lindex $rows end] $id]
}

# Operating point at a current density (A/um), interpolated in ln(ID/W)
proc gmid::density {library type l id_w} {
    positive ID/W $id_w
    set rows [dict get [table $library $type $l] rows]
    set low [lindex $rows 0 1]
    set high [lindex $rows end 1]
    if {$id_w < $low || $id_w > $high} {
        fail RANGE "ID/W of $id_w A/um lies outside the table of $type at L = $l um ($low to $high A/um)"
    }
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        set a [lindex $rows $k 1]
        set b [lindex $rows [expr {$k + 1}] 1]
        if {$id_w >= $a && $id_w <= $b} {
            return [blend $rows $k [expr {log($id_w / $a) / log($b / $a)}]]
        }
    }
    return [lindex $rows end]
}

# Smallest of the candidate widths (um) whose gm/ID at ID meets the target
proc gmid::smallest {library type l id target widths} {
    positive ID $id
    positive gm/ID $target
    if {[llength $widths] == 0} {
        fail CANDIDATE "no candidate width was given"
    }
    foreach w $widths {
        positive W $w
    }
    foreach w [lsort -real -increasing $widths] {
        set row [density $library $type $l [expr {$id / $w}]]
        if {[lindex $row 2] >= $target} {
            return $w
        }
    }
    fail CANDIDATE "no width of {$widths} um gives gm/ID of $target /V at $id A for $type at L = $l um"
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc gmid::options {arguments} {
    variable devices
    variable corners
    variable vds
    variable vdd
    set usage "usage: tclsh sizing/gmid.tcl OUTDIR ?-devices LIST? ?-lengths LIST? ?-corners LIST? ?-vds VOLTS?"
    if {[llength $arguments] % 2 != 1} {
        fail USAGE $usage
    }
    set options [dict create folder [lindex $arguments 0] devices [dict keys $devices] \
        lengths {} corners [dict keys $corners] vds $vds]
    foreach {option value} [lrange $arguments 1 end] {
        if {$option ni {-devices -lengths -corners -vds} || [llength $value] == 0} {
            fail USAGE $usage
        }
        dict set options [string range $option 1 end] $value
    }

    foreach corner [dict get $options corners] {
        if {![dict exists $corners $corner]} {
            fail USAGE "unknown corner $corner (known: [dict keys $corners])"
        }
    }
    set drain [dict get $options vds]
    if {![finite $drain] || $drain <= 0 || $drain > $vdd} {
        fail USAGE "VDS of $drain V lies outside the rail"
    }
    set wanted {}
    foreach l [dict get $options lengths] {
        if {![finite $l]} {
            fail USAGE "length $l is not a number"
        }
        lappend wanted [format %g $l]
    }

    # Selection as device, then its lengths
    set selection {}
    set used {}
    foreach type [dict get $options devices] {
        set lengths {}
        foreach l [dict get [device $type] lengths] {
            if {[llength $wanted] == 0 || [format %g $l] in $wanted} {
                lappend lengths $l
                lappend used [format %g $l]
            }
        }
        if {[llength $lengths] == 0} {
            fail USAGE "no length of $type is selected"
        }
        lappend selection $type $lengths
    }
    foreach l $wanted {
        if {$l ni $used} {
            fail USAGE "length $l um is not swept for any selected device"
        }
    }
    dict set options selection $selection
    return $options
}

proc gmid::main {arguments} {
    variable quantities
    variable vds
    variable first
    variable last
    variable step

    set start [clock milliseconds]
    set options [options $arguments]
    set vds [dict get $options vds]
    set folder [file normalize [dict get $options folder]]
    if {[regexp {\s} $folder]} {
        fail USAGE "ngspice cannot write to $folder, which holds white space"
    }
    set selection [dict get $options selection]
    set points [expr {int(round(($last - $first) / $step)) + 1}]

    set decks {}
    foreach corner [dict get $options corners] {
        set work [file join $folder run $corner]
        file mkdir $work [file join $folder $corner]
        set deck [file join $work sweep.spice]
        set channel [open $deck w]
        puts -nonewline $channel [deck $corner $selection $work]
        close $channel
        lappend decks $corner $deck
    }

    set results [run_decks $decks]
    set count 0
    foreach corner [dict get $options corners] {
        lassign [dict get $results $corner] status text
        set channel [open [file join $folder run $corner ngspice.txt] w]
        puts -nonewline $channel $text
        close $channel
        check_log $corner $status $text

        foreach {type lengths} $selection {
            foreach l $lengths {
                set name ${type}_l[tag $l]
                set vectors [lmap quantity $quantities {vector $type $l $quantity}]
                set sweep [read_sweep [file join $folder run $corner $name.data] $vectors $points]
                set path [file join $folder $corner $name.tab]
                write_table $path $type $l $corner [table_rows $type $sweep]
                load $path
                incr count
            }
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "gmid: tables %d, corners %s, %.1f s" $count [join [dict get $options corners] " "] $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gmid::main $argv} message]} {
        puts stderr "gmid.tcl: $message"
        exit 1
    }
    exit 0
}
