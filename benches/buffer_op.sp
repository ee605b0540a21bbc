buffer_op: supply current and output level of the cell buffer
* ============================================================================
* buffer_op.sp   supply current of buffer at both DAC ends
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.csparam idac_max = 93u

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------

* IBIAS is fed from VDD, so the current of vsupply includes it.
vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
idac    iref  0     0
vinp    inp   0     {vdd/2}
vinn    inn   0     {vdd/2}
cload   out   0     {cload}

xdut inp inn out ibias iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* DAC at zero
op
let idd = -1000*i(vsupply)
let vout = v(out)
set idd_zero = $&idd
set vout_zero = $&vout

* DAC at full scale
alter idac dc = $&idac_max
op
let idd = -1000*i(vsupply)
let vout = v(out)
set idd_full = $&idd
set vout_full = $&vout

* Pick with if and not with compose, which reads "1 -2" as one value 1-2.
let worst = $idd_zero
let other = $idd_full
if other > worst
  let worst = other
end
echo "idd_idac0_ma = $idd_zero"
echo "idd_idac93_ma = $idd_full"
echo "idd_ma = $&worst"
echo "vout_idac0_v = $vout_zero"
echo "vout_idac93_v = $vout_full"
.endc

.end
