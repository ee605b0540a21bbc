narrow_load: current mismatch of the narrow-finger gallery load mirrors
* ============================================================================
* narrow_load.sp   output current error of load_w05 and load_w10
* ============================================================================

.param vdd      = 1.2
.param iref_w05 = 5u
.csparam iref_w05 = 5u
.param iref_w10 = 20u
.csparam iref_w10 = 20u

* Tighten the tolerances because the figure is a current difference of a
* fraction of a percent.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* ----------------------------------------------------------------------------
* Supply, references and outputs held at the reference voltage
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

iref_w05  d1_w05   0      {iref_w05}
eout_w05  hold_w05 0      d1_w05 0 1
vout_w05  out_w05  hold_w05 0
xw05 d1_w05 out_w05 vdd load_w05

iref_w10  d1_w10   0      {iref_w10}
eout_w10  hold_w10 0      d1_w10 0 1
vout_w10  out_w10  hold_w10 0
xw10 d1_w10 out_w10 vdd load_w10

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let err_w05 = 100*(i(vout_w05)/$&iref_w05 - 1)
let err_w10 = 100*(i(vout_w10)/$&iref_w10 - 1)
echo "err_w05_pct = $&err_w05"
echo "err_w10_pct = $&err_w10"
.endc

.end
