# =============================================================================
# netlist.test    Tests for the schematic netlist writer
# =============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root layout primitives]
set parts   {params pattern weights generators ring capacitor array netlist}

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

# Fingers per device in the netlist, keyed by {d g s b model w l}, or units
# per capacitor keyed by {top bottom model w l}
proc netlist_fingers {generator params} {
    set fingers [dict create]
    foreach line [lindex [prim::netlist::devices $generator $params] 1] {
        if {[regexp {^X\S+\s+(\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) m=(\d+)$} \
                $line -> d g s b model w l multiplier]} {
            dict incr fingers [list $d $g $s $b $model $w $l] $multiplier
        } elseif {[regexp {^X\S+\s+(\S+) (\S+) (\S+) w=(\S+) l=(\S+) m=(\d+)$} \
                $line -> top bottom model w l multiplier]} {
            dict incr fingers [list $top $bottom $model [expr {double($w)}] [expr {double($l)}]] $multiplier
        } else {
            error "unreadable device line '$line'"
        }
    }
    return [sorted $fingers]
}

# Units per capacitor in the placement, strips counted from the grid's sides
proc placed_units {params} {
    set plan [prim::capacitor_array::plan $params]
    set params [dict get $plan params]
    set grid [dict get $plan grid]
    set model [dict get $params device]
    lassign [lmap value [dict get $plan unit] {expr {double($value)}}] w l
    set units [dict create]
    dict for {name nets} [dict get $plan names] {
        set count [prim::pattern::count $grid $name]
        if {$count} {
            dict incr units [list {*}$nets $model $w $l] $count
        }
    }
    if {[dict get $plan dummy] eq "strip"} {
        set rail [dict get $plan rail]
        dict incr units [list $rail $rail $model $w 1.0] [expr {2 * [llength [lindex $grid 0]]}]
        dict incr units [list $rail $rail $model 1.0 $l] [expr {2 * [llength $grid]}]
    }
    return [sorted $units]
}

# Fingers of a current array from the stripe nets of its plan: a finger
# between a source and a drain or a stack net is a unit, one between a
# stack net and its drain the upper unit of a stacked pair, one between two
# stripes of one net a dummy; each weight adds its chain of switches.
proc placed_array {params} {
    set plan [prim::mirror_array::plan $params]
    set device [dict get $plan device]
    set switch [dict get $plan switch]
    set model [dict get $device model]
    set w [dict get $device w]
    set l [dict get $device l]
    set fingers [dict create]
    foreach row [dict get $plan grid] {
        set nets [prim::mirror_array::stripes $row [dict get $plan ends] [dict get $plan kinds]]
        foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
            if {$a eq $b} {
                set key [list $a gate $a vss $model $w $l]
            } elseif {$a eq "vss" || $b eq "vss"} {
                set key [list [expr {$a eq "vss" ? $b : $a}] gate vss vss $model $w $l]
            } elseif {[regexp {^u(\d+)$} $a -> k] && $b eq "d$k" || [regexp {^u(\d+)$} $b -> k] && $a eq "d$k"} {
                set key [list d$k gate u$k vss $model $w $l]
            } else {
                error "a finger joins two drains, $a and $b"
            }
            dict incr fingers $key
        }
    }
    set k 0
    foreach record [dict get $plan records] {
        set gates [dict get $record gates]
        set from d$k
        set j 0
        foreach net $gates {
            incr j
            set to [expr {$j == [llength $gates] ? "out" : "s${k}_$j"}]
            dict incr fingers [list $to $net $from vss [dict get $switch model] [dict get $switch w] [dict get $switch l]]
            set from $to
        }
        incr k
    }
    return [sorted $fingers]
}

# Fingers per device in the placement, from the generator's own plan
proc placed_fingers {generator params} {
    if {$generator eq "capacitor_array"} {
        return [placed_units $params]
    }
    if {$generator eq "mirror_array"} {
        return [placed_array $params]
    }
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
            device mirror_interdigitated mirror_centroid pair ring_substrate ring_nwell capacitor_array
        } {
            llength [$child eval [list info procs ::prim::$name]]
        }]
    } finally {
        interp delete $child
    }
} -result {{} {1 1 1 1 1 1 1}}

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

test sweep-1.3 {the comparison sees a capacitor's unit count} -body {
    set params {unit {8 8} rows 2 caps {{top a bottom b units 4} {top c bottom b units 4}}}
    set placed [placed_fingers capacitor_array $params]
    set caps {{top a bottom b units 4} {top c bottom b units 6}}
    expr {[netlist_fingers capacitor_array [dict replace $params caps $caps]] eq $placed}
} -result 0

test sweep-1.2 {the comparison sees a wrong dummy count} -body {
    set params {type nlvt w 1 l 1 nf 2 ratio {2 2} dummies 2}
    set placed [placed_fingers mirror_interdigitated [dict replace $params dummies 1]]
    expr {[netlist_fingers mirror_interdigitated $params] eq $placed}
} -result 0

# -----------------------------------------------------------------------------
# Capacitor arrays
# -----------------------------------------------------------------------------

set floating {unit {8 8} rows 4 dummy strip caps {
    {top ap bottom an units 8 both 1} {top bp bottom bn units 8 both 1}}}
set ratioed {unit {10 10} rows 3 caps {
    {top t1 bottom com units 1} {top t2 bottom com units 2} {top t4 bottom com units 4}}}

test capnet-1.1 {both orientations give one line each, top plate first, with half the units} -body {
    lrange [split [prim::netlist::spice capacitor_array cap $floating] \n] 2 5
} -result {{XA      ap an sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4} {XA_T    an ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4} {XB      bp bn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4} {XB_T    bn bp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4}}

test capnet-1.2 {strips line the four sides of a four by four array} -body {
    multipliers [prim::netlist::spice capacitor_array cap $floating]
} -result {A 4 A_T 4 B 4 B_T 4 STRIPX 8 STRIPY 8}

test capnet-1.3 {1:2:4 in three rows has two spare units and a ring of sixteen} -body {
    multipliers [prim::netlist::spice capacitor_array cap $ratioed]
} -result {A 1 B 2 C 4 DUMMY 18}

test capnet-1.4 {an odd count widens four columns to five, and strips follow} -body {
    multipliers [prim::netlist::spice capacitor_array cap {unit {2 2} rows 3 dummy strip caps {
        {top t1 bottom com units 1} {top t2 bottom com units 2} {top t4 bottom com units 4}
        {top t8 bottom com units 8}}}]
} -result {A 1 B 2 C 4 E 8 STRIPX 10 STRIPY 6}

test capnet-1.5 {ports follow the first appearance of each net, then the dummy net} -body {
    subckt [prim::netlist::spice capacitor_array cap_124 $ratioed]
} -result {.subckt cap_124 t1 com t2 t4 vss}

test capnet-1.6 {the dummy net can be renamed} -body {
    set text [prim::netlist::spice capacitor_array cap [dict replace $ratioed dummy_net gnd]]
    list [subckt $text] [lindex [split $text \n] end-2]
} -result {{.subckt cap t1 com t2 t4 gnd} {XDUMMY  gnd gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=18}}

test capnet-1.7 {whole deck of a rectangular unit with strips} -body {
    prim::netlist::spice capacitor_array cap_rect {unit {7 9} rows 2 dummy strip caps {
        {top x1 bottom com units 2} {top x3 bottom com units 6}}}
} -result {* cap_rect    written by layout/primitives/netlist.tcl from its parameters
.subckt cap_rect x1 com x3 vss
XA      x1 com sky130_fd_pr__cap_mim_m3_1 w=7 l=9 m=2
XB      x3 com sky130_fd_pr__cap_mim_m3_1 w=7 l=9 m=6
XSTRIPX vss vss sky130_fd_pr__cap_mim_m3_1 w=7 l=1 m=8
XSTRIPY vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=9 m=4
.ends cap_rect
}

set node_a {unit {8 8} rows 6 dummy strip caps {
    {top ap bottom an units 64 both 1} {top ap bottom vss units 9} {top an bottom vss units 9}}}

test capnet-2.1 {grounded capacitors sit on the dummy net, which is a port once} -body {
    prim::netlist::spice capacitor_array cap_node_a $node_a
} -result {* cap_node_a    written by layout/primitives/netlist.tcl from its parameters
.subckt cap_node_a ap an vss
XA      ap an sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=32
XA_T    an ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=32
XB      ap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=9
XC      an vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=9
XSTRIPX vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=1 m=28
XSTRIPY vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=8 m=12
XDUMMY  vss vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=2
.ends cap_node_a
}

test capnet-2.2 {two odd counts of nine pair off and leave ten columns even} -body {
    multipliers [prim::netlist::spice capacitor_array cap {unit {8 8} rows 2 caps {
        {top a bottom vss units 9} {top b bottom vss units 9}}}]
} -result {A 9 B 9 DUMMY 26}

test capnet-2.3 {a pair and an odd count left over widen eight columns to nine} -body {
    multipliers [prim::netlist::spice capacitor_array cap {unit {8 8} rows 3 caps {
        {top a bottom vss units 9} {top b bottom vss units 9} {top c bottom vss units 5}}}]
} -result {A 9 B 9 C 5 DUMMY 32}

test capnet-2.4 {the placement of node A's array holds the netlist's units} -body {
    expr {[netlist_fingers capacitor_array $node_a] eq [placed_fingers capacitor_array $node_a]}
} -result 1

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
    cap-small-unit      capacitor_array        {unit {1.99 8} rows 1 caps {{top a bottom b units 2}}}  unit
    cap-large-unit      capacitor_array        {unit {8 30.01} rows 1 caps {{top a bottom b units 2}}} unit
    cap-nokit           capacitor_array        {unit {8 8} rows 1 caps {{top a bottom b units 2}} device nokit_cap} device
    cap-no-caps         capacitor_array        {unit {8 8} rows 1}                                     caps
    cap-no-unit         capacitor_array        {rows 1 caps {{top a bottom b units 2}}}                unit
    cap-two-odd         capacitor_array        {unit {8 8} rows 1 caps {{top a bottom b units 1} {top c bottom d units 3}}} caps
    cap-garbled         capacitor_array        {unit {8 8} rows}                                       params
    cap-rail-top        capacitor_array        {unit {8 8} rows 1 caps {{top vss bottom a units 2}}}   dummy_net
    cap-rail-both       capacitor_array        {unit {8 8} rows 1 caps {{top a bottom vss units 2 both 1}}} dummy_net
    cap-odd-unmatched   capacitor_array        {unit {8 8} rows 2 caps {{top a bottom vss units 9} {top b bottom vss units 7}}} caps
}

foreach {id generator params key} $cases {
    test bad-$id "netlist of $generator fails naming $key" \
        -body [list failure [list prim::netlist::spice $generator bad $params]] \
        -match glob -result [list [list PRIM PARAM $key] "$key: *"]
}

cleanupTests
