buffer_twotone: two-tone IM2 and IM3 of the cell buffer at one IREF
* ============================================================================
* buffer_twotone.sp   two-tone transient of buffer for the coherent FFT
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param iref      = 93u
.param tone      = 25m

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
idac    iref  0     {iref}
cload   out   0     {cload}

* ----------------------------------------------------------------------------
* Tones
* ----------------------------------------------------------------------------

* 21 and 22 MHz, 50 mV peak differential each, the two inputs in antiphase
vinp21  inp   inp22 dc 0        sin(0        {tone}  21meg)
vinp22  inp22 0     dc {vdd/2}  sin({vdd/2}  {tone}  22meg)
vinn21  inn   inn22 dc 0        sin(0        {-tone} 21meg)
vinn22  inn22 0     dc {vdd/2}  sin({vdd/2}  {-tone} 22meg)

xdut inp inn out ibias iref ibdac vdd 0 buffer

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The step is the record over 2048 points. linearize puts the record on that
* uniform axis from 0.6 us, and the post step takes the FFT of exactly 1 us.
* A settle of 0.3 us leaves about 1e-4 of the tone in the 1 MHz bin, which
* is 2.7 dB of error near the null, so the settle is 0.6 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.48828125n 1.6u 0.6u 0.25n
linearize v(out) v(xdut.d1)
wrdata twotone.txt v(out) v(xdut.d1)
.endc

.end
