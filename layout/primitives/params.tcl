# =============================================================================
# params.tcl    Parameter checks shared by every generator
# =============================================================================

namespace eval prim::params {
    namespace export fail require integer number device bins

    # -------------------------------------------------------------------------
    # Device types
    # -------------------------------------------------------------------------

    # Length limits are the project's own rules, tighter than the kit's.
    variable devices {
        nlvt    {model sky130_fd_pr__nfet_01v8_lvt kind n lmin 0.35 lmax 100}
        plvt    {model sky130_fd_pr__pfet_01v8_lvt kind p lmin 0.35 lmax 100}
        nnative {model sky130_fd_pr__nfet_03v3_nvt kind n lmin 0.5  lmax 0.9}
    }

    variable bin_cache [dict create]
}

# -----------------------------------------------------------------------------
# Errors and basic checks
# -----------------------------------------------------------------------------

proc prim::params::fail {name text} {
    return -code error -level 2 -errorcode [list PRIM PARAM $name] "$name: $text"
}

proc prim::params::require {params keys} {
    if {[catch {dict size $params}]} {
        fail params "not a dictionary"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail $key missing
        }
    }
}

proc prim::params::integer {params key low {high ""}} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        fail $key "'$value' is not an integer"
    }
    if {$value < $low || ($high ne "" && $value > $high)} {
        set range [expr {$high eq "" ? "at least $low" : "from $low to $high"}]
        fail $key "$value is out of range ($range)"
    }
    return $value
}

proc prim::params::number {params key low high} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        fail $key "'$value' is not a number"
    }
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        fail $key "$value is out of range ($low to $high um)"
    }
    if {abs(round($value * 200.0) - $value * 200.0) > 1e-6} {
        fail $key "$value is off the 0.005 um grid"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Model bins
# -----------------------------------------------------------------------------

proc prim::params::model_file {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail type "PDK_ROOT is not set, so the model bins cannot be read"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set path [file join $env(PDK_ROOT) $pdk libs.tech combined continuous models_fet.spice]
    if {![file readable $path]} {
        fail type "model file $path is not readable"
    }
    return $path
}

# Returns a list of {lmin lmax wmin wmax} in um for one kit model.
proc prim::params::bins {model {path ""}} {
    variable bin_cache
    if {[dict exists $bin_cache $model]} {
        return [dict get $bin_cache $model]
    }
    if {$path eq ""} {
        set path [model_file]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set start [string first ".subckt  $model " $text]
    if {$start < 0} {
        set start [string first ".subckt $model " $text]
    }
    if {$start < 0} {
        fail type "model $model is not in $path"
    }
    set stop [string first ".ends $model" $text $start]
    set body [string range $text $start $stop]

    set result {}
    foreach block [lrange [regsplit {\n\.model } $body] 1 end] {
        set fields {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $block -> value]} {
                fail type "model $model has a bin without $key"
            }
            lappend fields [expr {$value * 1e6}]
        }
        lappend result $fields
    }
    if {[llength $result] == 0} {
        fail type "model $model has no bins in $path"
    }
    dict set bin_cache $model $result
    return $result
}

proc prim::params::regsplit {pattern text} {
    set pieces {}
    set position 0
    foreach match [regexp -all -inline -indices $pattern $text] {
        lappend pieces [string range $text $position [expr {[lindex $match 0] - 1}]]
        set position [expr {[lindex $match 1] + 1}]
    }
    lappend pieces [string range $text $position end]
    return $pieces
}

# -----------------------------------------------------------------------------
# Device parameters
# -----------------------------------------------------------------------------

# Checks type, w, l and nf; returns the device record merged with them.
proc prim::params::device {params} {
    variable devices
    require $params {type w l nf}
    set type [dict get $params type]
    if {![dict exists $devices $type]} {
        fail type "unknown device type '$type' (nlvt, plvt or nnative)"
    }
    set record [dict get $devices $type]
    set l [number $params l [dict get $record lmin] [dict get $record lmax]]
    set w [number $params w 0.42 1000]
    set nf [integer $params nf 1 64]

    set model [dict get $record model]
    set length_binned 0
    set inside 0
    foreach bin [bins $model] {
        lassign $bin lmin lmax wmin wmax
        if {$l < $lmin - 1e-6 || $l > $lmax + 1e-6} {
            continue
        }
        set length_binned 1
        if {$w >= $wmin - 1e-6 && $w <= $wmax + 1e-6} {
            set inside 1
            break
        }
    }
    if {!$length_binned} {
        fail l "$l um lies in no bin of $model"
    }
    if {!$inside} {
        fail w "$w um at l = $l um lies in no bin of $model"
    }
    return [dict merge $record [dict create type $type w $w l $l nf $nf]]
}
