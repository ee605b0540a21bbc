bias_copy: copy of IBIAS that the cell buffer feeds to dac5 on IBDAC
* ============================================================================
* bias_copy.sp   IBDAC over IBIAS of the buffer schematic
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.csparam bias    = {ibias}

* In the im2buf schematic at tt, dac5 holds IBDAC at 0.457 V. Over the five
* corners it takes 0.419 V (ff_cold) to 0.498 V (ss_hot).
.param vload     = 0.46
.csparam vload_low  = 0.42
.csparam vload_high = 0.50

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
idac    iref  0     0
vinp    inp   0     {vdd/2}
vinn    inn   0     {vdd/2}
cload   out   0     {cload}

* vibdac reads the copy, positive when it flows out of IBDAC
vibdac  ibdac 0     {vload}

xdut inp inn out ibias iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The device probes name the schematic's instances, so this bench runs on
* the schematic only.
.control
set num_threads=1

op
let ratio = i(vibdac)/bias
echo "copy_ratio = $&ratio"

* mirror devices, ids in uA, vds in V, gds/ids in 1/V
foreach dev xn0 xn1
  let ids = 1e6*@n.xdut.{$dev}.nsg13_lv_nmos[ids]
  let vds = @n.xdut.{$dev}.nsg13_lv_nmos[vds]
  let slope = @n.xdut.{$dev}.nsg13_lv_nmos[gds]/@n.xdut.{$dev}.nsg13_lv_nmos[ids]
  echo "working point: $dev $&ids $&vds $&slope"
end
foreach dev xp0 xp2
  let ids = 1e6*@n.xdut.{$dev}.nsg13_lv_pmos[ids]
  let vds = @n.xdut.{$dev}.nsg13_lv_pmos[vds]
  let slope = @n.xdut.{$dev}.nsg13_lv_pmos[gds]/@n.xdut.{$dev}.nsg13_lv_pmos[ids]
  echo "working point: $dev $&ids $&vds $&slope"
end

* both ends of the load range
alter vibdac dc = $&vload_low
op
let ratio = i(vibdac)/bias
echo "copy_ratio_low = $&ratio"
alter vibdac dc = $&vload_high
op
let ratio = i(vibdac)/bias
echo "copy_ratio_high = $&ratio"
.endc

.end
