dac5_dnl_points: dac5 into the buffer IREF node, one op per code
* ============================================================================
* dac5_dnl_points.sp   DAC current at 32 separate operating points
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param margin    = 50m
.csparam vhigh   = {vdd}
.csparam lower   = {margin}

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------

vsupply   vdd       0          {vdd}
ibias_dac vdd       ibias_dac  {ibias}
ibias_buf vdd       ibias_buf  {ibias}
vinp      inp       0          {vdd/2}
vinn      inn       0          {vdd/2}
cload     out       0          {cload}

* vdac reads the DAC current, positive when the DAC sinks from IREF
vdac      iref      iout       0

* ----------------------------------------------------------------------------
* Code inputs and cells
* ----------------------------------------------------------------------------

vd0       d0        0          0
vd1       d1        0          0
vd2       d2        0          0
vd3       d3        0          0
vd4       d4        0          0

xdac d0 d1 d2 d3 d4 iout ibias_dac vdd 0 dac5
xbuf inp inn out ibias_buf iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* dnl.txt holds a header and one line per code, the code and the DAC current
* in amperes, for the post step.
.control
set num_threads=1

echo "code iout_a" > dnl.txt
let iout_min = 1e30

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = vhigh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vd{$bit} dc = $&level
  end
  op
  let current = i(vdac)
  let level_iout = v(iout)
  echo "$code $&current" >> dnl.txt
  if level_iout < iout_min
    let iout_min = level_iout
  end
end

echo "iout_min_v = $&iout_min"

* code 31 again with IOUT held below the buffer's IREF by margin, so a device
* that leaves saturation within that margin shows as a drop of the current
* A vector lives in the plot of its analysis, so the code 31 current is kept
* in a variable across the second op.
let current_full = i(vdac)
set full = "$&current_full"
alter vdac dc = $&lower
op
let drop = 100*($full - i(vdac))/$full
echo "iout_drop_pct = $&drop"
.endc

.end
