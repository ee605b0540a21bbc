buffer_headroom: saturation and headroom margins of the cell buffer schematic
* ============================================================================
* buffer_headroom.sp   headroom rules of buffer over the DAC range
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p

* Sigma of I_M1 in percent. 3.5 is the design bound. 1.48 was measured
* with this bench at tt over 30 mismatch samples (--samples 30), where the
* sample standard deviation of i_m1_ua was 5.83 uA about a mean of 394.7 uA.
.csparam sigma_bound    = 3.5
.csparam sigma_measured = 1.48

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------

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

* The device probes name the schematic's instances, so this bench runs on
* the schematic only (signoff sim ... --schematic). Extraction renumbers them.

.control
set num_threads=1

let worst_a = 1e30
let worst_b = 1e30
let worst_c = 1e30
let worst_c_measured = 1e30
let worst_d = 1e30
let counted_a = 0
let counted_b = 0
let derate_bound = 1 - 3*sigma_bound/100
let derate_measured = 1 - 3*sigma_measured/100

foreach level 0 3 5 20 45 70 93
  let dac_current = $level*1e-6
  alter idac dc = $&dac_current
  op

  * a: reference, output sources and cascodes saturated
  let level_a = 1e30
  foreach dev xr xrc xs1 xs1c xs2 xs2c
    let ids = @n.xdut.{$dev}.nsg13_lv_pmos[ids]
    let margin = 1000*(@n.xdut.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.nsg13_lv_pmos[vdss])
    if ids >= 1e-6
      let counted_a = counted_a + 1
      if margin < level_a
        let level_a = margin
      end
      if margin < worst_a
        let worst_a = margin
        set worst_a_dev = $dev
        set worst_a_level = $level
      end
    end
  end
  if $level > 0
    echo "margin_a_idac{$level}_mv = $&level_a"
  end

  * b: XS1 and XS1C overdrives inside VSG3
  let ids = @n.xdut.xs1.nsg13_lv_pmos[ids]
  let vov_source = @n.xdut.xs1.nsg13_lv_pmos[vgs] - @n.xdut.xs1.nsg13_lv_pmos[vth]
  let vov_cascode = @n.xdut.xs1c.nsg13_lv_pmos[vgs] - @n.xdut.xs1c.nsg13_lv_pmos[vth]
  let margin = 1000*(@n.xdut.xm3.nsg13_lv_pmos[vth] - 0.05 - vov_source - vov_cascode)
  if ids >= 1e-6
    let counted_b = counted_b + 1
    if margin < worst_b
      let worst_b = margin
      set worst_b_level = $level
    end
  end

  * c: M3 keeps the signal current at a low pair current
  let im1 = @n.xdut.xm1.nsg13_lv_nmos[ids]
  let need = 1.25*2*@n.xdut.xm1.nsg13_lv_nmos[gm]*25e-3 + 20e-6
  let margin = 1e6*(derate_bound*im1 - 2*dac_current - need)
  if margin < worst_c
    let worst_c = margin
    set worst_c_level = $level
  end
  let margin = 1e6*(derate_measured*im1 - 2*dac_current - need)
  if margin < worst_c_measured
    let worst_c_measured = margin
    set worst_c_measured_level = $level
  end

  * d: pair, load mirror, replica and feed saturated
  foreach dev xm1 xm2 xmr
    let margin = 1000*(@n.xdut.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.nsg13_lv_nmos[vdss])
    if margin < worst_d
      let worst_d = margin
      set worst_d_dev = $dev
      set worst_d_level = $level
    end
  end
  foreach dev xm3 xm4 xp1
    let margin = 1000*(@n.xdut.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.nsg13_lv_pmos[vdss])
    if margin < worst_d
      let worst_d = margin
      set worst_d_dev = $dev
      set worst_d_level = $level
    end
  end

  * mirror ratios
  if $level > 0
    let ratio_s1 = @n.xdut.xs1.nsg13_lv_pmos[ids]/(2*dac_current)
    let ratio_s2 = @n.xdut.xs2.nsg13_lv_pmos[ids]/dac_current
    echo "s1_ratio_idac$level = $&ratio_s1"
    echo "s2_ratio_idac$level = $&ratio_s2"
    echo "iref_v_idac$level = $&v(iref)"
  end

  * working point at the DAC ends and at 5 uA
  if ($level = 0) | ($level = 5) | ($level = 93)
    if $level = 93
      let im1_ua = 1e6*im1
      echo "i_m1_ua = $&im1_ua"
    end
    foreach dev xm1 xm2 xmr xn0 xn1 xna xnb xnc
      let ids = 1e6*@n.xdut.{$dev}.nsg13_lv_nmos[ids]
      let vgs = @n.xdut.{$dev}.nsg13_lv_nmos[vgs]
      let vds = @n.xdut.{$dev}.nsg13_lv_nmos[vds]
      let vdss = @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
      let vth = @n.xdut.{$dev}.nsg13_lv_nmos[vth]
      let gm = 1000*@n.xdut.{$dev}.nsg13_lv_nmos[gm]
      echo "working point: $level uA $dev $&ids $&vgs $&vds $&vdss $&vth $&gm"
    end
    foreach dev xm3 xm4 xp0 xp1 xr xrc xs1 xs1c xs2 xs2c xt xtc xmb
      let ids = 1e6*@n.xdut.{$dev}.nsg13_lv_pmos[ids]
      let vgs = @n.xdut.{$dev}.nsg13_lv_pmos[vgs]
      let vds = @n.xdut.{$dev}.nsg13_lv_pmos[vds]
      let vdss = @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
      let vth = @n.xdut.{$dev}.nsg13_lv_pmos[vth]
      let gm = 1000*@n.xdut.{$dev}.nsg13_lv_pmos[gm]
      echo "working point: $level uA $dev $&ids $&vgs $&vds $&vdss $&vth $&gm"
    end
    foreach dev xru xrd
      let ibody = 1e6*abs(@n.xdut.{$dev}.nr1[ibody])
      echo "working point: $level uA $dev $&ibody"
    end
    let idd = -1e6*i(vsupply)
    echo "working point: $level uA supply $&idd"
  end
end

* A rule that no operating point reached is undecided. The reference to a
* vector that does not exist stops the run with an ngspice error.
if (counted_a = 0) | (counted_b = 0)
  let undecided = no_device_carried_current
end

echo "margin_a_mv = $&worst_a"
echo "margin_a_idac_ua = $worst_a_level"
echo "margin_a_device: $worst_a_dev"
echo "margin_b_mv = $&worst_b"
echo "margin_b_idac_ua = $worst_b_level"
echo "margin_c_ua = $&worst_c"
echo "margin_c_idac_ua = $worst_c_level"
echo "margin_c_measured_ua = $&worst_c_measured"
echo "margin_c_measured_idac_ua = $worst_c_measured_level"
echo "margin_d_mv = $&worst_d"
echo "margin_d_idac_ua = $worst_d_level"
echo "margin_d_device: $worst_d_dev"
.endc

.end
