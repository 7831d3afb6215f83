# =============================================================================
# area.magic.test    Tile, cell and resistor measurement in Magic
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

    # Configuration of drawn cells in the test folder, each {name layout}
    proc write_config {name args} {
        set channel [open [file join [pwd] $name.toml] w]
        foreach cell $args {
            puts $channel "\[\[cell\]\]\nname   = \"[lindex $cell 0]\"\nlayout = \"[lindex $cell 1]\"\n"
        }
        close $channel
        return [file join [pwd] $name.toml]
    }

    test cells-1.1 {every drawn cell of the configuration is measured from its GDS} -body {
        draw_box area_cell 12.5 20
        draw_box area_other 40 3
        area::measure_cells $here [write_config two {area_other area_other.gds} {area_cell area_cell.gds}]
    } -result [list [format "cell      %-22s %10.3f %10.3f" area_other 40 3] \
        [format "cell      %-22s %10.3f %10.3f" area_cell 12.5 20]]

    test cells-1.2 {a drawn cell whose GDS is missing fails rather than falling back to tiles} -body {
        catch {area::measure_cells $here [write_config missing {area_box area_box.gds} {area_gone area_gone.gds}]} message
        set message
    } -match glob -result {cell area_gone: */area_gone.gds is missing, run make layout}

    test cells-1.3 {a garbled GDS of a drawn cell fails} -body {
        set channel [open [file join $here area_garbled.gds] w]
        puts $channel "no stream data"
        close $channel
        catch {area::measure_cells $here [write_config garbled {area_garbled area_garbled.gds}]} message
        set message
    } -match glob -result {cell area_garbled: */area_garbled.gds holds no cell area_garbled}

    test cells-1.4 {a drawn cell whose layout is no GDS named as the cell fails} -body {
        list [catch {area::measure_cells $here [write_config mag {area_box area_box.mag}]} message] $message \
            [catch {area::measure_cells $here [write_config renamed {area_box area_wide.gds}]} message] $message
    } -result {1 {cell area_box: area_box.mag is no GDS named as the cell} 1 {cell area_box: area_wide.gds is no GDS named as the cell}}

    test cells-1.5 {a garbled configuration of drawn cells fails} -body {
        set channel [open [file join $here broken.toml] w]
        puts $channel "\[\[cell\]\]\nname = \"area_box\""
        close $channel
        catch {area::measure_cells $here [file join $here broken.toml]} message
        set message
    } -match glob -result {*broken.toml: cell area_box has no layout}

    test measure-1.1 {a project without its tiles fails before writing} -body {
        set code [catch {area::measure $here [file join $here tiles.txt] [write_config none]} message]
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

    file delete {*}[glob -directory $here area_cell.gds area_other.gds area_garbled.gds *.toml]
    cleanupTests
} message]
if {$status} {
    puts $errorInfo
    exit 1
}
