# =============================================================================
# ring.tcl    Substrate and n-well tap rings
# =============================================================================

namespace eval prim::ring {
    variable contact      0.17
    variable well_enclose 0.18
    variable width_min    0.41
    variable width_max    5.0
}

# -----------------------------------------------------------------------------
# Ring painting
# -----------------------------------------------------------------------------

# Contact strips stop at the inner corners, so that no contact array turns a
# corner, and the strips of two sides stay a licon space apart.
proc prim::ring::outline {kind inner width net index} {
    variable contact
    variable well_enclose
    lassign $inner x1 y1 x2 y2
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    if {$kind eq "p"} {
        set tap psubdiff
        set tap_contact psubdiffcont
    } else {
        set tap nsubdiff
        set tap_contact nsubdiffcont
        prim::draw::rect nwell [expr {$ox1 - $well_enclose}] [expr {$oy1 - $well_enclose}] \
                               [expr {$ox2 + $well_enclose}] [expr {$oy2 + $well_enclose}]
    }

    foreach layer [list $tap locali metal1] {
        prim::draw::rect $layer $ox1 $oy1 $ox2 $y1
        prim::draw::rect $layer $ox1 $y2 $ox2 $oy2
        prim::draw::rect $layer $ox1 $y1 $x1 $y2
        prim::draw::rect $layer $x2 $y1 $ox2 $y2
    }

    set half [expr {$contact / 2.0}]
    set xl [expr {$x1 - $width / 2.0}]
    set xr [expr {$x2 + $width / 2.0}]
    set yb [expr {$y1 - $width / 2.0}]
    set yt [expr {$y2 + $width / 2.0}]
    foreach layer [list $tap_contact viali] {
        prim::draw::rect $layer $x1 [expr {$yb - $half}] $x2 [expr {$yb + $half}]
        prim::draw::rect $layer $x1 [expr {$yt - $half}] $x2 [expr {$yt + $half}]
        prim::draw::rect $layer [expr {$xl - $half}] $y1 [expr {$xl + $half}] $y2
        prim::draw::rect $layer [expr {$xr - $half}] $y1 [expr {$xr + $half}] $y2
    }

    prim::draw::pin $net $index metal1 $ox1 $y1 $x1 $y2
    return [list $ox1 $oy1 $ox2 $oy2]
}

# -----------------------------------------------------------------------------
# Generators
# -----------------------------------------------------------------------------

proc prim::ring::check {params} {
    variable width_min
    variable width_max
    prim::params::require $params {inner width net}
    set inner [dict get $params inner]
    if {[catch {llength $inner} length] || $length != 2} {
        prim::params::fail inner "expected {width height} in um, got '$inner'"
    }
    foreach value $inner {
        if {![string is double -strict $value] || $value < 0.5 || $value > 500} {
            prim::params::fail inner "'$value' is not a size from 0.5 to 500 um"
        }
    }
    prim::params::number $params width $width_min $width_max
    set net [dict get $params net]
    if {![regexp {^[a-z][a-z0-9_]*$} $net] || $net in {d g s}} {
        prim::params::fail net "'$net' is not a net name other than d, g and s"
    }
    return $params
}

# A probe is one device placed inside the ring with its body on the ring's
# net, so that LVS can see the ring tie a body. Its kind must suit the ring.
proc prim::ring::probe {kind params} {
    if {![dict exists $params probe]} {
        return ""
    }
    set probe [dict get $params probe]
    if {[catch {dict size $probe}]} {
        prim::params::fail probe "not a dictionary of device parameters"
    }
    set device [prim::params::device $probe]
    set wanted [expr {$kind eq "p" ? "n" : "p"}]
    if {[dict get $device kind] ne $wanted} {
        prim::params::fail probe "a [dict get $device type] device does not belong in this ring"
    }
    return $device
}

proc prim::ring::draw {kind cell params} {
    set params [check $params]
    set device [probe $kind $params]
    lassign [dict get $params inner] width height
    set net [dict get $params net]
    if {$device eq ""} {
        load $cell -silent
        outline $kind [list 0 0 $width $height] [dict get $params width] $net 1
        return [list $net inout]
    }
    set ports [list d inout g input s inout $net inout]
    prim::draw::array $cell {{M}} [dict create M [dict create device $device g g d d s s]] \
        $net $kind $ports [dict get $params width] [list $width $height]
    return $ports
}

proc prim::ring_substrate {cell params} {
    return [prim::ring::draw p $cell $params]
}

proc prim::ring_nwell {cell params} {
    return [prim::ring::draw n $cell $params]
}
