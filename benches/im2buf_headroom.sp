im2buf_headroom: saturation and headroom margins of the block im2buf schematic
* ============================================================================
* im2buf_headroom.sp   headroom rules of im2buf over the 32 codes
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.csparam vhigh   = {vdd}

* Sigma of I_M1 in percent. 3.5 is the design bound. 1.50 was measured
* with this bench at tt over 30 mismatch samples (--samples 30), where the
* sample standard deviation of i_m1_ua was 5.91 uA about a mean of 394.87 uA.
.csparam sigma_bound    = 3.5
.csparam sigma_measured = 1.50

* ----------------------------------------------------------------------------
* Supply, references, load and code
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
vinp    inp   0     {vdd/2}
vinn    inn   0     {vdd/2}
cload   out   0     {cload}

vd0     d0    0     0
vd1     d1    0     0
vd2     d2    0     0
vd3     d3    0     0
vd4     d4    0     0

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The device probes name the schematic's instances, so this bench runs on
* the schematic only (signoff sim ... --schematic). A probe of a device that
* the schematic lacks is an ngspice error, which voids the run.

* The running worsts are made before the first op, so they sit in the const
* plot and every later op plot reads and updates the same vectors.

.control
set num_threads=1

let worst_a = 1e30
let worst_b = 1e30
let worst_c = 1e30
let worst_c_measured = 1e30
let worst_d = 1e30
let worst_e = 1e30
let worst_e_full = 1e30
let derate_bound = 1 - 3*sigma_bound/100
let derate_measured = 1 - 3*sigma_measured/100

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

  * code inputs, D0 the LSB
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = vhigh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vd{$bit} dc = $&level
  end
  op

  let dac_current = 0
  foreach bit 0 1 2 3 4
    let dac_current = dac_current + @n.xdut.xdac.xw{$bit}.nsg13_lv_nmos[ids]
  end

  * a: reference, output sources and cascodes saturated
  let level_a = 1e30
  foreach dev xr xrc xs1 xs1c xs2 xs2c
    let ids = @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[ids]
    let margin = 1000*(@n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vdss])
    if ids >= 1e-6
      if margin < level_a
        let level_a = margin
      end
      if margin < worst_a
        let worst_a = margin
        set worst_a_dev = $dev
        set worst_a_code = $code
      end
    end
  end

  * b: XS1 and XS1C overdrives inside VSG3
  let level_b = 1e30
  let ids = @n.xdut.xbuf.xs1.nsg13_lv_pmos[ids]
  let vov_source = @n.xdut.xbuf.xs1.nsg13_lv_pmos[vgs] - @n.xdut.xbuf.xs1.nsg13_lv_pmos[vth]
  let vov_cascode = @n.xdut.xbuf.xs1c.nsg13_lv_pmos[vgs] - @n.xdut.xbuf.xs1c.nsg13_lv_pmos[vth]
  let margin = 1000*(@n.xdut.xbuf.xm3.nsg13_lv_pmos[vth] - 0.05 - vov_source - vov_cascode)
  if ids >= 1e-6
    let level_b = margin
    if margin < worst_b
      let worst_b = margin
      set worst_b_code = $code
    end
  end

  * c: M3 keeps the signal current at a low pair current
  let im1 = @n.xdut.xbuf.xm1.nsg13_lv_nmos[ids]
  let need = 1.25*2*@n.xdut.xbuf.xm1.nsg13_lv_nmos[gm]*25e-3 + 20e-6
  let level_c = 1e6*(derate_bound*im1 - 2*dac_current - need)
  if level_c < worst_c
    let worst_c = level_c
    set worst_c_code = $code
  end
  let level_c_measured = 1e6*(derate_measured*im1 - 2*dac_current - need)
  if level_c_measured < worst_c_measured
    let worst_c_measured = level_c_measured
    set worst_c_measured_code = $code
  end

  * d: devices on D1 and OUT, and the replica feed, saturated
  let level_d = 1e30
  foreach dev xm1 xm2 xmr
    let margin = 1000*(@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vdss])
    if margin < level_d
      let level_d = margin
    end
    if margin < worst_d
      let worst_d = margin
      set worst_d_dev = $dev
      set worst_d_code = $code
    end
  end
  foreach dev xm3 xm4 xp1 xs1c xs2c
    let ids = @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[ids]
    let margin = 1000*(@n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vdss])
    if ids >= 1e-6
      if margin < level_d
        let level_d = margin
      end
      if margin < worst_d
        let worst_d = margin
        set worst_d_dev = $dev
        set worst_d_code = $code
      end
    end
  end

  * e: unit sinks, cascodes and the switch that carries each bit
  let level_e = 1e30
  let weight = 1
  set e_path = ( )
  foreach bit 0 1 2 3 4
    let bit_on = floor($code/weight) - 2*floor($code/(2*weight))
    if bit_on > 0.5
      set switch = xw$bit
    else
      set switch = xv$bit
    end
    set e_path = ( $e_path $switch )
    foreach dev xs$bit xc$bit $switch
      let margin = 1000*(@n.xdut.xdac.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xdac.{$dev}.nsg13_lv_nmos[vdss])
      if margin < level_e
        let level_e = margin
      end
      if margin < worst_e
        let worst_e = margin
        set worst_e_dev = $dev
        set worst_e_code = $code
      end
    end
    let weight = 2*weight
  end
  if $code = 31
    let worst_e_full = level_e
  end

  let idac_ua = 1e6*dac_current
  let iout_v = v(xdut.iref)
  echo "margins at code $code: $&level_a $&level_b $&level_c $&level_c_measured $&level_d $&level_e"
  echo "iout at code $code: $&idac_ua $&iout_v"
  * a quoted echo of a list prints its quotes
  echo switches at code $code: $e_path

  * working point at the code ends and at one LSB
  if ($code = 0) | ($code = 1) | ($code = 31)
    if $code = 31
      let im1_ua = 1e6*im1
      echo "i_m1_ua = $&im1_ua"
      echo "idac_code31_ua = $&idac_ua"
      echo "iout_code31_v = $&iout_v"
    end
    foreach dev xm1 xm2 xmr xn0 xn1 xna xnb xnc
      let ids = 1e6*@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[ids]
      let vgs = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vgs]
      let vds = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vds]
      let vdss = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vdss]
      let vth = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vth]
      let gm = 1000*@n.xdut.xbuf.{$dev}.nsg13_lv_nmos[gm]
      echo "working point: code $code xbuf.$dev $&ids $&vgs $&vds $&vdss $&vth $&gm"
    end
    foreach dev xm3 xm4 xp0 xp1 xp2 xr xrc xs1 xs1c xs2 xs2c xt xtc xmb
      let ids = 1e6*@n.xdut.xbuf.{$dev}.nsg13_lv_pmos[ids]
      let vgs = @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vgs]
      let vds = @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vds]
      let vdss = @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vdss]
      let vth = @n.xdut.xbuf.{$dev}.nsg13_lv_pmos[vth]
      let gm = 1000*@n.xdut.xbuf.{$dev}.nsg13_lv_pmos[gm]
      echo "working point: code $code xbuf.$dev $&ids $&vgs $&vds $&vdss $&vth $&gm"
    end
    foreach dev xs0 xs1 xs2 xs3 xs4 xc0 xc1 xc2 xc3 xc4 xw0 xw1 xw2 xw3 xw4 xv0 xv1 xv2 xv3 xv4 xbn xbc xbm xcr xcb xsr xsb
      let ids = 1e6*@n.xdut.xdac.{$dev}.nsg13_lv_nmos[ids]
      let vgs = @n.xdut.xdac.{$dev}.nsg13_lv_nmos[vgs]
      let vds = @n.xdut.xdac.{$dev}.nsg13_lv_nmos[vds]
      let vdss = @n.xdut.xdac.{$dev}.nsg13_lv_nmos[vdss]
      let vth = @n.xdut.xdac.{$dev}.nsg13_lv_nmos[vth]
      let gm = 1000*@n.xdut.xdac.{$dev}.nsg13_lv_nmos[gm]
      echo "working point: code $code xdac.$dev $&ids $&vgs $&vds $&vdss $&vth $&gm"
    end
    foreach dev xp0 xp1 xp2
      let ids = 1e6*@n.xdut.xdac.{$dev}.nsg13_lv_pmos[ids]
      let vgs = @n.xdut.xdac.{$dev}.nsg13_lv_pmos[vgs]
      let vds = @n.xdut.xdac.{$dev}.nsg13_lv_pmos[vds]
      let vdss = @n.xdut.xdac.{$dev}.nsg13_lv_pmos[vdss]
      let vth = @n.xdut.xdac.{$dev}.nsg13_lv_pmos[vth]
      let gm = 1000*@n.xdut.xdac.{$dev}.nsg13_lv_pmos[gm]
      echo "working point: code $code xdac.$dev $&ids $&vgs $&vds $&vdss $&vth $&gm"
    end
    let idd = -1e6*i(vsupply)
    echo "working point: code $code supply $&idd"
  end
end

* A rule that no operating point decided leaves its worst at 1e30. The
* reference to a vector that does not exist then stops the run with an
* ngspice error that names the rule.
if worst_a > 1e29
  let undecided = condition_a_undecided
end
if worst_b > 1e29
  let undecided = condition_b_undecided
end
if (worst_c > 1e29) | (worst_c_measured > 1e29)
  let undecided = condition_c_undecided
end
if worst_d > 1e29
  let undecided = condition_d_undecided
end
if (worst_e > 1e29) | (worst_e_full > 1e29)
  let undecided = condition_e_undecided
end

echo "margin_a_mv = $&worst_a"
echo "margin_a_code = $worst_a_code"
echo "margin_a_device: $worst_a_dev"
echo "margin_b_mv = $&worst_b"
echo "margin_b_code = $worst_b_code"
echo "margin_c_ua = $&worst_c"
echo "margin_c_code = $worst_c_code"
echo "margin_c_measured_ua = $&worst_c_measured"
echo "margin_c_measured_code = $worst_c_measured_code"
echo "margin_d_mv = $&worst_d"
echo "margin_d_code = $worst_d_code"
echo "margin_d_device: $worst_d_dev"
echo "margin_e_mv = $&worst_e"
echo "margin_e_code = $worst_e_code"
echo "margin_e_device: $worst_e_dev"
echo "margin_e_code31_mv = $&worst_e_full"
.endc

.end
