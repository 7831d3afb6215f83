# =============================================================================
# params.magic.test    Generator parameter checks in Magic
# =============================================================================

# Magic reads a command-line file without the .tcl suffix as a layout, so
# tests/run.tcl sources this file from a small .tcl script. It runs in an
# empty folder because the generators save unit cells into the current one.

# Magic leaves its own options in argv, which tcltest would take for its own.
set argv {}
set argc 0

package require tcltest 2
namespace import ::tcltest::*

set library [file join [file dirname [file dirname [file normalize [info script]]]] \
    layout primitives]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Calls a generator and records what it left behind in Magic
proc attempt {generator cell params} {
    set before [cellname list allcells]
    set code [catch {prim::$generator $cell $params} message options]
    set after [cellname list allcells]
    set created [lsort [lmap name $after {
        if {$name in $before} continue
        set name
    }]]
    set errorcode [expr {$code == 1 ? [dict get $options -errorcode] : ""}]
    return [dict create code $code message $message errorcode $errorcode \
        created $created drawn [list [expr {$cell in $after}] $created]]
}

# Port names of a drawn cell in index order
proc magic_ports {cell} {
    load $cell -silent
    select top cell
    set names {}
    set last [port last]
    for {set index [port first]} {$index >= 1 && $index <= $last} {incr index} {
        lappend names [port $index name]
    }
    return $names
}

# Created cells other than the cell itself and unit cells
proc strays {cell created} {
    lmap name $created {
        if {$name eq $cell || [string match prim_* $name]} continue
        set name
    }
}

# Magic stays at its prompt after a script error, so every step runs under
# one catch that ends Magic with a failure status.
set status [catch {
    source [file join $library primitives.tcl]

    # -------------------------------------------------------------------------
    # Valid cells
    # -------------------------------------------------------------------------

    set valid {
        mirror_interdigitated  ok_mid       {type nlvt w 0.5  l 0.35 nf 2 ratio {1 3}}            {ref out vss}
        device                 ok_device    {type nlvt w 0.42 l 0.35 nf 1}                        {d g s b}
        mirror_centroid        ok_mcc       {type nlvt w 0.42 l 0.35 nf 1 ratio {2 2} rows 2}     {ref out vss}
        pair                   ok_pair      {type nlvt w 0.42 l 0.35 nf 1 tail 0}                 {ina inb outa outb tail vss}
        ring_substrate         ok_ring_sub  {inner {1 1} width 0.41 net vss}                      {vss}
        ring_nwell             ok_ring_nw   {inner {1 1} width 0.41 net vdd probe {type plvt w 0.42 l 0.35 nf 1}}  {d g s vdd}
        capacitor_array        ok_cap       {unit {2 2} rows 2 caps {{top a bottom b units 2} {top c bottom b units 2}}}  {a b c vss}
        mirror_array           ok_arr       {type nlvt w 0.42 l 0.5 weights {1 2} rows 2}        {out gate vss f1 f0}
    }

    foreach {generator cell params ports} $valid {
        set result [attempt $generator $cell $params]

        test draw-$generator.1 "$generator draws $cell without an error" \
            -body [list dict get $result code] -result 0
        test draw-$generator.2 "$generator leaves $cell and unit cells only" \
            -body [list strays $cell [dict get $result created]] -result {}
        test draw-$generator.3 "$cell carries its ports in Magic" \
            -body [list magic_ports $cell] -result $ports
        test draw-$generator.4 "$cell ports follow the netlist's port order" \
            -body [list lindex [prim::netlist::devices $generator $params] 0] -result $ports
    }

    test draw-capacitor.1 {a capacitor array turned both ways with strips and its own dummy net} -body {
        set result [attempt capacitor_array ok_cap_strip {unit {2.5 3} rows 2 dummy strip dummy_net gnd
            caps {{top p bottom n units 4 both 1}}}]
        list [dict get $result code] [dict get $result created] [magic_ports ok_cap_strip]
    } -result {0 {ok_cap_strip prim_capm_w2p5_l3} {p n gnd}}

    test draw-array-chain.1 {a product array of stacked weights behind chains of two switches} -body {
        set params {type nlvt w 0.42 l 0.5 rows 2 weights {
            {units 2 stacked 1 gates {f0 q0}} {units 2 gates {f1 q0}} {units 4 gates {f1 q1}}}}
        set result [attempt mirror_array ok_arr_chain $params]
        list [dict get $result code] [strays ok_arr_chain [dict get $result created]] \
            [magic_ports ok_arr_chain] [lindex [prim::netlist::devices mirror_array $params] 0]
    } -result {0 {} {out gate vss f1 f0 q1 q0} {out gate vss f1 f0 q1 q0}}

    test draw-array-column.1 {chains of two switches and a single one stand in columns, free of Magic's DRC errors} -body {
        set params {type nlvt w 1 l 1 rows 4 deal grouped chains column weights {
            {units 2 stacked 1 gates {f0 q0}} {units 4 stacked 1 gates {f0 q1}} {units 2 gates {f1 q0}}
            {units 4 gates {f1 q1}} {units 8 gates {f2 q0}} {units 16 gates {f2 q1}} {units 6 gates {f3 q0}}
            {units 2 gates p0}}}
        set result [attempt mirror_array ok_arr_column $params]
        load ok_arr_column -silent
        select top cell
        drc check
        drc catchup
        list [dict get $result code] [magic_ports ok_arr_column] \
            [lindex [prim::netlist::devices mirror_array $params] 0] [drc listall why]
    } -result {0 {out gate vss p0 f3 f2 f1 f0 q1 q0} {out gate vss p0 f3 f2 f1 f0 q1 q0} {}}

    test draw-array-short.1 {switches of the least length draw without an error} -body {
        set result [attempt mirror_array ok_arr_short {type nlvt w 1 l 0.5 weights {1 2 4} rows 2 switch {0.42 0.35}}]
        list [dict get $result code] [magic_ports ok_arr_short]
    } -result {0 {out gate vss f2 f1 f0}}

    # The kit's gate contact of a 0.35 um switch has 0.071 um2 of metal1,
    # below the 0.083 um2 of met1.6; the generator raises it to 0.09 um2.
    test draw-array-short.2 {the gate contact of a short switch meets the metal1 area rule} -body {
        set switch [prim::draw::unit [prim::params::device {type nlvt w 0.42 l 0.35 nf 1}]]
        lassign [prim::mirror_array::gate_pad $switch] x1 y1 x2 y2
        load ok_arr_short -silent
        select top cell
        drc check
        drc catchup
        set found {}
        foreach {why boxes} [drc listall why] {
            if {[string match *met1.6* $why]} {
                lappend found $why
            }
        }
        list [expr {($x2 - $x1) * ($y2 - $y1) < 0.083}] $found
    } -result {1 {}}

    test draw-split.1 {ratio 1:3 with nf 2 draws units of one finger} -body {
        dict get [attempt mirror_interdigitated ok_split {type nlvt w 0.55 l 0.35 nf 2 ratio {1 3}}] created
    } -result {ok_split prim_nlvt_w0p55_l0p35_nf1}

    # -------------------------------------------------------------------------
    # Rejected requests
    # -------------------------------------------------------------------------

    # Failing requests use w 1.5 um wherever w is not at fault. No valid cell
    # above uses it, so a unit cell drawn by mistake shows up as a new cell.
    set cases {
        device-plvt-short       device                 {type plvt w 1.5 l 0.3 nf 2}                                l           "*out of range*"
        mid-plvt-short          mirror_interdigitated  {type plvt w 1.5 l 0.3 nf 2 ratio {1 4}}                    l           "*out of range*"
        pair-plvt-short         pair                   {type plvt w 1.5 l 0.3 nf 2 tail 0}                         l           "*out of range*"
        device-nlvt-short       device                 {type nlvt w 1.5 l 0.3 nf 2}                                l           "*out of range*"
        mcc-nlvt-short          mirror_centroid        {type nlvt w 1.5 l 0.34 nf 2 ratio {2 2} rows 2}            l           "*out of range*"
        device-native-short     device                 {type nnative w 1.5 l 0.45 nf 2}                            l           "*out of range*"
        device-native-long      device                 {type nnative w 1.5 l 1.0 nf 2}                             l           "*out of range*"
        device-narrow           device                 {type nlvt w 0.3 l 1 nf 2}                                  w           "*out of range*"
        pair-narrow             pair                   {type nlvt w 0.3 l 1 nf 2 tail 0}                           w           "*out of range*"
        device-native-wide      device                 {type nnative w 200 l 0.5 nf 2}                             w           "*no bin of sky130_fd_pr__nfet_03v3_nvt"
        device-nlvt-long        device                 {type nlvt w 1.5 l 25 nf 2}                                 l           "*no bin of sky130_fd_pr__nfet_01v8_lvt"
        device-unknown-type     device                 {type nokit_nfet w 1.5 l 1 nf 2}                            type        "*unknown device type*"
        mcc-unknown-type        mirror_centroid        {type nokit_nfet w 1.5 l 1 nf 2 ratio {2 2} rows 2}         type        "*unknown device type*"
        device-no-type          device                 {w 1.5 l 1 nf 2}                                            type        missing
        device-no-w             device                 {type nlvt l 1 nf 2}                                        w           missing
        device-no-l             device                 {type nlvt w 1.5 nf 2}                                      l           missing
        device-no-nf            device                 {type nlvt w 1.5 l 1}                                       nf          missing
        mid-no-ratio            mirror_interdigitated  {type nlvt w 1.5 l 1 nf 2}                                  ratio       missing
        mcc-no-ratio            mirror_centroid        {type nlvt w 1.5 l 1 nf 2 rows 2}                           ratio       missing
        mcc-no-rows             mirror_centroid        {type nlvt w 1.5 l 1 nf 2 ratio {2 2}}                      rows        missing
        pair-no-tail            pair                   {type nlvt w 1.5 l 1 nf 2}                                  tail        missing
        pair-no-tail-units      pair                   {type nlvt w 1.5 l 1 nf 2 tail 1 tail_nf 2}                 tail_units  missing
        pair-no-tail-nf         pair                   {type nlvt w 1.5 l 1 nf 2 tail 1 tail_units 2}              tail_nf     missing
        sub-no-inner            ring_substrate         {width 0.5 net vss}                                         inner       missing
        sub-no-width            ring_substrate         {inner {2 2} net vss}                                       width       missing
        sub-no-net              ring_substrate         {inner {2 2} width 0.5}                                     net         missing
        nw-no-net               ring_nwell             {inner {2 2} width 0.5}                                     net         missing
        mcc-odd-two-rows        mirror_centroid        {type nlvt w 1.5 l 1 nf 2 ratio {1 3} rows 2}               ratio       "*odd*"
        mcc-ratio-zero          mirror_centroid        {type nlvt w 1.5 l 1 nf 2 ratio 0 rows 1}                   ratio       "*unit counts*"
        mid-ratio-zero          mirror_interdigitated  {type nlvt w 1.5 l 1 nf 2 ratio 0}                          ratio       "*unit counts*"
        mid-ratio-zero-count    mirror_interdigitated  {type nlvt w 1.5 l 1 nf 2 ratio {0 4}}                      ratio       "*unit count*"
        mcc-rows-no-divide      mirror_centroid        {type nlvt w 1.5 l 1 nf 2 ratio {2 6} rows 3}               rows        "*does not divide*"
        pair-odd-units          pair                   {type nlvt w 1.5 l 1 nf 2 units 3 tail 0}                   units       "*even*"
        pair-odd-tail-units     pair                   {type nlvt w 1.5 l 1 nf 2 tail 1 tail_units 3 tail_nf 2}    tail_units  "*even*"
        mid-odd-split           mirror_interdigitated  {type nlvt w 1.5 l 1 nf 1 ratio {1 3}}                      nf          "*even nf*"
        mid-native              mirror_interdigitated  {type nnative w 1.5 l 0.5 nf 2 ratio {1 4}}                 type        "*nnative*"
        mcc-native              mirror_centroid        {type nnative w 1.5 l 0.5 nf 2 ratio {2 2} rows 2}          type        "*nnative*"
        pair-native             pair                   {type nnative w 1.5 l 0.5 nf 2 tail 0}                      type        "*nnative*"
        sub-plvt-probe          ring_substrate         {inner {2 2} width 0.5 net vss probe {type plvt w 1.5 l 1 nf 2}}  probe  "*does not belong*"
        nw-nlvt-probe           ring_nwell             {inner {2 2} width 0.5 net vdd probe {type nlvt w 1.5 l 1 nf 2}}  probe  "*does not belong*"
        sub-garbled-probe       ring_substrate         {inner {2 2} width 0.5 net vss probe "\{type nlvt"}         probe       "*not a dictionary*"
        sub-thin                ring_substrate         {inner {2 2} width 0.4 net vss}                             width       "*out of range*"
        nw-thin                 ring_nwell             {inner {2 2} width 0.4 net vdd}                             width       "*out of range*"
        device-thin-ring        device                 {type nlvt w 1.5 l 1 nf 2 ring_width 0.4}                   ring_width  "*out of range*"
        sub-small               ring_substrate         {inner {0.4 2} width 0.5 net vss}                           inner       "*0.5 to 500*"
        nw-small                ring_nwell             {inner {2 0.45} width 0.5 net vdd}                          inner       "*0.5 to 500*"
        device-garbled          device                 "\{type nlvt w 1.5"                                         params      "not a dictionary"
        mid-garbled             mirror_interdigitated  {type nlvt w}                                               params      "not a dictionary"
        mcc-garbled             mirror_centroid        "\{type nlvt w 1.5"                                         params      "not a dictionary"
        pair-garbled            pair                   {type nlvt w}                                               params      "not a dictionary"
        sub-garbled             ring_substrate         "\{inner"                                                   params      "not a dictionary"
        nw-garbled              ring_nwell             {inner {2 2} width}                                         params      "not a dictionary"
        mid-garbled-ratio       mirror_interdigitated  {type nlvt w 1.5 l 1 nf 2 ratio "\{1 4"}                    ratio       "*"
        sub-garbled-inner       ring_substrate         {inner "\{2 2" width 0.5 net vss}                           inner       "*"
        cap-unit-small          capacitor_array        {unit {1.99 7} rows 1 caps {{top a bottom b units 2}}}      unit        "*out of range (2 to 30 um)"
        cap-unit-large          capacitor_array        {unit {7 30.01} rows 1 caps {{top a bottom b units 2}}}     unit        "*out of range (2 to 30 um)"
        cap-unit-grid           capacitor_array        {unit {7.005 7} rows 1 caps {{top a bottom b units 2}}}     unit        "*off the 0.01 um grid"
        cap-unit-one            capacitor_array        {unit 7 rows 1 caps {{top a bottom b units 2}}}             unit        "expected {w l}*"
        cap-unit-garbled        capacitor_array        {unit {7 x} rows 1 caps {{top a bottom b units 2}}}         unit        "*not a number"
        cap-nokit               capacitor_array        {unit {7 7} rows 1 caps {{top a bottom b units 2}} device nokit_cap} device "unknown device 'nokit_cap'*"
        cap-no-unit             capacitor_array        {rows 1 caps {{top a bottom b units 2}}}                    unit        missing
        cap-no-caps             capacitor_array        {unit {7 7} rows 1}                                         caps        missing
        cap-no-rows             capacitor_array        {unit {7 7} caps {{top a bottom b units 2}}}                rows        missing
        cap-no-units            capacitor_array        {unit {7 7} rows 1 caps {{top a bottom b}}}                 caps        "*has no units"
        cap-two-odd             capacitor_array        {unit {7 7} rows 1 caps {{top a bottom b units 1} {top c bottom d units 3}}} caps "*odd counts*"
        cap-both-odd            capacitor_array        {unit {7 7} rows 1 caps {{top a bottom b units 3 both 1}}}  caps        "*even unit count*"
        cap-rows-centre         capacitor_array        {unit {7 7} rows 2 caps {{top a bottom b units 1} {top c bottom b units 2}}} rows "*centre cell*"
        cap-rows-many           capacitor_array        {unit {7 7} rows 3 caps {{top a bottom b units 2}}}         rows        "*from 1 to 2"
        cap-dummy               capacitor_array        {unit {7 7} rows 1 dummy ring caps {{top a bottom b units 2}}} dummy    "*not unit or strip"
        cap-dummy-net           capacitor_array        {unit {7 7} rows 1 caps {{top vss bottom a units 2}}}       dummy_net   "*top plate on vss*"
        cap-odd-loop            capacitor_array        {unit {7 7} rows 2 caps {{top a bottom b units 2} {top b bottom c units 2} {top c bottom a units 2}}} caps "*odd number of nets*"
        cap-thin-ring           capacitor_array        {unit {7 7} rows 1 ring_width 0.4 caps {{top a bottom b units 2}}} ring_width "*out of range*"
        cap-garbled             capacitor_array        {unit {7 7} rows}                                           params      "not a dictionary"
        cap-garbled-caps        capacitor_array        {unit {7 7} rows 1 caps {top "a}}                           caps        "*not a list of capacitors"
        arr-plvt                mirror_array           {type plvt w 1.5 l 1 weights {2 4} rows 2}                 type        "*nlvt only*"
        arr-short               mirror_array           {type nlvt w 1.5 l 0.3 weights {2 4} rows 2}               l           "*out of range*"
        arr-no-weights          mirror_array           {type nlvt w 1.5 l 1 rows 2}                               weights     missing
        arr-no-rows             mirror_array           {type nlvt w 1.5 l 1 weights {2 4}}                        rows        missing
        arr-rows-odd            mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 3}                 rows        "*even row count*"
        arr-weight-zero         mirror_array           {type nlvt w 1.5 l 1 weights {0 4} rows 2}                 weights     "*unit count*"
        arr-weights-garbled     mirror_array           {type nlvt w 1.5 l 1 weights "\{2 4" rows 2}               weights     "*"
        arr-odd-ends            mirror_array           {type nlvt w 1.5 l 1 weights {1 1 1 1 1} rows 2}           weights     "*row ends"
        arr-switch-one          mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 switch 0.42}     switch      "expected {w l}*"
        arr-switch-short        mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 switch {0.42 0.3}} switch    "l: *out of range*"
        arr-dummies-zero        mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 dummies 0}       dummies     "*out of range*"
        arr-dummies-many        mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 dummies 5}       dummies     "*out of range*"
        arr-thin-ring           mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 ring_width 0.4}  ring_width  "*out of range*"
        arr-garbled             mirror_array           {type nlvt w}                                              params      "not a dictionary"
        arr-weights-many        mirror_array           {type nlvt w 1.5 l 1 rows 2 weights {2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2}} weights "*list of 1 to 32 weights"
        arr-weight-key          mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 stack 1}} rows 2}   weights     "weight 0 has the unknown key 'stack'*"
        arr-weight-no-units     mirror_array           {type nlvt w 1.5 l 1 weights {2 {stacked 1 gates f1}} rows 2} weights  "weight 1 has no units"
        arr-weight-garbled      mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 stacked}} rows 2}   weights     "*neither a unit count nor a dictionary"
        arr-stacked-odd         mirror_array           {type nlvt w 1.5 l 1 weights {{units 3 stacked 1}} rows 2} weights     "weight 0 is stacked with 3 units*even"
        arr-stacked-flag        mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 stacked yes}} rows 2} weights   "weight 0: stacked is 'yes', not 0 or 1"
        arr-gates-none          mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 gates {}}} rows 2}  weights     "weight 0: gates '' is not a list of 1 to 4*"
        arr-gates-many          mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 gates {a b c d e}}} rows 2} weights "weight 0: gates 'a b c d e' is not a list of 1 to 4*"
        arr-gate-name           mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 gates {f0 Q0}}} rows 2} weights   "weight 0: gate net 'Q0' is not a lower-case name"
        arr-gate-own-net        mirror_array           {type nlvt w 1.5 l 1 weights {2 {units 2 gates {f1 gate}}} rows 2} weights "weight 1: gate net 'gate' is a net of the array itself"
        arr-gate-drain          mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 gates d1} 2} rows 2} weights       "weight 0: gate net 'd1' is a net of the array itself"
        arr-deal                mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 deal group}      deal        "'group' is not one of spread, grouped"
        arr-chains              mirror_array           {type nlvt w 1.5 l 1 weights {2 4} rows 2 chains "\{column"} chains     "*not row or column"
        arr-column-three        mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 gates {f0 q0 p0}}} rows 2 chains column} chains "a column holds two switches*"
        arr-column-both-rows    mirror_array           {type nlvt w 1.5 l 1 weights {{units 2 gates {f0 q0}} {units 2 gates {q0 f1}}} rows 2 chains column} chains "gate net 'q0' drives switches in both rows*"
        arr-stacked-units       mirror_array           {type nlvt w 1.5 l 1 weights {{units 2048 stacked 1} 2} rows 32} weights  "4098 units, more than 4096"
    }

    foreach {id generator params key detail} $cases {
        set result [attempt $generator bad_[string map {- _} $id] $params]

        test params-$id.message "$generator names $key first in the message" \
            -body [list dict get $result message] -match glob -result "$key: $detail"
        test params-$id.code "$generator sets errorCode for $key" \
            -body [list dict get $result errorcode] -result [list PRIM PARAM $key]
        test params-$id.drawn "$generator draws nothing when $key is bad" \
            -body [list dict get $result drawn] -result {0 {}}
    }

    cleanupTests
} message]

if {$status} {
    puts "params.magic.test: $::errorInfo"
    exit 1
}
quit -noprompt
