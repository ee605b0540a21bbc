dac5_dnl: static transfer of the cell dac5 into the buffer IREF node
* ============================================================================
* dac5_dnl.sp   DAC current at all 32 codes into buffer
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param margin    = 50m
.param tcode     = 2u
.param tedge     = 5n
.csparam vhigh   = {vdd}
.csparam lower   = {margin}
.csparam tcode   = {tcode}

* The codes are stepped in a transient, because in a DC sweep Newton from the
* previous code failed at nearly every code on the extracted cells, and each
* code then cost a full operating point with gmin stepping. The trapezoidal
* rule rang after the edges and left held codes up to 0.4 LSB off, so gear is
* used. trtol=20 takes a fifth fewer Newton iterations and leaves the held
* currents as they were.
.option method=gear trtol=20

* The operating points at code 0 and of the compliance check fail plain Newton
* on the extracted cells, so noopiter starts them at gmin stepping.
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

* Code c is held from c*tcode to (c+1)*tcode, so bit k toggles every 2^k code
* periods, and every edge starts on a period boundary. Edges of 50 ns stopped
* the transient (time step too small) in 8 of 11 extracted runs, and edges of
* 2 to 20 ns never did, so the edges are kept short.
vd0       d0        0          dc 0 pulse(0 {vdd} {1*tcode}  {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vd1       d1        0          dc 0 pulse(0 {vdd} {2*tcode}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vd2       d2        0          dc 0 pulse(0 {vdd} {4*tcode}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vd3       d3        0          dc 0 pulse(0 {vdd} {8*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vd4       d4        0          dc 0 pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})

xdac d0 d1 d2 d3 d4 iout ibias_dac vdd 0 dac5
xbuf inp inn out ibias_buf iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* The currents are read at the end of each code period, where the next edges
* begin, on a grid of the transient's step. dnl.txt holds a header and one
* line per code, the code and the DAC current in amperes, for the post step.
.control
set num_threads=1

let stop = 32*tcode
tran $&tcode $&stop

* stopped transient
let reached = time[length(time)-1]
if reached < stop*(1 - 1e-9)
  echo "Error: the transient stopped at $&reached s, before the end of code 31"
  quit 1
end

linearize i(vdac) v(iout)
set held = $curplot

echo "code iout_a" > dnl.txt
let code = 0
while code < 32
  let current = i(vdac)[code+1]
  echo "$&code $&current" >> dnl.txt
  let code = code + 1
end

let iout_held = v(iout)[1,32]
let iout_min = vecmin(iout_held)
echo "iout_min_v = $&iout_min"

* code 31 again with IOUT held below the buffer's IREF by margin, so a device
* that leaves saturation within that margin shows as a drop of the current.
* The op opens a plot of its own, so the held code 31 current is read through
* the held plot's name.
let full = i(vdac)[32]
foreach bit 0 1 2 3 4
  alter vd{$bit} dc = $&vhigh
end
alter vdac dc = $&lower
op
let drop = 100*({$held}.full - i(vdac))/{$held}.full
echo "iout_drop_pct = $&drop"
.endc

.end
