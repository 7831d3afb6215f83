# =============================================================================
# area_measure.tcl    Bounding boxes of the block's tiles, cells and resistors
# =============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/area_measure.tcl
# AREA_OUT, when set, names the measurements file (build/area/tiles.txt).
# AREA_CELLS, when set, names the configuration of drawn cells
# (signoff/bandpass.toml).

source [file join [file dirname [file normalize [info script]]] area.tcl]

# Bounding box of the selection in um
proc area::selection_size {} {
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
}

# Size of the top cell of a tile's or drawn cell's GDS, named as the file
proc area::measure_gds {path {kind tile}} {
    set tile [file rootname [file tail $path]]
    if {![file isfile $path]} {
        fail MISSING "$kind $tile: $path is missing, run make layout"
    }
    gds read $path
    if {$tile ni [cellname list allcells]} {
        fail MISSING "$kind $tile: $path holds no cell $tile"
    }
    load $tile -silent
    select top cell
    return [selection_size]
}

# Lines of the drawn cells of a configuration, from their GDS
proc area::measure_cells {root config} {
    if {[catch {cells::drawn $config} cells]} {
        fail GARBLED $cells
    }
    set lines {}
    foreach cell $cells {
        set name [dict get $cell name]
        set layout [dict get $cell layout]
        if {[file extension $layout] ne ".gds" || [file rootname [file tail $layout]] ne $name} {
            fail GARBLED "cell $name: $layout is no GDS named as the cell"
        }
        lassign [measure_gds [file join $root $layout] cell] width height
        lappend lines [format "cell      %-22s %10.3f %10.3f" $name $width $height]
    }
    return $lines
}

# Size of one res_xhigh_po_0p35 drawn by the kit generator, with the drawn
# length, as {width height segments length}
proc area::measure_resistor {key length} {
    set segments [segments $length]
    set piece [format %.2f [expr {$length / $segments}]]
    set model sky130_fd_pr__$sizes::resistor
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $sizes::resistor_w l $piece nx $segments snake [expr {$segments > 1}] m 1]]
    set params [sky130::${model}_check $params]

    load area_[string map {/ _} $key] -silent
    box values 0 0 0 0
    sky130::${model}_draw $params
    select top cell
    return [list {*}[selection_size] $segments [expr {$piece * $segments}]]
}

proc area::measure {root out config} {
    set lines [list "# [file tail $out]    written by layout/area_measure.tcl"]
    foreach tile [tiles] {
        lassign [measure_gds [file join $root build gds $tile.gds]] width height
        lappend lines [format "tile      %-22s %10.3f %10.3f" $tile $width $height]
    }
    lappend lines {*}[measure_cells $root $config]
    set sizes [sizes::read_sizes [file join $root sizing bandpass.sizes]]
    foreach {key length} [resistors $sizes] {
        lassign [measure_resistor $key $length] width height segments drawn
        lappend lines [format "resistor  %-22s %10.3f %10.3f %4d %10.2f" $key $width $height $segments $drawn]
    }

    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts "area: [expr {[llength $lines] - 1}] measurements in $out"
}

# An error that escapes a batch script would leave Magic at its prompt and
# exit 0, so every path ends in an explicit exit code.
if {![info exists area_measure_library]} {
    set root [pwd]
    set out [expr {[info exists env(AREA_OUT)] ? $env(AREA_OUT) : [file join $root build area tiles.txt]}]
    set config [expr {[info exists env(AREA_CELLS)] ? $env(AREA_CELLS) : [file join $root signoff bandpass.toml]}]
    if {[catch {area::measure $root $out $config} message]} {
        puts stderr "area_measure: $message"
        exit 1
    }
    exit 0
}
