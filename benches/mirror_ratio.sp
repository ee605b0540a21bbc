mirror_ratio: output-to-reference current ratio of the gallery cascoded mirrors
* ============================================================================
* mirror_ratio.sp   ratio error of mirror_1to1 and mirror_2to1
* ============================================================================

.param vdd       = 1.2
.param iref      = 40u
.param vout      = 0.6
.csparam iref_low  = 10u
.csparam iref_high = 90u

* Tighten the tolerances because the default reltol of 1e-3 is itself a
* 0.1 % error in a current, which is comparable to the ratio error.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* mirror_1to1
* ----------------------------------------------------------------------------

vref_1to1 ref_1to1  sink_1to1 0
iref_1to1 sink_1to1 0         {iref}
vout_1to1 out_1to1  0         {vout}
x1to1 ref_1to1 out_1to1 vdd 0 mirror_1to1

* ----------------------------------------------------------------------------
* mirror_2to1
* ----------------------------------------------------------------------------

vref_2to1 ref_2to1  sink_2to1 0
iref_2to1 sink_2to1 0         {iref}
vout_2to1 out_2to1  0         {vout}
x2to1 ref_2to1 out_2to1 vdd 0 mirror_2to1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* A greater-of written as a sum keeps a nan, where an if would drop it.
define larger(a, b) (a + b + abs(a - b))/2

* ratio error at the nominal reference
op
let err_1to1 = 100*(i(vout_1to1)/i(vref_1to1) - 1)
let err_2to1 = 100*(i(vout_2to1)/(2*i(vref_2to1)) - 1)
let worst = larger(abs(err_1to1), abs(err_2to1))
echo "err_1to1_pct = $&err_1to1"
echo "err_2to1_pct = $&err_2to1"
echo "ratio_error_pct = $&worst"

* ratio error at both ends of the current range; each op starts a new plot,
* so the running worst is carried in a shell variable
set tracking = 0
foreach level $&iref_low $&iref_high
  alter iref_1to1 dc = $level
  alter iref_2to1 dc = $level
  op
  let level_1to1 = 100*(i(vout_1to1)/i(vref_1to1) - 1)
  let level_2to1 = 100*(i(vout_2to1)/(2*i(vref_2to1)) - 1)
  let peak = larger($tracking, larger(abs(level_1to1), abs(level_2to1)))
  set tracking = $&peak
end
echo "tracking_pct = $tracking"
.endc

.end
