# =============================================================================
# draw.tcl    Band-pass schematics, symbols and testbenches for xschem
# =============================================================================

# Run from the project root: tclsh xschem/draw.tcl ?SIZES? ?FOLDER?
# Every device carries a label on each pin, so the drawing is a grid of
# devices and the nets are named by the labels.

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing sizes.tcl]

namespace eval draw {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable version "v {xschem version=3.4.5 file_version=1.2}"
    variable banner  "Written by xschem/draw.tcl from sizing/bandpass.sizes; run 'make schematic'."
    variable columns 6
    variable pitch_x 260
    variable pitch_y 200

    # Pin offsets of the kit symbols
    variable pins {
        nfet_01v8_lvt     {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        nfet_03v3_nvt     {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet_01v8_lvt     {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        cap_mim_m3_1      {c0 {0 -30} c1 {0 30}}
        res_xhigh_po_0p35 {P {0 -30} M {0 30} B {-20 0}}
    }

    variable bits   {4 3 2 1 0}
    variable qbits  {3 2 1 0}
    variable copies 30

    # Cell being drawn
    variable items {}
    variable place 0
    variable label 0
    variable cell  ""
    variable sizes {}
}

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

proc draw::size {device} {
    variable sizes
    variable cell
    if {![dict exists $sizes $cell/$device]} {
        error "sizing/bandpass.sizes has no $cell/$device"
    }
    dict get $sizes $cell/$device
}

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc draw::next_place {} {
    variable place
    variable columns
    variable pitch_x
    variable pitch_y
    set x [expr {($place % $columns) * $pitch_x}]
    set y [expr {($place / $columns) * $pitch_y}]
    incr place
    return [list $x $y]
}

proc draw::pin_label {x y net side} {
    variable items
    variable label
    incr label
    set flip [expr {$side eq "right" ? 1 : 0}]
    lappend items "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$label sig_type=std_logic lab=$net}"
}

proc draw::attributes {name size} {
    set model [dict get $size model]
    set w [dict get $size w]
    set l [dict get $size l]
    set mult [dict get $size mult]
    switch -- $model {
        cap_mim_m3_1 {
            return "name=$name model=$model W=$w L=$l MF=$mult spiceprefix=X"
        }
        res_xhigh_po_0p35 {
            return "name=$name model=$model L=$l mult=$mult spiceprefix=X"
        }
    }
    set nf [dict get $size nf]
    return "name=$name\nL=$l\nW=$w\nnf=$nf\nmult=$mult\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n"
}

# A kit device with its sizes and a label on every pin
proc draw::device {name connections} {
    variable pins
    variable items
    set size [size $name]
    set model [dict get $size model]
    lassign [next_place] x y
    lappend items "C {sky130_fd_pr/$model.sym} $x $y 0 0 {[attributes $name $size]}"
    dict for {pin offset} [dict get $pins $model] {
        if {![dict exists $connections $pin]} {
            error "$name has no net on pin $pin"
        }
        lassign $offset dx dy
        pin_label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $connections $pin] \
            [expr {$dx > 0 ? "right" : "left"}]
    }
}

# An instance of one of the project's cells
proc draw::instance {name cell connections} {
    variable items
    variable place
    variable columns
    variable pitch_y
    set ports [symbol_ports $cell]

    # Each instance starts a row and takes as many rows as its pins need
    set row [expr {($place + $columns - 1) / $columns}]
    set x 0
    set y [expr {$row * $pitch_y}]
    set height [expr {([llength $ports] + 1) / 2 * 20 + 60}]
    set place [expr {($row + ($height + $pitch_y - 1) / $pitch_y) * $columns}]

    lappend items "C {$cell.sym} $x $y 0 0 {name=$name}"
    foreach port $ports offset [symbol_offsets $ports] {
        if {![dict exists $connections $port]} {
            error "$name of $cell has no net on port $port"
        }
        lassign $offset dx dy side
        pin_label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $connections $port] $side
    }
}

# -----------------------------------------------------------------------------
# Symbols of the project's cells
# -----------------------------------------------------------------------------

variable draw::ports [dict create]

# Half of the ports go on the left side and half on the right, in order
proc draw::symbol_offsets {ports} {
    set count [llength $ports]
    set left [expr {($count + 1) / 2}]
    set offsets {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index < $left} {
            lappend offsets [list -80 [expr {$index * 20 - 10 * $left}] left]
        } else {
            lappend offsets [list 80 [expr {($index - $left) * 20 - 10 * $left}] right]
        }
    }
    return $offsets
}

proc draw::symbol_ports {cell} {
    variable ports
    if {![dict exists $ports $cell]} {
        error "no symbol for $cell"
    }
    dict get $ports $cell
}

proc draw::symbol_text {ports description} {
    variable version
    set offsets [symbol_offsets $ports]
    set left [expr {([llength $ports] + 1) / 2}]
    set top [expr {-10 * $left - 20}]
    set bottom [expr {10 * $left + 10}]
    set lines [list $version "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}"]
    lappend lines "L 4 -60 $top 60 $top {}" "L 4 60 $top 60 $bottom {}" \
        "L 4 60 $bottom -60 $bottom {}" "L 4 -60 $bottom -60 $top {}"
    foreach port $ports offset $offsets {
        lassign $offset x y side
        set direction [expr {$port in {outp outn vcm} ? "out" : ($port in {vdd vss} ? "inout" : "in")}]
        set inner [expr {$x < 0 ? -60 : 60}]
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines "L 4 $x $y $inner $y {}"
        set anchor [expr {$x < 0 ? "-55 [expr {$y - 4}] 0 0" : "55 [expr {$y - 4}] 0 1"}]
        lappend lines "T {$port} $anchor 0.2 0.2 {}"
    }
    lappend lines "T {@symname} -55 [expr {$top - 20}] 0 0 0.3 0.3 {}"
    lappend lines "T {@name} -55 [expr {$bottom + 5}] 0 0 0.25 0.25 {}"
    lappend lines "T {$description} -55 [expr {$bottom + 25}] 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

proc draw::begin {name} {
    variable items
    variable place
    variable label
    variable cell
    set items {}
    set place 0
    set label 0
    set cell $name
}

# Schematic text: ports as pins in the first row, then the items
proc draw::schematic_text {ports description} {
    variable items
    variable version
    variable banner
    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}"]
    set x -400
    set y 0
    foreach port $ports {
        lappend lines "C {devices/iopin.sym} $x $y 0 0 {name=p_$port lab=$port}"
        incr y 20
    }
    lappend lines "T {$description} -400 -80 0 0 0.4 0.4 {}"
    lappend lines "T {$banner} -400 -50 0 0 0.2 0.2 {}"
    return [join [concat $lines $items] \n]\n
}

proc draw::write_file {folder name text} {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc draw::emit {folder name ports description} {
    write_file $folder $name.sch [schematic_text $ports $description]
    write_file $folder $name.sym [symbol_text $ports $description]
}

# Every cell's port order, which is also its .subckt port order
proc draw::declare {} {
    variable ports
    variable bits
    variable qbits
    set fcode [lmap bit $bits {string cat f $bit}]
    set qcode [lmap bit $qbits {string cat q $bit}]
    dict set ports bp_reference {vdd vss gate gatex gatec vcm}
    foreach cell {bp_tail_loop1 bp_tail_loop2 bp_tail_loss bp_tail_input bp_tail_cm} {
        dict set ports $cell [concat out gate vss $fcode]
    }
    dict set ports bp_tail_negative [concat out gate vss $fcode $qcode]
    dict set ports bp_core {vdd vss inp inn ap an bp bn t1 t2 tin tl tx pga pgb}
    dict set ports bp_cmfb_a {vdd vss linep linen vcm pg tailp tailn}
    dict set ports bp_cmfb_b {vdd vss linep linen vcm pg tailp tailn}
    dict set ports bp_follower {vdd vss in out gate}
    dict set ports bandpass [concat {vdd vss inp inn outp outn vcm} \
        [lmap bit $bits {string cat "f\[$bit\]"}] [lmap bit $qbits {string cat "q\[$bit\]"}]]
}

proc draw::reference {folder} {
    begin bp_reference

    # Constant-gm core, K device on the resistor
    device MN1 {D n1 G n1 S vss B vss}
    device MN2 {D n2 G n1 S ns B vss}
    device R1  {P ns M vss B vss}
    device MP1 {D n2 G n2 S vdd B vdd}
    device MP2 {D n1 G n2 S vdd B vdd}

    # Start-up injector
    device MS1 {D start G n2 S vdd B vdd}
    device MS2 {D start G vss S vss B vss}
    device MS3 {D n1 G start S vdd B vdd}

    # Gate-line diode at the tails' drain voltage
    device MP3 {D gate G n2 S vdd B vdd}
    device MC  {D gate G vcm S cascode B vss}
    device MS  {D cascode G vdd S diode B vss}
    device MD  {D diode G gate S vss B vss}

    # Gate lines of the negative pair's tail and of the common-mode tails,
    # held the same way
    device MP5 {D gatex G n2 S vdd B vdd}
    device MCX {D gatex G vcm S cascodex B vss}
    device MSX {D cascodex G vdd S diodex B vss}
    device MDX {D diodex G gatex S vss B vss}
    device MP6 {D gatec G n2 S vdd B vdd}
    device MCC {D gatec G vcm S cascodec B vss}
    device MSC {D cascodec G vdd S diodec B vss}
    device MDC {D diodec G gatec S vss B vss}

    # Vcm replica of a loop pair, raised by R2
    device MP4 {D vcm G n2 S vdd B vdd}
    device MR  {D vcm G vcm S shift B vss}
    device R2  {P shift M vss B vss}

    emit $folder bp_reference [symbol_ports bp_reference] "Constant-gm reference, gate line and Vcm"
}

# A weight with an MU row in the sizes file has each unit as two units in
# series (MT over MU).
proc draw::stacked {cell tag} {
    variable sizes
    dict exists $sizes $cell/MU$tag
}

proc draw::tail {folder cell description} {
    variable bits
    variable sizes
    begin $cell
    foreach bit $bits {
        if {[stacked $cell $bit]} {
            device MT$bit [list D d$bit G gate S u$bit B vss]
            device MU$bit [list D u$bit G gate S vss B vss]
        } else {
            device MT$bit [list D d$bit G gate S vss B vss]
        }
        device MS$bit [list D out G f$bit S d$bit B vss]
        if {[dict exists $sizes $cell/MDUMMY$bit]} {
            device MDUMMY$bit [list D d$bit G gate S d$bit B vss]
        }
    }
    if {[dict exists $sizes $cell/MDUMMY]} {
        device MDUMMY {D vss G gate S vss B vss}
    }
    emit $folder $cell [symbol_ports $cell] $description
}

proc draw::negative_tail {folder} {
    variable bits
    variable qbits
    variable sizes
    begin bp_tail_negative
    foreach bit $bits {
        foreach qbit $qbits {
            set tag $bit$qbit
            if {[stacked bp_tail_negative $tag]} {
                device MT$tag [list D a$tag G gate S u$tag B vss]
                device MU$tag [list D u$tag G gate S vss B vss]
            } else {
                device MT$tag [list D a$tag G gate S vss B vss]
            }
            device MF$tag [list D b$tag G f$bit S a$tag B vss]
            device MQ$tag [list D out G q$qbit S b$tag B vss]
            if {[dict exists $sizes bp_tail_negative/MDUMMY$tag]} {
                device MDUMMY$tag [list D a$tag G gate S a$tag B vss]
            }
        }
    }
    if {[dict exists $sizes bp_tail_negative/MDUMMY]} {
        device MDUMMY {D vss G gate S vss B vss}
    }
    emit $folder bp_tail_negative [symbol_ports bp_tail_negative] "Negative pair tail, f0 code times Q code"
}

proc draw::core {folder} {
    begin bp_core

    # Gm2 drives B from A, Gm1 drives A from B inverted
    device M21 {D bn G ap S t2 B vss}
    device M22 {D bp G an S t2 B vss}
    device M11 {D ap G bp S t1 B vss}
    device M12 {D an G bn S t1 B vss}

    # Input, loss and negative pairs on A
    device MI1 {D an G inp S tin B vss}
    device MI2 {D ap G inn S tin B vss}
    device ML1 {D ap G ap S tl B vss}
    device ML2 {D an G an S tl B vss}
    device MX1 {D an G ap S tx B vss}
    device MX2 {D ap G an S tx B vss}

    # Line loads
    device MA1 {D ap G pga S vdd B vdd}
    device MA2 {D an G pga S vdd B vdd}
    device MB1 {D bp G pgb S vdd B vdd}
    device MB2 {D bn G pgb S vdd B vdd}

    # Floating halves turned opposite ways, then grounded line capacitors
    device CA1 {c0 ap c1 an}
    device CA2 {c0 an c1 ap}
    device CB1 {c0 bp c1 bn}
    device CB2 {c0 bn c1 bp}
    device CA3 {c0 ap c1 vss}
    device CA4 {c0 an c1 vss}
    device CB3 {c0 bp c1 vss}
    device CB4 {c0 bn c1 vss}

    emit $folder bp_core [symbol_ports bp_core] "Gyrator core, capacitors and line loads"
}

proc draw::cmfb {folder cell} {
    begin $cell
    device M1 {D vdd G linep S tailp B vss}
    device M2 {D pg G vcm S tailp B vss}
    device M3 {D vdd G linen S tailn B vss}
    device M4 {D pg G vcm S tailn B vss}
    device MP {D pg G pg S vdd B vdd}
    emit $folder $cell [symbol_ports $cell] "Common-mode amplifier of one node"
}

proc draw::follower {folder} {
    begin bp_follower
    device MF {D vdd G in S out B vss}
    device MT {D out G gate S vss B vss}
    emit $folder bp_follower [symbol_ports bp_follower] "Native source follower with its tail"
}

proc draw::top {folder} {
    variable bits
    variable qbits
    begin bandpass
    set fcode {}
    foreach bit $bits {
        dict set fcode f$bit "f\[$bit\]"
    }
    set qcode {}
    foreach qbit $qbits {
        dict set qcode q$qbit "q\[$qbit\]"
    }

    instance xreference bp_reference {vdd vdd vss vss gate gate gatex gatex gatec gatec vcm vcm}
    instance xcore bp_core {vdd vdd vss vss inp inp inn inn ap ap an an bp bp bn bn
        t1 t1 t2 t2 tin tin tl tl tx tx pga pga pgb pgb}
    instance xtail1 bp_tail_loop1 [dict merge {out t1 gate gate vss vss} $fcode]
    instance xtail2 bp_tail_loop2 [dict merge {out t2 gate gate vss vss} $fcode]
    instance xtailin bp_tail_input [dict merge {out tin gate gate vss vss} $fcode]
    instance xtailloss bp_tail_loss [dict merge {out tl gate gate vss vss} $fcode]
    instance xtailx bp_tail_negative [dict merge {out tx gate gatex vss vss} $fcode $qcode]
    instance xcma bp_cmfb_a {vdd vdd vss vss linep ap linen an vcm vcm pg pga tailp cap tailn can}
    instance xcmb bp_cmfb_b {vdd vdd vss vss linep bp linen bn vcm vcm pg pgb tailp cbp tailn cbn}
    foreach tail {cap can cbp cbn} {
        instance xtail$tail bp_tail_cm [dict merge [list out $tail gate gatec vss vss] $fcode]
    }
    instance xoutp bp_follower {vdd vdd vss vss in ap out outp gate gatec}
    instance xoutn bp_follower {vdd vdd vss vss in an out outn gate gatec}

    emit $folder bandpass [symbol_ports bandpass] "Gyrator-C band-pass filter"
}

# -----------------------------------------------------------------------------
# Testbenches
# -----------------------------------------------------------------------------

# The filter with its supply, 1 pF loads and code sources, and a code block
# that holds the stimulus and includes the bench's ngspice control script.
proc draw::testbench {folder name stimulus description {step 0}} {
    variable items
    variable version
    variable bits
    variable qbits
    begin $name
    set connections {vdd vdd vss 0 inp inp inn inn outp outp outn outn vcm vcm}
    foreach bit $bits {
        dict set connections "f\[$bit\]" f$bit
    }
    foreach qbit $qbits {
        dict set connections "q\[$qbit\]" q$qbit
    }
    instance x1 bandpass $connections

    lassign [next_place] x y
    lappend items "C {devices/vsource.sym} $x $y 0 0 {name=Vsupply value=\\{vdd\\} savecurrent=false}"
    pin_label $x [expr {$y - 30}] supply left
    pin_label $x [expr {$y + 30}] 0 left
    lassign [next_place] x y
    lappend items "C {devices/vsource.sym} $x $y 0 0 {name=Vdd value=\"$step\" savecurrent=false}"
    pin_label $x [expr {$y - 30}] vdd left
    pin_label $x [expr {$y + 30}] supply left
    foreach line {outp outn} index {1 2} {
        lassign [next_place] x y
        lappend items "C {devices/capa.sym} $x $y 0 0 {name=C$index value=1p m=1}"
        pin_label $x [expr {$y - 30}] $line left
        pin_label $x [expr {$y + 30}] 0 left
    }

    set code {}
    foreach bit $bits {
        lappend code "Vf$bit f$bit 0 0"
    }
    foreach qbit $qbits {
        lappend code "Vq$qbit q$qbit 0 0"
    }
    set text [string map {\{ \\\{ \} \\\} \" \\\"} [join [concat $stimulus $code] \n]]
    lassign [next_place] x y
    lappend items "C {devices/code_shown.sym} $x [expr {$y + 60}] 0 0 {name=stimulus only_toplevel=false value=\"\n$text\n\"}"

    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$description} -400 -80 0 0 0.4 0.4 {}"
    write_file $folder $name.sch [join [concat $lines $items] \n]\n
}

proc draw::testbenches {folder} {
    testbench $folder tune_tb {
        "* tune: f0 and Q over the codes"
        "Vinp inp vcm dc 0 ac 0.5"
        "Vinn inn vcm dc 0 ac -0.5"
        ".include benches/tune.ctl"
    } "Tuning testbench"
    testbench $folder supply_tb {
        "* supply: current and tail headroom at the 8 kHz setting"
        "Vinp inp vcm dc 0 ac 0.5"
        "Vinn inn vcm dc 0 ac -0.5"
        "Btemperature temperature 0 v = temper"
        ".include benches/settings.ctl"
        ".include benches/supply.ctl"
    } "Supply testbench"
    testbench $folder ringdown_tb {
        "* ringdown: free response after an input pulse and a supply step"
        "Vinp inp vcm dc 0 ac 0.5 pwl 0 0 1 0"
        "Vinn inn vcm dc 0 ac -0.5 pwl 0 0 1 0"
        ".include benches/ringdown.ctl"
    } "Ringdown testbench" "dc 0 pwl 0 0 1 0"
    testbench $folder thd_tb {
        "* thd: distortion at f0 over the input amplitude"
        "Vinp inp vcm dc 0 ac 0.5 sin(0 0 1k)"
        "Vinn inn vcm dc 0 ac -0.5 sin(0 0 1k)"
        ".include benches/settings.ctl"
        ".include benches/thd.ctl"
    } "Distortion testbench"
    testbench $folder noise_tb {
        "* noise: input-referred noise over the -3 dB band"
        "Vinp inp vcm dc 0 ac 0.5"
        "Vinn inn vcm dc 0 ac -0.5"
        ".include benches/settings.ctl"
        ".include benches/noise.ctl"
    } "Noise testbench"
    testbench $folder match_tb {
        "* match: f0 at the fixed codes and stability, one mismatch sample"
        "Vinp inp vcm dc 0 ac 0.5"
        "Vinn inn vcm dc 0 ac -0.5"
        ".include benches/match.ctl"
    } "Matching testbench"
    testbench $folder cmloop_tb {
        "* cmloop: common-mode loop gain of nodes A and B"
        "Vinp inp vcm dc 0"
        "Vinn inn vcm dc 0"
        ".include benches/cmloop.ctl"
    } "Common-mode loop testbench"
    testbench $folder lines_tb {
        "* lines: line common mode, load and tail voltages at f0 codes 1 and 31"
        "Vinp inp vcm dc 0"
        "Vinn inn vcm dc 0"
        ".include benches/lines.ctl"
    } "Line bias testbench"
    bias_testbench $folder
}

# Copies of the reference, each with a loop tail at f0 code 31 whose drain
# is held at the tails' operating voltage, for the common term of mismatch
proc draw::bias_testbench {folder} {
    variable items
    variable version
    variable bits
    variable copies
    begin bias_tb
    for {set copy 1} {$copy <= $copies} {incr copy} {
        instance xreference$copy bp_reference \
            [list vdd vdd vss 0 gate gate$copy gatex gatex$copy gatec gatec$copy vcm vcm$copy]
        set connections [list out drain$copy gate gate$copy vss 0]
        foreach bit $bits {
            dict set connections f$bit vdd
        }
        instance xtail$copy bp_tail_loop1 $connections
    }

    set code [list "* bias: unit current of the reference copies" ".param vtail=0.2"]
    lappend code "Vdd vdd 0 {vdd}"
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend code "Vdrain$copy drain$copy 0 {vtail}"
    }
    lappend code ".include benches/bias.ctl"
    set text [string map {\{ \\\{ \} \\\} \" \\\"} [join $code \n]]
    lassign [next_place] x y
    lappend items "C {devices/code_shown.sym} $x [expr {$y + 60}] 0 0 {name=stimulus only_toplevel=false value=\"\n$text\n\"}"

    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Reference mismatch testbench} -400 -80 0 0 0.4 0.4 {}"
    write_file $folder bias_tb.sch [join [concat $lines $items] \n]\n
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc draw::main {arguments} {
    variable root
    variable sizes
    set path [file join $root sizing bandpass.sizes]
    set folder [file join $root xschem]
    if {[llength $arguments] > 0} {
        set path [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        set folder [lindex $arguments 1]
    }
    set sizes [sizes::read_sizes $path]
    file mkdir $folder
    declare
    reference $folder
    tail $folder bp_tail_loop1 "Gm1 loop pair tail, binary weighted"
    tail $folder bp_tail_loop2 "Gm2 loop pair tail, binary weighted"
    tail $folder bp_tail_loss "Loss pair tail, binary weighted"
    tail $folder bp_tail_input "Input pair tail, binary weighted"
    tail $folder bp_tail_cm "Common-mode amplifier tail, binary weighted"
    negative_tail $folder
    core $folder
    cmfb $folder bp_cmfb_a
    cmfb $folder bp_cmfb_b
    follower $folder
    top $folder
    testbenches $folder
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {draw::main $argv} message]} {
        puts stderr "draw: $message"
        exit 1
    }
}
