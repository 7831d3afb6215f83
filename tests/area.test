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
        -netlists     [file join $::cases netlist] \
        -cells        [file join $::cases undrawn.toml]]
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

# Measurements with the loop tail tile at the given height
proc loop_at {name height} {
    return [edit tiles.txt $name.txt {^tile      arr_loop_tail .*$} \
        "tile      arr_loop_tail              62.000     $height"]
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
} -result {0 {area_budget_um2 = 41995}}

test report-1.2 {every region of the plan has a row naming its tiles and the run} -body {
    lassign [entry] status output
    lmap title {{capacitor arrays of A and B} {tail arrays, gate-line diodes and switches}
            {reference and its resistors} {pairs, loads, common-mode amplifiers and followers}
            {guard rings, wiring and spacing}} {
        regexp -line "^$title +\[0-9\]+ +\[0-9\]+  .*, make area on a working tree\$" $output
    }
} -result {1 1 1 1 1}

test report-1.3 {the case total is within, with its margin} -body {
    lassign [entry] status output
    lindex [split $output \n] end-1
} -result {within: the total of 41995 um2 is 505 um2 below the budget target of 42500 um2 (limit 50000 um2)}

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
    lassign [entry -measurements [loop_at over 27.008]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {0 {{over: the total of 42501 um2 is 1 um2 above the budget target of 42500 um2 (limit 50000 um2)} {area_budget_um2 = 42501}}}

test target-2.2 {drawn tiles just below the target are reported as within} -body {
    lassign [entry -measurements [loop_at within 27.000]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {0 {{within: the total of 42499 um2 is 1 um2 below the budget target of 42500 um2 (limit 50000 um2)} {area_budget_um2 = 42499}}}

# -----------------------------------------------------------------------------
# Hand counts
# -----------------------------------------------------------------------------

# Two loop tails of 5 + 10 + 20 + 40 + 80 units each, at the stand-in
# tile's 62 by 25 um over its 155 units
test count-1.1 {the loop tails are their units times the tile's area a unit} -body {
    lassign [entry] status output
    set hand [expr {2 * (5 + 10 + 20 + 40 + 80) * (62.0 * 25.0 / 155)}]
    expr {abs([figure $output {loop tails}] / $hand - 1) < 0.01}
} -result 1

# Main line: loops 2 x 155, loss 93, input 31 and diode 54 at 10 um2.
# Common-mode line: tails 4 x 31, followers 2 x 6 and diode 3 at 12 um2.
# Product line: 31 x 15 units and diode 77 at 5 um2, the stand-in tile's
# 50.8 by 25 um over its 254 units.
test count-1.2 {the tail region is every line's units times its tile's area a unit} -body {
    lassign [entry] status output
    set hand [expr {(2 * 155 + 93 + 31 + 54) * 10.0 + (4 * 31 + 2 * 6 + 3) * 12.0 + (31 * 15 + 77) * 5.0}]
    expr {abs([figure $output {tail arrays, gate-line diodes and switches}] / $hand - 1) < 0.01}
} -result 1

# 4 + 4 + 2 + 2 units of node B at 80 by 75 um over the tile's 12 units
test count-1.3 {node B is its units times the node tile's area a unit} -body {
    lassign [entry] status output
    set hand [expr {12 * 80.0 * 75.0 / 12}]
    expr {abs([figure $output {node B}] / $hand - 1) < 0.01}
} -result 1

# PMOS gate over the 1824 um2 of gate in 76 by 60 um
test count-1.4 {the reference PMOS is its gate area over the PMOS tile's density} -body {
    lassign [entry] status output
    set gate [expr {3 * 38 * 8 + 38 * 4 + 2 * 9.5 * 8 + 0.42 * 4 + 0.42 * 1}]
    set hand [expr {$gate / (1824 / (76 * 60.0))}]
    expr {abs([figure $output {reference PMOS}] / $hand - 1) < 0.01}
} -result 1

# NMOS gate, MD, MDX and MDC left out, over the 684 um2 of gate in 45.6 by
# 50 um
test count-1.5 {the reference NMOS is its gate area over the NMOS tile's density} -body {
    lassign [entry] status output
    set gate [expr {9 * 19 * 4 + (11.15 + 2.787 + 0.7742 + 22.3) * 4 + 3 * 0.42 * 1 + 0.42 * 0.35}]
    set hand [expr {$gate / (684 / (45.6 * 50.0))}]
    expr {abs([figure $output {reference NMOS}] / $hand - 1) < 0.01}
} -result 1

test count-1.6 {the share of rings and wiring is 29% of the device regions} -body {
    lassign [entry] status output
    set devices [expr {[figure $output total] - [figure $output {guard rings, wiring and spacing}]}]
    expr {abs([figure $output {guard rings, wiring and spacing}] / (0.29 * $devices) - 1) < 0.01}
} -result 1

# 24 units of 16 by 16 um over the stand-in dense tile's 16 units of 20 by
# 20 um in 100 by 100 um
test count-1.7 {the lever line puts the plate area at the dense tile's density} -body {
    lassign [entry] status output
    set hand [expr {24 * 256 / (16 * 400 / (100.0 * 100.0))}]
    regexp -line {^lever: at the 64% plate density of cap_dense_20u .* would take ([0-9]+) um2} $output -> figure
    expr {abs($figure / $hand - 1) < 0.01}
} -result 1

# Six units that stay on beside the loss tail's weights, at 10 um2 a unit
test count-1.8 {units that stay on in the loss tail count with its weights} -body {
    lassign [entry] - output
    set sizes [edit bandpass.sizes always_on.sizes {^(bp_tail_loss\s+MT4\s.*)$} \
        "\\1\nbp_tail_loss       MU0     nfet_01v8_lvt              2        2    1     6"]
    lassign [entry -sizes $sizes] status added
    list $status [expr {[figure $added {loss tail}] - [figure $output {loss tail}]}]
} -result {0 60}

test count-1.9 {the tails' dummies count inside the array tiles' unit area} -body {
    lassign [entry] - output
    set sizes [edit bandpass.sizes dummies.sizes {^(bp_tail_loop1\s+MT4\s.*)$} \
        "\\1\nbp_tail_loop1      MDUMMY  nfet_01v8_lvt              2        2    1    36"]
    lassign [entry -sizes $sizes] status added
    list $status [expr {[figure $added total] - [figure $output total]}] \
        [regexp -line {^    dummies +0 +36 dummies, inside the array tiles' unit area$} $added]
} -result {0 0 1}

# -----------------------------------------------------------------------------
# Rules by model
# -----------------------------------------------------------------------------

proc reference_parts {args} {
    lassign [entry {*}$args] status output
    list $status [figure $output {reference PMOS}] [figure $output {reference NMOS}]
}

# MP5 has 76 um2 of gate: 190 um2 at the PMOS tile's 40%, 253 um2 at the
# NMOS tile's 30%
test model-1.1 {a reference pfet made an nfet moves from the PMOS to the NMOS tile} -body {
    lassign [reference_parts] - pmos nmos
    set sizes [edit bandpass.sizes pfet.sizes {^bp_reference\s+MP5\s.*$} \
        "bp_reference       MP5     nfet_01v8_lvt            9.5        8    1     1"]
    lassign [reference_parts -sizes $sizes] status moved_pmos moved_nmos
    list $status [expr {abs($pmos - $moved_pmos - 190) <= 1}] [expr {abs($moved_nmos - $nmos - 253) <= 1}]
} -result {0 1 1}

# MN1 has 76 um2 of gate as well
test model-1.2 {a reference nfet made a pfet moves from the NMOS to the PMOS tile} -body {
    lassign [reference_parts] - pmos nmos
    set sizes [edit bandpass.sizes nfet.sizes {^bp_reference\s+MN1\s.*$} \
        "bp_reference       MN1     pfet_01v8_lvt             19        4    1     1"]
    lassign [reference_parts -sizes $sizes] status moved_pmos moved_nmos
    list $status [expr {abs($moved_pmos - $pmos - 190) <= 1}] [expr {abs($nmos - $moved_nmos - 253) <= 1}]
} -result {0 1 1}

test model-1.3 {a reference device of neither transistor model falls under no rule} -body {
    lassign [entry -sizes [edit bandpass.sizes capacitor.sizes {^bp_reference\s+MS2\s.*$} \
        "bp_reference       MS2     cap_mim_m3_1            0.42     0.35    1     1"]] status output
    list $status [string match "*bp_reference/MS2 (cap_mim_m3_1) of the sizes file falls under no region*" $output]
} -result {1 1}

test model-1.4 {the gate-line diodes are units of their lines, not reference gate} -body {
    lassign [entry] status output
    list [figure $output {main gate-line diode}] [figure $output {common-mode gate-line diode}] \
        [figure $output {product gate-line diode}]
} -result {540 36 385}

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
        if {[file tail $path] ne "cap_node.spice"} {
            file copy -force $path [file join $scratch netlist]
        }
    }
    lassign [entry -netlists [file join $scratch netlist]] status output
    list $status [string match "*tile netlist */cap_node.spice is missing*" $output]
} -result {1 1}

test missing-1.4 {a resistor that was not drawn fails and is named} -body {
    lassign [entry -measurements [edit tiles.txt no_r2.txt {^resistor  bp_reference/R2 .*\n} ""]] status output
    list $status [string match "*resistor bp_reference/R2 was not drawn*" $output]
} -result {1 1}

test missing-1.5 {a sizes cell without an instance in the schematic fails} -body {
    lassign [entry -schematic [edit bandpass.sch no_follower.sch {^C \{bp_follower\.sym\}.*\n} ""]] status output
    list $status [string match "*cell bp_follower of the sizes file has no instance*" $output]
} -result {1 1}

test missing-1.6 {a second loop tail without its own instance fails} -body {
    lassign [entry -schematic [edit bandpass.sch no_loop2.sch {^C \{bp_tail_loop2\.sym\}.*\n} ""]] status output
    list $status [string match "*cell bp_tail_loop2 of the sizes file has no instance*" $output]
} -result {1 1}

test garbled-1.1 {a garbled sizes line fails and names the line} -body {
    lassign [entry -sizes [edit bandpass.sizes garbled.sizes {^bp_tail_loop1\s+MT2\s.*$} \
        "bp_tail_loop1      MT2     nfet_01v8_lvt              2        2    1"]] status output
    list $status [string match "*garbled.sizes:*: 6 fields, not 7*" $output]
} -result {1 1}

test garbled-1.2 {a garbled measurement line fails} -body {
    lassign [entry -measurements [edit tiles.txt garbled.txt {^(tile      cap_node +80\.000) .*$} {\1 8.2e}]] status output
    list $status [string match "*garbled.txt:*: 8.2e is not a positive size in um*" $output]
} -result {1 1}

test garbled-1.3 {a tile measured twice fails} -body {
    lassign [entry -measurements [edit tiles.txt twice.txt {^(tile      cap_node .*)$} "\\1\n\\1"]] status output
    list $status [string match "*cap_node is measured twice*" $output]
} -result {1 1}

test garbled-2.1 {a device under no rule fails rather than dropping out} -body {
    set sizes [edit bandpass.sizes stray.sizes {^(bp_follower\s+MT\s.*)$} \
        "\\1\nbp_follower        XT      nfet_01v8_lvt              1        1    1     6"]
    lassign [entry -sizes $sizes] status output
    list $status [string match "*bp_follower/XT (nfet_01v8_lvt) of the sizes file falls under no region*" $output]
} -result {1 1}

test garbled-2.2 {a first tail unit of another size than the rest fails} -body {
    lassign [entry -sizes [edit bandpass.sizes wide.sizes {^bp_tail_loop1\s+MT0\s.*$} \
        "bp_tail_loop1      MT0     nfet_01v8_lvt              1        2    1     5"]] status output
    list $status [string match "*bp_tail_loop1/MT0 (1/2 um) and bp_tail_loop1/MT1 (2/2 um) are not one unit*" $output]
} -result {1 1}

test garbled-2.3 {a last tail unit of another size than the rest fails} -body {
    lassign [entry -sizes [edit bandpass.sizes short.sizes {^bp_tail_loop2\s+MT4\s.*$} \
        "bp_tail_loop2      MT4     nfet_01v8_lvt              2        1    1    80"]] status output
    list $status [string match "*bp_tail_loop1/MT0 (2/2 um) and bp_tail_loop2/MT4 (2/1 um) are not one unit*" $output]
} -result {1 1}

test garbled-2.4 {a gate-line diode of another size than its tile's units fails} -body {
    lassign [entry -sizes [edit bandpass.sizes diode.sizes {^bp_reference\s+MDX\s.*$} \
        "bp_reference       MDX     nfet_01v8_lvt              2        2    1    77"]] status output
    list $status [string match "*tile arr_negative_tail holds no nfet_01v8_lvt unit of 2 by 2 um*" $output]
} -result {1 1}

test garbled-2.5 {a tail unit of two fingers fails} -body {
    lassign [entry -sizes [edit bandpass.sizes fingers.sizes {^bp_tail_cm\s+MT2\s.*$} \
        "bp_tail_cm         MT2     nfet_01v8_lvt              1        1    2     4"]] status output
    list $status [string match "*bp_tail_cm/MT2 has 2 fingers, a unit has one*" $output]
} -result {1 1}

test garbled-2.6 {a resistor drawn at another length than the sizes file's fails} -body {
    lassign [entry -sizes [edit bandpass.sizes longer.sizes {^bp_reference\s+R1\s.*$} \
        "bp_reference       R1      res_xhigh_po_0p35       0.35    450.0    1     1"]] status output
    list $status [string match "*resistor bp_reference/R1 was drawn at 419.32 um, the sizes file gives 450.0 um*" $output]
} -result {1 1}

# R1 is drawn at 419.32 um, and 0.5% of the sizes file's length is allowed
# either way.
proc resistor_status {length} {
    lassign [entry -sizes [edit bandpass.sizes r1_$length.sizes {^bp_reference\s+R1\s.*$} \
        [format "bp_reference       R1      res_xhigh_po_0p35       0.35  %7s    1     1" $length]]] status
    return $status
}

test garbled-2.7 {a resistor just past 0.5% longer or shorter than drawn fails} -body {
    list [resistor_status 421.43] [resistor_status 417.22]
} -result {1 1}

test garbled-2.8 {a resistor just within 0.5% of its drawn length passes} -body {
    list [resistor_status 421.40] [resistor_status 417.24]
} -result {0 0}

test garbled-2.9 {a tile without units of the budget's size fails} -body {
    set path [file join $scratch short]
    file mkdir $path
    foreach file [glob -directory [file join $cases netlist] *.spice] {
        file copy -force $file $path
    }
    set channel [open [file join $path arr_cm_tail.spice] r]
    set text [read $channel]
    close $channel
    regsub -all {w=1 l=1} $text {w=1 l=2} text
    set channel [open [file join $path arr_cm_tail.spice] w]
    puts -nonewline $channel $text
    close $channel
    lassign [entry -netlists $path] status output
    list $status [string match "*tile arr_cm_tail holds no nfet_01v8_lvt unit of 1 by 1 um*" $output]
} -result {1 1}

test garbled-2.10 {a region without devices fails rather than counting zero} -body {
    lassign [entry -sizes [edit bandpass.sizes no_caps.sizes {^bp_core\s+C[AB][1-4]\s.*\n} ""]] status output
    list $status [string match "*no device of the sizes file falls in the region capacitor arrays of A and B*" $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# Drawn cells
# -----------------------------------------------------------------------------

# Measurements with drawn cells added, each {name width height}
proc drawn_at {name args} {
    set channel [open [file join $::cases tiles.txt] r]
    set text [read $channel]
    close $channel
    foreach cell $args {
        append text [format "cell      %-22s %10.3f %10.3f\n" {*}$cell]
    }
    return [write_text $name.txt $text]
}

proc drawn_entry {config args} {
    entry -cells [file join $::cases $config.toml] -measurements [drawn_at drawn {*}$args]
}

# The loop tail's 155 units at 10 um2 and four common-mode tails of 31
# units at 12 um2 give way to 62 by 26.5 um and four times 26 by 12.5 um.
test drawn-1.1 {a drawn cell replaces its tile estimate by its box times its instances} -body {
    lassign [entry] - output
    lassign [drawn_entry drawn {bp_tail_loop1 62 26.5} {bp_tail_cm 26 12.5}] status drawn
    set tails {tail arrays, gate-line diodes and switches}
    set hand [expr {[figure $output $tails] - 155 * 10.0 - 4 * 31 * 12.0 + 62 * 26.5 + 4 * 26 * 12.5}]
    list $status [expr {abs([figure $drawn $tails] - $hand) <= 1}] \
        [figure $drawn {bp_tail_loop1 (drawn)}] [figure $drawn {bp_tail_cm (drawn)}]
} -result {0 1 1643 1300}

test drawn-1.2 {the region rows say which cells are drawn and which tiles remain} -body {
    lassign [drawn_entry drawn {bp_tail_loop1 62 26.5} {bp_tail_cm 26 12.5}] status output
    list $status \
        [regexp -line {^tail arrays, gate-line diodes and switches +[0-9]+ +9000  drawn bp_tail_loop1, bp_tail_cm; tiles arr_loop_tail, arr_cm_tail, arr_negative_tail, make area on a working tree$} $output] \
        [regexp -line {^capacitor arrays of A and B +[0-9]+ +14000  tiles cap_node, make area on a working tree$} $output]
} -result {0 1 1}

test drawn-1.3 {drawn cells take 15% for placement and tiles 29% for rings and wiring} -body {
    lassign [drawn_entry drawn {bp_tail_loop1 62 26.5} {bp_tail_cm 26 12.5}] status output
    set drawn [expr {62 * 26.5 + 4 * 26 * 12.5}]
    set tiled [expr {[figure $output total] - [figure $output {guard rings, wiring and spacing}] - $drawn}]
    list $status [expr {abs([figure $output {placement of the drawn subcells}] - 0.15 * $drawn) <= 1}] \
        [expr {abs([figure $output {share of the device regions}] - 0.29 * $tiled) <= 1}]
} -result {0 1 1}

test drawn-1.4 {the bias line holds the drawn cells to the tail and reference budget} -body {
    lassign [drawn_entry drawn {bp_tail_loop1 62 26.5} {bp_tail_cm 26 12.5}] status output
    set rest [expr {[figure $output {tail arrays, gate-line diodes and switches}] - 2943
        + [figure $output {reference and its resistors}]}]
    regexp {^bias: the drawn bp_tail_loop1, bp_tail_cm take 2943 um2 against the 14000 um2 of the tail and reference regions, 11057 um2 below, and ([0-9]+) um2 more is still on tiles$} \
        [lindex [split $output \n] end-2] -> tiled
    list $status [expr {abs($tiled - $rest) <= 1}]
} -result {0 1}

test drawn-1.5 {the budget line stays last with cells drawn} -body {
    lassign [drawn_entry drawn {bp_tail_loop1 62 26.5} {bp_tail_cm 26 12.5}] status output
    list $status [regexp {^area_budget_um2 = [0-9]+$} [lindex [split $output \n] end]]
} -result {0 1}

test drawn-1.6 {with nothing drawn the bias line says so} -body {
    lassign [entry] status output
    list $status [lindex [split $output \n] end-2]
} -result {0 {bias: no subcell of the tail and reference regions is drawn yet (budget 14000 um2)}}

test drawn-2.1 {drawn bias cells just past the joint budget are over} -body {
    lindex [split [lindex [drawn_entry drawn_loop {bp_tail_loop1 100 140.01}] 1] \n] end-2
} -match glob -result {bias: the drawn bp_tail_loop1 take 14001 um2 against the 14000 um2 of the tail and reference regions, 1 um2 over, *}

test drawn-2.2 {drawn bias cells just below the joint budget are below} -body {
    lindex [split [lindex [drawn_entry drawn_loop {bp_tail_loop1 100 139.99}] 1] \n] end-2
} -match glob -result {bias: the drawn bp_tail_loop1 take 13999 um2 against the 14000 um2 of the tail and reference regions, 1 um2 below, *}

# The reference's own gate and resistors outweigh its three gate-line
# diodes, until the main diode takes 1000 units.
test drawn-3.1 {a drawn cell goes to the region of its larger tile estimate, either way} -body {
    lassign [drawn_entry drawn_reference {bp_reference 80 70}] status_reference reference
    set sizes [edit bandpass.sizes big_diode.sizes {^bp_reference\s+MD\s.*$} \
        "bp_reference       MD      nfet_01v8_lvt              2        2    1  1000"]
    lassign [entry -sizes $sizes -cells [file join $cases drawn_reference.toml] \
        -measurements [drawn_at drawn {bp_reference 80 70}]] status_tails tails
    list $status_reference \
        [regexp -line {^reference and its resistors +5600 +5000  drawn bp_reference, } $reference] \
        [regexp -line {^tail arrays, gate-line diodes and switches +[0-9]+ +9000  tiles } $reference] \
        $status_tails \
        [regexp -line {^tail arrays, gate-line diodes and switches +[0-9]+ +9000  drawn bp_reference; } $tails] \
        [regexp -line {^reference and its resistors +0 +5000  no tile, } $tails]
} -result {0 1 1 0 1 1}

test drawn-4.1 {a cell listed as drawn without a measurement fails, with no fallback to tiles} -body {
    lassign [drawn_entry drawn {bp_tail_loop1 62 26.5}] status output
    list $status [string match "*cell bp_tail_cm is listed as drawn in */drawn.toml but has no measurement*" $output]
} -result {1 1}

test drawn-4.2 {a measured cell that is not listed as drawn fails} -body {
    lassign [drawn_entry drawn_loop {bp_tail_loop1 62 26.5} {bp_tail_cm 26 12.5}] status output
    list $status [string match "*cell bp_tail_cm is measured but not listed as drawn*" $output]
} -result {1 1}

test drawn-4.3 {a garbled cell measurement fails} -body {
    lassign [drawn_entry drawn_loop {bp_tail_loop1 62 -26.5}] status output
    list $status [string match "*drawn.txt:*: -26.5* is not a positive size in um*" $output]
} -result {1 1}

test drawn-4.4 {a cell measurement of three fields fails} -body {
    set path [edit tiles.txt short.txt {^(tile      cap_node .*)$} "\\1\ncell      bp_tail_loop1   62.0"]
    lassign [entry -cells [file join $cases drawn_loop.toml] -measurements $path] status output
    list $status [string match "*short.txt:*: cell line of 3 fields*" $output]
} -result {1 1}

test drawn-4.5 {a garbled configuration of drawn cells fails} -body {
    lassign [drawn_entry drawn_garbled {bp_tail_loop1 62 26.5}] status output
    list $status [string match "*drawn_garbled.toml: cell * has no layout*" $output]
} -result {1 1}

test drawn-4.6 {a missing configuration of drawn cells fails} -body {
    lassign [entry -cells [file join $cases absent.toml]] status output
    list $status [string match "*configuration */absent.toml is missing*" $output]
} -result {1 1}

test drawn-4.7 {a drawn cell that the sizes file does not hold fails} -body {
    lassign [drawn_entry drawn_stray {bp_spare 10 10}] status output
    list $status [string match "*drawn cell bp_spare has no device in the sizes file*" $output]
} -result {1 1}

test tiles-1.1 {every tile of the rules is a sweep cell} -body {
    source [file join $root layout sweep.tcl]
    set cells [lmap {cell generator params} $sweep {set cell}]
    set strays {}
    foreach tile [area::tiles] {
        if {$tile ni $cells} {
            lappend strays $tile
        }
    }
    list [llength [area::tiles]] $strays
} -result {10 {}}

test usage-1.1 {an unknown option fails} -body {
    lassign [entry -tiles x] status output
    list $status [string match "*unknown option -tiles*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
