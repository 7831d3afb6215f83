# =============================================================================
# two.toml    Two drawn cells among other tables
# =============================================================================

include = "signoff/bandpass.limits.toml"

[library]
cells     = ["bandpass"]
layout    = ""

[vars]
merged_bp_tail_cm = "build/merged/bp_tail_cm.spice"

[[cell]]
name      = "bp_tail_cm"
layout    = "build/bandpass/gds/bp_tail_cm.gds"
extracted = "$merged_bp_tail_cm"

[[bench]]
name = "tune"
deck = "build/bench/tune.spice"

[[cell]]
name   = "bp_tail_loop1"
layout = "build/bandpass/gds/bp_tail_loop1.gds"

[[fault]]
name  = "loop_mirror_halved"
build = "make -B schematic"
