# =============================================================================
# drawn_stray.toml    A drawn cell that the sizes file does not hold
# =============================================================================

[[cell]]
name   = "bp_spare"
layout = "build/bandpass/gds/bp_spare.gds"
