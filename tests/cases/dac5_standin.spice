* dac5_standin: binary-weighted sinks for the dac5_dnl bench tests
* ============================================================================
* dac5_standin.spice   ideal 5-bit current sinks with an output resistor
* ============================================================================

* Bit k sinks 2^k units from IOUT while Dk is above VDD/2, except the MSB,
* which sinks msb units. The unit follows the IBIAS current as in the cell,
* where 20 uA into IBIAS sets the 3 uA unit. rout from IOUT to VSS gives the
* current its dependence on V(IOUT).
.subckt dac5_standin D0 D1 D2 D3 D4 IOUT IBIAS VDD VSS unit=3u bias=20u msb=16 rout=1meg
vsense IBIAS nbias 0
rbias  nbias VSS   10k
bsink0 IOUT  VSS   i = {unit}*1*i(vsense)/{bias}*(v(D0,VSS) > v(VDD,VSS)/2 ? 1 : 0)
bsink1 IOUT  VSS   i = {unit}*2*i(vsense)/{bias}*(v(D1,VSS) > v(VDD,VSS)/2 ? 1 : 0)
bsink2 IOUT  VSS   i = {unit}*4*i(vsense)/{bias}*(v(D2,VSS) > v(VDD,VSS)/2 ? 1 : 0)
bsink3 IOUT  VSS   i = {unit}*8*i(vsense)/{bias}*(v(D3,VSS) > v(VDD,VSS)/2 ? 1 : 0)
bsink4 IOUT  VSS   i = {unit}*{msb}*i(vsense)/{bias}*(v(D4,VSS) > v(VDD,VSS)/2 ? 1 : 0)
rout   IOUT  VSS   {rout}
.ends dac5_standin
