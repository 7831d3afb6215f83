# =============================================================================
# drawn_reference.toml    Reference drawn alone
# =============================================================================

[[cell]]
name   = "bp_reference"
layout = "build/bandpass/gds/bp_reference.gds"
