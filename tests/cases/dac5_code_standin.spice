* dac5_code_standin: DAC whose current tells its code, for the im2buf bench tests
* ============================================================================
* dac5_code_standin.spice   bit-weighted sinks read from the D levels
* ============================================================================

* Bit k sinks wk x V(Dk) / V(VDD) from IOUT, so a bit at VDD draws exactly wk
* and a wrong level or a swapped bit shows in the current. A negative weight
* returns current into IOUT. rbias gives IBIAS its DC path.
.subckt dac5_code_standin D0 D1 D2 D3 D4 IOUT IBIAS VDD VSS w0=1u w1=3u w2=7u w3=17u w4=41u
bsink0 IOUT  VSS   i = {w0}*v(D0,VSS)/v(VDD,VSS)
bsink1 IOUT  VSS   i = {w1}*v(D1,VSS)/v(VDD,VSS)
bsink2 IOUT  VSS   i = {w2}*v(D2,VSS)/v(VDD,VSS)
bsink3 IOUT  VSS   i = {w3}*v(D3,VSS)/v(VDD,VSS)
bsink4 IOUT  VSS   i = {w4}*v(D4,VSS)/v(VDD,VSS)
rbias  IBIAS VSS   10k
.ends dac5_code_standin
