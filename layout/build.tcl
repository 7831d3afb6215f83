# =============================================================================
# build.tcl    Draws the sweep cells and writes their netlists
# =============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# PRIM_CELLS, when set, limits the build to the cells it names.

proc build_sweep {root} {
    global env sweep
    source [file join $root layout primitives primitives.tcl]
    source [file join $root layout sweep_check.tcl]
    source [file join $root layout sweep.tcl]
    sweep_check $sweep

    # Magic loads a cell from disk when one is there, so old views are cleared.
    file delete -force [file join $root build mag]
    foreach folder {mag gds netlist} {
        file mkdir [file join $root build $folder]
    }
    cd [file join $root build mag]

    set wanted [expr {[info exists env(PRIM_CELLS)] ? $env(PRIM_CELLS) : ""}]
    set failed 0
    foreach {cell generator params} $sweep {
        if {$wanted ne "" && $cell ni $wanted} {
            continue
        }
        if {[catch {
            set netlist [prim::netlist::spice $generator $cell $params]
            prim::$generator $cell $params
            select top cell
            save $cell
            gds write [file join $root build gds $cell.gds]
            set channel [open [file join $root build netlist $cell.spice] w]
            puts -nonewline $channel $netlist
            close $channel
        } message]} {
            puts stderr "build: $cell: $message"
            set failed 1
        } else {
            puts "build: $cell"
        }
    }
    return $failed
}

# An error that escapes a batch script would leave Magic at its prompt and
# exit 0, so every path ends in an explicit exit code.
if {[catch {build_sweep [pwd]} failed]} {
    puts stderr "build: $failed"
    exit 1
}
exit $failed
