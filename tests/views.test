# =============================================================================
# views.test    Tests for the configuration and bench writers
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root layout sweep.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Runs a writer from the given project root; returns {exit-code output}.
proc writer {folder script args} {
    set here [pwd]
    cd $folder
    set code [catch {exec tclsh [file join $::root {*}$script] {*}$args 2>@1} output options]
    cd $here
    if {$code} {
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

proc count_lines {text pattern} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    return $count
}

set mirrors [lmap {cell generator params} $sweep {
    if {$generator ni {mirror_interdigitated mirror_centroid}} continue
    set cell
}]

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

test config-1.1 {committed configuration equals the written one} -body {
    lassign [writer $root {layout config.tcl}] status text
    expr {$status == 0 && "$text\n" eq [read_text [file join $root signoff primitives.toml]]}
} -result 1

test config-1.2 {every sweep cell is in the configuration once} -body {
    set text [read_text [file join $root signoff primitives.toml]]
    set missing {}
    foreach {cell generator params} $sweep {
        if {[regexp -all "\"$cell\"" $text] != 1} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test config-1.3 {a garbled sweep stops the writer} -body {
    lassign [writer [file join $cases sweep_garbled] {layout config.tcl}] status text
    list [expr {$status != 0}] [string match "*sweep:*" $text]
} -result {1 1}

# -----------------------------------------------------------------------------
# Mirror bench
# -----------------------------------------------------------------------------

test bench-1.1 {one instance and one measure per mirror cell} -setup {
    set deck [file join [makeDirectory bench] mirror.spice]
} -body {
    lassign [writer $root {benches mirror.tcl} $deck] status output
    set text [read_text $deck]
    list $status \
        [count_lines $text {^X\d+ ref\d+ out\d+ (0|vdd) }] \
        [count_lines $text {^\s+print ratio_error$}] \
        [regexp {foreach iu 100n 1u} $text] \
        [string match "\\**" [string index $text 0]]
} -cleanup {
    removeDirectory bench
} -result [list 0 [llength $mirrors] [llength $mirrors] 1 1]

test bench-1.2 {PMOS mirrors sink their reference to ground, NMOS take it from vdd} -setup {
    set deck [file join [makeDirectory bench] mirror.spice]
} -body {
    writer $root {benches mirror.tcl} $deck
    set text [read_text $deck]
    list [regexp {X3 ref3 out3 vdd mid_plvt_2to3\nIref3 ref3 0 \{iunit\*2\}} $text] \
         [regexp {X2 ref2 out2 0 mid_nlvt_1to4\nIref2 vdd ref2 \{iunit\*1\}} $text] \
         [regexp {ratio_error = abs\(abs\(i\(Vout2\)\) / \(1 \* \$iu\) / 4.0 - 1\)} $text]
} -cleanup {
    removeDirectory bench
} -result {1 1 1}

test bench-1.3 {a sweep with no mirror writes no deck} -setup {
    set deck [file join [makeDirectory bench] mirror.spice]
} -body {
    lassign [writer [file join $cases sweep_no_mirror] {benches mirror.tcl} $deck] status output
    list [expr {$status != 0}] [file exists $deck]
} -cleanup {
    removeDirectory bench
} -result {1 0}

test bench-1.4 {a missing output argument is refused} -body {
    lindex [writer $root {benches mirror.tcl}] 0
} -result 2

test bench-1.5 {a garbled sweep stops the bench writer} -setup {
    set deck [file join [makeDirectory bench] mirror.spice]
} -body {
    lassign [writer [file join $cases sweep_garbled] {benches mirror.tcl} $deck] status output
    list [expr {$status != 0}] [file exists $deck]
} -cleanup {
    removeDirectory bench
} -result {1 0}

cleanupTests
