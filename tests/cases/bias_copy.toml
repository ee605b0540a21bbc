# ============================================================================
# bias_copy.toml   schematic run of the buffer IBDAC copy
# ============================================================================

# Not a sign-off configuration: its bench probes schematic devices, so it is
# run only as `signoff sim tests/cases/bias_copy.toml bias_copy --schematic`.
# The test runs it at tt. The two extremes are listed because every analog
# configuration must name them.

kind = "analog"
kit  = "ihp-sg13g2"
name = "bias_copy"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.2
temp    = 85
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.2
temp    = -40
res     = "bcs"
cap     = "bcs"

[library]
cells     = ["buffer"]
layout    = ""
schematic = "blocks/{cell}/{cell}.spice"

[[bench]]
name = "bias_copy"
deck = "tests/cases/bias_copy.sp"
