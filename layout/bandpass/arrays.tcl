# =============================================================================
# arrays.tcl    Band-pass tail arrays from the sizes file
# =============================================================================

# Pure Tcl, so that the sizing script, the layout build and the tests share
# one reading of the sizes file. The arrangement holds layout choices only;
# every unit count and size comes from sizing/bandpass.sizes.

namespace eval block {
    # rows: the array's row count. switches: the switches in series from
    # each weight's drain to out, nearest the drain first, as pairs of the
    # device name's prefix in the sizes file and the gate net's prefix in
    # the schematic; the default is one switch MS<tag> on f<tag>. deal and
    # chains pass to the generator: the product tail deals each weight in
    # one group and stands its two switches in a column, and 12 rows then
    # give it the least area.
    variable arrangement {
        bp_tail_loop1    {rows 8}
        bp_tail_loop2    {rows 8}
        bp_tail_loss     {rows 6}
        bp_tail_input    {rows 4}
        bp_tail_cm       {rows 4}
        bp_tail_negative {rows 12 switches {MF f MQ q} deal grouped chains column}
    }
    variable switches {MS f}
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

# Weights of one tail cell, each {tag units stacked gates}, in tag order.
# Weight TAG is MT<TAG>, stacked over MU<TAG> when the sizes file has that
# row, behind the switches of the cell's arrangement. With one switch its
# gate net is the prefix and the tag; with several, the tag has one digit
# for each, and each gate net is its prefix and its own digit (MF21 on f2,
# MQ21 on q1). Every unit and every switch must be of one size, and a
# stacked pair's two rows of one count.
proc block::tail_weights {sizes cell} {
    variable arrangement
    variable switches
    if {![dict exists $arrangement $cell]} {
        fail "$cell is not drawn as a current array"
    }
    set chain $switches
    if {[dict exists $arrangement $cell switches]} {
        set chain [dict get $arrangement $cell switches]
    }
    set stages [expr {[llength $chain] / 2}]

    set tags {}
    set known {}
    foreach key [dict keys $sizes $cell/*] {
        set device [string range $key [string length $cell/] end]
        if {[regexp {^MT([0-9]+)$} $device -> tag]} {
            lappend tags $tag
        }
    }
    set tags [lsort -dictionary $tags]
    if {$tags eq ""} {
        fail "sizing/bandpass.sizes has no $cell/MT0"
    }

    set weights {}
    set unit ""
    set switch ""
    foreach tag $tags {
        set row [row $sizes $cell MT$tag]
        set here [list [dict get $row model] [dict get $row w] [dict get $row l] [dict get $row nf]]
        if {$unit eq ""} {
            set unit $here
            set first $tag
        } elseif {$here ne $unit} {
            fail "$cell/MT$tag is $here, unlike MT$first ($unit)"
        }
        set units [dict get $row mult]
        lappend known MT$tag
        set stacked [dict exists $sizes $cell/MU$tag]
        if {$stacked} {
            set lower [row $sizes $cell MU$tag]
            set there [list [dict get $lower model] [dict get $lower w] [dict get $lower l] [dict get $lower nf]]
            if {$there ne $unit} {
                fail "$cell/MU$tag is $there, unlike MT$first ($unit)"
            }
            if {[dict get $lower mult] != $units} {
                fail "$cell/MU$tag has mult [dict get $lower mult], unlike MT$tag ($units)"
            }
            lappend known MU$tag
        }
        if {$stages > 1 && [string length $tag] != $stages} {
            fail "$cell/MT$tag: a tag of $stages digits names the gates of its $stages switches"
        }
        set gates {}
        set j 0
        foreach {prefix net} $chain {
            set row [row $sizes $cell $prefix$tag]
            set here [list [dict get $row model] [dict get $row w] [dict get $row l] [dict get $row mult]]
            if {$switch eq ""} {
                set switch $here
                set first_switch $prefix$tag
            } elseif {$here ne $switch} {
                fail "$cell/$prefix$tag is $here, unlike $first_switch ($switch)"
            }
            lappend known $prefix$tag
            lappend gates [expr {$stages == 1 ? "$net$tag" : "$net[string index $tag $j]"}]
            incr j
        }
        lappend weights [list $tag $units $stacked $gates]
    }

    # Rows that are none of these would be left out of the layout.
    foreach key [dict keys $sizes $cell/*] {
        set device [string range $key [string length $cell/] end]
        if {$device ni $known && ![regexp {^MDUMMY[0-9]*$} $device]} {
            fail "$cell/$device is neither a unit, a switch nor a dummy of the array"
        }
    }

    lassign $unit model w l nf
    if {$nf != 1} {
        fail "$cell units have nf $nf; the array draws one finger a unit"
    }
    lassign $switch switch_model switch_w switch_l switch_mult
    if {$switch_model ne "nfet_01v8_lvt" || $switch_mult != 1} {
        fail "$cell switches must be single nfet_01v8_lvt devices"
    }
    return [list $weights $unit [list $switch_w $switch_l]]
}

# mirror_array parameters of one tail cell, one weight a tag in tag order
proc block::tail_params {sizes cell} {
    variable arrangement
    variable types
    lassign [tail_weights $sizes $cell] weights unit switch
    lassign $unit model w l nf
    if {![dict exists $types $model]} {
        fail "$cell units are $model, which has no generator type"
    }
    set records [lmap weight $weights {
        lassign $weight tag units stacked gates
        dict create units $units stacked $stacked gates $gates
    }]
    dict merge [dict remove [dict get $arrangement $cell] switches] [dict create \
        type [dict get $types $model] w $w l $l weights $records switch $switch]
}

# Dummy rows of one tail cell as the array draws them: every row end and
# spare slot on the gate line with both sides on vss (MDUMMY), and the
# outer finger beside a weight's odd unit, shorted on its drain
# (MDUMMY<tag>).
proc block::tail_dummies {sizes cell} {
    set params [tail_params $sizes $cell]
    set tags [lmap weight [lindex [tail_weights $sizes $cell] 0] {lindex $weight 0}]
    set model [dict get [row $sizes $cell MT[lindex $tags 0]] model]
    lassign [prim::netlist::devices mirror_array $params] ports lines
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set name [string range [lindex $fields 0] 1 end]
        if {![regexp {^DUMMY([0-9]*)$} $name -> k]} {
            continue
        }
        if {![regexp {m=(\d+)$} [lindex $fields end] -> count]} {
            fail "$cell: no count in '$line'"
        }
        set tag [expr {$k eq "" ? "" : [lindex $tags $k]}]
        lappend result [list $cell MDUMMY$tag $model [dict get $params w] [dict get $params l] 1 $count]
    }
    return $result
}
