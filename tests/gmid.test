# =============================================================================
# gmid.test    Tests for the gm/ID table reader and queries
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases gmid]
source [file join $root sizing gmid.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [exec mktemp -d -t gmid-test.XXXXXX]

# Error code of a script that must fail, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return "no error"
}

proc fixture_lines {} {
    set channel [open [file join $::fixture nlvt_l1.tab] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc load_lines {name lines} {
    gmid::load [write_lines $name $lines]
}

# Index of the first data row in the fixture's lines
proc first_row {lines} {
    set index 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            return $index
        }
        incr index
    }
    error "fixture has no row"
}

# Row of the fixture whose ID/W lies nearest a density
proc nearest {rows id_w} {
    set best 0
    set index 0
    foreach row $rows {
        if {abs(log([lindex $row 1] / $id_w)) < abs(log([lindex $rows $best 1] / $id_w))} {
            set best $index
        }
        incr index
    }
    return $best
}

# ngspice wrdata output of one device, with its vector names
proc sweep_lines {vectors values} {
    set lines [list " v-sweep [join $vectors]"]
    set index 0
    foreach row $values {
        lappend lines " [expr {-0.6 + $index * 0.005}] $row"
        incr index
    }
    return $lines
}

proc close_to {a b tolerance} {
    expr {abs($a / $b - 1) <= $tolerance}
}

set library [gmid::library $fixture]
set table   [gmid::table $library nlvt 1]
set rows    [dict get $table rows]
set plateau [lindex $rows [dict get $table peak] 2]
set bottom  [lindex $rows end 2]

# -----------------------------------------------------------------------------
# Loading
# -----------------------------------------------------------------------------

test load-1.1 {the fixture loads with its header} -body {
    lmap key {device model l w vds corner process temp vdd} {dict get $table $key}
} -result {nlvt sky130_fd_pr__nfet_01v8_lvt 1 4 0.3 tt tt 27 1.0}

test load-1.2 {the fixture holds the whole rail in 5 mV steps} -body {
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0]
} -result {201 0.0000 1.0000}

test load-1.3 {the library names the corner and the lengths of each device} -body {
    list [dict get $library corner] [dict keys [dict get $library tables]] \
        [dict keys [dict get $library tables nlvt]]
} -result {tt nlvt 1}

test load-2.1 {a missing file fails} -body {
    failure {gmid::load [file join $scratch absent.tab]}
} -result {GMID MISSING}

test load-2.2 {a folder without tables fails} -body {
    failure {gmid::library [file join $root doc]}
} -result {GMID MISSING}

test load-3.1 {a value that is no number is garbled} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 40}]
    lset lines $index [string map {e- x-} [lindex $lines $index]]
    failure {load_lines garbled.tab $lines}
} -result {GMID GARBLED}

test load-3.2 {a row with a value missing is garbled} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 40}]
    lset lines $index [lrange [lindex $lines $index] 0 end-1]
    failure {load_lines short_row.tab $lines}
} -result {GMID GARBLED}

test load-4.1 {a file cut in the middle of a row is truncated} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 120}]
    set cut [lrange $lines 0 $index]
    lset cut end [string range [lindex $cut end] 0 20]
    failure {load_lines cut.tab $cut}
} -result {GMID TRUNCATED}

test load-4.2 {rows missing before the end line are truncated} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 120}]
    failure {load_lines short.tab [lreplace $lines $index [expr {$index + 9}]]}
} -result {GMID TRUNCATED}

test load-4.3 {an empty file is truncated} -body {
    failure {load_lines empty.tab {}}
} -result {GMID TRUNCATED}

test load-5.1 {a first line from another writer is a bad header} -body {
    set lines [fixture_lines]
    lset lines 0 "# gm/ID table"
    failure {load_lines banner.tab $lines}
} -result {GMID HEADER}

test load-5.2 {a header without VDS is a bad header} -body {
    set lines [lsearch -all -inline -not -regexp [fixture_lines] {^# vds }]
    failure {load_lines no_vds.tab $lines}
} -result {GMID HEADER}

test load-5.3 {a PMOS gate column in an NMOS table is a bad header} -body {
    set lines [lmap line [fixture_lines] {string map {"columns  vgs" "columns  vsg"} $line}]
    failure {load_lines columns.tab $lines}
} -result {GMID HEADER}

test load-5.4 {an unknown device in the header is a bad header} -body {
    set lines [lmap line [fixture_lines] {regsub {^# device .*} $line "# device   nokit"}]
    failure {load_lines device.tab $lines}
} -result {GMID HEADER}

test load-6.1 {a value of nan is not finite} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 40}]
    lset lines $index [lreplace [lindex $lines $index] 3 3 nan]
    failure {load_lines nan.tab $lines}
} -result {GMID FINITE}

test load-6.2 {two rows swapped are not monotonic} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 40}]
    set next [expr {$index + 1}]
    set swapped [lreplace $lines $index $next [lindex $lines $next] [lindex $lines $index]]
    failure {load_lines swapped.tab $swapped}
} -result {GMID MONOTONIC}

test load-6.3 {gm/ID that rises above its peak is not monotonic} -body {
    set lines [fixture_lines]
    set index [expr {[first_row $lines] + 100}]
    set row [lindex $lines $index]
    lset lines $index [lreplace $row 2 2 [expr {[lindex $row 2] * 1.1}]]
    failure {load_lines rising.tab $lines}
} -result {GMID MONOTONIC}

# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

# At 1 nA/um, n follows from the subthreshold slope of the same sweep
# (central difference of ln ID over VGS), and gm/ID must be 1/(n UT).
test hand-1.1 {gm/ID at 1 nA/um is 1/(n UT) with n from the slope} -body {
    set k [nearest $rows 1e-9]
    lassign [lindex $rows [expr {$k - 1}]] gate_low id_low
    lassign [lindex $rows [expr {$k + 1}]] gate_high id_high
    set slope [expr {(log($id_high) - log($id_low)) / ($gate_high - $gate_low)}]
    set thermal [expr {1.380649e-23 * ([dict get $table temp] + 273.15) / 1.602176634e-19}]
    set n [expr {1.0 / ($slope * $thermal)}]
    set hand [expr {1.0 / ($n * $thermal)}]
    set gm_id [lindex $rows $k 2]
    puts [format "hand-1.1: VGS %s V, n %.4f, gm/ID %.4f /V, 1/(n UT) %.4f /V" \
        [lindex $rows $k 0] $n $gm_id $hand]
    expr {$n > 1.0 && $n < 2.0 && [close_to $gm_id $hand 0.05] ? "ok" : "off by more than 5%"}
} -result ok

# -----------------------------------------------------------------------------
# Width query
# -----------------------------------------------------------------------------

test width-1.1 {at a row's gm/ID the width is ID over its ID/W} -body {
    set k [nearest $rows 2.5e-9]
    lassign [lindex $rows $k] gate id_w gm_id gds_id vth cgg_w
    set point [gmid::width $library nlvt 1 10e-9 $gm_id]
    set w [expr {10e-9 / $id_w}]
    list [close_to [dict get $point w] $w 1e-9] \
        [close_to [dict get $point gds] [expr {$gds_id * 10e-9}] 1e-9] \
        [close_to [dict get $point early] [expr {1.0 / $gds_id}] 1e-9] \
        [close_to [dict get $point cgg] [expr {$cgg_w * $w}] 1e-9] \
        [close_to [dict get $point gm] [expr {$gm_id * 10e-9}] 1e-9]
} -result {1 1 1 1 1}

test width-1.2 {between two rows the width lies between theirs} -body {
    set k [nearest $rows 2.5e-9]
    set upper [lindex $rows $k]
    set lower [lindex $rows [expr {$k + 1}]]
    set target [expr {([lindex $upper 2] + [lindex $lower 2]) / 2}]
    set w [dict get [gmid::width $library nlvt 1 10e-9 $target] w]
    expr {$w < 10e-9 / [lindex $upper 1] && $w > 10e-9 / [lindex $lower 1]}
} -result 1

test width-1.3 {a larger current at the same gm/ID scales the width} -body {
    set small [dict get [gmid::width $library nlvt 1 5e-9 27] w]
    set large [dict get [gmid::width $library nlvt 1 40e-9 27] w]
    close_to [expr {$large / $small}] 8.0 1e-9
} -result 1

test width-2.1 {gm/ID at the plateau is answered by the first row} -body {
    set point [gmid::width $library nlvt 1 10e-9 $plateau]
    close_to [dict get $point w] [expr {10e-9 / [lindex $rows 0 1]}] 1e-9
} -result 1

test width-2.2 {gm/ID just above the plateau is outside the table} -body {
    failure {gmid::width $library nlvt 1 10e-9 [expr {$plateau * (1 + 1e-9)}]}
} -result {GMID RANGE}

test width-2.3 {gm/ID at the strong-inversion end is answered by the last row} -body {
    set point [gmid::width $library nlvt 1 10e-6 $bottom]
    close_to [dict get $point w] [expr {10e-6 / [lindex $rows end 1]}] 1e-9
} -result 1

test width-2.4 {gm/ID just below the strong-inversion end is outside the table} -body {
    failure {gmid::width $library nlvt 1 10e-6 [expr {$bottom * (1 - 1e-9)}]}
} -result {GMID RANGE}

test width-2.5 {gm/ID far above the plateau is outside the table} -body {
    failure {gmid::width $library nlvt 1 10e-9 40}
} -result {GMID RANGE}

test width-3.1 {an unknown device name fails} -body {
    failure {gmid::width $library nokit 1 10e-9 25}
} -result {GMID DEVICE}

test width-3.2 {a kit device without a table fails} -body {
    failure {gmid::width $library plvt 1 10e-9 25}
} -result {GMID DEVICE}

test width-3.3 {a length without a table fails} -body {
    failure {gmid::width $library nlvt 2 10e-9 25}
} -result {GMID LENGTH}

test width-3.4 {a current of zero fails} -body {
    failure {gmid::width $library nlvt 1 0 25}
} -result {GMID ARGUMENT}

# -----------------------------------------------------------------------------
# Smallest width
# -----------------------------------------------------------------------------

# At 10 nA, W = 2 um runs at 5 nA/um and W = 5 um at 2 nA/um. The target
# lies between their gm/ID, so 5 um and 10 um meet it and 2 um does not.
set at_two  [lindex [gmid::density $library nlvt 1 5e-9] 2]
set at_five [lindex [gmid::density $library nlvt 1 2e-9] 2]
set between [expr {($at_two + $at_five) / 2}]

test smallest-1.1 {the smallest width that meets the target, rising order} -body {
    gmid::smallest $library nlvt 1 10e-9 $between {2 5 10}
} -result 5

test smallest-1.2 {the smallest width that meets the target, falling order} -body {
    gmid::smallest $library nlvt 1 10e-9 $between {10 5 2}
} -result 5

test smallest-1.3 {a target met exactly at 5 um picks 5 um} -body {
    gmid::smallest $library nlvt 1 10e-9 $at_five {10 2 5}
} -result 5

test smallest-1.4 {a target just above that at 5 um picks 10 um} -body {
    gmid::smallest $library nlvt 1 10e-9 [expr {$at_five * (1 + 1e-9)}] {10 2 5}
} -result 10

test smallest-2.1 {no candidate that meets the target fails} -body {
    failure {gmid::smallest $library nlvt 1 10e-9 [expr {$plateau * 0.999}] {2 5 10}}
} -result {GMID CANDIDATE}

test smallest-2.2 {an empty candidate list fails} -body {
    failure {gmid::smallest $library nlvt 1 10e-9 25 {}}
} -result {GMID CANDIDATE}

test smallest-2.3 {an unknown device fails} -body {
    failure {gmid::smallest $library nokit 1 10e-9 25 {2 5}}
} -result {GMID DEVICE}

# -----------------------------------------------------------------------------
# Sweep output and options
# -----------------------------------------------------------------------------

set vectors [lmap quantity {id gm gds vth cgg} {gmid::vector nlvt 1 $quantity}]

test sweep-1.1 {a well-formed sweep is read} -body {
    set path [write_lines good.data [sweep_lines $vectors {{1e-9 3e-8 5e-10 0.48 1e-14} {2e-9 6e-8 9e-10 0.48 1e-14}}]]
    llength [gmid::read_sweep $path $vectors 2]
} -result 2

test sweep-1.2 {a non-finite value from ngspice stops the script} -body {
    set path [write_lines nan.data [sweep_lines $vectors {{1e-9 3e-8 5e-10 0.48 1e-14} {2e-9 nan 9e-10 0.48 1e-14}}]]
    failure {gmid::read_sweep $path $vectors 2}
} -result {GMID NGSPICE}

test sweep-1.3 {a missing vector stops the script} -body {
    set path [write_lines missing.data [sweep_lines [lrange $vectors 0 3] {{1e-9 3e-8 5e-10 0.48} {2e-9 6e-8 9e-10 0.48}}]]
    failure {gmid::read_sweep $path $vectors 2}
} -result {GMID NGSPICE}

test sweep-1.4 {a short sweep stops the script} -body {
    set path [write_lines short.data [sweep_lines $vectors {{1e-9 3e-8 5e-10 0.48 1e-14}}]]
    failure {gmid::read_sweep $path $vectors 2}
} -result {GMID NGSPICE}

test sweep-1.5 {an ngspice error line stops the script} -body {
    failure {gmid::check_log tt 0 "Error: no such vector @m.x1.m1\[gm\]"}
} -result {GMID NGSPICE}

test options-1.1 {the default run covers every device, length and corner} -body {
    set options [gmid::options build/gmid]
    list [dict get $options selection] [dict get $options corners] [dict get $options vds]
} -result {{nlvt {0.35 1 2 4 8} plvt {0.35 1 2 4 8} nnative {0.5 0.9}} {tt ss ff cold hot} 0.3}

test options-1.2 {a length restricts every selected device} -body {
    dict get [gmid::options {build/gmid -devices {nlvt plvt} -lengths 4}] selection
} -result {nlvt 4 plvt 4}

test options-2.1 {an unknown device fails} -body {
    failure {gmid::options {build/gmid -devices nokit}}
} -result {GMID DEVICE}

test options-2.2 {a length outside the native device's range fails} -body {
    failure {gmid::options {build/gmid -devices nnative -lengths 1}}
} -result {GMID USAGE}

test options-2.3 {an unknown corner fails} -body {
    failure {gmid::options {build/gmid -corners typical}}
} -result {GMID USAGE}

file delete -force $scratch
cleanupTests
