# =============================================================================
# netlist.test    Tests for the schematic netlist writer
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root layout primitives]
set parts   {params pattern generators ring netlist}

foreach part $parts {
    source [file join $library $part.tcl]
}
source [file join $root layout sweep.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Device names with their multipliers, in deck order
proc multipliers {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s.*\sm=(\d+)$} $line -> name multiplier]} {
            lappend result $name $multiplier
        }
    }
    return $result
}

proc subckt {text} {
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} {
            return $line
        }
    }
    return ""
}

proc sorted {fingers} {
    lsort -stride 2 -index 0 $fingers
}

# Fingers per device in the netlist, keyed by {d g s b model w l}
proc netlist_fingers {generator params} {
    set fingers [dict create]
    foreach line [lindex [prim::netlist::devices $generator $params] 1] {
        if {![regexp {^X\S+\s+(\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) m=(\d+)$} \
                $line -> d g s b model w l multiplier]} {
            error "unreadable device line '$line'"
        }
        dict incr fingers [list $d $g $s $b $model $w $l] $multiplier
    }
    return [sorted $fingers]
}

# Fingers per device in the placement, from the generator's own plan
proc placed_fingers {generator params} {
    if {$generator in {ring_substrate ring_nwell}} {
        set kind [expr {$generator eq "ring_substrate" ? "p" : "n"}]
        set device [prim::ring::probe $kind $params]
        if {$device eq ""} {
            return {}
        }
        set grid  {{M}}
        set units [dict create M [dict create device $device g g d d s s]]
        set body  [dict get $params net]
    } else {
        set plan  [prim::${generator}::plan $params]
        set grid  [dict get $plan grid]
        set units [dict get $plan units]
        set body  [dict get $plan rail]
    }

    set fingers [dict create]
    dict for {name unit} $units {
        set count [prim::pattern::count $grid $name]
        if {$count == 0} {
            continue
        }
        set device [dict get $unit device]
        set key [list [dict get $unit d] [dict get $unit g] [dict get $unit s] $body \
            [dict get $device model] [dict get $device w] [dict get $device l]]
        dict incr fingers $key [expr {$count * [dict get $device nf]}]
    }
    return [sorted $fingers]
}

proc failure {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

# -----------------------------------------------------------------------------
# Loading
# -----------------------------------------------------------------------------

test load-1.1 {the netlist parts load in an interpreter without Magic} -body {
    set child [interp create]
    try {
        foreach part $parts {
            $child eval [list source [file join $library $part.tcl]]
        }
        list [$child eval {info commands ::box}] [lmap name {
            device mirror_interdigitated mirror_centroid pair ring_substrate ring_nwell
        } {
            llength [$child eval [list info procs ::prim::$name]]
        }]
    } finally {
        interp delete $child
    }
} -result {{} {1 1 1 1 1 1}}

# -----------------------------------------------------------------------------
# Multipliers
# -----------------------------------------------------------------------------

test spice-1.1 {interdigitated 1:4 counts two fingers per unit} -body {
    multipliers [prim::netlist::spice mirror_interdigitated mid \
        {type nlvt w 2 l 1 nf 2 ratio {1 4}}]
} -result {REF 2 OUT 8 DUMMY 4}

test spice-1.2 {interdigitated 1:3 splits units into one finger each} -body {
    multipliers [prim::netlist::spice mirror_interdigitated mid \
        {type nlvt w 0.42 l 0.35 nf 2 ratio {1 3}}]
} -result {REF 2 OUT 6 DUMMY 2}

test spice-1.3 {interdigitated 2:3 keeps whole units} -body {
    multipliers [prim::netlist::spice mirror_interdigitated mid \
        {type plvt w 2 l 4 nf 1 ratio {2 3}}]
} -result {REF 2 OUT 3 DUMMY 2}

test spice-1.4 {interdigitated dummies at both ends} -body {
    multipliers [prim::netlist::spice mirror_interdigitated mid \
        {type nlvt w 1 l 0.5 nf 2 ratio {2 2} dummies 3}]
} -result {REF 4 OUT 4 DUMMY 12}

test spice-1.5 {centroid 2:6 in two rows has a ring of 16 dummy units} -body {
    multipliers [prim::netlist::spice mirror_centroid mcc \
        {type nlvt w 2 l 2 nf 2 ratio {2 6} rows 2 dummies 1}]
} -result {REF 4 OUT 12 DUMMY 32}

test spice-1.6 {centroid 1:8 in three rows has a ring of 16 dummy units} -body {
    multipliers [prim::netlist::spice mirror_centroid mcc \
        {type plvt w 1 l 4 nf 1 ratio {1 8} rows 3}]
} -result {REF 1 OUT 8 DUMMY 16}

test spice-1.7 {centroid 2:2 with a ring two units wide} -body {
    multipliers [prim::netlist::spice mirror_centroid mcc \
        {type nlvt w 1 l 1 nf 1 ratio {2 2} rows 2 dummies 2}]
} -result {REF 2 OUT 2 DUMMY 32}

test spice-1.8 {pair with a tail of its own finger count} -body {
    multipliers [prim::netlist::spice pair pair \
        {type nlvt w 2 l 1 nf 2 units 2 tail 1 tail_units 2 tail_nf 4}]
} -result {A 4 B 4 DUMMY 4 TAIL 8}

test spice-1.9 {pair of four units per side} -body {
    multipliers [prim::netlist::spice pair pair \
        {type plvt w 5 l 4 nf 4 units 4 tail 1 tail_units 2 tail_nf 2}]
} -result {A 16 B 16 DUMMY 8 TAIL 4}

test spice-1.10 {pair without a tail} -body {
    multipliers [prim::netlist::spice pair pair {type nlvt w 0.42 l 0.35 nf 1 tail 0}]
} -result {A 2 B 2 DUMMY 2}

test spice-1.11 {single device} -body {
    multipliers [prim::netlist::spice device dev {type plvt w 5 l 4 nf 4}]
} -result {M 4}

test spice-1.12 {ring probe} -body {
    multipliers [prim::netlist::spice ring_nwell ring \
        {inner {3 30} width 0.5 net vpwr probe {type plvt w 2 l 0.5 nf 2}}]
} -result {M 2}

test spice-1.13 {ring without a probe has no device} -body {
    multipliers [prim::netlist::spice ring_substrate ring {inner {1 1} width 0.41 net vss}]
} -result {}

# -----------------------------------------------------------------------------
# Ports and decks
# -----------------------------------------------------------------------------

test ports-1.1 {NMOS mirror ports end on vss} -body {
    subckt [prim::netlist::spice mirror_interdigitated mid_nlvt_1to4 \
        {type nlvt w 2 l 1 nf 2 ratio {1 4}}]
} -result {.subckt mid_nlvt_1to4 ref out vss}

test ports-1.2 {PMOS mirror ports end on vdd} -body {
    subckt [prim::netlist::spice mirror_centroid mcc_plvt_1to8 \
        {type plvt w 1 l 4 nf 1 ratio {1 8} rows 3}]
} -result {.subckt mcc_plvt_1to8 ref out vdd}

test ports-1.3 {pair with a tail adds vbias before the rail} -body {
    subckt [prim::netlist::spice pair pair_plvt_large \
        {type plvt w 5 l 4 nf 4 units 4 tail 1 tail_units 2 tail_nf 2}]
} -result {.subckt pair_plvt_large ina inb outa outb tail vbias vdd}

test ports-1.4 {pair without a tail} -body {
    subckt [prim::netlist::spice pair pair_nlvt_min {type nlvt w 0.42 l 0.35 nf 1 tail 0}]
} -result {.subckt pair_nlvt_min ina inb outa outb tail vss}

test ports-1.5 {device ports} -body {
    subckt [prim::netlist::spice device dev_nnative_min {type nnative w 0.42 l 0.5 nf 1}]
} -result {.subckt dev_nnative_min d g s b}

test ports-1.6 {ring probe ports end on the ring net} -body {
    subckt [prim::netlist::spice ring_substrate ring_sub_tall \
        {inner {3 30} width 0.5 net gnd probe {type nlvt w 1 l 1 nf 2}}]
} -result {.subckt ring_sub_tall d g s gnd}

test deck-1.1 {whole deck of an NMOS mirror} -body {
    prim::netlist::spice mirror_interdigitated mid_nlvt_1to4 {type nlvt w 2 l 1 nf 2 ratio {1 4}}
} -result {* mid_nlvt_1to4    written by layout/primitives/netlist.tcl from its parameters
.subckt mid_nlvt_1to4 ref out vss
XREF    ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XOUT    out ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8
XDUMMY  vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4
.ends mid_nlvt_1to4
}

test deck-1.2 {whole deck of a ring without a probe} -body {
    prim::netlist::spice ring_substrate ring_bare {inner {1 1} width 0.41 net vss}
} -result {* ring_bare    written by layout/primitives/netlist.tcl from its parameters
.subckt ring_bare vss
.ends ring_bare
}

test deck-1.3 {the tail device sits between tail and the rail with its own fingers} -body {
    lindex [split [prim::netlist::spice pair pair_nlvt_tail \
        {type nlvt w 2 l 1 nf 2 tail 1 tail_units 2 tail_nf 4}] \n] 5
} -result {XTAIL   tail vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8}

# -----------------------------------------------------------------------------
# Netlist against placement
# -----------------------------------------------------------------------------

test sweep-1.1 {every sweep cell has as many fingers per device as its placement} -body {
    set faults {}
    set checked 0
    foreach {cell generator params} $sweep {
        set netlist [netlist_fingers $generator $params]
        set placed  [placed_fingers $generator $params]
        if {$netlist ne $placed} {
            lappend faults [list $cell netlist $netlist placed $placed]
        }
        incr checked
    }
    list $checked $faults
} -result [list [expr {[llength $sweep] / 3}] {}]

test sweep-1.2 {the comparison sees a wrong dummy count} -body {
    set params {type nlvt w 1 l 1 nf 2 ratio {2 2} dummies 2}
    set placed [placed_fingers mirror_interdigitated [dict replace $params dummies 1]]
    expr {[netlist_fingers mirror_interdigitated $params] eq $placed}
} -result 0

# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

set cases {
    garbled-brace       mirror_interdigitated  "\{type nlvt"                                 params
    garbled-odd         device                 {type nlvt w}                                 params
    garbled-ring        ring_nwell             {inner {1 1} width}                           params
    no-type             device                 {w 1 l 1 nf 1}                                type
    no-l                device                 {type nlvt w 1 nf 1}                          l
    no-ratio            mirror_interdigitated  {type nlvt w 1 l 1 nf 2}                      ratio
    no-rows             mirror_centroid        {type nlvt w 1 l 1 nf 2 ratio {2 2}}          rows
    no-tail             pair                   {type nlvt w 1 l 1 nf 2}                      tail
    no-tail-nf          pair                   {type nlvt w 1 l 1 nf 2 tail 1 tail_units 2}  tail_nf
    no-net              ring_nwell             {inner {1 1} width 0.5}                       net
    unknown-type        device                 {type nokit_nfet w 1 l 1 nf 1}                type
    unknown-generator   resistor               {type nlvt w 1 l 1 nf 1}                      generator
    odd-split           mirror_interdigitated  {type nlvt w 1 l 1 nf 1 ratio {1 3}}          nf
    native-pair         pair                   {type nnative w 1 l 0.5 nf 1 tail 0}          type
    rows-not-dividing   mirror_centroid        {type nlvt w 1 l 1 nf 1 ratio {2 6} rows 3}   rows
    wrong-probe         ring_substrate         {inner {1 1} width 0.5 net vss probe {type plvt w 1 l 1 nf 1}} probe
}

foreach {id generator params key} $cases {
    test bad-$id "netlist of $generator fails naming $key" \
        -body [list failure [list prim::netlist::spice $generator bad $params]] \
        -match glob -result [list [list PRIM PARAM $key] "$key: *"]
}

cleanupTests
