# =============================================================================
# capacitor_bench.test    Tests for the capacitor array bench writer
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set library [file join $root layout primitives]
foreach part {params pattern generators ring capacitor netlist} {
    source [file join $library $part.tcl]
}
source [file join $root layout sweep.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Runs the writer from the given project root; returns {exit-code output}.
proc writer {folder args} {
    set here [pwd]
    cd $folder
    set code [catch {exec tclsh [file join $::root benches capacitor.tcl] {*}$args 2>@1} output options]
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

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc grounded {params cap} {
    set rail [expr {[dict exists $params dummy_net] ? [dict get $params dummy_net] : "vss"}]
    expr {[dict get $cap bottom] eq $rail}
}

# Printed figures in deck order, as {name cell capacitor} triples: a ratio
# error for every capacitor after the first of its kind, floating or
# grounded, and the grounded errors after the array's capacitors when it
# holds a floating one
proc labels {} {
    set result {}
    foreach {cell generator params} $::sweep {
        if {$generator ne "capacitor_array"} {
            continue
        }
        set k 0
        set seen {}
        set later {}
        foreach cap [dict get $params caps] {
            incr k
            set kind [grounded $params $cap]
            lappend result [list capacitance $cell $k]
            if {$kind in $seen} {
                lappend result [list ratio_error $cell $k]
            }
            lappend seen $kind
            if {$kind} {
                lappend later [list grounded_error $cell $k]
            }
            if {[dict exists $cap both] && [dict get $cap both]} {
                lappend result [list plate_imbalance $cell $k]
            }
        }
        if {0 in $seen} {
            lappend result {*}$later
        }
    }
    return $result
}

# Capacitor cells of the sweep with their capacitor, both-way and figure
# counts
set arrays {}
set capacitors 0
set turned 0
foreach {cell generator params} $sweep {
    if {$generator ne "capacitor_array"} {
        continue
    }
    lappend arrays $cell
    foreach cap [dict get $params caps] {
        incr capacitors
        if {[dict exists $cap both] && [dict get $cap both]} {
            incr turned
        }
    }
}
set ratios [llength [lsearch -all -index 0 [labels] ratio_error]]
set groundeds [llength [lsearch -all -index 0 [labels] grounded_error]]

# The value printed for one capacitor of one cell
proc figure {values name cell k} {
    set position 0
    foreach label [labels] {
        if {[lindex $label 0] ne $name} {
            continue
        }
        if {[lrange $label 1 2] eq [list $cell $k]} {
            return [lindex [dict get $values $name] $position]
        }
        incr position
    }
    error "no $name for $cell capacitor $k"
}

# Writes the bench, runs it at tt on the schematic netlists with the given
# edits made to them, and returns every printed name with its values.
proc run_bench {edits} {
    global env root sweep
    set cells ""
    foreach {cell generator params} $sweep {
        if {$generator eq "capacitor_array"} {
            append cells [prim::netlist::spice $generator $cell $params]
        }
    }
    set planted [string map $edits $cells]
    if {[llength $edits] && $planted eq $cells} {
        error "the planted edit found nothing to change"
    }
    set folder [exec mktemp -d]
    try {
        set deck [file join $folder bench.spice]
        exec tclsh [file join $root benches capacitor.tcl] $deck 2>@1
        set body [lrange [split [read_text $deck] \n] 1 end]
        set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
        set models [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
        write_text [file join $folder run.sp] \
            "* capacitor bench check\n.lib $models tt\n.param vdd=1.0\n$planted\n[join $body \n]"
        set here [pwd]
        cd $folder
        catch {exec ngspice -b run.sp 2>@1} output
        cd $here
        if {[regexp -line {^\s*(Error|error:).*$} $output line]} {
            error "ngspice: $line"
        }
        set values [dict create]
        foreach line [split $output \n] {
            if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict lappend values $name $value
            }
        }
        return $values
    } finally {
        file delete -force $folder
    }
}

# Runs are shared between cases, because each ngspice start loads the kit.
set outputs [dict create]
proc once {key edits} {
    global outputs
    if {![dict exists $outputs $key]} {
        dict set outputs $key [run_bench $edits]
    }
    return [dict get $outputs $key]
}

# One unit of the kit's model at tt: 2 fF/um2 over the drawn size grown by
# the model's 0.15 um, which stands for the perimeter.
proc unit_capacitance {w l} {
    expr {2e-15 * ($w + 0.15) * ($l + 0.15)}
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

test capbench-1.1 {one copy and one figure per capacitor, one more copy per capacitor turned both ways} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    lassign [writer $root $deck] status output
    set text [read_text $deck]
    list $status \
        [count_lines $text {^Xc\d+k\d+b? }] \
        [count_lines $text {^print capacitance$}] \
        [count_lines $text {^print ratio_error$}] \
        [count_lines $text {^print plate_imbalance$}] \
        [string index $text 0] \
        [regexp {\nac lin 1 1e6 1e6\n} $text]
} -cleanup {
    removeDirectory bench
} -result [list 0 [expr {$capacitors + $turned}] $capacitors $ratios $turned * 1]

test capbench-1.2 {every cell of the sweep is instantiated by name} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    writer $root $deck
    set text [read_text $deck]
    lmap cell $arrays {regexp "\nXc\\d+k1 \[^\n\]* $cell\n" $text}
} -cleanup {
    removeDirectory bench
} -result [lrepeat [llength $arrays] 1]

test capbench-1.3 {each copy holds every net on a zero-volt source and drives one of them} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    writer $root $deck
    set text [read_text $deck]
    set faults {}
    foreach line [split $text \n] {
        if {[regexp {^X(c\d+k\d+b?) (.*) (\S+)$} $line -> tag nodes cell]} {
            set driven 0
            foreach node $nodes {
                set net [string range $node [string length $tag]+1 end]
                if {![regexp "\nV${tag}_$net $node 0 dc 0 ac (\[01\])\n" $text -> ac]} {
                    lappend faults "$tag $net has no source"
                }
                incr driven $ac
            }
            if {$driven != 1} {
                lappend faults "$tag drives $driven nets"
            }
        }
    }
    set faults
} -cleanup {
    removeDirectory bench
} -result {}

test capbench-1.4 {the third capacitor of the 1:2:4 array drives t4 and reads com} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    writer $root $deck
    set text [read_text $deck]
    set index [expr {[lsearch $arrays cap_124_10u] + 1}]
    set tag c${index}k3
    list [regexp "\nX$tag ${tag}_t1 ${tag}_com ${tag}_t2 ${tag}_t4 ${tag}_vss cap_124_10u\n" $text] \
         [regexp "\nV${tag}_t4 ${tag}_t4 0 dc 0 ac 1\n" $text] \
         [regexp "\nlet capacitance = abs\\(imag\\(i\\(V${tag}_com\\)\\)\\) / 6\\.2831853072e\\+06\n" $text] \
         [regexp "\nlet ratio_error = abs\\(\\(c$tag / cc${index}k1\\) / \\(4 / 1\\) - 1\\)\n" $text]
} -cleanup {
    removeDirectory bench
} -result {1 1 1 1}

test capbench-1.5 {the plate imbalance copy drives the bottom net, and both copies read the dummy net} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    writer $root $deck
    set text [read_text $deck]
    set index [expr {[lsearch $arrays cap_ab_8u] + 1}]
    set tag c${index}k1
    list [regexp "\nV${tag}b_an ${tag}b_an 0 dc 0 ac 1\n" $text] \
         [regexp "\nlet plate_imbalance = abs\\(imag\\(i\\(V${tag}_vss\\)\\) - imag\\(i\\(V${tag}b_vss\\)\\)\\) / 6\\.2831853072e\\+06 / c$tag\n" $text]
} -cleanup {
    removeDirectory bench
} -result {1 1}

test capbench-1.10 {node A's grounded capacitors read vss, compare with each other and with the floating unit} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    writer $root $deck
    set text [read_text $deck]
    set index [expr {[lsearch $arrays cap_node_a] + 1}]
    set tag c${index}k
    list [regexp "\nlet capacitance = abs\\(imag\\(i\\(V${tag}2_vss\\)\\)\\) / 6\\.2831853072e\\+06\n" $text] \
         [regexp "\nlet ratio_error = abs\\(\\(c${tag}3 / c${tag}2\\) / \\(9 / 9\\) - 1\\)\n" $text] \
         [regexp "\nlet grounded_error = c${tag}2 / \\(9 \\* c${tag}1 / 64\\) - 1\nprint grounded_error\nlet grounded_error = c${tag}3 / \\(9 \\* c${tag}1 / 64\\) - 1\n" $text] \
         [llength [regexp -all -inline {print grounded_error} $text]]
} -cleanup {
    removeDirectory bench
} -result [list 1 1 1 $groundeds]

test capbench-1.6 {a sweep without capacitor arrays writes no deck} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    lassign [writer [file join $cases sweep_no_mirror] $deck] status output
    list [expr {$status != 0}] [file exists $deck] [string match "*no capacitor_array cell*" $output]
} -cleanup {
    removeDirectory bench
} -result {1 0 1}

test capbench-1.7 {a missing output argument is refused} -body {
    lindex [writer $root] 0
} -result 2

test capbench-1.8 {a garbled sweep stops the writer} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    lassign [writer [file join $cases sweep_garbled] $deck] status output
    list [expr {$status != 0}] [file exists $deck]
} -cleanup {
    removeDirectory bench
} -result {1 0}

test capbench-1.9 {a capacitor cell that the generator refuses stops the writer} -setup {
    set deck [file join [makeDirectory bench] capacitor.spice]
} -body {
    lassign [writer [file join $cases sweep_bad_capacitor] $deck] status output
    list [expr {$status != 0}] [file exists $deck] [string match "*cap_small: unit: 1.99 is out of range*" $output]
} -cleanup {
    removeDirectory bench
} -result {1 0 1}

# -----------------------------------------------------------------------------
# Figures on the schematic netlists
# -----------------------------------------------------------------------------

# The 1:2:4 array's third capacitor with five units in place of four
set plant_ratio {
    "XC      t4 com sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4"
    "XC      t4 com sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5"
}

# 10 fF from node A's ap to vss, beside its first grounded capacitor
set plant_ground {
    "XB      ap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=9"
    "XB      ap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=9\nXPLANT  ap vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086 m=1"
}

# 10 fF from the floating array's an to its dummy net
set plant_plate {
    "XB      bp bn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4"
    "XB      bp bn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4\nXPLANT  an vss sky130_fd_pr__cap_mim_m3_1 w=2.086 l=2.086 m=1"
}

test capbench-sim-1.1 {each capacitance is the unit count times the kit's unit} -body {
    set values [once plain {}]
    set faults {}
    foreach {cell generator params} $sweep {
        if {$generator ne "capacitor_array"} {
            continue
        }
        lassign [dict get $params unit] w l
        set k 0
        foreach cap [dict get $params caps] {
            incr k
            set expected [expr {[dict get $cap units] * [unit_capacitance $w $l]}]
            set value [figure $values capacitance $cell $k]
            if {![near $value $expected 1e-4]} {
                lappend faults "$cell $k: $value, not $expected"
            }
        }
    }
    list [llength [dict get $values capacitance]] $faults
} -result [list $capacitors {}]

test capbench-sim-1.2 {without wiring every ratio error, plate imbalance and grounded error is nil} -body {
    set values [once plain {}]
    list [llength [dict get $values ratio_error]] [llength [dict get $values plate_imbalance]] \
        [llength [dict get $values grounded_error]] \
        [lmap value [concat [dict get $values ratio_error] [dict get $values plate_imbalance] \
                [dict get $values grounded_error]] {
            if {abs($value) < 1e-6} continue
            set value
        }]
} -result [list $ratios $turned $groundeds {}]

test capbench-sim-1.3 {five units where four are drawn read as a ratio error of 0.25} -body {
    set values [once planted [concat $plant_ratio $plant_plate]]
    list [near [figure $values ratio_error cap_124_10u 3] 0.25 1e-4] \
         [expr {[figure $values ratio_error cap_124_10u 2] < 1e-6}]
} -result {1 1}

# Hand result: 2 fF/um2 x 2.236 um x 2.236 um = 10.0 fF over the 8 units of
# 132.845 fF of capacitor A, so 0.00941.
test capbench-sim-1.4 {10 fF from one plate to the dummy net reads as its share of the capacitor} -body {
    set values [once planted [concat $plant_ratio $plant_plate]]
    set expected [expr {[unit_capacitance 2.086 2.086] / (8 * [unit_capacitance 8 8])}]
    list [near [figure $values plate_imbalance cap_ab_8u 1] $expected 1e-3] \
         [expr {[figure $values plate_imbalance cap_ab_8u 2] < 1e-6}] \
         [near $expected 0.00941 0.01]
} -result {1 1 1}

# Hand result: 10.0 fF over the 9 units of 132.845 fF of capacitor B, so
# 0.00837; the ratio error of C over B reads 1 / 1.00837 - 1.
test capbench-sim-1.5 {10 fF from a grounded capacitor's top net to vss reads as its grounded error} -body {
    set values [once grounded $plant_ground]
    set expected [expr {[unit_capacitance 2.086 2.086] / (9 * [unit_capacitance 8 8])}]
    list [near [figure $values grounded_error cap_node_a 2] $expected 1e-3] \
         [expr {abs([figure $values grounded_error cap_node_a 3]) < 1e-6}] \
         [near [figure $values ratio_error cap_node_a 3] [expr {1 - 1 / (1 + $expected)}] 1e-3] \
         [near $expected 0.00837 0.01]
} -result {1 1 1 1}

cleanupTests
