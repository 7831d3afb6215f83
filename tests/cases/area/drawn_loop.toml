# =============================================================================
# drawn_loop.toml    Loop tail drawn alone
# =============================================================================

[[cell]]
name   = "bp_tail_loop1"
layout = "build/bandpass/gds/bp_tail_loop1.gds"
