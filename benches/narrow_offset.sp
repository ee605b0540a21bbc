narrow_offset: input-referred offset of the narrow-finger gallery pairs
* ============================================================================
* narrow_offset.sp   input offset of pair_w05 and pair_w10
* ============================================================================

.param vdd       = 1.2
.param ibias_w05 = 10u
.param ibias_w10 = 40u

* Tighten the tolerances because the default reltol lets a 0.5 V gate node
* settle anywhere within about 0.5 mV, which is comparable to the offset.
.option reltol=1e-6 vntol=1e-9

* ----------------------------------------------------------------------------
* Supply and drain bias
* ----------------------------------------------------------------------------

vsupply vdd 0   {vdd}
ehalf   mid 0   vdd 0 0.5

* ----------------------------------------------------------------------------
* pair_w05
* ----------------------------------------------------------------------------

vsense1_w05 mid        d1_w05 0
vsense2_w05 mid        d2_w05 0
xw05 d1_w05 d2_w05 g1_w05 g2_w05 0 pair_w05

* gate loops
iref1_w05   0          g1_w05  {ibias_w05}
iref2_w05   0          g2_w05  {ibias_w05}
fdrain1_w05 g1_w05     0       vsense1_w05 1
fdrain2_w05 g2_w05     0       vsense2_w05 1
rleak1_w05  g1_w05     0       1e12
rleak2_w05  g2_w05     0       1e12

* ----------------------------------------------------------------------------
* pair_w10
* ----------------------------------------------------------------------------

vsense1_w10 mid        d1_w10 0
vsense2_w10 mid        d2_w10 0
xw10 d1_w10 d2_w10 g1_w10 g2_w10 0 pair_w10

* gate loops
iref1_w10   0          g1_w10  {ibias_w10}
iref2_w10   0          g2_w10  {ibias_w10}
fdrain1_w10 g1_w10     0       vsense1_w10 1
fdrain2_w10 g2_w10     0       vsense2_w10 1
rleak1_w10  g1_w10     0       1e12
rleak2_w10  g2_w10     0       1e12

* Start the gates near their bias point, as in pair_offset.
.nodeset v(g1_w05)=0.5 v(g2_w05)=0.5 v(g1_w10)=0.5 v(g2_w10)=0.5

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let vos_w05 = 1000*(v(g1_w05) - v(g2_w05))
let vos_w10 = 1000*(v(g1_w10) - v(g2_w10))
echo "vos_w05_mv = $&vos_w05"
echo "vos_w10_mv = $&vos_w10"
.endc

.end
