# =============================================================================
# area.test    Tests for the block's area budget
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases area]
set script  [file join $root layout area.tcl]
source $script

set scratch [exec mktemp -d -t area-test.XXXXXX]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy of a case file with every line match of the pattern replaced
proc edit {source name pattern replacement} {
    set channel [open [file join $::cases $source] r]
    set text [read $channel]
    close $channel
    if {[regsub -line -all $pattern $text $replacement text] == 0} {
        error "$pattern does not occur in $source"
    }
    return [write_text $name $text]
}

# Exit status and output of the command-line entry on the case inputs,
# with any input replaced
proc entry {args} {
    set options [dict create \
        -measurements [file join $::cases tiles.txt] \
        -sizes        [file join $::cases bandpass.sizes] \
        -schematic    [file join $::cases bandpass.sch] \
        -netlists     [file join $::cases netlist]]
    set options [dict merge $options $args]
    if {[catch {exec tclsh $::script "make area on a working tree" {*}$options 2>@1} output details]} {
        lassign [dict get $details -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "area.tcl could not be run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# Measurements with both tail arrays at the given height
proc tails_at {name height} {
    set path [edit tiles.txt $name.txt {^tile      arr_loop_tail .*$} \
        "tile      arr_loop_tail              62.000     $height"]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^tile      arr_cm_tail .*$} $text \
        "tile      arr_cm_tail                62.000     $height" text
    return [write_text $name.txt $text]
}

# Figure of one line of the report, by its leading words
proc figure {output label} {
    foreach line [split $output \n] {
        if {[regexp "^\\s*[string map {( \\( ) \\)} $label]\\s+(\[0-9\]+)\\s" $line -> value]} {
            return $value
        }
    }
    error "no line $label in the report"
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

test report-1.1 {the case inputs give a budget and exit 0} -body {
    lassign [entry] status output
    list $status [lindex [split $output \n] end]
} -result {0 {area_budget_um2 = 62867}}

test report-1.2 {every region of the plan has a row naming its tiles and the run} -body {
    lassign [entry] status output
    lmap title {{capacitor arrays of A and B} {tail arrays, gate-line diodes and switches}
            {reference and its resistors} {pairs, loads, common-mode amplifiers and followers}
            {guard rings, wiring and spacing}} {
        regexp -line "^$title +\[0-9\]+ +\[0-9\]+  .*, make area on a working tree\$" $output
    }
} -result {1 1 1 1 1}

test report-1.3 {the case total is over, with its margin} -body {
    lassign [entry] status output
    lindex [split $output \n] end-1
} -result {over: the total of 62867 um2 is 20367 um2 above the budget target of 42500 um2 (limit 50000 um2)}

test report-1.4 {the regions add up to the total within rounding} -body {
    lassign [entry] status output
    set sum 0
    foreach title {{capacitor arrays of A and B} {tail arrays, gate-line diodes and switches}
            {reference and its resistors} {pairs, loads, common-mode amplifiers and followers}
            {guard rings, wiring and spacing}} {
        incr sum [figure $output $title]
    }
    expr {abs($sum - [figure $output total]) <= 2}
} -result 1

# -----------------------------------------------------------------------------
# Target
# -----------------------------------------------------------------------------

test target-1.1 {a total one past the target is over} -body {
    area::verdict 42501
} -result {over: the total of 42501 um2 is 1 um2 above the budget target of 42500 um2 (limit 50000 um2)}

test target-1.2 {a total one below the target is within} -body {
    area::verdict 42499
} -result {within: the total of 42499 um2 is 1 um2 below the budget target of 42500 um2 (limit 50000 um2)}

test target-1.3 {a total at the target is within} -body {
    string range [area::verdict 42500] 0 5
} -result within

test target-2.1 {drawn tiles just past the target are reported as over} -body {
    lassign [entry -measurements [tails_at over 10.573]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {0 {{over: the total of 42501 um2 is 1 um2 above the budget target of 42500 um2 (limit 50000 um2)} {area_budget_um2 = 42501}}}

test target-2.2 {drawn tiles just below the target are reported as within} -body {
    lassign [entry -measurements [tails_at within 10.570]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {0 {{within: the total of 42499 um2 is 1 um2 below the budget target of 42500 um2 (limit 50000 um2)} {area_budget_um2 = 42499}}}

# -----------------------------------------------------------------------------
# Hand counts
# -----------------------------------------------------------------------------

# Two loop tails of 10 + 20 + 40 + 80 + 160 units each, at the stand-in
# tile's 62 by 40 um over its 310 units
test count-1.1 {the loop tails are their units times the tile's area a unit} -body {
    lassign [entry] status output
    set hand [expr {2 * (10 + 20 + 40 + 80 + 160) * (62.0 * 40.0 / 310)}]
    expr {abs([figure $output {loop tails}] / $hand - 1) < 0.01}
} -result 1

# Loop 2 x 310, common mode 4 x 279, loss 186, input 62, negative pair
# 31 x 15, gate-line diodes 57 + 161 and followers 2 x 30, all at 8 um2
test count-1.2 {the tail region is every unit times 8 um2} -body {
    lassign [entry] status output
    set hand [expr {(2 * 310 + 4 * 279 + 186 + 62 + 31 * 15 + 57 + 161 + 2 * 30) * 8.0}]
    expr {abs([figure $output {tail arrays, gate-line diodes and switches}] / $hand - 1) < 0.01}
} -result 1

# 32 + 32 + 6 + 6 units of node B at 90 by 82 um over the tile's 82 units
test count-1.3 {node B is its units times node A's area a unit} -body {
    lassign [entry] status output
    set hand [expr {76 * 90.0 * 82.0 / 82}]
    expr {abs([figure $output {node B}] / $hand - 1) < 0.01}
} -result 1

# 2605 um2 of reference gate over the 80 um2 of gate in 22.51 by 10.315 um
test count-1.4 {the reference devices are their gate area over the tile's density} -body {
    lassign [entry] status output
    set gate [expr {9 * 19 * 4 + 6 * 38 * 8 + 2 * 5.85 * 4 + 11.7 * 4
        + 2 * 0.42 * 1 + 0.42 * 4 + 0.42 * 0.35 + 0.42 * 1}]
    set hand [expr {$gate / (80 / (22.51 * 10.315))}]
    expr {abs([figure $output {reference devices}] / $hand - 1) < 0.01}
} -result 1

test count-1.5 {the share of rings and wiring is 29% of the device regions} -body {
    lassign [entry] status output
    set devices [expr {[figure $output total] - [figure $output {guard rings, wiring and spacing}]}]
    expr {abs([figure $output {guard rings, wiring and spacing}] / (0.29 * $devices) - 1) < 0.01}
} -result 1

# 158 units of 8 by 8 um over the stand-in dense tile's 16 units of 20 by
# 20 um in 100 by 100 um
test count-1.6 {the lever line puts the plate area at the dense tile's density} -body {
    lassign [entry] status output
    set hand [expr {158 * 64 / (16 * 400 / (100.0 * 100.0))}]
    regexp -line {^lever: at the 64% plate density of cap_dense_20u .* would take ([0-9]+) um2} $output -> figure
    expr {abs($figure / $hand - 1) < 0.01}
} -result 1

# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

test missing-1.1 {a tile without a measurement fails and is named} -body {
    lassign [entry -measurements [edit tiles.txt no_cm.txt {^tile      arr_cm_tail .*\n} ""]] status output
    list $status [string match "*tile arr_cm_tail has no measurement*" $output]
} -result {1 1}

test missing-1.2 {a missing measurements file fails and is named} -body {
    lassign [entry -measurements [file join $scratch absent.txt]] status output
    list $status [string match "*measurements */absent.txt is missing*" $output]
} -result {1 1}

test missing-1.3 {a tile without its netlist fails and is named} -body {
    file mkdir [file join $scratch netlist]
    foreach path [glob -directory [file join $cases netlist] *.spice] {
        if {[file tail $path] ne "cap_node_a.spice"} {
            file copy -force $path [file join $scratch netlist]
        }
    }
    lassign [entry -netlists [file join $scratch netlist]] status output
    list $status [string match "*tile netlist */cap_node_a.spice is missing*" $output]
} -result {1 1}

test missing-1.4 {a resistor that was not drawn fails and is named} -body {
    lassign [entry -measurements [edit tiles.txt no_r2.txt {^resistor  bp_reference/R2 .*\n} ""]] status output
    list $status [string match "*resistor bp_reference/R2 was not drawn*" $output]
} -result {1 1}

test missing-1.5 {a sizes cell without an instance in the schematic fails} -body {
    lassign [entry -schematic [edit bandpass.sch no_follower.sch {^C \{bp_follower\.sym\}.*\n} ""]] status output
    list $status [string match "*cell bp_follower of the sizes file has no instance*" $output]
} -result {1 1}

test garbled-1.1 {a garbled sizes line fails and names the line} -body {
    lassign [entry -sizes [edit bandpass.sizes garbled.sizes {^bp_tail_loop\s+MT2\s.*$} \
        "bp_tail_loop       MT2     nfet_01v8_lvt              1        2    1"]] status output
    list $status [string match "*garbled.sizes:*: 6 fields, not 7*" $output]
} -result {1 1}

test garbled-1.2 {a garbled measurement line fails} -body {
    lassign [entry -measurements [edit tiles.txt garbled.txt {^(tile      cap_node_a +90\.000) .*$} {\1 8.2e}]] status output
    list $status [string match "*garbled.txt:*: 8.2e is not a positive size in um*" $output]
} -result {1 1}

test garbled-1.3 {a tile measured twice fails} -body {
    lassign [entry -measurements [edit tiles.txt twice.txt {^(tile      cap_node_a .*)$} "\\1\n\\1"]] status output
    list $status [string match "*cap_node_a is measured twice*" $output]
} -result {1 1}

test garbled-2.1 {a device under no rule fails rather than dropping out} -body {
    set sizes [edit bandpass.sizes stray.sizes {^(bp_follower\s+MT\s.*)$} \
        "\\1\nbp_follower        XT      nfet_01v8_lvt              1        2    1    30"]
    lassign [entry -sizes $sizes] status output
    list $status [string match "*bp_follower/XT of the sizes file falls under no region*" $output]
} -result {1 1}

test garbled-2.2 {a tail unit of another size than the tile's fails} -body {
    lassign [entry -sizes [edit bandpass.sizes wide.sizes {^bp_tail_loop\s+MT0\s.*$} \
        "bp_tail_loop       MT0     nfet_01v8_lvt              2        2    1    10"]] status output
    list $status [string match "*bp_tail_loop/MT0 (2/2 um) and bp_tail_loop/MT1 (1/2 um) are not one unit*" $output]
} -result {1 1}

test garbled-2.3 {a resistor drawn at another length than the sizes file's fails} -body {
    lassign [entry -sizes [edit bandpass.sizes longer.sizes {^bp_reference\s+R1\s.*$} \
        "bp_reference       R1      res_xhigh_po_0p35       0.35    450.0    1     1"]] status output
    list $status [string match "*resistor bp_reference/R1 was drawn at 399.96 um, the sizes file gives 450.0 um*" $output]
} -result {1 1}

test garbled-2.4 {a tile without units of the budget's size fails} -body {
    set path [file join $scratch short]
    file mkdir $path
    foreach file [glob -directory [file join $cases netlist] *.spice] {
        file copy -force $file $path
    }
    set channel [open [file join $path arr_cm_tail.spice] r]
    set text [read $channel]
    close $channel
    regsub -all {w=1 l=2} $text {w=1 l=1} text
    set channel [open [file join $path arr_cm_tail.spice] w]
    puts -nonewline $channel $text
    close $channel
    lassign [entry -netlists $path] status output
    list $status [string match "*tile arr_cm_tail holds no nfet_01v8_lvt unit of 1 by 2 um*" $output]
} -result {1 1}

test garbled-2.5 {a region without devices fails rather than counting zero} -body {
    lassign [entry -sizes [edit bandpass.sizes no_caps.sizes {^bp_core\s+C[AB][1-4]\s.*\n} ""]] status output
    list $status [string match "*no device of the sizes file falls in the region capacitor arrays of A and B*" $output]
} -result {1 1}

test usage-1.1 {an unknown option fails} -body {
    lassign [entry -tiles x] status output
    list $status [string match "*unknown option -tiles*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
