======================
im2buf block datasheet
======================

1 Circuit
=========

The block im2buf is the IM2-cancelling differential-to-single-ended buffer of the 21 MHz body-channel transmitter, together with the 5-bit DAC that sets its floating current. It holds two cells, each with a datasheet of its own: buffer, the input pair, load mirror, output divider, coupling network and 2:1 floating-current sources, and dac5, the binary-weighted current-steering DAC. The IOUT port of dac5 is tied to the IREF port of the buffer inside the block, so the code sets I_DAC = code × 3 µA, from 0 to 93 µA, and the buffer injects 2·I_DAC into D1 and I_DAC into OUT.

The ports of the block are listed below.

.. table:: Ports

   =========  =========  ==================================================
   Port       Direction  Description
   =========  =========  ==================================================
   INP, INN   input      differential signal, AC-coupled on chip
   OUT        output     single-ended output into 1 pF
   IBIAS      input      20 µA reference current sourced into the block
   D0 to D4   input      DAC code, static CMOS levels, D4 the MSB
   VDD, VSS   supply     1.2 V and ground
   =========  =========  ==================================================

The schematic is blocks/im2buf/im2buf.spice. It instantiates the two cells and nothing else, so every device of the block is a device of one of the cells.

2 Bias branch
=============

Both cells take 20 µA sourced into their own IBIAS pin, and the block has one IBIAS port. The block's IBIAS goes straight to the buffer, where XN0 sinks it and XN1 copies it into the PMOS diode XP0. XP1, five units of XP0, feeds the replica of the input pair. XP2, one unit of XP0 in the same interdigitated array, sources the 20 µA of dac5 through the buffer port IBDAC. A current sourced into the block is sunk by an NMOS diode, so any copy sourced into a cell needs a PMOS leg. Taking dac5's bias from the buffer's own PMOS mirror costs only that 20 µA, where a separate branch would carry the block's IBIAS, both feeds and a leg of its own. The I_LSB of the DAC and the pair current are then both fixed multiples of IBIAS. The code of the IM2 null still moves when IBIAS moves. The null is a balance of the IM2 of the pair and of the load mirror, which depend on their drain voltages (two-tone study, section 8.2), and OUT, the drain of XM2 and XM4, is held by the output divider XRU and XRD, whose current is set by VDD and not by IBIAS. The code must therefore be trimmed with the IBIAS that the block runs on.

The copy ratio I(IBDAC)/IBIAS of the buffer schematic at tt is 0.9946, 0.9958 and 0.9934 with IBDAC held at 0.46, 0.42 and 0.50 V (``signoff sim tests/cases/bias_copy.toml bias_copy --corner tt --schematic``, run by tests/test_im2buf_benches.py). The hand value from the printed working points is 0.9946. The loss of about 0.5 % comes from channel-length modulation, because XN1 sits 21 mV below XN0 and XP2 10 mV below XP0. In the extracted block, IBDAC sits at 0.458 V at tt (section 5).

3 Supply and bandwidth
======================

The supply current is the VDD current with IBIAS fed from VDD, so it includes the 20 µA reference. The bench op (benches/im2buf_op.sp) steps the code from 0 to 31 in one transient and prints the largest current as idd_ma, with its code as idd_code (section 3.1). dac5 draws its full scale at every code, through IREF or through its VDD-side switches, so the supply rises only slowly with the code, and it is largest at code 31 at every corner. The bench ac (benches/im2buf_ac.sp) runs an AC analysis from the differential input to OUT with 1 pF on OUT at codes 0, 16 and 31. It prints bw_mhz, the least of the three upper −3 dB frequencies against the gain at 21 MHz, and gain_db, the least of the three gains at 21 MHz.

The figures after extraction with wire resistance are given below, from the spec table of ``signoff run signoff/im2buf.toml`` in .ci/run on a clean clone of commit 21b5d72, whose layouts are those of this datasheet. The limits are 1.5 mA and 60 MHz.

.. table:: Supply and bandwidth after extraction with wire resistance

   =======  ========  ==========  =======  =====================  =========  ===========
   Corner   Supply    Margin      Code of  Bandwidth at codes     Bandwidth  Gain at
            (mA)      (µA)        peak     0 / 16 / 31 (MHz)      (MHz)      21 MHz (dB)
   =======  ========  ==========  =======  =====================  =========  ===========
   tt       1.3417    158.3       31       142.4 / 140.1 / 136.9  136.9      2.13
   ss_hot   1.2723    227.7       31       129.1 / 127.0 / 124.2  124.2      1.20
   ff_cold  1.4225    77.5        31       159.6 / 157.2 / 153.7  153.7      3.15
   sf       1.3414    158.6       31       142.3 / 140.0 / 136.7  136.7      2.07
   fs       1.3418    158.2       31       142.4 / 140.2 / 137.1  137.1      2.17
   =======  ========  ==========  =======  =====================  =========  ===========

The supply row is the block's thinnest. Its least margin is 77.5 µA (5.2 %) at ff_cold, where the pair and the divider carry the most current. The layout with 0.26 µm wiring in the core (commit 8b61e49) drew 6.4 to 7.8 µA less, 84.1 µA under the limit at ff_cold, because the drop on its supply wiring held the pair and the divider below the currents that they are drawn for (section 5). The bandwidth is least at ss_hot and at code 31, where the floating current has taken the most current from XM3 and XM4, and it stays more than twice the limit.

3.1 Code stepping and run time
------------------------------

The bench op holds each code for 2 µs. A pulse source on each code input, placed only in the bench, toggles bit k every 2^k code periods with edges of 5 ns, so the transient runs for 64 µs. The VDD current is interpolated onto a 2 µs grid, whose points fall at the end of each code period, where the next edges begin. The bench writes the 32 currents to idd.txt, a header line and one line per code (code, current in A), and prints the figures from them. A transient that stops early, which includes an operating point at code 0 that fails, a grid without 33 readings of the current, or a reading that is not a number makes the bench print an error and exit with 1 before it prints a figure. tests/test_im2buf_benches.py checks each case on stand-in cells, the last two on copies of the deck with one line changed.

The bench first swept the code in one DC analysis. On the block extracted with wire resistance the sweep fell back from gmin stepping to source stepping and transient op at a few steps of every corner. At tt and sf it left single codes about 16 µA above their neighbours, and at ff_cold one run ran for more than ten minutes before it was stopped. Ramping the bits between codes in steps of a tenth of a code and solving with KLU removed the wrong codes in one layout, but not in the next. The bench then ran a separate operating point at each code, which solved every code at every corner, but Newton iteration failed at 159 of the 160 operating points of the five corners, and each of them was solved by gmin stepping. In the transient only the operating point at code 0 needs gmin stepping, because the capacitance of the extracted block carries Newton iteration across each edge.

The integration method, the solver, the hold and the edges were chosen from the trials listed below. Each ran on a copy of the tt run folder of the bench, with the lines changed and a ten-digit print of each current added, as ``/usr/bin/time taskset -c 4 ngspice -b run.sp`` (or core 5). The last column is the largest difference from the operating points of the study deck over the 32 codes, from the same print. The trials ran two at a time beside other work, so their times are rough and the iteration counts are the better measure.

.. table:: Trials at tt

   ================  =======  ======  ======  ==========  ==========  ===================
   Method            Solver   Hold    Edges   Newton      CPU time    Largest difference
                              (µs)    (ns)    iterations  (s)         (nA)
   ================  =======  ======  ======  ==========  ==========  ===================
   gear              sparse   2       5       4,320       66.9, 77.8  0.04
   gear              KLU      2       5       4,320       32.3        0.04
   gear              KLU      1       5       4,256       29.5        0.27
   gear              KLU      0.5     5       4,188       28.4        1.35
   gear              KLU      0.25    5       4,107       28.1        8.1
   trapezoidal       KLU      2       5       3,315       20.7        1,558 (code 16)
   gear, trtol=20    KLU      2       5       3,276       20.0        0.05
   gear, trtol=20    KLU      1       5       3,210       21.0        0.33
   gear, trtol=20    KLU      0.5     5       3,144       20.3        2.45
   gear, trtol=20    KLU      2       2       3,341       21.8        0.09
   gear, trtol=20    KLU      2       20      4,255       23.6        0.09
   ================  =======  ======  ======  ==========  ==========  ===================

The trapezoidal rule rang after the edges, left code 16 1.56 µA off and put the largest current at code 30, so the bench integrates with gear. KLU halves the time of an iteration against the default sparse solver, and trtol=20 takes a quarter fewer iterations with the same currents. The hold changes the iteration count little, because the time step grows long once a code has settled. Over the five corners a hold of 0.5 µs read codes up to 4.4 nA from their operating points (fs, code 16), which moved the printed idd_ma by one unit in its sixth digit at ff_cold and fs. Holds of 1 µs and 2 µs stayed within 0.47 nA (ss_hot) and 0.081 nA (fs). The 2 µs hold takes 2 % more iterations than 1 µs over the five corners (16,167 against 15,841) and is kept for its margin. Edges of 2 and 20 ns read the same currents as 5 ns, and 20 ns took 30 % more iterations. The method, the solver and the edges were tried at tt only.

The earlier bench is kept as the study deck analysis/im2buf_op_points.sp with the configuration analysis/im2buf_op_points.toml. It runs a separate operating point at each code and writes idd.txt in the same form. The two benches were run at the five corners and compared by the commands below, where RUN stands for the run folder. The last command pairs the runs by name and exits with 1 when the current of any code, or idd_ma, of any run differs by more than 1 µA, which is 0.07 % of the limit and about 1 % of the least margin.

::

   taskset -c 4,5 signoff sim analysis/im2buf_op_points.toml op_points --corner tt,ss_hot,ff_cold,sf,fs --samples 0 -j 2 --out RUN/points
   taskset -c 4,5 signoff sim signoff/im2buf.toml op --corner tt,ss_hot,ff_cold,sf,fs --samples 0 -j 2 --out RUN/transient
   python3 analysis/op_compare.py RUN/points/spec/op_points RUN/transient/spec/op

Both benches printed the same six digits at every code of every corner, so op_compare.py reported no difference in any current or in idd_ma. The figures of the transient and the differences at ten digits, from the copies of the trials (gear, trtol=20, KLU, 2 µs, 5 ns), are given below.

.. table:: Transient against operating points, five corners

   =======  ========  ========  ==================  ==================  ================
   Corner   idd_ma    idd_code  op_compare largest  Largest difference  idd_ma
            (mA)                difference (µA)     at ten digits (nA)  difference (nA)
   =======  ========  ========  ==================  ==================  ================
   tt       1.33531   31        0                   0.052 (code 1)      0.020
   ss_hot   1.26453   31        0                   0.044 (code 1)      0.020
   ff_cold  1.41588   31        0                   0.039 (code 2)      0.010
   sf       1.33494   31        0                   0.047 (code 1)      0.040
   fs       1.33547   31        0                   0.081 (code 1)      0.019
   =======  ========  ========  ==================  ==================  ================

The idd_ma and idd_code of the transient agree with the table of section 3 at every corner. The largest differences fall at codes 1 and 2.

The CPU time of ngspice for each corner is given below for both benches. It is the user and system time of ``/usr/bin/time taskset -c 4 ngspice -b run.sp`` (and core 5) on copies of the run folders of the two ``signoff sim`` commands above, with ``SPICE_USERINIT_DIR`` set to the run's spice folder and ``PDK=ihp-sg13g2``, two runs at a time with each bench on both cores.

.. table:: CPU time of ngspice per corner

   ==========  ==================  ==========
   Corner      Operating points    Transient
               (s)                 (s)
   ==========  ==================  ==========
   tt          69.6                20.4
   ss_hot      61.7                16.6
   ff_cold     63.2                20.6
   sf          56.1                22.3
   fs          63.2                20.5
   total       313.8               100.4
   ==========  ==================  ==========

4 Headroom
==========

Five headroom conditions must hold on the schematic of im2buf at every corner and every code, and at the pair current of a sample three standard deviations low. In the block the floating current is the current of dac5 itself, which its switches XW0 to XW4 draw from IREF of the buffer, and dac5 takes its 20 µA bias from XP2 of the buffer. The conditions are listed below. A margin is positive when its condition is met.

.. table:: Headroom conditions of im2buf

   =========  =====================================================  ================================================================
   Condition  Devices                                                Margin
   =========  =====================================================  ================================================================
   a          XR, XRC, XS1, XS1C, XS2, XS2C of buffer                VDS − VDSS, least over the devices that carry 1 µA or more
   b          XS1 and XS1C against XM3 of buffer                     VTH(XM3) − 50 mV − (VGS − VTH)(XS1) − (VGS − VTH)(XS1C)
   c          XM1 of buffer                                          0.895·I_M1 − 2·I_DAC − (1.25 × 2·gm1 × 25 mV + 20 µA)
   d          XM1, XM2, XMR, XM3, XM4, XP1, XS1C, XS2C of buffer     VDS − VDSS, least over the devices, XS1C and XS2C at 1 µA or more
   e          XSk, XCk and the conducting switch of bit k of dac5    VDS − VDSS, least over the five bits
   =========  =====================================================  ================================================================

PMOS values are magnitudes, and VDSS is the saturation voltage of the PSP model. I_DAC is the sum of the drain currents of XW0 to XW4. The conducting switch of bit k is XWk when the bit is set and XVk when it is not, so at code 31 condition e covers the unit sinks, the unit cascodes and the IOUT switches of all five bits. The factor 0.895 in condition c is a pair current three standard deviations low at the sigma bound of 3.5 %. Condition c is also given at the sigma measured on im2buf (section 4.2), 1.50 %, where the factor is 0.955. Code 0 decides neither a nor b, because there the floating-current devices carry no current.

The bench im2buf_headroom of analysis/im2buf_headroom.toml feeds IBIAS with 20 µA from VDD, holds both inputs at VDD/2, loads OUT with 1 pF and holds D0 to D4 at DC levels of 0 or VDD. It runs the operating point at each of the 32 codes. Its device probes name the schematic's instances through the hierarchy (``@n.xdut.xbuf.xm1.nsg13_lv_nmos[ids]``), so it runs with ``--schematic`` only. A probe of a device that the schematic does not hold is an ngspice error, and a condition that no operating point decides stops the run with an error that names it. Either one fails the run.

4.1 Margins at the corners
--------------------------

The least margins at each corner are given below, with the device and the code where each is least. They were printed by ``signoff sim analysis/im2buf_headroom.toml im2buf_headroom --corner CORNER --schematic`` for each of the five corners. Every margin is positive, so all five conditions hold at every corner and code.

.. table:: Least headroom margins of im2buf

   =======  ======  ============  ======  =========  =========  ======  =============  ======  ===========
   Corner   a (mV)  a at          b (mV)  c (µA)     c (µA)     d (mV)  d at           e (mV)  e at
                                          σ 3.5 %    σ 1.50 %
   =======  ======  ============  ======  =========  =========  ======  =============  ======  ===========
   tt         35.7  XR, code 3      64.7       32.0       55.6   148.5  XS1C, code 31    51.5  XC, code 31
   ss_hot      9.1  XRC, code 1     60.7       43.2       65.7    89.0  XP1              43.1  XC, code 31
   ff_cold    33.9  XR, code 3      68.3       11.7       36.5   171.0  XS1C, code 31    63.2  XC, code 31
   sf         32.8  XRC, code 1     43.3       32.8       56.4   124.5  XS1C, code 31    54.6  XC, code 31
   fs         37.0  XR, code 3      85.4       31.4       54.9   171.9  XS1C, code 31    48.5  XC, code 31
   =======  ======  ============  ======  =========  =========  ======  =============  ======  ===========

The least margin of each condition over the five corners is given below.

.. table:: Least margin of each condition over the corners

   ===================  ==========  =======  ====  ======
   Condition            Least       Corner   Code  Device
   ===================  ==========  =======  ====  ======
   a                    9.1 mV      ss_hot   1     XRC
   b                    43.3 mV     sf       31    XS1, XS1C
   c at σ 3.5 %         11.7 µA     ff_cold  31    XM1
   c at σ 1.50 %        36.5 µA     ff_cold  31    XM1
   d                    89.0 mV     ss_hot   any   XP1
   e                    43.1 mV     ss_hot   31    XC
   ===================  ==========  =======  ====  ======

Conditions b, c and e are least at code 31 at every corner. Condition a is least at one to three LSB, where the reference runs in weak inversion. At ss_hot code 1 gives 2.92 µA, and XRC keeps 9.1 mV. The cell study of the buffer cell datasheet (section 4) gave 10.5 mV at an ideal 3 µA at the same corner. Condition d is least on XS1C at code 31 at four corners, where XM3 carries the least current and V(D1) is highest. At ss_hot it is least on XP1, whose margin of 89.0 mV does not depend on the code, so the code that the bench names for it (25) is a matter of rounding. In condition e the five unit sinks, the five unit cascodes and the five IOUT switches each sit within 0.1 mV of one another at code 31, because every bit runs at one current density. The bench names XC4 at every corner, which is also a matter of rounding.

The DAC current, the voltage of IOUT and the margin of each device type of condition e at code 31 are given below, from the same runs (idac_code31_ua, iout_code31_v and the working point at code 31).

.. table:: Condition e at code 31

   =======  ==========  ============  ========  ========  ========
   Corner   I_DAC (µA)  V(IOUT) (mV)  XS (mV)   XC (mV)   XW (mV)
   =======  ==========  ============  ========  ========  ========
   tt           92.71         712.0      83.5      51.5      89.2
   ss_hot       90.60         694.0      47.5      43.1      45.2
   ff_cold      95.49         735.8     126.4      63.2     141.9
   sf           92.91         736.6     106.5      54.6      92.2
   fs           92.53         688.5      62.0      48.5      89.8
   =======  ==========  ============  ========  ========  ========

V(IOUT) is lowest at fs, with the slow PMOS. The least margin of condition e is at ss_hot, where the slow NMOS devices have the highest VDSS.

As a hand check of condition c, the tt run printed for XM1 at code 31 an I_D of 392.727 µA and a gm of 1.82422 mS, and the five IOUT switches carry 92.7148 µA in all. The rule gives 0.895 × 392.727 − 2 × 92.7148 − (1.25 × 2 × 1.82422 mS × 25 mV + 20 µA) = 351.491 − 185.430 − 134.014 = 32.047 µA, against the printed 32.048 µA, the difference being rounding. For condition e the unit cascodes have a VDS of 175.378 mV and a VDSS of 123.904 mV, which gives the printed 51.474 mV.

4.2 Mismatch at tt
------------------

The pair current sigma and the margins under mismatch were measured by ``signoff sim analysis/im2buf_headroom.toml im2buf_headroom --corner tt --samples 30 --schematic``, which runs the kit's mismatch models with signoff's fixed seeds. The figure i_m1_ua, the current of XM1 at code 31, has a mean of 394.87 µA and a sample standard deviation of 5.91 µA (1.50 %) over the 30 samples, between 380.06 and 406.21 µA. The margins over the same samples are given below. The sigma is the sample standard deviation (n − 1), and the sample numbers are those of the run folders.

.. table:: Margins over 30 mismatch samples at tt

   ==============  ===========  =============  ======  =========
   Condition       Nominal      Least          Sample  Sigma
   ==============  ===========  =============  ======  =========
   a               35.7 mV      32.1 mV        13      1.77 mV
   b               64.7 mV      59.1 mV        11      2.76 mV
   c at σ 3.5 %    32.0 µA      25.9 µA        29      3.05 µA
   c at σ 1.50 %   55.6 µA      49.0 µA        29      3.35 µA
   d               148.5 mV     142.9 mV       8       3.71 mV
   e               51.5 mV      31.3 mV        22      6.35 mV
   ==============  ===========  =============  ======  =========

Every margin is positive in every sample, and each is least at the same code as without mismatch. Condition e spreads the most. Its mean over the samples is 44.4 mV, below the nominal 51.5 mV, because each sample takes the least of five bits whose cascodes no longer match. In sample 22 it is least on XC0.

4.3 Bias devices of dac5
------------------------

Two bias devices of dac5 that none of the five conditions covers run close to the edge of saturation in the same corner runs. Their margins, VDS − VDSS, are the same at codes 0, 1 and 31, and are given below.

.. table:: Bias devices of dac5 (mV)

   =======  ==========  ==========
   Corner   XBC         XP2
   =======  ==========  ==========
   tt            20.0        83.9
   ss_hot        34.7        22.1
   ff_cold        5.1       135.5
   sf            17.5        25.4
   fs            22.3       141.2
   =======  ==========  ==========

XBC is the cascode of the reference XBN, and XP2 of dac5 feeds the switch rail VSW. XP2 of the buffer, which feeds the 20 µA bias of dac5, keeps at least 332.8 mV (ss_hot).

5 Wire resistance
=================

The block is signed off on the netlist that Magic extracts with wire resistance (parasitics "rc" in signoff/im2buf.toml), because the tt null study of the buffer moved the IM2 at the nearest code by 3.5 dB with it (two-tone study, section 4.2). In that netlist each cell's own wiring between the supply ports and the devices adds resistance. The bias points of the block with both extractions are given below, for the block as now drawn, whose core carries its large currents on wide wiring (buffer datasheet, section 6). They were printed by ``signoff sim analysis/im2buf_study.toml im2buf_bias --corner tt,ss_hot,fs --at code=0,31`` at commit 21b5d72, with ``-D parasitics=c`` before the configuration for the capacitance-only netlist.

.. table:: Bias point with capacitance only (c) and with wire resistance (rc)

   =======  ====  ===============  ==============  ==============  ===============
   Corner   Code  Supply (µA)      V(OUT) (mV)     V(VB) (mV)      V(IREF) (mV)
                  c / rc           c / rc          c / rc          c / rc
   =======  ====  ===============  ==============  ==============  ===============
   tt       0     1349.5 / 1330.2  648.1 / 637.4   664.4 / 678.9   1187.0 / 1175.2
   tt       31    1360.7 / 1341.7  571.9 / 559.8   664.4 / 678.9   712.0 / 676.8
   ss_hot   0     1279.5 / 1260.2  644.8 / 634.4   741.5 / 754.5   1198.4 / 1187.0
   ss_hot   31    1291.2 / 1272.3  563.6 / 552.3   741.5 / 754.6   694.0 / 660.2
   fs       0     1349.3 / 1330.0  645.7 / 634.9   640.0 / 654.5   1175.2 / 1163.6
   fs       31    1360.9 / 1341.8  570.1 / 558.0   640.0 / 654.5   688.5 / 653.4
   =======  ====  ===============  ==============  ==============  ===============

With wire resistance the supply current falls by 19 µA, OUT by 10 to 12 mV, and the replica gate VB rises by 13 to 15 mV, because the ground under the replica and the pair lies above the VSS port. V(IREF) at code 31 falls by 34 to 35 mV, because the floating-current reference XR sits at the far end of the buffer's VDD wiring. At code 31 IREF is the voltage that IOUT of dac5 takes. At ss_hot it is 660.2 mV in the extracted block against 694.0 mV in the schematic, where condition e of section 4 kept 43.1 mV, so the DAC keeps less headroom in the extracted block than the schematic study shows. No row measures the DAC current inside the extracted block yet.

With 0.26 µm wiring in the core (commit 8b61e49) the same command gave a supply 25 to 32 µA below the capacitance-only netlist, OUT 20 to 25 mV lower, VB 27 to 30 mV higher and V(IREF) at code 31 40 to 42 mV lower. The wiring cost 6 dB of IM3 at ss_hot and doubled the step of the signed IM2 there (two-tone study, section 8), and the wide wiring of the core recovered most of both. The extra supply taps of section 7 had recovered a first part of the drop. Without them (commit dcfe827) V(IREF) at code 31 was 641.2 mV at tt and 617.7 mV at fs.

6 Trim and distortion
=====================

The code of the block is trimmed for the least IM2 by the search of the two-tone datasheet (section 7), which runs the transient of its section 2.1 at four or five codes per corner and sample. The rows im2, im3 and im2_stretch take the figures of the best code in the ten tt samples, and im2_corners, im3_corners and im2_stretch_corners at the five corners. m3_margin (corners) and m3_margin_samples hold the least V_SG of XM3 above that of a PMOS of its size at 20 µA, at code 31 and at the best code. The figures after extraction with wire resistance are given below, from the spec table of ``signoff run signoff/im2buf.toml`` in .ci/run on a clean clone of commit 21b5d72. The limits are −55 dBc for IM2, −45 dBc for IM3 and 0 V for m3_margin, and the stretch row asks −70 dBc.

.. table:: Trimmed IM2 and IM3 after extraction with wire resistance

   ==============  ========  ================  ================  ============
   Corner          Best      IM2 (dBc)         IM3 (dBc)         m3_margin
                   code                                          (V)
   ==============  ========  ================  ================  ============
   tt              14        −75.95            −55.34            0.129
   ss_hot          8         −72.17            −51.86            0.145
   ff_cold         22        −76.70            −57.28            0.109
   sf              14        −75.51            −55.65            0.129
   fs              14        −75.00            −55.04            0.130
   tt, 10 samples  11 to 17  −73.79 to −76.15  −54.67 to −56.34  0.124 to 0.134
   ==============  ========  ================  ================  ============

IM2 keeps at least 17.2 dB of margin and IM3 6.9 dB, both at ss_hot, and the stretch row is met at every corner and in every sample, by at least 2.2 dB (ss_hot). M3 keeps at least 109 mV above the V_SG of its 20 µA floor (ff_cold, code 31), read at its fingers. With the 0.26 µm wiring of commit 8b61e49 the block left IM3 3.0 dB of margin and missed the stretch row at ss_hot by 1.8 dB. The two-tone study (section 8) gives the cause and the design attempts.

The best code moves with temperature, IBIAS (section 2) and the tone amplitude, so a code trimmed at one condition need not meet the im2 limit at another. In the table above it runs from 8 at ss_hot to 22 at ff_cold, corners at which process and temperature move together. The paper "An IM2-free floating current buffer using average power based automatic calibration for IEEE 802.15.6 transmitter" (section 3.3) reports the best floating current moving with the input amplitude. The rows take the best code of each corner and sample, so none of them holds one code from one condition to another. Until the calibration loop is built, the code must be trimmed at the conditions of operation.

7 Layout
========

The layout is built by blocks/im2buf/layout.py, which draws buffer and dac5 with their own layout scripts into one layout and places them side by side, 2 µm apart, with their bottoms aligned. Each cell keeps its own net names, and only the nets that the schematic joins (IREF and IOUT, IBDAC and the IBIAS of dac5, VDD and VSS) are connected. The connections run on Metal5, which neither cell uses except for the plates of the coupling capacitors at the left of the buffer.

- VDD and VSS are 2 µm Metal5 wires from the lowest supply trunks of the buffer to those of dac5, with a Via4 every 1 µm along each trunk under them. VSS is tapped again at the pair end of the buffer's lower trunk and at the end of its upper trunk. A 2 µm VDD rail at 43.5 µm crosses the block over the floating-current mirror and the DAC, with a via stack onto the top of each VDD column that reaches it.
- IBDAC runs low across the gap between the cells, from the IBDAC column of the buffer to the IBIAS column of dac5.
- IREF runs across the middle of both cells from the IREF column of the buffer to the IOUT column of dac5.

The floorplan is shown below, rendered from build/gds/im2buf.gds by ``python3 analysis/floorplan.py build/gds/im2buf.gds doc/im2buf_floorplan.png --top im2buf`` (Activ, NWell and the metals only). The buffer is on the left, with its coupling capacitors at the left edge, and dac5 on the right.

.. figure:: im2buf_floorplan.png

   Floorplan of im2buf, 387.08 µm × 64.21 µm.

The bounding box is 387.08 µm × 64.21 µm, or 24,854 µm² (im2buf.area_um2 of ``signoff run signoff/im2buf.toml``), 5,146 µm² under the 30,000 µm² limit. In ``signoff run signoff/im2buf.toml`` the block passes DRC, LVS and extraction. LVS compares the flattened layout with the schematic device by device, with no cell of the block treated as a black box, and netgen matches 89 devices on 50 nets after merging parallel devices. ``make rings`` checks the thirteen guard rings of the block (the pair and load rings of the buffer and the eleven rings of dac5) in the flattened block as in the cells.
