# =============================================================================
# merge.test    Tests for the finger merge of extracted netlists
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases merge]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Merges INPUT into OUTPUT; returns {exit-code output}.
proc run_merge {args} {
    set code [catch {exec tclsh [file join $::root layout merge.tcl] {*}$args 2>@1} output options]
    if {$code} {
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Merges a case into a scratch folder; returns {exit-code output text}.
proc merge_case {name} {
    set output [file join [makeDirectory merged] $name.spice]
    file delete -force $output
    lassign [run_merge [file join $::cases $name.spice] $output] status message
    set text [expr {[file exists $output] ? [read_text $output] : ""}]
    return [list $status $message $text]
}

# Transistors of a netlist, each {name nets model params}
proc transistors {text} {
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![string match *fet_* [lindex $words 5]]} {
            continue
        }
        set params [dict create]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set params $key $value
        }
        lappend result [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $params]
    }
    return $result
}

# Count of each group, keyed by nets, model, w and l, in sorted order
proc counts {text} {
    set result {}
    foreach device [transistors $text] {
        lassign $device name nets model params
        lappend result [list $nets $model [dict get $params w] [dict get $params l] \
            [dict get $params m] [dict get $params mult]]
    }
    return [lsort $result]
}

proc total {text} {
    set sum 0
    foreach device [transistors $text] {
        incr sum [dict get [lindex $device 3] m]
    }
    return $sum
}

# Junction terms of a merged device keyed by the net each side is on
proc sides {device} {
    lassign $device name nets model params
    lassign $nets drain gate source
    dict create \
        a$drain [dict get $params ad] p$drain [dict get $params pd] \
        a$source [dict get $params as] p$source [dict get $params ps]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

# -----------------------------------------------------------------------------
# Grouping
# -----------------------------------------------------------------------------

test merge-1.1 {fingers that differ in one net stay apart} -body {
    lassign [merge_case nets] status message text
    list $status [counts $text]
} -cleanup {
    removeDirectory merged
} -result [list 0 [lsort [lmap nets {{d g s b} {x g s b} {d x s b} {d g x b} {d g s x}} {
    list $nets sky130_fd_pr__nfet_01v8_lvt 2 2 2 2
}]]]

test merge-1.2 {fingers that differ in w, in l or in model stay apart} -body {
    lassign [merge_case sizes] status message text
    list $status [counts $text]
} -cleanup {
    removeDirectory merged
} -result [list 0 [lsort {
    {{d g s b} sky130_fd_pr__nfet_01v8_lvt 2 2 2 2}
    {{d g s b} sky130_fd_pr__nfet_01v8_lvt 2.01 2 2 2}
    {{d g s b} sky130_fd_pr__nfet_01v8_lvt 2 2.01 2 2}
    {{d g s b} sky130_fd_pr__pfet_01v8_lvt 2 2 2 2}
}]]

# -----------------------------------------------------------------------------
# Counts
# -----------------------------------------------------------------------------

test merge-2.1 {the counts of each group and of the whole netlist add up} -body {
    lassign [merge_case counts] status message text
    set input [llength [transistors [read_text [file join $cases counts.spice]]]]
    list $status [counts $text] $input [total $text]
} -cleanup {
    removeDirectory merged
} -result [list 0 [lsort {
    {{out ref vss vss} sky130_fd_pr__nfet_01v8_lvt 1 2 3 3}
    {{ref ref vss vss} sky130_fd_pr__nfet_01v8_lvt 1 2 2 2}
    {{vss vss vss vss} sky130_fd_pr__nfet_01v8_lvt 1 2 1 1}
}] 6 6]

test merge-2.2 {the counts do not depend on the order of the fingers} -body {
    lassign [merge_case counts] status message text_forward
    lassign [merge_case counts_reversed] status message text_reversed
    list [expr {[counts $text_forward] eq [counts $text_reversed]}] [total $text_reversed]
} -cleanup {
    removeDirectory merged
} -result {1 6}

test merge-2.3 {each group is written where its first finger stood} -body {
    lassign [merge_case counts] status message text
    lmap device [transistors $text] {lindex $device 0}
} -cleanup {
    removeDirectory merged
} -result {X0 X1 X2}

# -----------------------------------------------------------------------------
# Junction terms
# -----------------------------------------------------------------------------

# Hand count over the four fingers of means.spice
set means {
    ad 0.6525
    pd 4.935
    as 9.60625
    ps 75.7475
}

test merge-3.1 {ad, pd, as and ps are the means of the fingers} -body {
    lassign [merge_case means] status message text
    set device [lindex [transistors $text] 0]
    set params [lindex $device 3]
    list $status [llength [transistors $text]] \
        [lmap {key value} $means {near [dict get $params $key] $value}] \
        [dict get $params w] [dict get $params l] [dict get $params m] [dict get $params mult]
} -cleanup {
    removeDirectory merged
} -result {0 1 {1 1 1 1} 2 2 4 4}

test merge-3.2 {the means do not depend on the order of the fingers} -body {
    lassign [merge_case means_reversed] status message text
    set params [lindex [transistors $text] 0 3]
    list $status [lmap {key value} $means {near [dict get $params $key] $value}] [dict get $params m]
} -cleanup {
    removeDirectory merged
} -result {0 {1 1 1 1} 4}

# -----------------------------------------------------------------------------
# Lines that pass
# -----------------------------------------------------------------------------

test merge-4.1 {MIM devices, capacitors, a resistor and continued lines pass unchanged} -body {
    lassign [merge_case passed] status message text
    set input [split [read_text [file join $cases passed.spice]] \n]
    set fingers [lsearch -all -regexp $input {^X[34] }]
    set kept [lreplace $input [lindex $fingers 0] [expr {[lindex $fingers 1] + 2}]]
    set output [split $text \n]
    set written [lsearch -all -inline -not -regexp [lrange $output 1 end] {^X3 }]
    list $status [expr {$written eq $kept}] [counts $text] \
        [llength [lsearch -all $output {X[12] top bottom sky130_fd_pr__cap_mim_m3_1 l=8 w=8}]]
} -cleanup {
    removeDirectory merged
} -result {0 1 {{{d vss vss vss} sky130_fd_pr__nfet_01v8_lvt 2 2 2 2}} 2}

test merge-4.2 {the title line names the input} -body {
    lassign [merge_case counts] status message text
    string match "\\* merged by layout/merge.tcl from */counts.spice" [lindex [split $text \n] 0]
} -cleanup {
    removeDirectory merged
} -result 1

# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

test merge-5.1 {every garbled netlist fails with its line and writes nothing} -body {
    lmap path [lsort [glob -directory $cases garbled_*.spice]] {
        set name [file rootname [file tail $path]]
        lassign [merge_case $name] status message text
        list $name $status [string match "merge.tcl: *$name.spice: *" $message] \
            [file exists [file join [temporaryDirectory] merged $name.spice]]
    }
} -cleanup {
    removeDirectory merged
} -result [lmap name {
    garbled_capacitor garbled_continuation garbled_ends garbled_exchanged garbled_extra
    garbled_line garbled_missing garbled_nets garbled_parameter garbled_value
} {list $name 1 1 0}]

test merge-5.2 {a garbled line is named by its number} -body {
    lassign [merge_case garbled_nets] status message text
    list $status $message
} -cleanup {
    removeDirectory merged
} -result [list 1 "merge.tcl: [file join $cases garbled_nets.spice]: line 7: transistor X1 has 3 nets, not d g s b"]

test merge-5.3 {a failed merge leaves an earlier output as it was} -setup {
    set output [file join [makeDirectory merged] kept.spice]
    makeFile "earlier\n" kept.spice [file dirname $output]
} -body {
    lassign [run_merge [file join $cases garbled_value.spice] $output] status message
    list $status [read_text $output] [glob -nocomplain -directory [file dirname $output] *.partial]
} -cleanup {
    removeDirectory merged
} -result [list 1 "earlier\n" {}]

test merge-5.4 {a missing input fails and writes nothing} -setup {
    set output [file join [makeDirectory merged] missing.spice]
} -body {
    lassign [run_merge [file join $cases no_such_netlist.spice] $output] status message
    list $status [string match "merge.tcl: *no_such_netlist.spice: *" $message] [file exists $output]
} -cleanup {
    removeDirectory merged
} -result {1 1 0}

test merge-5.5 {a wrong argument count is refused} -body {
    list [lindex [run_merge] 0] [lindex [run_merge [file join $cases counts.spice]] 0]
} -result {2 2}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# The separate fingers of a case and their merged device, side by side at
# one bias, with a small signal on the out net to see the junction charge.
# Returns {exit-code current-drawn same-current same-charge}.
proc compare_in_ngspice {name folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit cannot be read"
    }
    lassign [merge_case $name] status message merged
    set separate [read_text [file join $::cases $name.spice]]
    regsub ".subckt $name " $merged {.subckt merged } merged
    regsub ".ends $name" $merged {.ends merged} merged
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel "* merged and separate fingers"
    puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".option scale=1e-6"
    puts $channel $separate
    puts $channel $merged
    puts $channel "Vref ref 0 0.6"
    puts $channel "Va a 0 0.5 ac 1"
    puts $channel "Vb b 0 0.5 ac 1"
    puts $channel "Xa a ref 0 $name"
    puts $channel "Xb b ref 0 merged"
    puts $channel ".control"
    puts $channel "op"
    puts $channel "print i(Va) i(Vb)"
    puts $channel "ac lin 1 1g 1g"
    puts $channel "print imag(i(Va)) imag(i(Vb))"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    foreach name {i_a i_b c_a c_b} pattern {
        {\ni\(va\) = (\S+)} {\ni\(vb\) = (\S+)} {\nimag\(i\(va\)\) = (\S+)} {\nimag\(i\(vb\)\) = (\S+)}
    } {
        if {![regexp $pattern $log -> $name]} {
            error "ngspice printed no $name:\n$log"
        }
    }
    list $status [expr {$i_a < 0}] \
        [expr {abs($i_b / $i_a - 1) < 1e-6}] [expr {abs($c_b / $c_a - 1) < 1e-6}]
}

test merge-6.1 {the merged device draws the current and charge of its fingers in ngspice} -body {
    compare_in_ngspice means [makeDirectory simulated]
} -cleanup {
    removeDirectory merged
    removeDirectory simulated
} -result {0 1 1 1}

test merge-6.2 {exchanged fingers merged draw the current and charge of the separate ones} -body {
    compare_in_ngspice exchanged [makeDirectory simulated]
} -cleanup {
    removeDirectory merged
    removeDirectory simulated
} -result {0 1 1 1}

# -----------------------------------------------------------------------------
# Exchanged fingers
# -----------------------------------------------------------------------------

# Hand count over X0 to X3 of exchanged.spice, with ad, pd on out and as,
# ps on vss. Without the exchange the means would be 0.5075, 4.0075,
# 0.90625 and 6.83.
set exchanged {
    ad 0.7975
    pd 6.08
    as 0.61625
    ps 4.7575
}

test merge-7.1 {fingers with drain and source exchanged join one group} -body {
    lassign [merge_case exchanged] status message text
    list $status [counts $text]
} -cleanup {
    removeDirectory merged
} -result [list 0 [lsort {
    {{out ref vss vss} sky130_fd_pr__nfet_01v8_lvt 2 2 4 4}
    {{ref out vss vss} sky130_fd_pr__nfet_01v8_lvt 2 2 1 1}
    {{vss ref out out} sky130_fd_pr__nfet_01v8_lvt 2 2 1 1}
}]]

test merge-7.2 {the exchanged fingers' ad and as, pd and ps are exchanged before the means} -body {
    lassign [merge_case exchanged] status message text
    set device [lindex [transistors $text] 0]
    set params [lindex $device 3]
    list $status [lindex $device 0] [lindex $device 1] \
        [lmap {key value} $exchanged {near [dict get $params $key] $value}]
} -cleanup {
    removeDirectory merged
} -result {0 X0 {out ref vss vss} {1 1 1 1}}

test merge-7.3 {with an exchanged finger first, the group takes its nets and the same sides} -body {
    lassign [merge_case exchanged] status message forward
    lassign [merge_case exchanged_reversed] status message reversed
    set forward [lindex [transistors $forward] 0]
    set reversed [lsearch -inline -index 0 [transistors $reversed] X3]
    set same {}
    dict for {key value} [sides $forward] {
        lappend same [near [dict get [sides $reversed] $key] $value]
    }
    list $status [lindex $reversed 1] [dict get [lindex $reversed 3] m] $same
} -cleanup {
    removeDirectory merged
} -result {0 {vss ref out vss} 4 {1 1 1 1}}

test merge-7.4 {the counts of the exchanged case do not depend on the order of the fingers} -body {
    lassign [merge_case exchanged] status message forward
    lassign [merge_case exchanged_reversed] status message reversed
    list [lsort [lmap device [transistors $forward] {dict get [lindex $device 3] m}]] \
        [lsort [lmap device [transistors $reversed] {dict get [lindex $device 3] m}]] [total $reversed]
} -cleanup {
    removeDirectory merged
} -result {{1 1 4} {1 1 4} 6}

cleanupTests
