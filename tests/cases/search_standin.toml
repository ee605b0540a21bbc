# ============================================================================
# search_standin.toml   trim search on the im2buf stand-in
# ============================================================================

# Not a sign-off configuration. The test runs the search command of the im2buf
# twotone bench on the stand-in of im2buf_search_standin.spice, whose null is
# at code 17.3, as `signoff sim tests/cases/search_standin.toml twotone
# --schematic`, at tt and in two mismatch samples. Its start file predicts
# the null at 16.2, so the search needs a second round of two codes.

kind = "analog"
kit  = "ihp-sg13g2"
name = "search_standin"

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
cells     = ["im2buf"]
layout    = ""
schematic = "tests/cases/{cell}_search_standin.spice"

[[bench]]
name    = "twotone"
command = "python3 src/sg13layout/search.py benches/im2buf_twotone.sp --start tests/cases/search_standin_nulls.toml --jobs 2"
cell    = "im2buf"

[[spec]]
name    = "best_code"
figure  = "twotone.best_code"
cell    = "im2buf"
samples = 2
stretch = true
about   = "code of the smallest IM2 found by the search"

# The record bench of im2buf on the same stand-in, for the tone of --at
[[bench]]
name = "record"
deck = "benches/im2buf_twotone.sp"
post = "python3 src/sg13layout/twotone.py $SIGNOFF_DIR/twotone.txt --settle 3e-7 --compare 2e-6 --compare-settle 8e-7"
