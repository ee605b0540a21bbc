=====================
im2buf design review
=====================

1 Findings
==========

The plan "IM2-Cancelling Buffer and Layout Library on SG13G2" carries eight review findings, R1 to R8 (R6 to R8 come from the second review of the fixed plan). Each is listed below with the case that fails without its fix, and with the test or run that covers it in this project. A finding whose part is not built yet names the step of the plan's order of work that adds its cover.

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
     - The sign is taken as ``s = Re{X1·X21·conj(X22)} / (|X21|²·|X22|)``, and the bench fails a run where the quadrature part is not below a third of the real part at the codes that start the search.
     - Not built yet. Step 3 (two-tone bench) adds unit tests on synthetic records with sine and cosine sources, two record starts and both signs of the second-order term, and the quadrature check in the twotone bench.
   * - R2
     - With the 1:1 mirror fault, codes 0 and 31 give IM2 of the same sign, and a search that has no branch for this crashes, which signoff does not count as a catch.
     - high
     - With no sign change the search reports the better end code with its figures, prints crossing = 0 and exits normally.
     - Not built yet. Step 5 (im2buf and the trim search) adds a unit test of the no-crossing branch with the end values in both orders, and the mirror_ratio_1to1 fault run.
   * - R3
     - Five corners and ten samples of twotone at ten transients of 2.5 µs each exceed the 60 minute CI budget, and the sample count is locked.
     - high
     - At most seven transients of 0.3 µs settling and a 1 µs record, used only after a 2 µs record agrees within 0.5 dB.
     - Not built yet. Step 3 times one transient of the first extracted buffer and redoes the CI budget from it.
   * - R4
     - At code 31 with 220 µA per input device, M3 keeps 65 µA at DC and is cut off at each two-tone envelope peak from about code 28, and earlier for a sample whose pair current is low.
     - medium
     - I_M1 − 2·I_FS ≥ 1.25 × 2·gm1·25 mV + 20 µA at every corner and at −3σ of the pair current, a replica of at least two M1 fingers fed from 5·IBIAS, and larger M1 to M4 or a higher pair current.
     - The cell buffer is sized to the rule at five corners, at I_DAC up to 90 µA and with the pair current 3σ low, and its working point and margins are in the buffer datasheet, sections 3 and 4. Its replica is one unit of two M1 fingers, fed from 5·IBIAS. Not built yet: the d1_max_v rows at code 31 and the best code (step 3, two-tone bench). buffer_core keeps the plan's starting sizes.
   * - R5
     - A locked folder without a pending list counts as an empty list, so the first landing could not list its unbuilt rows and every run would end SIGNOFF FAIL.
     - high
     - signoff/pending is locked with every binding row and the open rows of the project.
     - ``signoff lock`` passes, and ``signoff run signoff/im2buf.toml`` in CI ends SIGNOFF OPEN with lock, drc, lvs and pex passing for buffer_core and only pending rows open.
   * - R6
     - The first remedy of the M3 rule kept 220 µA per input device with a 55 µA full scale, which fails the rule nominally (110 µA against about 123 µA).
     - medium
     - The remedy is dropped and the pair current is raised at the same gm with a longer L.
     - The cell buffer carries about 390 µA per input device at 16 µm / 1.2 µm, and the sizing run of the buffer datasheet (section 4) holds the rule at every corner with the pair current 3σ low. At ff_cold, its worst corner, ``signoff sim analysis/buffer_headroom.toml buffer_headroom --corner ff_cold --schematic`` gives I_M1 = 412.7 µA and keeps 22.5 µA above the rule at a 90 µA full scale. The d1_max_v rows come with the two-tone bench (step 3).
   * - R7
     - The 1:1 fault had been shown to fail the im2 row only at sizes the plan rejects.
     - high
     - The 1:1 ratio and code 0 are simulated at the chosen sizes, over corners and mismatch, before the sizes are fixed.
     - Still open. The two-tone probe of section 2 found the case true at the present sizes: with the 1:1 patch, code 0 meets the im2 limit at four of the five corners and in all ten tt samples, so the fault would not be caught. open:fault/mirror_ratio_1to1 on the pending list says so. Step 3 (null study) repeats the run with the twotone bench, and step 5 runs the fault.
   * - R8
     - A DNL bench that holds IOUT at one voltage passes while the top codes of the DAC lose saturation inside the block.
     - medium
     - The DNL bench loads IOUT with a copy of the floating-current reference branch, and a fifth headroom condition holds the DAC in saturation there.
     - Not built yet. Step 4 (dac5) adds the dnl bench with iout_min_v. The reference branch of the cell buffer, whose IREF voltage that bench must reproduce, is listed in the buffer datasheet (691 mV at fs and 90 µA on the schematic). The fifth headroom condition is written into the reason of the pending row of the dnl row until dac5 is drawn.

2 Two-tone probe of the floating-current ratio
==============================================

Finding R7 was checked on the schematic of the cell buffer before the twotone bench exists. The probe is a plain ngspice transient of blocks/buffer/buffer.spice with IBIAS at 20 µA, 1 pF on OUT and the two tones of the im2 row, run from the operating point with a 0.25 ns step. Its 2 µs record after 0.3 µs of settling was resampled to 4096 points, and the signed IM2 s was taken as in finding R1. The script is kept outside the project, because its measurement has no tests yet, and the twotone bench of step 3 replaces it. The 1:1 patch makes XS1 and XS1C the size of XS2 and XS2C.

The table gives the signed IM2 s as a fraction of the 21 MHz tone at code 0 (I_DAC = 0, where both ratios give the same circuit) and at 90 µA. The level in brackets is that of the whole 1 MHz product, 20·log10(|X1|/|X21|), which also holds the quadrature part.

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

In ten tt mismatch samples, code 0 gave −66.3 to −73.1 dBc, and the 2:1 ratio crossed zero in three of them, at 1.2 to 4.5 µA. The probe raised three points, which step 3 (two-tone bench and null study) must settle.

- The floating current raises the signed IM2 at tt, ss_hot, sf and fs, where the untrimmed IM2 is already positive, so the 2:1 ratio has no null between 0 and 90 µA there. At ss_hot the best code is 0, at −53.4 dBc, which misses the im2 limit of −55 dBc. The reason of the pending row of the im2 row says so.
- A quadrature part of 1.5 to 2.3·10⁻⁴ of the tone (about −74 dBc) is present at every point. The quadrature check of finding R1 therefore holds only where the IM2 is above about −65 dBc, and fails near a null.
- The coupling network settles with a time constant of 50 to 60 ns, and the output is periodic only after about 0.7 µs. After 0.3 µs of settling the 1 MHz bin still holds about 8·10⁻⁵ of the tone (about −80 dBc), which moves a null by 0.3 to 0.6 µA.
