im2buf_op: supply current of the block im2buf over all 32 DAC codes
* ============================================================================
* im2buf_op.sp   supply current of im2buf over the code range
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param tcode     = 2u
.param tedge     = 5n
.csparam tcode   = {tcode}

* The codes are stepped in a transient, because on the block extracted with
* wire resistance a separate op at each code falls back to gmin stepping, and
* a DC sweep of the code fell back to source stepping and left single codes
* 16 uA off. The trapezoidal rule rang after the edges and left held codes up
* to 1.6 uA off at tt, so gear is used. trtol=20 takes a quarter fewer Newton
* iterations and leaves the held currents as they were, and KLU halves the
* time of each iteration.
.option method=gear trtol=20
.options klu

* ----------------------------------------------------------------------------
* Supply, reference and load
* ----------------------------------------------------------------------------

* IBIAS is fed from VDD, so the current of vsupply includes it.
vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
vinp    inp   0     {vdd/2}
vinn    inn   0     {vdd/2}
cload   out   0     {cload}

* ----------------------------------------------------------------------------
* Code inputs and block
* ----------------------------------------------------------------------------

* Code c is held from c*tcode to (c+1)*tcode, so bit k toggles every 2^k code
* periods, and every edge starts on a period boundary. Holds of 0.5 us read
* codes up to 4.4 nA from their operating points, enough to move the printed
* idd_ma by one digit, and 1 us and 2 us within 0.5 nA and 0.1 nA. The 2 us
* hold costs 2 % more Newton iterations than 1 us and is kept for margin.
vd0     d0    0     dc 0 pulse(0 {vdd} {1*tcode}  {tedge} {tedge} {1*tcode-tedge}  {2*tcode})
vd1     d1    0     dc 0 pulse(0 {vdd} {2*tcode}  {tedge} {tedge} {2*tcode-tedge}  {4*tcode})
vd2     d2    0     dc 0 pulse(0 {vdd} {4*tcode}  {tedge} {tedge} {4*tcode-tedge}  {8*tcode})
vd3     d3    0     dc 0 pulse(0 {vdd} {8*tcode}  {tedge} {tedge} {8*tcode-tedge}  {16*tcode})
vd4     d4    0     dc 0 pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* The current is read at the end of each code period, where the next edges
* begin, on a grid of the transient's step. idd.txt holds a header and one
* line per code, the code and the VDD current in amperes.
.control
set num_threads=1

let stop = 32*tcode
tran $&tcode $&stop

* stopped transient, or none at all when the operating point at code 0 fails
let reached = 0
let points = length(time)
if points > 0
  let reached = time[points-1]
end
if reached < stop*(1 - 1e-9)
  echo "Error: the transient stopped at $&reached s, before the end of code 31"
  quit 1
end

* The grid holds 33 points, from the start of code 0 to the end of code 31.
* Where linearize fails, the transient's own plot stays current, with more.
linearize i(vsupply)
let points = 0
let points = length(i(vsupply))
if points <> 33
  echo "Error: the code grid holds $&points readings of the VDD current, not 33"
  quit 1
end

* A reading that is not a number differs from itself, and is left out.
echo "code idd_a" > idd.txt
let read = 0
let peak = -1e30
let peak_code = -1
let code = 0
while code < 32
  let idd = -i(vsupply)[code+1]
  if idd = idd
    echo "$&code $&idd" >> idd.txt
    let read = read + 1
    if idd > peak
      let peak = idd
      let peak_code = code
    end
  else
    echo "code $&code has no reading"
  end
  let code = code + 1
end

if read < 32
  echo "Error: only $&read of the 32 codes have a reading"
  quit 1
end

let idd_ma = 1000*peak
echo "idd_ma = $&idd_ma"
echo "idd_code = $&peak_code"
.endc

.end
