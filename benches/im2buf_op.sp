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
* odd. Between two whole codes every bit moves in a straight line from its
* level at one to its level at the next, so that each step of the sweep starts
* next to the solution of the step before. A whole code in a single step sent
* the extracted block through gmin stepping at every code, and at times to a
* wrong point.
.func bit(c, weight)   = floor(c/weight) - 2*floor(c/(2*weight))
.func level(c, weight) = (1 - c + floor(c))*bit(floor(c), weight) + (c - floor(c))*bit(floor(c) + 1, weight)

vcode   code  0     0
bd0     d0    0     v = {vdd}*level(v(code), 1)
bd1     d1    0     v = {vdd}*level(v(code), 2)
bd2     d2    0     v = {vdd}*level(v(code), 4)
bd3     d3    0     v = {vdd}*level(v(code), 8)
bd4     d4    0     v = {vdd}*level(v(code), 16)

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------

* The block is extracted with wire resistance. Its network of milliohm and
* well resistors of up to 1e15 ohm is solved faster by KLU than by Sparse 1.3.
.options klu

.control
set num_threads=1

* A greater-of written as a sum keeps a nan, where an if would drop it.
define larger(a, b) (a + b + abs(a - b))/2

* A sweep that stops at a point that does not converge keeps the steps before
* it. A short sweep therefore prints no figure, and its reference to a vector
* that does not exist is an ngspice error, which voids the run.
dc vcode 0 31 0.1
let idd = -1000*i(vsupply)
let steps = v(code)
let last = length(steps) - 1

if steps[last] < 30.99
  echo "the sweep ended before code 31"
  let undecided = sweep_did_not_reach_every_code
else

  * one line a whole code, then the largest and the first code that reaches it
  let peak = idd[0]
  let peak_code = 0
  let whole = 0
  let index = 0
  while index <= last
    let code_now = floor(steps[index] + 0.5)
    if abs(steps[index] - code_now) < 0.01
      let idd_now = idd[index]
      echo "code $&code_now idd $&idd_now mA"
      if idd_now > peak
        let peak_code = code_now
      end
      let peak = larger(peak, idd_now)
      let whole = whole + 1
    end
    let index = index + 1
  end

  if whole <> 32
    echo "the sweep held $&whole whole codes, not 32"
    let undecided = sweep_missed_a_code
  else
    echo "idd_ma = $&peak"
    echo "idd_code = $&peak_code"
  end
end
.endc

.end
