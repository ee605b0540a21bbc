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

The bench dnl runs the cell with IOUT tied to IREF of the buffer cell, so every code sees the voltage that IREF takes in the block, and the buffer's own bias and load are in place. A zero-volt source between the two reads the DAC current. A transient steps the code from 0 to 31, one code every 2 µs. A pulse source on each code input, placed only in the bench, toggles bit k every 2^k code periods with edges of 5 ns, and the currents are read at the end of each period. One mismatch sample holds for the whole run. The bench writes the currents to dnl.txt, and the post step ``python3 src/sg13layout/dnl.py`` prints the figures below.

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

3.1 Code stepping and run time
------------------------------

The bench first swept the code in one DC analysis. At each code step Newton iteration from the solution of the previous code did not converge on the extracted cells, and ngspice fell back to a full operating point with gmin stepping, at 1148 of the 1155 solves of the 35 runs (32 codes and the compliance point in each). In trials on tt sample 1 this held with the bits ramped between codes in steps down to 0.75 mV and with the DC sweep iteration limit (itl2) raised to 1000. The option noopiter let each fallback start at gmin stepping. A DC sweep at tt then took 12,729 Newton iterations, and the loading of the device models took 38 s of its 41 s of analysis. The options tried on that sweep at tt are listed below, each on a copy of the run folder. No option removed the fallback, so none saves more than a fraction of the time.

.. table:: Options tried on the DC sweep at tt

   ==========================  ==========  ==========  =================================================
   Option                      Newton      CPU time    Figures against the sweep without it
                               iterations  (s)
   ==========================  ==========  ==========  =================================================
   none (noopiter)             12,729      46.3        reference
   klu                         12,518      44.4        DNL within 2e-9 LSB
   itl2=20                     12,845      40.4        DNL unchanged
   itl2=10                     10,380      39.3        DNL within 1e-10 LSB
   itl2=5                      35,755      118.0       DNL within 3e-10 LSB
   gminsteps=0                 63,482      193.2       wrong, DNL off by 2.3 LSB and not monotonic
   optran 1 1 1 1n 10u 10u     12,729      43.3        unchanged, gmin stepping still at every code
   gshunt=1e-12 to 1e-8        --          --          gmin stepping still at every code (codes 0 to 3)
   ==========================  ==========  ==========  =================================================

The times of the first two rows are the means of two runs, with the two decks run side by side on two cores and then swapped. The other rows were single runs beside other work, so their times are rough and the iteration counts are the better measure. With gminsteps=0 ngspice goes to source stepping, which returned currents up to 1.7 LSB away from the gmin-stepping solutions.

The bench therefore steps the code in a transient, where the capacitance of the extracted cells carries Newton iteration across each edge. Only the operating point at code 0 and the compliance point need gmin stepping, and noopiter is kept for those two. Each code is held for 2 µs, and the currents are read on a copy of the waveforms interpolated onto a 2 µs grid, whose points fall at the end of each code period, where the next edges begin. The bench integrates with gear, because the trapezoidal rule rang after the edges and left the held currents up to 0.41 LSB off at tt. Edges of 50 ns stopped the transient with a time step too small in 8 of 11 runs (the five corners and samples 1 to 6 at tt, with 1 µs periods), while edges of 2, 5, 10 and 20 ns ran through every run tried, so the edges are 5 ns. The option trtol=20 lengthens the steps of the settling tail and takes a fifth fewer Newton iterations (4,004 against 5,125 a run, over four corners and six samples), with the same printed figures. A transient that stops early makes the bench print an error and exit with 1 before it writes dnl.txt, which tests/test_dac5_bench.py checks with a stand-in DAC that has no working point past code 15.

The transient was compared with the DC sweep over the 35 runs, from the same extracted cells. The largest differences of the printed figures are given below.

.. table:: Transient against DC sweep, 5 corners and 30 samples at tt

   ==============  ====================  ==============  ==============
   Figure          Largest difference    Run             Bound used
   ==============  ====================  ==============  ==============
   dnl_lsb         3.3e-5 LSB            tt sample 29    1e-3 LSB
   inl_lsb         1.0e-7 LSB            tt sample 16    1e-3 LSB
   monotonic       none                  --              none
   iout_min_v      none                  --              0.1 mV
   iout_drop_pct   4.1e-6 %              tt sample 8     1e-4 %
   ==============  ====================  ==============  ==============

The code of the largest ``|DNL|`` and of the largest ``|INL|`` is the same in every run. One unit in the sixth printed digit of the full scale is 3e-5 LSB, so the DNL agrees to the print.

The earlier bench, an ngspice control loop that runs a separate operating point at each code, is kept as the study deck analysis/dac5_dnl_points.sp with the configuration analysis/dac5_dnl_points.toml. It is compared with the bench over the 30 samples at tt by the commands below. The last one pairs the runs by name and exits with 1 when any step of any sample differs by more than 0.01 LSB.

::

   signoff sim analysis/dac5_dnl_points.toml dnl_points --corner tt --samples 30
   signoff sim signoff/im2buf.toml dnl --corner tt --samples 30
   python3 analysis/dnl_compare.py build/signoff/dac5_dnl_points.sim.dnl_points/spec/dnl_points build/signoff/im2buf.sim.dnl/spec/dnl

In sample 17 the largest ``|DNL|`` falls on the MSB step in both benches, 0.127715 LSB, and the two differ by 2.1e-9 LSB. Over all 30 samples and 31 steps the largest difference is 3.4e-5 LSB (sample 29, code 17), one unit in the sixth printed digit.

The CPU time of the 35 runs that the rows dnl, monotonic and dac5_compliance need (the five corners, and 30 samples at tt, on the extracted cells) is given below for the DC sweep and the transient. It is the sum over the runs of the user and system time of ngspice, taken with ``/usr/bin/time taskset -c 6 ngspice -b run.sp`` (and core 7) on copies of the run folders of ``signoff sim signoff/im2buf.toml dnl --corner tt,ss_hot,ff_cold,sf,fs --samples 0`` and ``--corner tt --samples 30``, with two runs at a time. The two benches were timed one after the other.

.. table:: CPU time of the dnl rows

   ====================  ===========  ===========  ===========  ============
   Bench                 5 corners    30 samples   Total        Mean per
                         (min)        (min)        (min)        run (s)
   ====================  ===========  ===========  ===========  ============
   DC sweep, noopiter    3.32         20.46        23.78        40.8
   transient             1.14         8.65         9.79         16.8
   ====================  ===========  ===========  ===========  ============

The two ``signoff sim`` commands, with extraction, the nominal tt run of the sample command and the post steps, took 29.3 min of CPU time with the DC sweep and 8.2 min with the transient, run as ``/usr/bin/time taskset -c 6,7 signoff sim ...``. The load of the machine sets the absolute times. The operating-point bench of the comparison above took 25.8 min of CPU time alongside these measurements, against 18.2 min in an earlier one, in which the DC sweep and the operating-point bench cost the same (30.3 s and 30.8 s a run).

The bench was tried again for a shorter run, on copies of the run folders of ``signoff sim signoff/im2buf.toml dnl --corner tt,ss_hot,ff_cold,sf,fs --samples 0`` and ``--corner tt --samples 30``, with each change judged over the 35 runs against the bounds of the table above. In a run of the bench, 78 % of the CPU time goes to the transient, 9 % to start-up and 6 and 7 % to the operating points at code 0 and of the compliance check. Of the transient's time points, 74 % fall within 50 ns after a code edge, so a shorter hold removes few of them. The trials are given below. The ratio of iterations is that of the Newton iterations summed over the runs that finished, and the CPU ratio is that of the two decks run together on two cores and then swapped, which repeats within about 5 %.

.. table:: Trials for a shorter dnl run, 35 runs

   ==================================  ===========  ==========  =========  ================================
   Change                              Runs         Iterations  CPU ratio  Outcome
                                       finished     ratio
   ==================================  ===========  ==========  =========  ================================
   tcode = 1 µs                        35           0.984       1.022      within bounds, no saving
   tcode = 0.5 µs                      35           0.968       −          iout_drop_pct 3.0e-4 % off
   tcode = 0.25 µs (4 runs)            4            0.95        −          DNL 1.4e-3 LSB off
   trtol = 30                          35           0.869       −          within bounds
   trtol = 50, 100, 200                34, 31, 31   0.72–0.77   −          time step too small
   chgtol = 3e-14                      35           0.829       −          within bounds
   chgtol = 1e-13                      34           0.72        −          tt sample 23 stops
   gminfactor = 100                    35           0.956       −          within bounds
   klu                                 35           0.998       −          within bounds
   trtol = 30, gminfactor = 100        35           0.826       0.820      within bounds
   chgtol = 3e-14, gminfactor = 100    35           0.786       0.777      within bounds
   all three of the rows above         34           0.73        −          tt sample 23 stops
   ==================================  ===========  ==========  =========  ================================

The best set that stays within the bounds saves 22 % of the CPU time, and one step further stops tt sample 23, so the bench was left as it is. The 30 samples take about 86 % of its CPU time. They also run the compliance operating point, which only the corners' row dac5_compliance reads, at about 6 % of the bench.

4 Unit spread
=============

The unit array is the primitive source_array of the library, also drawn in the gallery as dac3_array and dac5_array (3 and 5 bits). The gallery rows unit_spread_dac3 and unit_spread_dac5 hold the sigma over mean of the LSB unit current over 30 samples at tt, with the gate set so that the array's mean unit carries 3 µA. The estimate beside the rows in the gallery configuration is 1.07 % and 1.14 %. ``signoff sim signoff/library.toml unit_spread --corner tt --samples 30`` gave 0.83 % and 0.91 % on the extracted cells, against limits of 1.61 % and 1.71 %. A schematic run with 300 separate unit instances in each of 8 draws, made while sizing the unit, gave 1.18 %.

5 Layout
========

The layout of dac5 is built by blocks/dac5/layout.py, and its bounding box is 13,154 µm² (dac5.area_um2 of ``signoff run signoff/im2buf.toml``). The lower row holds the unit sinks and the unit cascodes, each a 5 × 7 binary_centroid array inside a ring of dummies and a p+ guard ring, then the switch array, the two driver arrays and XSB. The LSB unit sits at the centre of each array, and the units of every other bit stand on pairs of slots point-symmetric about it, so every bit shares the array's centroid. The switch array holds the IOUT switches in its lower row and the VDD switches in its upper row, with the four units of XSR at the ends. The upper row holds the bias devices over the unit sinks. ``make rings`` checks the guard rings of all eleven blocks (nine p+ rings tied to VSS, and the n+ rings of the PMOS drivers and the PMOS copy, tied to VDD).

Within each row the Metal3 columns of the shorter blocks are run up to the full height of the row (``Assembly.stretch``), so every net of the row joins on a Metal4 trunk, and the nets of both rows (IBIAS, VCN, VDD, VSW and VSS) are joined by Metal3 links.
