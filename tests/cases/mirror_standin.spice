* mirror_standin: ideal ratioed mirror for the mirror_ratio bench tests
* ============================================================================
* mirror_standin.spice   ideal ratioed mirror with a set ratio error
* ============================================================================

* The output is ratio x the reference current, off by low % at 10 uA and by
* high % at 90 uA, in proportion between. The reference node sits 0.6 V
* below VDD.
.subckt mirror_standin REF OUT VDD VSS ratio=1 low=0 high=0
vfeed VDD REF 0.6
bout  VDD OUT i = {ratio}*i(vfeed)*(1 + ({low} + ({high}-{low})/80e-6*(i(vfeed) - 10e-6))/100)
.ends mirror_standin
