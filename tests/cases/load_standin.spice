* load_standin: ideal load mirror with a set ratio for the narrow_load bench tests
* ============================================================================
* load_standin.spice   ideal mirror, output ratio x reference
* ============================================================================

* The reference node sits 0.6 V below VDD.
.subckt load_standin D1 OUT VDD ratio=1
vfeed VDD D1 0.6
bout  VDD OUT i = {ratio}*i(vfeed)
.ends load_standin
