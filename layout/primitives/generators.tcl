# =============================================================================
# generators.tcl    Device, mirror and pair generators
# =============================================================================

namespace eval prim {
    variable defaults {
        device                {ring_width 0.5}
        mirror_interdigitated {dummies 1 ring_width 0.5}
        mirror_centroid       {dummies 1 ring_width 0.5}
        pair                  {units 2 dummies 1 ring_width 0.5}
        mirror_array          {dummies 1 switch {0.42 1} ring_width 0.5 deal spread chains row}
        capacitor_array       {dummy unit dummy_net vss device sky130_fd_pr__cap_mim_m3_1 ring_width 0.5}
    }
    foreach generator {device mirror_interdigitated mirror_centroid pair} {
        namespace eval $generator {}
    }
}

# -----------------------------------------------------------------------------
# Parameter checks
# -----------------------------------------------------------------------------

proc prim::with_defaults {generator params} {
    variable defaults
    if {[catch {dict size $params}]} {
        prim::params::fail params "not a dictionary"
    }
    set base {}
    if {[dict exists $defaults $generator]} {
        set base [dict get $defaults $generator]
    }
    return [dict merge $base $params]
}

proc prim::check_ring_width {params} {
    prim::params::number $params ring_width $prim::ring::width_min $prim::ring::width_max
}

proc prim::check_ratio {params} {
    set ratio [dict get $params ratio]
    if {[catch {llength $ratio} length] || $length != 2} {
        prim::params::fail ratio "expected {reference output} unit counts, got '$ratio'"
    }
    foreach count $ratio {
        if {![string is integer -strict $count] || $count < 1 || $count > 64} {
            prim::params::fail ratio "'$count' is not a unit count from 1 to 64"
        }
    }
    return $ratio
}

# Rail and ring of the device kind: NMOS sits in a substrate ring on vss,
# PMOS in an n-well ring on vdd.
proc prim::rail_of {device} {
    if {[dict get $device kind] eq "n"} {
        return {vss p}
    }
    return {vdd n}
}

proc prim::require_lvt {device} {
    if {[dict get $device type] eq "nnative"} {
        prim::params::fail type "nnative is for followers and is drawn by the device generator only"
    }
}

# -----------------------------------------------------------------------------
# device
# -----------------------------------------------------------------------------

proc prim::device::plan {params} {
    set params [prim::with_defaults device $params]
    set device [prim::params::device $params]
    prim::check_ring_width $params
    set kind [expr {[dict get $device kind] eq "n" ? "p" : "n"}]
    return [dict create \
        params  $params \
        grid    {{M}} \
        units   [dict create M [dict create device $device g g d d s s]] \
        rail    b \
        ring    $kind \
        ports   {d inout g input s inout b inout}]
}

# -----------------------------------------------------------------------------
# mirror_interdigitated
# -----------------------------------------------------------------------------

# Two odd counts have no common centroid in one row, so each unit is split
# into two of half the fingers where nf allows it.
proc prim::mirror_interdigitated::plan {params} {
    set params [prim::with_defaults mirror_interdigitated $params]
    prim::params::require $params {type w l nf ratio dummies}
    set device [prim::params::device $params]
    prim::require_lvt $device
    lassign [prim::check_ratio $params] reference output
    prim::params::integer $params dummies 1 8
    prim::check_ring_width $params

    set unit $device
    if {$reference % 2 && $output % 2} {
        if {[dict get $device nf] % 2} {
            prim::params::fail nf "ratio $reference:$output has two odd counts, so the units must be split in two, which needs an even nf"
        }
        set reference [expr {2 * $reference}]
        set output [expr {2 * $output}]
        dict set unit nf [expr {[dict get $device nf] / 2}]
    }
    set grid [prim::pattern::mirror_row [dict create \
        ratio [list $reference $output] dummies [dict get $params dummies]]]
    return [prim::mirror_plan $params $unit $grid]
}

proc prim::mirror_plan {params unit grid} {
    lassign [prim::rail_of $unit] rail ring
    return [dict create \
        params $params \
        grid   $grid \
        units  [dict create \
            R [dict create device $unit g ref d ref s $rail] \
            O [dict create device $unit g ref d out s $rail] \
            D [dict create device $unit g $rail d $rail s $rail]] \
        rail   $rail \
        ring   $ring \
        ports  [list ref inout out inout $rail inout]]
}

# -----------------------------------------------------------------------------
# mirror_centroid
# -----------------------------------------------------------------------------

proc prim::mirror_centroid::plan {params} {
    set params [prim::with_defaults mirror_centroid $params]
    prim::params::require $params {type w l nf ratio rows dummies}
    set device [prim::params::device $params]
    prim::require_lvt $device
    prim::check_ratio $params
    prim::params::integer $params rows 1 16
    prim::params::integer $params dummies 1 4
    prim::check_ring_width $params
    set grid [prim::pattern::mirror_grid [dict create \
        ratio [dict get $params ratio] rows [dict get $params rows] \
        dummies [dict get $params dummies]]]
    return [prim::mirror_plan $params $device $grid]
}

# -----------------------------------------------------------------------------
# pair
# -----------------------------------------------------------------------------

proc prim::pair::plan {params} {
    set params [prim::with_defaults pair $params]
    prim::params::require $params {type w l nf units dummies tail}
    set device [prim::params::device $params]
    prim::require_lvt $device
    set tail [prim::params::integer $params tail 0 1]
    prim::params::integer $params units 2 32
    prim::params::integer $params dummies 1 8
    prim::check_ring_width $params
    lassign [prim::rail_of $device] rail ring

    set pattern [dict create units [dict get $params units] \
        dummies [dict get $params dummies] tail $tail]
    set units [dict create \
        A [dict create device $device g ina d outa s tail] \
        B [dict create device $device g inb d outb s tail] \
        D [dict create device $device g $rail d $rail s $rail]]
    set ports {ina input inb input outa inout outb inout tail inout}
    if {$tail} {
        prim::params::require $params {tail_units tail_nf}
        set tail_nf [prim::params::integer $params tail_nf 1 64]
        prim::params::integer $params tail_units 2 32
        dict set pattern tail_units [dict get $params tail_units]
        set tail_device [prim::params::device [dict merge $params [dict create nf $tail_nf]]]
        dict set units T [dict create device $tail_device g vbias d tail s $rail]
        lappend ports vbias input
    }
    lappend ports $rail inout
    return [dict create \
        params $params \
        grid   [prim::pattern::pair_row $pattern] \
        units  $units \
        rail   $rail \
        ring   $ring \
        ports  $ports]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

# Every check runs in plan before the cell is loaded, so a bad request draws
# nothing.
proc prim::draw_cell {generator cell params} {
    set plan [prim::${generator}::plan $params]
    prim::draw::array $cell [dict get $plan grid] [dict get $plan units] \
        [dict get $plan rail] [dict get $plan ring] [dict get $plan ports] \
        [dict get $plan params ring_width]
    return [dict get $plan ports]
}

foreach generator {device mirror_interdigitated mirror_centroid pair} {
    proc prim::$generator {cell params} "return \[prim::draw_cell $generator \$cell \$params\]"
}
