im2buf_op_points: supply current of the block im2buf, one op per code
* ============================================================================
* im2buf_op_points.sp   im2buf supply current at 32 operating points
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.csparam vhigh   = {vdd}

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

vd0     d0    0     0
vd1     d1    0     0
vd2     d2    0     0
vd3     d3    0     0
vd4     d4    0     0

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Operating point at every code
* ----------------------------------------------------------------------------

* A DC sweep of the code on the block extracted with wire resistance fell back
* to source stepping and transient op at some steps, which left single codes
* 16 uA off or ran for more than ten minutes. A separate operating point
* solved every code without a fallback.
.options klu

* idd.txt holds a header and one line per solved code, the code and the VDD
* current in amperes, for analysis/op_compare.py.
.control
set num_threads=1

* Each op opens a plot of its own, so the results are kept in variables. An op
* that fails leaves no supply current, and the run then prints no figure.
echo "code idd_a" > idd.txt
set solved = 0
set peak = -1e30
set peak_code = -1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = vhigh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vd{$bit} dc = $&level
  end
  op
  let idd = -1000*i(vsupply)
  set idd_text = "$&idd"
  strcmp missing "$idd_text" ""
  if $missing = 0
    echo "code $code has no operating point"
  else
    echo "code $code idd $idd_text mA"
    let idd_a = -i(vsupply)
    echo "$code $&idd_a" >> idd.txt
    let count = $solved + 1
    set solved = "$&count"
    if $idd_text > $peak
      set peak = "$idd_text"
      set peak_code = "$code"
    end
  end
end

if $solved = 32
  echo "idd_ma = $peak"
  echo "idd_code = $peak_code"
else
  echo "only $solved of the 32 codes have an operating point"
  let undecided = code_without_operating_point
end
.endc

.end
