# =============================================================================
# garbled_string.toml    A layout string with no closing quote
# =============================================================================

[[cell]]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds
