* buffer: floating-current IM2-cancelling buffer with IREF as an input

.subckt buffer INP INN OUT IBIAS IREF IBDAC VDD VSS

* input coupling, top plate on the gate side
XC1  GP   INP  cap_cmim w=25.8u l=25.8u
XC2  GN   INN  cap_cmim w=25.8u l=25.8u

* gate bias from the replica
XRB1 GP   VB   VSS  rhigh w=0.5u l=15.4u
XRB2 GN   VB   VSS  rhigh w=0.5u l=15.4u
XMR  VB   VB   VSS  VSS  sg13_lv_nmos w=4u   l=1.2u ng=2

* input pair
XM1  D1   GP   VSS  VSS  sg13_lv_nmos w=16u  l=1.2u ng=8
XM2  OUT  GN   VSS  VSS  sg13_lv_nmos w=16u  l=1.2u ng=8

* load mirror
XM3  D1   D1   VDD  VDD  sg13_lv_pmos w=60u  l=0.5u ng=12
XM4  OUT  D1   VDD  VDD  sg13_lv_pmos w=60u  l=0.5u ng=12

* output divider, tapped 0.55 of VDD
* The tap above VDD/2 puts the untrimmed IM2 below zero at every corner, so
* the 2:1 floating current, which raises it, crosses a null inside the DAC range.
XRU  VDD  OUT  VSS  rppd  w=1u l=6.75u
XRD  OUT  VSS  VSS  rppd  w=1u l=8.25u

* replica feed, 5 x IBIAS, and the 1 x IBIAS feed of dac5 in im2buf
XN0  IBIAS IBIAS VSS VSS  sg13_lv_nmos w=4u   l=2u   ng=2
XN1  PB   IBIAS VSS  VSS  sg13_lv_nmos w=4u   l=2u   ng=2
XP0  PB   PB   VDD  VDD  sg13_lv_pmos w=6u   l=2u   ng=1
XP1  VB   PB   VDD  VDD  sg13_lv_pmos w=30u  l=2u   ng=5
XP2  IBDAC PB  VDD  VDD  sg13_lv_pmos w=6u   l=2u   ng=1

* floating-current reference, cascoded through VC
XR   NR   IREF VDD  VDD  sg13_lv_pmos w=64u  l=0.5u ng=8
XRC  IREF VC   NR   VDD  sg13_lv_pmos w=64u  l=0.5u ng=8

* 2 x IREF into D1, 1 x IREF into OUT
XS1  N1   IREF VDD  VDD  sg13_lv_pmos w=128u l=0.5u ng=16
XS1C D1   VC   N1   VDD  sg13_lv_pmos w=128u l=0.5u ng=16
XS2  N2   IREF VDD  VDD  sg13_lv_pmos w=64u  l=0.5u ng=8
XS2C OUT  VC   N2   VDD  sg13_lv_pmos w=64u  l=0.5u ng=8

* wide-swing cascode bias, a quarter of IREF
XT   NT   IREF VDD  VDD  sg13_lv_pmos w=16u  l=0.5u ng=2
XTC  NB   VC   NT   VDD  sg13_lv_pmos w=16u  l=0.5u ng=2
XNA  NB   NB   VSS  VSS  sg13_lv_nmos w=4u   l=2u   ng=2
XNB  VC   NB   VSS  VSS  sg13_lv_nmos w=4u   l=2u   ng=2
XMB  VC   VC   VDD  VDD  sg13_lv_pmos w=6.5u l=2u   ng=1

* A fixed 2.5 uA from IBIAS into XMB keeps XR out of weak-inversion triode at
* the lowest codes, where the quarter copy alone leaves VC too high.
XNC  VC   IBIAS VSS VSS   sg13_lv_nmos w=1u   l=5u   ng=1

.ends buffer
