# =============================================================================
# garbled_header.toml    A table header that is cut off
# =============================================================================

[[cell]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds"
