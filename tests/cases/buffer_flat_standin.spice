* buffer_flat_standin: buffer without a corner for the buffer_ac bench tests
* ============================================================================
* buffer_flat_standin.spice   unity gain at every frequency
* ============================================================================

.subckt buffer_flat_standin INP INN OUT IBIAS IREF IBDAC VDD VSS
edrive     OUT   VSS   INP  INN  1
ribias     IBIAS VSS   10k
rreference VDD   IREF  1k
.ends buffer_flat_standin
