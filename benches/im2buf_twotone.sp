im2buf_twotone: two-tone IM2 and IM3 of the block im2buf at one code
* ============================================================================
* im2buf_twotone.sp   two-tone transient of im2buf at a fixed code
* ============================================================================

.param vdd       = 1.2
.param ibias     = 20u
.param cload     = 1p
.param code      = 14
.param tone      = 25m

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

* 21 and 22 MHz, 50 mV peak differential each, the two inputs in antiphase
vinp21  inp   inp22 dc 0        sin(0        {tone}  21meg)
vinp22  inp22 0     dc {vdd/2}  sin({vdd/2}  {tone}  22meg)
vinn21  inn   inn22 dc 0        sin(0        {-tone} 21meg)
vinn22  inn22 0     dc {vdd/2}  sin({vdd/2}  {-tone} 22meg)

xdut inp inn out ibias d0 d1 d2 d3 d4 vdd 0 im2buf

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* the record and settle of the buffer's own two-tone bench
* The block is extracted with wire resistance. KLU runs this transient in
* about half the time of Sparse 1.3.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.48828125n 1.6u 0.6u 0.25n
linearize v(out)
wrdata twotone.txt v(out)
.endc

.end
