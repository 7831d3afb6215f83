# =============================================================================
# crossings.tcl    Result tables of the corner-crossing study
# =============================================================================

# Run from the project root after the runs of 'make crossings':
#   tclsh doc/crossings.tcl RUN FOLDER CORNER ... > doc/crossings_results.rst
# RUN names the run in the output, and FOLDER holds one CORNER.txt a corner,
# the output of signoff sim followed by the Makefile's run-time line, and
# mismatch.txt, the match bench's mismatch run in the same form. The exit
# status is 0 when every figure was read and met, 1 when one missed or is
# missing (the tables are written all the same), and 2 when none could be.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

namespace eval crossings {
    variable number  {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable benches {tune ringdown lines}
    variable points  {f1_q15 f1_q0 f31_q15 f31_q0}
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# Rows of a configuration or limits file in file order, each a dictionary of
# name, figure, min, max, unit and stretch
proc crossings::rows {path} {
    set rows {}
    set row {}
    set block ""
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?} $line -> block]} {
            if {[dict size $row] > 0} {
                lappend rows $row
            }
            set row {}
            if {$block eq "spec"} {
                set row [dict create name "" figure "" min "" max "" unit "" stretch false]
            }
        } elseif {[dict size $row] > 0
                && [regexp {^\s*(name|figure|min|max|unit|stretch)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {[dict size $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# Process, passives, supply and temperature of every [[corner]] entry
proc crossings::conditions {path} {
    set result [dict create]
    set name ""
    set block ""
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?} $line -> block]} {
            set name ""
        } elseif {$block eq "corner" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            dict set result $name [dict create process "" vdd "" temp "" res typical cap typical]
        } elseif {$name ne "" && [regexp {^\s*(process|vdd|temp|res|cap)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            dict set result $name $key $value
        }
    }
    return $result
}

# Figures of one corner's output as a dictionary: figures {bench {name value}},
# notes (why a bench gave no figures) and time (the run time in s, or "").
# A line of signoff's summary is "BENCH POINT: name=value, ...", or gives the
# fault in place of the figures. A word whose value is no number is left out,
# so its figure reads as missing.
proc crossings::read_corner {path corner} {
    variable number
    variable benches
    set result [dict create figures [dict create] notes {} time ""]
    if {![file readable $path]} {
        dict lappend result notes "the output [file tail $path] is missing"
        return $result
    }
    set seen {}
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^run time: (\d+) s$} $line -> seconds]} {
            dict set result time $seconds
            continue
        }
        if {![regexp {^(\w+) (\S+): (.*)$} $line -> bench point rest] || $bench ni $benches} {
            continue
        }
        if {$point ne $corner} {
            dict lappend result notes "$bench ran at $point, not at $corner"
            continue
        }
        if {$bench in $seen} {
            dict lappend result notes "$bench is reported twice"
            dict unset result figures $bench
            continue
        }
        lappend seen $bench
        set values [dict create]
        foreach word [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $word -> name value]
                    && [regexp "^$number\$" $value] && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        if {[dict size $values] == 0} {
            dict lappend result notes "$bench failed: [string trim $rest]"
        }
        dict set result figures $bench $values
    }
    foreach bench $benches {
        if {$bench ni $seen} {
            dict lappend result notes "$bench has no result line"
        }
    }
    return $result
}

# Corner and sample count of the stable_mc row of the crossing
# configuration, which asks for the mismatch run
proc crossings::mismatch_setting {path} {
    set block ""
    set name ""
    set result [dict create]
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?} $line -> block]} {
            set name ""
        } elseif {$block eq "spec" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$name eq "stable_mc" && [regexp {^\s*samples\s*=\s*(\d+)\s*$} $line -> value]} {
            dict set result samples $value
        } elseif {$name eq "stable_mc" && [regexp {^\s*corners\s*=\s*\[\s*"(\w+)"\s*\]\s*$} $line -> value]} {
            dict set result corner $value
        }
    }
    if {![dict exists $result samples] || ![dict exists $result corner]} {
        error "crossings: [file tail $path] has no stable_mc row with one corner and its samples"
    }
    return $result
}

# Figures of the mismatch run: the verdict and share of stable samples of
# the stable_mc row, the mean least damping of the damping_mc row, and the
# least damping of all samples with its sigma from the bench's line. A
# figure that was not read stays "", and notes say why.
proc crossings::read_mismatch {path corner samples} {
    variable number
    set result [dict create verdict "" share "" mean "" least "" sigma "" notes {} time ""]
    if {![file readable $path]} {
        dict lappend result notes "the output [file tail $path] is missing"
        return $result
    }
    set range "^($number)(?:\\.\\.($number)\\(sigma ($number)\\))?\$"
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^run time: (\d+) s$} $line -> seconds]} {
            dict set result time $seconds
        } elseif {[regexp {^match (\S+) mismatch: (.*)$} $line -> point rest]} {
            if {$point ne $corner} {
                dict lappend result notes "match ran at $point, not at $corner"
                continue
            }
            foreach word [split $rest ,] {
                if {[regexp {^\s*damping_least=(.*\S)\s*$} $word -> text]} {
                    if {[regexp $range $text -> low high sigma]} {
                        dict set result least $low
                        dict set result sigma [expr {$high eq "" ? 0 : $sigma}]
                    }
                }
            }
        } elseif {[regexp {^row (stable_mc|damping_mc), (met|missed) on the \w+: (\S+) \([^)]*\) at (\S+), mean of (\d+) samples$} \
                $line -> row verdict value point count]} {
            if {$point ne $corner || $count != $samples || ![regexp "^$number\$" $value]} {
                dict lappend result notes "$row was read as $value at $point over $count samples"
                continue
            }
            if {$row eq "stable_mc"} {
                dict set result verdict $verdict
                dict set result share $value
            } else {
                dict set result mean $value
            }
        }
    }
    foreach {key what} {verdict "the stable_mc row" mean "the damping_mc row" least "the least damping"} {
        if {[dict get $result $key] eq ""} {
            dict lappend result notes "$what was not read"
        }
    }
    return $result
}

proc crossings::value {corner figure} {
    lassign [split $figure .] bench name
    if {[dict exists $corner figures $bench $name]} {
        return [dict get $corner figures $bench $name]
    }
    return ""
}

# -----------------------------------------------------------------------------
# Verdicts
# -----------------------------------------------------------------------------

# "met", "miss" or "missing". A figure that meets a lone max only by being
# negative misses, as in signoff, because the benches start their worst
# figures at -1.
proc crossings::verdict {row value} {
    if {$value eq ""} {
        return missing
    }
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $value < $min} {
        return miss
    }
    if {$max ne "" && $value > $max} {
        return miss
    }
    if {$min eq "" && $max ne "" && $value < 0} {
        return miss
    }
    return met
}

proc crossings::bound {row} {
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts "min [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "max [dict get $row max]"
    }
    return [join $parts ", "]
}

proc crossings::figure {value {scale 1} {digits 4}} {
    if {$value eq ""} {
        return missing
    }
    return [format %.${digits}g [expr {$value * $scale}]]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

# Returns {status text}. The judged rows are the binding rows that tune and
# ringdown feed, and the project's tail_headroom row applied to the lines
# bench's least tail VDS over UT at f0 codes 1 and 31.
proc crossings::main {root run folder corners} {
    variable points
    set limits [rows [file join $root signoff bandpass.limits.toml]]
    set own [rows [file join $root signoff bandpass.toml]]
    set conditions [conditions [file join $root signoff crossings.toml]]
    set setting [mismatch_setting [file join $root signoff crossings.toml]]
    foreach corner $corners {
        if {![dict exists $conditions $corner]} {
            error "crossings: signoff/crossings.toml has no corner $corner"
        }
    }

    set judged {}
    foreach row $limits {
        if {![dict get $row stretch] && [lindex [split [dict get $row figure] .] 0] in {tune ringdown}} {
            lappend judged $row
        }
    }
    foreach row $own {
        if {[dict get $row name] eq "tail_headroom"} {
            lappend judged [dict replace $row figure lines.tail_headroom]
        }
    }
    if {[llength $judged] == 0} {
        error "crossings: no row of the limits file is fed by tune or ringdown"
    }

    set results [dict create]
    foreach corner $corners {
        dict set results $corner [read_corner [file join $folder $corner.txt] $corner]
    }

    set met 0
    set missed 0
    set missing 0
    set unread 0
    set looked 0
    set rows {}
    foreach row $judged {
        set line [list [dict get $row name] [bound $row] [dict get $row unit]]
        foreach corner $corners {
            set value [value [dict get $results $corner] [dict get $row figure]]
            set verdict [verdict $row $value]
            switch -- $verdict {
                met     {incr met; lappend line [figure $value 1 5]}
                miss    {incr missed; lappend line "[figure $value 1 5] miss"}
                missing {incr missing; lappend line missing}
            }
        }
        lappend rows $line
    }

    set lines {}
    foreach corner $corners {
        set result [dict get $results $corner]
        foreach point $points {
            regexp {^f(\d+)_q(\d+)$} $point -> code_f code_q
            set line [list $corner $code_f $code_q]
            foreach {name scale} {cm_a 1e3 cm_b 1e3 load_vsd 1e3 tail_vds 1e3 tail_ut 1} {
                set value [value $result lines.${name}_$point]
                incr looked
                if {$value eq ""} {
                    incr unread
                }
                lappend line [figure $value $scale]
            }
            lappend lines $line
        }
    }

    set settings {}
    foreach corner $corners {
        set result [dict get $results $corner]
        set line [list $corner]
        foreach figure {tune.code_1k tune.code_8k tune.code_q5 ringdown.q_ring} {
            set value [value $result $figure]
            lappend line [expr {$value eq "" ? "none" : [figure $value]}]
        }
        foreach {figure scale} {lines.ref_vds 1e3 lines.ref_headroom 1} {
            set value [value $result $figure]
            incr looked
            if {$value eq ""} {
                incr unread
            }
            lappend line [figure $value $scale]
        }
        lappend settings $line
    }

    set table {}
    foreach corner $corners {
        set condition [dict get $conditions $corner]
        set time [dict get $results $corner time]
        lappend table [list $corner [dict get $condition process] \
            "[dict get $condition res], [dict get $condition cap]" \
            [dict get $condition vdd] [dict get $condition temp] \
            [expr {$time eq "" ? "not recorded" : $time}]]
    }

    set corner [dict get $setting corner]
    set samples [dict get $setting samples]
    set mismatch [read_mismatch [file join $folder mismatch.txt] $corner $samples]
    set stable ""
    if {[dict get $mismatch share] ne ""} {
        set stable [expr {round([dict get $mismatch share] * $samples)}]
    }
    set margin ""
    if {[dict get $mismatch mean] ne "" && [dict get $mismatch sigma] ne "" && [dict get $mismatch sigma] > 0} {
        set margin [expr {[dict get $mismatch mean] / [dict get $mismatch sigma]}]
    }
    set verdict [dict get $mismatch verdict]
    set failed [expr {$verdict ne "met" || $stable eq "" || [dict get $mismatch least] eq ""
        || [dict get $mismatch mean] eq ""}]
    set time [dict get $mismatch time]
    set damping [list [list $corner $samples [expr {$stable eq "" ? "missing" : $stable}] \
        [figure [dict get $mismatch least]] [figure [dict get $mismatch mean]] \
        [figure [dict get $mismatch sigma]] [figure $margin 1 3] \
        [expr {$verdict eq "" ? "missing" : $verdict}] [expr {$time eq "" ? "not recorded" : $time}]]]

    set notes {}
    foreach corner $corners {
        foreach note [dict get $results $corner notes] {
            lappend notes "- $corner: $note"
        }
    }
    foreach note [dict get $mismatch notes] {
        lappend notes "- mismatch run: $note"
    }

    set text {}
    lappend text ".. Written by doc/crossings.tcl from the run: $run." \
        ".. Run 'make crossings' to write it again." ""
    lappend text "At the [llength $corners] crossings, $met of the [expr {$met + $missed + $missing}] figures of the row table are met," \
        "$missed missed and $missing are missing. Of the $looked lines and reference figures," \
        "$unread are missing." ""
    lappend text "The corners that were run are listed below, with the run time of each" \
        "corner's three benches on one core." "" \
        [datasheet::table {Corner Process "Resistors, MIM" "VDD (V)" "Temperature (C)" "Run time (s)"} $table] ""
    lappend text "The row table gives each judged row at every crossing. \"miss\" marks a" \
        "figure past its limit, and \"missing\" one that was not printed or not read." "" \
        [datasheet::table [concat Row Limit Unit $corners] $rows] ""
    lappend text "The lines table gives, at each pair of f0 and Q codes, the common mode" \
        "of the lines of A and of B less vcm and the least load VSD in mV, and the" \
        "least VDS of the loop tails' weights that are on in mV and over UT." "" \
        [datasheet::table {Corner "f0 code" "Q code" "CM A" "CM B" "Load VSD" "Tail VDS" "Tail/UT"} $lines] ""
    lappend text "The settings table gives the codes that the tune bench found, the" \
        "ringdown Q at f0 code 31, and the least VDS of the reference's K device" \
        "and PMOS mirror outputs over the four pairs of codes, in mV and over UT." "" \
        [datasheet::table {Corner "1 kHz" "8 kHz" "Q of 5" q_ring "Reference VDS" "Reference/UT"} $settings] ""
    lappend text "The mismatch table gives the match testbench's run over mismatch samples" \
        "at Q code 15: the samples whose phase falls through f0 at every f0 code," \
        "the least damping 1/Q of all samples and codes, the mean and sigma of each" \
        "sample's least damping, their ratio, and signoff's verdict on the" \
        "stable_mc row of the crossing configuration, which every sample must meet." "" \
        [datasheet::table {Corner Samples Stable "Least damping" Mean Sigma "Mean/sigma" Verdict "Run time (s)"} $damping]
    if {[llength $notes] > 0} {
        lappend text "" "These faults were read from the outputs:" "" {*}$notes
    }
    set summary "crossings: $met met, $missed missed, [expr {$missing + $unread}] missing"
    append summary ", mismatch [expr {$stable eq "" ? "missing" : "$stable of $samples stable"}]"
    return [list [expr {$missed + $missing + $unread > 0 || $failed}] [join $text \n] $summary]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh doc/crossings.tcl RUN FOLDER CORNER ..."
        exit 2
    }
    if {[catch {crossings::main $root [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} result]} {
        puts stderr $result
        exit 2
    }
    lassign $result status text summary
    puts $text
    puts stderr $summary
    exit $status
}
