# =============================================================================
# drawn_garbled.toml    A drawn cell with no layout
# =============================================================================

[[cell]]
name   = "bp_tail_loop1"
