* buffer_iref_standin: resistive IREF load for the dac5_dnl bench tests
* ============================================================================
* buffer_iref_standin.spice   IREF tied to VDD through rref
* ============================================================================

.subckt buffer_iref_standin INP INN OUT IBIAS IREF IBDAC VDD VSS rref=5k
rref   VDD   IREF  {rref}
ribias IBIAS VSS   10k
rout   OUT   VSS   10k
.ends buffer_iref_standin
