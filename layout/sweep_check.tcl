# =============================================================================
# sweep_check.tcl    Shape check of the sweep list
# =============================================================================

proc sweep_check {sweep} {
    if {[llength $sweep] == 0 || [llength $sweep] % 3} {
        error "sweep: the list is not made of {cell generator parameters} triples"
    }
    set seen {}
    foreach {cell generator params} $sweep {
        if {![regexp {^[a-z][a-z0-9_]*$} $cell] || $cell in $seen} {
            error "sweep: cell name '$cell' is malformed or repeated"
        }
        if {[catch {dict size $params}]} {
            error "sweep: the parameters of $cell are not a dictionary"
        }
        lappend seen $cell
    }
}
