# =============================================================================
# arrays.tcl    Band-pass tail arrays from the sizes file
# =============================================================================

# Pure Tcl, so that the sizing script, the layout build and the tests share
# one reading of the sizes file. The arrangement holds layout choices only;
# every unit count and size comes from sizing/bandpass.sizes.

namespace eval block {
    variable arrangement {
        bp_tail_loop1 {rows 8}
        bp_tail_loop2 {rows 8}
        bp_tail_input {rows 4}
        bp_tail_cm    {rows 4}
    }
    variable types {nfet_01v8_lvt nlvt pfet_01v8_lvt plvt nfet_03v3_nvt nnative}
}

proc block::fail {message} {
    return -code error -level 2 -errorcode {BLOCK SIZES} $message
}

# Cells of the block drawn as current arrays
proc block::array_cells {} {
    variable arrangement
    dict keys $arrangement
}

proc block::row {sizes cell device} {
    if {![dict exists $sizes $cell/$device]} {
        fail "sizing/bandpass.sizes has no $cell/$device"
    }
    dict get $sizes $cell/$device
}

# mirror_array parameters of one tail cell: weight k is MTk behind MSk.
# Every unit and every switch must be of one size.
proc block::tail_params {sizes cell} {
    variable arrangement
    variable types
    if {![dict exists $arrangement $cell]} {
        fail "$cell is not drawn as a current array"
    }
    set weights {}
    set unit ""
    set switch ""
    for {set k 0} {[dict exists $sizes $cell/MT$k]} {incr k} {
        if {[dict exists $sizes $cell/MU$k]} {
            fail "$cell/MT$k is stacked over MU$k, which the array generator does not draw"
        }
        set row [row $sizes $cell MT$k]
        set here [list [dict get $row model] [dict get $row w] [dict get $row l] [dict get $row nf]]
        if {$unit eq ""} {
            set unit $here
        } elseif {$here ne $unit} {
            fail "$cell/MT$k is $here, unlike MT0 ($unit)"
        }
        lappend weights [dict get $row mult]

        set row [row $sizes $cell MS$k]
        set here [list [dict get $row model] [dict get $row w] [dict get $row l] [dict get $row mult]]
        if {$switch eq ""} {
            set switch $here
        } elseif {$here ne $switch} {
            fail "$cell/MS$k is $here, unlike MS0 ($switch)"
        }
    }
    if {$weights eq ""} {
        fail "sizing/bandpass.sizes has no $cell/MT0"
    }
    lassign $unit model w l nf
    if {$nf != 1} {
        fail "$cell units have nf $nf; the array draws one finger a unit"
    }
    lassign $switch switch_model switch_w switch_l switch_mult
    if {$switch_model ne "nfet_01v8_lvt" || $switch_mult != 1} {
        fail "$cell switches must be single nfet_01v8_lvt devices"
    }
    if {![dict exists $types $model]} {
        fail "$cell units are $model, which has no generator type"
    }
    dict merge [dict get $arrangement $cell] [dict create \
        type [dict get $types $model] w $w l $l weights $weights switch [list $switch_w $switch_l]]
}

# Dummy rows of one tail cell as the array draws them: every row end and
# spare slot on the gate line with both sides on vss (MDUMMY), and the
# outer finger beside a weight's odd unit, shorted on its drain (MDUMMYk).
proc block::tail_dummies {sizes cell} {
    set params [tail_params $sizes $cell]
    set model [dict get [row $sizes $cell MT0] model]
    lassign [prim::netlist::devices mirror_array $params] ports lines
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set name [string range [lindex $fields 0] 1 end]
        if {![string match DUMMY* $name]} {
            continue
        }
        if {![regexp {m=(\d+)$} [lindex $fields end] -> count]} {
            fail "$cell: no count in '$line'"
        }
        lappend result [list $cell M$name $model [dict get $params w] [dict get $params l] 1 $count]
    }
    return $result
}
