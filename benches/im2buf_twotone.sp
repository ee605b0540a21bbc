im2buf_twotone: two-tone IM2 and IM3 of the block im2buf at one code
* ============================================================================
* im2buf_twotone.sp   two-tone transient of im2buf at one code
* ============================================================================

* The trim search (src/sg13layout/search.py) runs this deck once per code. It
* puts the corner's header and the extracted cells in front of it and sets
* the code on the .param line below.

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param code      = 14
.param tone      = 25m
.param ramp      = 0.15u
.param iprobe    = 20u
.param stop      = 1.3u
.csparam stop    = {stop}

* ----------------------------------------------------------------------------
* Supply, reference, code and load
* ----------------------------------------------------------------------------

vsupply vdd   0     {vdd}
ibias   vdd   ibias {ibias}
cload   out   0     {cload}

vd0     d0    0     {vdd*(floor(code/1)  - 2*floor(code/2))}
vd1     d1    0     {vdd*(floor(code/2)  - 2*floor(code/4))}
vd2     d2    0     {vdd*(floor(code/4)  - 2*floor(code/8))}
vd3     d3    0     {vdd*(floor(code/8)  - 2*floor(code/16))}
vd4     d4    0     {vdd*(floor(code/16) - 2*floor(code/32))}

* ----------------------------------------------------------------------------
* Tones
* ----------------------------------------------------------------------------

* 21 and 22 MHz, 50 mV peak differential each, the two inputs in antiphase.
* The tones rise over a raised-cosine ramp, so the coupling network is hardly
* kicked and a 0.3 us settle is enough.
binp    inp   0     v = {vdd/2} + {tone}*(sin(2*pi*21e6*time) + sin(2*pi*22e6*time))
+                       * (time < {ramp} ? 0.5*(1 - cos(pi*time/{ramp})) : 1)
binn    inn   0     v = {vdd/2} - {tone}*(sin(2*pi*21e6*time) + sin(2*pi*22e6*time))
+                       * (time < {ramp} ? 0.5*(1 - cos(pi*time/{ramp})) : 1)

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* M3 reference
* ----------------------------------------------------------------------------

* A PMOS of XM3's size at the 20 uA floor of M3's current. Its V_SG, against
* the least V_SG of XM3 over the record, gives m3_margin.
xprobe  m3ref m3ref vdd   vdd   sg13_lv_pmos w=60u l=0.5u ng=12
iprobe  m3ref 0     {iprobe}

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The step is the 1 us record over 2048 points, from 0.3 us. The record rows
* set stop to 2.8 us, for a 2 us record from 0.8 us as well. Newton stops at
* reltol 1e-4, because the default 1e-3 moved the signed IM2 next to the tt
* null by 1.5e-4 of the tone. The largest step is 1 ns. The simulated and the
* linearized points line up every 125 ns, so interpolation moves a tone by
* multiples of 8 MHz, onto no product bin.
* xbuf_d1 is the extracted name of the buffer's D1.
.options klu reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.48828125n $&stop 0.3u 1n
linearize v(out) v(xdut.xbuf_d1) v(vdd) v(m3ref)
wrdata twotone.txt v(out) v(xdut.xbuf_d1) v(vdd) v(m3ref)
.endc

.end
