* buffer_core: tail-less input pair and PMOS load mirror of im2buf

.subckt buffer_core INP INN D1 OUT VDD VSS
* input pair, sources on VSS
XM1 D1  INP VSS VSS sg13_lv_nmos w=8u  l=0.25u ng=4
XM2 OUT INN VSS VSS sg13_lv_nmos w=8u  l=0.25u ng=4
* load mirror, M3 diode-connected at D1
XM3 D1  D1  VDD VDD sg13_lv_pmos w=16u l=0.25u ng=8
XM4 OUT D1  VDD VDD sg13_lv_pmos w=16u l=0.25u ng=8
.ends buffer_core
