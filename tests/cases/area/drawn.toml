# =============================================================================
# drawn.toml    Loop tail and common-mode tail drawn
# =============================================================================

[library]
cells     = ["bandpass"]
layout    = ""

[[cell]]
name   = "bp_tail_loop1"
layout = "build/bandpass/gds/bp_tail_loop1.gds"

[[cell]]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds"
