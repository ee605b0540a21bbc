unit_spread: LSB unit current of the gallery sink arrays
* ============================================================================
* unit_spread.sp   LSB unit of dac3_array and dac5_array
* ============================================================================

.param vdd       = 1.2
.param unit      = 3u
.param vcascode  = 0.75
.param vout      = 0.6

.option reltol=1e-6 abstol=1e-14

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vcn     vcn  0 {vcascode}
vo      vo   0 {vout}

* ----------------------------------------------------------------------------
* dac3_array
* ----------------------------------------------------------------------------

* The gate loop sets VBN so that the 7 units carry 7 x unit in all, so the LSB
* unit is read against the mean of its own array.
vs0_3  vo  o0_3  0
vs1_3  vo  o1_3  0
vs2_3  vo  o2_3  0
xa3 vbn_3 vcn o0_3 o1_3 o2_3 0 dac3_array

iref_3  0     vbn_3 {7*unit}
f0_3    vbn_3 0     vs0_3 1
f1_3    vbn_3 0     vs1_3 1
f2_3    vbn_3 0     vs2_3 1
rleak_3 vbn_3 0     1e12

* ----------------------------------------------------------------------------
* dac5_array
* ----------------------------------------------------------------------------

vs0_5  vo  o0_5  0
vs1_5  vo  o1_5  0
vs2_5  vo  o2_5  0
vs3_5  vo  o3_5  0
vs4_5  vo  o4_5  0
xa5 vbn_5 vcn o0_5 o1_5 o2_5 o3_5 o4_5 0 dac5_array

iref_5  0     vbn_5 {31*unit}
f0_5    vbn_5 0     vs0_5 1
f1_5    vbn_5 0     vs1_5 1
f2_5    vbn_5 0     vs2_5 1
f3_5    vbn_5 0     vs3_5 1
f4_5    vbn_5 0     vs4_5 1
rleak_5 vbn_5 0     1e12

.nodeset v(vbn_3)=0.6 v(vbn_5)=0.6

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let unit_3 = 1e6*i(vs0_3)
let unit_5 = 1e6*i(vs0_5)
echo "unit_dac3_ua = $&unit_3"
echo "unit_dac5_ua = $&unit_5"
echo "vbn_dac3_v = $&v(vbn_3)"
echo "vbn_dac5_v = $&v(vbn_5)"
.endc

.end
