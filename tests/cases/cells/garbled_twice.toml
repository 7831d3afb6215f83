# =============================================================================
# garbled_twice.toml    One cell listed twice
# =============================================================================

[[cell]]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds"

[[cell]]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds"
