dac5_dnl: static transfer of the cell dac5 into the buffer IREF node
* ============================================================================
* dac5_dnl.sp   DAC current at all 32 codes into buffer
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param margin    = 50m
.csparam lower   = {margin}

* Every code step flips at least one bit, and Newton from the previous code's
* solution fails at nearly every flip on the extracted cells, so ngspice falls
* back to a full operating point there. noopiter starts that fallback at gmin
* stepping and skips a plain Newton attempt that fails there too.
.option noopiter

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

* V(code) holds the code as a number of volts, and bit k is at VDD where
* floor(code / 2^k) is odd. The half added before floor keeps a sweep value
* just below a whole number on its own code.
vcode     code      0          0
bd0       d0        0          v = {vdd}*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
bd1       d1        0          v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bd2       d2        0          v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bd3       d3        0          v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bd4       d4        0          v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))

xdac d0 d1 d2 d3 d4 iout ibias_dac vdd 0 dac5
xbuf inp inn out ibias_buf iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* One DC sweep runs all 32 codes. dnl.txt holds a header and one line per
* code, the swept code and the DAC current in amperes, for the post step.
.control
set num_threads=1

dc vcode 0 31 1
set sweep = $curplot

echo "code iout_a" > dnl.txt
let index = 0
while index < length(v(code))
  let swept = v(code)[index]
  let current = i(vdac)[index]
  echo "$&swept $&current" >> dnl.txt
  let index = index + 1
end

let iout_min = vecmin(v(iout))
echo "iout_min_v = $&iout_min"

* code 31 again with IOUT held below the buffer's IREF by margin, so a device
* that leaves saturation within that margin shows as a drop of the current.
* The op opens a plot of its own, so the code 31 current of the sweep is read
* through the sweep's plot name.
alter vcode dc = 31
alter vdac dc = $&lower
op
let drop = 100*({$sweep}.vdac#branch[31] - i(vdac))/{$sweep}.vdac#branch[31]
echo "iout_drop_pct = $&drop"
.endc

.end
