# =============================================================================
# garbled_line.toml    A cell line that is no key and value
# =============================================================================

[[cell]]
name   = "bp_tail_cm"
layout "build/bandpass/gds/bp_tail_cm.gds"
