* buffer_notch_standin: one-pole buffer with a dip below 21 MHz, for the im2buf_ac bench tests
* ============================================================================
* buffer_notch_standin.spice   series trap at 5 MHz on OUT
* ============================================================================

* gdrive into rload is one pole with the deck's 1 pF on OUT. The series trap
* ltrap, ctrap and rtrap resonates at 5 MHz, where OUT falls more than 3 dB
* below its gain at 21 MHz.
.subckt buffer_notch_standin INP INN OUT IBIAS IREF IBDAC VDD VSS gm=8m rload=250 ltrap=100u ctrap=10.132p rtrap=100
gdrive     VSS   OUT   INP  INN  {gm}
rload      OUT   VSS   {rload}
ltrap      OUT   trap1 {ltrap}
ctrap      trap1 trap2 {ctrap}
rtrap      trap2 VSS   {rtrap}
ribias     IBIAS VSS   10k
rreference VDD   IREF  1k
.ends buffer_notch_standin
