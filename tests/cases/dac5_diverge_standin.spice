* dac5_diverge_standin: DAC with no working point past code 15, for the bench tests
* ============================================================================
* dac5_diverge_standin.spice   unsolvable once D4 is set
* ============================================================================

* While D4 is low the sink is a 10k resistor. Once D4 passes VDD/2 its
* conductance is infinite, so no code from 16 on has an operating point.
.subckt dac5_diverge_standin D0 D1 D2 D3 D4 IOUT IBIAS VDD VSS
bsink  IOUT  VSS   i = v(D4,VSS) > v(VDD,VSS)/2 ? v(IOUT,VSS)/0 : v(IOUT,VSS)/10k
rbias  IBIAS VSS   10k
.ends dac5_diverge_standin
