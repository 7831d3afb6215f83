# =============================================================================
# bench_sim.test    Mirror and pair bench figures against hand results
# =============================================================================

# Each case writes a bench with its own writer, runs it in ngspice on the
# schematic netlists with one known error planted, and compares the printed
# figure with the value that error must give.

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root layout primitives]
foreach part {params pattern weights generators ring capacitor array netlist} {
    if {[file exists [file join $library $part.tcl]]} {
        source [file join $library $part.tcl]
    }
}
source [file join $root layout sweep.tcl]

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

# Schematic netlists of the sweep cells of the given generators
proc netlists {generators} {
    set text ""
    foreach {cell generator params} $::sweep {
        if {$generator in $generators} {
            append text [prim::netlist::spice $generator $cell $params]
        }
    }
    return $text
}

# Writes a bench, applies the edits to it, runs it at tt on the given cells and
# returns every printed name with its values, in order. Any ngspice error is
# raised.
proc run_bench {bench cells edits} {
    global env root
    set folder [exec mktemp -d]
    try {
        set deck [file join $folder bench.spice]
        exec tclsh [file join $root benches $bench.tcl] $deck 2>@1
        set body [string map $edits [read_text $deck]]
        set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
        set library [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
        write_text [file join $folder run.sp] \
            "* $bench bench check\n.lib $library tt\n.param vdd=1.0\n$cells\n[join [lrange [split $body \n] 1 end] \n]"
        set here [pwd]
        cd $folder
        set code [catch {exec ngspice -b run.sp 2>@1} output]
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
proc once {key script} {
    global outputs
    if {![dict exists $outputs $key]} {
        dict set outputs $key [uplevel 1 $script]
    }
    return [dict get $outputs $key]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set pair_count 0
set mirror_count 0
foreach {cell generator params} $sweep {
    if {$generator eq "pair"} {
        incr pair_count
    } elseif {$generator in {mirror_interdigitated mirror_centroid}} {
        incr mirror_count
    }
}

# A 1 mV source in series with pair 2's side a gate
set plant_pair2 {
    "Ea2 ina2 cm2 vid 0 0.5" "Vplant plant2 cm2 1m\nEa2 ina2 plant2 vid 0 0.5"
}

# -----------------------------------------------------------------------------
# Pair bench
# -----------------------------------------------------------------------------

proc planted_pair {selected} {
    once pair$selected {
        run_bench pair [netlists pair] [concat $::plant_pair2 [list "pair_cell = 1" "pair_cell = $selected"]]
    }
}

test pair-sim-1.1 {a 1 mV gate error in pair 2 reads as an offset of -1 mV} -body {
    set values [dict get [planted_pair 2] offset]
    list [llength $values] [near [lindex $values 0] -1e-3 0.02]
} -result {1 1}

test pair-sim-1.2 {the offset of an unplanted pair is not the planted one} -body {
    set values [dict get [planted_pair 1] offset]
    list [llength $values] [expr {abs([lindex $values 0]) < 1e-5}]
} -result {1 1}

# Hand result: Ia - Ib = gm dV with gm of one side, and Ia + Ib the tail, so
# balance = (gm/ID) dV / 2, about 0.013 for gm/ID near 26 /V.
test pair-sim-1.3 {the balance of the planted pair follows gm/ID times half the error} -body {
    set values [dict get [planted_pair 1] balance]
    set planted [lindex $values 1]
    list [llength $values] [expr {$planted > 0.009 && $planted < 0.018}] \
        [expr {[lindex $values 0] < 1e-6 && [lindex $values 2] < 1e-6}]
} -result [list $pair_count 1 1]

test pair-sim-1.4 {a pair_cell past the last pair stops the run} -body {
    catch {planted_pair [expr {$pair_count + 1}]} message
    string match "*out of range*" $message
} -result 1

# -----------------------------------------------------------------------------
# Mirror bench
# -----------------------------------------------------------------------------

# Mirror 2 of the sweep is 1:4; five output units in its schematic make 1:5.
set plant_mirror2 {"XOUT    out ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8" "XOUT    out ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=10"}

test mirror-sim-1.1 {the sweep's second mirror is still the 1:4 cell of nf 2} -body {
    set params [lindex $sweep [expr {3 * 5 + 2}]]
    lmap key {type w l nf ratio} {dict get $params $key}
} -result {nlvt 2 1 2 {1 4}}

proc planted_mirror {selected} {
    once mirror$selected {
        set netlist [netlists {mirror_interdigitated mirror_centroid}]
        set planted [string map $::plant_mirror2 $netlist]
        if {$planted eq $netlist} {
            error "the planted edit found nothing to change"
        }
        run_bench mirror $planted [list "mirror_cell = 1" "mirror_cell = $selected"]
    }
}

test mirror-sim-1.2 {five output units read as a ratio error of 0.25 at both currents} -body {
    set values [dict get [planted_mirror 2] ratio_error]
    list [llength $values] [near [lindex $values 1] 0.25 0.01] \
        [near [lindex $values [expr {$mirror_count + 1}]] 0.25 0.01]
} -result [list [expr {2 * $mirror_count}] 1 1]

test mirror-sim-1.3 {mirror_cell 2 prints its plain ratio once} -body {
    set values [dict get [planted_mirror 2] ratio]
    list [llength $values] [near [lindex $values 0] 5.0 0.01]
} -result {1 1}

test mirror-sim-1.4 {mirror_cell 1 prints the first mirror's ratio} -body {
    set values [dict get [planted_mirror 1] ratio]
    list [llength $values] [near [lindex $values 0] 1.0 0.01]
} -result {1 1}

# -----------------------------------------------------------------------------
# Array bench
# -----------------------------------------------------------------------------

set array_count 0
foreach {cell generator params} $sweep {
    if {$generator eq "mirror_array"} {
        incr array_count
    }
}

# The first array of the sweep is the loop tail; six units in its least
# weight of five read as an error of 0.2 on that output alone.
set plant_array1 {"XMT0    d0 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=5" "XMT0    d0 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=6"}

test array-sim-1.1 {the sweep's first array is still the loop tail} -body {
    set first [lsearch -exact $sweep mirror_array]
    set params [lindex $sweep [expr {$first + 1}]]
    list [lindex $sweep [expr {$first - 1}]] [dict get $params weights] [dict get $params w] [dict get $params l]
} -result {arr_loop_tail {5 10 20 40 80} 2 2}

proc planted_array {} {
    once array {
        set netlist [netlists mirror_array]
        set planted [string map $::plant_array1 $netlist]
        if {$planted eq $netlist} {
            error "the planted edit found nothing to change"
        }
        run_bench array $planted {}
    }
}

# Whether each weight of an array is stacked
proc stacked_flags {params} {
    lmap weight [dict get $params weights] {
        expr {[llength $weight] > 1 && [dict exists $weight stacked] && [dict get $weight stacked]}
    }
}

# Position of an output among the printed errors at one current: the bench
# steps the selected weight and prints every array that has it. Stacked
# weights print array_stacked_error, so they hold no position.
proc array_position {array weight} {
    set flags {}
    foreach {cell generator params} $::sweep {
        if {$generator eq "mirror_array"} {
            lappend flags [stacked_flags $params]
        }
    }
    set position 0
    for {set k 0} {$k < [tcl::mathfunc::max {*}[lmap entry $flags {llength $entry}]]} {incr k} {
        set a 0
        foreach entry $flags {
            incr a
            if {$k >= [llength $entry] || [lindex $entry $k]} {
                continue
            }
            if {$a == $array && $k == $weight} {
                return $position
            }
            incr position
        }
    }
    error "array $array has no weight $weight"
}

proc array_outputs {} {
    set count 0
    foreach {cell generator params} $::sweep {
        if {$generator eq "mirror_array"} {
            incr count [llength [lsearch -all -exact [stacked_flags $params] 0]]
        }
    }
    return $count
}

test array-sim-1.2 {six units in the least weight read as 0.2 at both currents} -body {
    set values [dict get [planted_array] array_error]
    set total [array_outputs]
    set index [array_position 1 0]
    list [llength $values] [near [lindex $values $index] 0.2 0.02] [near [lindex $values [expr {$total + $index}]] 0.2 0.02]
} -result [list [expr {2 * [array_outputs]}] 1 1]

test array-sim-1.3 {the other outputs of the planted array stay within 0.1%} -body {
    set values [dict get [planted_array] array_error]
    set total [array_outputs]
    lsort -unique [lmap weight {1 2 3 4} {
        set index [array_position 1 $weight]
        expr {[lindex $values $index] < 1e-3 && [lindex $values [expr {$total + $index}]] < 1e-3}
    }]
} -result 1

test array-sim-1.4 {each array prints the plain ratio of its least weight once} -body {
    set values [planted_array]
    list [llength [dict get $values array1_ratio]] [near [lindex [dict get $values array1_ratio] 0] 1.2 0.01] \
        [near [lindex [dict get $values array2_ratio] 0] 1.0 0.01] \
        [llength [lsearch -all -glob [dict keys $values] array*_ratio]]
} -result [list 1 1 1 $array_count]

cleanupTests
