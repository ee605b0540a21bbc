buffer_ac: differential gain and bandwidth of the cell buffer
* ============================================================================
* buffer_ac.sp   gain at 21 MHz and -3 dB bandwidth of buffer
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.csparam idac_max = 93u
.csparam fcarrier = 21e6

* ----------------------------------------------------------------------------
* Supply, references, drive and load
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
idac    iref  0     0
cload   out   0     {cload}

* 1 V differential, half on each input in antiphase
vinp    inp   0     dc {vdd/2} ac 0.5
vinn    inn   0     dc {vdd/2} ac 0.5 180

xdut inp inn out ibias iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The upper edge is exactly 3.000 dB below the gain at 21 MHz and is searched
* only above 21 MHz, so the coupling high-pass corner is never picked up.
* Without such a point in the sweep the measure fails and voids the run.

* DAC at zero
ac dec 200 1e5 1e11
meas ac carrier_gain_db find vdb(out) at=$&fcarrier
let edge = carrier_gain_db - 3
meas ac upper_edge_hz when vdb(out)=$&edge fall=1 from=$&fcarrier
let bw = upper_edge_hz/1e6
set gain_zero = $&carrier_gain_db
set bw_zero = $&bw

* DAC at full scale
alter idac dc = $&idac_max
ac dec 200 1e5 1e11
meas ac carrier_gain_db find vdb(out) at=$&fcarrier
let edge = carrier_gain_db - 3
meas ac upper_edge_hz when vdb(out)=$&edge fall=1 from=$&fcarrier
let bw = upper_edge_hz/1e6
set gain_full = $&carrier_gain_db
set bw_full = $&bw

* Pick with if and not with compose, which reads "1 -2" as one value 1-2.
let gain_least = $gain_zero
let other = $gain_full
if other < gain_least
  let gain_least = other
end
let bw_least = $bw_zero
let other = $bw_full
if other < bw_least
  let bw_least = other
end
echo "gain_idac0_db = $gain_zero"
echo "gain_idac93_db = $gain_full"
echo "gain_db = $&gain_least"
echo "bw_idac0_mhz = $bw_zero"
echo "bw_idac93_mhz = $bw_full"
echo "bw_mhz = $&bw_least"
.endc

.end
