# =============================================================================
# garbled_layout.toml    A cell with no layout
# =============================================================================

[[cell]]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds"

[[cell]]
name   = "bp_tail_loop1"
