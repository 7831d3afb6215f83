# =============================================================================
# bandpass_datasheet.tcl    Band-pass result tables from a sign-off run
# =============================================================================

# Run from the project root after 'make' and 'make bias':
# tclsh doc/bandpass_datasheet.tcl RUN ?FOLDER? > doc/bandpass_results.rst
# A figure of the thd, noise, match or cmloop bench, or of the bias
# testbench, reads "not run" when its log is missing and "none" when the log
# does not print it. A log of tune, supply or ringdown must be there.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

namespace eval bandpass_sheet {
    variable corners    {tt ss ff cold hot}
    variable settings   {1k 8k}
    variable amplitudes {10 32 100 320}
    variable order      2
}

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# Limits of every [[spec]] row of a limits file, as {name {min max unit ...}}
proc bandpass_sheet::limits {path} {
    set result [dict create]
    set name ""
    set block ""
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^\s*\[\[?(\w+)\]\]?} $line -> block]} {
            set name ""
        } elseif {$block eq "spec" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            dict set result $name [dict create min "" max "" unit "" stretch 0 samples ""]
        } elseif {$name ne "" && [regexp {^\s*(min|max|unit|stretch|samples)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            dict set result $name $key $value
        }
    }
    if {[dict size $result] == 0} {
        error "datasheet: $path holds no spec row"
    }
    return $result
}

# Supply of every [[corner]] entry of a limits file, in V
proc bandpass_sheet::supplies {path} {
    set result [dict create]
    set name ""
    set block ""
    foreach line [split [datasheet::read_text $path] \n] {
        if {[regexp {^\s*\[\[?(\w+)\]\]?} $line -> block]} {
            set name ""
        } elseif {$block eq "corner" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^\s*vdd\s*=\s*(\S+)} $line -> value]} {
            if {![string is double -strict $value]} {
                error "datasheet: $path: vdd = '$value' of corner $name is not a number"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Fields of one CSV line. A field may be quoted, with "" for a quote inside;
# a quote left open or text after a closing quote is an error.
proc bandpass_sheet::fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> quoted separator rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> plain separator rest]} {
            lappend fields $plain
        } else {
            error "unbalanced quote"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# Values of values.csv as {row {corner {value V all VALUES statistic S}}},
# with the last value of a corner as V and every value in order as VALUES.
# A row over mismatch samples has the where field "CORNER, STATISTIC".
proc bandpass_sheet::values {path} {
    set lines [split [string trim [datasheet::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the values header"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {[catch {fields $line} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: $path: garbled line '$line'"
        }
        lassign $fields row where value
        set statistic ""
        regexp {^([^,]*),(.*)$} $where -> where statistic
        set where [string trim $where]
        set statistic [string trim $statistic]
        if {$where eq ""} {
            error "datasheet: $path: garbled line '$line'"
        }
        set all {}
        if {[dict exists $result $row $where]} {
            set all [dict get $result $row $where all]
        }
        lappend all $value
        dict set result $row $where [dict create value $value all $all statistic $statistic]
    }
    return $result
}

# The value of a row at one corner that lies nearest its limit or past it:
# the greatest under a max, the least under a min
proc bandpass_sheet::worst {values row corner limit} {
    set all [dict get $values $row $corner all]
    if {[dict get $limit max] ne ""} {
        return [tcl::mathfunc::max {*}$all]
    }
    if {[dict get $limit min] ne ""} {
        return [tcl::mathfunc::min {*}$all]
    }
    return [lindex $all end]
}

proc bandpass_sheet::value {values row corner} {
    if {![dict exists $values $row $corner]} {
        return "not run"
    }
    return [dict get $values $row $corner value]
}

# Last value of a figure in a log of tune, supply or ringdown
proc bandpass_sheet::last {folder bench corner name} {
    set values [datasheet::printed [file join $folder spec $bench $corner run.log] $name]
    if {[llength $values] == 0} {
        return "none"
    }
    return [datasheet::figure [lindex $values end]]
}

# Last value of a figure in a log of the newer benches, unformatted
proc bandpass_sheet::reading {path name} {
    if {![file exists $path]} {
        return "not run"
    }
    set values [datasheet::printed $path $name]
    if {[llength $values] == 0} {
        return "none"
    }
    return [lindex $values end]
}

# The thd bench keeps its highest amplitude where a level is not reached
# and says so in the log.
proc bandpass_sheet::bounded {path name} {
    if {![file exists $path]} {
        return 0
    }
    return [expr {[string first "$name is a lower bound" [datasheet::read_text $path]] >= 0}]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# The first input that is no number, "not run" ahead of "none", or ""
proc bandpass_sheet::missing {args} {
    if {"not run" in $args} {
        return "not run"
    }
    foreach value $args {
        if {![string is double -strict $value]} {
            return $value
        }
    }
    return ""
}

# The same over the samples: "not run" when no sample was read, else
# "none (FOUND of COUNT)" when one is missing
proc bandpass_sheet::gap {values} {
    set found 0
    set read 0
    foreach value $values {
        incr found [string is double -strict $value]
        incr read [expr {$value ne "not run"}]
    }
    if {$found == [llength $values]} {
        return ""
    }
    if {$read == 0} {
        return "not run"
    }
    return "none ($found of [llength $values])"
}

proc bandpass_sheet::shown {value {scale 1} {form %.3g}} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format $form [expr {$scale * $value}]]
}

# Dynamic range in dB and its power ratio, from the input peak for 1% THD
# and the input-referred noise in V rms
proc bandpass_sheet::dynamic_range {level noise} {
    if {$level <= 0 || $noise <= 0} {
        error "datasheet: a level of $level V over a noise of $noise V has no dynamic range"
    }
    set ratio [expr {$level / (sqrt(2.0) * $noise)}]
    return [list [expr {20.0 * log10($ratio)}] [expr {$ratio * $ratio}]]
}

# Figure of merit in J from the supply current and voltage, f0 in Hz and
# the dynamic range as a power ratio
proc bandpass_sheet::merit {current supply frequency range} {
    variable order
    return [expr {$current * $supply / ($order * $frequency * $range)}]
}

# Mean and sigma over mean of one figure over the samples, with N - 1 in
# the sigma as signoff takes it
proc bandpass_sheet::spread {samples name} {
    set values [lmap sample $samples {dict get $sample $name}]
    set absent [gap $values]
    if {$absent ne ""} {
        return [list $absent $absent]
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1)) / $mean}]]
}

# Least damping over the samples as {damping sample code}; the first
# sample wins a tie
proc bandpass_sheet::least {samples} {
    set values [lmap sample $samples {dict get $sample damping_least}]
    set absent [gap $values]
    if {$absent ne ""} {
        return [list $absent "" ""]
    }
    set pick 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $pick]} {
            set pick $index
        }
    }
    return [list [lindex $values $pick] [expr {$pick + 1}] [dict get [lindex $samples $pick] code_worst]]
}

# Share of sigma over mean of f0 that the common term leaves to the
# devices of each sample
proc bandpass_sheet::independent {total common} {
    set absent [missing $total $common]
    if {$absent ne ""} {
        return $absent
    }
    if {$common > $total} {
        return "none (common term exceeds total)"
    }
    return [expr {sqrt($total ** 2 - $common ** 2)}]
}

proc bandpass_sheet::bound {limit} {
    set parts {}
    if {[dict get $limit min] ne ""} {
        lappend parts "min [dict get $limit min]"
    }
    if {[dict get $limit max] ne ""} {
        lappend parts "max [dict get $limit max]"
    }
    return [join $parts ", "]
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

# Row table cells and the notes that mark statistics over samples
proc bandpass_sheet::row_table {limits own values} {
    variable corners
    set rows {}
    set notes {}
    foreach name [concat [dict keys $limits] [dict keys $own]] {
        set limit [expr {[dict exists $limits $name] ? [dict get $limits $name] : [dict get $own $name]}]
        set row [list $name [bound $limit] [dict get $limit unit]]
        foreach corner $corners {
            if {![dict exists $values $name $corner]} {
                lappend row "not run"
                continue
            }
            set cell [datasheet::figure [worst $values $name $corner $limit]]
            set statistic [dict get $values $name $corner statistic]
            if {$statistic ne ""} {
                set note "[string toupper $statistic 0 0] at $corner, not a corner value."
                if {$note ni $notes} {
                    lappend notes $note
                }
                append cell " \[[expr {[lsearch -exact $notes $note] + 1}]\]_"
            }
            lappend row $cell
        }
        lappend rows $row
    }
    return [list $rows $notes]
}

proc bandpass_sheet::linearity_rows {folder} {
    variable corners
    variable settings
    set rows {}
    foreach corner $corners {
        set log [file join $folder spec thd $corner run.log]
        set row [list $corner]
        foreach kind {level compression} {
            foreach setting $settings {
                set name ${kind}_$setting
                set cell [shown [reading $log $name]]
                if {[string is double -strict $cell] && [bounded $log $name]} {
                    set cell "> $cell"
                }
                lappend row $cell
            }
        }
        lappend rows $row
    }
    return $rows
}

proc bandpass_sheet::distortion_rows {folder} {
    variable settings
    variable amplitudes
    set log [file join $folder spec thd tt run.log]
    set rows {}
    foreach amplitude $amplitudes {
        set row [list $amplitude]
        foreach setting $settings {
            lappend row [shown [reading $log thd_${amplitude}mv_$setting]] \
                [shown [reading $log gain_${amplitude}mv_$setting]]
        }
        lappend rows $row
    }
    return $rows
}

proc bandpass_sheet::noise_rows {folder} {
    variable corners
    variable settings
    set rows {}
    foreach corner $corners {
        set log [file join $folder spec noise $corner run.log]
        set row [list $corner]
        foreach setting $settings {
            lappend row [shown [reading $log vin_$setting] 1e6]
        }
        lappend rows $row
    }
    return $rows
}

# DR at both settings, then power, f0 and FOM at the 8 kHz setting. A level
# that is a lower bound makes DR a lower bound and FOM an upper bound.
proc bandpass_sheet::range_rows {folder values supplies} {
    variable corners
    variable settings
    set rows {}
    foreach corner $corners {
        set thd [file join $folder spec thd $corner run.log]
        set noise [file join $folder spec noise $corner run.log]
        set row [list $corner]
        set ratios [dict create]
        set bounds [dict create]
        foreach setting $settings {
            set level [reading $thd level_$setting]
            set vin [reading $noise vin_$setting]
            set absent [missing $level $vin]
            if {$absent ne ""} {
                dict set ratios $setting $absent
                lappend row $absent
                continue
            }
            lassign [dynamic_range $level $vin] decibels ratio
            dict set ratios $setting $ratio
            dict set bounds $setting [bounded $thd level_$setting]
            lappend row [expr {[dict get $bounds $setting] ? "> " : ""}][format %.1f $decibels]
        }

        set current [value $values idd_8k $corner]
        set supply [expr {[dict exists $supplies $corner] ? [dict get $supplies $corner] : "none"}]
        set power [missing $current $supply]
        if {$power eq ""} {
            set power [expr {$current * $supply}]
        }
        set frequency [reading $thd f0_8k]
        set ratio [dict get $ratios 8k]
        lappend row [shown $power 1e9 %.0f] [shown $frequency 1 %.4g]
        set absent [missing $power $frequency $ratio]
        if {$absent ne ""} {
            lappend row $absent
        } else {
            set merit [shown [merit $current $supply $frequency $ratio] 1e15]
            lappend row [expr {[dict get $bounds 8k] ? "< " : ""}]$merit
        }
        lappend rows $row
    }
    return $rows
}

# Figures of every mismatch sample at tt, by sample number from 1
proc bandpass_sheet::samples {folder count} {
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set log [file join $folder spec match tt_sample_$index run.log]
        set sample [dict create]
        foreach name {f0_1k f0_8k damping_least code_worst} {
            dict set sample $name [reading $log $name]
        }
        lappend result $sample
    }
    return $result
}

proc bandpass_sheet::matching_rows {folder values samples bias} {
    variable settings
    set rows {}
    set common [dict get $bias sigma]
    foreach setting $settings {
        lassign [spread $samples f0_$setting] mean ratio
        set total [value $values f0_sigma_$setting tt]
        lappend rows \
            [list "f0_sigma_$setting by signoff" [shown $total]] \
            [list "sigma/mean of f0_$setting over the sample logs" [shown $ratio]] \
            [list "mean of f0_$setting over the sample logs (Hz)" [shown $mean 1 %.4g]] \
            [list "independent term of f0_sigma_$setting" [shown [independent $total $common]]]
    }

    set copies [dict get $bias copies]
    set cell [shown $common]
    if {[string is double -strict $common] && [string is double -strict $copies]} {
        append cell " ([format %.0f $copies] copies)"
    }
    lappend rows [list "common term, unit_sigma of the bias testbench" $cell]
    lappend rows [list "stable_mc by signoff" [shown [value $values stable_mc tt]]]

    lassign [least $samples] damping sample code
    set cell [shown $damping]
    if {$sample ne ""} {
        append cell " (sample $sample, f0 code [shown $code])"
    }
    lappend rows [list "least damping_least of the samples" $cell]
    return $rows
}

proc bandpass_sheet::margin_rows {folder} {
    variable corners
    set rows {}
    foreach corner $corners {
        set log [file join $folder spec cmloop $corner command.log]
        set row [list $corner]
        foreach name {a1 b1 a31 b31 a1_q0 b1_q0 a31_q0 b31_q0} {
            lappend row [shown [reading $log margin_$name]]
        }
        lappend row [shown [reading $log phase_margin]]
        lappend rows $row
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc bandpass_sheet::main {root run folder} {
    variable corners
    variable order
    set limits [limits [file join $root signoff bandpass.limits.toml]]
    set own [limits [file join $root signoff bandpass.toml]]
    set supplies [supplies [file join $root signoff bandpass.limits.toml]]
    set values [values [file join $folder spec values.csv]]
    set report [datasheet::report [file join $folder report.json]]

    set count [expr {[dict exists $limits f0_sigma_1k] ? [dict get $limits f0_sigma_1k samples] : ""}]
    if {![string is integer -strict $count] || $count < 2} {
        error "datasheet: f0_sigma_1k gives no sample count"
    }
    set bias_log [file join $root build bias bias.txt]
    set bias [dict create copies [reading $bias_log unit_copies] sigma [reading $bias_log unit_sigma]]

    lassign [row_table $limits $own $values] rows notes

    set codes {}
    foreach corner $corners {
        lappend codes [list $corner \
            [last $folder tune $corner code_1k] [last $folder tune $corner code_8k] \
            [last $folder tune $corner code_q5] [last $folder tune $corner q_spread] \
            [last $folder ringdown $corner q_ring] [last $folder supply $corner tail_vds] \
            [last $folder supply $corner cm_offset_a] [last $folder supply $corner cm_offset_b]]
    }

    set faults {}
    if {[dict exists $report checks faults items]} {
        foreach item [dict get $report checks faults items] {
            set outcome [lindex [split [dict get $item text] ";"] 0]
            lappend faults [list [dict get $item name] [dict get $item status] $outcome]
        }
    }

    set supply_text [lsort -unique [dict values $supplies]]
    set text {}
    lappend text ".. Written by doc/bandpass_datasheet.tcl from the run: $run." \
        ".. Run 'make datasheet' after 'make' to write it again." "" \
        "The verdict of the run was ``SIGNOFF [dict get $report verdict]``." ""

    # Rows and settings
    lappend text "The row table gives each row of the specification and the project's" \
        "own rows at every corner. \"not run\" marks a corner at which a row is" \
        "not measured, and a numbered note marks a statistic over mismatch" \
        "samples." "" \
        [datasheet::table [concat Row Limit Unit $corners] $rows] ""
    set index 0
    foreach note $notes {
        lappend text ".. \[[incr index]\] $note"
    }
    if {[llength $notes] > 0} {
        lappend text ""
    }
    lappend text "The settings table gives the codes that the tune bench found, the" \
        "spread of Q over the f0 codes at Q code 15, the ringdown Q at f0 code 31," \
        "the least loop-tail VDS in V and the common-mode amplifiers' offsets in V." "" \
        [datasheet::table {Corner "1 kHz" "8 kHz" "Q of 5" "Q spread" q_ring "Tail VDS" "Offset A" "Offset B"} $codes] ""

    # Linearity and noise
    lappend text "The linearity table gives the differential input peak in V for 1% THD" \
        "and for 1 dB compression of the gain at f0 at both settings, where \">\"" \
        "marks a lower bound that the thd bench did not reach by 320 mV." "" \
        [datasheet::table {Corner "Level 1 kHz" "Level 8 kHz" "Compression 1 kHz" "Compression 8 kHz"} \
            [linearity_rows $folder]] ""
    lappend text "The distortion table gives the THD in percent and the gain at f0 at" \
        "each input peak at tt." "" \
        [datasheet::table {"Peak (mV)" "THD 1 kHz (%)" "Gain 1 kHz" "THD 8 kHz (%)" "Gain 8 kHz"} \
            [distortion_rows $folder]] ""
    lappend text "The noise table gives the input-referred noise integrated over the" \
        "-3 dB band at both settings, in uV rms." "" \
        [datasheet::table {Corner "1 kHz" "8 kHz"} [noise_rows $folder]] ""

    # Dynamic range
    lappend text "The dynamic range and the figure of merit are" "" \
        "    DR = 20 log10(level / (sqrt(2) vin))        FOM = P / (N f0 DR)" "" \
        "where level is the input peak for 1% THD, so that level / sqrt(2) is the" \
        "rms value of that sine, and vin is the input-referred noise in V rms. P is" \
        "idd_8k times vdd ([join $supply_text {, }] V), N = $order is the filter order, f0 is the thd" \
        "bench's f0_8k, at which the level was measured, and DR enters the FOM as" \
        "a power ratio." ""
    lappend text "The dynamic-range table gives DR at both settings and the power, f0" \
        "and FOM of the 8 kHz setting." "" \
        [datasheet::table {Corner "DR 1 kHz (dB)" "DR 8 kHz (dB)" "P (nW)" "f0 (Hz)" "FOM (fJ)"} \
            [range_rows $folder $values $supplies]] ""

    # Matching and common-mode loops
    lappend text "The matching table gives signoff's mismatch figures at tt beside the" \
        "same figures recomputed from the $count sample logs, and splits sigma/mean" \
        "of f0 into the common term of the reference and the independent term" \
        "sqrt(total^2 - common^2)." "" \
        [datasheet::table {Figure Value} [matching_rows $folder $values [samples $folder $count] $bias]] ""
    lappend text "The common term is the sigma over mean of the unit current over" \
        "mismatch copies of the reference and gate-line diode at tt. It comes from" \
        "the bias testbench, which 'make datasheet' runs through 'make bias' before" \
        "it writes these tables, not from the sign-off run. The damping is 1/Q at" \
        "the highest Q code." ""
    lappend text "The common-mode margin table gives the phase margin in degrees of the" \
        "loops of nodes A and B at f0 codes 1 and 31, at Q codes 15 and 0, and the" \
        "least of them." "" \
        [datasheet::table {Corner "A 1" "B 1" "A 31" "B 31" "A 1, Q 0" "B 1, Q 0" "A 31, Q 0" "B 31, Q 0" Least} \
            [margin_rows $folder]] ""

    lappend text "The fault table gives each planted fault's status and the first" \
        "figure that caught it." "" \
        [datasheet::table {Fault Status Outcome} $faults]
    return [join $text \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::command doc/bandpass_datasheet.tcl bandpass_sheet::main build/signoff/bandpass $argv
}
