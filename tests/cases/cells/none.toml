# =============================================================================
# none.toml    No drawn cell yet
# =============================================================================

[library]
cells     = ["bandpass"]
layout    = ""
