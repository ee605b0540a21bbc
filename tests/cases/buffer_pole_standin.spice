* buffer_pole_standin: one-pole buffer for the buffer_ac bench tests
* ============================================================================
* buffer_pole_standin.spice   transconductance into a resistor, set by I_DAC
* ============================================================================

* With the deck's 1 pF on OUT, gdrive into rload is one pole at
* 1/(2 pi rload C). bextra adds gextra x (base + slope x I_DAC / 93 uA) to
* the output conductance, with I_DAC read as the drop on rreference.
.subckt buffer_pole_standin INP INN OUT IBIAS IREF IBDAC VDD VSS gm=8m rload=250 gextra=4m base=0 slope=0
gdrive     VSS   OUT   INP  INN  {gm}
rload      OUT   VSS   {rload}
ribias     IBIAS VSS   10k
rreference VDD   IREF  1k
bextra     OUT   VSS   i = v(OUT)*{gextra}*({base} + {slope}*(v(VDD)-v(IREF))/0.093)
.ends buffer_pole_standin
