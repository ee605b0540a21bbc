* dac5_code_standin: dac5 that spells its code in its output current
* ============================================================================
* dac5_code_standin.spice   code inputs read back through IOUT
* ============================================================================

* Bit k sinks 10^k units from IOUT, scaled by V(Dk) / V(VDD), so the current
* in units is the code written in binary digits (code 6 sinks 110 units). A
* swapped, missing or stuck bit moves a digit, and a level short of VDD
* leaves a fraction in its digit.
.subckt dac5_code_standin D0 D1 D2 D3 D4 IOUT IBIAS VDD VSS unit=1n
rbias  IBIAS VSS   10k
bsink0 IOUT  VSS   i = {unit}*1*v(D0,VSS)/v(VDD,VSS)
bsink1 IOUT  VSS   i = {unit}*10*v(D1,VSS)/v(VDD,VSS)
bsink2 IOUT  VSS   i = {unit}*100*v(D2,VSS)/v(VDD,VSS)
bsink3 IOUT  VSS   i = {unit}*1000*v(D3,VSS)/v(VDD,VSS)
bsink4 IOUT  VSS   i = {unit}*10000*v(D4,VSS)/v(VDD,VSS)
.ends dac5_code_standin
