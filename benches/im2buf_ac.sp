im2buf_ac: differential gain and bandwidth of the block im2buf at three DAC codes
* ============================================================================
* im2buf_ac.sp   gain at 21 MHz and -3 dB bandwidth of im2buf
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.csparam vhigh    = {vdd}
.csparam fcarrier = 21e6

* ----------------------------------------------------------------------------
* Supply, reference, drive and load
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
cload   out   0     {cload}

* 1 V differential, half on each input in antiphase
vinp    inp   0     dc {vdd/2} ac 0.5
vinn    inn   0     dc {vdd/2} ac 0.5 180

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
* Measurements
* ----------------------------------------------------------------------------

* The block is extracted with wire resistance, and KLU solves its network
* of milliohm to 1e15 ohm resistors faster than Sparse 1.3.
.options klu

.control
set num_threads=1

* The upper edge is exactly 3.000 dB below the gain at 21 MHz and is searched
* only above 21 MHz, so the coupling high-pass corner is never picked up.
* Without such a point in the sweep the measure fails and voids the run.

* Each ac starts a new plot, so every code's figures are kept in variables.
* A measure that failed leaves its variable empty, and the least of the three
* is then not printed. A smaller-of written as a sum keeps a nan.
define smaller(a, b) (a + b - abs(a - b))/2

foreach code 0 16 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = vhigh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vd{$bit} dc = $&level
  end

  ac dec 200 1e5 1e11
  meas ac carrier_gain_db find vdb(out) at=$&fcarrier
  let edge = carrier_gain_db - 3
  meas ac upper_edge_hz when vdb(out)=$&edge fall=1 from=$&fcarrier
  let bw = upper_edge_hz/1e6
  set gain_code{$code} = "$&carrier_gain_db"
  set bw_code{$code} = "$&bw"
  echo "gain_code{$code}_db = $&carrier_gain_db"
  echo "bw_code{$code}_mhz = $&bw"
end

let gain_least = smaller(smaller($gain_code0, $gain_code16), $gain_code31)
let bw_least = smaller(smaller($bw_code0, $bw_code16), $bw_code31)
echo "gain_db = $&gain_least"
echo "bw_mhz = $&bw_least"
.endc

.end
