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

The bench dnl runs the cell with IOUT tied to IREF of the buffer cell, so every code sees the voltage that IREF takes in the block, and the buffer's own bias and load are in place. A zero-volt source between the two reads the DAC current. An ngspice control loop sets the five code inputs with ``alter`` and runs an operating point at each of the 32 codes, so one mismatch sample holds for the whole sweep. It writes the currents to dnl.txt, and the post step ``python3 src/sg13layout/dnl.py`` prints the figures below.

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

The results on the extracted netlist at the five corners are given below. They were printed by ``signoff sim signoff/im2buf.toml dnl --corner tt,ss_hot,ff_cold,sf,fs --samples 0``. Without mismatch the DNL and INL are set by the finite output resistance and are a few thousandths of an LSB at most.

.. table:: Linearity at the corners, extracted

   =======  ========  ==========  ==========  =========  ==========
   Corner   I_LSB     DNL (LSB)   INL (LSB)   Monotonic  V(IOUT)
            (µA)                                         least (V)
   =======  ========  ==========  ==========  =========  ==========
   tt       3.0066    0.00018     0.00092     1          0.7116
   ss_hot   3.0078    0.00028     0.00137     1          0.6915
   ff_cold  3.0048    0.00011     0.00060     1          0.7375
   sf       3.0095    0.00017     0.00084     1          0.7362
   fs       3.0036    0.00018     0.00096     1          0.6880
   =======  ========  ==========  ==========  =========  ==========

Over 30 mismatch samples at tt (``signoff sim signoff/im2buf.toml dnl --corner tt --samples 30``, extracted) the largest ``|DNL|`` is 0.128 LSB (sample 17) against the 0.5 LSB limit, the largest ``|INL|`` is 0.073 LSB, every sample is monotonic, and I_LSB lies between 2.973 and 3.033 µA. The largest ``|DNL|`` falls on the MSB step, where 16 units turn on and 15 turn off, in 15 of the 30 samples, and on the steps to codes 8 and 24 in 11 of the others.

As a hand check of the post step, sample 17 of that run printed I_0 = 0.045 nA, I_15 = 44.7668 µA, I_16 = 48.1466 µA and I_31 = 92.9081 µA (its dnl.txt). The end-point LSB is (92.9081 − 0.0000449) / 31 = 2.99703 µA, and the MSB step of 3.3798 µA gives DNL_16 = 3.3798 / 2.99703 − 1 = 0.1277 LSB, as the module printed (0.127715 at code 16).

4 Unit spread
=============

The unit array is the primitive source_array of the library, also drawn in the gallery as dac3_array and dac5_array (3 and 5 bits). The gallery rows unit_spread_dac3 and unit_spread_dac5 hold the sigma over mean of the LSB unit current over 30 samples at tt, with the gate set so that the array's mean unit carries 3 µA. The estimate beside the rows in the gallery configuration is 1.07 % and 1.14 %. ``signoff sim signoff/library.toml unit_spread --corner tt --samples 30`` gave 0.83 % and 0.91 % on the extracted cells, against limits of 1.61 % and 1.71 %. A schematic run with 300 separate unit instances in each of 8 draws, made while sizing the unit, gave 1.18 %.

5 Layout
========

The layout of dac5 is built by blocks/dac5/layout.py, and its bounding box is 13,154 µm² (dac5.area_um2 of ``signoff run signoff/im2buf.toml``). The lower row holds the unit sinks and the unit cascodes, each a 5 × 7 binary_centroid array inside a ring of dummies and a p+ guard ring, then the switch array, the two driver arrays and XSB. The LSB unit sits at the centre of each array, and the units of every other bit stand on pairs of slots point-symmetric about it, so every bit shares the array's centroid. The switch array holds the IOUT switches in its lower row and the VDD switches in its upper row, with the four units of XSR at the ends. The upper row holds the bias devices over the unit sinks. ``make rings`` checks the guard rings of all eleven blocks (nine p+ rings tied to VSS, and the n+ rings of the PMOS drivers and the PMOS copy, tied to VDD).

Within each row the Metal3 columns of the shorter blocks are run up to the full height of the row (``Assembly.stretch``), so every net of the row joins on a Metal4 trunk, and the nets of both rows (IBIAS, VCN, VDD, VSW and VSS) are joined by Metal3 links.
