# =============================================================================
# area.magic.test    Tile and resistor measurement in Magic
# =============================================================================

# tests/run.tcl sources this file in Magic from an empty folder, where the
# test cells and their GDS are written.

# Magic leaves its own options in argv, which tcltest would take for its own.
set argv {}
set argc 0

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Magic stays at its prompt after a script error, so every step runs under
# one catch that ends Magic with a failure status.
set status [catch {
    set area_measure_library 1
    source [file join $root layout area_measure.tcl]
    set here [pwd]

    # Plain metal1 boxes of known size
    proc draw_box {cell width height} {
        load $cell -silent
        box values 0 0 0 0
        box 0um 0um ${width}um ${height}um
        paint metal1
        select top cell
        gds write [file join [pwd] $cell.gds]
    }
    draw_box area_box 12.5 20
    draw_box area_wide 40 3

    test gds-1.1 {a tile's box is read back from its GDS in um} -body {
        lmap value [area::measure_gds [file join $here area_box.gds]] {format %.3f $value}
    } -result {12.500 20.000}

    test gds-1.2 {unequal boxes are not confused} -body {
        lmap value [area::measure_gds [file join $here area_wide.gds]] {format %.3f $value}
    } -result {40.000 3.000}

    test gds-2.1 {a missing GDS fails and names the tile} -body {
        catch {area::measure_gds [file join $here arr_loop_tail.gds]} message
        set message
    } -match glob -result {tile arr_loop_tail: */arr_loop_tail.gds is missing, run make layout}

    test gds-2.2 {a GDS without the tile's cell fails} -body {
        file copy -force [file join $here area_box.gds] [file join $here cap_node.gds]
        catch {area::measure_gds [file join $here cap_node.gds]} message
        file delete [file join $here cap_node.gds]
        set message
    } -match glob -result {tile cap_node: * holds no cell cap_node}

    test measure-1.1 {a project without its tiles fails before writing} -body {
        set code [catch {area::measure $here [file join $here tiles.txt]} message]
        regexp {^tile (\S+): .*/build/gds/(\S+)\.gds is missing} $message -> tile file
        list $code [expr {$tile in [area::tiles] && $file eq $tile}] [file exists [file join $here tiles.txt]]
    } -result {1 1 0}

    # The serpentine's box holds the resistor body at the kit's pitch, so
    # its area lies between the body's length times the pitch and twice that.
    test resistor-1.1 {a resistor is drawn at the requested length} -body {
        lassign [area::measure_resistor bp_reference/R2 677.5] width height segments length
        list $segments [expr {abs($length - 677.5) < 0.5}] \
            [expr {$width * $height > 677.5 * 0.83 && $width * $height < 2 * 677.5 * 0.83}]
    } -result {29 1 1}

    test resistor-1.2 {a short resistor is one straight segment} -body {
        lassign [area::measure_resistor bp_test/R 0.6] width height segments length
        list $segments [format %.2f $length] [expr {$height > $width}]
    } -result {1 0.60 1}

    cleanupTests
} message]
if {$status} {
    puts $errorInfo
    exit 1
}
