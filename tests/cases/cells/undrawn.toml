# =============================================================================
# undrawn.toml    A drawn cell and one not drawn yet
# =============================================================================

[[cell]]
name   = "bp_reference"
layout = ""

[[cell]]
name   = "bp_tail_cm"
layout = "build/bandpass/gds/bp_tail_cm.gds"
