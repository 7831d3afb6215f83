# =============================================================================
# bandpass_datasheet.test    Tests for the band-pass datasheet table writer
# =============================================================================

# The fixture holds the values, report and printed figures of one sign-off
# run of signoff/bandpass.toml, with the bench logs cut to the figures that
# the writer reads and kept as run.txt (command.txt for cmloop), and the
# figures of the bias testbench run beside it.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases bandpass_datasheet]
set writer  [file join $root doc bandpass_datasheet.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Runs the writer in a copy of the fixture and of the configuration after
# the edits, {relative-path script} pairs; returns {status output}.
proc write_tables {{edits {}}} {
    global fixture writer root
    set folder [exec mktemp -d]
    try {
        file copy [file join $fixture run] $folder
        file mkdir [file join $folder signoff] [file join $folder build bias]
        foreach name {bandpass.limits.toml bandpass.toml} {
            file copy [file join $root signoff $name] [file join $folder signoff]
        }
        file copy [file join $fixture bias.txt] [file join $folder build bias]
        foreach text [glob [file join $folder run spec * * run.txt]] {
            file rename $text [file join [file dirname $text] run.log]
        }
        foreach text [glob [file join $folder run spec cmloop * command.txt]] {
            file rename $text [file join [file dirname $text] command.log]
        }
        foreach {path script} $edits {
            apply [list {path} $script] [file join $folder $path]
        }
        set here [pwd]
        cd $folder
        set status [catch {exec tclsh $writer "fixture run" run 2>@1} output]
        cd $here
        return [list $status $output]
    } finally {
        file delete -force $folder
    }
}

proc row {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end]
        }
    }
    return "no row"
}

# Rows of one table, found by the start of its introducing sentence
proc table_row {text intro name} {
    set start [string first $intro $text]
    if {$start < 0} {
        return "no table"
    }
    return [row [string range $text $start end] $name]
}

# Value of a matching table line, found by its label
proc figure {text label} {
    foreach line [split $text \n] {
        if {[string first "$label " $line] == 0} {
            return [string trim [string range $line [string length $label] end]]
        }
    }
    return "no line"
}

proc append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

proc replace_line {path old new} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "nothing to replace in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
}

# Sets one printed figure of a log, which must print it once
proc set_figure {path name value} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found 0
    set lines [lmap line $lines {
        if {[regexp "^$name = " $line]} {
            incr found
            set line "$name = $value"
        }
        set line
    }]
    if {$found != 1} {
        error "$path prints $name $found times"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc drop_figure {path name} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines "^$name = "]
    if {[llength $kept] == [llength $lines]} {
        error "$path does not print $name"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

set linearity "The linearity table"
set noise     "The noise table"
set range     "The dynamic-range table"
set margins   "The common-mode margin table"

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test bandpass_datasheet-1.1 {the rows carry their limit and a figure at every corner} -body {
    lassign [write_tables] status text
    list $status [row $text f0_low] [row $text tail_headroom]
} -result {0 {max 1000 Hz 519 389 715 512 546} {min 4 7.94 7.38 8.56 7.89 8.08}}

test bandpass_datasheet-1.2 {a row that is not measured reads not run} -body {
    lassign [write_tables] status text
    list $status [row $text area]
} -result {0 {max 50000 um2 not run not run not run not run not run}}

test bandpass_datasheet-1.3 {corners, benches and faults are not taken for rows} -body {
    lassign [write_tables] status text
    set text [string range $text 0 [string first "The settings table" $text]]
    set rows [lmap line [split $text \n] {
        if {[regexp {^(tune|supply|ringdown|loop_mirror_halved) } $line]} {set line} else continue
    }]
    list $status $rows
} -result {0 {}}

test bandpass_datasheet-1.4 {the settings table gives the codes that the tune bench found} -body {
    lassign [write_tables] status text
    list $status [lrange [row $text ss] 0 2]
} -result {0 {2 25 12}}

test bandpass_datasheet-1.5 {every fault has its status and the figure that caught it} -body {
    lassign [write_tables] status text
    list $status [lrange [row $text loop_mirror_halved] 0 4]
} -result {0 {pass caught by spec:f0_high/schematic: 7394.162}}

test bandpass_datasheet-1.6 {the linearity, noise and margin tables read every corner} -body {
    lassign [write_tables] status text
    list $status [table_row $text $linearity hot] [table_row $text $noise cold] \
        [table_row $text $margins ff]
} -result {0 {0.0923 0.11 0.031 0.0371} {70.1 69.2} {78.1 84.9 74.5 79.4 74.5 84.9 67.3 79.6 67.3}}

test bandpass_datasheet-1.7 {the distortion table gives THD and gain by amplitude at tt} -body {
    lassign [write_tables] status text
    list $status [row $text 100] [row $text 320]
} -result {0 {1.36 0.399 1.14 0.437} {3.3 0.139 3 0.155}}

# A row with several values at a corner shows the one nearest its limit or
# past it, whichever order they come in.
test bandpass_datasheet-1.9 {a larger second value of a max row is shown} -body {
    lassign [write_tables {run/spec/values.csv {append_line $path "idd_8k,tt,9e-07,A,schematic"}}] status text
    list $status [lindex [row $text idd_8k] 3]
} -result {0 9e-07}

test bandpass_datasheet-1.10 {a smaller second value of a max row leaves the first} -body {
    lassign [write_tables {run/spec/values.csv {append_line $path "idd_8k,tt,1e-08,A,schematic"}}] status text
    list $status [lindex [row $text idd_8k] 3]
} -result {0 5.76e-07}

test bandpass_datasheet-1.11 {a smaller second value of a min row is shown} -body {
    lassign [write_tables {run/spec/values.csv {append_line $path "thd_1k,tt,0.005,V,schematic"}}] status text
    list $status [lindex [row $text thd_1k] 3]
} -result {0 0.005}

test bandpass_datasheet-1.12 {a larger second value of a min row leaves the first} -body {
    lassign [write_tables {run/spec/values.csv {append_line $path "thd_1k,tt,0.5,V,schematic"}}] status text
    list $status [lindex [row $text thd_1k] 3]
} -result {0 0.0817}

# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

test bandpass_datasheet-2.1 {a garbled values line stops the writer} -body {
    lassign [write_tables {run/spec/values.csv {append_line $path "f0_low,tt,fast,Hz,schematic"}}] status text
    list $status [string match "*garbled line*" $text]
} -result {1 1}

test bandpass_datasheet-2.2 {values without their header stop the writer} -body {
    lassign [write_tables {run/spec/values.csv {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [join [lrange $lines 1 end] \n]
        close $channel
    }}] status text
    list $status [string match "*does not start with the values header*" $text]
} -result {1 1}

test bandpass_datasheet-2.3 {a missing report stops the writer} -body {
    lassign [write_tables {run/report.json {file delete $path}}] status text
    list $status [string match "*report.json*" $text]
} -result {1 1}

test bandpass_datasheet-2.4 {a missing log of tune stops the writer} -body {
    lassign [write_tables {run/spec/tune/cold/run.log {file delete $path}}] status text
    list $status [string match "*run.log*" $text]
} -result {1 1}

test bandpass_datasheet-2.5 {a garbled number in a bench log stops the writer} -body {
    lassign [write_tables {run/spec/noise/tt/run.log {set_figure $path vin_1k nan}}] status text
    list $status [string match "*vin_1k = 'nan' is not a number*" $text]
} -result {1 1}

test bandpass_datasheet-2.6 {a garbled number in the bias output stops the writer} -body {
    lassign [write_tables {build/bias/bias.txt {set_figure $path unit_sigma 0.0x3}}] status text
    list $status [string match "*unit_sigma = '0.0x3' is not a number*" $text]
} -result {1 1}

# -----------------------------------------------------------------------------
# Values over samples
# -----------------------------------------------------------------------------

test bandpass_datasheet-3.1 {a quoted where field is read and its row marked as a statistic at tt} -body {
    lassign [write_tables] status text
    list $status [row $text stable_mc] [row $text f0_sigma_8k] \
        [regexp -line {^\.\. \[1\] Mean of 30 samples at tt, not a corner value\.$} $text] \
        [regexp -line {^\.\. \[2\] Sigma/mean of 30 samples at tt, not a corner value\.$} $text]
} -result {0 {min 1.0 1 {[1]_} not run not run not run not run} {max 0.05 0.0234 {[2]_} not run not run not run not run} 1 1}

test bandpass_datasheet-3.2 {a doubled quote inside a quoted field is one quote} -body {
    lassign [write_tables {run/spec/values.csv {
        replace_line $path {"tt, mean of 30 samples"} {"tt, mean of 30 ""draws"""}
    }}] status text
    list $status [regexp -line {^\.\. \[1\] Mean of 30 "draws" at tt, not a corner value\.$} $text]
} -result {0 1}

test bandpass_datasheet-3.3 {a quoted field left open stops the writer} -body {
    lassign [write_tables {run/spec/values.csv {
        append_line $path {stable_mc,"tt, mean of 30 samples,1.0,,schematic}
    }}] status text
    list $status [string match "*garbled line*" $text]
} -result {1 1}

test bandpass_datasheet-3.4 {text after a closing quote stops the writer} -body {
    lassign [write_tables {run/spec/values.csv {
        append_line $path {f0_sigma_1k,"tt, sigma/mean of 30 samples"x,0.04,,schematic}
    }}] status text
    list $status [string match "*garbled line*" $text]
} -result {1 1}

# -----------------------------------------------------------------------------
# Dynamic range and figure of merit
# -----------------------------------------------------------------------------

# Hand results at tt. 1 kHz, from the fixture: level 81.692 mV peak is
# 57.765 mV rms, over vin 83.423 uV that is 692.43, or 56.81 dB.
# 8 kHz, after the edits: level 100 mV peak is 70.711 mV rms, over vin 50 uV
# that is 1414.2, or 63.01 dB, a power ratio of 2.0e6. P = 1.2 uA x 1.0 V =
# 1200 nW, so FOM = 1.2e-6 / (2 x 8000 Hz x 2.0e6) = 3.75e-17 J = 0.0375 fJ.
test bandpass_datasheet-4.1 {DR and FOM at tt against the hand results} -body {
    lassign [write_tables {
        run/spec/thd/tt/run.log {
            set_figure $path level_8k 0.1
            set_figure $path f0_8k 8000
        }
        run/spec/noise/tt/run.log {set_figure $path vin_8k 50e-6}
        run/spec/values.csv {replace_line $path idd_8k,tt,5.7630134288e-07 idd_8k,tt,1.2e-06}
    }] status text
    list $status [table_row $text $range tt]
} -result {0 {56.8 63.0 1200 8000 0.0375}}

test bandpass_datasheet-4.2 {the definitions are given once} -body {
    lassign [write_tables] status text
    list $status [regexp -all {DR = 20 log10\(level / \(sqrt\(2\) vin\)\)} $text] \
        [regexp -all {FOM = P / \(N f0 DR\)} $text]
} -result {0 1 1}

test bandpass_datasheet-4.3 {a bound level is marked, and makes DR a lower and FOM an upper bound} -body {
    lassign [write_tables {run/spec/thd/cold/run.log {
        set_figure $path level_8k 0.32
        set_figure $path compression_1k 0.32
        append_line $path "thd: THD stays below 1% up to 320 mV at the 8k setting, so level_8k is a lower bound"
        append_line $path "thd: the gain at f0 falls less than 1 dB up to 320 mV at the 1k setting, so compression_1k is a lower bound"
    }}] status text
    list $status [table_row $text $linearity cold] [table_row $text $linearity tt] \
        [table_row $text $range cold]
} -result {0 {0.0689 > 0.32 > 0.32 0.0255} {0.0817 0.0912 0.0289 0.0306} {56.8 > 70.3 469 8041 < 0.00273}}

test bandpass_datasheet-4.4 {a level at 320 mV without the bench's note is no bound} -body {
    lassign [write_tables {run/spec/thd/cold/run.log {set_figure $path level_8k 0.32}}] status text
    list $status [lindex [table_row $text $linearity cold] 1]
} -result {0 0.32}

test bandpass_datasheet-4.5 {a missing supply current leaves the FOM not run} -body {
    lassign [write_tables {run/spec/values.csv {replace_line $path idd_8k,hot,6.8204905805e-07, idd_8k_old,hot,6.8204905805e-07,}}] status text
    list $status [table_row $text $range hot]
} -result {0 {57.3 58.6 not run 8154 not run}}

# -----------------------------------------------------------------------------
# Missing figures
# -----------------------------------------------------------------------------

test bandpass_datasheet-5.1 {a missing bench log reads not run} -body {
    lassign [write_tables {
        run/spec/noise/ss/run.log {file delete $path}
        run/spec/cmloop/tt/command.log {file delete $path}
        run/spec/thd/hot/run.log {file delete $path}
    }] status text
    list $status [table_row $text $noise ss] [table_row $text $range ss] \
        [table_row $text $margins tt] [table_row $text $linearity hot]
} -result {0 {not run not run} {not run not run 630 8293 not run} {not run not run not run not run not run not run not run not run not run} {not run not run not run not run}}

test bandpass_datasheet-5.2 {a figure that a log does not print reads none} -body {
    lassign [write_tables {
        run/spec/noise/ff/run.log {drop_figure $path vin_8k}
        run/spec/thd/tt/run.log {drop_figure $path thd_32mv_8k}
    }] status text
    list $status [table_row $text $noise ff] [table_row $text $range ff] [row $text 32]
} -result {0 {87.9 none} {56.3 none 553 8203 none} {0.236 0.77 none 0.817}}

# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

test bandpass_datasheet-6.1 {the sample logs give signoff's sigma over mean} -body {
    lassign [write_tables] status text
    list $status [figure $text "f0_sigma_1k by signoff"] \
        [figure $text "sigma/mean of f0_1k over the sample logs"] \
        [figure $text "mean of f0_1k over the sample logs (Hz)"] \
        [figure $text "f0_sigma_8k by signoff"] \
        [figure $text "sigma/mean of f0_8k over the sample logs"] \
        [figure $text "stable_mc by signoff"]
} -result {0 0.0406 0.0406 517 0.0234 0.0234 1}

# Hand result: 28 samples at 1000 Hz, one at 1100 and one at 900 give a mean
# of 1000 Hz and a sigma of sqrt(2 x 100^2 / 29) = 26.26 Hz, so 0.0263 (with
# N in place of N - 1 it would read 0.0258).
test bandpass_datasheet-6.2 {mean and sigma over mean of f0 against a hand result} -body {
    set edits {}
    for {set index 1} {$index <= 30} {incr index} {
        set f0 [expr {$index == 1 ? 1100 : $index == 2 ? 900 : 1000}]
        lappend edits run/spec/match/tt_sample_$index/run.log "set_figure \$path f0_1k $f0"
    }
    lassign [write_tables $edits] status text
    list $status [figure $text "mean of f0_1k over the sample logs (Hz)"] \
        [figure $text "sigma/mean of f0_1k over the sample logs"]
} -result {0 1000 0.0263}

test bandpass_datasheet-6.3 {the least damping is picked with its sample and code, lower first} -body {
    lassign [write_tables {
        run/spec/match/tt_sample_3/run.log {set_figure $path damping_least 0.001; set_figure $path code_worst 7}
        run/spec/match/tt_sample_4/run.log {set_figure $path damping_least 0.002; set_figure $path code_worst 9}
    }] status text
    list $status [figure $text "least damping_least of the samples"]
} -result {0 {0.001 (sample 3, f0 code 7)}}

test bandpass_datasheet-6.4 {the least damping is picked with its sample and code, lower second} -body {
    lassign [write_tables {
        run/spec/match/tt_sample_3/run.log {set_figure $path damping_least 0.002; set_figure $path code_worst 9}
        run/spec/match/tt_sample_4/run.log {set_figure $path damping_least 0.001; set_figure $path code_worst 7}
    }] status text
    list $status [figure $text "least damping_least of the samples"]
} -result {0 {0.001 (sample 4, f0 code 7)}}

test bandpass_datasheet-6.5 {a negative damping is less than every positive one} -body {
    lassign [write_tables {
        run/spec/match/tt_sample_30/run.log {set_figure $path damping_least -0.004; set_figure $path code_worst 31}
    }] status text
    list $status [figure $text "least damping_least of the samples"]
} -result {0 {-0.004 (sample 30, f0 code 31)}}

test bandpass_datasheet-6.6 {a tie in the least damping goes to the first sample} -body {
    lassign [write_tables {
        run/spec/match/tt_sample_3/run.log {set_figure $path damping_least 0.001; set_figure $path code_worst 7}
        run/spec/match/tt_sample_4/run.log {set_figure $path damping_least 0.001; set_figure $path code_worst 9}
    }] status text
    list $status [figure $text "least damping_least of the samples"]
} -result {0 {0.001 (sample 3, f0 code 7)}}

test bandpass_datasheet-6.7 {a missing sample leaves the figures over the samples none} -body {
    lassign [write_tables {run/spec/match/tt_sample_17/run.log {file delete $path}}] status text
    list $status [figure $text "sigma/mean of f0_8k over the sample logs"] \
        [figure $text "least damping_least of the samples"] \
        [figure $text "f0_sigma_8k by signoff"]
} -result {0 {none (29 of 30)} {none (29 of 30)} 0.0234}

test bandpass_datasheet-6.8 {no match bench reads not run} -body {
    lassign [write_tables {run/spec/match {file delete -force $path}}] status text
    list $status [figure $text "mean of f0_1k over the sample logs (Hz)"] \
        [figure $text "least damping_least of the samples"]
} -result {0 {not run} {not run}}

# Hand result: sqrt(0.05^2 - 0.03^2) = sqrt(0.0016) = 0.04
test bandpass_datasheet-6.9 {the independent term against a hand result} -body {
    lassign [write_tables {
        run/spec/values.csv {replace_line $path 0.04057210792323882 0.05}
        build/bias/bias.txt {set_figure $path unit_sigma 0.03}
    }] status text
    list $status [figure $text "independent term of f0_sigma_1k"] \
        [figure $text "common term, unit_sigma of the bias testbench"]
} -result {0 0.04 {0.03 (30 copies)}}

test bandpass_datasheet-6.10 {a common term above the total leaves no independent term} -body {
    lassign [write_tables {
        run/spec/values.csv {replace_line $path 0.04057210792323882 0.0299}
        build/bias/bias.txt {set_figure $path unit_sigma 0.0300}
    }] status text
    list $status [figure $text "independent term of f0_sigma_1k"] \
        [figure $text "independent term of f0_sigma_8k"]
} -result {0 {none (common term exceeds total)} {none (common term exceeds total)}}

# Hand result: sqrt(0.0301^2 - 0.0300^2) = sqrt(6.01e-6) = 0.00245
test bandpass_datasheet-6.11 {a common term just below the total leaves a small independent term} -body {
    lassign [write_tables {
        run/spec/values.csv {replace_line $path 0.04057210792323882 0.0301}
        build/bias/bias.txt {set_figure $path unit_sigma 0.0300}
    }] status text
    list $status [figure $text "independent term of f0_sigma_1k"]
} -result {0 0.00245}

test bandpass_datasheet-6.12 {a missing bias output reads not run} -body {
    lassign [write_tables {build/bias/bias.txt {file delete $path}}] status text
    list $status [figure $text "common term, unit_sigma of the bias testbench"] \
        [figure $text "independent term of f0_sigma_1k"]
} -result {0 {not run} {not run}}

test bandpass_datasheet-6.13 {a bias output without unit_sigma reads none} -body {
    lassign [write_tables {build/bias/bias.txt {drop_figure $path unit_sigma}}] status text
    list $status [figure $text "common term, unit_sigma of the bias testbench"] \
        [figure $text "independent term of f0_sigma_1k"]
} -result {0 none none}

cleanupTests
