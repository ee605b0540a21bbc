======================
buffer cell datasheet
======================

1 Circuit
=========

The cell buffer is the differential-to-single-ended core of im2buf with its bias and its floating-current sources. The NMOS pair XM1 and XM2 has both sources on VSS and no tail source. XM3 is diode-connected at the drain of XM1 (node D1) and XM4 mirrors it into the drain of XM2, which is OUT. The rppd divider XRU and XRD holds OUT near 0.55·VDD and sets the gain and the output pole with the 1 pF load. The tap is placed above VDD/2 because there the untrimmed IM2 of the buffer is below zero at every corner, so the 2:1 floating current, which raises it, crosses a null inside the DAC range.

The inputs are AC-coupled through the MIM capacitors XC1 and XC2 and biased through the rhigh resistors XRB1 and XRB2 from the replica diode XMR. XMR has two fingers of the same size as the eight fingers of XM1, and it is fed with five times IBIAS through XN0, XN1, XP0 and XP1, so the pair current is a fixed multiple of IBIAS. XP2, a third output of the same PMOS mirror at one times IBIAS, feeds the bias of dac5 in im2buf through the port IBDAC. In the benches of this cell IBDAC is left open and XP2 carries no current.

The DAC draws I_DAC out of IREF through the reference diode XR and its cascode XRC. XS1 with its cascode XS1C sources 2·I_DAC into D1, and XS2 with XS2C sources I_DAC into OUT. The cascode gate VC comes from a wide-swing branch. XT and XTC carry a quarter of I_DAC, which XNA and XNB mirror into the diode XMB. XNC copies IBIAS from XN0 and pulls a small fixed current from VC through XMB (2.35 µA at tt). It is there because at the lowest codes the quarter copy alone leaves VC so high that XR drops out of saturation (section 4.1).

The ports are listed below.

.. table:: Ports

   =========  =========  ==================================================================
   Port       Direction  Description
   =========  =========  ==================================================================
   INP, INN   input      differential signal, AC-coupled on chip
   OUT        output     single-ended output into 1 pF
   IBIAS      input      20 µA reference current sourced into the block
   IREF       input      floating-current reference, the DAC sinks I_DAC (0 to 93 µA) from it
   IBDAC      output     20 µA bias current for dac5, sourced by a copy of the XP0 diode
   VDD, VSS   supply     1.2 V and ground
   =========  =========  ==================================================================

2 Device sizes
==============

The transistors of the schematic are listed below. W is the total width over all fingers.

.. table:: Transistors

   ======  ============  ======  ======  =======  ======  =====  ======
   Device  Type          W (µm)  L (µm)  Fingers  Drain   Gate   Source
   ======  ============  ======  ======  =======  ======  =====  ======
   XM1     sg13_lv_nmos  16      1.2     8        D1      GP     VSS
   XM2     sg13_lv_nmos  16      1.2     8        OUT     GN     VSS
   XM3     sg13_lv_pmos  60      0.5     12       D1      D1     VDD
   XM4     sg13_lv_pmos  60      0.5     12       OUT     D1     VDD
   XMR     sg13_lv_nmos  4       1.2     2        VB      VB     VSS
   XN0     sg13_lv_nmos  4       2       2        IBIAS   IBIAS  VSS
   XN1     sg13_lv_nmos  4       2       2        PB      IBIAS  VSS
   XP0     sg13_lv_pmos  6       2       1        PB      PB     VDD
   XP1     sg13_lv_pmos  30      2       5        VB      PB     VDD
   XP2     sg13_lv_pmos  6       2       1        IBDAC   PB     VDD
   XR      sg13_lv_pmos  64      0.5     8        NR      IREF   VDD
   XRC     sg13_lv_pmos  64      0.5     8        IREF    VC     NR
   XS1     sg13_lv_pmos  128     0.5     16       N1      IREF   VDD
   XS1C    sg13_lv_pmos  128     0.5     16       D1      VC     N1
   XS2     sg13_lv_pmos  64      0.5     8        N2      IREF   VDD
   XS2C    sg13_lv_pmos  64      0.5     8        OUT     VC     N2
   XT      sg13_lv_pmos  16      0.5     2        NT      IREF   VDD
   XTC     sg13_lv_pmos  16      0.5     2        NB      VC     NT
   XNA     sg13_lv_nmos  4       2       2        NB      NB     VSS
   XNB     sg13_lv_nmos  4       2       2        VC      NB     VSS
   XMB     sg13_lv_pmos  6.5     2       1        VC      VC     VDD
   XNC     sg13_lv_nmos  1       5       1        VC      IBIAS  VSS
   ======  ============  ======  ======  =======  ======  =====  ======

The passive devices are listed below. The body terminal of every resistor is VSS.

.. table:: Resistors and capacitors

   ==========  ========  ======  ======  ===========
   Device      Type      W (µm)  L (µm)  Terminals
   ==========  ========  ======  ======  ===========
   XC1         cap_cmim  25.8    25.8    GP, INP
   XC2         cap_cmim  25.8    25.8    GN, INN
   XRB1        rhigh     0.5     15.4    GP, VB
   XRB2        rhigh     0.5     15.4    GN, VB
   XRU         rppd      1       6.75    VDD, OUT
   XRD         rppd      1       8.25    OUT, VSS
   ==========  ========  ======  ======  ===========

3 Working point
===============

The simulated figures of sections 3 to 5 come from ``signoff sim`` on the schematic, with ngspice 45 and the PDK models that signoff supplies. The extracted figures of section 5.1 come from the sign-off configuration instead, and the area of section 6 from the GDS file of the layout. The configuration of the schematic runs is analysis/buffer_headroom.toml. It lists the cell buffer with its schematic and no layout, the five corners of the specification table, and the benches buffer_op, buffer_ac and buffer_headroom. Every bench feeds IBIAS from VDD, holds both inputs at VDD/2 and loads OUT with 1 pF.

The working point at tt with I_DAC at 0 is given below. It was printed by ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner tt --schematic``. PMOS values are magnitudes. VDSS is the saturation voltage of the PSP model.

.. table:: Working point at tt, I_DAC = 0

   ======  ========  ========  ========  =========  ========  =======
   Device  I_D (µA)  VGS (mV)  VDS (mV)  VDSS (mV)  VTH (mV)  gm (mS)
   ======  ========  ========  ========  =========  ========  =======
   XM1       387.46       664       556        346       245    1.804
   XM2       393.44       664       648        346       245    1.827
   XM3       387.46       644       644        254       365    2.585
   XM4       383.50       644       552        254       365    2.560
   XMR        98.61       664       664        346       245    0.458
   XP1        98.61       750       536        333       349    0.468
   XP0        19.90       750       750        333       349    0.095
   XN0        20.00       472       472        229       229    0.155
   XN1        19.90       472       450        229       229    0.155
   XR        < 0.01        11        11        105       362  < 0.001
   XRC       < 0.01       453         0        144       366  < 0.001
   XS1       < 0.01        11       377        105       362  < 0.001
   XS1C      < 0.01        87       267        105       421  < 0.001
   XS2       < 0.01        11       377        105       362  < 0.001
   XS2C      < 0.01        87       175        105       421  < 0.001
   XT        < 0.01        11       378        105       362  < 0.001
   XTC       < 0.01        86       818        105       420  < 0.001
   XNA       < 0.01         4         4        107       229  < 0.001
   XNB       < 0.01         4       736        107       229  < 0.001
   XMB         2.35       464       464        155       348    0.030
   XNC         2.35       472       736        240       211    0.017
   ======  ========  ========  ========  =========  ========  =======

The working point at tt with I_DAC at 93 µA is given below, from the same run.

.. table:: Working point at tt, I_DAC = 93 µA

   ======  ========  ========  ========  =========  ========  =======
   Device  I_D (µA)  VGS (mV)  VDS (mV)  VDSS (mV)  VTH (mV)  gm (mS)
   ======  ========  ========  ========  =========  ========  =======
   XM1       392.75       664       637        346       245    1.824
   XM2       388.54       664       572        346       245    1.809
   XM3       206.64       563       563        204       364    1.829
   XM4       208.22       563       628        204       364    1.842
   XMR        98.61       664       664        346       245    0.458
   XP1        98.61       750       536        333       349    0.468
   XP0        19.90       750       750        333       349    0.095
   XN0        20.00       472       472        229       229    0.155
   XN1        19.90       472       450        229       229    0.155
   XR         93.00       488       251        162       365    1.138
   XRC        93.00       533       238        164       405    1.123
   XS1       186.11       488       252        162       365    2.277
   XS1C      186.11       532       311        163       405    2.275
   XS2        93.09       488       253        162       365    1.139
   XS2C       93.09       531       375        163       405    1.145
   XT         23.28       488       254        162       365    0.285
   XTC        23.28       529       454        162       405    0.288
   XNA        23.28       491       491        241       229    0.169
   XNB        22.89       491       416        241       229    0.167
   XMB        25.13       784       784        357       349    0.110
   XNC         2.25       472       416        240       211    0.017
   ======  ========  ========  ========  =========  ========  =======

The divider currents and the supply current of the same run are given below. The supply current includes the 20 µA of IBIAS.

.. table:: Divider and supply at tt

   ===========  ==========  ===========  =============  =========
   I_DAC (µA)   XRU (µA)    XRD (µA)     V(OUT) (mV)    VDD (µA)
   ===========  ==========  ===========  =============  =========
   0                305.92       295.97            648    1217.75
   93               348.29       261.06            572    1322.27
   ===========  ==========  ===========  =============  =========

V(OUT) is from ``signoff sim analysis/buffer_headroom.toml buffer_op --corner tt --schematic``. At this point XRU is 1.804 kΩ (552 mV over 305.92 µA) and XRD is 2.190 kΩ (648 mV over 295.97 µA). Their ratio of 1.214 is 0.7 % below the ratio of their lengths, and unloaded the divider would put OUT at 658 mV (0.548·VDD). XM2 sinks 9.9 µA more than XM4 sources, which lowers OUT by 9.8 mV across the 0.989 kΩ of XRU and XRD in parallel, to the simulated 648 mV (0.540·VDD).

3.1 Hand checks
---------------

XM1 has four times the fingers of XMR at the same finger width and length (8 against 2). The replica current of 98.61 µA therefore predicts 4 × 98.61 = 394.45 µA in XM1. The simulated I_M1 is 392.75 µA at I_DAC 93 µA (0.4 % lower) and 387.46 µA at I_DAC 0 (1.8 % lower). XM1 has the lower VDS in both cases (637 and 556 mV against 664 mV), which is the expected sign of the difference.

XNC has a tenth of the W/L of XN0 (0.2 against 2) at the same VGS, which predicts 2.0 µA. It carries 2.35 µA at I_DAC 0 and 2.25 µA at 93 µA, more than predicted because its VTH is 18 mV lower (211 against 229 mV) and its VDS is higher (736 and 416 mV against 472 mV). The gate of XNC draws no current, so XN0 still carries the whole 20.00 µA of IBIAS. XMB carries the sum of XNB and XNC. At 93 µA this is 22.89 + 2.25 = 25.14 µA against the simulated 25.13 µA, the difference being rounding, and at I_DAC 0 it is 2.35 µA, where XNB is below 0.01 µA.

The VDD current is the sum of the branches that start at VDD. At I_DAC 93 µA these are XM3 (206.64), XM4 (208.22), XRU (348.29), XS1 (186.11), XS2 (93.09), XR (93.00), XT (23.28), XMB (25.13), XP1 (98.61), XP0 (19.90) and IBIAS (20.00), all in µA. They add up to 1322.27 µA against the simulated 1322.27 µA. At I_DAC 0 the floating-current branches carry less than 0.01 µA, and XM3, XM4, XRU, XP1, XP0, XMB and IBIAS add up to 1217.74 µA against 1217.75 µA simulated, the difference being rounding. XNC enters the sum only through XMB, because its current flows from VC to VSS and VC is fed from VDD by XMB alone. KCL at D1 also holds at 93 µA, because XM3 and XS1 carry 206.64 + 186.11 = 392.75 µA against 392.75 µA in XM1. KCL at OUT holds at I_DAC 0, where XM4 and XRU source 383.50 + 305.92 = 689.42 µA against 393.44 + 295.97 = 689.41 µA in XM2 and XRD.

4 Headroom
==========

Four headroom conditions must hold at every corner for I_DAC of 3 to 93 µA, where 3 µA is one LSB. They are listed below. A margin is positive when its condition is met.

.. table:: Headroom conditions

   =========  ====================================  =============================================================
   Condition  Devices                               Margin
   =========  ====================================  =============================================================
   a          XR, XRC, XS1, XS1C, XS2, XS2C         VDS − VDSS, least over the devices that carry 1 µA or more
   b          XS1, XS1C against XM3                 VTH(XM3) − 50 mV − (VGS − VTH)(XS1) − (VGS − VTH)(XS1C)
   c          XM1                                   0.895·I_M1 − 2·I_DAC − (1.25 × 2·gm1 × 25 mV + 20 µA)
   d          XM1, XM2, XM3, XM4, XMR, XP1          VDS − VDSS, least over the devices
   =========  ====================================  =============================================================

The factor 0.895 in condition c is a pair current three standard deviations low at the sigma bound of 3.5 % of the plan "IM2-Cancelling Buffer and Layout Library on SG13G2" (section 1.6). Condition c is also given with the measured sigma of 1.48 % (section 4.2), where the factor is 0.956.

V(D1) is held below VDD less the least VTH of XM3, which is 341.1 mV at sf in the working points at 93 µA that ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner CORNER --schematic`` prints for the five corners.

The bench buffer_headroom runs the operating point at I_DAC of 0, 3, 5, 20, 45, 70 and 93 µA. Its device probes name the schematic's instances, so it runs with ``--schematic`` only. The least margins at each corner are given below, with the device and I_DAC where each is least. They were printed by ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner CORNER --schematic`` for each of the five corners. Every margin is positive.

.. table:: Least headroom margins

   =======  ======  ==========  ======  =========  =========  ======  ===========
   Corner   a (mV)  a at        b (mV)  c (µA)     c (µA)     d (mV)  d at
                                        σ 3.5 %    σ 1.48 %
   =======  ======  ==========  ======  =========  =========  ======  ===========
   tt         37.8  XR, 5 µA      64.1       31.5       55.3   202.1  XP1
   ss_hot     10.5  XRC, 3 µA     55.9       38.5       61.3    89.0  XP1
   ff_cold    34.6  XR, 5 µA      72.1       16.6       41.6   296.9  XM2, 93 µA
   sf         32.8  XRC, 3 µA     43.1       32.6       56.4   178.1  XP1
   fs         38.9  XR, 5 µA      84.5       30.5       54.3   187.4  XM1, 0 µA
   =======  ======  ==========  ======  =========  =========  ======  ===========

Conditions b and c are least at 93 µA at every corner. Condition d is least on XP1 at tt, ss_hot and sf. The margin of XP1 does not depend on I_DAC (202.1 mV at tt, 89.0 mV at ss_hot and 178.1 mV at sf, equal at 0, 5 and 93 µA, the levels whose working point the bench prints), so the level that the bench names for it (3 µA at tt and sf, 70 µA at ss_hot) is a matter of rounding. At fs it is least on XM1 at I_DAC 0, where XM3 carries the whole pair current and D1 is lowest.

4.1 Floating-current reference at low current
---------------------------------------------

Condition a holds at every corner and every I_DAC from 3 µA up. Its least margin at each I_DAC is given below, from the same five runs.

.. table:: Margin a by I_DAC (mV)

   =======  ======  ======  ======  ======  ======  ======
   Corner   3 µA    5 µA    20 µA   45 µA   70 µA   93 µA
   =======  ======  ======  ======  ======  ======  ======
   tt         42.7    37.8    41.1    58.8    75.1    73.4
   ss_hot     10.5    34.5    42.4    61.5    57.9    43.9
   ff_cold    38.1    34.6    39.7    56.1    71.1    83.5
   sf         32.8    36.6    39.6    57.3    64.5    50.3
   fs         43.8    38.9    42.4    60.1    76.3    89.6
   =======  ======  ======  ======  ======  ======  ======

At 5 µA the reference still runs in weak inversion, with VGS below VTH and gm/I_D near 26.5 1/V, where VDSS is about 110 mV. The floating-current devices and the VC branch at tt and 5 µA are given below, from the tt run of section 3.

.. table:: Floating-current devices at tt, I_DAC = 5 µA

   ======  ========  ========  ========  =========  ============
   Device  I_D (µA)  VGS (mV)  VDS (mV)  VDSS (mV)  gm/I_D (1/V)
   ======  ========  ========  ========  =========  ============
   XR          5.00       334     147.6      109.8          26.5
   XRC         5.00       360     186.5      109.9          26.8
   XS1        10.01       334     149.0      109.8          26.5
   XS1C       10.01       359     491.3      109.7          27.4
   XS2         5.00       334     148.7      109.8          26.5
   XS2C        5.00       359     407.3      109.7          27.3
   XT          1.25       334     149.8      109.8          26.5
   XNB         1.59       259     692.0      122.6          19.5
   XNC         2.34       472     692.0      240.3           7.3
   XMB         3.93       508     508.0      178.7          10.5
   ======  ========  ========  ========  =========  ============

XNC supplies 2.34 of the 3.93 µA in XMB, which sets VSG of XMB to 508 mV and leaves XR 147.6 mV of VDS. The VDS of XR and the VDS of XRC add up to VSG of XR, so a lower VC widens the first at the expense of the second. At ss_hot and sf the least margin at 3 µA lies on XRC. XR, XS1 and XS2 sit within 1.4 mV of the same VDS because their cascodes share VC, so the copied currents follow the reference closely. The mirror ratios I(XS1)/(2·I_DAC) and I(XS2)/I_DAC are given below, at tt and as the range over the five corners, from the same runs.

.. table:: Mirror ratios

   ==========  ===========  =================  ===========  =================
   I_DAC (µA)  XS1 at tt    XS1 over corners   XS2 at tt    XS2 over corners
   ==========  ===========  =================  ===========  =================
   3           1.0004       1.0004 to 1.0005   1.0003       1.0003 to 1.0004
   5           1.0006       1.0005 to 1.0007   1.0004       1.0004 to 1.0006
   20          1.0010       1.0009 to 1.0013   1.0008       1.0007 to 1.0011
   45          1.0010       1.0009 to 1.0012   1.0009       1.0007 to 1.0013
   70          1.0008       1.0007 to 1.0010   1.0009       1.0008 to 1.0013
   93          1.0006       1.0005 to 1.0007   1.0010       1.0008 to 1.0013
   ==========  ===========  =================  ===========  =================

Over the 30 mismatch samples of section 4.2 the ratios have a sigma of 0.0130 (XS1) and 0.0160 (XS2) at 3 µA and 0.0123 and 0.0151 at 5 µA, against 0.0072 and 0.0076 at 93 µA. In the same samples margin a lies between 40.9 and 46.0 mV at 3 µA and between 35.7 and 41.4 mV at 5 µA, where it is least in every sample (sigma 1.54 mV).

4.2 Pair current sigma
----------------------

The pair current sigma was measured by ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner tt --samples 30 --schematic``, which runs the kit's mismatch models with signoff's fixed seeds. The figure is i_m1_ua, the current of XM1 at I_DAC 93 µA. The result is given below.

.. table:: I_M1 over 30 mismatch samples at tt

   ==========  ==========  ============  ============  =========
   Mean (µA)   Sigma (µA)  Sigma (%)     Least (µA)    Most (µA)
   ==========  ==========  ============  ============  =========
   394.89      5.83        1.48          380.45        406.17
   ==========  ==========  ============  ============  =========

The sigma is the sample standard deviation (n − 1). Over the same samples condition c keeps at least 22.2 µA with the factor 0.895 and 45.2 µA with the factor 0.956.

4.3 IREF voltage
----------------

The DAC sinks its current from IREF, so its unit sinks, cascodes and switches must stay in saturation at the voltage that IREF takes. IREF sits at VDD minus the VSG of XR and is lowest at full scale. Its voltage at I_DAC 3 and 93 µA is given below, printed as iref_v_idac3 and iref_v_idac93 by ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner CORNER --schematic`` for each corner.

.. table:: V(IREF) in mV

   =======  ======  =======
   Corner   3 µA    93 µA
   =======  ======  =======
   tt        884.7    711.7
   ss_hot    890.1    691.7
   ff_cold   881.9    737.6
   sf        909.0    736.5
   fs        861.3    688.1
   =======  ======  =======

The least, 688.1 mV at fs, is the voltage that the DAC must work down to.

5 Supply current and bandwidth
==============================

The supply current is the VDD current with IBIAS fed from VDD, and idd_ma is the larger of its values at I_DAC 0 and 93 µA. The bandwidth is the frequency above 21 MHz where the differential gain has fallen 3 dB below its value at 21 MHz, and bw_mhz is the lesser of its values at I_DAC 0 and 93 µA. The specification limits are 1.5 mA and 60 MHz. The schematic figures below were printed by ``signoff sim analysis/buffer_headroom.toml buffer_op --corner CORNER --schematic`` and the same command with buffer_ac, for each corner.

.. table:: Supply current, gain and bandwidth on the schematic

   =======  ========  ========  ========  =========  =========  ========  ========  ========
   Corner   IDD (mA)  IDD (mA)  idd_ma    Gain (dB)  Gain (dB)  BW (MHz)  BW (MHz)  bw_mhz
            I_DAC 0   93 µA               I_DAC 0    93 µA      I_DAC 0   93 µA
   =======  ========  ========  ========  =========  =========  ========  ========  ========
   tt       1.218     1.322     1.322     2.390      2.555      162.3     155.4     155.4
   ss_hot   1.151     1.256     1.256     1.506      1.674      146.7     140.4     140.4
   ff_cold  1.296     1.401     1.401     3.406      3.565      182.7     175.4     175.4
   sf       1.218     1.322     1.322     2.334      2.501      162.2     155.1     155.1
   fs       1.218     1.322     1.322     2.435      2.600      162.5     155.8     155.8
   =======  ========  ========  ========  =========  =========  ========  ========  ========

The gain is taken at 21 MHz. gain_db is the lesser of the two DAC settings, which is the one at I_DAC 0 at every corner. Over the corners V(OUT) is 645 to 652 mV at I_DAC 0 and 561 to 582 mV at 93 µA, from the buffer_op runs.

5.1 Extracted netlist
---------------------

The figures below were printed by ``signoff sim signoff/im2buf.toml buffer_op buffer_ac buffer_twotone --corner tt,ss_hot,ff_cold,sf,fs`` at commit 21b5d72, on the layout with the wide core nets of section 6. It extracts the layout of section 6 with capacitances only, matches the extracted netlist to the schematic with netgen and runs the same buffer_op and buffer_ac on it, and it reports every figure against the layout's netlist.

.. table:: Supply current, gain and bandwidth on the extracted netlist

   =======  ========  ========  ========  =========  =========  ========  ========  ========
   Corner   IDD (mA)  IDD (mA)  idd_ma    Gain (dB)  Gain (dB)  BW (MHz)  BW (MHz)  bw_mhz
            I_DAC 0   93 µA               I_DAC 0    93 µA      I_DAC 0   93 µA
   =======  ========  ========  ========  =========  =========  ========  ========  ========
   tt       1.218     1.322     1.322     2.011      2.177      146.8     140.8     140.8
   ss_hot   1.151     1.256     1.256     1.148      1.316      132.6     127.1     127.1
   ff_cold  1.296     1.401     1.401     3.005      3.165      165.2     159.0     159.0
   sf       1.218     1.322     1.322     1.954      2.121      146.7     140.7     140.7
   fs       1.218     1.322     1.322     2.058      2.223      146.9     141.1     141.1
   =======  ========  ========  ========  =========  =========  ========  ========  ========

At tt the extraction lowers bw_mhz from 155.4 to 140.8 MHz (9.4 %) and the gain at 21 MHz by 0.38 dB at both DAC settings, while the supply current agrees with the schematic within 0.01 µA. Because the extraction holds no wiring resistance, these losses come from capacitance alone. The wide wiring of the core adds some of it, since the layout with 0.26 µm wiring gave 143.1 MHz at tt and 129.2 MHz at ss_hot. Both limits are still met with a wide margin at every corner, the least being 127.1 MHz at ss_hot and the most 1.401 mA at ff_cold.

5.2 Two-tone figures
--------------------

The two-tone benches of the two-tone study of buffer run in the sign-off run on the extracted netlist, with tones at 21 and 22 MHz of 50 mV peak differential each. The figures below come from the same run as section 5.1. V(D1) max is the highest V(D1) over the record at 93 µA, and its row holds it below 0.85 V, which is VDD less the least VTH of XM3 (341.1 mV at sf, section 4) rounded down.

.. table:: Two-tone figures on the extracted netlist

   =======  ==========  ==========  ==========
   Corner   IM3 (dBc)   IM3 (dBc)   V(D1) max
            I_DAC 0     93 µA       (V)
   =======  ==========  ==========  ==========
   tt       −56.7       −56.0       0.678
   ss_hot   −54.2       −50.4       0.656
   ff_cold  −57.0       −59.0       0.708
   sf       −56.9       −56.2       0.702
   fs       −56.4       −55.7       0.654
   =======  ==========  ==========  ==========

The least IM3 margin is 5.4 dB against the −45 dBc limit, at ss_hot and 93 µA. The IM2 of buffer depends on I_DAC and is given with its null in the two-tone study.

6 Layout
========

The layout of buffer is built by blocks/buffer/layout.py. Its bounding box is 10,597 µm², as read from build/gds/buffer.gds by ``python3 -c "import klayout.db as db; l=db.Layout(); l.read('build/gds/buffer.gds'); b=l.top_cell().dbbox(); print(b.width()*b.height())"``. The two cmim capacitors are stacked at the left over the full height of the cell. The lower row to their right holds the rhigh gate resistors, the input pair with its replica in a p+ ring, the load mirror in an n+ ring, the rppd divider and the PMOS bias block. The upper row holds the cascoded floating-current mirror array with its bias diode and sink, the VC pull-down XNC and the NMOS bias block. The nets shared by the two rows (D1, OUT, PB, VDD and VSS) have a Metal4 trunk in each row, and the two trunks are joined by a Metal3 link. The nets that carry the pair and load currents are wide: VSS and VDD on 2 µm and D1 and OUT on 1 µm, in the Metal2 trunks and Metal3 columns of the pair and the load and in the Metal4 trunks and links of the cell, with cut arrays where a wide trunk crosses a wide column. On 0.26 µm wiring they cost the block 6 dB of IM3 at ss_hot (two-tone study, section 8). ``make rings`` checks that the pair ring and the load ring are closed and contacted, that each is tied to its supply through its own diffusion and metal, and that the load ring shares its NWell with the load devices.

7 Testbenches
=============

The benches and their figures are listed below. buffer_op, buffer_ac, buffer_twotone and buffer_record use only the ports of the cell and the net D1, so they run unchanged on the extracted netlist. The two-tone benches and their post step are described in the two-tone study of buffer.

.. table:: Benches

   ===============  ===================================================================  ===========
   Bench            Figures                                                              Netlist
   ===============  ===================================================================  ===========
   buffer_op        idd_ma, idd_idac0_ma, idd_idac93_ma, vout_idac0_v, vout_idac93_v     any
   buffer_ac        gain_db, gain_idac0_db, gain_idac93_db, bw_mhz, bw_idac0_mhz,        any
                    bw_idac93_mhz
   buffer_headroom  margin_a_mv to margin_d_mv with their I_DAC, margin_c_measured_ua,   schematic
                    margin_a_idacN_mv, s1_ratio_idacN, s2_ratio_idacN, iref_v_idacN,
                    i_m1_ua
   buffer_twotone   im2_dbc, im2_signed, im3_dbc, quadrature, d1_max_v                   any
   buffer_record    the figures of buffer_twotone, im2_long_dbc, im3_long_dbc,           any
                    record_im2_db, record_im3_db
   ===============  ===================================================================  ===========

A failed measure in buffer_ac leaves its figure empty and raises an ngspice error, which voids the run. The unit tests run buffer_op and buffer_ac in plain ngspice on copies of the decks, each with a stand-in subcircuit named buffer appended, so the measurement lines under test are those of the decks themselves. A one-pole stand-in checks the bandwidth against 1/(2πRC), and stand-ins whose current or bandwidth rises or falls with I_DAC check that the larger or lesser value is picked in both orders. A stand-in with a flat response must fail. A further unit test runs buffer_headroom at tt and recomputes margins a, b and c and both mirror ratios at I_DAC 93 µA from the working point that the same run prints.
