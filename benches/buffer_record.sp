buffer_record: two-tone record of buffer, 1 us against 2 us
* ============================================================================
* buffer_record.sp   two-tone record of buffer, 1 us against 2 us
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

* The same transient as buffer_twotone, carried on to 2 us of record. The
* post step compares the first 1 us with the whole 2 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.48828125n 2.6u 0.6u 0.25n
linearize v(out) v(xdut.d1)
wrdata twotone.txt v(out) v(xdut.d1)
.endc

.end
