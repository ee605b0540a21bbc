=====================
dac5 cell datasheet
=====================

1 Circuit
=========

The cell dac5 is the 5-bit binary-weighted current-steering DAC that sets the floating current of the buffer. It sinks I_DAC = code × I_LSB from its IOUT port, which is tied to IREF of the buffer in im2buf. The LSB is 3 µA and the full scale 93 µA, the range that the two-tone study of buffer (section 4.1) found to cover the IM2 null over the corners and four sigma of mismatch.

The 31 unit sinks XS are NMOS devices of 1.5 µm / 5 µm, each under a cascode XC of two 1.5 µm / 0.5 µm fingers. Bit k has 2^k units. The sink gates hang on IBIAS, where the reference XBN (20/3 of a unit's width in 1.43 µm fingers) carries the 20 µA from outside under its own cascode XBC, so I_LSB is a fixed fraction of IBIAS. XBM copies a unit's current into the PMOS mirror XP0 to XP2, which feeds the cascode bias XCR over XCB and the switch rail XSR over XSB.

Each bit steers its units to IOUT through XW or to VDD through XV. Both switches are NMOS devices of 2 µm / 0.13 µm a unit, so every bit runs at one current density and every cascode drain sits at one voltage. The input inverter XIA of each bit drives XV from the code input at VDD levels. The second inverter XIB drives XW from the rail VSW (about 0.93 to 1.05 V). A gate at 1.2 V would put XW in triode once IOUT falls to 0.69 V at full scale, and XSR, four switch units at four units of current, sets VSW so that XW stays in saturation at that IOUT.

The ports are listed below.

.. table:: Ports

   =========  =========  ==================================================================
   Port       Direction  Description
   =========  =========  ==================================================================
   D0 to D4   input      code, static CMOS levels, D4 the MSB
   IOUT       output     sinks code × 3 µA, tied to IREF of the buffer in im2buf
   IBIAS      input      20 µA reference current sourced into the cell
   VDD, VSS   supply     1.2 V and ground
   =========  =========  ==================================================================

2 Device sizes
==============

The devices of the schematic are listed below, for bit k where a column says so. W is the total width over all fingers.

.. table:: Transistors

   ==========  ============  ============  ======  ============  ======  =======  ======
   Device      Type          W (µm)        L (µm)  Fingers       Drain   Gate     Source
   ==========  ============  ============  ======  ============  ======  =======  ======
   XSk         sg13_lv_nmos  1.5 · 2^k     5       2^k           Nk      IBIAS    VSS
   XCk         sg13_lv_nmos  3 · 2^k       0.5     2 · 2^k       Ok      VCN      Nk
   XWk         sg13_lv_nmos  2 · 2^k       0.13    2^k           IOUT    DPk      Ok
   XVk         sg13_lv_nmos  2 · 2^k       0.13    2^k           VDD     DNk      Ok
   XIANk       sg13_lv_nmos  0.3           0.13    1             DNk     Dk       VSS
   XIAPk       sg13_lv_pmos  0.6           0.13    1             DNk     Dk       VDD
   XIBNk       sg13_lv_nmos  0.3           0.13    1             DPk     DNk      VSS
   XIBPk       sg13_lv_pmos  0.6           0.13    1             DPk     DNk      VSW
   XBN         sg13_lv_nmos  10.01         5       7             NB      IBIAS    VSS
   XBC         sg13_lv_nmos  19.5          0.5     13            IBIAS   VCN      NB
   XBM         sg13_lv_nmos  1.5           5       1             PB      IBIAS    VSS
   XP0         sg13_lv_pmos  8             0.5     2             PB      PB       VDD
   XP1         sg13_lv_pmos  8             0.5     2             VCN     PB       VDD
   XP2         sg13_lv_pmos  32            0.5     8             VSW     PB       VDD
   XCR         sg13_lv_nmos  3             0.5     2             VCN     VCN      NC
   XCB         sg13_lv_nmos  3             0.3     1             NC      NC       VSS
   XSR         sg13_lv_nmos  8             0.13    4             VSW     VSW      VX
   XSB         sg13_lv_nmos  2.4           0.13    4             VX      VX       VSS
   ==========  ============  ============  ======  ============  ======  =======  ======

XBN has 20/3 of a unit's width in fingers of 1.43 µm. Fingers of 2 µm, the nearest round size, put I_LSB about 2 % low through the narrow-width effect in a schematic run. XCR is a unit cascode on the weak-inversion diode XCB, so the sink drains sit near 0.31 V at every corner.

3 Linearity
===========

The bench dnl runs the cell with IOUT tied to IREF of the buffer cell, so every code sees the voltage that IREF takes in the block, and the buffer's own bias and load are in place. A zero-volt source between the two reads the DAC current. One DC analysis sweeps a code source from 0 to 31 in steps of 1, and a behavioural source on each code input, placed only in the bench, sets bit k to VDD where floor(code / 2^k) is odd. One mismatch sample holds for the whole sweep. The bench writes the currents to dnl.txt, and the post step ``python3 src/sg13layout/dnl.py`` prints the figures below.

.. table:: Figures of the bench dnl

   ==============  ==================================================================
   Figure          Definition
   ==============  ==================================================================
   dnl_lsb         largest ``|DNL_k|`` over the 31 steps, DNL_k = (I_k − I_(k−1)) / LSB − 1
   inl_lsb         largest ``|INL_k|`` over the 32 codes, INL_k = (I_k − I_0) / LSB − k
   monotonic       1 when every step raises the current, else 0
   lsb_ua          end-point LSB, (I_31 − I_0) / 31
   iout_min_v      lowest V(IOUT) over the 32 codes
   iout_drop_pct   fall of the code 31 current when IOUT is held 50 mV below IREF
   ==============  ==================================================================

The results on the extracted netlist at the five corners are given below. They were printed by ``signoff sim signoff/im2buf.toml dnl``, which runs the rows dnl, monotonic and dac5_compliance. Without mismatch the DNL and INL are set by the finite output resistance and are a few thousandths of an LSB at most.

.. table:: Linearity at the corners, extracted

   =======  ========  ==========  ==========  =========  ==========  ==========
   Corner   I_LSB     DNL (LSB)   INL (LSB)   Monotonic  V(IOUT)     Drop at
            (µA)                                         least (V)   code 31 (%)
   =======  ========  ==========  ==========  =========  ==========  ==========
   tt       3.0066    0.00018     0.00092     1          0.7116      0.0063
   ss_hot   3.0078    0.00028     0.00137     1          0.6915      0.0087
   ff_cold  3.0048    0.00011     0.00060     1          0.7375      0.0048
   sf       3.0095    0.00017     0.00084     1          0.7362      0.0057
   fs       3.0036    0.00018     0.00096     1          0.6880      0.0066
   =======  ========  ==========  ==========  =========  ==========  ==========

Over the 30 mismatch samples at tt of the same run the largest ``|DNL|`` is 0.128 LSB (sample 17) against the 0.5 LSB limit, the largest ``|INL|`` is 0.073 LSB, every sample is monotonic, and I_LSB lies between 2.973 and 3.033 µA. The largest ``|DNL|`` falls on the MSB step, where 16 units turn on and 15 turn off, in 16 of the 30 samples, and on the steps to codes 8 and 24 in 10 of the others.

As a hand check of the post step, sample 17 of that run printed I_0 = 0.045 nA, I_15 = 44.7668 µA, I_16 = 48.1466 µA and I_31 = 92.9081 µA (its dnl.txt). The end-point LSB is (92.9081 − 0.0000449) / 31 = 2.99703 µA, and the MSB step of 3.3798 µA gives DNL_16 = 3.3798 / 2.99703 − 1 = 0.1277 LSB, as the module printed (0.127715 at code 16).

3.1 Sweep and run time
----------------------

Every code step flips at least one bit, and at each flip Newton iteration from the solution of the previous code did not converge on the extracted cells. ngspice then falls back to a full operating point with gmin stepping, which it did at 1148 of the 1155 solves (32 codes and the compliance point in each of 35 runs). In trials on tt sample 1 this held with the bits ramped between codes in steps down to 0.75 mV and with the DC sweep iteration limit (itl2) raised to 1000. The deck therefore sets the option noopiter, so each fallback starts at gmin stepping and skips a plain Newton attempt that failed in 1153 of the 1155 operating points of the earlier bench. Without it the sweep took 42.4 s of CPU time for tt sample 1, against 33.2 s for the earlier bench.

The earlier bench, an ngspice control loop that runs a separate operating point at each code, is kept as the study deck analysis/dac5_dnl_points.sp with the configuration analysis/dac5_dnl_points.toml. The two benches are compared over the 30 samples at tt by the commands below. The last one pairs the runs by name and exits with 1 when any step of any sample differs by more than 0.01 LSB.

::

   signoff sim analysis/dac5_dnl_points.toml dnl_points --corner tt --samples 30
   signoff sim signoff/im2buf.toml dnl --corner tt --samples 30
   python3 analysis/dnl_compare.py build/signoff/dac5_dnl_points.sim.dnl_points/spec/dnl_points build/signoff/im2buf.sim.dnl/spec/dnl

In sample 17 the largest ``|DNL|`` falls on the MSB step in both benches, 0.127715 LSB, and the two differ by 1.1e-11 LSB. Over all 30 samples and 31 steps the largest difference is 9.5e-9 LSB (sample 7, code 1), because both benches print the same currents to their six significant digits except at code 0. One unit in the sixth digit of the full scale is 3e-5 LSB, which bounds the agreement that this comparison can show.

The CPU time of the 35 runs that the rows dnl, monotonic and dac5_compliance need (the five corners, and 30 samples at tt, on the extracted cells) is given below for both benches. It is the sum over the runs of the user and system time of ngspice, taken with /usr/bin/time around each ngspice call, with two runs at a time on two cores. The earlier bench was run as ``signoff sim analysis/dac5_dnl_points.toml dnl_points --corner tt,ss_hot,ff_cold,sf,fs --samples 0`` and ``--corner tt --samples 30``, and the DC sweep as ``signoff sim signoff/im2buf.toml dnl``.

.. table:: CPU time of the dnl rows

   ====================  ===========  ===========  ===========  ============
   Bench                 5 corners    30 samples   Total        Mean per
                         (min)        (min)        (min)        run (s)
   ====================  ===========  ===========  ===========  ============
   operating points      2.65         15.32        17.97        30.8
   DC sweep, noopiter    2.50         15.15        17.65        30.3
   ====================  ===========  ===========  ===========  ============

The two 30-sample runs of the comparison above took 15.18 min for the operating points and 15.43 min for the DC sweep, so the two benches cost the same within the spread between repeated runs. The whole ``signoff sim`` commands, with extraction and post steps, took 18.2 min and 17.8 min of CPU time for the runs of the table.

4 Unit spread
=============

The unit array is the primitive source_array of the library, also drawn in the gallery as dac3_array and dac5_array (3 and 5 bits). The gallery rows unit_spread_dac3 and unit_spread_dac5 hold the sigma over mean of the LSB unit current over 30 samples at tt, with the gate set so that the array's mean unit carries 3 µA. The estimate beside the rows in the gallery configuration is 1.07 % and 1.14 %. ``signoff sim signoff/library.toml unit_spread --corner tt --samples 30`` gave 0.83 % and 0.91 % on the extracted cells, against limits of 1.61 % and 1.71 %. A schematic run with 300 separate unit instances in each of 8 draws, made while sizing the unit, gave 1.18 %.

5 Layout
========

The layout of dac5 is built by blocks/dac5/layout.py, and its bounding box is 13,154 µm² (dac5.area_um2 of ``signoff run signoff/im2buf.toml``). The lower row holds the unit sinks and the unit cascodes, each a 5 × 7 binary_centroid array inside a ring of dummies and a p+ guard ring, then the switch array, the two driver arrays and XSB. The LSB unit sits at the centre of each array, and the units of every other bit stand on pairs of slots point-symmetric about it, so every bit shares the array's centroid. The switch array holds the IOUT switches in its lower row and the VDD switches in its upper row, with the four units of XSR at the ends. The upper row holds the bias devices over the unit sinks. ``make rings`` checks the guard rings of all eleven blocks (nine p+ rings tied to VSS, and the n+ rings of the PMOS drivers and the PMOS copy, tied to VDD).

Within each row the Metal3 columns of the shorter blocks are run up to the full height of the row (``Assembly.stretch``), so every net of the row joins on a Metal4 trunk, and the nets of both rows (IBIAS, VCN, VDD, VSW and VSS) are joined by Metal3 links.
