* buffer_supply_standin: resistive buffer for the buffer_op bench tests
* ============================================================================
* buffer_supply_standin.spice   fixed loads and a return of I_DAC
* ============================================================================

* 1 mA quiescent, 20 uA of IBIAS, 0.6 mA in the OUT divider, and I_DAC drawn
* from VDD through the reference. freturn sends returned x I_DAC from VSS
* back into VDD.
.subckt buffer_supply_standin INP INN OUT IBIAS IREF IBDAC VDD VSS returned=0
iquiescent VDD   VSS   1m
ribias     IBIAS VSS   10k
rupper     VDD   OUT   1k
rlower     OUT   VSS   1k
vsense     VDD   sense 0
rreference sense IREF  1k
freturn    VSS   VDD   vsense {returned}
.ends buffer_supply_standin
