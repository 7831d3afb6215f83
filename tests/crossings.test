# =============================================================================
# crossings.test    Tests for the crossing study's writer and lines bench
# =============================================================================

# The fixture run/ holds the outputs of one run of 'make crossings', a file
# a corner, and mismatch.txt, the mismatch run of a later one. The lines bench runs on a stand-in filter whose line, tail and
# reference voltages are set by parameters.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases crossings]
set writer  [file join $root doc crossings.tcl]
set corners {ss_cold ff_hot ss_rc_low ff_rc_high}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the writer on a copy of the fixture after the edits, {corner script}
# pairs run on that corner's output; returns {status output}.
proc write_tables {{edits {}}} {
    global fixture writer corners
    set folder [exec mktemp -d -t crossings-test.XXXXXX]
    try {
        foreach corner [concat $corners mismatch] {
            file copy [file join $fixture run $corner.txt] $folder
        }
        foreach {corner script} $edits {
            apply [list {path} $script] [file join $folder $corner.txt]
        }
        set status [catch {exec tclsh $writer "fixture run" $folder {*}$corners 2>@1} output]
        return [list $status $output]
    } finally {
        file delete -force $folder
    }
}

# Sets one printed figure of a corner's output, or removes it when the value
# is empty.
proc set_figure {path name value} {
    set text [read_text $path]
    if {$value eq ""} {
        set count [regsub "(, )?\\m$name=\[^,\\n\]*" $text "" text]
    } else {
        set count [regsub "\\m$name=\[^,\\n\]*" $text "$name=$value" text]
    }
    if {$count != 1} {
        error "$name is printed $count times in $path"
    }
    write_text $path $text
}

# Rows of every table of the output as dictionaries of header to cell; the
# columns are found from the rule under the header.
proc tables {text} {
    set lines [split $text \n]
    set result {}
    set index 0
    while {$index < [llength $lines] - 2} {
        set rule [lindex $lines $index]
        if {![regexp {^=+( +=+)*$} $rule] || [lindex $lines [expr {$index + 2}]] ne $rule} {
            incr index
            continue
        }
        set spans [regexp -all -inline -indices {=+} $rule]
        set headers [lmap span $spans {string trim [string range [lindex $lines [expr {$index + 1}]] {*}$span]}]
        incr index 3
        while {$index < [llength $lines] && [lindex $lines $index] ne $rule} {
            set line [lindex $lines $index]
            set row [dict create]
            foreach header $headers span $spans next [lrange $spans 1 end] {
                set last [expr {$next eq "" ? "end" : [lindex $next 0] - 1}]
                dict set row $header [string trim [string range $line [lindex $span 0] $last]]
            }
            lappend result $row
            incr index
        }
        incr index
    }
    return $result
}

# Cell of the row table under a corner
proc cell {text name corner} {
    foreach row [tables $text] {
        if {[dict exists $row Row] && [dict get $row Row] eq $name} {
            return [dict get $row $corner]
        }
    }
    return "no row"
}

proc summary {text} {
    regexp -inline -line {^crossings: .*$} $text
}

# The one row of the mismatch table
proc mismatch_row {text} {
    foreach row [tables $text] {
        if {[dict exists $row "Mean/sigma"]} {
            return $row
        }
    }
    return "no row"
}

# Replaces the line of the output that matches PATTERN
proc edit_line {path pattern replacement} {
    set text [read_text $path]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "$pattern matches no line once in $path"
    }
    write_text $path $text
}

# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

test crossings-1.1 {the fixture run is read whole and every figure is met} -body {
    lassign [write_tables] status text
    list $status [summary $text]
} -result {0 {{crossings: 32 met, 0 missed, 0 missing, mismatch 30 of 30 stable}}}

test crossings-1.2 {the first lines name the generator and the run} -body {
    lassign [write_tables] status text
    lindex [split $text \n] 0
} -result {.. Written by doc/crossings.tcl from the run: fixture run.}

test crossings-1.3 {f0 at code 31 just under the min of f0_high is a miss} -body {
    lassign [write_tables {ss_cold {set_figure $path f0_highest_hz 7999.9}}] status text
    list $status [cell $text f0_high ss_cold]
} -result {1 {7999.9 miss}}

test crossings-1.4 {f0 at code 31 just over the min of f0_high is met} -body {
    lassign [write_tables {ss_cold {set_figure $path f0_highest_hz 8000.1}}] status text
    list $status [cell $text f0_high ss_cold]
} -result {0 8000.1}

test crossings-1.5 {q_step just over its max is a miss} -body {
    lassign [write_tables {ff_hot {set_figure $path q_step 1.3001}}] status text
    list $status [cell $text q_step ff_hot]
} -result {1 {1.3001 miss}}

test crossings-1.6 {q_step just under its max is met} -body {
    lassign [write_tables {ff_hot {set_figure $path q_step 1.2999}}] status text
    list $status [cell $text q_step ff_hot]
} -result {0 1.2999}

test crossings-1.7 {a growth that meets its lone max only by being negative is a miss} -body {
    lassign [write_tables {ss_rc_low {set_figure $path growth -1}}] status text
    list $status [cell $text stable ss_rc_low]
} -result {1 {-1 miss}}

# -----------------------------------------------------------------------------
# Missing and garbled outputs
# -----------------------------------------------------------------------------

test crossings-2.1 {a missing corner output reads missing in every row} -body {
    lassign [write_tables {ff_hot {file delete $path}}] status text
    set columns [lmap name {f0_low f0_high q_low q_high q_step stable cm_quiet tail_headroom} {
        cell $text $name ff_hot
    }]
    list $status [lsort -unique $columns] [summary $text]
} -result {1 missing {{crossings: 24 met, 0 missed, 30 missing, mismatch 30 of 30 stable}}}

test crossings-2.2 {a garbled figure reads missing} -body {
    lassign [write_tables {ss_rc_low {set_figure $path f0_lowest_hz 5.2.4}}] status text
    list $status [cell $text f0_low ss_rc_low]
} -result {1 missing}

test crossings-2.3 {a figure that was not printed reads missing} -body {
    lassign [write_tables {ff_rc_high {set_figure $path cm_ripple ""}}] status text
    list $status [cell $text cm_quiet ff_rc_high]
} -result {1 missing}

test crossings-2.4 {a figure printed as none reads missing} -body {
    lassign [write_tables {ss_cold {set_figure $path q_highest none}}] status text
    list $status [cell $text q_high ss_cold]
} -result {1 missing}

test crossings-2.5 {a bench run that failed leaves its figures missing} -body {
    lassign [write_tables {ss_cold {
        set text [read_text $path]
        regsub -line {^ringdown ss_cold: .*$} $text \
            "ringdown ss_cold: ngspice error: timestep too small; see run.log" text
        write_text $path $text
    }}] status text
    list $status [cell $text stable ss_cold] [string match "*ringdown failed*" $text]
} -result {1 missing 1}

test crossings-2.6 {a corner's output that holds another corner's run reads missing} -body {
    lassign [write_tables {ss_cold {
        set text [read_text $path]
        regsub -all -line {^(tune|ringdown|lines) ss_cold:} $text {\1 ff_hot:} text
        write_text $path $text
    }}] status text
    list $status [cell $text f0_low ss_cold] [string match "*tune ran at ff_hot, not at ss_cold*" $text]
} -result {1 missing 1}

test crossings-2.7 {a lines figure that was not printed is counted missing} -body {
    lassign [write_tables {ff_hot {set_figure $path load_vsd_f1_q15 ""}}] status text
    list $status [summary $text]
} -result {1 {{crossings: 32 met, 0 missed, 1 missing, mismatch 30 of 30 stable}}}

test crossings-2.8 {a corner that the configuration does not hold stops the writer} -body {
    set status [catch {exec tclsh $writer "fixture run" [file join $fixture run] nokit_corner 2>@1} output]
    list $status [string match "*has no corner nokit_corner*" $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# Figures stay with their corners
# -----------------------------------------------------------------------------

test crossings-3.1 {unequal f0 at code 1, the lower one at the first corner} -body {
    lassign [write_tables {
        ss_cold {set_figure $path f0_lowest_hz 411.5}
        ff_hot  {set_figure $path f0_lowest_hz 733.25}
    }] status text
    list $status [lmap corner {ss_cold ff_hot} {cell $text f0_low $corner}]
} -result {0 {411.5 733.25}}

test crossings-3.2 {unequal f0 at code 1, the lower one at the second corner} -body {
    lassign [write_tables {
        ss_cold {set_figure $path f0_lowest_hz 733.25}
        ff_hot  {set_figure $path f0_lowest_hz 411.5}
    }] status text
    list $status [lmap corner {ss_cold ff_hot} {cell $text f0_low $corner}]
} -result {0 {733.25 411.5}}

test crossings-3.3 {a miss at one corner marks that corner only, in both orders} -body {
    lassign [write_tables {ss_rc_low {set_figure $path cm_ripple 0.0011}}] status first
    lassign [write_tables {ff_rc_high {set_figure $path cm_ripple 0.0011}}] status second
    list [lmap corner {ss_rc_low ff_rc_high} {cell $first cm_quiet $corner}] \
        [lmap corner {ss_rc_low ff_rc_high} {cell $second cm_quiet $corner}]
} -result {{{0.0011 miss} 1.5408e-09} {1.3886e-09 {0.0011 miss}}}

test crossings-3.4 {lines figures stay with their corner and codes} -body {
    lassign [write_tables {
        ss_cold {set_figure $path tail_vds_f31_q15 0.111}
        ff_hot  {set_figure $path tail_vds_f31_q15 0.222}
    }] status text
    set found {}
    foreach row [tables $text] {
        if {[dict exists $row "Tail VDS"] && [dict get $row "f0 code"] == 31 && [dict get $row "Q code"] == 15} {
            lappend found [dict get $row Corner] [dict get $row "Tail VDS"]
        }
    }
    list $status $found
} -result {0 {ss_cold 111 ff_hot 222 ss_rc_low 183.5 ff_rc_high 194}}

# -----------------------------------------------------------------------------
# Mismatch run
# -----------------------------------------------------------------------------

test crossings-4.1 {the fixture's mismatch run is read with signoff's verdict} -body {
    lassign [write_tables] status text
    set row [mismatch_row $text]
    list $status [dict get $row Corner] [dict get $row Samples] [dict get $row Stable] [dict get $row Verdict]
} -result {0 ff_hot 30 30 met}

test crossings-4.2 {one unstable sample of 30 fails the study} -body {
    lassign [write_tables {mismatch {
        edit_line $path {^row stable_mc, .*$} \
            "row stable_mc, missed on the schematic: 0.9666667 (at least 1) at ff_hot, mean of 30 samples"
    }}] status text
    set row [mismatch_row $text]
    list $status [dict get $row Stable] [dict get $row Verdict]
} -result {1 29 missed}

test crossings-4.3 {a missing mismatch output fails the study} -body {
    lassign [write_tables {mismatch {file delete $path}}] status text
    set row [mismatch_row $text]
    list $status [dict get $row Stable] [dict get $row Verdict] [string match "*mismatch.txt is missing*" $text]
} -result {1 missing missing 1}

test crossings-4.4 {a garbled share of stable samples fails the study} -body {
    lassign [write_tables {mismatch {
        edit_line $path {^row stable_mc, .*$} \
            "row stable_mc, met on the schematic: 1.0.0 (at least 1) at ff_hot, mean of 30 samples"
    }}] status text
    list $status [dict get [mismatch_row $text] Stable]
} -result {1 missing}

test crossings-4.5 {a mismatch row run at another corner fails the study} -body {
    lassign [write_tables {mismatch {
        edit_line $path {^row stable_mc, .*$} \
            "row stable_mc, met on the schematic: 1 (at least 1) at ss_cold, mean of 30 samples"
    }}] status text
    list $status [dict get [mismatch_row $text] Stable] [string match "*stable_mc was read as 1 at ss_cold*" $text]
} -result {1 missing 1}

test crossings-4.6 {fewer samples than the configuration asks fail the study} -body {
    lassign [write_tables {mismatch {
        edit_line $path {^row stable_mc, .*$} \
            "row stable_mc, met on the schematic: 1 (at least 1) at ff_hot, mean of 29 samples"
    }}] status text
    list $status [dict get [mismatch_row $text] Stable]
} -result {1 missing}

test crossings-4.7 {a missing damping_mc row fails the study} -body {
    lassign [write_tables {mismatch {edit_line $path {^row damping_mc, .*\n} ""}}] status text
    list $status [dict get [mismatch_row $text] Mean]
} -result {1 missing}

test crossings-4.8 {mean over sigma against a hand division, 0.1 / 0.02 = 5} -body {
    lassign [write_tables {mismatch {
        edit_line $path {^row damping_mc, .*$} \
            "row damping_mc, met on the schematic: 0.1 (at least 0) at ff_hot, mean of 30 samples"
        set text [read_text $path]
        regsub {damping_least=[^,]*\)} $text {damping_least=0.04..0.16(sigma 0.02)} text
        write_text $path $text
    }}] status text
    set row [mismatch_row $text]
    list $status [dict get $row "Least damping"] [dict get $row Mean] [dict get $row Sigma] [dict get $row Mean/sigma]
} -result {0 0.04 0.1 0.02 5}

test crossings-4.9 {a negative least damping is printed with its sign} -body {
    lassign [write_tables {mismatch {
        edit_line $path {^row stable_mc, .*$} \
            "row stable_mc, missed on the schematic: 0.9666667 (at least 1) at ff_hot, mean of 30 samples"
        set text [read_text $path]
        regsub {damping_least=[^,]*\)} $text {damping_least=-0.025927..0.065962(sigma 0.018)} text
        write_text $path $text
    }}] status text
    list $status [dict get [mismatch_row $text] "Least damping"]
} -result {1 -0.02593}

# -----------------------------------------------------------------------------
# Lines bench on the stand-in
# -----------------------------------------------------------------------------

set scratch    [exec mktemp -d -t crossings-lines.XXXXXX]
set time_limit 60

# Lines of the lines testbench before its first subcircuit, title kept
proc top_level {} {
    set path [file join $::root build bench lines.spice]
    if {![file exists $path]} {
        error "$path is missing, run make build/bench/lines.spice"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match {\* expanding*} $line]} {
            break
        }
        lappend lines $line
    }
    return [join $lines \n]
}

set standin [dict create \
    cm_level 0.5 cm_a 0.004 cm_a_q -0.012 cm_b -0.006 split_a 0.02 split_b 0.035 \
    tail1_base 0.25 tail2_base 0.3 tail_step -0.02 tail_off 0.01 \
    ref_k 0.45 ref_n1 0.3 ref_gate 0.25 ref_gatex 0.2]

# Runs the lines testbench from the project root on the stand-in at a
# temperature; returns the printed figures, or an error with the output.
set lines_runs [dict create]
proc lines_run {name temperature {changes {}}} {
    global root scratch time_limit standin fixture lines_runs
    if {[dict exists $lines_runs $name]} {
        return [dict get $lines_runs $name]
    }
    set deck [list [top_level] ".temp $temperature" ".param vdd=1.0"]
    dict for {parameter value} [dict merge $standin $changes] {
        lappend deck ".param $parameter=$value"
    }
    lappend deck [read_text [file join $fixture lines_bandpass.spice]] .end
    set path [file join $scratch $name.spice]
    write_text $path [join $deck \n]\n

    set here [pwd]
    cd $root
    try {
        set code [catch {exec timeout --kill-after=10 $time_limit ngspice -b $path 2>@1} output]
    } finally {
        cd $here
    }
    if {$code != 0 || [regexp -line {^\s*(Error|error:)} $output]} {
        error "ngspice failed on $name: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    dict set lines_runs $name $figures
    return $figures
}

# Figures off their expected values by more than 1e-6 V, or absent
proc mismatches {figures expected} {
    set result {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend result "$name absent"
        } elseif {abs([dict get $figures $name] - $value) > 1e-6 * max(1.0, abs($value))} {
            lappend result "$name [dict get $figures $name] against $value"
        }
    }
    return $result
}

proc ut {temperature} {
    expr {8.617333e-5 * ($temperature + 273.15)}
}

test lines-1.1 {every figure that the writer reads is printed} -body {
    set figures [lines_run hot 85]
    set absent {}
    foreach point {f1_q15 f1_q0 f31_q15 f31_q0} {
        foreach name {cm_a cm_b load_vsd tail_vds tail_ut} {
            if {![dict exists $figures ${name}_$point]} {
                lappend absent ${name}_$point
            }
        }
    }
    foreach name {temperature ut cm_offset load_vsd tail_vds tail_headroom ref_vds ref_headroom} {
        if {![dict exists $figures $name]} {
            lappend absent $name
        }
    }
    set absent
} -result {}

test lines-1.2 {UT follows the simulator's temperature} -body {
    concat [mismatches [lines_run hot 85] [dict create temperature 85 ut [ut 85]]] \
        [mismatches [lines_run cold -40] [dict create temperature -40 ut [ut -40]]]
} -result {}

test lines-1.3 {line common mode of A and B against vcm at each pair of codes} -body {
    mismatches [lines_run hot 85] {
        cm_a_f1_q15 -0.008 cm_a_f1_q0 0.004 cm_a_f31_q15 -0.008 cm_a_f31_q0 0.004
        cm_b_f1_q15 -0.006 cm_b_f31_q0 -0.006 cm_offset -0.008
    }
} -result {}

test lines-1.4 {the largest common-mode offset is kept whichever node has it} -body {
    mismatches [lines_run cold_b -40 {cm_b -0.010}] {cm_offset -0.010}
} -result {}

test lines-1.5 {least load VSD, on the B lines} -body {
    mismatches [lines_run hot 85] {load_vsd_f1_q15 0.471 load_vsd_f31_q0 0.471 load_vsd 0.471}
} -result {}

test lines-1.6 {least load VSD, on the A lines} -body {
    mismatches [lines_run cold_a -40 {cm_b -0.010 split_b 0.005}] {
        load_vsd_f1_q15 0.488 load_vsd_f1_q0 0.476 load_vsd 0.476
    }
} -result {}

# At f0 code 1 only weight 0 is on, and the off weights' drains at 10 mV
# must be passed over.
test lines-1.7 {least VDS of the loop-tail weights that are on, tail 1 lower} -body {
    mismatches [lines_run hot 85] [dict create \
        tail_vds_f1_q15 0.25 tail_vds_f31_q15 0.17 tail_vds 0.17 \
        tail_ut_f1_q15 [expr {0.25 / [ut 85]}] tail_headroom [expr {0.17 / [ut 85]}]]
} -result {}

test lines-1.8 {least VDS of the loop-tail weights that are on, tail 2 lower} -body {
    mismatches [lines_run swapped 85 {tail1_base 0.3 tail2_base 0.25}] [dict create \
        tail_vds_f1_q0 0.25 tail_vds_f31_q0 0.17 tail_vds 0.17]
} -result {}

test lines-1.9 {least reference VDS, on the K device} -body {
    mismatches [lines_run hot 85] [dict create ref_vds 0.45 ref_headroom [expr {0.45 / [ut 85]}]]
} -result {}

test lines-1.10 {least reference VDS, on a PMOS mirror output} -body {
    mismatches [lines_run mirror 85 {ref_k 0.6 ref_n1 0.62}] {ref_vds 0.38}
} -result {}

file delete -force $scratch
cleanupTests
