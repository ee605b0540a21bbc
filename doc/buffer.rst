======================
buffer cell datasheet
======================

1 Circuit
=========

The cell buffer is the differential-to-single-ended core of im2buf with its bias and its floating-current sources. The NMOS pair XM1 and XM2 has both sources on VSS and no tail source. XM3 is diode-connected at the drain of XM1 (node D1) and XM4 mirrors it into the drain of XM2, which is OUT. The rppd divider XRU and XRD holds OUT near VDD/2 and sets the gain and the output pole with the 1 pF load.

The inputs are AC-coupled through the MIM capacitors XC1 and XC2 and biased through the rhigh resistors XRB1 and XRB2 from the replica diode XMR. XMR has two fingers of the same size as the eight fingers of XM1, and it is fed with five times IBIAS through XN0, XN1, XP0 and XP1, so the pair current is a fixed multiple of IBIAS.

The DAC draws I_DAC out of IREF through the reference diode XR and its cascode XRC. XS1 with its cascode XS1C sources 2·I_DAC into D1, and XS2 with XS2C sources I_DAC into OUT. The cascode gate VC comes from a wide-swing branch. XT and XTC carry a quarter of I_DAC, which XNA and XNB mirror into the diode XMB.

The ports are listed below.

.. table:: Ports

   =========  =========  ==================================================================
   Port       Direction  Description
   =========  =========  ==================================================================
   INP, INN   input      differential signal, AC-coupled on chip
   OUT        output     single-ended output into 1 pF
   IBIAS      input      20 µA reference current sourced into the block
   IREF       input      floating-current reference, the DAC sinks I_DAC (0 to 90 µA) from it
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
   XMB     sg13_lv_pmos  6       2       1        VC      VC     VDD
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
   XRU         rppd      1       7.5     VDD, OUT
   XRD         rppd      1       7.5     OUT, VSS
   ==========  ========  ======  ======  ===========

3 Working point
===============

Every simulated figure in this document comes from ``signoff sim`` on the schematic, with ngspice 45 and the PDK models that signoff supplies. The configuration of these runs, signoff/scratch.toml, is not part of the repository. It lists the cell buffer with its schematic and no layout, the five corners of the specification table, and the benches buffer_op, buffer_ac and buffer_headroom. Every bench feeds IBIAS from VDD, holds both inputs at VDD/2 and loads OUT with 1 pF.

The working point at tt with I_DAC at 0 is given below. It was printed by ``signoff sim signoff/scratch.toml buffer_headroom --corner tt --schematic``. PMOS values are magnitudes. VDSS is the saturation voltage of the PSP model.

.. table:: Working point at tt, I_DAC = 0

   ======  ========  ========  ========  =========  ========  =======
   Device  I_D (µA)  VGS (mV)  VDS (mV)  VDSS (mV)  VTH (mV)  gm (mS)
   ======  ========  ========  ========  =========  ========  =======
   XM1       387.46       664       556        346       245    1.804
   XM2       390.14       664       596        346       245    1.815
   XM3       387.46       644       644        254       365    2.585
   XM4       385.85       644       604        254       365    2.575
   XMR        98.61       664       664        346       245    0.458
   XP1        98.61       750       536        333       349    0.468
   XP0        19.90       750       750        333       349    0.095
   XN0        20.00       472       472        229       229    0.155
   XN1        19.90       472       450        229       229    0.155
   XR        < 0.01         2         2        105       362  < 0.001
   XRC       < 0.01       164         0        105       363  < 0.001
   XS1       < 0.01         2       135        105       362  < 0.001
   XS1C      < 0.01        31       509        105       384  < 0.001
   XS2       < 0.01         2       135        105       362  < 0.001
   XS2C      < 0.01        31       469        105       384  < 0.001
   XT        < 0.01         2       136        105       362  < 0.001
   XTC       < 0.01        31      1061        105       383  < 0.001
   XNA       < 0.01         3         3        107       229  < 0.001
   XNB       < 0.01         3      1034        107       229  < 0.001
   XMB       < 0.01       166       166        102       346  < 0.001
   ======  ========  ========  ========  =========  ========  =======

The working point at tt with I_DAC at 90 µA is given below, from the same run.

.. table:: Working point at tt, I_DAC = 90 µA

   ======  ========  ========  ========  =========  ========  =======
   Device  I_D (µA)  VGS (mV)  VDS (mV)  VDSS (mV)  VTH (mV)  gm (mS)
   ======  ========  ========  ========  =========  ========  =======
   XM1       392.56       664       634        346       245    1.824
   XM2       384.92       664       520        346       245    1.794
   XM3       212.44       566       566        206       364    1.858
   XM4       215.13       566       680        206       364    1.879
   XMR        98.61       664       664        346       245    0.458
   XP1        98.61       750       536        333       349    0.468
   XP0        19.90       750       750        333       349    0.095
   XN0        20.00       472       472        229       229    0.155
   XN1        19.90       472       450        229       229    0.155
   XR         90.00       486       244        161       365    1.114
   XRC        90.00       529       242        163       404    1.102
   XS1       180.11       486       246        161       365    2.229
   XS1C      180.11       528       321        162       404    2.234
   XS2        90.11       486       247        161       365    1.115
   XS2C       90.11       526       432        161       404    1.128
   XT         22.53       486       248        161       365    0.279
   XTC        22.53       526       465        161       404    0.283
   XNA        22.53       487       487        239       229    0.166
   XNB        22.22       487       427        239       229    0.164
   XMB        22.22       773       773        350       349    0.100
   ======  ========  ========  ========  =========  ========  =======

The divider currents and the supply current of the same run are given below. The supply current includes the 20 µA of IBIAS.

.. table:: Divider and supply at tt

   ===========  ==========  ===========  =============  =========
   I_DAC (µA)   XRU (µA)    XRD (µA)     V(OUT) (mV)    VDD (µA)
   ===========  ==========  ===========  =============  =========
   0                302.61       298.32            596    1214.44
   90               340.30       260.63            520    1311.36
   ===========  ==========  ===========  =============  =========

V(OUT) is from ``signoff sim signoff/scratch.toml buffer_op --corner tt --schematic``. Each rppd resistor is 1.997 kΩ at this point (596 mV over 298.32 µA).

3.1 Hand checks
---------------

XM1 has four times the fingers of XMR at the same finger width and length (8 against 2). The replica current of 98.61 µA therefore predicts 4 × 98.61 = 394.45 µA in XM1. The simulated I_M1 is 392.56 µA at I_DAC 90 µA (0.5 % lower) and 387.46 µA at I_DAC 0 (1.8 % lower). XM1 has the lower VDS in both cases (634 and 556 mV against 664 mV), which is the expected sign of the difference.

The VDD current is the sum of the branches that start at VDD. At I_DAC 90 µA these are XM3 (212.44), XM4 (215.13), XRU (340.30), XS1 (180.11), XS2 (90.11), XR (90.00), XT (22.53), XMB (22.22), XP1 (98.61), XP0 (19.90) and IBIAS (20.00), all in µA. They add up to 1311.36 µA, which equals the simulated 1311.36 µA. At I_DAC 0 the floating-current branches carry less than 0.01 µA, and XM3, XM4, XRU, XP1, XP0 and IBIAS add up to 1214.44 µA against 1214.44 µA simulated. KCL at D1 also holds at 90 µA, because XM3 and XS1 carry 212.44 + 180.11 = 392.55 µA against 392.56 µA in XM1.

4 Headroom
==========

Four headroom conditions must hold at every corner for I_DAC of 5 to 90 µA. They are listed below. A margin is positive when its condition is met.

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

The bench buffer_headroom runs the operating point at I_DAC of 0, 5, 20, 45, 70 and 90 µA. Its device probes name the schematic's instances, so it runs with ``--schematic`` only. The least margins at each corner are given below, with the device and I_DAC where each is least. They were printed by ``signoff sim signoff/scratch.toml buffer_headroom --corner CORNER --schematic`` for each of the five corners.

.. table:: Least headroom margins

   =======  ======  ==========  ======  =========  =========  ======  ===========
   Corner   a (mV)  a at        b (mV)  c (µA)     c (µA)     d (mV)  d at
                                        σ 3.5 %    σ 1.48 %
   =======  ======  ==========  ======  =========  =========  ======  ===========
   tt        −17.3  XR, 5 µA      69.6       37.4       61.2   174.3  XM2, 90 µA
   ss_hot    −20.8  XR, 5 µA      62.0       44.4       67.1    89.0  XP1
   ff_cold   −13.7  XR, 5 µA      76.8       22.5       47.5   246.1  XM2, 90 µA
   sf        −18.3  XR, 5 µA      48.6       38.5       62.3   174.9  XM2, 90 µA
   fs        −16.3  XR, 5 µA      89.9       36.3       60.1   174.1  XM2, 90 µA
   =======  ======  ==========  ======  =========  =========  ======  ===========

Conditions b and c are least at 90 µA at every corner. The margin of XP1 does not depend on I_DAC (88.99 mV at every level at ss_hot), so the bench names the first level where rounding put the least.

4.1 Floating-current reference at low current
---------------------------------------------

Condition a fails at 5 µA at every corner and holds from 20 µA up. Its least margin at each I_DAC is given below, from the same five runs.

.. table:: Margin a by I_DAC (mV)

   =======  ======  ======  ======  ======  ======
   Corner   5 µA    20 µA   45 µA   70 µA   90 µA
   =======  ======  ======  ======  ======  ======
   tt        −17.3    14.2    45.2    68.1    78.9
   ss_hot    −20.8    12.8    46.7    65.7    49.5
   ff_cold   −13.7    15.6    43.7    64.4    78.6
   sf        −18.3    12.7    43.6    66.5    55.9
   fs        −16.3    15.5    46.5    69.2    84.5
   =======  ======  ======  ======  ======  ======

At 5 µA the reference is in weak inversion. The floating-current devices at tt and 5 µA are given below, from the tt run of section 3.

.. table:: Floating-current devices at tt, I_DAC = 5 µA

   ======  ========  ========  ========  =========  ==========
   Device  I_D (µA)  VGS (mV)  VDS (mV)  VDSS (mV)  gm/I_D (1/V)
   ======  ========  ========  ========  =========  ==========
   XR          5.00       336      92.7      110.0        26.1
   XRC         5.00       350     242.8      109.8        26.9
   XS1        10.02       336      93.9      110.0        26.1
   XS1C       10.02       349     546.4      109.6        27.4
   XS2         5.01       336      93.8      110.0        26.1
   XS2C        5.01       349     514.6      109.6        27.4
   XT          1.25       336      94.6      110.0        26.1
   XMB         1.64       443     443.0      145.1        14.3
   ======  ========  ========  ========  =========  ==========

XR, XS1 and XS2 sit within 1.2 mV of the same VDS because their cascodes share VC, so the shortfall hardly moves the copied currents. The mirror ratios I(XS1)/(2·I_DAC) and I(XS2)/I_DAC are given below, at tt and as the range over the five corners, from the same runs.

.. table:: Mirror ratios

   ==========  ===========  =================  ===========  =================
   I_DAC (µA)  XS1 at tt    XS1 over corners   XS2 at tt    XS2 over corners
   ==========  ===========  =================  ===========  =================
   5           1.0016       1.0015 to 1.0019   1.0015       1.0013 to 1.0019
   20          1.0013       1.0012 to 1.0016   1.0013       1.0011 to 1.0017
   45          1.0011       1.0009 to 1.0013   1.0012       1.0010 to 1.0017
   70          1.0008       1.0007 to 1.0010   1.0012       1.0010 to 1.0017
   90          1.0006       1.0006 to 1.0008   1.0012       1.0010 to 1.0017
   ==========  ===========  =================  ===========  =================

Over the 30 mismatch samples of section 4.2 the ratios at 5 µA have a sigma of 0.0118 (XS1) and 0.0145 (XS2), against 0.0073 and 0.0077 at 90 µA, and margin a at 5 µA lies between −21.5 and −12.1 mV.

4.2 Pair current sigma
----------------------

The pair current sigma was measured by ``signoff sim signoff/scratch.toml buffer_headroom --corner tt --samples 30 --schematic``, which runs the kit's mismatch models with signoff's fixed seeds. The figure is i_m1_ua, the current of XM1 at I_DAC 90 µA. The result is given below.

.. table:: I_M1 over 30 mismatch samples at tt

   ==========  ==========  ============  ============  =========
   Mean (µA)   Sigma (µA)  Sigma (%)     Least (µA)    Most (µA)
   ==========  ==========  ============  ============  =========
   394.70      5.83        1.48          380.25        405.98
   ==========  ==========  ============  ============  =========

The sigma is the sample standard deviation (n − 1). Over the same samples condition c keeps at least 28.0 µA with the factor 0.895.

5 Supply current and bandwidth
==============================

The supply current is the VDD current with IBIAS fed from VDD, and idd_ma is the larger of its values at I_DAC 0 and 90 µA. The bandwidth is the frequency above 21 MHz where the differential gain has fallen 3 dB below its value at 21 MHz, and bw_mhz is the lesser of its values at I_DAC 0 and 90 µA. The specification limits are 1.5 mA and 60 MHz. The schematic figures below were printed by ``signoff sim signoff/scratch.toml buffer_op --corner CORNER --schematic`` and the same command with buffer_ac, for each corner.

.. table:: Supply current, gain and bandwidth on the schematic

   =======  ========  ========  ========  ========  ========  ========  ========
   Corner   IDD (mA)  IDD (mA)  idd_ma    gain_db   BW (MHz)  BW (MHz)  bw_mhz
            I_DAC 0   90 µA                         I_DAC 0   90 µA
   =======  ========  ========  ========  ========  ========  ========  ========
   tt       1.214     1.311     1.311     2.46      161.4     155.4     155.4
   ss_hot   1.148     1.245     1.245     1.56      146.1     141.2     141.2
   ff_cold  1.293     1.390     1.390     3.48      181.6     175.0     175.0
   sf       1.215     1.311     1.311     2.41      161.3     155.1     155.1
   fs       1.214     1.312     1.312     2.51      161.6     155.7     155.7
   =======  ========  ========  ========  ========  ========  ========  ========

gain_db is the lesser gain at 21 MHz of the two DAC settings, which is the one at I_DAC 0 at every corner. Over the corners V(OUT) is 592 to 600 mV at I_DAC 0 and 510 to 532 mV at 90 µA, from the buffer_op runs.

5.1 Extracted netlist
---------------------

**Open.** The table below is filled from the sign-off run on the extracted netlist of buffer once its layout exists. No figure has been measured on a layout yet.

.. table:: Supply current and bandwidth on the extracted netlist

   =======  ========  ========
   Corner   idd_ma    bw_mhz
   =======  ========  ========
   tt       open      open
   ss_hot   open      open
   ff_cold  open      open
   sf       open      open
   fs       open      open
   =======  ========  ========

6 Testbenches
=============

The benches and their figures are listed below. buffer_op and buffer_ac use only the ports of the cell, so they run unchanged on the extracted netlist.

.. table:: Benches

   ===============  ===================================================================  ===========
   Bench            Figures                                                              Netlist
   ===============  ===================================================================  ===========
   buffer_op        idd_ma, idd_idac0_ma, idd_idac90_ma, vout_idac0_v, vout_idac90_v     any
   buffer_ac        gain_db, gain_idac0_db, gain_idac90_db, bw_mhz, bw_idac0_mhz,        any
                    bw_idac90_mhz
   buffer_headroom  margin_a_mv to margin_d_mv with their I_DAC, margin_c_measured_ua,   schematic
                    margin_a_idacN_mv, s1_ratio_idacN, s2_ratio_idacN, i_m1_ua
   ===============  ===================================================================  ===========

A failed measure in buffer_ac leaves its figure empty and raises an ngspice error, which voids the run. The unit tests run buffer_op and buffer_ac in plain ngspice on copies of the decks, each with a stand-in subcircuit named buffer appended, so the measurement lines under test are those of the decks themselves. A one-pole stand-in checks the bandwidth against 1/(2πRC), and stand-ins whose current or bandwidth rises or falls with I_DAC check that the larger or lesser value is picked in both orders. A stand-in with a flat response must fail.
