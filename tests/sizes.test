# =============================================================================
# sizes.test    Tests for the sizes file and netlist check
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set fixture [file join $root tests cases sizes]
set checker [file join $root sizing sizes.tcl]
source $checker

set clean_sizes   [file join $fixture clean.sizes]
set clean_netlist [file join $fixture clean.spice]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [exec mktemp -d -t sizes-test.XXXXXX]

# Error code of a script that must fail, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [dict get $options -errorcode]
    }
    return "no error"
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy of a fixture with every line match of the pattern replaced
proc edit {source name pattern replacement} {
    set channel [open [file join $::fixture $source] r]
    set text [read $channel]
    close $channel
    if {[regsub -line -all $pattern $text $replacement text] == 0} {
        error "$pattern does not occur in $source"
    }
    return [write_text $name $text]
}

proc mismatches {sizes netlist args} {
    sizes::compare [sizes::read_sizes $sizes] [sizes::read_netlist $netlist] {*}$args
}

# Exit status and output of the command-line entry
proc entry {args} {
    if {[catch {exec tclsh $::checker {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "sizes.tcl could not be run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# Netlist copy with one parameter of an instance scaled
proc scaled {name instance key value factor} {
    set scaled [format %.6g [expr {$value * $factor}]]
    edit clean.spice $name "^(X$instance .* )$key=$value " "\\1$key=$scaled "
}

# -----------------------------------------------------------------------------
# Broken files
# -----------------------------------------------------------------------------

set bad_sizes [dict create \
    fields      [edit clean.sizes fields.sizes {^bp_core\s+M11\s.*$} "bp_core M11 nfet_01v8_lvt 16 4 1"] \
    text        [edit clean.sizes text.sizes {^bp_core\s+M11\s.*$} "bp_core M11 nfet_01v8_lvt 16u 4 1 1"] \
    zero        [edit clean.sizes zero.sizes {^bp_core\s+M11\s.*$} "bp_core M11 nfet_01v8_lvt 16 0 1 1"] \
    negative    [edit clean.sizes negative.sizes {^bp_core\s+M11\s.*$} "bp_core M11 nfet_01v8_lvt -16 4 1 1"] \
    nf          [edit clean.sizes nf.sizes {^bp_core\s+M11\s.*$} "bp_core M11 nfet_01v8_lvt 16 4 1.5 1"] \
    mult        [edit clean.sizes mult.sizes {^bp_core\s+CA1\s.*$} "bp_core CA1 cap_mim_m3_1 8 8 1 32.0"] \
    model       [edit clean.sizes model.sizes {^bp_core\s+M11\s.*$} "bp_core M11 nfet_05v0_nvt 16 4 1 1"] \
    resistor_w  [edit clean.sizes resistor_w.sizes {^bp_reference\s+R1\s.*$} "bp_reference R1 res_xhigh_po_0p35 0.7 389.6 1 1"] \
    slash       [edit clean.sizes slash.sizes {^bp_core\s+M11\s.*$} "bp_core M1/1 nfet_01v8_lvt 16 4 1 1"] \
    repeated    [edit clean.sizes repeated.sizes {^(bp_core\s+M11\s.*)$} "\\1\n\\1"] \
    empty       [write_text empty.sizes ""] \
    comments    [write_text comments.sizes "# cell device model w l nf mult\n\n"] \
    absent      [file join $scratch absent.sizes]]

set bad_netlists [dict create \
    no_l        [edit clean.spice no_l.spice {^(XM11 .*) L=4 } {\1 }] \
    no_w        [edit clean.spice no_w.spice {^(XM11 .*) W=16 } {\1 }] \
    resistor_l  [edit clean.spice resistor_l.spice {^(XR1 .*) L=389\.6 } {\1 }] \
    resistor_w  [edit clean.spice resistor_w.spice {^(XR1 .*) L=389\.6 } {\1 W=0.7 L=389.6 }] \
    suffix      [edit clean.spice suffix.spice {^(XM11 .*) W=16 } {\1 W=16u }] \
    mult        [edit clean.spice mult.spice {mult=8 m=8$} {mult=8 m=4}] \
    mf          [edit clean.spice mf.spice {MF=32 m=32$} {MF=32 m=16}] \
    nf          [edit clean.spice nf.spice {^(XMT .*) nf=2 } {\1 nf=1.5 }] \
    quote       [edit clean.spice quote.spice {^(XM11 .* ad=)'} {\1}] \
    twice       [edit clean.spice twice.spice {^(XCA1 .*)$} "\\1\n\\1"] \
    unclosed    [edit clean.spice unclosed.spice {^\.ends\n\n\.end$} {.end}] \
    stray_ends  [edit clean.spice stray_ends.spice {^\.ends\n\n\* expanding   symbol:  bp_core} ".ends\n.ends\n\n* expanding   symbol:  bp_core"] \
    no_device   [write_text no_device.spice ".subckt bandpass vdd vss\nx1 vdd vss bp_core\n.ends\n.end\n"] \
    absent      [file join $scratch absent.spice]]

# -----------------------------------------------------------------------------
# Sizes file
# -----------------------------------------------------------------------------

test read-1.1 {the clean sizes file lists every device} -body {
    dict size [sizes::read_sizes $clean_sizes]
} -result 12

test read-1.2 {a transistor line gives model, w, l, nf and mult} -body {
    dict get [sizes::read_sizes $clean_sizes] bp_follower/MT
} -result {model nfet_01v8_lvt w 5 l 4 nf 2 mult 1}

test read-1.3 {a capacitor line gives the unit and its multiplier} -body {
    dict get [sizes::read_sizes $clean_sizes] bp_core/CA1
} -result {model cap_mim_m3_1 w 8 l 8 nf 1 mult 32}

test read-2.1 {a line of six fields is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes fields]}
} -result {SIZES GARBLED}

test read-2.2 {a size with a unit suffix is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes text]}
} -result {SIZES GARBLED}

test read-2.3 {a length of zero is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes zero]}
} -result {SIZES GARBLED}

test read-2.4 {a negative width is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes negative]}
} -result {SIZES GARBLED}

test read-2.5 {a fractional nf is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes nf]}
} -result {SIZES GARBLED}

test read-2.6 {a mult written as a real number is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes mult]}
} -result {SIZES GARBLED}

test read-2.7 {a resistor wider than its model is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes resistor_w]}
} -result {SIZES GARBLED}

test read-2.8 {a slash in a device name is garbled} -body {
    failure {sizes::read_sizes [dict get $bad_sizes slash]}
} -result {SIZES GARBLED}

test read-3.1 {a kit model outside the list is unknown} -body {
    failure {sizes::read_sizes [dict get $bad_sizes model]}
} -result {SIZES MODEL}

test read-3.2 {a device listed twice is repeated} -body {
    failure {sizes::read_sizes [dict get $bad_sizes repeated]}
} -result {SIZES REPEATED}

test read-3.3 {an empty file is empty} -body {
    failure {sizes::read_sizes [dict get $bad_sizes empty]}
} -result {SIZES EMPTY}

test read-3.4 {a file of comments alone is empty} -body {
    failure {sizes::read_sizes [dict get $bad_sizes comments]}
} -result {SIZES EMPTY}

test read-3.5 {a missing file is missing} -body {
    failure {sizes::read_sizes [dict get $bad_sizes absent]}
} -result {SIZES MISSING}

test read-3.6 {the error names the file and line} -body {
    catch {sizes::read_sizes [dict get $bad_sizes fields]} message
    string match "*fields.sizes:12: 6 fields, not 7*" $message
} -result 1

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

test netlist-1.1 {the clean netlist reads like the clean sizes file} -body {
    set netlist [sizes::read_netlist $clean_netlist]
    set sizes [sizes::read_sizes $clean_sizes]
    list [lsort [dict keys $netlist]] [expr {[lsort [dict keys $sizes]] eq [lsort [dict keys $netlist]]}]
} -result {{bp_core/CA1 bp_core/CA3 bp_core/M11 bp_core/M12 bp_core/MA1 bp_follower/MF bp_follower/MT bp_reference/MN1 bp_reference/MN2 bp_reference/MP1 bp_reference/R1 bp_reference/R2} 1}

test netlist-1.2 {a transistor over continuation lines is read whole} -body {
    dict get [sizes::read_netlist $clean_netlist] bp_reference/MN2
} -result {model nfet_01v8_lvt w 19 l 4 nf 1 mult 8}

test netlist-1.3 {a resistor takes its width from the model} -body {
    dict get [sizes::read_netlist $clean_netlist] bp_reference/R1
} -result {model res_xhigh_po_0p35 w 0.35 l 389.6 nf 1 mult 1}

test netlist-1.4 {a capacitor takes its multiplier from MF and m} -body {
    dict get [sizes::read_netlist $clean_netlist] bp_core/CA1
} -result {model cap_mim_m3_1 w 8 l 8 nf 1 mult 32}

test netlist-1.5 {quoted values and lower-case keys are read} -body {
    set path [edit clean.spice quoted.spice {^(XM11 .*) L=4 W=16 } {\1 l='4' w="16" }]
    dict get [sizes::read_netlist $path] bp_core/M11
} -result {model nfet_01v8_lvt w 16 l 4 nf 1 mult 1}

test netlist-1.6 {a multiplier given once is taken} -body {
    set path [edit clean.spice single.spice {mult=8 m=8$} {m=8}]
    dict get [sizes::read_netlist $path] bp_reference/MN2 mult
} -result 8

test netlist-1.7 {a testbench device outside every subckt belongs to top} -body {
    set path [write_text testbench.spice [join {
        "** sch_path: /project/xschem/bandpass_tb.sch"
        "**.subckt bandpass_tb"
        "V1 vdd 0 1.0"
        "XC1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=2 m=2"
        "x1 vdd 0 inp inn outp outn bandpass"
        "**** begin user architecture code"
        ".control"
        "tran 1u 10m"
        "xset 1"
        ".endc"
        "**** end user architecture code"
        "**.ends"
        ".end"
    } \n]\n]
    sizes::read_netlist $path
} -result {top/C1 {model cap_mim_m3_1 w 8 l 8 nf 1 mult 2}}

test netlist-2.1 {a transistor without L is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists no_l]}
} -result {SIZES GARBLED}

test netlist-2.2 {a transistor without W is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists no_w]}
} -result {SIZES GARBLED}

test netlist-2.3 {a resistor without L is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists resistor_l]}
} -result {SIZES GARBLED}

test netlist-2.4 {a resistor with a width of its own is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists resistor_w]}
} -result {SIZES GARBLED}

test netlist-2.5 {a width with a scale suffix is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists suffix]}
} -result {SIZES GARBLED}

test netlist-2.6 {m and mult that disagree are garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists mult]}
} -result {SIZES GARBLED}

test netlist-2.7 {MF and m of a capacitor that disagree are garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists mf]}
} -result {SIZES GARBLED}

test netlist-2.8 {a fractional nf is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists nf]}
} -result {SIZES GARBLED}

test netlist-2.9 {an unbalanced quote is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists quote]}
} -result {SIZES GARBLED}

test netlist-2.10 {a subckt without .ends is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists unclosed]}
} -result {SIZES GARBLED}

test netlist-2.11 {an .ends outside a subckt is garbled} -body {
    failure {sizes::read_netlist [dict get $bad_netlists stray_ends]}
} -result {SIZES GARBLED}

test netlist-3.1 {an instance twice in one cell is repeated} -body {
    failure {sizes::read_netlist [dict get $bad_netlists twice]}
} -result {SIZES REPEATED}

test netlist-3.2 {a netlist without kit devices is empty} -body {
    failure {sizes::read_netlist [dict get $bad_netlists no_device]}
} -result {SIZES EMPTY}

test netlist-3.3 {a missing netlist is missing} -body {
    failure {sizes::read_netlist [dict get $bad_netlists absent]}
} -result {SIZES MISSING}

test netlist-3.4 {the error names the file, line and instance} -body {
    catch {sizes::read_netlist [dict get $bad_netlists no_l]} message
    string match "*no_l.spice:48: XM11: nfet_01v8_lvt without L" $message
} -result 1

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

test compare-1.1 {the clean pair agrees} -body {
    mismatches $clean_sizes $clean_netlist
} -result {}

test compare-2.1 {a width 1.1% wide fails} -body {
    mismatches $clean_sizes [scaled w_wide.spice M11 W 16 1.011]
} -result {{bp_core/M11: w 16 in sizes, 16.176 in netlist (+1.10%)}}

test compare-2.2 {a width 0.9% wide passes} -body {
    mismatches $clean_sizes [scaled w_close.spice M11 W 16 1.009]
} -result {}

test compare-2.3 {a width 1.1% narrow fails} -body {
    llength [mismatches $clean_sizes [scaled w_narrow.spice M11 W 16 0.989]]
} -result 1

test compare-2.4 {a length 1.1% long fails} -body {
    mismatches $clean_sizes [scaled l_long.spice M11 L 4 1.011]
} -result {{bp_core/M11: l 4 in sizes, 4.044 in netlist (+1.10%)}}

test compare-2.5 {a length 0.9% long passes} -body {
    mismatches $clean_sizes [scaled l_close.spice M11 L 4 1.009]
} -result {}

test compare-2.6 {a resistor 1.1% long fails} -body {
    mismatches $clean_sizes [scaled r_long.spice R1 L 389.6 1.011]
} -result {{bp_reference/R1: l 389.6 in sizes, 393.886 in netlist (+1.10%)}}

test compare-2.7 {a resistor 0.9% long passes} -body {
    mismatches $clean_sizes [scaled r_close.spice R1 L 389.6 1.009]
} -result {}

test compare-2.8 {a wider tolerance passes a width 1.1% wide} -body {
    mismatches $clean_sizes [file join $scratch w_wide.spice] 0.02
} -result {}

test compare-2.9 {a tolerance that is no number fails} -body {
    failure {mismatches $clean_sizes $clean_netlist 1%}
} -result {SIZES USAGE}

test compare-3.1 {nf that differs fails} -body {
    mismatches $clean_sizes [edit clean.spice nf_one.spice {^(XMT .*) nf=2 } {\1 nf=1 }]
} -result {{bp_follower/MT: nf 2 in sizes, 1 in netlist}}

test compare-3.2 {a transistor multiplier that differs fails} -body {
    mismatches $clean_sizes [edit clean.spice mult_four.spice {mult=8 m=8$} {mult=4 m=4}]
} -result {{bp_reference/MN2: mult 8 in sizes, 4 in netlist}}

test compare-3.3 {a capacitor multiplier that differs fails} -body {
    mismatches $clean_sizes [edit clean.spice mf_low.spice {MF=32 m=32$} {MF=31 m=31}]
} -result {{bp_core/CA1: mult 32 in sizes, 31 in netlist}}

test compare-3.4 {a model that differs fails} -body {
    mismatches $clean_sizes [edit clean.spice pfet.spice {^(XM12 .* sky130_fd_pr__)nfet} {\1pfet}]
} -result {{bp_core/M12: model nfet_01v8_lvt in sizes, pfet_01v8_lvt in netlist}}

test compare-3.5 {a kit model outside the list is reported by name} -body {
    mismatches $clean_sizes [edit clean.spice high_po.spice {^(XR2 .*)res_xhigh_po} {\1res_high_po}]
} -result {{bp_reference/R2: model res_xhigh_po_0p35 in sizes, res_high_po_0p35 in netlist}}

test compare-4.1 {a device missing from the netlist fails} -body {
    mismatches $clean_sizes [edit clean.spice no_m12.spice {^XM12 .*\n(\+.*\n)*} {}]
} -result {{bp_core/M12: in the sizes file, missing from the netlist}}

test compare-4.2 {a device missing from the sizes file fails} -body {
    mismatches [edit clean.sizes no_ma1.sizes {^bp_core\s+MA1\s.*\n} {}] $clean_netlist
} -result {{bp_core/MA1: in the netlist, missing from the sizes file}}

test compare-4.3 {a device in another cell is missing on both sides} -body {
    mismatches [edit clean.sizes moved.sizes {^bp_follower(\s+MT\s)} {bp_core\1}] $clean_netlist
} -result {{bp_core/MT: in the sizes file, missing from the netlist} {bp_follower/MT: in the netlist, missing from the sizes file}}

# -----------------------------------------------------------------------------
# Command-line entry
# -----------------------------------------------------------------------------

test entry-1.1 {the clean pair exits 0 and counts the devices} -body {
    entry $clean_sizes $clean_netlist
} -result {0 {sizes: 12 devices agree}}

test entry-1.2 {a mismatch is printed and exits 1} -body {
    entry $clean_sizes [file join $scratch w_wide.spice]
} -result {1 {bp_core/M11: w 16 in sizes, 16.176 in netlist (+1.10%)
sizes: 1 mismatch}}

test entry-1.3 {a missing device exits 1} -body {
    lindex [entry $clean_sizes [file join $scratch no_m12.spice]] 0
} -result 1

test entry-2.1 {every broken sizes file exits 1} -body {
    set statuses {}
    dict for {name path} $bad_sizes {
        lappend statuses $name [lindex [entry $path $clean_netlist] 0]
    }
    set statuses
} -result {fields 1 text 1 zero 1 negative 1 nf 1 mult 1 model 1 resistor_w 1 slash 1 repeated 1 empty 1 comments 1 absent 1}

test entry-2.2 {every broken netlist exits 1} -body {
    set statuses {}
    dict for {name path} $bad_netlists {
        lappend statuses $name [lindex [entry $clean_sizes $path] 0]
    }
    set statuses
} -result {no_l 1 no_w 1 resistor_l 1 resistor_w 1 suffix 1 mult 1 mf 1 nf 1 quote 1 twice 1 unclosed 1 stray_ends 1 no_device 1 absent 1}

test entry-2.3 {an error is printed with the script's name} -body {
    entry $clean_sizes [dict get $bad_netlists no_l]
} -match glob -result {1 {sizes.tcl: *no_l.spice:48: XM11: nfet_01v8_lvt without L}}

test entry-2.4 {a wrong argument count exits 1} -body {
    list [lindex [entry $clean_sizes] 0] [lindex [entry] 0]
} -result {1 1}

file delete -force $scratch
cleanupTests
