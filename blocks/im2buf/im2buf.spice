* im2buf: IM2-cancelling buffer with its 5-bit floating-current DAC

* dac5 takes its 20 uA bias from the buffer's own PMOS bias mirror (IBDAC),
* so the block's one IBIAS feeds the buffer directly and no second branch is needed.
.subckt im2buf INP INN OUT IBIAS D0 D1 D2 D3 D4 VDD VSS
XBUF  INP INN OUT IBIAS IREF IBDAC VDD VSS       buffer
XDAC  D0 D1 D2 D3 D4 IREF IBDAC VDD VSS          dac5
.ends im2buf
