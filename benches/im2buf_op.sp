im2buf_op: supply current of the block im2buf over all 32 DAC codes
* ============================================================================
* im2buf_op.sp   supply current of im2buf over the code range
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p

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
* Code inputs
* ----------------------------------------------------------------------------

* vcode is swept over the codes. Bit k is at VDD where floor(code / 2^k) is
* odd. The half added to the code keeps floor clear of rounding at integers.
vcode   code  0     0
bd0     d0    0     v = {vdd}*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
bd1     d1    0     v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bd2     d2    0     v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bd3     d3    0     v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bd4     d4    0     v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1

* A greater-of written as a sum keeps a nan, where an if would drop it.
define larger(a, b) (a + b + abs(a - b))/2

* A sweep that stops at a point that does not converge keeps the codes before
* it. A short sweep therefore prints no figure, and its reference to a vector
* that does not exist is an ngspice error, which voids the run.
dc vcode 0 31 1
let idd = -1000*i(vsupply)
let codes = v(code)

if length(idd) <> 32
  echo "the sweep ended before code 31"
  let undecided = sweep_did_not_reach_every_code
else

  * one line a code, then the largest and the first code that reaches it
  let peak = idd[0]
  let peak_code = codes[0]
  let index = 0
  while index < length(idd)
    let code_now = codes[index]
    let idd_now = idd[index]
    echo "code $&code_now idd $&idd_now mA"
    if idd_now > peak
      let peak_code = code_now
    end
    let peak = larger(peak, idd_now)
    let index = index + 1
  end

  echo "idd_ma = $&peak"
  echo "idd_code = $&peak_code"
end
.endc

.end
