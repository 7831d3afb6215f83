# =============================================================================
# gmid_sim.test    gm/ID tables against their own ngspice sweeps
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing gmid.tcl]

set scratch [exec mktemp -d -t gmid-sim.XXXXXX]

# Currents per device of pairs with tails of 5, 20 and 80 nA
set currents {2.5e-9 10e-9 40e-9}
set early_at 10e-9
set delta    0.001
set drain    0.005

# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

# Both simulations run once, inside the first test that needs them, so that
# a missing ngspice fails the tests instead of stopping the file.
proc table {} {
    global root scratch
    if {![info exists ::table]} {
        set folder [file join $scratch tables]
        exec [info nameofexecutable] [file join $root sizing gmid.tcl] $folder \
            -devices nlvt -lengths 1 -corners tt 2>@1
        set ::table [gmid::load [file join $folder tt nlvt_l1.tab]]
    }
    return $::table
}

proc row_at {current} {
    set best ""
    foreach row [dict get [table] rows] {
        set distance [expr {abs(log([lindex $row 1] * [dict get [table] w] / $current))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set found $row
        }
    }
    return $found
}

proc read_data {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return [lmap line $lines {lindex $line 1}]
}

# One ngspice session sweeps VGS by one millivolt each way at every current,
# then VDS by 5 mV each way at the Early point, both with the table's options.
proc second_sweep {} {
    global scratch currents early_at delta drain
    if {[info exists ::second]} {
        return $::second
    }
    lassign [lmap key {model process temp vds w l} {dict get [table] $key}] \
        model process temp vds w l
    set lines [list "* second sweep for gmid_sim.test" "" \
        ".lib [gmid::library_file $process] $process" ".temp $temp" \
        ".option reltol=1e-6 abstol=1e-18" ""]
    set control {}
    set index 0
    foreach current [concat $currents [list $early_at]] {
        incr index
        set gate [lindex [row_at $current] 0]
        lappend lines "Vg$index g$index 0 $gate" "Vd$index d$index 0 $vds" \
            "X$index d$index g$index 0 0 $model w=$w l=$l"
        if {$index <= [llength $currents]} {
            lappend control \
                "dc Vg$index [expr {$gate - $delta}] [expr {$gate + $delta}] $delta"
        } else {
            lappend control \
                "dc Vd$index [expr {$vds - $drain}] [expr {$vds + $drain}] $drain"
        }
        lappend control "let current = -i(Vd$index)" \
            "wrdata [file join $scratch second$index.data] current"
    }
    lappend lines "" ".control" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=9" {*}$control ".endc" "" ".end"

    set deck [file join $scratch second.spice]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    gmid::check_log second 0 $output

    set ::second {}
    for {set k 1} {$k <= $index} {incr k} {
        lappend ::second [read_data [file join $scratch second$k.data]]
    }
    return $::second
}

proc close_to {a b tolerance} {
    expr {abs($a / $b - 1) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test sim-1.1 {the script writes a table of nlvt at L = 1 um and tt} -body {
    lmap key {device l w corner temp} {dict get [table] $key}
} -result {nlvt 1 4 tt 27}

test sim-1.2 {the table's points lie in weak inversion} -body {
    set plateau [lindex [dict get [table] rows] 0 2]
    lmap current $currents {expr {[lindex [row_at $current] 2] > 0.8 * $plateau}}
} -result {1 1 1}

set index 0
foreach current $currents {
    incr index
    test sim-2.$index "gm at [format %g [expr {$current * 1e9}]] nA against a finite difference of ID" -body {
        lassign [row_at $current] gate id_w gm_id
        set gm [expr {$gm_id * $id_w * [dict get [table] w]}]
        lassign [lindex [second_sweep] [expr {$index - 1}]] low middle high
        set difference [expr {($high - $low) / (2 * $delta)}]
        puts [format "sim-2.%d: VGS %s V, gm %.6g S in the table, %.6g S by difference" \
            $index $gate $gm $difference]
        expr {[close_to $gm $difference 0.02] ? "ok" : "off by more than 2%"}
    } -result ok
}

test sim-3.1 {Early voltage at 10 nA against the slope of ID over VDS} -body {
    lassign [row_at $early_at] gate id_w gm_id gds_id
    set early [expr {1.0 / $gds_id}]
    lassign [lindex [second_sweep] end] low middle high
    set slope [expr {($high - $low) / (2 * $drain)}]
    set measured [expr {$middle / $slope}]
    puts [format "sim-3.1: VGS %s V, Early voltage %.4g V in the table, %.4g V from the slope" \
        $gate $early $measured]
    expr {[close_to $early $measured 0.10] ? "ok" : "off by more than 10%"}
} -result ok

file delete -force $scratch
cleanupTests
