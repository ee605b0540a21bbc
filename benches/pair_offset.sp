pair_offset: input-referred offset of the gallery NMOS pairs
* ============================================================================
* pair_offset.sp   input offset of pair_small and pair_large
* ============================================================================

.param vdd         = 1.2
.param ibias_small = 40u
.param ibias_large = 150u

* Tighten the tolerances because the default reltol lets a 0.5 V gate node
* settle anywhere within about 0.5 mV, which is comparable to the offset.
.option reltol=1e-6 vntol=1e-9

* ----------------------------------------------------------------------------
* Supply and drain bias
* ----------------------------------------------------------------------------

vsupply vdd 0   {vdd}
ehalf   mid 0   vdd 0 0.5

* ----------------------------------------------------------------------------
* pair_small
* ----------------------------------------------------------------------------

vsense1_small mid          d1_small 0
vsense2_small mid          d2_small 0
vknown_small  drive1_small g1_small 0
xsmall d1_small d2_small g1_small g2_small 0 pair_small

* gate loops
iref1_small   0            drive1_small {ibias_small}
iref2_small   0            g2_small     {ibias_small}
fdrain1_small drive1_small 0            vsense1_small 1
fdrain2_small g2_small     0            vsense2_small 1
rleak1_small  drive1_small 0            1e12
rleak2_small  g2_small     0            1e12

* ----------------------------------------------------------------------------
* pair_large
* ----------------------------------------------------------------------------

vsense1_large mid          d1_large 0
vsense2_large mid          d2_large 0
vknown_large  drive1_large g1_large 0
xlarge d1_large d2_large g1_large g2_large 0 pair_large

* gate loops
iref1_large   0            drive1_large {ibias_large}
iref2_large   0            g2_large     {ibias_large}
fdrain1_large drive1_large 0            vsense1_large 1
fdrain2_large g2_large     0            vsense2_large 1
rleak1_large  drive1_large 0            1e12
rleak2_large  g2_large     0            1e12

* Start the gates near their bias point. From 0 V most mismatch samples
* converge to a false solution with the gates far outside the supply.
.nodeset v(drive1_small)=0.55 v(g2_small)=0.55
.nodeset v(drive1_large)=0.45 v(g2_large)=0.45

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* offset
op
let vos_small = 1000*(v(drive1_small) - v(g2_small))
let vos_large = 1000*(v(drive1_large) - v(g2_large))
echo "vos_small_mv = $&vos_small"
echo "vos_large_mv = $&vos_large"
set base_small = $&vos_small
set base_large = $&vos_large

* known 5 mV on G1
alter vknown_small dc = 5m
alter vknown_large dc = 5m
op
let shift_small = 1000*(v(drive1_small) - v(g2_small)) - $base_small
let shift_large = 1000*(v(drive1_large) - v(g2_large)) - $base_large
let readback = shift_small
if abs(shift_large - 5) > abs(shift_small - 5)
  let readback = shift_large
end
echo "readback_mv = $&readback"
.endc

.end
