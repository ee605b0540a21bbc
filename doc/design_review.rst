=====================
im2buf design review
=====================

1 Findings
==========

The plan "IM2-Cancelling Buffer and Layout Library on SG13G2" carries twelve review findings. R1 to R5 come from the first review of the plan, R6 to R8 from the second review of the fixed plan, and S1 to S4 from the review of step 5 (im2buf, its bias branch, the trim search and the CI budget). Each is listed below with the case that fails without its fix, and with the test or run that covers it in this project. A finding whose part is not built yet names the step of the plan's order of work that adds its cover.

.. list-table:: Review findings and their cover
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The IM2 phasor referred to the 21 MHz tone alone lies 90 degrees off its axis when the sources are sines or the record starts at half a period, so the trim search follows noise and can miss the im2 row by up to 4 dB.
     - high
     - The sign is taken as ``s = Re{X1·X21·conj(X22)} / (|X21|²·|X22|)``, and the bench fails a run where the quadrature part of the step of the product between the two codes of the search's first round is not below a third of its real part.
     - The two-tone measurement takes s as in the fix (section 1 of the two-tone study). Unit tests on synthetic records of a1·x + a2·x² + a3·x³ with sine and cosine sources, record starts of 0.3 and 0.5125 µs, both signs of a2 and a phase offset on one tone give s with the sign of a2 and IM2 and IM3 within 0.01 dB of the hand calculation. Another test shows the plain ratio X1/X21 near zero or of the wrong sign in three of those cases. The bench buffer_twotone applies the quadrature check at I_DAC 0 and at the 93 µA full scale at every corner in ``signoff run signoff/im2buf.toml``, and the trim search of im2buf applies it to the step of the product between code 31 and the code next to the predicted null, in every corner and sample (two-tone study, sections 7 and 7.4). A single code next to the null cannot be checked, and the step can. Unit tests turn a measured draw off the axis by 25° and 90° and fail it, from the end codes and from a start next to the null.
   * - R2
     - With the 1:1 mirror fault, codes 0 and 31 give IM2 of the same sign, and a search that has no branch for this crashes, which signoff does not count as a catch.
     - high
     - With no sign change the search reports the better end code with its figures, prints crossing = 0 and exits normally.
     - The trim search of im2buf reports the least IM2 of its codes with crossing = 0 once codes 0 and 31 gave one sign, after three transients from a predicted start, and the unit tests test_no_crossing_reports_the_better_end and test_no_crossing_from_a_start_simulates_both_ends cover both orders and both signs of the end values. Under the fault mirror_ratio_1to1 every tt sample took this branch, ended at code 31 and missed the im2 limit by 3.2 to 6.3 dB (two-tone study, section 7.3). The project rows crossing and crossing_samples fail any run that takes this branch, so a null outside the DAC range is a failed row and not a quiet end code.
   * - R3
     - Five corners and ten samples of twotone at ten transients of 2.5 µs each exceed the 60 minute CI budget, and the sample count is locked.
     - high
     - At most seven transients of 0.3 µs settling and a 1 µs record, used only after a 2 µs record agrees within 0.5 dB.
     - One transient of the extracted buffer was timed and the CI budget was redone from it (section 6 of the two-tone study). The settle time is 0.6 µs and not 0.3 µs, because a 0.3 µs settle left the 1 µs record 2.7 dB away from the 2 µs record next to the null. The rows buffer_record_im2 and buffer_record_im3 hold the agreement within 0.5 dB at tt, at I_DAC 0 and at 42 µA next to the tt null. The trim search of im2buf runs a shorter transient, with the tones ramped in over 0.15 µs and a 0.3 µs settle, at most seven transients a run (4.3 on average over the fifteen runs of commit 3ead936 from the end codes, and 3.1 at commit 9d7c189 from the predicted null), and the rows record_im2, record_im3, record_im2_ss_hot and record_im3_ss_hot hold it within 0.5 dB of a 2 µs record at tt and ss_hot (two-tone study, section 2.1). CI on 2 cores took 38 min 21 s with the search at commit 3ead936, 39 min 20 s at commit 106c246 and 31 min 25 s at commit 8274ccd, on an idle machine (section 6.2 of the two-tone study).
   * - R4
     - At code 31 with 220 µA per input device, M3 keeps 65 µA at DC and is cut off at each two-tone envelope peak from about code 28, and earlier for a sample whose pair current is low.
     - medium
     - I_M1 − 2·I_FS ≥ 1.25 × 2·gm1·25 mV + 20 µA at every corner and at −3σ of the pair current, a replica of at least two M1 fingers fed from 5·IBIAS, and larger M1 to M4 or a higher pair current.
     - The cell buffer is sized to the rule at five corners, at I_DAC up to the 93 µA full scale and with the pair current 3σ low, and its working point and margins are in the buffer datasheet, sections 3 and 4. Its replica is one unit of two M1 fingers, fed from 5·IBIAS. The row buffer_d1_max holds the highest V(D1) of the two-tone record at the 93 µA full scale below VDD less 0.341 V, the least threshold magnitude of XM3 over the corners, at every corner. In the block, the twotone bench prints d1_max_v and m3_margin at code 31 and at the best code, and the row m3_margin holds XM3 above the V_SG of its 20 µA floor at every corner and sample (finding S3). buffer_core keeps the plan's starting sizes.
   * - R5
     - A locked folder without a pending list counts as an empty list, so the first landing could not list its unbuilt rows and every run would end SIGNOFF FAIL.
     - high
     - signoff/pending is locked with every binding row and the open rows of the project.
     - ``signoff lock`` passes, and ``signoff run signoff/im2buf.toml`` in CI ends SIGNOFF OPEN with lock, drc, lvs and pex passing for buffer_core and only pending rows open.
   * - R6
     - The first remedy of the M3 rule kept 220 µA per input device with a 55 µA full scale, which fails the rule nominally (110 µA against about 123 µA).
     - medium
     - The remedy is dropped and the pair current is raised at the same gm with a longer L.
     - The cell buffer carries about 390 µA per input device at 16 µm / 1.2 µm, and the sizing run of the buffer datasheet (section 4) holds the rule at every corner with the pair current 3σ low. At ff_cold, its worst corner, ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner ff_cold --schematic`` gives I_M1 = 412.8 µA and keeps 16.6 µA above the rule at the 93 µA full scale. The row buffer_d1_max is described under R4.
   * - R7
     - The 1:1 fault had been shown to fail the im2 row only at sizes the plan rejects.
     - high
     - The 1:1 ratio and code 0 are simulated at the chosen sizes, over corners and mismatch, before the sizes are fixed.
     - Done for the drawn sizes, on the extracted netlist (section 5 of the two-tone study). The divider tap was moved to 0.55·VDD so that the 2:1 ratio has a null at every corner (25.7 to 60.9 µA) and in every tt sample. A scratch copy with the 1:1 ratio then misses the im2 limit over 0 to 93 µA at tt, ff_cold, sf and fs and in nine of ten tt samples, by up to 2.1 dB at a corner (ff_cold) and 3.3 dB in a sample, and meets it at ss_hot. The fault mirror_ratio_1to1 runs the im2 row on the patched im2buf, extracted with wire resistance, in ``signoff run signoff/im2buf.toml`` (two-tone study, section 7.3).
   * - R8
     - A DNL bench that holds IOUT at one voltage passes while the top codes of the DAC lose saturation inside the block.
     - medium
     - The DNL bench loads IOUT with a copy of the floating-current reference branch, and a fifth headroom condition holds the DAC in saturation there.
     - The bench dnl runs dac5 with IOUT tied to IREF of the buffer cell itself, extracted, so each code sees the voltage that IREF takes in the block, and prints iout_min_v (least 688 mV at fs). The same run holds IOUT 50 mV below IREF at code 31 and prints the fall of the current, iout_drop_pct, which the row dac5_compliance keeps small at every corner, so the sinks, cascodes and switches keep that much margin at the lowest IOUT (dac5 datasheet, section 3).
   * - S1
     - The CI table took 30 s for one transient of the extracted im2buf, which had not been timed, and four transients a run. With six transients a run and two a fault run, CI on 2 cores comes to about 13 + 64·T minutes for a transient of T minutes, and passes 60 minutes at 44 s a transient.
     - high
     - One transient of the extracted im2buf is timed on 2 cores at the block issue, and above 40 s each transient is shortened before the trim search lands.
     - Timed when the block was drawn (two-tone study, section 6.1). With the block extracted with wire resistance, two 1.6 µs transients at codes 14 and 16 at tt, run at once on two cores, took 59 and 64 s. The transient of the trim search was then shortened to 1.3 µs with a ramp, a 1 ns step and reltol 1e-4 (section 2.1), and two of them at once under ``taskset -c 0,1`` took 28 and 29 s. The rows record_im2, record_im3, record_im2_ss_hot and record_im3_ss_hot compare it with a 2 µs record at tt (codes 0 and 14) and ss_hot (codes 0 and 9), within 0.20 dB at most. With the search, the fault and the rows at the five corners, .ci/run on a clean clone took 38 min 21 s and 66.8 CPU minutes under ``taskset -c 0,1`` at commit 3ead936, and 39 min 20 s and 67.8 CPU minutes at commit 106c246 with the crossing and bracket rows and the build in its own virtual environment (two-tone study, section 6.2).
   * - S2
     - A separate bias branch with a 20 µA PMOS leg puts the block at 1.470 mA at ff_cold and code 31, close to the 1.5 mA supply row.
     - medium
     - dac5 takes its 20 µA from a third output of the buffer's own PMOS bias mirror, the cheapest branch.
     - XP2 of the buffer sources the 20 µA of dac5 through the port IBDAC (im2buf datasheet, section 2). The row supply_current is met at the five corners after extraction with wire resistance, least margin 84.1 µA at ff_cold (1.4159 mA at code 31), and its figures per corner are in section 3 of the im2buf datasheet. The bias copy ratio is held to the hand value at tt by tests/test_im2buf_benches.py.
   * - S3
     - The row buffer_d1_max holds V(D1) below the least threshold of XM3 over the corners, so at fs M3 can fall below its own threshold at the envelope peak while the row passes.
     - medium
     - The twotone bench of im2buf prints m3_margin, the least V_SG3 over the record less the V_SG of a bench-side PMOS of M3's size at 20 µA, and a row holds it at zero or above at code 31 and at the best code.
     - The twotone bench of im2buf prints m3_margin at code 31 and at the best code (two-tone study, section 7), and the rows m3_margin and m3_margin_samples hold it at 0 V or above at the five corners and in the ten tt samples in ``signoff run signoff/im2buf.toml``. In the CI run of section 6.2 of the two-tone study its least value was 0.108 V at ff_cold, code 31, read at the 12 fingers of XM3. On the stand-in of tests/test_search.py it agrees with a hand value within 0.2 mV.
   * - S4
     - Stacked, buffer and dac5 leave an 18 µm strip for the bias branch, its ring and the routing.
     - low
     - The cells are placed side by side, about 378 µm × 65 µm.
     - The block is drawn side by side (im2buf datasheet, section 7). The row area is met at 24,854 µm² (387.08 µm × 64.21 µm), 5,146 µm² under the limit, in ``signoff run signoff/im2buf.toml`` at commit 21b5d72, since the core of the buffer was given wide wiring. It was 24,394 µm² before.

2 Two-tone probe of the floating-current ratio
==============================================

Finding R7 was checked on the schematic of the cell buffer before the twotone bench exists. The probe is a plain ngspice transient of blocks/buffer/buffer.spice with IBIAS at 20 µA, 1 pF on OUT and the two tones of the im2 row, run from the operating point with a 0.25 ns step. Its 2 µs record after 0.3 µs of settling was resampled to 4096 points, and the signed IM2 s was taken as in finding R1. The script is kept outside the project, because its measurement has no tests yet, and the twotone bench of step 3 replaces it. The 1:1 patch makes XS1 and XS1C the size of XS2 and XS2C.

The table gives the signed IM2 s as a fraction of the 21 MHz tone at code 0 (I_DAC = 0, where both ratios give the same circuit) and at 90 µA. The level in brackets is that of the whole 1 MHz product, ``20·log10(|X1|/|X21|)``, which also holds the quadrature part.

.. list-table:: Signed IM2 of the schematic, 160 runs of the probe
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Corner
     - Code 0
     - 2:1 at 90 µA
     - 1:1 at 90 µA
     - 2:1 null
   * - tt
     - +1.55·10⁻⁴ (−71.3 dBc)
     - +8.26·10⁻³ (−41.6 dBc)
     - +9.74·10⁻⁴ (−60.0 dBc)
     - none
   * - ss_hot
     - +2.10·10⁻³ (−53.4 dBc)
     - +1.95·10⁻² (−34.2 dBc)
     - +3.47·10⁻³ (−49.1 dBc)
     - none
   * - ff_cold
     - −7.35·10⁻⁴ (−62.6 dBc)
     - +3.60·10⁻³ (−48.9 dBc)
     - −1.39·10⁻⁴ (−74.7 dBc)
     - 13.5 µA
   * - sf
     - +1.94·10⁻⁴ (−70.6 dBc)
     - +8.05·10⁻³ (−41.9 dBc)
     - +9.67·10⁻⁴ (−60.1 dBc)
     - none
   * - fs
     - +8.31·10⁻⁵ (−72.6 dBc)
     - +8.41·10⁻³ (−41.5 dBc)
     - +9.55·10⁻⁴ (−60.2 dBc)
     - none

In ten tt mismatch samples, code 0 gave −66.3 to −73.1 dBc, and the 2:1 ratio crossed zero in three of them, at 1.2 to 4.5 µA. The probe raised three points. Each was settled by the two-tone study of buffer, as the items below say.

- The floating current raises the signed IM2 at tt, ss_hot, sf and fs, where the untrimmed IM2 is already positive, so the 2:1 ratio has no null between 0 and 90 µA there. At ss_hot the best code is 0, at −53.4 dBc, which misses the im2 limit of −55 dBc. The output divider is now tapped at 0.55·VDD, which puts the untrimmed IM2 below zero at every corner, and the extracted buffer has its nulls between 25.7 and 60.9 µA (two-tone study, sections 3 and 4).
- A quadrature part of 1.5 to 2.3·10⁻⁴ of the tone (about −74 dBc) is present at every point. The quadrature check of finding R1 therefore holds only where the IM2 is above about −65 dBc, and fails near a null. The quadrature part at the extracted nulls is 1.25 to 2.12·10⁻⁴ (two-tone study, section 4), and it changes little from code to code. The trim search therefore applies the check to the step of the product between two codes, which the code moves along the real axis, and not to a single code. A null 2.5 codes from the top end showed that the nearer end code fails a check of the single code (two-tone study, section 7.4).
- The coupling network settles with a time constant of 50 to 60 ns, and the output is periodic only after about 0.7 µs. After 0.3 µs of settling the 1 MHz bin still holds about 8·10⁻⁵ of the tone (about −80 dBc), which moves a null by 0.3 to 0.6 µA. On the extracted buffer a 0.3 µs settle left the 1 µs record 2.7 dB from the 2 µs record next to the null, so the settle is now 0.6 µs (two-tone study, section 2).
