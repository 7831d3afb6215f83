# =============================================================================
# undrawn.toml    No band-pass subcell drawn yet
# =============================================================================

[library]
cells     = ["bandpass"]
layout    = ""
