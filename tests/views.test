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
set pairs [lmap {cell generator params} $sweep {
    if {$generator ne "pair"} continue
    set cell
}]
set tailed [lmap {cell generator params} $sweep {
    if {$generator ne "pair" || ![dict get $params tail]} continue
    set cell
}]

proc numbers {first last} {
    set result {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend result $number
    }
    return $result
}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

test config-1.1 {committed configuration equals the written one} -body {
    lassign [writer $root {layout config.tcl}] status text
    expr {$status == 0 && "$text\n" eq [read_text [file join $root signoff primitives.toml]]}
} -result 1

test config-1.2 {every sweep cell is in the library list once} -body {
    set text [read_text [file join $root signoff primitives.toml]]
    if {![regexp {\n\[library\]\ncells +(= \[[^]]*\])} $text -> text]} {
        error "the configuration has no library list"
    }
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

test config-1.4 {the per-cell mismatch rows name every mirror and pair after the first} -body {
    set text [read_text [file join $root signoff primitives.toml]]
    list [regexp -line {^at\s+= \{mirror_cell = \[([0-9, ]*)\]\}$} $text -> mirror_list] \
         [string map {, {}} $mirror_list] \
         [regexp -line {^at\s+= \{pair_cell = \[([0-9, ]*)\]\}$} $text -> pair_list] \
         [string map {, {}} $pair_list]
} -result [list 1 [numbers 2 [llength $mirrors]] 1 [numbers 2 [llength $pairs]]]

# A Tcl file under benches/ either writes a primitive bench's deck or is the
# command of a band-pass bench.
test config-1.5 {every bench writer or bench command has its bench entry} -body {
    set decks [read_text [file join $root signoff primitives.toml]]
    set commands [read_text [file join $root signoff bandpass.toml]]
    lmap path [lsort [glob -directory [file join $root benches] *.tcl]] {
        set bench [file rootname [file tail $path]]
        expr {[regexp "name = \"$bench\"\ndeck = \"build/bench/$bench.spice\"" $decks]
            || [regexp "name = \"$bench\"\ndeck = \"build/bench/$bench.spice\"" $commands]
            || [regexp "name    = \"$bench\"\ncommand = \"tclsh benches/$bench.tcl\"" $commands]}
    }
} -result [lrepeat [llength [glob -directory [file join $root benches] *.tcl]] 1]

test config-1.6 {every fault patch has its entry and says that it is a test bug} -body {
    set text [read_text [file join $root signoff primitives.toml]][read_text [file join $root signoff bandpass.toml]]
    lmap path [lsort [glob -directory [file join $root tests faults] *.patch]] {
        set fault [file rootname [file tail $path]]
        list [regexp "name  = \"$fault\"\npatch = \"tests/faults/$fault.patch\"" $text] \
             [string match "Deliberate test bug:*" [read_text $path]]
    }
} -result [lrepeat [llength [glob -directory [file join $root tests faults] *.patch]] {1 1}]

test config-1.7 {every merged cell has its variable and its own extracted netlist} -body {
    set text [read_text [file join $root signoff primitives.toml]]
    list [lmap cell $merged {
        list [regexp -line "^merged_$cell +\\= \"build/merged/$cell.spice\"\$" $text] \
             [expr {[string first "\[\[cell\]\]\nname      = \"$cell\"\nextracted = \"\$merged_$cell\"\n" $text] >= 0}]
    }] [count_lines $text {^\[\[cell\]\]$}] [count_lines $text {^extracted}] [count_lines $text {^\[vars\]$}]
} -result [list [lrepeat [llength $merged] {1 1}] [llength $merged] [llength $merged] \
    [expr {[llength $merged] > 0}]]

test config-1.8 {every primitive fault build makes the merged netlists again} -body {
    set text [read_text [file join $root signoff primitives.toml]]
    set faults [count_lines $text {^\[\[fault\]\]$}]
    list [expr {$faults > 0}] \
        [expr {[count_lines $text {^build = "make -B build/layout.stamp bench merged-primitives"$}] == $faults}] \
        [expr {[count_lines $text {^build = }] == $faults}]
} -result {1 1 1}

test config-1.9 {a merged cell that is not in the sweep stops the writer} -body {
    lassign [writer [file join $cases sweep_bad_merged] {layout config.tcl}] status text
    list [expr {$status != 0}] [string match "*config: merged cell 'mcc_nlvt_1to8'*" $text]
} -result {1 1}

test config-1.10 {a sweep with no merged list stops the writer} -body {
    lassign [writer [file join $cases sweep_no_merged] {layout config.tcl}] status text
    list [expr {$status != 0}] [string match "*config: *no merged list*" $text]
} -result {1 1}

test config-1.11 {make merged extracts and merges every merged cell} -body {
    set here [pwd]
    cd $root
    try {
        set plan [exec make -n -B merged 2>@1]
    } finally {
        cd $here
    }
    list [lmap cell $merged {
        list [count_lines $plan "^signoff extract signoff/primitives.toml $cell -D merged_$cell= "] \
             [count_lines $plan "^tclsh layout/merge.tcl build/extracted/$cell.spice build/merged/$cell.spice\$"]
    }] [count_lines $plan {^signoff extract signoff/primitives.toml }]
} -result [list [lrepeat [llength $merged] {1 1}] [llength $merged]]

source [file join $root layout cells.tcl]
set drawn [lmap cell [cells::drawn [file join $root signoff bandpass.toml]] {dict get $cell name}]

test config-1.12 {every drawn band-pass cell has its variable and its own extracted netlist} -body {
    set text [read_text [file join $root signoff bandpass.toml]]
    list [lmap cell [cells::drawn [file join $root signoff bandpass.toml]] {
        set name [dict get $cell name]
        list [regexp -line "^merged_$name +\= \"build/merged/$name.spice\"\$" $text] \
             [expr {[dict exists $cell extracted] && [dict get $cell extracted] eq "\$merged_$name"}]
    }] [count_lines $text {^merged_}] [expr {[llength $drawn] > 0}]
} -result [list [lrepeat [llength $drawn] {1 1}] [llength $drawn] 1]

test config-1.13 {make merged extracts and merges every drawn band-pass cell} -body {
    set here [pwd]
    cd $root
    try {
        set plan [exec make -n -B merged 2>@1]
    } finally {
        cd $here
    }
    list [lmap cell $drawn {
        list [count_lines $plan "^signoff extract signoff/bandpass.toml $cell -D merged_$cell= "] \
             [count_lines $plan "^tclsh layout/merge.tcl build/extracted/$cell.spice build/merged/$cell.spice\$"]
    }] [count_lines $plan {^signoff extract signoff/bandpass.toml }] [count_lines $plan {^signoff extract }]
} -result [list [lrepeat [llength $drawn] {1 1}] [llength $drawn] [expr {[llength $merged] + [llength $drawn]}]]

test config-1.14 {every band-pass fault build makes the layout and the merged netlists again} -body {
    set text [read_text [file join $root signoff bandpass.toml]]
    set faults [count_lines $text {^\[\[fault\]\]$}]
    list [expr {$faults > 0}] [expr {[count_lines $text \
        {^build = "make -B schematic build/netlist/bandpass.spice build/bandpass.stamp merged-bandpass"$}] == $faults}] \
        [expr {[count_lines $text {^build = }] == $faults}]
} -result {1 1 1}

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

test bench-1.6 {one plain ratio a mirror, printed at the lower current only} -setup {
    set deck [file join [makeDirectory bench] mirror.spice]
} -body {
    writer $root {benches mirror.tcl} $deck
    set text [read_text $deck]
    list [count_lines $text {^\s+print ratio$}] \
         [regexp {\n  if \$iu = 100n\n} $text] \
         [regexp {\.param mirror_cell = 1\n} $text] \
         [regexp "if \\\$cell < 1 \\| \\\$cell > [llength $mirrors]\n" $text]
} -cleanup {
    removeDirectory bench
} -result [list [llength $mirrors] 1 1 1]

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

# -----------------------------------------------------------------------------
# Pair bench
# -----------------------------------------------------------------------------

test pair-bench-1.1 {one instance, two drain senses and one balance per pair cell} -setup {
    set deck [file join [makeDirectory bench] pair.spice]
} -body {
    lassign [writer $root {benches pair.tcl} $deck] status output
    set text [read_text $deck]
    list $status \
        [count_lines $text {^X\d+ ina\d+ inb\d+ outa\d+ outb\d+ tail\d+ }] \
        [count_lines $text {^Vs[ab]\d+ d[ab]\d+ out[ab]\d+ 0$}] \
        [count_lines $text {^\s+print balance$}] \
        [count_lines $text {^\s+print offset$}] \
        [string match "\\**" [string index $text 0]]
} -cleanup {
    removeDirectory bench
} -result [list 0 [llength $pairs] [expr {2 * [llength $pairs]}] [llength $pairs] [llength $pairs] 1]

test pair-bench-1.2 {the input halves carry the differential source with opposite signs} -setup {
    set deck [file join [makeDirectory bench] pair.spice]
} -body {
    writer $root {benches pair.tcl} $deck
    set text [read_text $deck]
    list [count_lines $text {^Ea\d+ ina\d+ cm\d+ vid 0 0\.5$}] \
         [count_lines $text {^Eb\d+ inb\d+ cm\d+ vid 0 -0\.5$}] \
         [regexp {\ndc Vid -0\.1 0\.1 0\.0005\n} $text]
} -cleanup {
    removeDirectory bench
} -result [list [llength $pairs] [llength $pairs] 1]

test pair-bench-1.3 {a tail device gets a bench diode, a tail-less pair an ideal tail} -setup {
    set deck [file join [makeDirectory bench] pair.spice]
} -body {
    writer $root {benches pair.tcl} $deck
    set text [read_text $deck]
    list [count_lines $text {^XD\d+ bias\d+ bias\d+ }] \
         [count_lines $text {^Itail\d+ }] \
         [regexp {\nX1 ina1 inb1 outa1 outb1 tail1 0 pair_nlvt_min\nItail1 tail1 0 \{2\*2\*iunit\}\n} $text] \
         [regexp {\nX3 ina3 inb3 outa3 outb3 tail3 bias3 vdd pair_plvt_large\nXD3 bias3 bias3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=1\nIbias3 bias3 0 \{2\*16\*iunit/4\}\n} $text]
} -cleanup {
    removeDirectory bench
} -result [list [llength $tailed] [expr {[llength $pairs] - [llength $tailed]}] 1 1]

test pair-bench-1.4 {a sweep with no pair writes no deck} -setup {
    set deck [file join [makeDirectory bench] pair.spice]
} -body {
    lassign [writer [file join $cases sweep_no_mirror] {benches pair.tcl} $deck] status output
    list [expr {$status != 0}] [file exists $deck]
} -cleanup {
    removeDirectory bench
} -result {1 0}

test pair-bench-1.5 {a missing output argument is refused} -body {
    lindex [writer $root {benches pair.tcl}] 0
} -result 2

test pair-bench-1.6 {a garbled sweep stops the pair bench writer} -setup {
    set deck [file join [makeDirectory bench] pair.spice]
} -body {
    lassign [writer [file join $cases sweep_garbled] {benches pair.tcl} $deck] status output
    list [expr {$status != 0}] [file exists $deck]
} -cleanup {
    removeDirectory bench
} -result {1 0}

cleanupTests
