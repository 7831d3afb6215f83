# =============================================================================
# build.tcl    Draws the band-pass subcells from the sizes file
# =============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bandpass/build.tcl
# BLOCK_CELLS, when set, limits the build to the cells it names.

proc build_block {root} {
    global env
    source [file join $root layout primitives primitives.tcl]
    source [file join $root sizing sizes.tcl]
    source [file join $root layout bandpass arrays.tcl]
    source [file join $root layout bandpass reference.tcl]
    set sizes [sizes::read_sizes [file join $root sizing bandpass.sizes]]

    # Magic loads a cell from disk when one is there, so old views are cleared.
    set folder [file join $root build bandpass]
    file delete -force [file join $folder mag]
    foreach part {mag gds} {
        file mkdir [file join $folder $part]
    }
    cd [file join $folder mag]

    set wanted [expr {[info exists env(BLOCK_CELLS)] ? $env(BLOCK_CELLS) : ""}]
    set drawers {}
    foreach cell [block::array_cells] {
        lappend drawers $cell {prim::mirror_array $cell [block::tail_params $sizes $cell]}
    }
    lappend drawers bp_reference {reference::draw $cell $sizes}

    set failed 0
    foreach {cell command} $drawers {
        if {$wanted ne "" && $cell ni $wanted} {
            continue
        }
        if {[catch {
            eval $command
            load $cell
            select top cell
            save $cell
            gds write [file join $folder gds $cell.gds]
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
if {[catch {build_block [pwd]} failed]} {
    puts stderr "build: $failed"
    exit 1
}
exit $failed
